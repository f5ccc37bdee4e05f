import math

import numpy as np
import pytest

from kaoret.errors import KaoretError
from kaoret.snm import hold_snm

VDD = 1.8


def sweep(*corners):
    """Input sweep of 10 mV steps with the corners of a piecewise-linear VTC added."""
    return np.unique(np.round(np.concatenate((np.linspace(0.0, VDD, 181), corners)), 12))


def inverter(vin, low_in, high_in, low_out=0.0):
    """Output VDD below low_in, low_out above high_in, straight between."""
    return np.interp(vin, [0.0, low_in, high_in, VDD], [VDD, VDD, low_out, low_out])


def step(vin, switch, low_out=0.0):
    """Ideal step, 2 nV wide so that vin stays strictly ascending."""
    return inverter(vin, switch - 1e-9, switch + 1e-9, low_out)


def step_sweep(*switches):
    return sweep(*[switch + offset for switch in switches for offset in (-1e-9, 1e-9)])


def test_ideal_steps_give_half_supply():
    print("square: ideal steps at VDD/2 give VDD/2 per lobe")
    vin = step_sweep(0.9)
    snm, lobe_low, lobe_high = hold_snm(vin, step(vin, 0.9), step(vin, 0.9))
    assert lobe_low == pytest.approx(0.9, abs=1e-6)
    assert lobe_high == pytest.approx(0.9, abs=1e-6)
    assert snm == pytest.approx(0.9, abs=1e-6)


@pytest.mark.parametrize("gain, expected", [(2.0, 0.45), (3.0, 0.6), (10.0, 0.81)])
def test_finite_gain_matches_hand_calculation(gain, expected):
    # Symmetric inverters with gain g from 0.9 - 0.9/g to 0.9 + 0.9/g. The square's
    # corners are mirror images across x + y = VDD, and the largest one has its
    # lower-left corner on B's knee (0, 0.9 + 0.9/g) and its upper-right corner on
    # A's knee (0.9 - 0.9/g, 1.8), so its side is 0.9 (1 - 1/g). At g = 3 that is
    # the square from (0, 1.2) to (0.6, 1.8).
    print(f"square: gain {gain} gives {expected} V")
    vin = sweep(0.9 - 0.9 / gain, 0.9 + 0.9 / gain)
    vout = inverter(vin, 0.9 - 0.9 / gain, 0.9 + 0.9 / gain)
    snm, lobe_low, lobe_high = hold_snm(vin, vout, vout)
    assert lobe_low == pytest.approx(expected, abs=1e-9)
    assert lobe_high == pytest.approx(expected, abs=1e-9)
    assert snm == pytest.approx(expected, abs=1e-9)


def test_asymmetric_steps_in_both_orders():
    # A switches at 0.4 VDD and B at 0.6 VDD. The upper-left lobe is the box
    # x 0..0.72, y 1.08..1.8 (side 0.72 V), the lower-right one x 0.72..1.8,
    # y 0..1.08 (side 1.08 V). Swapping the halves swaps the lobes.
    print("square: steps at 0.4 and 0.6 VDD give lobes of 0.72 and 1.08 V")
    vin = step_sweep(0.72, 1.08)
    half_a = step(vin, 0.72)
    half_b = step(vin, 1.08)
    snm, lobe_low, lobe_high = hold_snm(vin, half_a, half_b)
    assert lobe_low == pytest.approx(0.72, abs=1e-6)
    assert lobe_high == pytest.approx(1.08, abs=1e-6)
    assert snm == pytest.approx(0.72, abs=1e-6)

    snm, lobe_low, lobe_high = hold_snm(vin, half_b, half_a)
    assert lobe_low == pytest.approx(1.08, abs=1e-6)
    assert lobe_high == pytest.approx(0.72, abs=1e-6)
    assert snm == pytest.approx(0.72, abs=1e-6)


def test_asymmetric_finite_gain_in_both_orders():
    # A has gain 3 about 0.9 V (knees 0.6 and 1.2), B gain 3 about 1.5 V (knees 1.2
    # and 1.8). Upper left: B runs from (0, 1.8) to (1.8, 1.2), so a square from
    # (p, 1.8 - p/3) reaching A's top has side p/3 with p + p/3 <= 0.6, at most
    # 0.15 V. Lower right: the square from (1.05, 0.45) on A's slope to B's knee
    # (1.8, 1.2) has side 0.75 V.
    print("square: skewed finite gain gives lobes of 0.15 and 0.75 V")
    vin = sweep()
    half_a = inverter(vin, 0.6, 1.2)
    half_b = inverter(vin, 1.2, 1.8)
    snm, lobe_low, lobe_high = hold_snm(vin, half_a, half_b)
    assert (snm, lobe_low, lobe_high) == pytest.approx((0.15, 0.15, 0.75), abs=1e-9)
    snm, lobe_low, lobe_high = hold_snm(vin, half_b, half_a)
    assert (snm, lobe_low, lobe_high) == pytest.approx((0.15, 0.75, 0.15), abs=1e-9)


def test_low_rail_above_ground():
    # Outputs fall to 0.6 V, as on a raised virtual ground, with gain 3 between
    # 0.6 and 1.0 V in. Upper left: a square from (0.6, 1.8 - 4s) on B's flat side
    # to A's slope has side s <= 0.2 V because B's knee is at y = 1.0. The halves
    # are identical, so the lower-right lobe is the same.
    print("square: low output at 0.6 V gives 0.2 V")
    vin = sweep()
    vout = inverter(vin, 0.6, 1.0, low_out=0.6)
    snm, lobe_low, lobe_high = hold_snm(vin, vout, vout)
    assert (snm, lobe_low, lobe_high) == pytest.approx((0.2, 0.2, 0.2), abs=1e-9)


def test_sampled_curves_come_close():
    print("square: smooth curves on a coarse sweep")
    vin = np.linspace(0.0, VDD, 37)
    vout = VDD / 2 * (1 - np.tanh(8 * (vin - VDD / 2)))
    fine = np.linspace(0.0, VDD, 3601)
    snm, _, _ = hold_snm(vin, vout, vout)
    snm_fine, _, _ = hold_snm(fine, VDD / 2 * (1 - np.tanh(8 * (fine - VDD / 2))),
                              VDD / 2 * (1 - np.tanh(8 * (fine - VDD / 2))))
    assert abs(snm - snm_fine) < 0.01
    assert 0.5 < snm_fine < 0.9


def test_unity_gain_leaves_no_lobe():
    print("square: gain of one gives 0")
    vin = sweep()
    assert hold_snm(vin, VDD - vin, VDD - vin) == (0.0, 0.0, 0.0)


def test_monostable_cell_gives_zero_in_both_orders():
    print("square: B cannot pull below 0.9 V, the low lobe collapses")
    vin = sweep()
    half_a = inverter(vin, 0.6, 1.2)
    half_b = inverter(vin, 0.6, 0.9, low_out=0.9)
    snm, lobe_low, lobe_high = hold_snm(vin, half_a, half_b)
    assert snm == 0.0 and lobe_low == 0.0 and lobe_high > 0.3
    snm, lobe_low, lobe_high = hold_snm(vin, half_b, half_a)
    assert snm == 0.0 and lobe_high == 0.0 and lobe_low > 0.3


def test_narrow_sweep_fails():
    print("square: sweep that cuts both lobes")
    vin = np.linspace(0.5, 1.3, 81)
    vout = np.clip(0.9 - 3 * (vin - 0.9), 0.0, VDD)
    with pytest.raises(KaoretError, match="open"):
        hold_snm(vin, vout, vout)


def test_curves_crossing_four_times_fail():
    print("square: wavy curves with extra crossings")
    vin = sweep()
    vout = VDD - vin + 0.1 * np.sin(3 * np.pi * vin / VDD)
    with pytest.raises(KaoretError, match="lobe"):
        hold_snm(vin, vout, VDD - vin)


def test_mismatched_lengths_fail():
    print("square: lengths differ")
    vin = sweep()
    vout = inverter(vin, 0.6, 1.2)
    with pytest.raises(KaoretError, match="lengths"):
        hold_snm(vin, vout[:-1], vout)
    with pytest.raises(KaoretError, match="lengths"):
        hold_snm(vin[:-1], vout, vout)


def test_short_sweep_fails():
    print("square: 10 points")
    vin = np.linspace(0.0, VDD, 10)
    with pytest.raises(KaoretError, match="points"):
        hold_snm(vin, VDD - 2 * vin, VDD - 2 * vin)


def test_descending_or_repeated_input_fails():
    print("square: vin not ascending")
    vin = sweep()
    vout = inverter(vin, 0.6, 1.2)
    with pytest.raises(KaoretError, match="ascending"):
        hold_snm(vin[::-1], vout[::-1], vout[::-1])
    repeated = vin.copy()
    repeated[50] = repeated[49]
    with pytest.raises(KaoretError, match="ascending"):
        hold_snm(repeated, vout, vout)


def test_non_finite_input_fails():
    print("square: NaN and inf")
    vin = sweep()
    vout = inverter(vin, 0.6, 1.2)
    bad = vout.copy()
    bad[40] = math.nan
    with pytest.raises(KaoretError, match="finite"):
        hold_snm(vin, bad, vout)
    bad[40] = math.inf
    with pytest.raises(KaoretError, match="finite"):
        hold_snm(vin, vout, bad)


def test_text_or_nested_input_fails():
    print("square: text and 2-D input")
    vin = sweep()
    vout = inverter(vin, 0.6, 1.2)
    with pytest.raises(KaoretError):
        hold_snm(vin, ["high"] * len(vin), vout)
    with pytest.raises(KaoretError):
        hold_snm(vin, np.stack((vout, vout)), vout)


def test_rising_curve_fails():
    print("square: a buffer in place of an inverter")
    vin = sweep()
    vout = inverter(vin, 0.6, 1.2)
    with pytest.raises(KaoretError, match="inverter"):
        hold_snm(vin, VDD - vout, vout)
