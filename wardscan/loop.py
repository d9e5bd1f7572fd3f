import math
import os
import pathlib
import re
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]

MODES = {"0": "standard", "1": "fast"}
CONFIGS = {
    "high": ("0.8", "1.5", "2.1"),
    "low": ("0.8", "1.5", "2.1"),
    "reset": ("0.8",),
    "reset_low": ("0.8",),
    "high_small": ("0.8", "1.5", "2.1"),
}
PROBES = ("out", "gate_n", "gate_p")
BOOSTED = ("high", "low")
GAIN_LEVELS = ("0.8", "1.5", "2.25")
ROWS = {"high": "high", "low": "low", "reset": "reset", "reset_low": "reset", "high_small": "high"}
PREAMP_LOOPS = ("differential", "common")

# driver-side nets of the bench's probed ota_core, each with the net it is in spice/ota_core.spice
PROBED_NETS = {"drive_out": "out", "drive_gate_n": "gate_n", "drive_gate_p": "gate_p"}

# Each probed copy as the deck's file and subcircuit, the level's file and subcircuit, and each net that the
# probes split with the net it is in the level. The preamp fixture's comparator keeps each auto-zero switch
# apart from the output that the level ties it to.
OTA_COPY = ("loop.spice", "ota_core", "ota_core.spice", "ota_core", PROBED_NETS)
PREAMP_COPY = ("preamp_fixture.spice", "comparator_probed", "comparator.spice", "comparator", {"f1": "d1", "f2": "d2"})


class LoopError(ValueError):
    pass


def read_probe(path):
    """Frequency and the complex load voltage and probe current of one tian run, as wrdata writes them."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise LoopError(f"{path.name} is missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines or lines[0] != ["frequency", "load", "load", "probe", "probe"]:
        raise LoopError(f"{path.name}: expected the columns frequency, load and probe")
    try:
        table = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError:
        raise LoopError(f"{path.name}: a row that is not numbers") from None
    if table.ndim != 2 or table.shape[0] < 2 or table.shape[1] != 5:
        raise LoopError(f"{path.name}: expected five columns and at least two rows")
    if not np.all(np.isfinite(table)):
        raise LoopError(f"{path.name}: a value that is not finite")
    frequency = table[:, 0]
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise LoopError(f"{path.name}: frequencies must be positive and rising")
    return frequency, table[:, 1] + 1j * table[:, 2], table[:, 3] + 1j * table[:, 4]


def tian(voltage_run, current_run):
    """Loop gain from the two injections of Tian's probe (voltage source in series, current into the load side)."""
    frequency, v1, i1 = voltage_run
    other, v2, i2 = current_run
    if len(other) != len(frequency) or np.any(np.abs(other / frequency - 1) > 1e-9):
        raise LoopError("the two injections of a probe are on different frequency grids")
    q = 2 * (i1 * v2 - v1 * i2) - v1 - i2
    return frequency, -1 / (1 - 1 / q)


def margin(frequency, loop):
    """Crossover and phase margin at the first fall of the loop gain through one."""
    magnitude = np.abs(loop)
    if np.any(magnitude == 0):
        raise LoopError("the loop gain is zero at some frequency")

    # the phase starts at its principal value at the first frequency and runs on without jumps
    phase = np.degrees(np.unwrap(np.angle(loop)))
    below = np.nonzero(magnitude < 1)[0]
    if len(below) == 0 or below[0] == 0:
        raise LoopError("the loop gain does not fall through one inside the sweep")
    k = below[0]
    x = math.log(magnitude[k - 1]) / (math.log(magnitude[k - 1]) - math.log(magnitude[k]))
    crossover = math.exp(math.log(frequency[k - 1]) + x * (math.log(frequency[k]) - math.log(frequency[k - 1])))
    degrees = 180 + phase[k - 1] + x * (phase[k] - phase[k - 1])
    if not 0 <= degrees <= 180:
        raise LoopError(f"phase margin {degrees:.1f} deg lies outside 0 to 180 deg")
    return crossover, degrees


def probe_margin(folder, stem):
    folder = pathlib.Path(folder)
    return margin(*tian(read_probe(folder / f"{stem}.v.txt"), read_probe(folder / f"{stem}.i.txt")))


def worst(margins):
    """The smallest margin and the highest crossover among (name, crossover, degrees) entries."""
    if not margins:
        raise LoopError("no margin to judge")
    least = min(margins, key=lambda entry: entry[2])
    return least, max(entry[1] for entry in margins)


def read_gain(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise LoopError(f"{path.name} is missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) != 2 or lines[0] != ["frequency", "drive", "drive", "input", "input"]:
        raise LoopError(f"{path.name}: expected a header and one row of frequency, drive and input")
    try:
        frequency, *parts = [float(word) for word in lines[1]]
    except ValueError:
        raise LoopError(f"{path.name}: a row that is not numbers") from None
    drive, source = complex(parts[0], parts[1]), complex(parts[2], parts[3])
    if len(parts) != 4 or not all(map(math.isfinite, parts)) or source == 0:
        raise LoopError(f"{path.name}: no usable gain")
    return 20 * math.log10(abs(drive / source))


def level_name(level):
    return level.replace(".", "p")


def figures(folder):
    """Every figure of the loop bench from the files that its deck wrote; a row whose data fail prints nothing."""
    folder = pathlib.Path(folder)
    found, errors = {}, []
    groups = {row: [] for row in ("high", "low", "reset", "boost")}
    for mode in MODES:
        for config, levels in CONFIGS.items():
            for level in levels:
                for probe in PROBES if config in BOOSTED else PROBES[:1]:
                    stem = f"loop.{mode}.{config}.{level}.{probe}"
                    group = ROWS[config] if probe == "out" else "boost"
                    try:
                        crossover, degrees = probe_margin(folder, stem)
                    except LoopError as error:
                        errors.append(f"{stem}: {error}")
                        groups[group] = None
                        continue
                    if groups[group] is not None:
                        groups[group].append((stem, crossover, degrees))
    for row, margins in groups.items():
        if margins is None:
            continue
        (stem, _, degrees), crossover = worst(margins)
        found[f"pm_{row}_deg"] = degrees
        found[f"fc_{row}_mhz"] = crossover / 1e6
        found[f"worst_{row}"] = stem

    preamp, preamp_errors = preamp_figures(folder)
    found |= preamp
    errors += preamp_errors
    for mode, speed in MODES.items():
        for level in GAIN_LEVELS:
            name = f"ota_gain_db_{speed}_{level_name(level)}"
            try:
                found[name] = read_gain(folder / f"gain.{mode}.{level}.txt")
            except LoopError as error:
                errors.append(f"{name}: {error}")
    return found, errors


def preamp_figures(folder):
    """The preamp's auto-zero margin, the worse of its differential and common-mode loops."""
    # the common-mode loop may stay under unity gain, and is judged only where it crosses
    folder = pathlib.Path(folder)
    margins = []
    for loop in PREAMP_LOOPS:
        stem = f"preamp.{loop}"
        try:
            frequency, gain = tian(read_probe(folder / f"{stem}.v.txt"), read_probe(folder / f"{stem}.i.txt"))
            if loop == "common" and np.all(np.abs(gain) < 1):
                continue
            margins.append((stem, *margin(frequency, gain)))
        except LoopError as error:
            return {}, [f"{stem}: {error}"]
    return {"pm_preamp_deg": worst(margins)[0][2]}, []


def instance_lines(text, subckt):
    """The element lines of one subcircuit definition, continuation lines joined and comments dropped."""
    match = re.search(rf"(?ims)^\.subckt\s+{subckt}\s.*?^\.ends\b", text)
    if not match:
        raise LoopError(f"no .subckt {subckt}")
    joined = re.sub(r"\n\+", " ", match[0])
    lines = []
    for line in joined.splitlines()[1:-1]:
        line = line.split(";")[0].split()
        if line and not line[0].startswith("*") and not line[0].startswith("."):
            lines.append(line)
    return lines


def probed_copy_differences(deck, level, copy="ota_core", original="ota_core", nets=PROBED_NETS):
    """Lines where the deck's probed copy differs from the level once its probe sources are shorted."""
    kept = [line for line in instance_lines(deck, copy) if line[0][0].lower() not in "vi"]
    shorted = [" ".join(nets.get(word, word) for word in line) for line in kept]
    level_lines = [" ".join(line) for line in instance_lines(level, original)]
    return sorted(set(shorted) ^ set(level_lines))


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    if arguments not in ([], ["preamp"]):
        print("usage: python3 -m wardscan.loop [preamp]")
        return 1
    preamp_only = arguments == ["preamp"]

    for deck, copy, level, original, nets in [PREAMP_COPY] if preamp_only else [PREAMP_COPY, OTA_COPY]:
        differences = probed_copy_differences((ROOT / "benches" / deck).read_text(),
                                              (ROOT / "spice" / level).read_text(), copy, original, nets)
        if differences:
            print(f"loop: the probed {original} in benches/{deck} differs from spice/{level}:")
            for line in differences:
                print(f"  {line}")
            return 1
    try:
        folder = os.environ["SIGNOFF_DIR"]
    except KeyError:
        print("loop: SIGNOFF_DIR is not set")
        return 1
    found, errors = preamp_figures(folder) if preamp_only else figures(folder)
    for error in errors:
        print(f"loop error: {error}")
    for name, value in found.items():
        if isinstance(value, str):
            print(f"{name}: {value}")
        else:
            print(f"{name} = {value:.6g}")
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main())
