import pytest

from kaoret import spice
from kaoret.errors import KaoretError
from kaoret.trim import TrimReject


def divider(extra=""):
    return spice.deck("divider", ["v1 top 0 1.8", "r1 top mid 3k", "r2 mid 0 1k", ".control", "op",
                                  "let mid_mv = 1000 * v(mid)", "print mid_mv", extra, ".endc"], levels=[])


def test_reads_a_known_divider(bench_folder):
    print("spice: a 3:1 divider of 1.8 V reads 450 mV")
    figures = spice.run("divider", divider(), ["mid_mv"])
    assert figures["mid_mv"] == pytest.approx(450.0, abs=0.01)


def test_fails_on_a_missing_figure(bench_folder):
    print("spice: a figure that the deck never prints fails")
    with pytest.raises(KaoretError, match="missing figures: top_mv"):
        spice.run("divider", divider(), ["mid_mv", "top_mv"])


def test_fails_on_an_ngspice_error(bench_folder):
    print("spice: an unknown control command fails")
    with pytest.raises(KaoretError, match="divider"):
        spice.run("divider", divider("frobnicate"), ["mid_mv"])


def test_ignores_model_warnings_that_look_like_figures(bench_folder):
    print("spice: 'A2 = 1.16 is larger than 1' from the kit does not count as a figure")
    figures = spice.run("divider", divider("echo A2 = 1.1601 is larger than 1."), ["mid_mv"])
    assert set(figures) == {"mid_mv"}


def test_needs_the_signoff_environment(monkeypatch):
    print("spice: outside signoff the run refuses to start")
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(KaoretError, match="run this bench through signoff"):
        spice.environment()


@pytest.mark.parametrize("error", [KaoretError, TrimReject])
def test_bench_main_prints_the_package_error(error):
    print(f"spice: a {error.__name__} exits naming the bench")

    def main():
        raise error("the rail is off")

    with pytest.raises(SystemExit) as stopped:
        spice.bench_main("bench", main)
    assert stopped.value.code == "bench: the rail is off"


def test_bench_main_lets_other_errors_through():
    print("spice: a plain bug is not dressed up as a bench failure")

    def main():
        raise KeyError("pin3")

    with pytest.raises(KeyError):
        spice.bench_main("bench", main)


@pytest.mark.parametrize("seed, sample", [("", False), ("7", True)])
def test_knows_a_mismatch_sample_by_its_seed(monkeypatch, seed, sample):
    print(f"spice: SIGNOFF_SEED={seed!r} is {'a' if sample else 'not a'} mismatch sample")
    monkeypatch.setenv("SIGNOFF_SEED", seed)
    assert spice.mismatch_sample() is sample


def test_leaves_out_a_level_that_the_netlist_defines(bench_folder):
    print("spice: with the extracted column in the netlist, the deck does not include cells/column.sp after it")
    (bench_folder / "cells.spice").write_text(".subckt column a b\nr1 a b 1k\n.ends column\n")
    text = spice.deck("levels", ["v1 a 0 1"])
    assert "cells/column.sp" not in text and "cells/array.sp" in text and "cells/kaoret.sp" in text
