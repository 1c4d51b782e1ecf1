"""Block decks and ngspice runs of the command benches."""
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

from rancap_model import figures, noise, transfer  # noqa: E402

# bench loads
PIN_PARASITIC_F = 10e-12
SENSOR_BASE_F = 1e-12

STDCELL_SPICE = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]


class BenchError(RuntimeError):
    """A block simulation that failed or printed nothing usable."""


def fmt(value):
    return f"{value:.6g}"


def spiceinit_text():
    osdi = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    missing = [name for name in OSDI if not (osdi / name).is_file()]
    if missing:
        raise FileNotFoundError(f"kit OSDI models missing: {missing}")
    return "set num_threads=1\nset ng_nomodcheck\n" + "".join(f"osdi {osdi / name}\n" for name in OSDI)


# Deck runs

def compose_deck(template, header, netlist, params):
    """A runnable deck: the template's title, the corner and cells, the parameters, then its body."""
    lines = (ROOT / "benches" / template).read_text().splitlines()
    body = []
    for line in lines[1:]:
        match = re.match(r"^\.include\s+(\S+)\s*$", line, re.IGNORECASE)
        if match and not Path(match.group(1)).is_absolute():
            line = f".include {ROOT / match.group(1)}"
        body.append(line)
    head = [lines[0], f".include {header}", f".include {netlist}"]

    # the bench drivers are kit buffers, which signoff adds to plain decks only
    if any("supplies.spice" in line for line in body):
        head.append(f".include {STDCELL_SPICE}")
    head += [f".param {name}={value}" for name, value in params.items()]
    return "\n".join(head + body) + "\n"


def run_deck(template, folder, params, cpu_times):
    """Run one deck in folder and return its log; a failed run raises."""
    name = Path(template).stem
    deck = folder / f"{name}.sp"
    deck.write_text(compose_deck(template, os.environ["SIGNOFF_HEADER"],
                                 os.environ["SIGNOFF_NETLIST"], params))
    print(f"model: running {name}", flush=True)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu_times[name] = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)

    # refuse a run that stopped or whose measures failed
    if result.returncode != 0:
        raise BenchError(f"ngspice exited {result.returncode} on {name}; see {name}.log")
    for bad in ("timestep too small", "simulation(s) aborted", "failed", "error"):
        for line in log.splitlines():
            if bad in line.lower() and "gmin stepping" not in line.lower() and "source stepping" not in line.lower():
                raise BenchError(f"{name}: {line.strip()}")
    print(f"model: {name} done in {cpu_times[name]:.1f} s of CPU time", flush=True)
    return log


# Circuit sizes

SPICE_SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}


def spice_number(text):
    """A SPICE number such as 25.77u or 15f."""
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[fpnumk])?[a-z]*", text.strip().lower())
    if not match:
        raise BenchError(f"not a SPICE number: {text!r}")
    return float(match.group(1)) * SPICE_SCALE.get(match.group(2) or "", 1.0)


def instance_line(text, subckt, instance, source):
    """The line of one instance inside one subcircuit, continuation lines joined."""
    joined = re.sub(r"\n\+", " ", text)
    inside = False
    for line in joined.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and len(words) > 1:
            inside = words[1].lower() == subckt
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0].lower() == instance:
            return line.split("$")[0]
    raise BenchError(f"{source}: no instance {instance} in subcircuit {subckt}")


def capacitor_size(text, subckt, instance, source):
    """w and l of a cap_cmim instance, as written."""
    line = instance_line(text, subckt, instance, source)
    if "cap_cmim" not in line.split():
        raise BenchError(f"{source}: {instance} in {subckt} is not a cap_cmim")
    sizes = dict(re.findall(r"\b([wl])\s*=\s*(\S+)", line))
    if set(sizes) != {"w", "l"}:
        raise BenchError(f"{source}: {instance} in {subckt} lacks w or l")
    return sizes["w"], sizes["l"]


def circuit_sizes(netlist):
    """Deck parameters for every capacitor that the model takes from the circuits."""
    frontend = (ROOT / "circuits" / "frontend.spice").read_text()
    lpf = (ROOT / "circuits" / "lpf.spice").read_text()
    cells = Path(netlist).read_text()
    params = {}
    for key, text, subckt, instance in [
            ("ap", frontend, "frontend", "xcap"), ("an", frontend, "frontend", "xcan"),
            ("rp", frontend, "frontend", "xcrp"), ("rn", frontend, "frontend", "xcrn"),
            ("sense", cells, "cmfb_sc", "xcsp"), ("c1", lpf, "lpf_branch", "xc"),
            ("c3", lpf, "lpf", "xc3p1")]:
        params[f"w_{key}"], params[f"l_{key}"] = capacitor_size(text, subckt, instance, subckt)

    # count the unit capacitors of C3 and read the input-node wire
    c3_units = len(re.findall(r"^xc3p\d+\s", lpf, re.MULTILINE))
    wire = instance_line(frontend, "frontend", "cw_xp", "frontend").split()[3]
    return params, c3_units, spice_number(wire)


# Block simulations

def capacitors(folder, params, c3_units, cpu_times):
    """C_A, C_R, the CMFB sense and the filter capacitors at this corner, in F."""
    log = run_deck("model_capacitors.sp", folder, params, cpu_times)
    names = ["c_a_p", "c_a_n", "c_r_p", "c_r_n", "c_sense", "c_filter_1", "c_filter_3_unit"]
    values = figures.read_figures(log, {name: "F" for name in names}, "model_capacitors.log")
    values["c_filter_3"] = c3_units * values.pop("c_filter_3_unit")
    return values


def amplifier(folder, params, cpu_times):
    """Small-signal gain, bandwidth, gate capacitance and static transfer of the OTA."""
    log = run_deck("model_ota.sp", folder, params, cpu_times)
    units = {"ota_gain": "V/V", "ota_ugf": "Hz", "ota_gate_cap": "F", "vcmc_op": "V"}
    units.update({f"swing_out_{index}": "V" for index in range(9)})
    units.update({f"swing_in_{index}": "V" for index in range(9)})
    values = figures.read_figures(log, units, "model_ota.log")

    # turn the OTA's port orientation into the front end's (on - op)
    output = -np.array([values[f"swing_out_{index}"] for index in range(9)])
    error = -np.array([values[f"swing_in_{index}"] for index in range(9)])
    order = np.argsort(output)
    curve = transfer.Amplifier(output[order], error[order], values["ota_gain"])
    return curve, values


# Phase .noise decks

WORKING_POINT_V = 0.05
F_LOW = 1e3             # autozero and chopper remove what lies below the sample rate's reach

NOISE_PHASES = {
    "reset": {"on": ["p1", "pa", "paz", "prst"], "output": "v(inp,inn)", "feedback": False},
    "amplify": {"on": ["p2", "pa", "pamp"], "output": "v(feoutp,feoutn)", "feedback": True},
}
SWITCHES = ["p1", "p2", "pa", "pb", "paz", "prst", "pamp", "ppre"]


def noise_deck_text(phase, header, netlist, c_pin="10p"):
    setting = NOISE_PHASES[phase]
    lines = [f"Rancap front-end noise in the {phase} phase",
             f".include {header}", f".include {netlist}",
             f".include {ROOT / 'circuits' / 'frontend.spice'}",
             "xfe inp inn exc feoutp feoutn vex vmid ibias p1 p1b p2 p2b pa pab pb pbb"
             " paz pazb prst prstb pamp pampb pd pdb ppre ppreb avdd 0 frontend",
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


def run_noise_phase(phase, folder, header, netlist, c_pin="10p"):
    name = f"noise_{phase}" if c_pin == "10p" else f"noise_{phase}_{c_pin}"
    deck = folder / f"{name}.sp"
    deck.write_text(noise_deck_text(phase, header, netlist, c_pin))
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
