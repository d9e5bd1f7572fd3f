import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from wardscan import channel, readout, spicerun

ROOT = pathlib.Path(__file__).resolve().parents[1]
CYCLE = channel.CYCLE
WINDOW = 3120 * CYCLE
FULL_SCALE = 32.4e-12

# feedback capacitor times the 1.0 V threshold, from the kit's cap_cmim at each cap corner
THRESHOLD_CHARGE = {"typ": 0.8535e-12, "wcs": 0.9384e-12, "bcs": 0.7685e-12}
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
]
FITTED = "high_1"


def threshold_charge():
    cap = os.environ.get("SIGNOFF_CAP", "")
    if cap not in THRESHOLD_CHARGE:
        raise spicerun.SimulationError(f"no threshold charge for the cap corner {cap!r}")
    return THRESHOLD_CHARGE[cap]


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
    threshold = threshold_charge()
    currents = {name: threshold / (LATE_CROSSING * CYCLE) if current is None else current
                for name, current, _, _ in FRAMES}

    decks = {}
    for name, _, force, _ in FRAMES:
        folder = out / name
        parameters = {"iphoto": f"{currents[name]:.6g}", "force_low": int(force == "low")}
        decks[name] = (channel.channel_deck(template, header, netlist, folder, parameters), folder)
    results = spicerun.run_decks(decks, workers, channel.other_settings(template))

    frames, wrong = {}, []
    for name, _, force, flag_required in FRAMES:
        found = results[name]
        col_r, col_s, flag, peak = spicerun.require(found, ["held_r", "held_s", "held_flag", "out_peak"], name)
        check_sequence(found, name, channel.run_length_us(template))
        frames[name] = readout.Frame(col_r, col_s, round(flag))
        print(f"{name}_gain_flag = {frames[name].gain_flag}")
        print(f"{name}_out_peak_v = {peak:.6g}")
        for figure in ("settle_reset_uv", "settle_signal_uv"):
            print(f"{name}_{figure} = {spicerun.require(found, [figure], name)[0]:.4g}")
        if frames[name].gain_flag and not force:
            trip, crossing, latency, peak = spicerun.require(found, ["trip_cycle", "crossing_cycle", "latency_ns", "trip_peak"], name)
            print(f"{name}_crossing_cycle = {crossing:.5g}")
            print(f"{name}_trip_cycle = {trip:.5g}")
            print(f"{name}_trip_us = {trip * CYCLE * 1e6:.4g}")
            print(f"{name}_join_latency_ns = {latency:.4g}")
            print(f"{name}_trip_peak_v = {peak:.4g}")
        if frames[name].gain_flag != flag_required:
            wrong.append(name)

    baseline = readout.Baseline.from_frames([frames["dark"]], [frames["dark_low"]])
    k = readout.fit_gain(frames[FITTED], baseline, currents[FITTED] * WINDOW)

    rebuilt, known = [], []
    for name, _, _, flag_required in FRAMES:
        if currents[name] == 0:
            continue
        charge = readout.charge(frames[name], baseline, k)
        print(f"{name}_current_na = {currents[name] * 1e9:.6g}")
        print(f"{name}_charge_pc = {charge * 1e12:.6g}")
        if flag_required == 0:
            print(f"{name}_threshold_error_pct = {100 * (charge - currents[name] * WINDOW) / threshold:.4g}")
        rebuilt.append(charge)
        known.append(currents[name] * WINDOW)

    print(f"k_pc_per_volt = {k * 1e12:.6g}")
    print(f"injection_fc = {readout.injection_charge(baseline, k) * 1e15:.6g}")
    if wrong:
        raise spicerun.SimulationError(f"wrong gain flag on {', '.join(wrong)}")
    print(f"transfer_error_pct = {100 * readout.transfer_error(rebuilt, known, FULL_SCALE):.6g}")


if __name__ == "__main__":
    try:
        main()
    except (spicerun.SimulationError, ValueError) as error:
        print(f"frame bench error: {error}")
        sys.exit(1)
