import concurrent.futures
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from wardscan import blocks, channel, model, spicerun

ROOT = pathlib.Path(__file__).resolve().parents[1]
CYCLE = channel.CYCLE
WINDOW = 752 * CYCLE

# fast-mode currents, four under the threshold at every cap corner (0.77 to 0.94 pC over 94 us) and four
# above, of which None crosses the threshold this many cycles after reset opens, between the strobes at 704
# and 736, so that it trips on the last strobe
CURRENTS = [0.5e-9, 2.5e-9, 5e-9, 7e-9, None, 25e-9, 50e-9, 81e-9]
LATE_CROSSING = 720
LAST_STROBE = 768
SIGNAL_SAMPLE = 784


def frame_name(current):
    return f"fast_{current * 1e9:.4g}na".replace(".", "p")


def currents():
    late = channel.threshold_charge() / (LATE_CROSSING * CYCLE)
    return [late if current is None else current for current in CURRENTS]


def run_frames(header, netlist, out, workers, currents):
    template = (ROOT / "benches" / "agreement.spice").read_text()
    decks = {}
    for current in currents:
        name = frame_name(current)
        folder = out / name
        decks[name] = (channel.channel_deck(template, header, netlist, folder, {"iphoto": f"{current:.6g}"}), folder)
    return spicerun.run_decks(decks, workers, channel.other_settings(template))


def main():
    header, netlist, out = spicerun.signoff_paths()
    workers = int(os.environ.get("AGREEMENT_WORKERS", str(len(CURRENTS))))
    block_workers = int(os.environ.get("MODEL_WORKERS", "3"))
    frame_currents = currents()
    late = frame_currents[CURRENTS.index(None)]

    # block runs for the model beside the transistor frames
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        frames_job = pool.submit(run_frames, header, netlist, out / "frames", workers, frame_currents)
        parameters_job = pool.submit(blocks.measure, header, netlist, out / "blocks", block_workers)
        results = frames_job.result()
        parameters = parameters_job.result()

    predicted = model.Channel(parameters)
    full_scale = predicted.full_scale_v()
    if not full_scale > 0:
        raise spicerun.SimulationError(f"the model's full scale is {full_scale!r} V")
    print(f"full_scale_v = {full_scale:.6g}")

    errors = []
    for current in frame_currents:
        name = frame_name(current)
        found = results[name]
        col_r, col_s, flag = spicerun.require(found, ["held_r", "held_s", "held_flag"], name)
        channel.check_sequence(found, name, WINDOW)
        expected = predicted.held(current, "fast")
        if round(flag) != expected.gain_flag:
            raise spicerun.SimulationError(f"{name}: gain flag {round(flag)} on transistors, {expected.gain_flag} in the model")
        if current == late:
            trip, = spicerun.require(found, ["trip_cycle"], name)
            print(f"late_current_na = {late * 1e9:.6g}")
            print(f"late_trip_cycle = {trip:.5g}")
            if round(flag) != 1 or not LAST_STROBE < trip < SIGNAL_SAMPLE:
                raise spicerun.SimulationError(f"{name}: the late frame joined at cycle {trip:.1f} with flag {round(flag)}, not after the last strobe")
        difference = (col_r - col_s) - (expected.col_r - expected.col_s)
        errors.append(abs(difference) / full_scale)
        print(f"{name}_gain_flag = {round(flag)}")
        print(f"{name}_held_difference_v = {col_r - col_s:.6g}")
        print(f"{name}_model_difference_v = {expected.col_r - expected.col_s:.6g}")
        print(f"{name}_col_r_error_mv = {1e3 * (col_r - expected.col_r):.4g}")
        print(f"{name}_col_s_error_mv = {1e3 * (col_s - expected.col_s):.4g}")
        print(f"{name}_error_pct = {100 * errors[-1]:.4g}")
        print(f"{name}_attempts = {found['attempts']:.0f}")

    print(f"error_pct = {100 * max(errors):.4g}")


if __name__ == "__main__":
    try:
        main()
    except (spicerun.SimulationError, ValueError) as error:
        print(f"agreement bench error: {error}")
        sys.exit(1)
