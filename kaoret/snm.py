"""Hold SNM from an open-loop butterfly."""

import itertools
import math

import numpy as np

from kaoret.errors import KaoretError

MIN_POINTS = 20

# Squares and rises below this fraction of the input span count as zero
TOUCH = 1e-3


def _curve(values, what):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise KaoretError(f"{what} is not a list of numbers") from None
    if array.ndim != 1:
        raise KaoretError(f"{what} is not one-dimensional")
    if not np.all(np.isfinite(array)):
        raise KaoretError(f"{what} holds a value that is not finite")
    return array


def _runs(signs):
    """Return (sign, first, last) for each run of equal nonzero signs."""
    runs = []
    for index, sign in enumerate(signs):
        if sign == 0:
            continue
        if runs and runs[-1][0] == sign and runs[-1][2] == index - 1:
            runs[-1][2] = index
        else:
            runs.append([sign, index, index])
    return runs


def hold_snm(vin, vout_a, vout_b):
    """Return (snm, lobe_low, lobe_high) in volts from the two halfcell VTCs.

    vout_a and vout_b are the outputs of halves A and B for the same ascending vin.
    In the butterfly, half A is drawn as (vin, vout_a) and half B mirrored as
    (vout_b, vin). lobe_low is the lobe of the state with half A's input low (upper
    left), lobe_high the state with it high (lower right), and snm the smaller.
    A lobe that has collapsed, as in a monostable cell, gives 0.0, and so does snm.
    """
    vin = _curve(vin, "vin")
    vout_a = _curve(vout_a, "vout_a")
    vout_b = _curve(vout_b, "vout_b")

    # Check the sweep
    if not len(vin) == len(vout_a) == len(vout_b):
        raise KaoretError(f"lengths differ: vin {len(vin)}, vout_a {len(vout_a)}, vout_b {len(vout_b)}")
    if len(vin) < MIN_POINTS:
        raise KaoretError(f"{len(vin)} points, at least {MIN_POINTS} are needed")
    if not np.all(np.diff(vin) > 0):
        raise KaoretError("vin is not strictly ascending")
    touch = TOUCH * (vin[-1] - vin[0])
    for name, vout in (("vout_a", vout_a), ("vout_b", vout_b)):
        rise = np.max(np.diff(vout))
        if rise > touch or vout[0] - vout[-1] <= touch:
            raise KaoretError(f"{name} does not fall steadily with its input, so it is not an inverter")

    # Rotate both curves by 45 degrees
    root2 = math.sqrt(2.0)
    w_a = (vin - vout_a) / root2
    t_a = (vin + vout_a) / root2
    w_b = (vout_b - vin)[::-1] / root2
    t_b = (vout_b + vin)[::-1] / root2
    if not (np.all(np.diff(w_a) > 0) and np.all(np.diff(w_b) > 0)):
        raise KaoretError("a curve folds back in the rotated frame, its gain exceeds +1 somewhere")

    # Separation along every 45-degree line
    low = max(w_a[0], w_b[0])
    high = min(w_a[-1], w_b[-1])
    if not high > low:
        raise KaoretError("the two curves do not overlap")
    w = np.concatenate(([low, high], w_a, w_b))
    w = np.unique(w[(w >= low) & (w <= high)])
    separation = np.interp(w, w_a, t_a) - np.interp(w, w_b, t_b)

    # The largest square in a lobe has its diagonal on a 45-degree line, so its side
    # is that line's separation divided by sqrt(2).
    side = separation / root2
    signs = np.where(side > touch, 1, np.where(side < -touch, -1, 0))
    runs = _runs(signs)
    # Runs of one sign that only touch zero between them form one region
    pattern = [sign for sign, _ in itertools.groupby(run[0] for run in runs)]
    if pattern not in ([], [1], [-1], [1, -1]):
        raise KaoretError("the regions between the curves are not an upper-left and a lower-right lobe")

    # Refuse a lobe cut by the end of the sweep. Only a monostable cell leaves its one
    # region open, on the side of the state that cannot be held.
    open_low = signs[0] != 0 and pattern != [-1]
    open_high = signs[-1] != 0 and pattern != [1]
    if open_low or open_high:
        edge = side[0] if open_low else side[-1]
        raise KaoretError(
            f"the curves part at the end of the sweep (square of {abs(edge) * 1e3:.1f} mV there), "
            "so a lobe is open; sweep the inputs over the full rails"
        )

    # Collect both lobes
    lobe_low = lobe_high = 0.0
    for sign, first, last in runs:
        size = float(np.max(np.abs(side[first:last + 1])))
        if sign > 0:
            lobe_low = max(lobe_low, size)
        else:
            lobe_high = max(lobe_high, size)
    return min(lobe_low, lobe_high), lobe_low, lobe_high
