import math
import pathlib
import re

import numpy as np
import scipy.optimize

from wardscan import model, spicerun

ROOT = pathlib.Path(__file__).resolve().parents[1]
SWITCH_PHOTOCURRENT = 40e-9
SWITCH_CURRENT = SWITCH_PHOTOCURRENT + model.DARK_CURRENT
GAIN_STEPS = 15
HOLD_FRAMES = 7
LEAK_LEVELS = 8
SPEEDS = ("standard", "fast")


def block_deck(name, header, netlist, parameters=None):
    """A block deck with the corner's header and cells, and the levels it names read in."""
    text = (ROOT / "benches" / name).read_text()
    title, body = text.split("\n", 1)

    def level(match):
        path = ROOT / "spice" / match[1]
        if not path.is_file():
            raise spicerun.SimulationError(f"{name}: no level {match[1]}")
        return path.read_text()

    body = re.sub(r"(?m)^\.include \.\./spice/(\S+)$", level, body)
    for key, value in (parameters or {}).items():
        body, count = re.subn(rf"(?m)^(\.param .*\b{key}=)\S+", rf"\g<1>{value}", body)
        if count != 1:
            raise ValueError(f"{name} has no single .param line for {key}")
    return "\n".join([title, f'.include "{header}"', f'.include "{netlist}"', body])


def read_table(path, names, rows=None):
    """Columns of a wrdata file by name; repeated header lines from appended runs are skipped."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise spicerun.SimulationError(f"{path.name} is missing")
    header, table = None, []
    for line in path.read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if not re.match(r"^[-+0-9.]", words[0]):
            header = words
            continue
        if header is None or len(words) != len(header):
            raise spicerun.SimulationError(f"{path.name}: a row that does not match its header: {line[:60]!r}")
        try:
            table.append([float(word) for word in words])
        except ValueError:
            raise spicerun.SimulationError(f"{path.name}: a row that is not numbers: {line[:60]!r}") from None
    if not table or any(name not in header for name in names):
        raise spicerun.SimulationError(f"{path.name}: expected columns {', '.join(names)}")
    table = np.array(table)
    if rows is not None and len(table) != rows:
        raise spicerun.SimulationError(f"{path.name}: {len(table)} rows, expected {rows}")
    if not np.all(np.isfinite(table)):
        raise spicerun.SimulationError(f"{path.name}: a value that is not finite")
    return [table[:, header.index(name)] for name in names]


def ota_gain(folder, mode):
    steps, gain = read_table(folder / f"ota.{mode}.txt", ["step", "gain"], GAIN_STEPS)
    (level,) = read_table(folder / f"ota.{mode}.op.txt", ["level"], 1)
    if np.any(gain <= 1):
        raise spicerun.SimulationError(f"ota.{mode}.txt: a gain of one or less")
    return level[0] + steps, gain, level[0]


def leakage(folder, state):
    level, current = read_table(folder / f"leak.{state}.txt", ["level", "island_fa"], LEAK_LEVELS)
    # the ammeter carries what leaves the island, which the model counts as drawn charge
    return level, 1e-15 * current


def spectrum(frequency, values, what):
    """A frequency column and its values, as numpy arrays of one length and finite throughout."""
    try:
        frequency, values = np.asarray(frequency, dtype=float), np.asarray(values)
    except (TypeError, ValueError):
        raise spicerun.SimulationError(f"{what}: a value that is not a number") from None
    if frequency.ndim != 1 or frequency.shape != values.shape:
        raise spicerun.SimulationError(f"{what}: frequencies and values differ in length")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(values))):
        raise spicerun.SimulationError(f"{what}: a value that is not finite")
    return frequency, values


def noise_fit(frequency, density):
    """White and flicker parts of the input noise in V^2/Hz, fitted on a log scale from 10 Hz to 1 MHz."""
    frequency, density = spectrum(frequency, density, "the input noise spectrum")
    if np.any(density <= 0):
        raise spicerun.SimulationError("the input noise spectrum holds a density that is not positive")
    band = (frequency >= 10) & (frequency <= 1e6)
    if band.sum() < 10:
        raise spicerun.SimulationError("the input noise spectrum misses 10 Hz to 1 MHz")
    f, power = frequency[band], density[band] ** 2

    def shape(f, white, flicker, exponent):
        return np.log(np.exp(white) + np.exp(flicker) / f ** exponent)

    start = (math.log(power[-1]), math.log(max(power[0] - power[-1], power[0] / 10) * f[0]), 1.0)
    (white, flicker, exponent), _ = scipy.optimize.curve_fit(shape, f, np.log(power), p0=start, maxfev=5000)
    return math.exp(white), math.exp(flicker), exponent


def noise_gain_low(frequency, gain):
    """The integrator's noise gain below its loop's corner, where it is (C + C_island) / C."""
    frequency, gain = spectrum(frequency, gain, "the noise gain run")
    flat = np.abs(gain[(frequency >= 100) & (frequency <= 1e4)])
    if len(flat) == 0:
        raise spicerun.SimulationError("the noise gain run misses 100 Hz to 10 kHz")
    gain = float(np.median(flat))
    if gain <= 1:
        raise spicerun.SimulationError(f"a noise gain of {gain:.4g} leaves the island no capacitance")
    return gain


def loop_lag(frequency, gain):
    """The integrator's delay behind a slow ramp, from the noise gain's phase between 10 kHz and 100 kHz."""
    frequency, gain = spectrum(frequency, gain, "the noise gain run")
    band = (frequency >= 1e4) & (frequency <= 1e5)
    if band.sum() < 3:
        raise spicerun.SimulationError("the noise gain run misses 10 kHz to 100 kHz")
    delay = float(np.median(-np.angle(gain[band]) / (2 * np.pi * frequency[band])))
    if not 0 < delay < 1e-6:
        raise spicerun.SimulationError(f"the integrator's delay of {delay:.3g} s is not a plausible lag")
    return delay


def switch_values(found, where, capacitance_island):
    names = ["opening", "reset_out", "reset_island", "slope_out_high", "slope_island_high", "slope_out_low",
             "slope_island_low", "out_high_opening", "island_high_opening", "out_high_join", "island_high_join",
             "out_low_join", "island_low_join"]
    value = dict(zip(names, spicerun.require(found, names, where)))
    current = SWITCH_CURRENT
    feedback = (current + capacitance_island * value["slope_island_high"]) / (value["slope_out_high"] - value["slope_island_high"])
    total = (current + capacitance_island * value["slope_island_low"]) / (value["slope_out_low"] - value["slope_island_low"])

    # charge held by the feedback network and the island, against the reset state
    def held(gain_capacitance, out, island):
        return gain_capacitance * (out - island) - capacitance_island * island

    start = held(feedback, value["reset_out"], value["reset_island"])
    return {
        "feedback": feedback,
        "ratio": total / feedback,
        "reset_out": value["reset_out"],
        "reset_island": value["reset_island"],
        "island_high": value["island_high_opening"],
        "out_high": value["out_high_opening"],
        "island_low": value["island_low_join"],
        "out_low": value["out_low_join"],
        "reset_charge": held(feedback, value["out_high_opening"], value["island_high_opening"]) - start,
        "join_charge": held(total, value["out_low_join"], value["island_low_join"])
        - held(feedback, value["out_high_join"], value["island_high_join"]),
    }


def decks(header, netlist, folder):
    folder = pathlib.Path(folder)
    runs = {
        "ota": block_deck("model_ota.spice", header, netlist),
        "leak": block_deck("model_leak.spice", header, netlist),
        "switch_standard": block_deck("model_switch.spice", header, netlist, {"speed": 0, "iphoto": SWITCH_PHOTOCURRENT}),
        "switch_fast": block_deck("model_switch.spice", header, netlist, {"speed": 1, "iphoto": SWITCH_PHOTOCURRENT}),
        "hold": block_deck("model_hold.spice", header, netlist),
        "comparator": block_deck("model_comparator.spice", header, netlist),
        "noise": block_deck("model_noise.spice", header, netlist),
    }
    return {name: (deck, folder / name) for name, deck in runs.items()}


def measure(header, netlist, folder, workers):
    """Every parameter of the channel model from block runs at the corner of the header."""
    folder = pathlib.Path(folder)
    found = spicerun.run_decks(decks(header, netlist, folder), workers)
    return parameters(folder, found)


def parameters(folder, found):
    folder = pathlib.Path(folder)

    # integrator noise gain, which gives the island's own capacitance
    frequency, gain_real, gain_imag = read_table(folder / "noise" / "integrator.gain.txt",
                                                 ["frequency", "gain_real", "gain_imag"])
    noise_gain = noise_gain_low(frequency, gain_real + 1j * gain_imag)
    fast_frequency, fast_real, fast_imag = read_table(folder / "noise" / "integrator.gain.fast.txt",
                                                      ["frequency", "gain_real", "gain_imag"])
    loop_lags = (loop_lag(frequency, gain_real + 1j * gain_imag), loop_lag(fast_frequency, fast_real + 1j * fast_imag))
    noise_frequency, density = read_table(folder / "noise" / "integrator.noise.txt", ["frequency", "input"])
    white, flicker, exponent = noise_fit(noise_frequency, density)

    # feedback capacitor, ratio and switch charges need the island's capacitance, and it needs the
    # feedback capacitor, so the pair is solved by turns
    capacitance_island = model.BENCH_PHOTODIODE
    for _ in range(4):
        switch = {speed: switch_values(found[f"switch_{speed}"], f"switch_{speed}", capacitance_island)
                  for speed in SPEEDS}
        capacitance_island = switch["standard"]["feedback"] * (noise_gain - 1)
    input_capacitance = capacitance_island - model.BENCH_PHOTODIODE

    levels, gain_standard, dark_level = ota_gain(folder / "ota", 0)
    fast_levels, gain_fast, fast_dark_level = ota_gain(folder / "ota", 1)
    leak_high_levels, leak_high = leakage(folder / "leak", 0)
    leak_low_levels, leak_low = leakage(folder / "leak", 1)

    reset_level, signal_level, column_r, column_s = read_table(
        folder / "hold" / "hold.transfer.txt", ["reset_level", "signal_level", "column_r", "column_s"], HOLD_FRAMES)
    lag, track_uv, read_uv = spicerun.require(found["hold"], ["lag_s", "track_uv", "read_uv"], "hold")
    trip, threshold, strobes = spicerun.require(found["comparator"], ["trip_level", "threshold", "strobes"], "comparator")
    if strobes < 1:
        raise spicerun.SimulationError("comparator: tripped on the first strobe, below the ramp")

    values = {
        "input_capacitance": input_capacitance,
        "noise_gain_frequency": tuple(frequency),
        "noise_gain_real": tuple(gain_real),
        "noise_gain_imag": tuple(gain_imag),
        "noise_gain_photodiode": model.BENCH_PHOTODIODE,
        "noise_white": white,
        "noise_flicker": flicker,
        "noise_exponent": exponent,
        "lag": lag,
        "loop_lag": loop_lags,
        "track_noise": (track_uv * 1e-6) ** 2,
        "read_noise": (read_uv * 1e-6) ** 2,
        "trip_level": trip,
        "threshold": threshold,
        "gain_levels": tuple(levels),
        "gain_fast_levels": tuple(fast_levels),
        "gain_standard": tuple(gain_standard),
        "gain_fast": tuple(gain_fast),
        "dark_reset_level": (dark_level, fast_dark_level),
        "leak_high_levels": tuple(leak_high_levels),
        "leak_high": tuple(leak_high),
        "leak_low_levels": tuple(leak_low_levels),
        "leak_low": tuple(leak_low),
        "hold_reset_levels": tuple(reset_level),
        "hold_column_r": tuple(column_r),
        "hold_signal_levels": tuple(signal_level),
        "hold_column_s": tuple(column_s),
        "test_current": SWITCH_CURRENT,
    }
    for key in ("feedback", "ratio", "reset_out", "reset_island", "island_high", "out_high", "island_low",
                "out_low", "reset_charge", "join_charge"):
        values[key] = tuple(switch[speed][key] for speed in SPEEDS)
    return model.Parameters.from_values(values)
