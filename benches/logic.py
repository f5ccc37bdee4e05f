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
KIT_VERILOG = "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
KIT_FILES = ("primitives.v", "sky130_fd_sc_hd.v")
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


def kit_models():
    """Find the kit's Verilog models, which simulate the clock gate cell."""
    if not os.environ.get("PDK_ROOT"):
        raise BenchError("PDK_ROOT is not set")
    paths = [Path(os.environ["PDK_ROOT"]) / KIT_VERILOG / name for name in KIT_FILES]
    for path in paths:
        if not path.is_file():
            raise BenchError(f"missing kit file {path}")
    return paths


def main():
    kit = kit_models()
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
        # The kit's functional models need UNIT_DELAY defined, and the bench is named as the root because
        # every kit cell would otherwise be elaborated as a top module.
        progress(f"compiling {bench} with the kit's functional cell models")
        image.unlink(missing_ok=True)
        run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", "-s", bench,
             "-o", str(image), str(source), str(DESIGN), *map(str, kit)], f"iverilog of {bench}")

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
