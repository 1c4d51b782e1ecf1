#!/usr/bin/env python3
"""Front-end noise from .noise in each phase, folded by the model."""
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

from rancap_model import noise  # noqa: E402
from spice_run import (PIN_PARASITIC_F, SENSOR_BASE_F, amplifier, capacitors, circuit_sizes,  # noqa: E402
                       fmt, run_noise_phase, spiceinit_text)

FILTER_UPDATE_HZ = 125e3
BAND_HZ = 200.0


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    temperature = float(os.environ["SIGNOFF_TEMP"])
    (folder / ".spiceinit").write_text(spiceinit_text())

    # capacitors and OTA gate at this corner
    cpu_times = {}
    params, c3_units, c_wire = circuit_sizes(netlist)
    caps = capacitors(folder, params, c3_units, cpu_times)
    ota_params = dict(params, c_pin=fmt(PIN_PARASITIC_F), c_base=fmt(SENSOR_BASE_F))
    _, ota = amplifier(folder, ota_params, cpu_times)
    c_feedback = (caps["c_a_p"] + caps["c_a_n"]) / 2
    c_input = (c_feedback + caps["c_r_p"] + SENSOR_BASE_F + PIN_PARASITIC_F
               + caps["c_sense"] + ota["ota_gate_cap"] + c_wire)

    # The gain takes the nominal EXC step of VEX / 2, because this bench does not
    # simulate the VMID buffer; the model bench measures the step.
    gain_v_per_pf = 2 * float(os.environ["SIGNOFF_VEX"]) / 2 / c_feedback * 1e-12

    reset = run_noise_phase("reset", folder, header, netlist)
    amplify = run_noise_phase("amplify", folder, header, netlist)

    # fold one sample per filter update into the band
    frontend = noise.frontend_sample_variance(reset, amplify, c_input, c_feedback)
    filter_ktc = noise.filter_ktc_variance(caps["c_filter_1"], caps["c_filter_1"], temperature)
    in_band = (frontend + filter_ktc) * noise.in_band_fraction(FILTER_UPDATE_HZ, BAND_HZ)

    print(f"reset_noise_uv = {np.sqrt(reset) * 1e6:.4g}")
    print(f"amplify_noise_uv = {np.sqrt(amplify) * 1e6:.4g}")
    print(f"frontend_sample_noise_uv = {np.sqrt(frontend) * 1e6:.4g}")
    print(f"filter_ktc_noise_uv = {np.sqrt(filter_ktc) * 1e6:.4g}")
    print(f"input_capacitance_schematic_pf = {c_input * 1e12:.4g}")
    print(f"gain_model_v_per_pf = {gain_v_per_pf:.4g}")
    print("input_noise_af is an estimate from .noise in each phase, folded by the model")
    print(f"input_noise_af = {noise.input_referred_af(in_band, gain_v_per_pf):.4g}")


if __name__ == "__main__":
    main()
