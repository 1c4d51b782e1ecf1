"""Figures read from simulator logs."""
import math
import re

# Plausible magnitudes of each unit, so that a value in the wrong unit or
# without its prefix fails instead of entering the model.
UNIT_RANGES = {
    "F": (1e-17, 1e-9),
    "C": (0.0, 1e-11),
    "V": (0.0, 10.0),
    "V/V": (1.0, 1e7),
    "Hz": (1.0, 1e11),
    "s": (0.0, 1e-3),
    "ohm": (1.0, 1e9),
}

LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


class FigureError(ValueError):
    """A figure is missing, garbled or out of its unit's range."""


def parse_log(text):
    """Every "name = value" line of a log, the last value of each name kept as text."""
    values = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if match:
            values[match.group(1)] = match.group(2)
    return values


def read_figure(text, name, unit, source="log"):
    """One figure in unit from a log, or FigureError saying what is wrong."""
    if unit not in UNIT_RANGES:
        raise FigureError(f"unknown unit {unit!r} for {name}")
    values = parse_log(text)
    if name not in values:
        raise FigureError(f"{source} has no figure {name}")
    try:
        value = float(values[name])
    except ValueError:
        raise FigureError(f"{source}: {name} = {values[name]!r} is not a number") from None
    if not math.isfinite(value):
        raise FigureError(f"{source}: {name} is {values[name]}")

    # check the magnitude against the unit
    low, high = UNIT_RANGES[unit]
    if not low <= abs(value) <= high:
        raise FigureError(f"{source}: {name} = {value:g} lies outside {low:g} to {high:g} {unit}; "
                          f"check that it was printed in {unit}")
    return value


def read_figures(text, units, source="log"):
    """A dict of figures, one for each name in units (name to unit)."""
    return {name: read_figure(text, name, unit, source) for name, unit in units.items()}
