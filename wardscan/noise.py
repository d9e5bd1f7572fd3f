import math
import os
import pathlib
import sys

import numpy as np

ELECTRON = 1.602176634e-19
WINDOW = 3120 * 125e-9
DARK_CURRENT = 150e-15
LEAKAGE_LIMIT = 1e-12


def read_columns(path, columns):
    path = pathlib.Path(path)
    if not path.is_file():
        raise ValueError(f"{path} is missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            values = [float(word) for word in line.split()]
        except ValueError:
            raise ValueError(f"{path}:{number}: not a row of numbers: {line[:60]!r}") from None
        if len(values) != columns:
            raise ValueError(f"{path}:{number}: {len(values)} columns, expected {columns}")
        rows.append(values)
    if len(rows) < 2:
        raise ValueError(f"{path} holds fewer than two rows")

    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path} holds a value that is not finite")
    if np.any(np.diff(table[:, 0]) <= 0) or table[0, 0] <= 0:
        raise ValueError(f"{path}: frequencies must be positive and rising")
    return table


def cds_weight(frequency, window):
    return 4.0 * np.sin(np.pi * frequency * window) ** 2


def cds_variance(frequency, density, window, points_per_period=16):
    # the weight swings every 1/window, so it is resolved on a dense grid up to a
    # hundred periods and taken at its mean of 2 above that
    frequency = np.asarray(frequency, dtype=float)
    power = np.asarray(density, dtype=float) ** 2
    if np.any(power < 0) or len(frequency) != len(power):
        raise ValueError("spectrum needs matching frequency and density columns")

    corner = min(100.0 / window, frequency[-1])
    regular = np.linspace(frequency[0], corner, int(points_per_period * (corner - frequency[0]) * window) + 2)
    dense = np.union1d(regular, frequency[frequency <= corner])
    dense_power = np.exp(np.interp(np.log(dense), np.log(frequency), np.log(np.maximum(power, 1e-300))))
    total = np.trapezoid(dense_power * cds_weight(dense, window), dense)

    above = frequency > corner
    if np.any(above):
        upper = np.concatenate(([corner], frequency[above]))
        upper_power = np.exp(np.interp(np.log(upper), np.log(frequency), np.log(np.maximum(power, 1e-300))))
        total += 2.0 * np.trapezoid(upper_power, upper)
    return total


def band_variance(frequency, density):
    return np.trapezoid(np.asarray(density, dtype=float) ** 2, frequency)


def input_electrons(folder):
    folder = pathlib.Path(folder)
    transfer = read_columns(folder / "transfer.txt", 2)
    follower = read_columns(folder / "follower.txt", 2)
    hold = read_columns(folder / "hold_noise.txt", 2)
    column = read_columns(folder / "column_noise.txt", 2)

    # volts across the hold capacitor per electron on the island, and the read path's gain from
    # the hold node to the column, both from the band between the bench inductor's corner and R_s C_h
    frequency, impedance = transfer[:, 0], transfer[:, 1]
    low = (frequency >= 0.1 / WINDOW) & (frequency <= 10.0 / WINDOW)
    follower_low = (follower[:, 0] >= 0.1 / WINDOW) & (follower[:, 0] <= 10.0 / WINDOW)
    if not np.any(low) or not np.any(follower_low):
        raise ValueError("a transfer run misses the band from 0.1 to 10 times the frame rate")
    volts_per_electron = np.median(2 * np.pi * frequency[low] * impedance[low]) * ELECTRON
    gain = np.median(follower[follower_low, 1])
    if volts_per_electron <= 0 or gain <= 0:
        raise ValueError("the transfer run gives no gain")

    # the tracking spectrum holds the hold capacitor's kT/C with the OTA's noise, since the clamp,
    # track switch and R_s are all in that run, so no separate kT/C term is added
    terms = {
        "track": cds_variance(hold[:, 0], hold[:, 1], WINDOW),
        "read": band_variance(column[:, 0], column[:, 1]) / gain ** 2,
        "shot": (DARK_CURRENT + LEAKAGE_LIMIT) * WINDOW / ELECTRON * volts_per_electron ** 2,
    }
    electrons = {name: math.sqrt(value) / volts_per_electron for name, value in terms.items()}
    electrons["input"] = math.sqrt(sum(value ** 2 for value in electrons.values()))
    return electrons


def main():
    try:
        electrons = input_electrons(os.environ["SIGNOFF_DIR"])
    except (KeyError, ValueError) as error:
        print(f"noise extractor error: {error}")
        return 1
    for name, value in electrons.items():
        print(f"{name}_e = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
