import pytest

from wardscan import channel, spicerun

LOG = """Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
held_r = 2.5242950000e+00
held_s = 1.9569700000e+00
Error: time reversal (1.0124999e-05->1.011476146e-05) in Icarus Shim VPI!
Instance: a.xdut.aseq   Message: XSPICE time is behind vtime:
XSPICE 1.011476146e-05
Cosim  1.0124999e-05
out_peak            =  1.605287e+00 at=  8.697761e-07
"""


def test_values_and_reversals_are_read():
    found = spicerun.read_log(LOG, "run")
    assert found["held_r"] == pytest.approx(2.524295)
    assert found["held_s"] == pytest.approx(1.95697)
    assert found["time_reversals"] == 1
    assert "out_peak" not in found


@pytest.mark.parametrize("line", [
    "doAnalyses: TRAN:  Timestep too small; time = 1.8126e-05, timestep = 6.25e-20: cause unrecorded.",
    " meas tran held_r find v(col_r) when v(xdut.read)=2 fall=1 td=100u failed!",
    "Error: unknown subckt: xdut.xbuf1 xdut.b_rst xdut.c_rst vddd 0 sg13g2_buf_1",
    "Instance: a.xdut.aseq   Message: Warning: mismatched XSPICE/co-simulator input counts: 6/0.",
    "Error: time reversal (1.0e-05->0.9e-05) in some other shim",
])
def test_a_failed_run_fails(line):
    with pytest.raises(spicerun.SimulationError):
        spicerun.read_log(LOG + line + "\n", "run")


def test_require_names_what_is_missing():
    with pytest.raises(spicerun.SimulationError, match="held_flag"):
        spicerun.require({"held_r": 1.0}, ["held_r", "held_flag"], "dark")


def test_channel_deck_sets_parameters(tmp_path):
    template = "title\n.param iphoto=0 speed=0 force_high=0 force_low=0\nvdd vdd 0 {vdd}\n.end\n"
    deck = channel.channel_deck(template, "header.spice", "cells.spice", tmp_path / "run", {"iphoto": "8e-10", "force_low": 1})
    assert ".param iphoto=8e-10 speed=0 force_high=0 force_low=1" in deck
    assert deck.startswith("title\n")
    assert "$ROOT" not in deck
    assert (tmp_path / "run" / "sequencer").is_symlink()


def test_channel_deck_refuses_an_unknown_parameter(tmp_path):
    with pytest.raises(ValueError, match="gain"):
        channel.channel_deck("title\n.param iphoto=0\n", "h", "n", tmp_path / "run", {"gain": 1})


def test_a_stalled_run_is_tried_again_with_the_next_setting(tmp_path, monkeypatch):
    decks = []

    def fake_run(deck, folder):
        decks.append(deck)
        (folder / "run.log").write_text("log\n")
        if "50n" in deck:
            raise spicerun.SimulationError("run: ['Timestep too small']")
        return {"held_r": 1.0}

    monkeypatch.setattr(spicerun, "run_once", fake_run)
    found = spicerun.run_deck("tran 5n 408u 0 50n uic", tmp_path, [("0 50n", "0 37n")])
    assert decks == ["tran 5n 408u 0 50n uic", "tran 5n 408u 0 37n uic"]
    assert found["attempts"] == 2
    assert (tmp_path / "run.attempt1.log").exists()


def test_any_other_failure_is_not_tried_again(tmp_path, monkeypatch):
    def fake_run(deck, folder):
        raise spicerun.SimulationError("run: ['failed!']")

    monkeypatch.setattr(spicerun, "run_once", fake_run)
    with pytest.raises(spicerun.SimulationError, match="failed"):
        spicerun.run_deck("tran 5n 408u 0 50n uic", tmp_path, [("0 50n", "0 37n")])


def test_an_alternative_that_changes_nothing_fails(tmp_path, monkeypatch):
    def fake_run(deck, folder):
        (folder / "run.log").write_text("log\n")
        raise spicerun.SimulationError("run: ['Timestep too small']")

    monkeypatch.setattr(spicerun, "run_once", fake_run)
    with pytest.raises(spicerun.SimulationError, match="nothing|no '"):
        spicerun.run_deck("tran 5n 408u 0 50n uic", tmp_path, [("0 99n", "0 37n")])


def test_other_settings_come_from_the_deck_itself():
    deck = "title\n.control\nset xtrtol=3\ntran 5n 408u 0 125n uic\n.endc\n"
    first = "set xtrtol=3\ntran 5n 408u 0 125n uic"
    assert channel.other_settings(deck) == [(first, "set xtrtol=1\ntran 5n 408u 0 125n uic"),
                                            (first, "set xtrtol=1\ntran 5n 408u 0 23n uic"),
                                            (first, "set xtrtol=1\ntran 5n 408u 0 37n uic")]
    assert channel.run_length_us(deck) == 408


def test_a_deck_without_its_transient_lines_is_refused():
    with pytest.raises(ValueError, match="tran"):
        channel.other_settings("title\n.control\nset xtrtol=3\ntran 5n 408u uic\n.endc\n")
    with pytest.raises(ValueError, match="xtrtol"):
        channel.other_settings("title\n.control\ntran 5n 408u 0 125n uic\n.endc\n")


def test_a_deck_with_other_first_settings_is_refused():
    with pytest.raises(ValueError, match="125n"):
        channel.other_settings("title\n.control\nset xtrtol=3\ntran 5n 408u 0 23n uic\n.endc\n")
    with pytest.raises(ValueError, match="xtrtol=3"):
        channel.other_settings("title\n.control\nset xtrtol=7\ntran 5n 408u 0 125n uic\n.endc\n")
