import pytest

from wardscan import readout

CAPACITANCE = 0.85e-12
FOLLOWER = 0.9
K = CAPACITANCE / FOLLOWER


def held(out_reset, out_signal, offset=0.02, clamp=1.5, vref=0.8):
    col_r = FOLLOWER * (clamp - (out_reset - vref)) + offset
    col_s = FOLLOWER * (clamp - (out_signal - vref)) + offset
    return col_r, col_s


def high_frame(charge_before, charge_window, injection):
    start = 0.8 + (injection + charge_before) / CAPACITANCE
    return readout.Frame(*held(start, start + charge_window / CAPACITANCE), 0)


def low_frame(charge_before, charge_window, injection):
    reset = 0.8 + (injection + charge_before) / CAPACITANCE
    signal = 0.8 + (injection + charge_before + charge_window) / (32 * CAPACITANCE)
    return readout.Frame(*held(reset, signal), 1)


def forced_low_frame(charge_before, charge_window, injection):
    reset = 0.8 + (injection + charge_before) / (32 * CAPACITANCE)
    signal = reset + charge_window / (32 * CAPACITANCE)
    return readout.Frame(*held(reset, signal), 1)


@pytest.fixture
def setting():
    injection, dark_window = 1.0e-15, 58e-18
    baseline = readout.Baseline.from_frames([high_frame(0, dark_window, injection)],
                                            [forced_low_frame(0, dark_window, injection)])
    return injection, dark_window, baseline


def test_high_gain_charge(setting):
    injection, dark, baseline = setting
    frame = high_frame(0, 0.5e-12 + dark, injection)
    assert readout.charge(frame, baseline, K) == pytest.approx(0.5e-12, rel=1e-9, abs=0)


def test_low_gain_charge_keeps_dark_charge_once(setting):
    injection, dark, baseline = setting
    # the 1 fC drawn before the reset sample is no part of the window's charge
    frame = low_frame(1e-15, 20e-12 + dark, injection)
    assert readout.charge(frame, baseline, K) == pytest.approx(20e-12, abs=1e-17)


def test_injection_is_recovered(setting):
    injection, _, baseline = setting
    assert readout.injection_charge(baseline, K) == pytest.approx(31 * injection, rel=1e-3, abs=0)


def test_swapped_columns_change_the_sign(setting):
    injection, dark, baseline = setting
    frame = high_frame(0, 0.5e-12 + dark, injection)
    swapped = readout.Frame(frame.col_s, frame.col_r, 0)
    assert readout.charge(swapped, baseline, K) < 0


def test_fit_gain_recovers_k(setting):
    injection, dark, baseline = setting
    frame = high_frame(0, 0.3e-12 + dark, injection)
    assert readout.fit_gain(frame, baseline, 0.3e-12) == pytest.approx(K, rel=1e-9, abs=0)


def test_fit_gain_refuses_a_dark_frame(setting):
    _, dark, baseline = setting
    with pytest.raises(ValueError):
        readout.fit_gain(high_frame(0, dark, 1e-15), baseline, 0.3e-12)


@pytest.mark.parametrize("rebuilt, known", [([1.0, 2.5], [1.0, 2.0]), ([2.5, 1.0], [2.0, 1.0])])
def test_transfer_error_takes_the_worst_in_either_order(rebuilt, known):
    assert readout.transfer_error(rebuilt, known, 10.0) == pytest.approx(0.05)


def test_transfer_error_counts_a_shortfall():
    assert readout.transfer_error([1.0, 1.0], [1.0, 2.0], 10.0) == pytest.approx(0.1)


@pytest.mark.parametrize("values", [(float("nan"), 1.0, 0), (1.0, 1.0, 2), ("1.0", 1.0, 0)])
def test_garbled_frame_fails(values):
    with pytest.raises(ValueError):
        readout.Frame(*values)


def test_baseline_refuses_a_switched_dark_frame():
    with pytest.raises(ValueError):
        readout.Baseline.from_frames([readout.Frame(1.0, 1.0, 1)], [readout.Frame(1.0, 1.0, 1)])


def test_transfer_error_refuses_unequal_lists():
    with pytest.raises(ValueError):
        readout.transfer_error([1.0], [1.0, 2.0], 10.0)


@pytest.mark.parametrize("current", [2.17e-9, 2.19e-9])
def test_rebuilt_charge_is_continuous_across_the_threshold(current):
    # dark current with 1 pA of leakage, just below and just above the 0.85 pC threshold
    injection, window = 1.0e-15, 390e-6
    dark = (150e-15 + 1e-12) * window
    baseline = readout.Baseline.from_frames([high_frame(0, dark, injection)], [forced_low_frame(0, dark, injection)])
    photo = current * window
    below = high_frame(0, photo + dark, injection)
    above = low_frame(0, photo + dark, injection)
    for frame in (below, above):
        assert readout.charge(frame, baseline, K) == pytest.approx(photo, abs=0.001 * 0.85e-12)
