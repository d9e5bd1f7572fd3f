import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import merge_fingers

CASE = ROOT / "tests" / "cases" / "fingers_extracted.spice"


def devices(text):
    found = {}
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].startswith("X"):
            found[fields[0]] = (fields[1:5], dict(field.split("=") for field in fields[5:] if "=" in field))
    return found


def test_parallel_fingers_sum_in_either_orientation():
    merged, count = merge_fingers.merge(CASE.read_text())
    found = devices(merged)

    assert count == 4
    nets, sizes = found["X0"]
    assert nets == ["a", "g", "b", "vss"]
    assert float(sizes["w"]) == pytest.approx(6e-6)
    assert sizes["ng"] == "3"
    # the reversed finger brings its source junction to the a side
    assert float(sizes["ad"]) == pytest.approx(3e-12)
    assert float(sizes["as"]) == pytest.approx(6e-12)
    assert float(sizes["pd"]) == pytest.approx(12e-6)
    assert float(sizes["ps"]) == pytest.approx(24e-6)


def test_other_lengths_models_and_elements_stay_apart():
    merged, _ = merge_fingers.merge(CASE.read_text())
    found = devices(merged)

    assert set(found) == {"X0", "X3", "X4", "X5", "X6"}
    assert found["X3"][1]["l"] == "1u"
    assert "sg13_hv_pmos" in merged.split("X4 ")[1].splitlines()[0]
    assert "C0 a g 1.5e-15" in merged
    assert ".ends pair" in merged


def test_garbled_and_missing_inputs_fail(tmp_path):
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge("X0 a g vss sg13_hv_nmos w=1u l=1u\n")
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge("X0 a g b vss sg13_hv_nmos w=1x l=1u\n")

    script = ROOT / "layout" / "merge_fingers.py"
    missing = subprocess.run([sys.executable, script, tmp_path / "none.spice", tmp_path / "out.spice"], capture_output=True, text=True)
    assert missing.returncode != 0 and "merge_fingers:" in missing.stderr
    (tmp_path / "empty.spice").write_text("* nothing\n")
    empty = subprocess.run([sys.executable, script, tmp_path / "empty.spice", tmp_path / "out.spice"], capture_output=True, text=True)
    assert empty.returncode != 0
    assert not (tmp_path / "out.spice").exists()
