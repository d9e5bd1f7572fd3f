import dataclasses
import math

import numpy as np

from wardscan import noise

ELECTRON = 1.602176634e-19
CYCLE = 125e-9
FULL_SCALE = 32.4e-12
BENCH_PHOTODIODE = 6.4e-12
DARK_CURRENT = 150e-15
REFERENCE = 0.8
# the noise curve starts at the smallest photodiode that the loop bench covers (its small_photodiode)
SMALLEST_PHOTODIODE = 1e-12
LARGEST_PHOTODIODE = 12e-12
# strobe to joined units: two synchroniser stages and the gain register
JOIN_LATENCY = 3 * CYCLE


@dataclasses.dataclass(frozen=True)
class Timing:
    """Frame events in cycles after reset opens, as the sequencer places them."""
    opening: int
    reset_track: int
    reset_sample: int
    signal_track: int
    signal_sample: int
    last_strobe: int

    @property
    def window(self):
        return (self.signal_sample - self.reset_sample) * CYCLE

    def strobes(self):
        # every 8 cycles from 16 to 128 after reset opens, then 8 to each doubling, and one at the end
        found = []
        for elapsed in range(16, self.last_strobe + 1):
            spacing = 8
            for position in range(7, 12):
                if elapsed >> position & 1:
                    spacing = 1 << (position - 3)
            if elapsed % spacing == 0 or elapsed == self.last_strobe:
                found.append(elapsed)
        return np.array(found) * CYCLE


TIMING = {
    "standard": Timing(opening=64, reset_track=56 - 64, reset_sample=77 - 64, signal_track=3182 - 64,
                       signal_sample=3197 - 64, last_strobe=3104),
    "fast": Timing(opening=32, reset_track=30 - 32, reset_sample=45 - 32, signal_track=782 - 32,
                   signal_sample=797 - 32, last_strobe=736),
}
SPEEDS = ("standard", "fast")


@dataclasses.dataclass(frozen=True)
class Parameters:
    # island and integrator noise, standard mode
    input_capacitance: float
    noise_gain_frequency: tuple
    noise_gain_real: tuple
    noise_gain_imag: tuple
    noise_gain_photodiode: float
    noise_white: float
    noise_flicker: float
    noise_exponent: float

    # sample-and-hold, and the integrator's own lag behind a ramp in each speed
    lag: float
    loop_lag: tuple
    track_noise: float
    read_noise: float
    hold_reset_levels: tuple
    hold_column_r: tuple
    hold_signal_levels: tuple
    hold_column_s: tuple

    # comparator
    trip_level: float
    threshold: float

    # ota gain against out level, and summing-node leakage in each gain state
    gain_levels: tuple
    gain_standard: tuple
    gain_fast_levels: tuple
    gain_fast: tuple
    leak_high_levels: tuple
    leak_high: tuple
    leak_low_levels: tuple
    leak_low: tuple

    # switch runs, each a pair (standard, fast)
    test_current: float
    dark_reset_level: tuple
    feedback: tuple
    ratio: tuple
    reset_out: tuple
    reset_island: tuple
    out_high: tuple
    island_high: tuple
    out_low: tuple
    island_low: tuple
    reset_charge: tuple
    join_charge: tuple

    @classmethod
    def from_values(cls, values):
        fields = {field.name: field.type for field in dataclasses.fields(cls)}
        missing = sorted(set(fields) - set(values))
        unknown = sorted(set(values) - set(fields))
        if missing or unknown:
            raise ValueError(f"parameters missing: {missing}, unknown: {unknown}")
        checked = {}
        for name, kind in fields.items():
            value = values[name]
            if kind == "tuple" or kind is tuple:
                try:
                    value = tuple(float(item) for item in value)
                except (TypeError, ValueError):
                    raise ValueError(f"{name} must be a sequence of numbers, not {value!r}") from None
                if len(value) < 2:
                    raise ValueError(f"{name} holds fewer than two values")
            else:
                try:
                    value = float(value)
                except (TypeError, ValueError):
                    raise ValueError(f"{name} must be a number, not {value!r}") from None
            if not all(map(math.isfinite, value if isinstance(value, tuple) else (value,))):
                raise ValueError(f"{name} is not finite: {value!r}")
            checked[name] = value
        for name in ("loop_lag", "dark_reset_level", "feedback", "ratio", "reset_out", "reset_island", "out_high",
                     "island_high", "out_low", "island_low", "reset_charge", "join_charge"):
            if len(checked[name]) != len(SPEEDS):
                raise ValueError(f"{name} needs one value for each speed")
        for levels, values_name in (("gain_levels", "gain_standard"), ("gain_fast_levels", "gain_fast"),
                                    ("leak_high_levels", "leak_high"), ("leak_low_levels", "leak_low"),
                                    ("hold_reset_levels", "hold_column_r"), ("hold_signal_levels", "hold_column_s")):
            if len(checked[levels]) != len(checked[values_name]):
                raise ValueError(f"{levels} and {values_name} differ in length")
        for name in ("feedback", "ratio", "gain_standard", "gain_fast"):
            if min(checked[name]) <= 0:
                raise ValueError(f"{name} must be positive")
        if len({len(checked[name]) for name in ("noise_gain_frequency", "noise_gain_real", "noise_gain_imag")}) != 1:
            raise ValueError("the noise gain's frequencies and parts differ in length")
        for name in ("input_capacitance", "lag", "track_noise", "read_noise", "test_current",
                     "noise_white", "noise_flicker"):
            if checked[name] <= 0:
                raise ValueError(f"{name} must be positive")
        return cls(**checked)


@dataclasses.dataclass(frozen=True)
class Held:
    col_r: float
    col_s: float
    gain_flag: int

    @property
    def difference(self):
        return self.col_r - self.col_s


class Island:
    """The island's drop below its reset level as out moves, from the ota gain against out level."""

    def __init__(self, levels, gains, start):
        levels, gains = np.asarray(levels), np.asarray(gains)
        order = np.argsort(levels)
        self.levels, self.inverse = levels[order], 1 / gains[order]
        fine = np.linspace(self.levels[0], self.levels[-1], 2001)
        drop = np.concatenate(([0], np.cumsum(np.diff(fine) * (self.inverse_at(fine[1:]) + self.inverse_at(fine[:-1])) / 2)))
        self.fine, self.drop_fine = fine, drop - np.interp(start, fine, drop)

    def inverse_at(self, level):
        return np.interp(level, self.levels, self.inverse)

    def drop(self, level):
        # beyond the swept range the end gain carries on
        level = np.asarray(level, dtype=float)
        inside = np.interp(level, self.fine, self.drop_fine)
        below = np.minimum(level - self.fine[0], 0) * self.inverse[0]
        above = np.maximum(level - self.fine[-1], 0) * self.inverse[-1]
        return inside + below + above


class Mode:
    """One speed mode's integrator, from the parameters of its own switch run."""

    def __init__(self, parameters, speed, photodiode):
        p, index = parameters, SPEEDS.index(speed)
        self.timing = TIMING[speed]
        self.feedback = p.feedback[index]
        self.ratio = p.ratio[index]
        self.island_capacitance = p.input_capacitance + photodiode
        levels, gains = (p.gain_levels, p.gain_standard) if speed == "standard" else (p.gain_fast_levels, p.gain_fast)
        self.island = Island(levels, gains, p.reset_island[index])
        self.reset_resistance = (p.reset_out[index] - p.reset_island[index]) / p.test_current
        self.dark_island = p.dark_reset_level[index]
        self.test_island = p.reset_island[index]
        self.test_current = p.test_current
        self.reset_charge = p.reset_charge[index]
        self.join_charge = p.join_charge[index]

        # the island's steps beyond the ota gain as reset opens and as the units join, from the switch run
        self.step_high = p.reset_island[index] - self.island.drop(p.out_high[index]) - p.island_high[index]
        self.step_low = p.reset_island[index] - self.island.drop(p.out_low[index]) - p.island_low[index]

    def reset_state(self, current):
        island = self.dark_island + (self.test_island - self.dark_island) * current / self.test_current
        return island + current * self.reset_resistance, island

    def out(self, charge, low, current):
        """Out for the charge drawn since reset opened, by the island's charge balance."""
        out0, island0 = self.reset_state(current)
        gain = np.where(low, self.ratio * self.feedback, self.feedback)
        step = np.where(low, self.step_low, self.step_high)
        start = self.feedback * (out0 - island0) - self.island_capacitance * island0
        right = start + charge + np.where(low, self.join_charge, 0.0) + (gain + self.island_capacitance) * (island0 - step)
        level = right / gain
        for _ in range(6):
            error = gain * level + (gain + self.island_capacitance) * self.island.drop(level) - right
            slope = gain + (gain + self.island_capacitance) * self.island.inverse_at(level)
            level = level - error / slope
        return level


class Channel:
    def __init__(self, parameters, photodiode=BENCH_PHOTODIODE):
        self.parameters = parameters
        self.photodiode = photodiode
        self.modes = {speed: Mode(parameters, speed, photodiode) for speed in SPEEDS}
        p = parameters
        self.reset_column = np.polynomial.Polynomial.fit(p.hold_reset_levels, p.hold_column_r, 2)
        self.signal_column = np.polynomial.Polynomial.fit(p.hold_signal_levels, p.hold_column_s, 3)
        self.leak_high = (np.array(p.leak_high_levels), np.array(p.leak_high))
        self.leak_low = (np.array(p.leak_low_levels), np.array(p.leak_low))

    def hold_residual_v(self):
        p = self.parameters
        return max(np.max(np.abs(self.reset_column(np.array(p.hold_reset_levels)) - p.hold_column_r)),
                   np.max(np.abs(self.signal_column(np.array(p.hold_signal_levels)) - p.hold_column_s)))

    def hold_gain(self):
        """Column volts per out volt across the signal sample's range, the magnitude of a falling slope."""
        levels = np.array(self.parameters.hold_signal_levels)
        return -(self.signal_column(levels.max()) - self.signal_column(levels.min())) / (levels.max() - levels.min())

    def trajectory(self, current, speed):
        """Times after reset opens and out at each, with the gain state, for one frame."""
        mode = self.modes[speed]
        timing = mode.timing
        total = current + DARK_CURRENT
        track_r = np.linspace(timing.reset_track * CYCLE, timing.reset_sample * CYCLE, 121)
        track_s = np.linspace(timing.signal_track * CYCLE, timing.signal_sample * CYCLE, 121)
        strobes = timing.strobes()

        # strobes in turn; the comparator judges out at each start
        low_from = math.inf
        for time in strobes:
            level = mode.out(mode.reset_charge + total * time, False, current)
            if level > self.parameters.trip_level:
                low_from = time + JOIN_LATENCY
                break

        times = np.union1d(np.union1d(track_r, track_s), np.concatenate((strobes, np.linspace(0, track_s[-1], 200))))
        if math.isfinite(low_from):
            times = np.union1d(times, [low_from])
        low = times >= low_from

        # leakage charge along the ideal ramp, since it is a few attoculombs
        ideal = np.where(low, total * times / (mode.ratio * mode.feedback), total * times / mode.feedback) + REFERENCE
        leak = np.where(low, np.interp(ideal, *self.leak_low), np.interp(ideal, *self.leak_high))
        leak = np.where(times > 0, leak, 0.0)
        leak_charge = np.concatenate(([0], np.cumsum(np.diff(times) * (leak[1:] + leak[:-1]) / 2)))
        charge = mode.reset_charge + total * np.maximum(times, 0) + leak_charge
        out = np.where(times > 0, mode.out(charge, low, current), mode.reset_state(current)[0])
        return times, out, low

    @staticmethod
    def lagged(t, v, lag):
        """A first-order lag on a piecewise-linear wave, starting settled on its first slope."""
        slope = (v[1] - v[0]) / (t[1] - t[0])
        level = v[0] - slope * lag
        result = [level]
        for k in range(1, len(t)):
            step = t[k] - t[k - 1]
            slope = (v[k] - v[k - 1]) / step
            level = v[k] - slope * lag + (level - v[k - 1] + slope * lag) * math.exp(-step / lag)
            result.append(level)
        return np.array(result)

    def sampled(self, times, out, start, end, speed):
        """Out as the hold capacitor holds it when its clamp opens: the integrator's own lag, then R_s C_h."""
        inside = (times >= start - 1e-15) & (times <= end + 1e-15)
        t, v = times[inside], out[inside]
        v = self.lagged(t, v, self.parameters.loop_lag[SPEEDS.index(speed)])
        return self.lagged(t, v, self.parameters.lag)[-1]

    def held(self, current, speed):
        if speed not in SPEEDS:
            raise ValueError(f"speed must be one of {SPEEDS}, not {speed!r}")
        if not math.isfinite(current) or current < 0:
            raise ValueError(f"the photodiode current must be a finite, non-negative value, not {current!r}")
        timing = self.modes[speed].timing
        times, out, low = self.trajectory(current, speed)
        reset = self.sampled(times, out, timing.reset_track * CYCLE, timing.reset_sample * CYCLE, speed)
        signal = self.sampled(times, out, timing.signal_track * CYCLE, timing.signal_sample * CYCLE, speed)
        return Held(float(self.reset_column(reset)), float(self.signal_column(signal)), int(low[-1]))

    def full_scale_v(self):
        mode = self.modes["standard"]
        return self.hold_gain() * FULL_SCALE / (mode.ratio * mode.feedback)

    def noise_e(self, cpd):
        """Input-referred noise in electrons rms, high gain, standard mode; an estimate from .noise densities."""
        return math.sqrt(sum(value ** 2 for value in self.noise_terms_e(cpd).values()))

    def noise_terms_e(self, cpd):
        if not math.isfinite(cpd) or cpd < 0:
            raise ValueError(f"the photodiode capacitance must be finite and non-negative, not {cpd!r}")
        p = self.parameters
        feedback = self.modes["standard"].feedback
        window = TIMING["standard"].window
        volts_per_electron = ELECTRON / feedback

        # ota: input noise times the noise gain, then R_s C_h. The noise gain G measured with the bench
        # photodiode gives the ota's own gain, A = G / (1 - G b), and the loop is closed again at this
        # photodiode's feedback factor; the two steps together make the line below.
        frequency = np.array(p.noise_gain_frequency)
        measured = np.array(p.noise_gain_real) + 1j * np.array(p.noise_gain_imag)
        bench = feedback / (feedback + p.input_capacitance + p.noise_gain_photodiode)
        factor = feedback / (feedback + p.input_capacitance + cpd)
        gain = measured / (1 + measured * (factor - bench))
        power = p.noise_white + p.noise_flicker / frequency ** p.noise_exponent
        lag = 1 / (1 + (2 * np.pi * frequency * p.lag) ** 2)
        density = np.sqrt(power * lag) * np.abs(gain)
        variances = {
            "ota": noise.cds_variance(frequency, density, window),
            # each sample holds its own kT/C, and the two are independent
            "hold": 2 * p.track_noise,
            "read": p.read_noise / self.hold_gain() ** 2,
            "shot": (DARK_CURRENT + abs(float(np.mean(p.leak_high)))) * window / ELECTRON * volts_per_electron ** 2,
        }
        return {name: math.sqrt(value) / volts_per_electron for name, value in variances.items()}
