import dataclasses
import math

UNITS = 31
RATIO = UNITS + 1


@dataclasses.dataclass(frozen=True)
class Frame:
    col_r: float
    col_s: float
    gain_flag: int

    def __post_init__(self):
        for name in ("col_r", "col_s"):
            value = getattr(self, name)
            if not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ValueError(f"{name} must be a finite voltage, not {value!r}")
        if self.gain_flag not in (0, 1):
            raise ValueError(f"gain_flag must be 0 or 1, not {self.gain_flag!r}")

    @property
    def difference(self):
        return self.col_r - self.col_s


@dataclasses.dataclass(frozen=True)
class Baseline:
    col_r_dark: float
    difference_dark: float
    col_r_dark_low: float
    difference_dark_low: float

    @classmethod
    def from_frames(cls, dark, dark_low):
        if not dark or not dark_low:
            raise ValueError("a baseline needs at least one dark frame in each gain")
        if any(frame.gain_flag for frame in dark):
            raise ValueError("a high-gain dark frame switched to low gain")
        if not all(frame.gain_flag for frame in dark_low):
            raise ValueError("a forced low-gain dark frame reads high gain")
        return cls(
            col_r_dark=mean(frame.col_r for frame in dark),
            difference_dark=mean(frame.difference for frame in dark),
            col_r_dark_low=mean(frame.col_r for frame in dark_low),
            difference_dark_low=mean(frame.difference for frame in dark_low),
        )


def mean(values):
    values = list(values)
    return sum(values) / len(values)


def injection_charge(baseline, k, ratio=RATIO):
    return ratio * k * (baseline.col_r_dark_low - baseline.col_r_dark)


def charge(frame, baseline, k, ratio=RATIO):
    if frame.gain_flag == 0:
        return k * (frame.difference - baseline.difference_dark)

    # the low-gain dark difference holds the dark charge once, as a lit low-gain frame does
    window = ratio * (frame.difference - baseline.difference_dark_low)
    before_sample = (ratio - 1) * (baseline.col_r_dark - frame.col_r)
    return k * (window + before_sample) + injection_charge(baseline, k, ratio)


def calibrate_ratio(high, forced_low, baseline):
    """The pixel's low-to-high gain ratio from two frames of one current, the second forced into low gain."""
    if high.gain_flag != 0:
        raise ValueError("the ratio is calibrated against a high-gain frame")
    if forced_low.gain_flag != 1:
        raise ValueError("the calibration frame forced into low gain reads high gain")
    high_step = high.difference - baseline.difference_dark
    low_step = forced_low.difference - baseline.difference_dark_low
    if abs(low_step) < 1e-6:
        raise ValueError("the forced low-gain frame carries no signal above its dark frame")
    ratio = high_step / low_step
    if not UNITS / 2 < ratio < 2 * RATIO:
        raise ValueError(f"a calibrated ratio of {ratio:.4g} is no gain switch of {RATIO} units")
    return ratio


def fit_gain(frame, baseline, known_charge):
    if frame.gain_flag != 0:
        raise ValueError("the gain is fitted on a high-gain frame")
    step = frame.difference - baseline.difference_dark
    if abs(step) < 1e-6:
        raise ValueError("the fitting frame carries no signal above the dark frame")
    return known_charge / step


def transfer_error(rebuilt, known, full_scale):
    if len(rebuilt) != len(known) or not rebuilt:
        raise ValueError("rebuilt and known charges must be equal, non-empty lists")
    if full_scale <= 0:
        raise ValueError("full scale must be positive")
    return max(abs(got - want) for got, want in zip(rebuilt, known)) / full_scale
