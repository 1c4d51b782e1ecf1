"""Phase .noise decks of the noise bench."""
import spice_run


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
