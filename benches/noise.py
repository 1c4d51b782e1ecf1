#!/usr/bin/env python3
"""Front-end noise from .noise in each phase, folded by the model."""
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

from rancap_model import noise  # noqa: E402
from spice_run import (PIN_PARASITIC_F, SENSOR_BASE_F, TRIM_BITS, amplifier, capacitors,  # noqa: E402
                       cell_origin, circuit_sizes, fmt, run_noise_phase, spiceinit_text)

FILTER_UPDATE_HZ = 125e3
BAND_HZ = 200.0
FULL_CODE = 2**TRIM_BITS - 1


def folded(reset, amplify, c_input, c_feedback, filter_ktc):
    """Front-end sample variance and the in-band variance with the filter's kT/C, in V^2."""
    frontend = noise.frontend_sample_variance(reset, amplify, c_input, c_feedback)
    return frontend, (frontend + filter_ktc) * noise.in_band_fraction(FILTER_UPDATE_HZ, BAND_HZ)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    temperature = float(os.environ["SIGNOFF_TEMP"])
    (folder / ".spiceinit").write_text(spiceinit_text())

    # capacitors and OTA gate at this corner
    print(f"noise: corner {os.environ.get('SIGNOFF_CORNER', '?')}, fe_caps {cell_origin(netlist, 'fe_caps')}",
          flush=True)
    cpu_times = {}
    params, c3_units, c_wire = circuit_sizes(netlist)
    caps = capacitors(folder, params, c3_units, cpu_times)
    ota_params = dict(params, c_pin=fmt(PIN_PARASITIC_F), c_base=fmt(SENSOR_BASE_F))
    _, ota = amplifier(folder, ota_params, cpu_times)
    c_feedback = (caps["c_a_p"] + caps["c_a_n"]) / 2
    c_pin_cell = (caps["c_pin_cell_p"] + caps["c_pin_cell_n"]) / 2
    c_node_cell = (caps["c_node_cell_p"] + caps["c_node_cell_n"]) / 2
    c_input = (c_feedback + caps["c_r_p"] + SENSOR_BASE_F + PIN_PARASITIC_F + c_pin_cell
               + caps["c_sense"] + ota["ota_gate_cap"] + c_wire + c_node_cell)

    # The gain takes the nominal EXC step of VEX / 2, because this bench does not
    # simulate the VMID buffer; the model bench measures the step.
    gain_v_per_pf = 2 * float(os.environ["SIGNOFF_VEX"]) / 2 / c_feedback * 1e-12

    # phase noise at code 0 and at full code
    reset = run_noise_phase("reset", folder, header, netlist, cpu_times=cpu_times)
    amplify = run_noise_phase("amplify", folder, header, netlist, cpu_times=cpu_times)
    reset_full = run_noise_phase("reset", folder, header, netlist, code=FULL_CODE, cpu_times=cpu_times)
    amplify_full = run_noise_phase("amplify", folder, header, netlist, code=FULL_CODE, cpu_times=cpu_times)

    # fold one sample per filter update into the band
    filter_ktc = noise.filter_ktc_variance(caps["c_filter_1"], caps["c_filter_1"], temperature)
    frontend, in_band = folded(reset, amplify, c_input, c_feedback, filter_ktc)
    frontend_full, in_band_full = folded(reset_full, amplify_full, c_input, c_feedback, filter_ktc)

    print(f"c_a_cell_pf = {c_feedback * 1e12:.6g}")
    print(f"c_pin_cell_ff = {c_pin_cell * 1e15:.4g}")
    print(f"reset_noise_uv = {np.sqrt(reset) * 1e6:.4g}")
    print(f"amplify_noise_uv = {np.sqrt(amplify) * 1e6:.4g}")
    print(f"frontend_sample_noise_uv = {np.sqrt(frontend) * 1e6:.4g}")
    print(f"reset_noise_full_code_uv = {np.sqrt(reset_full) * 1e6:.4g}")
    print(f"amplify_noise_full_code_uv = {np.sqrt(amplify_full) * 1e6:.4g}")
    print(f"frontend_sample_noise_full_code_uv = {np.sqrt(frontend_full) * 1e6:.4g}")
    print(f"filter_ktc_noise_uv = {np.sqrt(filter_ktc) * 1e6:.4g}")
    print(f"input_capacitance_schematic_pf = {c_input * 1e12:.4g}")
    print(f"gain_model_v_per_pf = {gain_v_per_pf:.4g}")
    print("input_noise_af is an estimate from .noise in each phase, folded by the model")
    print(f"input_noise_af = {noise.input_referred_af(in_band, gain_v_per_pf):.4g}")
    print(f"input_noise_full_code_af is an estimate from .noise in each phase, folded by the model, "
          f"at trim magnitude {FULL_CODE} and sign 0")
    print(f"input_noise_full_code_af = {noise.input_referred_af(in_band_full, gain_v_per_pf):.4g}")
    for name, seconds in cpu_times.items():
        print(f"noise: {name} took {seconds:.1f} s of CPU time")


if __name__ == "__main__":
    main()
