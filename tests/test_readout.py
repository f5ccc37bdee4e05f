import math
import shutil
import subprocess
from pathlib import Path

import pytest

from kaoret.readout import (
    KaoretError,
    check_current_agreement,
    check_op_fallback,
    check_rail_agreement,
    parse_figures,
    require,
    step_across,
)

CASES = Path(__file__).parent / "cases"


def test_parses_print_and_echo_lines():
    print("figures: print and echo lines, other lines ignored")
    text = "\n".join([
        "Circuit: trim bench",
        "Doing analysis at TEMP = 25.000000 and TNOM = 27.000000",
        "No. of Data Rows : 1",
        "vgnd_mv = 3.012345e+02",
        "  i_sleep_pa =  -2.5e+00  ",
        "code = 3",
        "v(vgnd) = 3.012345e-01",
        "ratio = .25\r",
    ])
    figures = parse_figures(text)
    assert figures == {"vgnd_mv": 301.2345, "i_sleep_pa": -2.5, "code": 3.0, "ratio": 0.25}


def test_parses_a_real_log():
    print("figures: copied ngspice log")
    figures = parse_figures((CASES / "ngspice_op_gmin.log").read_text())
    assert figures == {"a_v": 1.8, "b_v": 0.0}


def test_same_figure_twice_with_same_value_is_kept():
    print("figures: repeated figure with one value")
    assert parse_figures("x_mv = 1.5\nx_mv = 1.5e0\n") == {"x_mv": 1.5}


@pytest.mark.parametrize(
    "line",
    ["vgnd_mv = nan", "vgnd_mv = -nan", "vgnd_mv = inf", "vgnd_mv =", "vgnd_mv = failed",
     "vgnd_mv = 3.0e+02 mV", "vgnd_mv = 1,2", "vgnd_mv = 3e", "vgnd_mv = 1_000"],
)
def test_figure_without_a_number_fails(line):
    print(f"figures: garbled line {line!r}")
    with pytest.raises(KaoretError, match="vgnd_mv"):
        parse_figures(f"Circuit: bench\n{line}\n")


def test_figure_given_twice_with_different_values_fails():
    print("figures: one name, two values")
    with pytest.raises(KaoretError, match="twice"):
        parse_figures("vgnd_mv = 300.0\nvgnd_mv = 301.0\n")


def test_output_that_is_not_text_fails():
    print("figures: bytes and None refused")
    with pytest.raises(KaoretError):
        parse_figures(b"vgnd_mv = 300")
    with pytest.raises(KaoretError):
        parse_figures(None)


def test_require_returns_named_figures():
    print("require: all present")
    figures = {"vgnd_mv": 301.2, "i_sleep_pa": 2.5, "spare": 1.0}
    assert require(figures, ["vgnd_mv", "i_sleep_pa"]) == {"vgnd_mv": 301.2, "i_sleep_pa": 2.5}
    assert require(figures, "vgnd_mv") == {"vgnd_mv": 301.2}


def test_require_names_every_missing_figure():
    print("require: two missing figures both named")
    with pytest.raises(KaoretError) as caught:
        require({"vgnd_mv": 301.2}, ["i_idle_pa", "vgnd_mv", "i_sleep_pa"])
    assert "i_idle_pa" in str(caught.value)
    assert "i_sleep_pa" in str(caught.value)
    assert "vgnd_mv" not in str(caught.value)


def test_require_of_empty_output_fails():
    print("require: nothing parsed")
    with pytest.raises(KaoretError, match="vgnd_mv"):
        require(parse_figures(""), ["vgnd_mv"])


def test_fallback_in_a_real_log_fails():
    print("fallback: copied log with a transient operating point")
    with pytest.raises(KaoretError, match="Transient op started"):
        check_op_fallback((CASES / "ngspice_op_fallback.log").read_text())


def test_failed_fallback_in_a_real_log_fails():
    print("fallback: copied log with a failed transient operating point")
    with pytest.raises(KaoretError, match="transient"):
        check_op_fallback((CASES / "ngspice_op_timestep.log").read_text())


def test_gmin_stepping_alone_passes():
    print("fallback: copied log solved by gmin stepping")
    check_op_fallback((CASES / "ngspice_op_gmin.log").read_text())
    check_op_fallback("")


@pytest.mark.parametrize(
    "line",
    ["Note: Transient op finished successfully", "NOTE: TRANSIENT OP STARTED",
     "Error: Transient op failed, timestep too small"],
)
def test_each_fallback_message_fails(line):
    print(f"fallback: {line!r}")
    with pytest.raises(KaoretError):
        check_op_fallback(f"Note: Starting source stepping\n{line}\n")


def test_fallback_log_that_is_not_text_fails():
    print("fallback: None refused")
    with pytest.raises(KaoretError):
        check_op_fallback(None)


def test_installed_ngspice_prints_the_fallback(tmp_path):
    print("fallback: installed ngspice on the case deck")
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not installed"
    run = subprocess.run(
        [ngspice, "-b", str(CASES / "ngspice_op_fallback.sp")],
        cwd=tmp_path, capture_output=True, text=True, timeout=60,
    )
    assert run.returncode == 0, run.stderr
    assert "n1_v" in parse_figures(run.stdout)
    with pytest.raises(KaoretError, match="Transient op"):
        check_op_fallback(run.stdout + run.stderr)


@pytest.mark.parametrize("pair", [(301.0, 302.9), (302.9, 301.0)])
def test_rail_within_limit_passes(pair):
    print(f"rail: {pair} moves 1.9 mV")
    assert check_rail_agreement(*pair) == pytest.approx(1.9)


@pytest.mark.parametrize("pair", [(301.0, 303.1), (303.1, 301.0)])
def test_rail_beyond_limit_fails(pair):
    print(f"rail: {pair} moves 2.1 mV")
    with pytest.raises(KaoretError) as caught:
        check_rail_agreement(*pair)
    assert "301.0000" in str(caught.value)
    assert "303.1000" in str(caught.value)


def test_rail_limit_is_in_millivolts():
    print("rail: 1.5 mV fails a 1 mV limit")
    with pytest.raises(KaoretError):
        check_rail_agreement(300.0, 301.5, limit_mv=1.0)


@pytest.mark.parametrize("pair", [(math.nan, 300.0), (300.0, math.inf), ("300", 300.0), (None, 300.0), (True, 1.0)])
def test_garbled_rail_fails(pair):
    print(f"rail: garbled pair {pair}")
    with pytest.raises(KaoretError, match="finite"):
        check_rail_agreement(*pair)


@pytest.mark.parametrize("pair", [(3.0e-12, 2.943e-12), (2.943e-12, 3.0e-12)])
def test_current_within_limit_passes(pair):
    print(f"current: {pair} moves 1.9%")
    assert check_current_agreement(*pair) == pytest.approx(1.9)


@pytest.mark.parametrize("pair", [(3.0e-12, 2.937e-12), (2.937e-12, 3.0e-12)])
def test_current_beyond_limit_fails(pair):
    print(f"current: {pair} moves 2.1%")
    with pytest.raises(KaoretError) as caught:
        check_current_agreement(*pair)
    assert "3e-12" in str(caught.value)
    assert "2.937e-12" in str(caught.value)


@pytest.mark.parametrize("pair", [(-3.0e-12, -2.9406e-12), (-2.9406e-12, -3.0e-12)])
def test_current_is_compared_to_the_larger_magnitude(pair):
    print("current: 1.98% of the larger passes, although 2.02% of the smaller")
    assert check_current_agreement(*pair) == pytest.approx(1.98)


def test_current_that_flips_sign_fails():
    print("current: sign flip")
    with pytest.raises(KaoretError):
        check_current_agreement(3.0e-12, -3.0e-12)


@pytest.mark.parametrize("pair", [(0.0, 3.0e-12), (3.0e-12, 0.0), (math.nan, 3.0e-12), (3.0e-12, -math.inf), ("3e-12", 3.0e-12)])
def test_zero_or_garbled_current_fails(pair):
    print(f"current: unusable pair {pair}")
    with pytest.raises(KaoretError):
        check_current_agreement(*pair)


def test_step_across_a_rising_edge():
    print("step across: the step that holds the first rise through the level after the start")
    time = [0.0, 1.0, 1.5, 1.52, 1.6, 3.0]
    values = [0.0, 0.1, 0.25, 0.35, 0.9, 1.8]
    assert step_across(time, values, 0.3, 0.0) == pytest.approx(0.02)
    assert step_across(time, values, 1.0, 0.0) == pytest.approx(1.4)


def test_step_across_skips_a_rise_before_the_start():
    print("step across: an earlier read's edge is not counted")
    time = [0.0, 0.1, 0.2, 5.0, 5.05, 6.0]
    values = [0.0, 1.8, 0.0, 0.0, 1.8, 1.8]
    assert step_across(time, values, 0.3, 1.0) == pytest.approx(0.05)


def test_step_across_ignores_a_falling_edge():
    print("step across: a falling edge through the level is not a rise")
    time = [0.0, 1.0, 2.0, 2.5]
    values = [1.8, 0.0, 0.2, 0.4]
    assert step_across(time, values, 0.3, 0.0) == pytest.approx(0.5)


@pytest.mark.parametrize("time, values", [
    ([0.0, 1.0, 2.0], [0.0, 0.1, 0.2]),
    ([0.0, 1.0], [0.0]),
    ([0.0], [0.0]),
    ([0.0, 1.0, 1.0], [0.0, 0.1, 0.5]),
    ([0.0, 1.0, 2.0], [0.0, float("nan"), 0.5]),
])
def test_step_across_missing_or_garbled_fails(time, values):
    print(f"step across: {len(time)} times and {len(values)} values must fail")
    with pytest.raises(KaoretError):
        step_across(time, values, 0.3, 0.0)
