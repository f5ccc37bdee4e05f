#!/usr/bin/env python3
"""Trim code step, a record kept outside CI"""

import pathlib
import re
import sys

import numpy as np

from kaoret import sleep_decks, spice, trim

STEP_MS = 1.0
STOP_MS = 801.0


def step_body(vdd, first, last):
    """The sleeping array settled at one code, stepped to another, and followed for 800 ms."""
    body = sleep_decks.netlist(code=first)
    for bit in range(3):
        low, high = (vdd if first >> bit & 1 else 0), (vdd if last >> bit & 1 else 0)
        body = [re.sub(rf"^vtrim{bit}_src trim{bit}_src 0 .*$", f"vtrim{bit}_src trim{bit}_src 0 pwl(0 {low} {STEP_MS}m {low} {STEP_MS + 1e-3}m {high})", line)
                for line in body]
    return body + [".control", "save v(xarray.vgnd)", f"tran 1m {STOP_MS}m 0 5m",
                   "wrdata rail.txt v(xarray.vgnd)", "let done = 1", "print done", ".endc"]


def main():
    environment = spice.environment()
    vdd = float(environment["vdd"])
    spice.run("step", spice.deck("Kaoret trim code step", step_body(vdd, 0, 7)), ["done"], minutes=60)
    table = np.loadtxt(pathlib.Path(environment["dir"]) / "rail.txt")
    time_s, rail_mv = table[:, 0], 1000 * table[:, 1]

    # Read as the tester does, from the moment the code changes
    def read(code, elapsed_s):
        return float(np.interp(STEP_MS * 1e-3 + elapsed_s, time_s, rail_mv))

    accepted = trim.settled_reading(read, 7, max_reads=7)
    quick = read(7, 2e-3)
    final = rail_mv[-1]
    print(f"trim_settling: 2 ms after the step {quick:.1f} mV, accepted {accepted:.1f} mV, at 800 ms {final:.1f} mV", file=sys.stderr)
    print(f"quick_reading_mv = {quick:.3f}")
    print(f"accepted_reading_mv = {accepted:.3f}")
    print(f"final_rail_mv = {final:.3f}")
    print(f"accepted_error_mv = {abs(accepted - final):.3f}")


if __name__ == "__main__":
    spice.bench_main("trim_settling", main)
