import numpy as np
import pytest

from wardscan import inl


def test_straight_line_has_no_inl():
    charge = np.linspace(0, 32.4e-12, 101)
    assert inl.inl_pct(charge, 0.3 + 3.6e10 * charge) == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("sign", [1, -1])
def test_known_bow_gives_known_inl(sign):
    # y = x + 0.01 x^2 on [0, 1] leaves the least-squares line by 0.01/6 at both ends, over a span of 1.01
    x = np.linspace(0, 1, 2001)
    charge = 1e-12 * x
    difference = sign * (x + 0.01 * x ** 2)
    assert inl.inl_pct(charge, difference) == pytest.approx(100 * 0.01 / 6 / 1.01, rel=2e-3)


def test_inl_is_a_share_of_the_regions_own_span():
    x = np.linspace(0, 1, 2001)
    small = inl.inl_pct(x, 0.5 * (x + 0.01 * x ** 2))
    assert small == pytest.approx(inl.inl_pct(x, x + 0.01 * x ** 2), rel=1e-9)


def test_single_step_reads_its_height():
    charge = np.arange(5.0)
    difference = np.array([0.0, 1.0, 2.0, 3.0, 4.2])
    slope, offset = np.polyfit(charge, difference, 1)
    expected = 100 * np.max(np.abs(difference - slope * charge - offset)) / 4.2
    assert inl.inl_pct(charge, difference) == pytest.approx(expected)
    assert inl.inl_pct(charge[::-1], difference[::-1]) == pytest.approx(expected)


def test_regions_split_by_flag_and_sorted():
    charge = [3.0, 1.0, 4.0, 2.0, 5.0]
    difference = [0.3, 0.1, 0.04, 0.2, 0.05]
    flags = [0, 0, 1, 0, 1]
    (high_charge, high_difference), (low_charge, low_difference) = inl.regions(charge, difference, flags)
    assert list(high_charge) == [1.0, 2.0, 3.0] and list(high_difference) == [0.1, 0.2, 0.3]
    assert list(low_charge) == [4.0, 5.0] and list(low_difference) == [0.04, 0.05]


def test_swapped_regions_fail():
    with pytest.raises(ValueError, match="above"):
        inl.regions([1.0, 2.0, 3.0, 4.0], [0.1, 0.2, 0.03, 0.04], [1, 1, 0, 0])


@pytest.mark.parametrize("charge, difference", [
    ([0.0, 1.0, 2.0], [0.0, 1.0]),
    ([0.0, 1.0], [0.0, 1.0]),
    ([0.0, 1.0, float("nan")], [0.0, 1.0, 2.0]),
    ([0.0, 1.0, 2.0], [0.0, float("inf"), 2.0]),
    ([1.0, 1.0, 1.0], [0.0, 1.0, 2.0]),
    ([0.0, 1.0, 2.0], [0.5, 0.5, 0.5]),
    ([[0.0, 1.0, 2.0]], [[0.0, 1.0, 2.0]]),
])
def test_garbled_input_fails(charge, difference):
    with pytest.raises(ValueError):
        inl.inl_pct(charge, difference)


def test_flags_other_than_zero_and_one_fail():
    with pytest.raises(ValueError, match="flags"):
        inl.regions([1.0, 2.0], [0.1, 0.2], [0, 2])
