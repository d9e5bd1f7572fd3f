import math
import pathlib
import shutil
import subprocess

import numpy as np
import pytest

from wardscan import loop

ROOT = pathlib.Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "loop.spice"
PREAMP_RUNS = ROOT / "benches" / "preamp_runs.spice"
CASE = ROOT / "tests" / "cases" / "loop_two_pole.spice"


def two_pole(frequency, gain, first, second):
    return gain / ((1 + 1j * frequency / first) * (1 + 1j * frequency / second))


@pytest.fixture(scope="module")
def known_answers(tmp_path_factory):
    # the case circuit under the bench's own control section, so every probe and wrdata line is the bench's
    if shutil.which("ngspice") is None:
        raise AssertionError("ngspice is not installed, so the loop bench's known answers can't run")
    folder = tmp_path_factory.mktemp("loop_known_answers")
    bench = BENCH.read_text()
    (folder / "run.sp").write_text(CASE.read_text() + "\n" + bench[bench.index(".csparam"):])
    shutil.copy(PREAMP_RUNS, folder)
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                          stdin=subprocess.DEVNULL)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    return folder, *loop.figures(folder)


def test_two_pole_loops_read_their_margins(known_answers):
    _, found, errors = known_answers
    assert errors == []
    for row in ("high", "low", "reset"):
        assert found[f"pm_{row}_deg"] == pytest.approx(60.0, abs=0.2)
    assert found["pm_boost_deg"] == pytest.approx(45.0, abs=0.2)
    assert found["worst_boost"].endswith(".gate_n")
    assert found["pm_preamp_deg"] == pytest.approx(70.0, abs=0.2)


def test_two_pole_crossover_and_gain(known_answers):
    _, found, _ = known_answers
    # crossover of the 60 deg loop: gain 1000, poles at 10 kHz and 14.95 MHz
    assert found["fc_high_mhz"] == pytest.approx(8.654, rel=0.005)
    # the driver's 1 kOhm into the 1 kOhm load, with the test current through the island's 1 kOhm,
    # leaves (2000 - 1)/3 from vref minus island to the driver side of the probe
    for name in ("standard_0p8", "standard_1p5", "standard_2p25", "fast_0p8", "fast_1p5", "fast_2p25"):
        assert found[f"ota_gain_db_{name}"] == pytest.approx(20 * math.log10(1999 / 3), abs=0.01)


def test_margin_of_an_analytic_loop():
    frequency = np.logspace(3, 9, 61)
    crossover, degrees = loop.margin(frequency, two_pole(frequency, 1000, 1e4, 14.950053e6))
    assert degrees == pytest.approx(60.0, abs=0.2)
    assert crossover == pytest.approx(8.654e6, rel=0.005)


def test_margin_outside_zero_to_180_fails():
    frequency = np.logspace(3, 9, 61)
    # a third pole takes the phase past -180 deg before the gain falls through one
    unstable = two_pole(frequency, 1e5, 1e4, 1e6) / (1 + 1j * frequency / 2e6)
    with pytest.raises(loop.LoopError, match="outside"):
        loop.margin(frequency, unstable)
    # a loop of the wrong sign starts at 180 deg and reads over 180
    with pytest.raises(loop.LoopError, match="outside"):
        loop.margin(frequency, -two_pole(frequency, 1000, 1e4, 1e7))


def test_phase_carried_through_the_fixture_resonances_fails():
    # an all-pass pair at the fixture's 1.9 Hz and 5.5 Hz turns the phase a whole circle without touching the gain
    def loop_with_resonances(frequency):
        turn = np.ones_like(frequency, dtype=complex)
        for centre in (1.9, 5.5):
            x = frequency / centre
            turn *= (1 - x ** 2 - 1j * x / 5) / (1 - x ** 2 + 1j * x / 5)
        return two_pole(frequency, 1000, 1e4, 14.950053e6) * turn

    from_millihertz = np.logspace(-3, 9, 121)
    with pytest.raises(loop.LoopError, match="outside"):
        loop.margin(from_millihertz, loop_with_resonances(from_millihertz))
    from_kilohertz = np.logspace(3, 9, 61)
    assert loop.margin(from_kilohertz, loop_with_resonances(from_kilohertz))[1] == pytest.approx(60.0, abs=0.2)


def test_loop_that_never_crosses_fails():
    frequency = np.logspace(3, 9, 61)
    with pytest.raises(loop.LoopError, match="does not fall"):
        loop.margin(frequency, two_pole(frequency, 0.5, 1e4, 1e7))
    with pytest.raises(loop.LoopError, match="does not fall"):
        loop.margin(frequency, np.full(61, 10.0 + 0j))


@pytest.mark.parametrize("order", [1, -1])
def test_worst_takes_the_least_margin_in_either_order(order):
    margins = [("a", 5e6, 71.0), ("b", 9e6, 58.5), ("c", 7e6, 64.0)][::order]
    least, crossover = loop.worst(margins)
    assert least == ("b", 9e6, 58.5)
    assert crossover == 9e6


def test_missing_probe_file_fails(tmp_path):
    with pytest.raises(loop.LoopError, match="missing"):
        loop.read_probe(tmp_path / "loop.0.high.0.8.out.v.txt")


@pytest.mark.parametrize("text", [
    "",
    "1e3 1 0 1 0\n2e3 1 0 1 0\n",
    " frequency load load probe probe\n1e3 1 0 1 0\n",
    " frequency load load probe probe\n1e3 1 0 1\n2e3 1 0 1\n",
    " frequency load load probe probe\n1e3 1 0 one 0\n2e3 1 0 1 0\n",
    " frequency load load probe probe\n2e3 1 0 1 0\n1e3 1 0 1 0\n",
    " frequency load load probe probe\n1e3 nan 0 1 0\n2e3 1 0 1 0\n",
    " frequency load probe\n1e3 1 1\n2e3 1 1\n",
])
def test_garbled_probe_file_fails(tmp_path, text):
    path = tmp_path / "probe.txt"
    path.write_text(text)
    with pytest.raises(loop.LoopError):
        loop.read_probe(path)


def test_a_missing_or_garbled_run_withholds_its_row(known_answers, tmp_path):
    folder, _, _ = known_answers
    for path in folder.glob("*.txt"):
        shutil.copy(path, tmp_path)
    (tmp_path / "loop.1.reset_low.0.8.out.i.txt").unlink()
    (tmp_path / "loop.0.low.1.5.gate_p.v.txt").write_text(" frequency load load probe probe\n1e3 1 0\n")
    found, errors = loop.figures(tmp_path)
    assert "pm_reset_deg" not in found and "pm_boost_deg" not in found
    assert found["pm_high_deg"] == pytest.approx(60.0, abs=0.2)
    assert any("loop.1.reset_low.0.8.out" in error and "missing" in error for error in errors)
    assert any("loop.0.low.1.5.gate_p" in error for error in errors)


def test_bench_probes_the_level_as_it_stands():
    bench = BENCH.read_text()
    level = (ROOT / "spice" / "ota_core.spice").read_text()
    assert loop.probed_copy_differences(bench, level) == []
    # a changed wire load in the level is caught
    changed = level.replace("xw_fold_o fold_o vss cparasitic c=5f", "xw_fold_o fold_o vss cparasitic c=6f")
    assert changed != level
    assert loop.probed_copy_differences(bench, changed) != []


def test_preamp_alone_reads_the_same_margin(known_answers):
    folder, found, _ = known_answers
    assert loop.preamp_figures(folder) == ({"pm_preamp_deg": found["pm_preamp_deg"]}, [])


def test_a_missing_or_garbled_preamp_run_withholds_its_figure(known_answers, tmp_path):
    folder, _, _ = known_answers
    for path in folder.glob("preamp.*.txt"):
        shutil.copy(path, tmp_path)
    (tmp_path / "preamp.common.v.txt").write_text(" frequency load load probe probe\n1e3 1 0\n")
    found, errors = loop.preamp_figures(tmp_path)
    assert found == {} and len(errors) == 1 and "preamp.common" in errors[0]
    (tmp_path / "preamp.differential.i.txt").unlink()
    found, errors = loop.preamp_figures(tmp_path)
    assert found == {} and "missing" in errors[0]


def test_preamp_fixture_probes_the_comparator_as_it_stands():
    fixture = (ROOT / "benches" / "preamp_fixture.spice").read_text()
    level = (ROOT / "spice" / "comparator.spice").read_text()
    _, copy, _, original, nets = loop.PREAMP_COPY
    assert loop.probed_copy_differences(fixture, level, copy, original, nets) == []
    changed = level.replace("xw_d2 d2 vss cparasitic c=3f", "xw_d2 d2 vss cparasitic c=4f")
    assert changed != level
    assert loop.probed_copy_differences(fixture, changed, copy, original, nets) != []
    # a switch tied back to the other output is caught too
    crossed = fixture.replace("d1 d2 f1 f2 comparator_preamp", "d1 d2 f2 f1 comparator_preamp")
    assert crossed != fixture
    assert loop.probed_copy_differences(crossed, level, copy, original, nets) != []
