"""Front-end capacitors in the hand-built decks."""
import re

import pytest

import spice_run

DECKS = ["ota.sp", "ota_cm.sp", "stability.sp", "model_ota.sp", "model_excitation.sp"]
PORTS = spice_run.subckt_ports((spice_run.ROOT / "cells" / "fe_caps.spice").read_text(), "fe_caps", "fe_caps")
TRIM_GROUPS = [index for index, port in enumerate(PORTS) if re.fullmatch(r"t[pn]\d", port)]


def fe_caps_lines(deck):
    lines = spice_run.joined_lines((spice_run.ROOT / "benches" / deck).read_text())
    return [line.split() for line in lines if line.split() and line.split()[-1] == "fe_caps"]


def test_cell_has_the_ports_the_benches_expect():
    assert PORTS == spice_run.CELL_PORTS["fe_caps"]
    assert len(TRIM_GROUPS) == 2 * spice_run.TRIM_BITS


@pytest.mark.parametrize("deck", DECKS)
def test_deck_places_fe_caps_on_every_port(deck):
    print(f"checking the fe_caps instances of {deck}")
    lines = fe_caps_lines(deck)
    assert lines, f"{deck} places no fe_caps"
    for words in lines:
        nodes = words[1:-1]
        assert len(nodes) == len(PORTS), f"{words[0]} in {deck} has {len(nodes)} nodes"
        assert all(nodes[index] == "vmid" for index in TRIM_GROUPS), f"{words[0]} leaves a trim group off VMID"
        assert nodes[PORTS.index("vss")] == "0"


@pytest.mark.parametrize("deck", DECKS)
def test_deck_builds_no_front_end_capacitor_of_its_own(deck):
    text = (spice_run.ROOT / "benches" / deck).read_text()
    sizes = re.findall(r"cap_cmim\s+w=(\S+)", text)
    assert not [size for size in sizes if size.startswith("25.") or "w_a" in size or "w_r" in size], \
        f"{deck} still draws C_A or C_R as a bare cap_cmim"
