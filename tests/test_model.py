import math

import numpy as np
import pytest

from kaoret import model
from kaoret.errors import KaoretError

# Exact exponentials: the bank rises and the cells fall with the rail
SLOPE_BANK_V = 0.05
SLOPE_CELL_V = 0.1
UNIT_ON_A = 1e-13
UNIT_OFF_A = 1e-16
FOOTER_A = 1e-15
CELL_A = 1e-12
RAILS = np.round(np.arange(0.0, 0.651, 0.025), 4)


def write_corner(folder, vssa_share=1.0, cell_scale=(1.0, 1.0)):
    """Block records of a corner written as exact exponentials, with the vssa share of the bank's current."""
    cell_rows = []
    for rail in RAILS:
        row = [rail]
        for scale in cell_scale:
            current = scale * CELL_A * math.exp(-rail / SLOPE_CELL_V)
            row += [0.5 * current, 0.2 * current, 0.3 * current, current]
        cell_rows.append(row)
    model.write_record(folder / "cell.csv", model.CELL_COLUMNS, cell_rows, "tests/test_model.py")

    bank_rows = []
    for rail in RAILS[1:]:
        grow = math.exp(rail / SLOPE_BANK_V)
        parts = [UNIT_ON_A * grow, UNIT_OFF_A * grow, FOOTER_A * grow]
        bank_rows.append([rail] + parts + [vssa_share * part for part in parts])
    model.write_record(folder / "bank.csv", model.BANK_COLUMNS, bank_rows, "tests/test_model.py")

    snm_rows = [[rail, 0.6 - 0.5 * rail] for rail in RAILS]
    model.write_record(folder / "snm.csv", model.SNM_COLUMNS, snm_rows, "tests/test_model.py")
    return model.Corner.from_records(folder, 1.8)


def corner_in(tmp_path, name, **options):
    folder = tmp_path / name
    folder.mkdir()
    return write_corner(folder, **options)


def paper_rail(code):
    """Rail where n_on A e^(V/a) + n_off B e^(V/a) + F e^(V/a) = 256 C e^(-V/b)."""
    on = model.selected_units(code)
    bank = on * UNIT_ON_A + (model.UNITS - on) * UNIT_OFF_A + FOOTER_A
    return math.log(model.CELLS * CELL_A / bank) / (1 / SLOPE_BANK_V + 1 / SLOPE_CELL_V)


def test_units_by_code():
    print("model: the base conducts at code 0 and all 22 units at code 7")
    assert model.selected_units(0) == 1
    assert model.selected_units(1) == 4
    assert model.selected_units(6) == 19
    assert model.selected_units(7) == 22


@pytest.mark.parametrize("code", [0, 3, 7])
def test_rail_of_exact_exponentials(tmp_path, code):
    print(f"model: rail and currents at code {code} against the paper solution")
    corner = write_corner(tmp_path)
    rail = paper_rail(code)
    predicted = corner.predict(code)
    assert predicted["rail_v"] == pytest.approx(rail, abs=1e-5)
    assert predicted["sleep_a"] == pytest.approx(model.CELLS * CELL_A * math.exp(-rail / SLOPE_CELL_V), rel=1e-3)
    assert predicted["idle_a"] == pytest.approx(model.CELLS * CELL_A, rel=1e-9)
    assert predicted["ratio"] == pytest.approx(math.exp(-rail / SLOPE_CELL_V), rel=1e-3)
    assert predicted["snm_v"] == pytest.approx(0.6 - 0.5 * rail, abs=1e-6)


def test_twice_the_array_raises_the_rail_by_its_share(tmp_path):
    print("model: a factor of 2 in the cells moves the rail by ln 2 over the summed slopes")
    single = corner_in(tmp_path, "single").predict(0)["rail_v"]
    double = corner_in(tmp_path, "double", cell_scale=(2.0, 2.0)).predict(0)["rail_v"]
    assert double - single == pytest.approx(math.log(2) / (1 / SLOPE_BANK_V + 1 / SLOPE_CELL_V), abs=1e-5)


def test_sleep_current_is_the_vssa_share(tmp_path):
    print("model: junction current leaves the rail but never reaches vssa")
    whole = corner_in(tmp_path, "whole").predict(2)
    half = corner_in(tmp_path, "half", vssa_share=0.5).predict(2)
    assert half["rail_v"] == pytest.approx(whole["rail_v"], abs=1e-9)
    assert half["sleep_a"] == pytest.approx(0.5 * whole["sleep_a"], rel=1e-9)


def test_stronger_code_lowers_the_rail(tmp_path):
    print("model: every stronger code lowers the rail")
    corner = write_corner(tmp_path)
    rails = [corner.rail(code) for code in range(8)]
    assert all(later < earlier for earlier, later in zip(rails, rails[1:]))


def test_trim_picks_the_code_nearest_300_mv(tmp_path):
    print("model: the production trim runs on the model's rails")
    corner = write_corner(tmp_path)
    rails = {code: 1000 * paper_rail(code) for code in range(8)}
    nearest = min(rails, key=lambda code: abs(rails[code] - 300))
    assert model.trimmed_code(corner) == nearest


def test_worst_corner_in_both_orders():
    print("model: the worst corner does not depend on the order of the corners")
    predictions = {"ss": {"ratio": 0.05, "snm_v": 0.31}, "fs": {"ratio": 0.21, "snm_v": 0.35}}
    reversed_predictions = dict(reversed(list(predictions.items())))
    for table in (predictions, reversed_predictions):
        assert model.worst(table, "ratio") == ("fs", 0.21)
        assert model.worst(table, "snm_v", largest=False) == ("ss", 0.31)


def test_worst_of_no_corner_fails():
    with pytest.raises(KaoretError):
        model.worst({}, "ratio")


def test_missing_record_fails(tmp_path):
    print("model: a missing block record fails")
    write_corner(tmp_path)
    (tmp_path / "bank.csv").unlink()
    with pytest.raises(KaoretError, match="missing"):
        model.Corner.from_records(tmp_path, 1.8)


@pytest.mark.parametrize("damage, cause", [
    (lambda lines: lines[:2] + ["abc" + lines[2][lines[2].index(","):]] + lines[3:], "not a number"),
    (lambda lines: lines[:2] + [lines[2] + ",1e-12"] + lines[3:], "values for"),
    (lambda lines: [lines[0], lines[1].replace("rail_v", "rail_mv")] + lines[2:], "columns"),
    (lambda lines: lines[:4], "fewer than"),
    (lambda lines: lines[:2] + [lines[3], lines[2]] + lines[4:], "does not rise"),
    (lambda lines: lines[:2] + [lines[2].replace(lines[2].split(",")[1], "nan", 1)] + lines[3:], "not finite"),
    (lambda lines: lines[:1], "empty"),
])
def test_garbled_record_fails(tmp_path, damage, cause):
    print(f"model: a garbled cell record fails ({cause})")
    write_corner(tmp_path)
    path = tmp_path / "cell.csv"
    path.write_text("\n".join(damage(path.read_text().splitlines())) + "\n")
    with pytest.raises(KaoretError, match=cause):
        model.Corner.from_records(tmp_path, 1.8)


def test_rail_outside_the_records_fails(tmp_path):
    print("model: a rail outside the simulated span fails instead of extrapolating")
    corner = write_corner(tmp_path)
    with pytest.raises(KaoretError, match="outside"):
        corner.hold_snm(0.9)


def test_yield_without_failures_is_bounded():
    print("model: no failing sample gives a yield bound by the rule of three")
    result = model.retention_yield(np.full(10000, 0.2))
    assert result["failures"] == 0
    assert result["array_yield"] == 1.0
    assert result["array_yield_bound"] == pytest.approx((1 - 3e-4) ** 256)


def test_yield_counts_failures():
    samples = np.concatenate([np.full(9990, 0.2), np.full(10, -0.01)])
    result = model.retention_yield(samples)
    assert result["failures"] == 10
    assert result["array_yield"] == pytest.approx((1 - 1e-3) ** 256)


def test_class_currents_sum_over_the_checkerboard(tmp_path):
    print("model: each class is half the array in each state, and the split matches predict")
    corner = write_corner(tmp_path, cell_scale=(1.0, 3.0))
    rail = 0.2
    cell = CELL_A * math.exp(-rail / SLOPE_CELL_V)
    assert corner.class_current("pull_down", rail) == pytest.approx(model.CELLS / 2 * 0.5 * cell * 4, rel=1e-6)
    assert corner.class_current("rail", rail, scale=2.0) == pytest.approx(2 * corner.array_current(rail), rel=1e-12)
    predicted = corner.predict(3, scale=1.5)
    for name in model.CLASSES:
        assert predicted[f"{name}_a"] == corner.class_current(name, predicted["rail_v"], 1.5)


def test_log_curves_are_built_once(tmp_path, monkeypatch):
    print("model: the bisection reuses each column's log curve instead of rebuilding it")
    corner = write_corner(tmp_path)
    built = []
    original = model._log_curve

    def counting(rail, current, what):
        built.append(what)
        return original(rail, current, what)

    monkeypatch.setattr(model, "_log_curve", counting)
    corner.predict(2)
    corner.predict(5)
    assert len(built) == len(set(built))
    assert "one_rail_a" in built and "unit_on_a" in built


def test_corner_without_snm_gives_currents_only(tmp_path):
    print("model: a corner read without its SNM record gives currents, and refuses the SNM")
    write_corner(tmp_path)
    (tmp_path / "snm.csv").unlink()
    corner = model.Corner.from_records(tmp_path, 1.8, with_snm=False)
    assert corner.rail(0) == pytest.approx(paper_rail(0), abs=1e-5)
    with pytest.raises(KaoretError, match="without its SNM"):
        corner.hold_snm(0.2)
