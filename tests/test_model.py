import math
import pathlib
import re

import numpy as np
import pytest

from wardscan import blocks, model, spicerun

ROOT = pathlib.Path(__file__).resolve().parents[1]
FEEDBACK = 1e-12
INPUT = 0.25e-12
ELECTRON = 1.602176634e-19
STANDARD = model.TIMING["standard"]


def values(**changes):
    """An ideal channel: 1 pF feedback, a ratio of exactly 32, an ota of 1e12 gain, a hold chain of
    gain one, no switch charge and no leakage, lags of a picosecond."""
    levels = tuple(np.linspace(0.8, 2.25, 15))
    frequency = tuple(np.logspace(1, 9, 161))
    hold_levels = tuple(np.linspace(0.8, 2.25, 7))
    found = {
        "input_capacitance": INPUT,
        "noise_gain_frequency": frequency,
        "noise_gain_real": tuple(np.full(161, (FEEDBACK + INPUT + 6.4e-12) / FEEDBACK)),
        "noise_gain_imag": tuple(np.zeros(161)),
        "noise_gain_photodiode": 6.4e-12,
        "noise_white": 1e-16,
        "noise_flicker": 1e-40,
        "noise_exponent": 1.0,
        "lag": 1e-12,
        "loop_lag": (1e-12, 1e-12),
        "track_noise": 1e-30,
        "read_noise": 1e-30,
        "hold_reset_levels": hold_levels,
        "hold_column_r": tuple(3.4 - np.array(hold_levels)),
        "hold_signal_levels": hold_levels,
        "hold_column_s": tuple(3.4 - np.array(hold_levels)),
        "trip_level": 1.8,
        "threshold": 1.8,
        "gain_levels": levels,
        "gain_standard": tuple(np.full(15, 1e12)),
        "gain_fast_levels": levels,
        "gain_fast": tuple(np.full(15, 1e12)),
        "leak_high_levels": levels,
        "leak_high": tuple(np.zeros(15)),
        "leak_low_levels": levels,
        "leak_low": tuple(np.zeros(15)),
        "test_current": 40e-9,
        "dark_reset_level": (0.8, 0.8),
        "feedback": (FEEDBACK, FEEDBACK),
        "ratio": (32.0, 32.0),
        "reset_out": (0.8, 0.8),
        "reset_island": (0.8, 0.8),
        "out_high": (0.8, 0.8),
        "island_high": (0.8, 0.8),
        "out_low": (0.8, 0.8),
        "island_low": (0.8, 0.8),
        "reset_charge": (0.0, 0.0),
        "join_charge": (0.0, 0.0),
    }
    found.update(changes)
    return found


def channel(**changes):
    return model.Channel(model.Parameters.from_values(values(**changes)))


def test_strobe_grid_of_the_sequencer():
    assert len(model.TIMING["standard"].strobes()) == 52
    assert len(model.TIMING["fast"].strobes()) == 35
    strobes = np.round(STANDARD.strobes() / model.CYCLE).astype(int)
    assert list(strobes[:3]) == [16, 24, 32] and list(strobes[-3:]) == [2816, 3072, 3104]
    assert STANDARD.window == pytest.approx(390e-6, rel=1e-9, abs=0)
    assert model.TIMING["fast"].window == pytest.approx(94e-6, rel=1e-9, abs=0)


def test_high_gain_charge_gives_its_known_output():
    current = 1e-9
    held = channel().held(current, "standard")
    assert held.gain_flag == 0
    # the dark current adds to the window's charge, and the hold chain has a gain of one
    expected = (current + model.DARK_CURRENT) * STANDARD.window / FEEDBACK
    assert held.difference == pytest.approx(expected, rel=1e-6, abs=0)
    assert held.col_r == pytest.approx(3.4 - 0.8 - (current + model.DARK_CURRENT) * 13 * model.CYCLE / FEEDBACK, rel=1e-6, abs=0)


def test_low_gain_charge_gives_its_known_output():
    current = 40e-9
    held = channel().held(current, "standard")
    assert held.gain_flag == 1
    total = current + model.DARK_CURRENT
    reset = total * STANDARD.reset_sample * model.CYCLE / FEEDBACK
    signal = total * STANDARD.signal_sample * model.CYCLE / (32 * FEEDBACK)
    assert held.difference == pytest.approx(signal - reset, rel=1e-6, abs=0)


def test_switch_keeps_charge_whenever_it_joins():
    # two currents that trip at different strobes land on the same line through zero charge
    ideal = channel()
    for current in (20e-9, 60e-9):
        held = ideal.held(current, "standard")
        total = current + model.DARK_CURRENT
        assert 3.4 - held.col_s - 0.8 == pytest.approx(total * STANDARD.signal_sample * model.CYCLE / 32e-12, rel=1e-6, abs=0)


def test_join_charge_and_reset_charge_land_where_they_should():
    charge = 1e-15
    shifted = channel(join_charge=(charge, charge)).held(40e-9, "standard")
    plain = channel().held(40e-9, "standard")
    assert plain.col_s - shifted.col_s == pytest.approx(charge / 32e-12, rel=1e-4, abs=0)
    assert shifted.col_r == pytest.approx(plain.col_r, abs=1e-12)

    # the reset switch's charge cancels in high gain and leaves 31 times itself in low gain
    injected = channel(reset_charge=(charge, charge))
    high = injected.held(1e-9, "standard").difference - channel().held(1e-9, "standard").difference
    low = injected.held(40e-9, "standard").difference - plain.difference
    assert high == pytest.approx(0, abs=1e-12)
    assert low * 32e-12 == pytest.approx(-31 * charge, rel=1e-4, abs=0)


def test_finite_gain_and_island_capacitance_slow_the_ramp():
    # C (out - out0) + (C + C_island) (out - out0) / A = Q, so out moves by Q / (C + (C + C_island) / A)
    slow = channel(gain_standard=tuple(np.full(15, 100.0)))
    mode = slow.modes["standard"]
    charge = 0.5e-12
    step = mode.out(charge, False, 0.0) - 0.8
    island = INPUT + model.BENCH_PHOTODIODE
    assert step == pytest.approx(charge / (FEEDBACK + (FEEDBACK + island) / 100), rel=1e-6, abs=0)


def test_regions_follow_the_trip_level():
    ideal = channel()
    # 1.0 V above the 0.8 V reset on 1 pF is 1 pC, crossed at about 2.56 nA over the window
    assert ideal.held(2.4e-9, "standard").gain_flag == 0
    assert ideal.held(2.8e-9, "standard").gain_flag == 1
    assert channel(trip_level=1.3).held(2.4e-9, "standard").gain_flag == 1


def test_noise_at_two_photodiodes():
    # white noise of 10 nV/rtHz through the noise gain and a 1 us R_s C_h: 2 S / (4 tau) across the hold,
    # referred through C, plus the dark current's shot noise
    ideal = channel(lag=1e-6)
    shot = model.DARK_CURRENT * STANDARD.window / ELECTRON
    for cpd in (1e-12, 6.4e-12):
        total = FEEDBACK + INPUT + cpd
        ota = math.sqrt(2 * 1e-16 / 4e-6) * total / ELECTRON
        assert ideal.noise_e(cpd) == pytest.approx(math.sqrt(ota ** 2 + shot), rel=0.03, abs=0)
    assert ideal.noise_e(6.4e-12) / ideal.noise_e(1e-12) == pytest.approx(7.65 / 2.25, rel=0.03, abs=0)


def test_noise_terms_of_the_hold_and_read():
    hold = (50e-6) ** 2
    read = (60e-6) ** 2
    terms = channel(lag=1e-6, track_noise=hold, read_noise=read).noise_terms_e(6.4e-12)
    assert terms["hold"] == pytest.approx(math.sqrt(2 * hold) * FEEDBACK / ELECTRON, rel=1e-6, abs=0)
    assert terms["read"] == pytest.approx(60e-6 * FEEDBACK / ELECTRON, rel=1e-6, abs=0)


def lagging_channel(**changes):
    """A hold chain of gain 0.9 behind an R_s C_h of 200 ns."""
    column = tuple(3.4 - 0.9 * np.linspace(0.8, 2.25, 7))
    return channel(lag=200e-9, hold_column_r=column, hold_column_s=column, **changes)


@pytest.mark.parametrize("current, speed, ratio", [(1e-9, "standard", 1), (40e-9, "standard", 32), (81e-9, "fast", 32)])
def test_hold_gain_and_lag_shape_the_held_levels(current, speed, ratio):
    # A sample on a settled ramp lags it by both lags. The reset sample's ramp starts as reset opens,
    # so it has not yet built up the whole of the R_s C_h lag.
    tau, loop = 200e-9, 1e-12
    lagging = lagging_channel()
    assert lagging.hold_gain() == pytest.approx(0.9, rel=1e-9, abs=0)
    timing = model.TIMING[speed]
    slope = (current + model.DARK_CURRENT) / FEEDBACK
    reset, signal = timing.reset_sample * model.CYCLE, timing.signal_sample * model.CYCLE
    held = lagging.held(current, speed)
    assert held.gain_flag == int(ratio > 1)
    reset_out = 0.8 + slope * (reset - loop - tau * (1 - math.exp(-reset / tau)))
    signal_out = 0.8 + slope * (signal - loop - tau) / ratio
    assert held.col_r == pytest.approx(3.4 - 0.9 * reset_out, abs=1e-7)
    assert held.col_s == pytest.approx(3.4 - 0.9 * signal_out, abs=1e-7)


def test_read_noise_is_referred_back_through_the_hold_gain():
    terms = lagging_channel(read_noise=(60e-6) ** 2).noise_terms_e(6.4e-12)
    assert terms["read"] == pytest.approx(60e-6 / 0.9 * FEEDBACK / ELECTRON, rel=1e-6, abs=0)


def test_full_scale_spans_the_low_gain_swing():
    assert channel().full_scale_v() == pytest.approx(32.4e-12 / 32e-12, rel=1e-9, abs=0)


@pytest.mark.parametrize("change", [
    {"feedback": (float("nan"), 1e-12)},
    {"ratio": (32.0,)},
    {"trip_level": "high"},
    {"gain_standard": (1e5,) * 14},
    {"lag": -1e-9},
    {"noise_gain_real": (1.0, 2.0)},
])
def test_garbled_parameters_fail(change):
    with pytest.raises(ValueError):
        model.Parameters.from_values(values(**change))


def test_missing_or_unknown_parameter_fails():
    found = values()
    del found["join_charge"]
    with pytest.raises(ValueError, match="join_charge"):
        model.Parameters.from_values(found)
    with pytest.raises(ValueError, match="spare"):
        model.Parameters.from_values(values(spare=1.0))


@pytest.mark.parametrize("current, speed", [(float("nan"), "standard"), (-1e-9, "standard"), (1e-9, "slow")])
def test_bad_frame_request_fails(current, speed):
    with pytest.raises(ValueError):
        channel().held(current, speed)


def test_switch_run_gives_its_known_parameters():
    current = blocks.SWITCH_CURRENT
    found = {
        "opening": 15e-6, "reset_out": 0.8, "reset_island": 0.8,
        "slope_out_high": current / 1e-12, "slope_island_high": 0.0,
        "slope_out_low": current / 32e-12, "slope_island_low": 0.0,
        "out_high_opening": 0.801, "island_high_opening": 0.8,
        "out_high_join": 1.8, "island_high_join": 0.8,
        "out_low_join": 0.8 + 1 / 32 + 1e-4, "island_low_join": 0.8,
    }
    switch = blocks.switch_values(found, "switch", 6.4e-12)
    assert switch["feedback"] == pytest.approx(1e-12, rel=1e-9, abs=0)
    assert switch["ratio"] == pytest.approx(32)
    assert switch["reset_charge"] == pytest.approx(1e-15, rel=1e-6, abs=0)
    assert switch["join_charge"] == pytest.approx(32e-12 * 1e-4, rel=1e-6, abs=0)
    del found["out_low_join"]
    with pytest.raises(spicerun.SimulationError, match="out_low_join"):
        blocks.switch_values(found, "switch", 6.4e-12)


def test_missing_or_garbled_block_file_fails(tmp_path):
    with pytest.raises(spicerun.SimulationError, match="missing"):
        blocks.read_table(tmp_path / "ota.0.txt", ["step", "gain"])
    path = tmp_path / "table.txt"
    for text in (" frequency step gain\n2.0e1 0.1\n", " frequency step gain\n2.0e1 0.1 nan\n",
                 " frequency step gain\n2.0e1 0.1 many\n", " frequency step\n2.0e1 0.1\n"):
        path.write_text(text)
        with pytest.raises(spicerun.SimulationError):
            blocks.read_table(path, ["step", "gain"])
    path.write_text(" frequency step gain\n2.0e1 0.1 3e5\n frequency step gain\n2.0e1 0.2 3e5\n")
    steps, gains = blocks.read_table(path, ["step", "gain"], 2)
    assert list(steps) == [0.1, 0.2]
    with pytest.raises(spicerun.SimulationError, match="rows"):
        blocks.read_table(path, ["step", "gain"], 15)


def test_noise_curve_starts_where_the_loop_bench_looks():
    deck = (ROOT / "benches" / "loop.spice").read_text()
    found = re.findall(r"(?m)^\.csparam small_photodiode = (\S+)$", deck)
    assert len(found) == 1
    assert float(found[0].replace("p", "e-12")) == pytest.approx(model.SMALLEST_PHOTODIODE, rel=1e-9, abs=0)
