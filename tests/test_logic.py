import importlib.util
import pathlib
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic.py")
logic = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(logic)

FINISH = "/run/benches/logic_tb.sv:384: $finish called at 53075625000 (1ps)"
PASSED = f"bench end: cycles 424605, frames 93, resets 485, failures 0\n{FINISH}\n"
FAILED = ("failure: cycle 375325, standard frame cycle 54, az is 1, expected 0\n"
          "failure: cycle 375325, standard frame cycle 54, az overlaps cmp_sel\n"
          f"bench end: cycles 379271, frames 76, resets 452, failures 2\n{FINISH}\n")
RESET = "unknown: copy 1, asserted, gain_flag is x at 101 ns\nreset test end: checks 158640, unknowns 1\n"


def test_summaries_are_read():
    assert logic.bench_summary(PASSED) == (424605, 93, 485, 0)
    assert logic.bench_summary(FAILED) == (379271, 76, 452, 2)
    assert logic.reset_summary(RESET) == (158640, 1)


def test_failures_past_the_print_limit_are_counted():
    lines = [f"failure: cycle {cycle}, fast frame cycle 19, az is 1, expected 0" for cycle in range(logic.PRINT_LIMIT)]
    lines.append(f"failures after the first {logic.PRINT_LIMIT} are counted and not printed")
    lines.append("bench end: cycles 5000, frames 4, resets 2, failures 2500")
    assert logic.bench_summary("\n".join(lines))[-1] == 2500


@pytest.mark.parametrize("text", [
    "",
    FINISH,
    "bench stopped at its limit of 1000000 cycles\n" + FINISH,
    PASSED.replace("failures 0", "failures zero"),
    PASSED.replace("failures 0", "failures 1"),
    PASSED + PASSED,
    "WARNING: benches/logic_model.sv:140: array index out of range\n" + PASSED,
    "bench end: cycles 0, frames 0, resets 0, failures 0\n",
    FAILED.replace("failures 2", "failures 3"),
    PASSED.replace(FINISH, "failure: cycle 3, fast frame cycle 0, rst is 0, expected 1"),
])
def test_missing_or_garbled_bench_output_fails(text):
    with pytest.raises(ValueError):
        logic.bench_summary(text)


@pytest.mark.parametrize("text", [
    "",
    RESET.replace("unknowns 1", "unknowns 0"),
    RESET.replace("checks 158640", "checks 0").replace("unknown: copy 1, asserted, gain_flag is x at 101 ns\n", ""),
    RESET.replace("reset test end", "reset test stopped"),
])
def test_missing_or_garbled_reset_output_fails(text):
    with pytest.raises(ValueError):
        logic.reset_summary(text)


# the reset test itself, on the product and on a copy patched so that its gain flag has no reset value
@pytest.mark.parametrize("broken, least", [(False, 0), (True, 1)])
def test_reset_test_finds_an_unreset_register(tmp_path, broken, least):
    copy = tmp_path / "rtl" / "wardscan_seq.sv"
    copy.parent.mkdir()
    copy.write_text((ROOT / "rtl" / "wardscan_seq.sv").read_text())
    if broken:
        patch = ROOT / "tests" / "cases" / "logic_gain_flag_no_reset.patch"
        done = subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=tmp_path, capture_output=True, text=True)
        assert done.returncode == 0, done.stdout + done.stderr
    sources = [ROOT / "benches" / "logic_reset_tb.sv", ROOT / "rtl" / "wardscan_seq_cosim.sv", copy]
    checks, unknowns = logic.reset_summary(logic.simulate("logic_reset_tb", sources, tmp_path))
    assert checks > 0
    assert (unknowns >= least) if broken else unknowns == 0


# the sequencer bench on copies with one slip typed into both the RTL and its reference model, which only
# the checks that read the outputs alone can see
@pytest.mark.parametrize("case, check", [
    ("logic_flag_before_last_strobe", "gain_flag differs from gain_low as track_s opens"),
    ("logic_cmp_sel_after_reset", "cmp_sel rises after rst has opened"),
])
def test_bench_finds_a_slip_shared_with_its_model(tmp_path, case, check):
    for source in ("rtl/wardscan_seq.sv", "benches/logic_model.sv"):
        copy = tmp_path / source
        copy.parent.mkdir(exist_ok=True)
        copy.write_text((ROOT / source).read_text())
    patch = ROOT / "tests" / "cases" / f"{case}.patch"
    done = subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    sources = [ROOT / "benches" / "logic_tb.sv", tmp_path / "benches" / "logic_model.sv",
               tmp_path / "rtl" / "wardscan_seq.sv"]
    text = logic.simulate("logic_tb", sources, tmp_path)
    assert logic.bench_summary(text)[-1] > 0
    failures = [line for line in text.splitlines() if line.startswith("failure:")]
    assert failures and all(line.endswith(check) for line in failures)
