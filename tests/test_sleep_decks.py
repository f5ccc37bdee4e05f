import pytest

from kaoret import sleep_decks, spice
from kaoret.errors import KaoretError

# Array rails of the trim at tt and 25 C, 1.98 V and 1.62 V, and at ss and 1.98 V (CI run of a4f5274)
TT_HIGH = [399.98, 334.68, 307.71, 290.37, 277.53, 267.37, 258.93, 251.68]
TT_LOW = [272.64, 214.48, 190.25, 174.82, 163.36, 154.26, 146.82, 140.48]
SS_HIGH = [462.31, 399.48, 373.45, 356.68, 344.25, 334.41, 326.21, 319.20]


def rails(values):
    return dict(enumerate(values))


def test_codes_around_bracket_the_target():
    print("codes around: the last code clearing 300 mV by the margin and the first falling short of it")
    assert sleep_decks.codes_around(rails(TT_HIGH)) == [2, 3]


def test_codes_around_stop_at_the_ends():
    print("codes around: code 0 alone when every rail is low, code 7 alone when every rail is high")
    assert sleep_decks.codes_around(rails(TT_LOW)) == [0]
    assert sleep_decks.codes_around(rails(SS_HIGH)) == [7]


def test_codes_around_widen_for_a_rail_within_the_margin():
    print("codes around: a rail 3 mV from the target brings both neighbours")
    values = list(TT_HIGH)
    values[2] = 303.0
    assert sleep_decks.codes_around(rails(values)) == [1, 2, 3]
    values[2] = 297.0
    assert sleep_decks.codes_around(rails(values)) == [1, 2, 3]
    assert sleep_decks.codes_around(rails(TT_HIGH), margin_mv=20.0) == [1, 2, 3, 4]


def test_codes_around_refuse_bad_rails():
    print("codes around: a missing code, a garbled rail and rails rising with the code fail")
    with pytest.raises(KaoretError, match="every code"):
        sleep_decks.codes_around({code: rail for code, rail in rails(TT_HIGH).items() if code != 5})
    with pytest.raises(KaoretError, match="not a finite number"):
        sleep_decks.codes_around(rails(TT_HIGH) | {4: float("nan")})
    with pytest.raises(KaoretError, match="not a finite number"):
        sleep_decks.codes_around(rails(TT_HIGH) | {4: "277.5"})
    with pytest.raises(KaoretError, match="stronger bank"):
        sleep_decks.codes_around(rails(list(reversed(TT_HIGH))))


def picked(rails_mv, lost):
    """The code that pick_lines sets in ngspice for rails and lost counts kept as the sweep keeps them."""
    kept = [line for code in rails_mv for line in (f'set rail{code}_mv = "{rails_mv[code]}"', f'set lost{code}_cells = "{lost[code]}"')]
    body = ["v1 top 0 1", "r1 top 0 1k", ".control", "op", *kept, *sleep_decks.pick_lines(sorted(rails_mv)), "let picked = $pick", "print picked", ".endc"]
    return spice.run("pick", spice.deck("pick", body, levels=[]), ["picked"])["picked"]


def test_pick_takes_the_retaining_rail_nearest_the_target(bench_folder):
    print("recheck pick: 307.7 mV is nearer 300 mV than 290.4 mV, and a code that loses cells is passed over")
    rails_mv = dict(enumerate(TT_HIGH[:4]))
    assert picked(rails_mv, {code: 0 for code in rails_mv}) == 2
    assert picked(rails_mv, {0: 0, 1: 0, 2: 3, 3: 0}) == 3
    assert picked({0: 399.98, 1: 290.0, 2: 309.0}, {0: 0, 1: 0, 2: 0}) == 2


def test_pick_falls_back_to_the_nominal_code(bench_folder):
    print("recheck pick: with no retaining code the nominal code is rerun")
    rails_mv = dict(enumerate(TT_HIGH[:4]))
    assert picked(rails_mv, {code: 5 for code in rails_mv}) == sleep_decks.NOMINAL_CODE


def test_recheck_reruns_after_the_sweep_at_low_gmin():
    print("recheck: gmin drops once, after every code of the sweep, and each rerun is guarded by the pick or the nominal code")
    body = sleep_decks.sweep_body(1.98, recheck=True)
    low = body.index("option gmin=1e-17")
    assert body.count("option gmin=1e-17") == 1
    assert max(index for index, line in enumerate(body) if line.startswith("print rail")) < low
    guards = [line for line in body[low:] if line.startswith("if ($pick eq")]
    assert guards == [f"if ($pick eq {code}) or ({code} eq {sleep_decks.NOMINAL_CODE})" for code in range(8)]
    assert sleep_decks.sweep_body(1.98).count("option gmin=1e-17") == 0


def test_recheck_needs_the_nominal_code():
    print("recheck: a sweep without the nominal code cannot recheck it")
    with pytest.raises(KaoretError, match="nominal code"):
        sleep_decks.sweep(1.98, codes=[2, 3], recheck=True)
