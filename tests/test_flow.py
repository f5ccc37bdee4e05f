"""Controller flow bench tests."""

import importlib.util
from pathlib import Path

import pytest

from kaoret.errors import KaoretError

ROOT = Path(__file__).resolve().parent.parent

spec = importlib.util.spec_from_file_location("flow_bench", ROOT / "benches" / "flow.py")
flow_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow_bench)

GOOD = """\
route_violations = 0
setup_slack_slow_ns = 11.0567
hold_slack_slow_ns = 0.1575
setup_slack_fast_ns = 13.0695
hold_slack_fast_ns = 0.1754
setup_slack_ns = 11.0567
hold_slack_ns = 0.1575
"""


def write_report(folder, text):
    path = folder / "flow.rpt"
    path.write_text(text)
    return path


def test_reads_the_three_figures(tmp_path):
    print("report: worst figures read, corner lines ignored")
    figures = flow_bench.read_report(write_report(tmp_path, GOOD))
    assert figures == {"route_violations": 0, "setup_slack_ns": 11.0567, "hold_slack_ns": 0.1575}


def test_missing_report_fails(tmp_path):
    print("report: no file")
    with pytest.raises(KaoretError, match="missing report"):
        flow_bench.read_report(tmp_path / "flow.rpt")


@pytest.mark.parametrize(
    "line, replacement",
    [
        ("hold_slack_ns = 0.1575", "hold_slack_ns = inf"),
        ("hold_slack_ns = 0.1575", "hold_slack_ns = nan"),
        ("hold_slack_ns = 0.1575", "hold_slack_ns ="),
        ("hold_slack_ns = 0.1575", "hold_slack_ns = 0.15.75"),
        ("setup_slack_ns = 11.0567", "setup_slack_ns = 11.0567 ns"),
        ("route_violations = 0", "route_violations = -1"),
        ("route_violations = 0", "route_violations = 0.5"),
    ],
)
def test_garbled_line_fails(tmp_path, line, replacement):
    print(f"report: garbled line {replacement!r}")
    name = line.split()[0]
    with pytest.raises(KaoretError, match=name):
        flow_bench.read_report(write_report(tmp_path, GOOD.replace(line + "\n", replacement + "\n")))


def test_missing_or_repeated_figure_fails(tmp_path):
    print("report: one figure absent, then one given twice")
    with pytest.raises(KaoretError, match="0 lines of 'setup_slack_ns"):
        flow_bench.read_report(write_report(tmp_path, GOOD.replace("setup_slack_ns = 11.0567\n", "")))
    with pytest.raises(KaoretError, match="2 lines of 'hold_slack_ns"):
        flow_bench.read_report(write_report(tmp_path, GOOD + "hold_slack_ns = 0.2\n"))
