import concurrent.futures
import pathlib
import re
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def bench_figures(bench, case=None):
    # The bench as committed, or with a planted case added, run through signoff at the typical corner.
    # They run on schematics, since the case checks the bench's reading and the drawn core's extracted
    # netlists take two and a half times as long.
    for tool in ("signoff", "ngspice"):
        if shutil.which(tool) is None:
            raise AssertionError(f"{tool} is not installed, so the {bench} bench's known answers can't run")
    name = f"{bench}_{case.stem}" if case else f"{bench}_plain"
    folder = ROOT / "build" / "known_answers" / name
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)

    deck = (ROOT / "benches" / f"{bench}.spice").read_text().replace("../spice/", f"{ROOT}/spice/")
    if case:
        deck = deck.replace("\n.control", "\n" + case.read_text() + "\n.control", 1)
    (folder / "deck.spice").write_text(deck)
    config = folder / f"{name}.toml"
    config.write_text(f'include = "signoff/wardscan.toml"\n\n[[bench]]\nname = "{name}"\n'
                      f'deck = "{(folder / "deck.spice").relative_to(ROOT)}"\n')

    done = subprocess.run(["signoff", "sim", str(config.relative_to(ROOT)), name, "--corner", "typ", "--schematic",
                           "--out", str((folder / "out").relative_to(ROOT))],
                          cwd=ROOT, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    figures = dict(re.findall(r"([a-z_]+)=(-?\d+(?:\.\d+)?(?:e[-+]?\d+)?)(?=,|\s*$)", done.stdout, re.M))
    if done.returncode or not figures:
        raise AssertionError(f"{name} gave no figures:\n{done.stdout}\n{done.stderr}")
    return {key: float(value) for key, value in figures.items()}


def run_all(bench, cases):
    with concurrent.futures.ThreadPoolExecutor(len(cases)) as pool:
        return list(pool.map(lambda case: bench_figures(bench, case), cases))


def test_leak_reads_a_planted_picoampere_in_either_gain():
    plain, high, low = run_all("leak", [None, CASES / "leak_planted_1pa_high.spice", CASES / "leak_planted_1pa_low.spice"])
    # the judged figure is the worst over both states, so the circuit's own leak may add or take away
    for planted in (high, low):
        assert planted["excess_pa"] == pytest.approx(1.00, abs=0.05 + plain["excess_pa"])
    assert high["island_high_pa"] - plain["island_high_pa"] == pytest.approx(1.00, rel=0.05)
    assert high["island_low_pa"] == pytest.approx(plain["island_low_pa"], abs=0.01)
    assert low["island_low_pa"] - plain["island_low_pa"] == pytest.approx(1.00, rel=0.05)
    assert low["island_high_pa"] == pytest.approx(plain["island_high_pa"], abs=0.01)


def test_switch_reads_a_planted_850_attocoulombs_in_either_mode():
    # each run leaves the other mode unplanted, so the two runs also give the plain figures
    standard, fast = run_all("switch", [CASES / "switch_planted_850ac_standard.spice",
                                        CASES / "switch_planted_850ac_fast.spice"])
    assert standard["standard_error_pct"] - fast["standard_error_pct"] == pytest.approx(0.100, rel=0.10)
    assert fast["fast_error_pct"] - standard["fast_error_pct"] == pytest.approx(0.100, rel=0.10)

    plain_standard, plain_fast = fast["standard_error_pct"], standard["fast_error_pct"]
    judged_standard = max(abs(plain_standard + 0.100), abs(plain_fast))
    judged_fast = max(abs(plain_standard), abs(plain_fast + 0.100))
    assert standard["charge_error_pct"] == pytest.approx(judged_standard, abs=0.010)
    assert fast["charge_error_pct"] == pytest.approx(judged_fast, abs=0.010)
