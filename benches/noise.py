#!/usr/bin/env python3
"""Front-end noise from .noise in each phase, folded by the model."""
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

from rancap_model import noise  # noqa: E402
import model as model_bench  # noqa: E402

FILTER_UPDATE_HZ = 125e3
BAND_HZ = 200.0
WORKING_POINT_V = 0.05
F_LOW = 1e3             # autozero and chopper remove what lies below the sample rate's reach

PHASES = {
    "reset": {"on": ["p1", "pa", "paz", "prst"], "output": "v(inp,inn)", "feedback": False},
    "amplify": {"on": ["p2", "pa", "pamp"], "output": "v(feoutp,feoutn)", "feedback": True},
}
SWITCHES = ["p1", "p2", "pa", "pb", "paz", "prst", "pamp"]


def deck_text(phase, header, netlist, c_pin="10p"):
    setting = PHASES[phase]
    lines = [f"Rancap front-end noise in the {phase} phase",
             f".include {header}", f".include {netlist}",
             f".include {ROOT / 'circuits' / 'frontend.spice'}",
             "xfe inp inn exc feoutp feoutn vex vmid ibias p1 p1b p2 p2b pa pab pb pbb"
             " paz pazb prst prstb pamp pampb pd pdb avdd 0 frontend",
             "vavdd avdd 0 {vdd}", "vvex vex 0 dc {vex} ac 1", "vvmid vmid 0 {vex/2}",
             "iibias avdd ibias 10u", "vpd pd 0 0", "vpdb pdb 0 {vdd}",
             "c1 exc inp 1p", "c2 exc inn 1p", f"cpp inp 0 {c_pin}", f"cpn inn 0 {c_pin}",
             "cfp feoutp 0 1.25p", "cfn feoutn 0 1.25p"]

    # hold every switch in its phase state
    for name in SWITCHES:
        high = name in setting["on"]
        lines.append(f"v{name} {name} 0 {{{'vdd' if high else 0}}}")
        lines.append(f"v{name}b {name}b 0 {{{0 if high else 'vdd'}}}")

    # hold the operating point where the sampled loops keep it
    # The switched-capacitor CMFB leaves its sense node with no DC path, and gmin
    # beats a 1 Tohm feedback, so the operating point settled with FEOUT at a rail
    # and the OTA added no noise. 1 TH inductors close the feedback and set the
    # sense node where its refresh would, clamped to the rails, and are open at
    # every frequency of the analysis.
    if setting["feedback"]:
        lines += ["ldcp feoutp inp 1e12", "ldcn feoutn inn 1e12"]
    lines += ["bhold hold 0 v = max(0, min({vdd}, v(xfe.vbcm) + 0.5*(v(xfe.xp) + v(xfe.xn)) - v(vmid)))",
              "lhold hold xfe.cmsense 1e12"]

    lines += [".control", "set num_threads=1",
              "op", "let common = 0.5 * (v(xfe.xp) + v(xfe.xn)) - v(vmid)",
              "echo \"input_common_offset_v = $&common\"",
              f"noise {setting['output']} vvex dec 20 100 10g",
              "setplot noise1", "wrdata spectrum.txt onoise_spectrum", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def spiceinit_text():
    osdi = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    names = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]
    missing = [name for name in names if not (osdi / name).is_file()]
    if missing:
        raise FileNotFoundError(f"kit OSDI models missing: {missing}")
    return "set num_threads=1\nset ng_nomodcheck\n" + "".join(f"osdi {osdi / name}\n" for name in names)


def run_phase(phase, folder, header, netlist, c_pin="10p"):
    name = f"noise_{phase}" if c_pin == "10p" else f"noise_{phase}_{c_pin}"
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text(phase, header, netlist, c_pin))
    (folder / "spectrum.txt").unlink(missing_ok=True)
    print(f"running .noise in the {phase} phase with {c_pin} on each pin", flush=True)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder,
                            capture_output=True, text=True, timeout=1800)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0 or not (folder / "spectrum.txt").is_file():
        raise RuntimeError(f"ngspice failed in the {phase} phase; see {name}.log")

    # reject an operating point off the working point
    if "stepping failed" in log and "stepping completed" not in log:
        raise RuntimeError(f"no direct operating point in the {phase} phase; see {name}.log")
    found = re.findall(r"input_common_offset_v = (\S+)", log)
    if len(found) != 1:
        raise RuntimeError(f"no input common mode printed in the {phase} phase; see {name}.log")
    offset = float(found[0])
    print(f"{phase}: input common mode {offset * 1e3:.3g} mV from VMID", flush=True)
    if not abs(offset) < WORKING_POINT_V:
        raise RuntimeError(f"input common mode {offset * 1e3:.3g} mV from VMID in the {phase} phase; "
                           f"see {name}.log")
    data = np.loadtxt(folder / "spectrum.txt")
    if data.ndim != 2 or data.shape[1] < 2:
        raise RuntimeError(f"no spectrum written in the {phase} phase")
    frequency, density = data[:, 0], data[:, 1] ** 2
    return noise.integrate_density(frequency, density, F_LOW)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    temperature = float(os.environ["SIGNOFF_TEMP"])
    (folder / ".spiceinit").write_text(spiceinit_text())

    # capacitors and OTA gate at this corner
    cpu_times = {}
    params, c3_units, c_wire = model_bench.circuit_sizes(netlist)
    caps = model_bench.capacitors(folder, params, c3_units, cpu_times)
    ota_params = dict(params, c_pin=model_bench.fmt(model_bench.PIN_PARASITIC_F),
                      c_base=model_bench.fmt(model_bench.SENSOR_BASE_F))
    _, ota = model_bench.amplifier(folder, ota_params, cpu_times)
    c_feedback = (caps["c_a_p"] + caps["c_a_n"]) / 2
    c_input = (c_feedback + caps["c_r_p"] + model_bench.SENSOR_BASE_F + model_bench.PIN_PARASITIC_F
               + caps["c_sense"] + ota["ota_gate_cap"] + c_wire)

    # The gain takes the nominal EXC step of VEX / 2, because this bench does not
    # simulate the VMID buffer; the model bench measures the step.
    gain_v_per_pf = 2 * float(os.environ["SIGNOFF_VEX"]) / 2 / c_feedback * 1e-12

    reset = run_phase("reset", folder, header, netlist)
    amplify = run_phase("amplify", folder, header, netlist)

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
