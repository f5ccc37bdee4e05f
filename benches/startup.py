#!/usr/bin/env python3
"""Sleep rail start-up"""

import sys

from kaoret import sleep_decks, spice, supplies
from kaoret.stimulus import Stimulus, macro_lines, macro_tran, stored_pattern


def entry_deck(settled_mv, sleep_current=False):
    """Sleep entry at code 0, timed until the rail first reaches 90% of its settled value, then the clock stopped.

    With sleep_current the supply currents are averaged over the last 60 ns with the
    clock stopped, when only leakage flows. The array's share is its current in vssa
    there, which still carries the kick's charge, so it bounds the settled share from
    above. Those currents need the macro's operating point, because nodes that nothing
    drives would still drift from the 0 V of a start from initial conditions.
    """
    stimulus = Stimulus(trim_code=0)
    stimulus.cycle()
    edge = stimulus.cycle(sleep=1)
    for _ in range(2):
        stimulus.cycle(sleep=1)
    for _ in range(5):
        stimulus.cycle(sleep=1, clock=False)
    start, end = stimulus.edge_ns(edge), stimulus.end_ns()
    window = f"from={end - 60:g}n to={end:g}n"
    # Go straight to gmin stepping for the operating point
    body = [".option noopiter"] * sleep_current + macro_lines() + [""] + stimulus.sources() + [""]
    body += stored_pattern(sleep_decks.checkerboard, guided=sleep_current)
    # No latch resolves here, so the step is held to 1 ns only to follow the kick
    blocks = supplies.NAMES
    body += ["", ".control", "save v(xdut.xarray.vgnd) i(vdd) i(vvssa) " + " ".join(f"i(v{name})" for name in blocks),
             macro_tran(0.02, end, 1, guided=sleep_current),
             f"meas tran reach when v(xdut.xarray.vgnd)={0.9e-3 * settled_mv:g} rise=1 td={start:g}n",
             f"meas tran peak max v(xdut.xarray.vgnd) from={start:g}n to={end:g}n",
             f"let settle_us = 1e6 * (reach - {start * 1e-9:g})", "let peak_mv = 1000 * peak", "print settle_us peak_mv"]
    if sleep_current:
        body += [f"meas tran supply_a avg i(vdd) {window}", f"meas tran array_a avg i(vvssa) {window}",
                 "let macro_sleep_na = -1e9 * supply_a", "let array_share_na = 1e9 * array_a",
                 *(line for name in blocks for line in (f"meas tran {name}_a avg i(v{name}) {window}", f"let sleep_{name}_na = 1e9 * {name}_a")),
                 "print macro_sleep_na array_share_na " + " ".join(f"sleep_{name}_na" for name in blocks)]
    return spice.deck("Kaoret sleep entry", body + [".endc"])


def main():
    # The sleeping macro's current by block is a record kept outside CI
    sleep_current = sys.argv[1:] == ["--sleep-current"]
    if sys.argv[1:] and not sleep_current:
        sys.exit(f"startup: unknown arguments {' '.join(sys.argv[1:])}")
    settled = sleep_decks.settled_mv(code=0)
    blocks = [f"sleep_{name}_na" for name in supplies.NAMES]
    currents = ["macro_sleep_na", "array_share_na", *blocks] if sleep_current else []
    figures = spice.run("entry", entry_deck(settled, sleep_current), ["settle_us", "peak_mv", *currents])
    print(f"settle_us = {figures['settle_us']:.6g}")
    print(f"kick_peak_mv = {figures['peak_mv']:.2f}")
    print(f"settled_mv = {settled:.2f}")
    print(f"kick_margin_mv = {figures['peak_mv'] - settled:.2f}")
    if sleep_current:
        supplies.check_sum(figures["macro_sleep_na"], {name: figures[name] for name in blocks}, "nA")
        for name in currents:
            print(f"{name} = {figures[name]:.4g}")


if __name__ == "__main__":
    spice.bench_main("startup", main)
