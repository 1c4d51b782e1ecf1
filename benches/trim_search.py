#!/usr/bin/env python3
"""Rancap trim search at the mirror's rest position."""
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

from rancap_model import figures  # noqa: E402
from spice_run import BenchError, fmt, run_deck, spiceinit_text  # noqa: E402

# rest imbalance of the sensor, a round figure inside the trim range
REST_IMBALANCE_F = 181e-15
PROBE_CODE = 64
MAGNITUDE_BITS = 7
MAX_CODE = 2 ** MAGNITUDE_BITS - 1


def bit_levels(code, level):
    """TRIM[0] to TRIM[7] in volts for a signed code."""
    magnitude = abs(code)
    levels = [level * ((magnitude >> bit) & 1) for bit in range(MAGNITUDE_BITS)]
    return levels + [level if code < 0 else 0.0]


def solve_code(first, second, probe):
    """Code that nulls the first read, from a read at code 0 and one at the probe code."""
    per_code = (first - second) / probe
    if not per_code > 0:
        raise BenchError(f"the probe code moved FEOUT by {second - first:.4g} V, not down")
    code = round(first / per_code)
    return max(-MAX_CODE, min(MAX_CODE, code)), per_code


def read_deck(folder, name, first_code, second_code, read_end, cpu_times):
    """FEOUT at 7.97 us with the first code and, past 9 us, at 9.97 us with the second."""
    level = float(os.environ["SIGNOFF_DVDD"])
    params = {"dc": fmt(REST_IMBALANCE_F), "read_end": fmt(read_end)}
    for bit, (first, second) in enumerate(zip(bit_levels(first_code, level), bit_levels(second_code, level))):
        params[f"first{bit}"] = fmt(first)
        params[f"second{bit}"] = fmt(second)
    deck = folder / name
    deck.mkdir(exist_ok=True)
    (deck / ".spiceinit").write_text(spiceinit_text())
    times = {}
    log = run_deck("trim_search_read.sp", deck, params, times)
    cpu_times[name] = sum(times.values())
    units = {"first_read_v": "V"}
    if read_end > 9e-6:
        units["second_read_v"] = "V"
    return figures.read_figures(log, units, f"{name}/trim_search_read.log")


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    cpu_times = {}

    # read FEOUT at code 0 and at the probe code in one transient
    print(f"trim search: rest imbalance {REST_IMBALANCE_F * 1e15:.0f} fF, reads at code 0 and {PROBE_CODE}",
          flush=True)
    reads = read_deck(folder, "probe", 0, PROBE_CODE, 10e-6, cpu_times)
    code, per_code = solve_code(reads["first_read_v"], reads["second_read_v"], PROBE_CODE)
    print(f"trim search: {per_code * 1e3:.4g} mV a step, code {code}", flush=True)

    # check the solved code in a run of its own
    check = read_deck(folder, "check", code, code, 8e-6, cpu_times)
    residual = check["first_read_v"] / per_code
    print(f"trim_search_code = {code}")
    print(f"trim_probe_step_mv = {per_code * 1e3:.6g}")
    print(f"trim_residual_step = {abs(residual):.6g}")
    print(f"trim_search_cpu_s = {sum(cpu_times.values()):.4g}")


if __name__ == "__main__":
    main()
