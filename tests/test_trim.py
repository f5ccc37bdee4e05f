import math

import pytest

from kaoret.errors import KaoretError
from kaoret.trim import TrimReject, pick_bracketed, pick_code, production_trim, settled_reading, trim_sweep

SUPPLY_MV = 1980.0

SWEEP = [
    (0, 452.0, True),
    (1, 398.0, True),
    (2, 341.0, True),
    (3, 309.0, True),
    (4, 284.0, True),
    (5, 262.0, True),
    (6, 243.0, True),
    (7, 226.0, True),
]


def full_sweep(readings, retaining):
    """Sweep of codes 0 to 7 with only the listed codes retaining."""
    return [(code, reading, code in retaining) for code, reading in enumerate(readings)]


def test_picks_nearest_code_that_retains():
    print("picker: nearest retaining code")
    sweep = full_sweep([412.0, 331.0, 288.0, 251.0, 230.0, 215.0, 204.0, 196.0], {0, 1, 3, 4, 5, 6, 7})
    assert pick_code(sweep, target_mv=300.0, supply_mv=SUPPLY_MV) == 1


def test_picks_inner_code_of_full_sweep():
    print("picker: code 3 of a full sweep, in both orders")
    assert pick_code(SWEEP, supply_mv=SUPPLY_MV) == 3
    assert pick_code(list(reversed(SWEEP)), supply_mv=SUPPLY_MV) == 3


def test_unequal_distances_in_both_orders():
    print("picker: 296 mV beats 305 mV whichever comes first")
    sweep = full_sweep([450.0, 400.0, 305.0, 301.0, 299.0, 296.0, 260.0, 240.0], {2, 5})
    assert pick_code(sweep, supply_mv=SUPPLY_MV) == 5
    assert pick_code(list(reversed(sweep)), supply_mv=SUPPLY_MV) == 5
    sweep = full_sweep([450.0, 400.0, 304.0, 301.0, 299.0, 295.0, 260.0, 240.0], {2, 5})
    assert pick_code(sweep, supply_mv=SUPPLY_MV) == 2
    assert pick_code(list(reversed(sweep)), supply_mv=SUPPLY_MV) == 2


def test_target_moves_the_pick():
    print("picker: a 340 mV target picks code 2")
    assert pick_code(SWEEP, target_mv=340.0, supply_mv=SUPPLY_MV) == 2


def test_tie_takes_lower_reading():
    print("picker: 280 and 320 mV tie, 280 mV wins in both orders")
    sweep = full_sweep([420.0, 380.0, 350.0, 320.0, 280.0, 250.0, 230.0, 210.0], {1, 3, 4, 6})
    assert pick_code(sweep, supply_mv=SUPPLY_MV) == 4
    assert pick_code(list(reversed(sweep)), supply_mv=SUPPLY_MV) == 4


def test_tie_after_float_rounding():
    print("picker: 299.9 and 300.1 mV tie despite rounding")
    sweep = full_sweep([450.0, 400.0, 350.0, 300.1, 299.9, 260.0, 240.0, 220.0], {3, 4})
    assert pick_code(sweep, supply_mv=SUPPLY_MV) == 4
    assert pick_code(list(reversed(sweep)), supply_mv=SUPPLY_MV) == 4


def test_nearest_code_that_loses_data_is_skipped():
    print("picker: nearest code loses data, next one is kept")
    sweep = [(code, reading, code != 3) for code, reading, _ in SWEEP]
    assert pick_code(sweep, supply_mv=SUPPLY_MV) == 4
    sweep = [(code, reading, code not in (3, 4)) for code, reading, _ in SWEEP]
    assert pick_code(sweep, supply_mv=SUPPLY_MV) == 5


def test_sweep_in_volts_fails():
    print("picker: a sweep read in volts")
    sweep = [(code, reading / 1000, retains) for code, reading, retains in SWEEP]
    with pytest.raises(KaoretError, match="volts"):
        pick_code(sweep, supply_mv=SUPPLY_MV)


def test_rising_readings_fail():
    print("picker: readings that rise with the code, whole sweep and one step")
    rising = [(code, SWEEP[7 - code][1], True) for code in range(8)]
    with pytest.raises(KaoretError, match="rises"):
        pick_code(rising, supply_mv=SUPPLY_MV)
    with pytest.raises(KaoretError, match="rises from 309.0 mV at code 3"):
        pick_code([(code, 315.0 if code == 4 else reading, True) for code, reading, _ in SWEEP], supply_mv=SUPPLY_MV)


def test_small_rise_within_settling_is_kept():
    print("picker: a 1 mV rise lies within the settling tolerance, code 3 kept")
    sweep = [(code, 310.0 if code == 4 else reading, True) for code, reading, _ in SWEEP]
    assert pick_code(sweep, supply_mv=SUPPLY_MV) == 3


def test_negative_reading_fails():
    print("picker: a negative reading")
    with pytest.raises(KaoretError, match="negative"):
        pick_code([(code, -20.0 if code == 7 else reading, True) for code, reading, _ in SWEEP], supply_mv=SUPPLY_MV)


def test_reading_above_supply_fails():
    print("picker: a reading above the supply")
    sweep = [(code, 1700.0 if code == 0 else reading, True) for code, reading, _ in SWEEP]
    with pytest.raises(KaoretError, match="above the 1620 mV supply"):
        pick_code(sweep, supply_mv=1620.0)
    assert pick_code(sweep, supply_mv=1980.0) == 3


def test_one_code_fails():
    print("picker: a sweep of one code")
    with pytest.raises(KaoretError, match="no reading at code 0, 1, 2, 4, 5, 6, 7"):
        pick_code([(3, 309.0, True)], supply_mv=SUPPLY_MV)


def test_missing_code_fails():
    print("picker: code 5 never read")
    with pytest.raises(KaoretError, match="no reading at code 5;"):
        pick_code([row for row in SWEEP if row[0] != 5], supply_mv=SUPPLY_MV)


def test_high_part_is_rejected():
    print("picker: best code reads 360 mV, in both orders")
    sweep = full_sweep([560.0, 470.0, 430.0, 410.0, 390.0, 380.0, 370.0, 360.0], set(range(8)))
    with pytest.raises(TrimReject, match="code 7 reads 360.0 mV"):
        pick_code(sweep, supply_mv=SUPPLY_MV)
    with pytest.raises(TrimReject, match="code 7 reads 360.0 mV"):
        pick_code(list(reversed(sweep)), supply_mv=SUPPLY_MV)


def test_low_part_is_rejected():
    print("picker: best code reads 240 mV, in both orders")
    sweep = full_sweep([240.0, 200.0, 180.0, 170.0, 160.0, 150.0, 145.0, 140.0], set(range(8)))
    with pytest.raises(TrimReject, match="code 0 reads 240.0 mV"):
        pick_code(sweep, supply_mv=SUPPLY_MV)
    with pytest.raises(TrimReject, match="code 0 reads 240.0 mV"):
        pick_code(list(reversed(sweep)), supply_mv=SUPPLY_MV)


def test_retaining_code_outside_window_rejects_part():
    print("picker: the only retaining codes lie outside the window")
    sweep = full_sweep([452.0, 398.0, 341.0, 309.0, 284.0, 262.0, 243.0, 226.0], {0, 1, 6, 7})
    with pytest.raises(TrimReject, match="code 6 reads 243.0 mV"):
        pick_code(sweep, supply_mv=SUPPLY_MV)


def test_edges_of_window_are_kept():
    print("picker: 250 and 350 mV parts are kept")
    assert pick_code(full_sweep([450.0, 400.0, 350.0, 300.0, 280.0, 260.0, 255.0, 250.0], {2}), supply_mv=SUPPLY_MV) == 2
    assert pick_code(full_sweep([450.0, 400.0, 350.0, 300.0, 280.0, 260.0, 255.0, 250.0], {7}), supply_mv=SUPPLY_MV) == 7


def test_flat_sweep_fails():
    print("picker: a sweep that the code does not move, 300 mV at every code and a 30 mV span")
    with pytest.raises(KaoretError, match="does not reach the bank"):
        pick_code(full_sweep([300.0] * 8, set(range(8))), supply_mv=SUPPLY_MV)
    with pytest.raises(KaoretError, match="moves only 30.0 mV"):
        pick_code(full_sweep([320.0, 316.0, 312.0, 308.0, 303.0, 299.0, 295.0, 290.0], set(range(8))), supply_mv=SUPPLY_MV)


def test_narrowest_span_of_a_real_bank_is_kept():
    print("picker: the 121.1 mV span read at ss and 1.62 V still picks code 0")
    sweep = full_sweep([304.066, 252.096, 229.950, 215.533, 204.782, 196.187, 189.112, 182.995], set(range(8)))
    assert pick_code(sweep, supply_mv=1620.0) == 0


def test_missing_supply_fails():
    print("picker: the supply is required by pick_code, pick_bracketed and production_trim")
    with pytest.raises(TypeError, match="supply_mv"):
        pick_code(SWEEP)
    with pytest.raises(TypeError, match="supply_mv"):
        pick_bracketed({2: (341.0, True), 3: (309.0, True), 4: (284.0, True)})
    with pytest.raises(TypeError, match="supply_mv"):
        production_trim(lambda code: SWEEP[code][1], lambda code: True)


def test_supply_that_is_not_positive_fails():
    print("picker: a zero or negative supply is refused")
    with pytest.raises(KaoretError, match="positive"):
        pick_code(SWEEP, supply_mv=0.0)
    with pytest.raises(KaoretError, match="positive"):
        pick_bracketed({3: (309.0, True), 4: (284.0, True)}, supply_mv=-1800.0)


def test_empty_sweep_fails():
    print("picker: empty sweep")
    with pytest.raises(KaoretError, match="empty"):
        pick_code([], supply_mv=SUPPLY_MV)


def test_no_retaining_code_fails():
    print("picker: no code retains")
    with pytest.raises(TrimReject, match="no code retains"):
        pick_code([(code, reading, False) for code, reading, _ in SWEEP], supply_mv=SUPPLY_MV)


@pytest.mark.parametrize(
    "entry, message",
    [
        ((3, 309.0), "tuple"),
        ((3, 309.0, True, 1), "tuple"),
        ([3, 309.0, True], "tuple"),
        ("3,309,True", "tuple"),
        ((8, 309.0, True), "outside"),
        ((-1, 309.0, True), "outside"),
        ((3.0, 309.0, True), "integer"),
        (("3", 309.0, True), "integer"),
        ((True, 309.0, True), "integer"),
        ((None, 309.0, True), "integer"),
        ((3, math.nan, True), "finite"),
        ((3, math.inf, True), "finite"),
        ((3, -math.inf, True), "finite"),
        ((3, "309.0", True), "not a number"),
        ((3, None, True), "not a number"),
        ((3, True, True), "not a number"),
        ((3, 309.0, 1), "True or False"),
        ((3, 309.0, "yes"), "True or False"),
        ((3, 309.0, None), "True or False"),
    ],
)
def test_garbled_entry_fails(entry, message):
    print(f"picker: garbled entry {entry!r}")
    sweep = [row for row in SWEEP if row[0] != 3] + [entry]
    with pytest.raises(KaoretError, match=message):
        pick_code(sweep, supply_mv=SUPPLY_MV)


def test_duplicate_code_fails():
    print("picker: code 3 read twice")
    with pytest.raises(KaoretError, match="twice"):
        pick_code(SWEEP + [(3, 309.0, True)], supply_mv=SUPPLY_MV)


def test_sweep_that_is_not_iterable_fails():
    print("picker: sweep is not iterable")
    with pytest.raises(KaoretError, match="iterable"):
        pick_code(None, supply_mv=SUPPLY_MV)


def decay(start_mv, final_mv, tau_s):
    def read(code, elapsed_s):
        return final_mv + (start_mv - final_mv) * math.exp(-elapsed_s / tau_s)
    return read


def test_settled_reading_waits_out_the_kick():
    print("settling: 450 mV falling to 300 mV with tau 36 ms")
    times = []

    def read(code, elapsed_s):
        times.append(elapsed_s)
        return decay(450.0, 300.0, 0.036)(code, elapsed_s)

    reading = settled_reading(read, 2)
    assert abs(reading - 300.0) < 2.0
    assert len(times) > 2
    assert reading != read(2, times[0])
    assert times[:3] == pytest.approx([0.1, 0.2, 0.3])


def test_settled_reading_of_a_rising_rail():
    print("settling: 150 mV rising to 300 mV with tau 36 ms")
    reading = settled_reading(decay(150.0, 300.0, 0.036), 5)
    assert abs(reading - 300.0) < 2.0


def test_shorter_interval_accepts_too_early():
    print("settling: 10 ms reads agree while the rail still falls")
    reading = settled_reading(decay(450.0, 300.0, 0.036), 2, interval_s=0.01, tolerance_mv=2.0)
    assert reading > 302.0


def test_ramp_never_settles():
    print("settling: 5 mV per read ramp raises")
    with pytest.raises(KaoretError, match="did not settle"):
        settled_reading(lambda code, elapsed_s: 300.0 + 50.0 * elapsed_s, 0)


def test_garbled_reading_fails():
    print("settling: NaN and text readings raise")
    with pytest.raises(KaoretError, match="finite"):
        settled_reading(lambda code, elapsed_s: math.nan, 0)
    with pytest.raises(KaoretError, match="not a number"):
        settled_reading(lambda code, elapsed_s: "300", 0)


def test_bad_settling_arguments_fail():
    print("settling: bad code, interval and read count raise")
    read = decay(450.0, 300.0, 0.036)
    with pytest.raises(KaoretError):
        settled_reading(read, 8)
    with pytest.raises(KaoretError):
        settled_reading(read, 0, interval_s=0.0)
    with pytest.raises(KaoretError):
        settled_reading(read, 0, max_reads=1)


def test_production_trim_steps_codes_in_order():
    print("production: codes stepped 0 to 7, code 3 kept")
    readings = {code: reading for code, reading, _ in SWEEP}
    stepped = []

    def read_settled(code):
        stepped.append(code)
        return readings[code]

    assert production_trim(read_settled, lambda code: True, supply_mv=SUPPLY_MV) == 3
    assert stepped == list(range(8))


def test_production_trim_with_settling():
    print("production: each code read after its own settling")
    finals = {code: reading for code, reading, _ in SWEEP}

    def read_settled(code):
        previous = finals[code - 1] if code else 900.0
        return settled_reading(decay(previous, finals[code], 0.036), code)

    assert production_trim(read_settled, lambda code: code != 3, supply_mv=SUPPLY_MV) == 4


def test_production_sweep_is_reported():
    print("production: the sweep comes back for the spread report")
    readings = {code: reading for code, reading, _ in SWEEP}
    sweep = trim_sweep(readings.get, lambda code: code > 0)
    assert sweep[0] == (0, 452.0, False)
    assert sweep[-1] == (7, 226.0, True)


def test_production_trim_refuses_unordered_codes():
    print("production: codes out of order or repeated raise")
    with pytest.raises(KaoretError, match="ascending"):
        production_trim(lambda code: 300.0, lambda code: True, codes=[0, 2, 1], supply_mv=SUPPLY_MV)
    with pytest.raises(KaoretError, match="ascending"):
        production_trim(lambda code: 300.0, lambda code: True, codes=[0, 1, 1], supply_mv=SUPPLY_MV)
    with pytest.raises(KaoretError, match="no codes"):
        production_trim(lambda code: 300.0, lambda code: True, codes=[], supply_mv=SUPPLY_MV)


def test_production_trim_passes_garbled_readings_on():
    print("production: a NaN reading stops the trim")
    with pytest.raises(KaoretError, match="finite"):
        production_trim(lambda code: math.nan if code == 4 else 300.0, lambda code: True, supply_mv=SUPPLY_MV)


# Partial sweeps around the model's pick

def partial(readings, retaining, guess):
    codes = [code for code in (guess - 1, guess, guess + 1) if 0 <= code <= 7]
    return {code: (readings[code], code in retaining) for code in codes}


def test_bracketed_pick_agrees_with_the_full_sweep():
    print("bracket: every proved pick equals the full sweep's pick")
    cases = [
        ([452.0, 398.0, 341.0, 309.0, 284.0, 262.0, 243.0, 226.0], set(range(8))),
        ([412.0, 331.0, 288.0, 251.0, 230.0, 215.0, 204.0, 196.0], {0, 1, 3, 4, 5, 6, 7}),
        ([450.0, 400.0, 305.0, 301.0, 299.0, 296.0, 260.0, 240.0], {2, 5}),
        ([299.0, 280.0, 270.0, 260.0, 255.0, 250.0, 245.0, 240.0], set(range(8))),
        ([560.0, 470.0, 430.0, 410.0, 390.0, 380.0, 370.0, 340.0], set(range(8))),
        ([450.0, 400.0, 350.0, 300.1, 299.9, 260.0, 240.0, 220.0], {3, 4}),
    ]
    proved = 0
    for readings, retaining in cases:
        try:
            expected = pick_code(full_sweep(readings, retaining), supply_mv=SUPPLY_MV)
        except TrimReject:
            expected = TrimReject
        for guess in range(8):
            try:
                got = pick_bracketed(partial(readings, retaining, guess), supply_mv=SUPPLY_MV)
            except TrimReject:
                got = TrimReject
            if got is not None:
                proved += 1
                assert got == expected, (readings, retaining, guess)
    assert proved >= 6


def test_bracket_needs_the_target_between_the_read_codes():
    print("bracket: codes all above or all below 300 mV prove nothing")
    readings = [452.0, 398.0, 341.0, 309.0, 284.0, 262.0, 243.0, 226.0]
    assert pick_bracketed(partial(readings, set(range(8)), 1), supply_mv=SUPPLY_MV) is None
    assert pick_bracketed(partial(readings, set(range(8)), 6), supply_mv=SUPPLY_MV) is None
    assert pick_bracketed(partial(readings, set(range(8)), 3), supply_mv=SUPPLY_MV) == 3


def test_bracket_edges_stand_in_for_missing_codes():
    print("bracket: code 0 and code 7 need no code beyond them")
    assert pick_bracketed(partial([290.0, 280.0, 270.0, 260.0, 250.0, 245.0, 240.0, 235.0], set(range(8)), 0), supply_mv=SUPPLY_MV) == 0
    assert pick_bracketed(partial([560.0, 470.0, 430.0, 410.0, 390.0, 380.0, 345.0, 330.0], set(range(8)), 7), supply_mv=SUPPLY_MV) == 7


def test_bracket_with_a_nearest_code_that_loses_data_proves_nothing():
    print("bracket: the nearest read code loses data, so nothing is proved")
    assert pick_bracketed(partial([452.0, 398.0, 341.0, 309.0, 284.0, 262.0, 243.0, 226.0], {2, 4}, 3), supply_mv=SUPPLY_MV) is None


def test_bracket_refuses_bad_readings():
    print("bracket: gaps, rises and garbled entries are refused")
    with pytest.raises(KaoretError, match="consecutive"):
        pick_bracketed({1: (350.0, True), 3: (280.0, True)}, supply_mv=SUPPLY_MV)
    with pytest.raises(KaoretError, match="rises"):
        pick_bracketed({1: (280.0, True), 2: (350.0, True)}, supply_mv=SUPPLY_MV)
    with pytest.raises(KaoretError, match="pair"):
        pick_bracketed({1: (350.0,), 2: (280.0, True)}, supply_mv=SUPPLY_MV)
    with pytest.raises(KaoretError, match="True or False"):
        pick_bracketed({1: (350.0, "yes"), 2: (280.0, True)}, supply_mv=SUPPLY_MV)
    with pytest.raises(KaoretError):
        pick_bracketed({}, supply_mv=SUPPLY_MV)


def test_bracket_refuses_codes_that_do_not_move():
    print("bracket: three codes within 2 mV of each other are refused, two codes 6 mV apart are kept")
    with pytest.raises(KaoretError, match="does not reach the bank"):
        pick_bracketed({2: (301.0, True), 3: (300.0, True), 4: (299.5, True)}, supply_mv=SUPPLY_MV)
    with pytest.raises(KaoretError, match="does not reach the bank"):
        pick_bracketed({6: (300.0, True), 7: (300.0, True)}, supply_mv=SUPPLY_MV)
    assert pick_bracketed({6: (304.0, True), 7: (298.0, True)}, supply_mv=SUPPLY_MV) == 7


def test_bracket_shares_the_picker_reading_checks():
    print("bracket: negative, above-supply, rising and volt readings give the picker's messages")
    with pytest.raises(KaoretError, match="negative"):
        pick_bracketed({6: (20.0, True), 7: (-5.0, True)}, supply_mv=SUPPLY_MV)
    with pytest.raises(KaoretError, match="above the 1620 mV supply"):
        pick_bracketed({0: (1700.0, True), 1: (290.0, True)}, supply_mv=1620.0)
    with pytest.raises(KaoretError, match="rises from 280.0 mV at code 1"):
        pick_bracketed({1: (280.0, True), 2: (350.0, True)}, supply_mv=SUPPLY_MV)
    with pytest.raises(KaoretError, match="looks like volts"):
        pick_bracketed({2: (0.341, True), 3: (0.309, True), 4: (0.284, True)}, supply_mv=SUPPLY_MV)
