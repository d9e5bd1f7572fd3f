"""Datasheet plots from the model bench of a sign-off run: python3 doc/plots.py RUN_FOLDER [OUTPUT_FOLDER].

RUN_FOLDER is the model bench's folder of one corner (build/signoff/wardscan/spec/model/typ after
`make signoff`), which holds the parameters its block runs gave and the bench's printed figures.
"""
import json
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from wardscan import inl, model, spicerun

POINTS = 150
SIZE = (6.0, 3.6)
# the charge range of each mode, from the smallest current to full scale or to 81 nA in fast mode
SMALLEST_CURRENT = 6e-12
LARGEST_CURRENT = {"standard": model.FULL_SCALE / model.TIMING["standard"].window, "fast": 81e-9}


def load(folder):
    folder = pathlib.Path(folder)
    try:
        values = json.loads((folder / "parameters.json").read_text())
        printed = spicerun.values((folder / "command.log").read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise SystemExit(f"plots: cannot read the model bench's run in {folder}: {error}")
    return model.Channel(model.Parameters.from_values(values)), printed


def frames(channel, speed, currents):
    window = model.TIMING[speed].window
    held = [channel.held(current, speed) for current in currents]
    return (np.asarray(currents) * window, np.array([frame.difference for frame in held]),
            np.array([frame.gain_flag for frame in held]))


def transfer(channel, output):
    figure, axes = plt.subplots(figsize=SIZE)
    for speed, style in (("standard", "-"), ("fast", "--")):
        currents = np.geomspace(SMALLEST_CURRENT, LARGEST_CURRENT[speed], 4 * POINTS)
        charge, difference, flags = frames(channel, speed, currents)
        for flag, colour in ((0, "tab:blue"), (1, "tab:red")):
            chosen = flags == flag
            axes.semilogx(charge[chosen] * 1e12, difference[chosen], style, color=colour,
                          label=f"{speed}, {'low' if flag else 'high'} gain")
    axes.set_xlabel("charge in the window (pC)")
    axes.set_ylabel("held difference col_r - col_s (V)")
    axes.set_title("Transfer, model at the typical corner")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(output / "transfer.png", dpi=100)
    plt.close(figure)


def linearity(channel, output):
    figure, panels = plt.subplots(1, 2, figsize=(SIZE[0] * 1.4, SIZE[1]))
    for speed, style in (("standard", "-"), ("fast", "--")):
        currents = np.linspace(0, LARGEST_CURRENT[speed], 8 * POINTS)
        charge, difference, flags = frames(channel, speed, currents)
        for panel, flag in zip(panels, (0, 1)):
            chosen = flags == flag
            x, y = charge[chosen], difference[chosen]
            slope, offset = np.polyfit(x, y, 1)
            deviation = 100 * (y - (slope * x + offset)) / np.ptp(y)
            panel.plot(x * 1e12, deviation, style, label=f"{speed}, INL {inl.inl_pct(x, y):.3f} %")
    for panel, name in zip(panels, ("high gain", "low gain")):
        panel.set_title(f"INL, {name}")
        panel.set_xlabel("charge in the window (pC)")
        panel.grid(True, alpha=0.3)
        panel.legend(fontsize=8)
    panels[0].set_ylabel("deviation from the fitted line (% of span)")
    figure.tight_layout()
    figure.savefig(output / "inl.png", dpi=100)
    plt.close(figure)


def noise_curve(channel, printed, output):
    capacitance = np.linspace(model.SMALLEST_PHOTODIODE, model.LARGEST_PHOTODIODE, POINTS)
    terms = [channel.noise_terms_e(value) for value in capacitance]
    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(capacitance * 1e12, [channel.noise_e(value) for value in capacitance], "k-", label="model, total")
    for name in terms[0]:
        axes.plot(capacitance * 1e12, [term[name] for term in terms], ":", label=f"model, {name}")
    points = {"1p": model.SMALLEST_PHOTODIODE, "6p4": model.BENCH_PHOTODIODE, "12p": model.LARGEST_PHOTODIODE}
    found = [(value, printed.get(f"noise_transistor_e_{name}")) for name, value in points.items()]
    if any(electrons is None for _, electrons in found):
        raise SystemExit("plots: the model bench's run printed no transistor noise figure at some capacitance")
    axes.plot([value * 1e12 for value, _ in found], [electrons for _, electrons in found], "o",
              color="tab:red", label="transistor .noise")
    axes.set_xlabel("photodiode capacitance (pF)")
    axes.set_ylabel("input-referred noise (e- rms)")
    axes.set_title("Noise, high gain, standard mode, typical corner")
    axes.set_ylim(bottom=0)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(output / "noise_cpd.png", dpi=100)
    plt.close(figure)


def main(arguments):
    if len(arguments) not in (1, 2):
        raise SystemExit(__doc__.strip().splitlines()[0])
    channel, printed = load(arguments[0])
    output = pathlib.Path(arguments[1] if len(arguments) == 2 else pathlib.Path(__file__).parent)
    output.mkdir(parents=True, exist_ok=True)
    transfer(channel, output)
    linearity(channel, output)
    noise_curve(channel, printed, output)


if __name__ == "__main__":
    main(sys.argv[1:])
