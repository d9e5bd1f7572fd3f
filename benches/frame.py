import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from wardscan import channel, readout, spicerun

ROOT = pathlib.Path(__file__).resolve().parents[1]
CYCLE = channel.CYCLE
WINDOW = 3120 * CYCLE
FULL_SCALE = 32.4e-12

# the late frame crosses the threshold this many cycles after reset opens (3148 from frame start),
# between the strobes at 3136 and 3168, so that it trips on the last strobe
LATE_CROSSING = 3084

# name, photodiode current, forced gain, gain flag required
FRAMES = [
    ("dark", 0.0, None, 0),
    ("dark_low", 0.0, "low", 1),
    ("high_1", 0.8e-9, None, 0),
    ("high_2", 1.8e-9, None, 0),
    ("high_3", 0.2e-9, None, 0),
    ("late", None, None, 1),
    ("low_1", 40e-9, None, 1),
    ("low_2", 81e-9, None, 1),
    ("calibration_low", 1.8e-9, "low", 1),
]
FITTED = "high_1"
# the low-gain slope is calibrated on a forced-low frame at high_2's current, which costs no strobes
CALIBRATION = ("high_2", "calibration_low")
# The late frame's error is read from these frames, and at reltol 1e-3 each of them moved it by up
# to 0.5 fC, half its limit, so they run at 1e-4 for about two thirds more time.
TIGHT = ("dark", "dark_low", "high_1", "high_2", "late", "calibration_low")
OPTIONS = ".options method=gear reltol=1e-3\n"
TIGHT_OPTIONS = ".options method=gear reltol=1e-4\n"


def check_sequence(found, name, run_us):
    edges, grid_error = channel.check_sequence(found, name, WINDOW)
    print(f"{name}_time_reversals = {found['time_reversals']:.0f}")
    print(f"{name}_control_edges = {edges:.0f}")
    print(f"{name}_grid_error_ns = {grid_error:.3g}")
    print(f"{name}_attempts = {found['attempts']:.0f}")
    print(f"{name}_points = {found['points']:.0f}")
    print(f"{name}_seconds_per_us = {found['wall_seconds'] / run_us:.3g}")


def main():
    header, netlist, out = spicerun.signoff_paths()
    template = (ROOT / "benches" / "frame.spice").read_text()
    workers = int(os.environ.get("FRAME_WORKERS", str(len(FRAMES))))
    threshold = channel.threshold_charge()
    currents = {name: threshold / (LATE_CROSSING * CYCLE) if current is None else current
                for name, current, _, _ in FRAMES}

    decks = {}
    for name, _, force, _ in FRAMES:
        folder = out / name
        parameters = {"iphoto": f"{currents[name]:.6g}", "force_low": int(force == "low")}
        deck = channel.channel_deck(template, header, netlist, folder, parameters)
        if deck.count(OPTIONS) != 1:
            raise ValueError(f"the frame deck needs exactly one line '{OPTIONS.strip()}'")
        if name in TIGHT:
            deck = deck.replace(OPTIONS, TIGHT_OPTIONS)
        decks[name] = (deck, folder)
    results = spicerun.run_decks(decks, workers, channel.other_settings(template))

    frames, wrong, settle = {}, [], {}
    for name, _, force, flag_required in FRAMES:
        found = results[name]
        col_r, col_s, flag, peak = spicerun.require(found, ["held_r", "held_s", "held_flag", "out_peak"], name)
        check_sequence(found, name, channel.run_length_us(template))
        frames[name] = readout.Frame(col_r, col_s, round(flag))
        print(f"{name}_gain_flag = {frames[name].gain_flag}")
        print(f"{name}_out_peak_v = {peak:.6g}")
        for sample in ("reset", "signal"):
            error, slope = spicerun.require(found, [f"settle_{sample}_uv", f"slope_{sample}"], name)
            print(f"{name}_settle_{sample}_uv = {error:.4g}")
            settle[name, sample] = error, slope
        if frames[name].gain_flag and not force:
            trip, crossing, latency, peak = spicerun.require(found, ["trip_cycle", "crossing_cycle", "latency_ns", "trip_peak"], name)
            print(f"{name}_crossing_cycle = {crossing:.5g}")
            print(f"{name}_trip_cycle = {trip:.5g}")
            print(f"{name}_trip_us = {trip * CYCLE * 1e6:.4g}")
            print(f"{name}_join_latency_ns = {latency:.4g}")
            print(f"{name}_trip_peak_v = {peak:.4g}")
        if frames[name].gain_flag != flag_required:
            wrong.append(name)

    # what a lit frame's settling error adds to its dark frame's, as a lag of out's ramp
    for name, _, force, _ in FRAMES:
        for sample in ("reset", "signal") if currents[name] else ():
            error, slope = settle[name, sample]
            low = force == "low" if sample == "reset" else frames[name].gain_flag
            dark, _ = settle["dark_low" if low else "dark", sample]
            print(f"{name}_settle_{sample}_lag_ns = {-1e3 * (error - dark) / slope:.4g}")

    baseline = readout.Baseline.from_frames([frames["dark"]], [frames["dark_low"]])
    k = readout.fit_gain(frames[FITTED], baseline, currents[FITTED] * WINDOW)
    ratio = readout.calibrate_ratio(*(frames[name] for name in CALIBRATION), baseline)

    rebuilt, known = [], []
    for name, _, _, flag_required in FRAMES:
        if currents[name] == 0 or name in CALIBRATION[1:]:
            continue
        charge = readout.charge(frames[name], baseline, k, ratio)
        print(f"{name}_current_na = {currents[name] * 1e9:.6g}")
        print(f"{name}_charge_pc = {charge * 1e12:.6g}")
        if flag_required == 0:
            print(f"{name}_threshold_error_pct = {100 * (charge - currents[name] * WINDOW) / threshold:.4g}")
        rebuilt.append(charge)
        known.append(currents[name] * WINDOW)

    # the late frame against the charge it integrated, with the calibrated and the nominal ratio
    late_known = currents["late"] * WINDOW
    late_nominal = readout.charge(frames["late"], baseline, k)
    print(f"late_error_fc = {1e15 * abs(readout.charge(frames['late'], baseline, k, ratio) - late_known):.4g}")
    print(f"late_error_nominal_ratio_fc = {1e15 * (late_nominal - late_known):.4g}")

    print(f"k_pc_per_volt = {k * 1e12:.6g}")
    print(f"calibrated_ratio = {ratio:.6g}")
    print(f"injection_fc = {readout.injection_charge(baseline, k, ratio) * 1e15:.6g}")
    if wrong:
        raise spicerun.SimulationError(f"wrong gain flag on {', '.join(wrong)}")
    print(f"transfer_error_pct = {100 * readout.transfer_error(rebuilt, known, FULL_SCALE):.6g}")


if __name__ == "__main__":
    try:
        main()
    except (spicerun.SimulationError, ValueError) as error:
        print(f"frame bench error: {error}")
        sys.exit(1)
