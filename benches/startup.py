#!/usr/bin/env python3
"""Sleep rail start-up"""

import pathlib
import sys

# Find the kaoret package from the project's root
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from kaoret import readout, sleep_decks, spice
from kaoret.stimulus import Stimulus, macro_lines, stored_pattern


def entry_deck(settled_mv):
    """Sleep entry at code 0, timed until the rail first reaches 90% of its settled value."""
    stimulus = Stimulus(trim_code=0)
    stimulus.cycle()
    edge = stimulus.cycle(sleep=1)
    for _ in range(2):
        stimulus.cycle(sleep=1)
    start = stimulus.edge_ns(edge)
    body = macro_lines() + [""] + stimulus.sources() + [""] + stored_pattern(sleep_decks.checkerboard) + ["", ".control", "save v(xdut.xarray.vgnd)", f"tran 0.02n {stimulus.end_ns():g}n 0 0.2n",
                                                       f"meas tran reach when v(xdut.xarray.vgnd)={0.9e-3 * settled_mv:g} rise=1 td={start:g}n",
                                                       f"meas tran peak max v(xdut.xarray.vgnd) from={start:g}n to={stimulus.end_ns():g}n",
                                                       f"let settle_us = 1e6 * (reach - {start * 1e-9:g})", "let peak_mv = 1000 * peak",
                                                       "print settle_us peak_mv", ".endc"]
    return spice.deck("Kaoret sleep entry", body)


def main():
    settled = sleep_decks.settled_mv(code=0)
    figures = spice.run("entry", entry_deck(settled), ["settle_us", "peak_mv"])
    print(f"settle_us = {figures['settle_us']:.6g}")
    print(f"kick_peak_mv = {figures['peak_mv']:.2f}")
    print(f"settled_mv = {settled:.2f}")


if __name__ == "__main__":
    spice.bench_main("startup", main)
