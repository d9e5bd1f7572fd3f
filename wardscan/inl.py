import numpy as np


def inl_pct(charge, difference):
    """Worst deviation from the least-squares line of the held difference against charge, as a share of the
    region's own span of the held difference, in percent."""
    charge = np.asarray(charge, dtype=float)
    difference = np.asarray(difference, dtype=float)
    if charge.ndim != 1 or charge.shape != difference.shape:
        raise ValueError("charge and difference must be equal one-dimensional sequences")
    if len(charge) < 3:
        raise ValueError("an INL fit needs at least three points")
    if not (np.all(np.isfinite(charge)) and np.all(np.isfinite(difference))):
        raise ValueError("charge and difference must be finite")
    if np.ptp(charge) <= 0:
        raise ValueError("the charges do not span a range")
    span = np.ptp(difference)
    if span <= 0:
        raise ValueError("the held difference does not move over the region")

    slope, offset = np.polyfit(charge, difference, 1)
    return 100 * np.max(np.abs(difference - (slope * charge + offset))) / span


def regions(charge, difference, flags):
    """The high-gain and low-gain points apart, each sorted by charge, and checked against the flags."""
    charge, difference, flags = (np.asarray(values) for values in (charge, difference, flags))
    if not np.all(np.isin(flags, (0, 1))):
        raise ValueError("gain flags must be 0 or 1")
    order = np.argsort(charge)
    charge, difference, flags = charge[order], difference[order], flags[order]
    high, low = flags == 0, flags == 1
    if high.any() and low.any() and charge[high].max() >= charge[low].min():
        raise ValueError("a high-gain point lies above a low-gain one")
    return (charge[high], difference[high]), (charge[low], difference[low])
