import pytest

from wardscan import readout

CAPACITANCE = 0.85e-12
FOLLOWER = 0.9
K = CAPACITANCE / FOLLOWER
RATIO = 31.9
INJECTION = 1.0e-15
WINDOW = 390e-6
DARK = 150e-15 * WINDOW


def held(out_reset, out_signal, offset=0.02, clamp=1.5, vref=0.8):
    return FOLLOWER * (clamp - (out_reset - vref)) + offset, FOLLOWER * (clamp - (out_signal - vref)) + offset


def high_frame(charge):
    start = 0.8 + INJECTION / CAPACITANCE
    return readout.Frame(*held(start, start + charge / CAPACITANCE), 0)


def switched_frame(charge, before, ratio=RATIO):
    # the units join with the charge of the reset sample on C, and share all of it from then on
    reset = 0.8 + (INJECTION + before) / CAPACITANCE
    signal = 0.8 + (INJECTION + before + charge) / (ratio * CAPACITANCE)
    return readout.Frame(*held(reset, signal), 1)


def forced_low_frame(charge, ratio=RATIO):
    reset = 0.8 + INJECTION / (ratio * CAPACITANCE)
    return readout.Frame(*held(reset, reset + charge / (ratio * CAPACITANCE)), 1)


@pytest.fixture
def baseline():
    return readout.Baseline.from_frames([high_frame(DARK)], [forced_low_frame(DARK)])


def test_ratio_from_a_forced_low_frame(baseline):
    charge = 1.8e-9 * WINDOW
    ratio = readout.calibrate_ratio(high_frame(charge + DARK), forced_low_frame(charge + DARK), baseline)
    assert ratio == pytest.approx(RATIO, rel=1e-9, abs=0)


@pytest.mark.parametrize("ratio", [31.6, 32.4])
def test_calibrated_ratio_on_both_sides_of_nominal(ratio):
    baseline = readout.Baseline.from_frames([high_frame(DARK)], [forced_low_frame(DARK, ratio)])
    charge = 0.7e-12
    assert readout.calibrate_ratio(high_frame(charge + DARK), forced_low_frame(charge + DARK, ratio), baseline) == \
        pytest.approx(ratio, rel=1e-9, abs=0)


def test_late_frame_with_the_calibrated_ratio(baseline):
    # most of the charge lands before the trip, so the nominal ratio reads it about 0.3 % high
    photo, before = 0.9e-12, 20e-15
    frame = switched_frame(photo + DARK, before)
    assert readout.charge(frame, baseline, K, RATIO) == pytest.approx(photo, abs=1e-17)
    nominal = readout.charge(frame, baseline, K)
    assert nominal - photo > 2e-15


def test_injection_scales_with_the_ratio(baseline):
    assert readout.injection_charge(baseline, K, RATIO) == pytest.approx((RATIO - 1) * INJECTION, rel=1e-6, abs=0)


def test_calibration_frames_in_the_wrong_gain(baseline):
    charge = 0.7e-12
    with pytest.raises(ValueError, match="high-gain frame"):
        readout.calibrate_ratio(forced_low_frame(charge), forced_low_frame(charge), baseline)
    with pytest.raises(ValueError, match="reads high gain"):
        readout.calibrate_ratio(high_frame(charge), high_frame(charge), baseline)


def test_calibration_frame_with_no_signal(baseline):
    with pytest.raises(ValueError, match="no signal"):
        readout.calibrate_ratio(high_frame(0.7e-12), forced_low_frame(DARK), baseline)


def test_calibration_frames_swapped_in_current(baseline):
    # a forced-low frame at twice the high-gain frame's current gives half the ratio, which is refused
    with pytest.raises(ValueError, match="no gain switch"):
        readout.calibrate_ratio(high_frame(0.35e-12 + DARK), forced_low_frame(1.4e-12 + DARK), baseline)
