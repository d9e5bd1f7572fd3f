import numpy as np
import pytest

from wardscan import blocks, model
from wardscan.spicerun import SimulationError

# a synthetic integrator: C, the island's own capacitance besides the photodiode, the low-gain total as
# a multiple of C, and a finite ota gain that lets the island move with out
FEEDBACK = 0.85e-12
INPUT = 0.25e-12
ISLAND = INPUT + model.BENCH_PHOTODIODE
RATIO = 31.9
OTA_GAIN = 1e4
NOISE_GAIN = (FEEDBACK + ISLAND) / FEEDBACK
LAGS = (56e-9, 30e-9)

# input noise of 9 nV/rtHz with its flicker corner at 2 kHz, in V^2/Hz
WHITE = 81e-18
FLICKER = 81e-18 * 2000
EXPONENT = 0.9

LEAK_FA = (29.0, 31.5)


def write_table(path, names, rows):
    """A wrdata file as ngspice writes it with wr_singlescale and wr_vecnames, its scale column first."""
    path.parent.mkdir(parents=True, exist_ok=True)
    lines = [" " + " ".join(f"{name:<15}" for name in names)]
    lines += [" " + " ".join(f"{value: .9e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def noise_gain(frequency, lag):
    return NOISE_GAIN * np.exp(-2j * np.pi * frequency * lag)


def slopes(capacitance):
    # I = C (out' - island') - C_island island', with island' = -out' / A
    out = blocks.SWITCH_CURRENT / (capacitance * (1 + 1 / OTA_GAIN) + ISLAND / OTA_GAIN)
    return out, -out / OTA_GAIN


def switch_run():
    high_out, high_island = slopes(FEEDBACK)
    low_out, low_island = slopes(RATIO * FEEDBACK)
    return {
        "opening": 8e-6, "reset_out": 0.8012, "reset_island": 0.8002,
        "slope_out_high": high_out, "slope_island_high": high_island,
        "slope_out_low": low_out, "slope_island_low": low_island,
        "out_high_opening": 0.8032, "island_high_opening": 0.8001,
        "out_high_join": 1.8, "island_high_join": 0.7999,
        "out_low_join": 0.8 + 1.0 / RATIO, "island_low_join": 0.79995,
    }


def held(capacitance, out, island):
    return capacitance * (out - island) - ISLAND * island


def block_run(folder):
    """Every file and printed value that parameters() reads, with known answers."""
    frequency = np.logspace(1, 9, 161)
    for name, lag in (("integrator.gain.txt", LAGS[0]), ("integrator.gain.fast.txt", LAGS[1])):
        gain = noise_gain(frequency, lag)
        write_table(folder / "noise" / name, ["frequency", "gain_real", "gain_imag"], zip(frequency, gain.real, gain.imag))
    density = np.sqrt(WHITE + FLICKER / frequency ** EXPONENT)
    write_table(folder / "noise" / "integrator.noise.txt", ["frequency", "input"], zip(frequency, density))

    for mode in (0, 1):
        steps = np.linspace(0, 1.4, blocks.GAIN_STEPS)
        write_table(folder / "ota" / f"ota.{mode}.txt", ["frequency", "step", "gain"],
                    zip(np.full(blocks.GAIN_STEPS, 20.0), steps, 1e5 - 2e4 * steps))
        write_table(folder / "ota" / f"ota.{mode}.op.txt", ["a", "level", "input"], [(0.8, 0.8005 + 1e-4 * mode, 0.8)])
    for state in (0, 1):
        levels = np.linspace(0.8, 2.25, blocks.LEAK_LEVELS)
        write_table(folder / "leak" / f"leak.{state}.txt", ["a", "level", "island_fa"],
                    zip(levels, levels, np.full(blocks.LEAK_LEVELS, LEAK_FA[state])))

    levels = np.linspace(0.8, 2.25, blocks.HOLD_FRAMES)
    write_table(folder / "hold" / "hold.transfer.txt", ["a", "reset_level", "signal_level", "column_r", "column_s"],
                zip(levels, levels, levels, 3.3 - 0.9 * levels, 3.3 - 0.9 * levels))

    return {
        "switch_standard": switch_run(),
        "switch_fast": switch_run(),
        "hold": {"lag_s": 210e-9, "track_uv": 50.0, "read_uv": 60.0},
        "comparator": {"trip_level": 1.7996, "threshold": 1.8, "strobes": 5.0},
    }


@pytest.fixture
def run(tmp_path):
    return tmp_path, block_run(tmp_path)


def test_ota_gain_reads_levels_from_the_operating_point(run):
    folder, _ = run
    levels, gain, dark = blocks.ota_gain(folder / "ota", 1)
    assert dark == pytest.approx(0.8006, abs=1e-12)
    assert levels == pytest.approx(0.8006 + np.linspace(0, 1.4, 15), abs=1e-12)
    assert gain == pytest.approx(1e5 - 2e4 * np.linspace(0, 1.4, 15), rel=1e-9, abs=0)


def test_ota_gain_missing_or_garbled(run):
    folder, _ = run
    (folder / "ota" / "ota.0.op.txt").unlink()
    with pytest.raises(SimulationError, match="missing"):
        blocks.ota_gain(folder / "ota", 0)
    path = folder / "ota" / "ota.1.txt"
    write_table(path, ["frequency", "step", "gain"], [(20.0, 0.1 * k, 0.5) for k in range(15)])
    with pytest.raises(SimulationError, match="gain of one or less"):
        blocks.ota_gain(folder / "ota", 1)
    path.write_text(path.read_text().replace("5.000000000e-01", "garbled", 1))
    with pytest.raises(SimulationError, match="not numbers"):
        blocks.ota_gain(folder / "ota", 1)


def test_leakage_reads_femtoamperes(run):
    folder, _ = run
    for state, expected in enumerate(LEAK_FA):
        levels, current = blocks.leakage(folder / "leak", state)
        assert levels == pytest.approx(np.linspace(0.8, 2.25, 8), abs=1e-9)
        assert current == pytest.approx(np.full(8, expected * 1e-15), rel=1e-9, abs=0)


def test_leakage_missing_or_garbled(run):
    folder, _ = run
    with pytest.raises(SimulationError, match="missing"):
        blocks.leakage(folder / "leak", 2)
    path = folder / "leak" / "leak.0.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(SimulationError, match="rows"):
        blocks.leakage(folder / "leak", 0)
    path.write_text("\n".join(lines[:-1] + [lines[-1].replace("2.900000000e+01", "nan")]) + "\n")
    with pytest.raises(SimulationError, match="not finite"):
        blocks.leakage(folder / "leak", 0)


def test_noise_fit_recovers_white_and_flicker_in_square_volts():
    frequency = np.logspace(0, 8, 161)
    density = np.sqrt(WHITE + FLICKER / frequency ** EXPONENT)
    white, flicker, exponent = blocks.noise_fit(frequency, density)
    assert white == pytest.approx(WHITE, rel=1e-4, abs=0)
    assert flicker == pytest.approx(FLICKER, rel=1e-3, abs=0)
    assert exponent == pytest.approx(EXPONENT, rel=1e-4, abs=0)


def test_noise_fit_missing_or_garbled():
    frequency = np.logspace(7, 9, 41)
    with pytest.raises(SimulationError, match="misses 10 Hz"):
        blocks.noise_fit(frequency, np.full(41, 9e-9))
    frequency = np.logspace(0, 8, 161)
    density = np.full(161, 9e-9)
    density[80] = np.nan
    with pytest.raises(SimulationError, match="not finite"):
        blocks.noise_fit(frequency, density)
    with pytest.raises(SimulationError, match="not positive"):
        blocks.noise_fit(frequency, np.zeros(161))
    with pytest.raises(SimulationError, match="differ in length"):
        blocks.noise_fit(frequency, np.full(160, 9e-9))


def test_noise_gain_low_and_loop_lag():
    frequency = np.logspace(1, 9, 161)
    gain = noise_gain(frequency, LAGS[0])
    assert blocks.noise_gain_low(frequency, gain) == pytest.approx(NOISE_GAIN, rel=1e-9, abs=0)
    assert blocks.loop_lag(frequency, gain) == pytest.approx(LAGS[0], rel=1e-9, abs=0)


def test_noise_gain_low_missing_or_garbled():
    frequency = np.logspace(5, 9, 81)
    with pytest.raises(SimulationError, match="misses 100 Hz"):
        blocks.noise_gain_low(frequency, noise_gain(frequency, 0))
    frequency = np.logspace(1, 9, 161)
    gain = noise_gain(frequency, 0)
    gain[30] = np.nan
    with pytest.raises(SimulationError, match="not finite"):
        blocks.noise_gain_low(frequency, gain)
    with pytest.raises(SimulationError, match="no capacitance"):
        blocks.noise_gain_low(frequency, np.full(161, 0.5 + 0j))


def test_loop_lag_missing_or_garbled():
    frequency = np.logspace(1, 3, 41)
    with pytest.raises(SimulationError, match="misses 10 kHz"):
        blocks.loop_lag(frequency, noise_gain(frequency, LAGS[0]))
    frequency = np.logspace(1, 9, 161)
    with pytest.raises(SimulationError, match="not a plausible lag"):
        blocks.loop_lag(frequency, noise_gain(frequency, -LAGS[0]))
    with pytest.raises(SimulationError, match="differ in length"):
        blocks.loop_lag(frequency[:-1], noise_gain(frequency, LAGS[0]))


def test_parameters_give_their_known_answers(run):
    folder, found = run
    p = blocks.parameters(folder, found)

    # the island's capacitance is C (G - 1), less the bench photodiode
    assert p.input_capacitance == pytest.approx(INPUT, rel=1e-6, abs=0)
    assert p.feedback == pytest.approx((FEEDBACK, FEEDBACK), rel=1e-9, abs=0)
    assert p.ratio == pytest.approx((RATIO, RATIO), rel=1e-9, abs=0)
    assert p.loop_lag == pytest.approx(LAGS, rel=1e-9, abs=0)

    # noise densities are kept in V^2/Hz and V^2
    assert p.noise_white == pytest.approx(WHITE, rel=1e-4, abs=0)
    assert p.noise_flicker == pytest.approx(FLICKER, rel=1e-3, abs=0)
    assert p.track_noise == pytest.approx(2.5e-9, rel=1e-9, abs=0)
    assert p.read_noise == pytest.approx(3.6e-9, rel=1e-9, abs=0)
    assert p.lag == pytest.approx(210e-9, rel=1e-9, abs=0)

    assert p.leak_high == pytest.approx(np.full(8, 29e-15), rel=1e-9, abs=0)
    assert p.leak_low == pytest.approx(np.full(8, 31.5e-15), rel=1e-9, abs=0)
    assert p.gain_levels[0] == pytest.approx(0.8005, abs=1e-12)
    assert p.dark_reset_level == pytest.approx((0.8005, 0.8006), abs=1e-12)
    assert p.trip_level - p.threshold == pytest.approx(-0.4e-3, abs=1e-9)

    # switch charges against the reset state, on the island's own capacitance
    switch = switch_run()
    start = held(FEEDBACK, switch["reset_out"], switch["reset_island"])
    reset_charge = held(FEEDBACK, switch["out_high_opening"], switch["island_high_opening"]) - start
    join_charge = (held(RATIO * FEEDBACK, switch["out_low_join"], switch["island_low_join"])
                   - held(FEEDBACK, switch["out_high_join"], switch["island_high_join"]))
    assert p.reset_charge == pytest.approx((reset_charge, reset_charge), rel=1e-6, abs=0)
    assert p.join_charge == pytest.approx((join_charge, join_charge), rel=1e-6, abs=0)


def test_parameters_missing_or_garbled(run):
    folder, found = run
    (folder / "noise" / "integrator.noise.txt").rename(folder / "noise" / "noise.txt")
    with pytest.raises(SimulationError, match="integrator.noise.txt is missing"):
        blocks.parameters(folder, found)
    (folder / "noise" / "noise.txt").rename(folder / "noise" / "integrator.noise.txt")

    del found["hold"]["read_uv"]
    with pytest.raises(SimulationError, match="read_uv"):
        blocks.parameters(folder, found)
    found["hold"]["read_uv"] = 60.0

    found["comparator"]["strobes"] = 0.0
    with pytest.raises(SimulationError, match="first strobe"):
        blocks.parameters(folder, found)
