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
TRIM_BITS = 7

# cells that the decks place by port order
CELL_PORTS = {
    "fe_caps": ["xp", "xn", "fbp", "fbn", "rbot", "inp", "inn"]
    + [f"tp{bit}" for bit in range(TRIM_BITS)] + [f"tn{bit}" for bit in range(TRIM_BITS)] + ["vss"],
    "cmfb_sc": ["sp", "sn", "vcmc", "vcmref", "vbref", "psense", "psenseb", "pref", "prefb", "avdd", "vss"],
}

# figures of model_capacitors.sp besides the trim groups
CAPACITANCE_FIGURES = ["c_a_p", "c_a_n", "c_r_p", "c_r_n", "c_xp", "c_xn", "c_pin_p", "c_pin_n",
                       "c_sense", "c_filter_1", "c_filter_3_unit"]


def spice_number(text):
    """A SPICE number such as 25.77u or 15f."""
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[fpnumk])?[a-z]*", text.strip().lower())
    if not match:
        raise BenchError(f"not a SPICE number: {text!r}")
    return float(match.group(1)) * SPICE_SCALE.get(match.group(2) or "", 1.0)


def joined_lines(text):
    """Lines of a netlist with continuation lines joined and comments after $ dropped."""
    return [line.split("$")[0] for line in re.sub(r"\n\s*\+", " ", text).splitlines()]


def instance_line(text, subckt, instance, source):
    """The line of one instance inside one subcircuit, continuation lines joined."""
    inside = False
    for line in joined_lines(text):
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and len(words) > 1:
            inside = words[1].lower() == subckt
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0].lower() == instance:
            return line
    raise BenchError(f"{source}: no instance {instance} in subcircuit {subckt}")


def subckt_ports(text, subckt, source):
    """Port names of one subcircuit, in order and in lower case."""
    for line in joined_lines(text):
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1].lower() == subckt:
            return [word.lower() for word in words[2:] if "=" not in word]
    raise BenchError(f"{source}: no subcircuit {subckt}; list it in the bench's cells")


def capacitor_size(text, subckt, instance, source):
    """w and l of a cap_cmim instance, as written."""
    line = instance_line(text, subckt, instance, source)
    if "cap_cmim" not in line.split():
        raise BenchError(f"{source}: {instance} in {subckt} is not a cap_cmim")
    sizes = dict(re.findall(r"\b([wl])\s*=\s*(\S+)", line))
    if set(sizes) != {"w", "l"}:
        raise BenchError(f"{source}: {instance} in {subckt} lacks w or l")
    return sizes["w"], sizes["l"]


def cell_origin(netlist, cell):
    """Whether the cells hold the extracted or the schematic view of one cell."""
    text = Path(netlist).read_text()
    match = re.search(rf"^\*\s*{re.escape(cell)},\s*extracted", text, re.MULTILINE | re.IGNORECASE)
    return "extracted" if match else "schematic"


def circuit_sizes(netlist):
    """Filter capacitor sizes, the count of C3 units and the input-node wire in F.

    The front-end capacitors and the CMFB sense capacitors come from their
    cells in the netlist, so only their port lists are checked here.
    """
    cells = Path(netlist).read_text()
    for cell, ports in CELL_PORTS.items():
        found = subckt_ports(cells, cell, netlist)
        if found != ports:
            raise BenchError(f"{netlist}: {cell} has ports {' '.join(found)}, the decks expect {' '.join(ports)}")

    # filter capacitors, which sit in the lpf parent and in no listed cell
    frontend = (ROOT / "circuits" / "frontend.spice").read_text()
    lpf = (ROOT / "circuits" / "lpf.spice").read_text()
    params = {}
    for key, subckt, instance in [("c1", "lpf_branch", "xc"), ("c3", "lpf", "xc3p1")]:
        params[f"w_{key}"], params[f"l_{key}"] = capacitor_size(lpf, subckt, instance, "lpf")

    # count the unit capacitors of C3 and read the input-node wire
    c3_units = len(re.findall(r"^xc3p\d+\s", lpf, re.MULTILINE))
    wire = instance_line(frontend, "frontend", "cw_xp", "frontend").split()[3]
    return params, c3_units, spice_number(wire)


# Block simulations

def cell_capacitances(log, c3_units, source="model_capacitors.log"):
    """Capacitances read by port from the cells and the filter capacitors, in F.

    c_node_cell is what fe_caps adds to an input node beside C_A and C_R (its
    wiring once drawn), c_pin_cell all it puts on a pin, the trim arrays
    included, and trim_p and trim_n the seven group weights of each array.
    """
    names = CAPACITANCE_FIGURES + [f"c_trim_{side}_{bit}" for side in "pn" for bit in range(TRIM_BITS)]
    values = figures.read_figures(log, {name: "F" for name in names}, source)
    negative = [name for name in names if values[name] <= 0]
    if negative:
        raise BenchError(f"{source}: {', '.join(negative)} not positive; check the sign of the port currents")

    caps = {name: values[name] for name in ["c_a_p", "c_a_n", "c_r_p", "c_r_n", "c_sense", "c_filter_1"]}
    caps["c_filter_3"] = c3_units * values["c_filter_3_unit"]

    # split each node and pin total into its parts
    for side in "pn":
        total = values[f"c_x{side}"]
        rest = total - values[f"c_a_{side}"] - values[f"c_r_{side}"]
        trim = [values[f"c_trim_{side}_{bit}"] for bit in range(TRIM_BITS)]
        if rest < -1e-3 * total or sum(trim) > (1 + 1e-3) * values[f"c_pin_{side}"]:
            raise BenchError(f"{source}: the parts of x{side} or in{side} exceed their total")
        caps[f"c_node_cell_{side}"] = max(rest, 0.0)
        caps[f"c_pin_cell_{side}"] = values[f"c_pin_{side}"]
        caps[f"trim_{side}"] = trim
    return caps


def capacitors(folder, params, c3_units, cpu_times):
    """Front-end cell, CMFB sense and filter capacitances at this corner, in F."""
    log = run_deck("model_capacitors.sp", folder, params, cpu_times)
    return cell_capacitances(log, c3_units)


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


def trim_sources(code, sign):
    """DC sources holding the trim lines of the front end at one code, AVDD for a 1."""
    if not 0 <= code < 2**TRIM_BITS or code != int(code) or sign not in (0, 1):
        raise ValueError(f"trim code {code} and sign {sign} lie outside 0 to {2**TRIM_BITS - 1} and 0 or 1")
    lines = []
    for bit in range(TRIM_BITS):
        high = (int(code) >> bit) & 1
        lines.append(f"vtm{bit} tm{bit} 0 {{{'vdd' if high else 0}}}")
        lines.append(f"vtm{bit}b tm{bit}b 0 {{{0 if high else 'vdd'}}}")
    lines.append(f"vts ts 0 {{{'vdd' if sign else 0}}}")
    lines.append(f"vtsb tsb 0 {{{0 if sign else 'vdd'}}}")
    return lines


def noise_deck_text(phase, header, netlist, c_pin="10p", code=0, sign=0):
    setting = NOISE_PHASES[phase]
    trim_ports = " ".join([f"tm{bit}" for bit in range(TRIM_BITS)] + [f"tm{bit}b" for bit in range(TRIM_BITS)])
    lines = [f"Rancap front-end noise in the {phase} phase",
             f".include {header}", f".include {netlist}",
             f".include {ROOT / 'circuits' / 'frontend.spice'}",
             "xfe inp inn exc feoutp feoutn vex vmid ibias p1 p1b p2 p2b pa pab pb pbb"
             f" paz pazb prst prstb pamp pampb pd pdb ppre ppreb {trim_ports} ts tsb avdd 0 frontend",
             "vavdd avdd 0 {vdd}", "vvex vex 0 dc {vex} ac 1", "vvmid vmid 0 {vex/2}",
             "iibias avdd ibias 10u", "vpd pd 0 0", "vpdb pdb 0 {vdd}",
             "c1 exc inp 1p", "c2 exc inn 1p", f"cpp inp 0 {c_pin}", f"cpn inn 0 {c_pin}",
             "cfp feoutp 0 1.25p", "cfn feoutn 0 1.25p"]

    # hold every switch in its phase state and the trim at its code
    for name in SWITCHES:
        high = name in setting["on"]
        lines.append(f"v{name} {name} 0 {{{'vdd' if high else 0}}}")
        lines.append(f"v{name}b {name}b 0 {{{0 if high else 'vdd'}}}")
    lines += trim_sources(code, sign)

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


def run_noise_phase(phase, folder, header, netlist, c_pin="10p", code=0, sign=0, cpu_times=None):
    name = f"noise_{phase}" if c_pin == "10p" else f"noise_{phase}_{c_pin}"
    if code or sign:
        name += f"_trim{code}_sign{sign}"
    deck = folder / f"{name}.sp"
    deck.write_text(noise_deck_text(phase, header, netlist, c_pin, code, sign))
    (folder / "spectrum.txt").unlink(missing_ok=True)
    print(f"running .noise in the {phase} phase with {c_pin} on each pin, trim code {code} sign {sign}",
          flush=True)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder,
                            capture_output=True, text=True, timeout=1800)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    if cpu_times is not None:
        cpu_times[name] = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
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
