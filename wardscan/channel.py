import os
import pathlib
import re

from wardscan import spicerun

ROOT = pathlib.Path(__file__).resolve().parents[1]
LEVELS = ("ota_core.spice", "integrator.spice", "comparator.spice", "wardscan.spice")
CYCLE = 125e-9
GRID_TOLERANCE_NS = 5.0

# feedback capacitor times the 1.0 V threshold, from the kit's cap_cmim at each cap corner
THRESHOLD_CHARGE = {"typ": 0.8535e-12, "wcs": 0.9384e-12, "bcs": 0.7685e-12}


def threshold_charge():
    cap = os.environ.get("SIGNOFF_CAP", "")
    if cap not in THRESHOLD_CHARGE:
        raise spicerun.SimulationError(f"no threshold charge for the cap corner {cap!r}")
    return THRESHOLD_CHARGE[cap]


def channel_deck(template, header, netlist, folder, parameters):
    """A bench deck of the whole channel with the corner's header, the cells and the levels above them."""
    folder.mkdir(parents=True, exist_ok=True)

    # ngspice lowers the case of a sim_args path, so the compiled sequencer is linked beside the deck
    link = folder / "sequencer"
    if link.is_symlink() or link.exists():
        link.unlink()
    link.symlink_to(ROOT / "build" / "wardscan_seq")

    title, body = template.split("\n", 1)
    for name, value in parameters.items():
        body, count = re.subn(rf"(?m)^(\.param .*\b{name}=)\S+", rf"\g<1>{value}", body)
        if count != 1:
            raise ValueError(f"the deck has no single .param line for {name}")
    levels = [(ROOT / "spice" / name).read_text() for name in LEVELS]
    deck = "\n".join([title, f'.include "{header}"', f'.include "{netlist}"', *levels, body])
    return deck.replace("$ROOT/build/wardscan_seq", "./sequencer")


# trtol under XSPICE and largest step, first attempt first
SETTINGS = (("3", "125n"), ("1", "125n"), ("1", "23n"), ("1", "37n"))
TRANSIENT = re.compile(r"(?m)^set xtrtol=(\d+)\ntran 5n (\d+)u 0 (\d+n) uic$")


def transient_lines(deck):
    found = TRANSIENT.findall(deck)
    first = "set xtrtol={}\ntran 5n STOPu 0 {} uic".format(*SETTINGS[0])
    if len(found) != 1 or found[0][::2] != SETTINGS[0]:
        raise ValueError(f"the deck needs exactly one '{first}' pair of lines")
    return TRANSIENT.search(deck)[0], float(found[0][1])


def run_length_us(deck):
    return transient_lines(deck)[1]


def other_settings(deck):
    """Later attempts for a run that stops on "timestep too small": the same run at a tighter trtol or step."""
    # Stalls came at start-up near 0.19 us at the fast corner under trtol 2 or 3, and in the few nanoseconds
    # after a strobe or clock edge. Trtol 1 cleared the first, and a 23 ns or 37 ns step the others.
    lines, stop = transient_lines(deck)
    return [(lines, f"set xtrtol={trtol}\ntran 5n {stop:.0f}u 0 {step} uic") for trtol, step in SETTINGS[1:]]


def check_sequence(found, name, window):
    """Sample spacing, the order of clamp, sample and reset, and the control edges of one frame."""
    # a co-simulation that lost a control edge after a rejected analog step would show here
    names = ["window_us", "clamp_lead_ns", "release_margin_ns", "control_edges", "grid_error_ns"]
    spacing, lead, margin, edges, grid_error = spicerun.require(found, names, name)
    if abs(spacing - window * 1e6) > 0.005:
        raise spicerun.SimulationError(f"{name}: samples {spacing:.4f} us apart, not {window * 1e6:.0f} us")
    if lead < 100 or margin < 100:
        raise spicerun.SimulationError(f"{name}: clamp leads track by {lead:.0f} ns and reset follows by {margin:.0f} ns")
    if grid_error > GRID_TOLERANCE_NS or edges < 1:
        raise spicerun.SimulationError(f"{name}: {edges:.0f} control edges, one {grid_error:.1f} ns off the clock grid")
    return edges, grid_error
