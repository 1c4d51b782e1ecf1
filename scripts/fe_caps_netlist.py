#!/usr/bin/env python3
"""Write cells/fe_caps.spice, one instance a unit capacitor."""
import sys
from pathlib import Path

# C_A and C_R as four units each; 12.86 um gives 250 fF with the perimeter term
BIG_UNIT_UM = 12.86
# trim unit: 2.49 fF at the low MIM corner (127 units give 316 fF) and 3.00 fF at the high one
TRIM_UNIT_UM = 1.3
TRIM_BITS = 7

HEADER = """* Front-end capacitors
* Written by scripts/fe_caps_netlist.py; edit the script, not this file.
.subckt fe_caps xp xn fbp fbn rbot inp inn
+ {groups} vss
"""

PAIRS = """
* feedback capacitors C_A, four units each for the common-centroid array
* 1 pF for 3.0 V/pF; 12.86 um units give 250 fF each with the perimeter term
{feedback}
* reference capacitors C_R, as C_A
* 1 pF each cancels the common part of the sensor
{reference}
"""

TRIM = """
* trim arrays, one unit an instance so that each unit draws its own mismatch
* 1.3 um units: 127 reach 316 fF at the low MIM corner, one is 3.00 fF at the high one
{units}"""


def unit_lines(prefix, top, bottom, count, size):
    return [f"x{prefix}{index} {top} {bottom} cap_cmim w={size}u l={size}u" for index in range(count)]


def netlist():
    groups = " ".join([f"tp{bit}" for bit in range(TRIM_BITS)] + [f"tn{bit}" for bit in range(TRIM_BITS)])
    feedback = unit_lines("cap", "xp", "fbp", 4, BIG_UNIT_UM) + unit_lines("can", "xn", "fbn", 4, BIG_UNIT_UM)
    reference = unit_lines("crp", "xp", "rbot", 4, BIG_UNIT_UM) + unit_lines("crn", "xn", "rbot", 4, BIG_UNIT_UM)
    units = []
    for side, pin in (("p", "inp"), ("n", "inn")):
        for bit in range(TRIM_BITS):
            units.append(f"* {'INP' if side == 'p' else 'INN'} group {bit}, {2 ** bit} units")
            units += unit_lines(f"t{side}{bit}_", pin, f"t{side}{bit}", 2 ** bit, TRIM_UNIT_UM)
    return (HEADER.format(groups=groups)
            + PAIRS.format(feedback="\n".join(feedback), reference="\n".join(reference))
            + TRIM.format(units="\n".join(units)) + "\n.ends fe_caps\n")


def main():
    target = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(__file__).resolve().parent.parent / "cells" / "fe_caps.spice"
    target.write_text(netlist())
    print(f"fe_caps: wrote {target}")


if __name__ == "__main__":
    main()
