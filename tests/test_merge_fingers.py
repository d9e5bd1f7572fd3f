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


UNEQUAL = ROOT / "tests" / "cases" / "fingers_unequal.spice"


@pytest.mark.parametrize("reverse", [False, True])
def test_unequal_fingers_and_multipliers_stay_apart(reverse):
    lines = UNEQUAL.read_text().splitlines()
    body = [line for line in lines if line.startswith("X")]
    if reverse:
        lines = [line for line in lines if not line.startswith("X")]
        lines[2:2] = body[::-1]
    merged, count = merge_fingers.merge("\n".join(lines))
    found = devices(merged)

    assert count == 4
    wide = found["X2" if reverse else "X0"]
    assert wide[0] == ["a", "g", "b", "vss"]
    assert float(wide[1]["w"]) == pytest.approx(6e-6)
    assert wide[1]["ng"] == "3"
    assert float(wide[1]["ad"]) == pytest.approx(4e-12)
    assert float(wide[1]["as"]) == pytest.approx(3e-12)
    assert float(found["X1"][1]["w"]) == pytest.approx(1e-6)
    assert found["X1"][1]["ng"] == "1"
    assert found["X3"][1]["m"] == "2"
    assert "m" not in found["X4"][1]
    assert float(found["X3"][1]["w"]) == float(found["X4"][1]["w"]) == pytest.approx(2e-6)


def test_merge_keeps_each_nets_junctions():
    text = UNEQUAL.read_text() + "\n" + CASE.read_text()
    merged, _ = merge_fingers.merge(text)
    before, after = merge_fingers.junctions(text), merge_fingers.junctions(merged)

    assert set(before) == set(after)
    for net, (area, perimeter) in before.items():
        assert after[net][0] == pytest.approx(area)
        assert after[net][1] == pytest.approx(perimeter)
    # net a of the unequal case: 1 + 0.5 + 3 (the turned device's source) + 2 x 1 + 1 pF of area
    assert merge_fingers.junctions(UNEQUAL.read_text())["a"][0] == pytest.approx(7.5e-12)


def test_junction_listing_on_the_command_line(tmp_path):
    script = ROOT / "layout" / "merge_fingers.py"
    result = subprocess.run([sys.executable, script, "--junctions", UNEQUAL, tmp_path / "out.spice"], capture_output=True, text=True)
    assert result.returncode == 0
    rows = {line.split()[0]: line.split() for line in result.stdout.splitlines()[1:]}
    assert set(rows) == {"a", "b", "vss"}
    assert float(rows["a"][1]) == pytest.approx(7.5)
    assert float(rows["b"][3]) == pytest.approx(15.0)
