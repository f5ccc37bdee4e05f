#!/usr/bin/env python3
"""Controller logic bench in Icarus."""

import os
import re
import subprocess
import sys
from pathlib import Path

from kaoret import spice
from kaoret.errors import KaoretError

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "rtl" / "kaoret_ctrl.sv"
BENCHES = {
    "kaoret_ctrl_tb": ["failures"],
    "kaoret_ctrl_reset_tb": ["failures", "unknown_outputs"],
}
TIMEOUT_S = 120


def progress(text):
    print(f"logic: {text}", file=sys.stderr, flush=True)


def run(command, what):
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT_S)
    except FileNotFoundError as error:
        raise KaoretError(f"{what}: {error}") from error
    except subprocess.TimeoutExpired as error:
        raise KaoretError(f"{what}: no result within {TIMEOUT_S} s") from error
    if result.returncode != 0:
        sys.stderr.write(result.stdout + result.stderr)
        raise KaoretError(f"{what} exited with {result.returncode}")
    return result.stdout + result.stderr


def read_figures(text, names, bench):
    """Take each named figure from exactly one `name = N` line of the bench's output."""
    figures = {}
    for name in names:
        found = re.findall(rf"^{name} = (\d+)\s*$", text, re.M)
        if len(found) != 1:
            raise KaoretError(f"{bench} printed {len(found)} lines of '{name} = N', expected exactly one")
        figures[name] = int(found[0])
    return figures


def main():
    build = Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else ROOT / "build" / "logic"
    build.mkdir(parents=True, exist_ok=True)

    totals = {"failures": 0, "unknown_outputs": 0}
    for bench, names in BENCHES.items():
        source = ROOT / "tests" / "rtl" / f"{bench}.sv"
        image = build / f"{bench}.vvp"
        for path in (source, DESIGN):
            if not path.is_file():
                raise KaoretError(f"missing {path.relative_to(ROOT)}")

        # Compile with the bench first, so the design takes its timescale
        progress(f"compiling {bench}")
        image.unlink(missing_ok=True)
        run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", str(image), str(source), str(DESIGN)],
            f"iverilog of {bench}")

        # Run and keep the log
        progress(f"running {bench}")
        text = run(["vvp", "-n", str(image)], f"vvp of {bench}")
        (build / f"{bench}.log").write_text(text)
        for line in text.splitlines():
            if line.startswith(("FAIL", "UNKNOWN")):
                progress(f"{bench}: {line}")

        figures = read_figures(text, names, bench)
        progress(f"{bench}: " + ", ".join(f"{name} {value}" for name, value in figures.items()))
        for name, value in figures.items():
            totals[name] += value

    print(f"failures = {totals['failures']}")
    print(f"unknown_outputs = {totals['unknown_outputs']}")


if __name__ == "__main__":
    spice.bench_main("logic", main)
