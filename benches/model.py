import dataclasses
import json
import math
import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from wardscan import blocks, inl, model, noise, spicerun

POINTS = 150
# the largest charge of each mode's low-gain region: full scale in standard mode, and 81 nA over the
# fast window, the most that the photodiode's current range gives there
LARGEST_CHARGE = {"standard": model.FULL_SCALE, "fast": 81e-9 * model.TIMING["fast"].window}
PHOTODIODES = {"1p": model.SMALLEST_PHOTODIODE, "6p4": model.BENCH_PHOTODIODE, "12p": model.LARGEST_PHOTODIODE}


def capacitance_text(value):
    return f"{value * 1e12:.6g}p"


def switching_current(channel, speed, largest):
    """The lowest current that switches to low gain, bracketed to a part in a million."""
    low, high = 0.0, largest
    if channel.held(high, speed).gain_flag != 1:
        raise spicerun.SimulationError(f"{speed}: the largest current does not switch to low gain")
    if channel.held(low, speed).gain_flag != 0:
        raise spicerun.SimulationError(f"{speed}: a dark frame switches to low gain")
    while high - low > 1e-6 * high:
        middle = (low + high) / 2
        if channel.held(middle, speed).gain_flag:
            high = middle
        else:
            low = middle
    return low, high


def sweep(channel, speed, currents, flag):
    window = model.TIMING[speed].window
    held = [channel.held(current, speed) for current in currents]
    wrong = [current for current, frame in zip(currents, held) if frame.gain_flag != flag]
    if wrong:
        raise spicerun.SimulationError(f"{speed}: {len(wrong)} frames of the {'low' if flag else 'high'}-gain "
                                       f"sweep read the other gain, the first at {wrong[0] * 1e9:.6g} nA")
    return np.array(currents) * window, np.array([frame.difference for frame in held])


def main():
    header, netlist, out = spicerun.signoff_paths()
    workers = int(os.environ.get("MODEL_WORKERS", "3"))

    # block runs, and the noise bench's deck at three photodiodes for the transistor estimate
    runs = blocks.decks(header, netlist, out)
    for name, value in PHOTODIODES.items():
        deck = blocks.block_deck("noise.spice", header, netlist, {"photodiode": capacitance_text(value)})
        runs[f"noise_{name}"] = (deck, out / f"noise_{name}")
    found = spicerun.run_decks(runs, workers)
    print(f"block_core_seconds = {sum(result['wall_seconds'] for result in found.values()):.4g}")

    parameters = blocks.parameters(out, found)
    # kept with the run for the datasheet's plots
    (out / "parameters.json").write_text(json.dumps(dataclasses.asdict(parameters), indent=1))
    channel = model.Channel(parameters)
    p = parameters
    for index, speed in enumerate(model.SPEEDS):
        print(f"feedback_ff_{speed} = {p.feedback[index] * 1e15:.6g}")
        print(f"gain_ratio_{speed} = {p.ratio[index]:.6g}")
        print(f"reset_charge_fc_{speed} = {p.reset_charge[index] * 1e15:.4g}")
        print(f"injection_fc_{speed} = {31 * p.reset_charge[index] * 1e15:.4g}")
        print(f"join_charge_pct_{speed} = {100 * p.join_charge[index] / (p.feedback[index] * 1.0):.4g}")
    print(f"input_capacitance_ff = {p.input_capacitance * 1e15:.5g}")
    print(f"trip_level_v = {p.trip_level:.6g}")
    print(f"trip_offset_mv = {1e3 * (p.trip_level - p.threshold):.4g}")
    print(f"ota_gain_db_least = {20 * math.log10(min(p.gain_standard + p.gain_fast)):.4g}")
    print(f"leak_high_fa = {1e15 * np.mean(p.leak_high):.4g}")
    print(f"leak_low_fa = {1e15 * np.mean(p.leak_low):.4g}")
    print(f"lag_ns = {p.lag * 1e9:.4g}")
    print(f"hold_gain = {channel.hold_gain():.6g}")
    print(f"hold_fit_residual_uv = {1e6 * channel.hold_residual_v():.3g}")
    print(f"full_scale_v = {channel.full_scale_v():.6g}")

    # each gain region swept densely in each speed mode
    worst = {"high": 0.0, "low": 0.0}
    for speed in model.SPEEDS:
        window = model.TIMING[speed].window
        largest = LARGEST_CHARGE[speed] / window
        below, above = switching_current(channel, speed, largest)
        print(f"switching_current_na_{speed} = {above * 1e9:.6g}")
        for region, currents, flag in (("high", np.linspace(0, below, POINTS), 0),
                                       ("low", np.linspace(above, largest, POINTS), 1)):
            charge, difference = sweep(channel, speed, currents, flag)
            figure = inl.inl_pct(charge, difference)
            print(f"inl_{region}_{speed}_pct = {figure:.4g}")
            worst[region] = max(worst[region], figure)
    print(f"inl_high_pct = {worst['high']:.6g}")
    print(f"inl_low_pct = {worst['low']:.6g}")

    # noise against photodiode capacitance; the model's figure and the noise bench's transistor figure
    # are both estimates from .noise
    deviations = []
    for name, value in PHOTODIODES.items():
        terms = channel.noise_terms_e(value)
        for term, electrons in terms.items():
            print(f"noise_model_{term}_e_{name} = {electrons:.5g}")
        modelled = channel.noise_e(value)
        transistor = noise.input_electrons(out / f"noise_{name}")["input"]
        if not transistor > 0:
            raise spicerun.SimulationError(f"noise_{name}: the transistor estimate is {transistor!r}")
        deviations.append(100 * (modelled / transistor - 1))
        print(f"noise_model_e_{name} = {modelled:.5g}")
        print(f"noise_transistor_e_{name} = {transistor:.5g}")
        print(f"noise_deviation_pct_{name} = {deviations[-1]:.4g}")
    print(f"noise_deviation_pct = {max(deviations, key=abs):.4g}")


if __name__ == "__main__":
    try:
        main()
    except (spicerun.SimulationError, ValueError) as error:
        print(f"model bench error: {error}")
        sys.exit(1)
