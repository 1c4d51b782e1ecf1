"""Phase .noise decks of the noise bench."""
import pytest

import spice_run


def source_levels(lines):
    """Level of each DC source line, by the node it drives."""
    return {words[1]: words[3] for words in (line.split() for line in lines)
            if len(words) == 4 and words[0].startswith("v") and words[2] == "0"}


def test_decks_close_the_loops_with_inductors():
    print("checking the decks at 2 pF")
    amplify = spice_run.noise_deck_text("amplify", "header", "netlist", "2p").splitlines()
    reset = spice_run.noise_deck_text("reset", "header", "netlist", "2p").splitlines()
    assert "cpp inp 0 2p" in amplify and "ldcp feoutp inp 1e12" in amplify
    assert not any(line.startswith("rdc") for line in amplify)
    assert "lhold hold xfe.cmsense 1e12" in reset
    assert not any(line.startswith(("ldc", "rdc")) for line in reset)


def test_default_deck_holds_10_pf():
    print("checking the default deck")
    lines = spice_run.noise_deck_text("amplify", "header", "netlist").splitlines()
    assert "cpp inp 0 10p" in lines and "op" in lines


def test_front_end_takes_every_port_of_the_circuit():
    print("checking the front-end line against circuits/frontend.spice")
    ports = spice_run.subckt_ports((spice_run.ROOT / "circuits" / "frontend.spice").read_text(),
                                   "frontend", "frontend")
    lines = spice_run.noise_deck_text("reset", "header", "netlist").splitlines()
    words = next(line for line in lines if line.startswith("xfe ")).split()
    assert words[-1] == "frontend"
    assert words[1:-1] == ["0" if port == "vss" else port for port in ports]


def test_every_trim_line_is_driven():
    print("checking that each trim port of the front end has a source")
    levels = source_levels(spice_run.noise_deck_text("amplify", "header", "netlist").splitlines())
    for bit in range(spice_run.TRIM_BITS):
        assert f"tm{bit}" in levels and f"tm{bit}b" in levels
    assert "ts" in levels and "tsb" in levels


def test_code_zero_leaves_every_group_off():
    levels = source_levels(spice_run.noise_deck_text("reset", "header", "netlist").splitlines())
    for bit in range(spice_run.TRIM_BITS):
        assert (levels[f"tm{bit}"], levels[f"tm{bit}b"]) == ("{0}", "{vdd}")
    assert (levels["ts"], levels["tsb"]) == ("{0}", "{vdd}")


def test_full_code_selects_every_group_at_sign_0():
    levels = source_levels(spice_run.noise_deck_text("reset", "header", "netlist", code=127).splitlines())
    for bit in range(spice_run.TRIM_BITS):
        assert (levels[f"tm{bit}"], levels[f"tm{bit}b"]) == ("{vdd}", "{0}")
    assert (levels["ts"], levels["tsb"]) == ("{0}", "{vdd}")


def test_code_5_sign_1_selects_groups_0_and_2():
    print("checking code 5 with sign 1")
    levels = source_levels(spice_run.noise_deck_text("reset", "header", "netlist", code=5, sign=1).splitlines())
    selected = [bit for bit in range(spice_run.TRIM_BITS) if levels[f"tm{bit}"] == "{vdd}"]
    assert selected == [0, 2]
    assert all(levels[f"tm{bit}b"] == ("{0}" if bit in selected else "{vdd}")
               for bit in range(spice_run.TRIM_BITS))
    assert (levels["ts"], levels["tsb"]) == ("{vdd}", "{0}")


@pytest.mark.parametrize("code, sign", [(128, 0), (-1, 0), (3.5, 0), (0, 2), (0, -1)])
def test_code_outside_the_range_fails(code, sign):
    with pytest.raises(ValueError):
        spice_run.noise_deck_text("reset", "header", "netlist", code=code, sign=sign)
