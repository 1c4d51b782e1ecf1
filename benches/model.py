#!/usr/bin/env python3
"""Rancap model against the transistors."""
import os
import subprocess
import sys
from datetime import date
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

from rancap_model import compare, figures, offset, transfer  # noqa: E402
from spice_run import (PIN_PARASITIC_F, SENSOR_BASE_F, BenchError, amplifier, capacitors,  # noqa: E402
                       cell_origin, circuit_sizes, fmt, run_deck, run_noise_phase, spice_number,
                       spiceinit_text)

FULL_SCALE_V = 0.75
LEVELS_F = np.array([-250e-15, -125e-15, 0.0, 125e-15, 250e-15])
STATES = ("a", "b")

# bench loads
NOISE_PARASITICS_F = (0.0, 2e-12, 5e-12, 10e-12, 20e-12)
FEOUT_PIN_F = 1e-12

# timing
F_SAMPLE = 500e3
F_CHOP = F_SAMPLE / 8

# The chop edge falls about 25 ns into phase 1, and phase 1 ends about 10 ns
# before the 1 us half period, so the autozero holds the node for the rest.
HOLD_AFTER_CHOP_S = 1e-6 - 25e-9 - 10e-9

# kit MIM density in F per um2, and matching of 1 % * um / sqrt(area)
MIM_DENSITY = 1.5e-15
MIM_MATCHING = 0.01


# Transistors

def transistor_outputs(folder, cpu_times):
    """FEOUT at the five levels in both chop states, in V, from one transient."""
    log = run_deck("model_frontend.sp", folder, {}, cpu_times)
    units = {f"feout_{state}_{index}": "V" for index in range(5) for state in STATES}
    units.update({"exc_phase1": "V", "exc_phase2": "V", "vmid_phase1": "V", "vmid_phase2": "V"})
    values = figures.read_figures(log, units, "model_frontend.log")
    outputs = {state: np.array([values[f"feout_{state}_{index}"] for index in range(5)])
               for state in STATES}
    return outputs, values


# Block simulations

def core_coupling(folder, vcmc, cpu_times):
    """Capacitance from each core output back to the input it feeds, in F."""
    log = run_deck("model_coupling.sp", folder, {"vcmc_op": fmt(vcmc)}, cpu_times)
    value = float(figures.parse_log(log).get("core_coupling", "nan"))
    if not np.isfinite(value) or abs(value) > 1e-12:
        raise BenchError(f"model_coupling.log: core_coupling is {value}, not a capacitance in F")
    return value


def excitation(folder, params, cpu_times):
    """Measured EXC step and C_R bottom step, in V."""
    log = run_deck("model_excitation.sp", folder, params, cpu_times)
    return figures.read_figures(log, {"exc_step": "V", "reference_step": "V", "vmid_phase1": "V"},
                                "model_excitation.log")


def switches(folder, params, cpu_times):
    """Charge left by an opening chopper and autozero gate, in C, and their on-resistance."""
    log = run_deck("model_switches.sp", folder, params, cpu_times)
    units = {"pin_step": "V", "node_step": "V", "az_step": "V", "r_wide": "ohm", "r_small": "ohm"}
    values = figures.read_figures(log, units, "model_switches.log")
    c_pin_side = spice_number(params["c_pin_side"])
    c_node_chop = spice_number(params["c_node_chop"])
    c_node_az = spice_number(params["c_node_az"])
    return {
        "q_chop": values["pin_step"] * c_pin_side + values["node_step"] * c_node_chop,
        "q_chop_node": values["node_step"] * c_node_chop,
        "q_az": values["az_step"] * c_node_az,
        "r_wide": values["r_wide"],
        "r_small": values["r_small"],
    }


# Comparison

def run_name(corner):
    """Corner, date and commit of this run, for the titles of the records."""
    def git(*words):
        return subprocess.run(["git", *words], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    commit = git("rev-parse", "--short", "HEAD") or "no commit"
    changed = " with uncommitted changes" if git("status", "--porcelain", "--untracked-files=no") else ""
    return f"model_records at {corner}, {date.today()}, {commit}{changed}"


def phase_noise(folder, c_pin):
    """Variance of the reset and amplify phases from .noise with c_pin on each input, in V^2."""
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    pin = f"{c_pin * 1e12:g}p"
    return (run_noise_phase("reset", folder, header, netlist, pin),
            run_noise_phase("amplify", folder, header, netlist, pin))


def write_records(folder, target, caps, front_end, temperature, origin):
    """Resolution against parasitic, the filter response and a mirror spectrum, as PNGs."""
    from rancap_model import filter_offset, noise, plots, records

    corner = os.environ.get("SIGNOFF_CORNER", "corner")
    name = run_name(corner)
    target.mkdir(parents=True, exist_ok=True)
    c_feedback = (caps["c_a_p"] + caps["c_a_n"]) / 2
    c_reference = (caps["c_r_p"] + caps["c_r_n"]) / 2
    c_pin_cell = (caps["c_pin_cell_p"] + caps["c_pin_cell_n"]) / 2
    c_filter = caps["c_filter_1"]
    c_integrate = caps["c_filter_3"]
    c_fixed = front_end.c_node_other + c_pin_cell + c_feedback + c_reference + SENSOR_BASE_F
    filter_variance = noise.filter_ktc_variance(c_filter, c_filter, temperature)
    gain = transfer.gain_v_per_f(front_end)

    # .noise in each phase at every pin parasitic of the check
    measured = {}
    for c_pin in NOISE_PARASITICS_F:
        reset, amplify = phase_noise(folder, c_pin)
        print(f"model: {c_pin * 1e12:g} pF, reset {np.sqrt(reset) * 1e6:.4g} uV, "
              f"amplify {np.sqrt(amplify) * 1e6:.4g} uV", flush=True)
        measured[c_pin] = records.folded_af(reset, amplify, c_fixed + c_pin, c_feedback, filter_variance,
                                            gain, F_CHOP * 2, 200.0)
        if c_pin == PIN_PARASITIC_F:
            reference = (reset, amplify)

    # model curve scaled from the 10 pF result
    parasitic = np.linspace(0, 20e-12, 41)
    resolution = records.resolution_af(parasitic, *reference, front_end.c_node_other + c_pin_cell, c_feedback,
                                       c_reference, SENSOR_BASE_F, filter_variance, gain,
                                       PIN_PARASITIC_F, F_CHOP * 2, 200.0)
    points = np.array(list(measured))
    plots.resolution(target / "resolution.png", parasitic, resolution, points,
                     np.array([measured[c_pin] for c_pin in points]), origin,
                     f"{name}\nestimates from .noise in each phase, folded by the model")
    for c_pin in points:
        label = f"{c_pin * 1e12:g}pf"
        print(f"noise_{label}_{origin}_af = {fmt(measured[c_pin])}")
        print(f"noise_{label}_model_af = {fmt(float(np.interp(c_pin, parasitic, resolution)))}")
    print("noise_*_af figures are estimates from .noise in each phase, folded by the model")

    # filter magnitude, phase and step
    plots.filter_response(target / "filter.png", c_filter, c_filter, c_integrate, F_CHOP * 2,
                          f"{name}\nmodel, capacitors at the MIM corner of the run,\n"
                          "each chop state's last sample dumped in the next state")

    # front-end step between chop states from one sigma of C_R pair mismatch
    sample_noise = np.sqrt(noise.frontend_sample_variance(
        *reference, c_fixed + PIN_PARASITIC_F, c_feedback))
    chop_amplitude = MIM_MATCHING * np.sqrt(2 / (c_reference / MIM_DENSITY)) * c_reference \
        * front_end.v_reference / c_feedback

    # filter branch pairs against the FEOUT common mode, one sigma
    common = np.mean([transfer.side_charge(SENSOR_BASE_F, c_r, front_end.v_excitation,
                                           front_end.v_reference) / c_a
                      for c_r, c_a in ((caps["c_r_p"], caps["c_a_p"]), (caps["c_r_n"], caps["c_a_n"]))])
    branch = filter_offset.branch_step(common, MIM_MATCHING / np.sqrt(c_filter / MIM_DENSITY))

    # The OTA offset and the switch charge left by the autozero shift OUT alike
    # in both chop states, so they add no line and stay out of the record.
    offset_share = filter_offset.offset_to_out(front_end.amplifier.gain_small_signal, c_filter, c_filter)
    out_ripple = filter_offset.out_ripple(2 * chop_amplitude, branch, c_filter, c_filter, c_integrate)

    # three seconds of a 37 Hz tilt of 200 fF
    _, feout = records.mirror_record(3.0, F_SAMPLE, 200e-15, 37.0, gain, sample_noise, chop_amplitude)
    out = records.filtered_record(feout, c_filter, c_filter, c_integrate, branch)
    _, quiet = records.mirror_record(0.02, F_SAMPLE, 0.0, 37.0, gain, 0.0, chop_amplitude)
    quiet_out = records.filtered_record(quiet, c_filter, c_filter, c_integrate, branch)
    record_ripple = abs(records.chop_step(quiet_out[-100:]))
    plots.mirror_spectrum(target / "mirror_spectrum.png", feout, out, F_SAMPLE, F_CHOP * 2,
                          f"{name}\nmodel: 200 fF at 37 Hz, sampled noise, chop steps at one sigma, "
                          f"autozeroed filter\nstep of OUT between chop states {out_ripple / gain * 1e18:.2f} aF, one sigma")

    print(f"feout_chop_step_model_uv = {fmt(2 * chop_amplitude * 1e6)}")
    print(f"filter_branch_step_model_uv = {fmt(branch * 1e6)}")
    print(f"feout_common_model_mv = {fmt(common * 1e3)}")
    print(f"filter_chop_transfer_model = {fmt(filter_offset.chop_transfer(c_filter, c_filter, c_integrate))}")
    print(f"out_ripple_model_af = {fmt(out_ripple / gain * 1e18)}")
    print(f"out_ripple_record_af = {fmt(record_ripple / gain * 1e18)}")
    print(f"filter_offset_to_out_model_db = {fmt(20 * np.log10(offset_share))}")
    print(f"out_offset_per_mv_model_af = {fmt(1e-3 * offset_share / gain * 1e18)}")
    print("out_ripple_model_af is one sigma of C_R and filter branch mismatch; out_offset_per_mv_model_af "
          "is OUT for 1 mV of filter OTA offset after the autozero, input-referred")


def main():
    records_target = None
    if len(sys.argv) == 3 and sys.argv[1] == "--records":
        records_target = ROOT / sys.argv[2] / os.environ.get("SIGNOFF_CORNER", "corner")
    elif len(sys.argv) != 1:
        raise SystemExit("usage: model.py [--records FOLDER]")
    folder = Path(os.environ["SIGNOFF_DIR"])
    netlist = os.environ["SIGNOFF_NETLIST"]
    temperature = float(os.environ["SIGNOFF_TEMP"])
    (folder / ".spiceinit").write_text(spiceinit_text())
    origin = cell_origin(netlist, "ota_fc")
    caps_origin = cell_origin(netlist, "fe_caps")
    cpu_times = {}
    print(f"model: corner {os.environ.get('SIGNOFF_CORNER', '?')}, ota_fc {origin}, fe_caps {caps_origin}, "
          f"every other block from its schematic", flush=True)

    # capacitors at the corner's MIM density
    params, c3_units, c_wire = circuit_sizes(netlist)
    caps = capacitors(folder, params, c3_units, cpu_times)

    # OTA in its amplification-phase network
    ota_params = dict(params, c_pin=fmt(PIN_PARASITIC_F), c_base=fmt(SENSOR_BASE_F))
    curve, ota = amplifier(folder, ota_params, cpu_times)

    # wiring of the core between its outputs and inputs
    coupling = core_coupling(folder, ota["vcmc_op"], cpu_times)

    # excitation and reference steps
    steps = excitation(folder, params, cpu_times)

    # charge injection of the chopper and autozero gates
    # The trim arrays hang on the pins, on the far side of the chopper.
    c_pin_cell = (caps["c_pin_cell_p"] + caps["c_pin_cell_n"]) / 2
    c_node_cell = (caps["c_node_cell_p"] + caps["c_node_cell_n"]) / 2
    c_node_other = caps["c_sense"] + ota["ota_gate_cap"] + c_wire + c_node_cell
    c_node = caps["c_a_p"] + caps["c_r_p"] + c_node_other
    c_pin_side = PIN_PARASITIC_F + SENSOR_BASE_F + c_pin_cell
    switch_params = {"c_pin_side": fmt(c_pin_side), "c_node_chop": fmt(c_node),
                     "c_node_az": fmt(c_node + c_pin_side)}
    charge = switches(folder, switch_params, cpu_times)

    # model of the front end at this corner
    front_end = transfer.FrontEnd(
        c_feedback_p=caps["c_a_p"], c_feedback_n=caps["c_a_n"],
        c_reference_p=caps["c_r_p"], c_reference_n=caps["c_r_n"],
        c_base=SENSOR_BASE_F, c_pin=PIN_PARASITIC_F + c_pin_cell, c_node_other=c_node_other,
        v_excitation=steps["exc_step"], v_reference=steps["reference_step"], amplifier=curve,
        c_coupling=coupling)
    model_outputs = {state: np.array([transfer.output(front_end, level, state) for level in LEVELS_F])
                     for state in STATES}

    # chopper spike against the autozero
    # The whole charge of one opening chopper gate is taken, an upper bound,
    # because the mismatch of the gate pair is not simulated here.
    c_node_az = c_node + c_pin_side
    beta = caps["c_a_p"] / c_node_az
    c_load = caps["c_filter_1"] + FEOUT_PIN_F + caps["c_a_p"] * (1 - beta)
    transconductance = 2 * np.pi * ota["ota_ugf"] * c_load
    tau = offset.autozero_time_constant(charge["r_small"], c_node_az, transconductance)
    residue = offset.absorbed_residue(charge["q_chop_node"], tau, HOLD_AFTER_CHOP_S)
    sampled = offset.residual_offset_sampled(residue, F_CHOP, F_SAMPLE)
    offset_model_af = abs(sampled) / steps["exc_step"] * 1e18

    # the same spike if a chop edge fell in phase 2, integrated whole on C_A
    unabsorbed = offset.residual_offset_sampled(charge["q_chop_node"], F_CHOP, F_SAMPLE)

    # records too long for the transistors, in place of the comparison
    if records_target is not None:
        print("model: records from the model and .noise, no transistor transient", flush=True)
        write_records(folder, records_target, caps, front_end, temperature, origin)
        return

    # transistors, one transient through the five levels
    measured, extra = transistor_outputs(folder, cpu_times)
    error = compare.largest_error_pct_fs(model_outputs, measured, FULL_SCALE_V)

    # report, each figure with its origin
    print("figures named _model come from the model, _schematic from block benches of schematic "
          f"cells and kit devices, _{origin} from benches that hold the {origin} ota_fc, "
          f"_cell from the {caps_origin} fe_caps")
    for index, level in enumerate(LEVELS_F):
        for state in STATES:
            print(f"model: {level * 1e15:+.0f} fF, state {state}: model {model_outputs[state][index]:.6f} V, "
                  f"transistors {measured[state][index]:.6f} V")
    trim = np.array([caps["trim_p"], caps["trim_n"]])
    weight_error = trim / (trim[:, :1] * 2.0 ** np.arange(trim.shape[1])) - 1
    print(f"c_a_cell_pf = {fmt((caps['c_a_p'] + caps['c_a_n']) / 2 * 1e12)}")
    print(f"c_r_cell_pf = {fmt((caps['c_r_p'] + caps['c_r_n']) / 2 * 1e12)}")
    print(f"c_pin_cell_ff = {fmt(c_pin_cell * 1e15)}")
    print(f"c_node_cell_ff = {fmt(c_node_cell * 1e15)}")
    print(f"trim_unit_cell_ff = {fmt(trim[:, 0].mean() * 1e15)}")
    print(f"trim_full_cell_ff = {fmt(trim.sum(axis=1).mean() * 1e15)}")
    print(f"trim_weight_error_pct = {fmt(np.abs(weight_error).max() * 100)}")
    print(f"c_filter_1_schematic_ff = {fmt(caps['c_filter_1'] * 1e15)}")
    print(f"c_filter_3_schematic_pf = {fmt(caps['c_filter_3'] * 1e12)}")
    print(f"exc_step_schematic_v = {fmt(steps['exc_step'])}")
    print(f"reference_step_schematic_v = {fmt(steps['reference_step'])}")
    print(f"ota_gain_{origin}_db = {fmt(20 * np.log10(ota['ota_gain']))}")
    print(f"ota_ugf_{origin}_mhz = {fmt(ota['ota_ugf'] / 1e6)}")
    print(f"core_coupling_{origin}_ff = {fmt(coupling * 1e15)}")
    print(f"ota_gate_{origin}_ff = {fmt(ota['ota_gate_cap'] * 1e15)}")
    print(f"chop_charge_schematic_fc = {fmt(charge['q_chop'] * 1e15)}")
    print(f"autozero_charge_schematic_fc = {fmt(charge['q_az'] * 1e15)}")
    print(f"exc_step_{origin}_v = {fmt(extra['exc_phase1'] - extra['exc_phase2'])}")
    print(f"gain_model_v_per_pf = {fmt(transfer.gain_v_per_f(front_end) * 1e-12)}")
    print(f"gain_{origin}_v_per_pf = {fmt((measured['a'][4] + measured['b'][4] - measured['a'][0] - measured['b'][0]) / 2 / 0.5)}")
    print(f"autozero_tau_model_ns = {fmt(tau * 1e9)}")
    print(f"spike_residue_model_af = {fmt(offset_model_af)}")
    print(f"spike_offset_unabsorbed_model_af = {fmt(abs(unabsorbed) / steps['exc_step'] * 1e18)}")
    print(f"max_error_pct_fs = {fmt(error)}")
    print("max_error_pct_fs is the model against transistors with the "
          f"{origin} ota_fc, largest over five levels and both chop states")
    for name, seconds in cpu_times.items():
        print(f"model: {name} took {seconds:.1f} s of CPU time")


if __name__ == "__main__":
    main()
