#!/usr/bin/env python3
"""Data retention through sleep"""

import sys

from kaoret import sleep_decks, spice
from kaoret.errors import KaoretError
from kaoret.stimulus import Stimulus, macro_lines, macro_tran, read_checks, saved, stored_pattern

SLEEP_NS = 2000.0

# Take the clock-stopped sleeps in long steps. Under a 0.5 ns limit they held three
# quarters of the run's time points, and under 10 ns still 450 of 7,900, while the
# accesses step finely on their own and at the sense-enable breakpoints.
STEP_LIMIT_NS = 100.0


def retention_deck():
    """Checkerboard written, the last word with the sleep request, 2 us asleep at code 0 with the clock stopped, woken and read, then the inverse."""
    stimulus = Stimulus(trim_code=0)
    stimulus.cycle()
    sleep_edges, first_reads = [], []
    for inverse in (False, True):
        # The last write comes with the sleep request, which must wait for it
        for row in range(16):
            stimulus.cycle(cs=1, we=1, sleep=int(row == 15), address=row, data=sleep_decks.checkerboard(row, inverse))
        sleep_edges.append(stimulus.cycle(sleep=1))
        for _ in range(int(SLEEP_NS / 20)):
            stimulus.cycle(sleep=1, clock=False)
        for _ in range(3):
            stimulus.cycle()
        first_reads.append(stimulus.cycle(cs=1, address=0, expect=sleep_decks.checkerboard(0, inverse)))
        for row in range(1, 16):
            stimulus.cycle(cs=1, address=row, expect=sleep_decks.checkerboard(row, inverse))

    body = macro_lines() + [""] + stimulus.sources() + [""] + stored_pattern(sleep_decks.checkerboard) + ["", ".control", saved("v(xdut.xarray.vgnd)"), macro_tran(0.1, stimulus.end_ns(), STEP_LIMIT_NS),
                                                       "let vdd_half = 0.5 * v(vdd)[0]"]
    for number, edge in enumerate(sleep_edges):
        start = stimulus.edge_ns(edge)
        body += [f"meas tran kick{number} max v(xdut.xarray.vgnd) from={start:g}n to={start + 20:g}n",
                 f"meas tran end{number} find v(xdut.xarray.vgnd) at={start + SLEEP_NS:g}n",
                 f"let kick{number}_mv = 1000 * kick{number}", f"let end{number}_mv = 1000 * end{number}"]
    # Output bits that moved between the sleep request and the first read after the wake
    # dout holds the reset's zeros through the first sleep and the last read of the checkerboard through the second.
    body += ["let dout_changes = 0"]
    for number, (edge, read) in enumerate(zip(sleep_edges, first_reads)):
        for bit in range(16):
            body += [f"meas tran held{number}b{bit} find v(dout{bit}) at={stimulus.edge_ns(edge) - 2:g}n",
                     f"meas tran woke{number}b{bit} find v(dout{bit}) at={stimulus.edge_ns(read):g}n",
                     f"let dout_changes = dout_changes + (abs(held{number}b{bit} - woke{number}b{bit}) gt vdd_half)"]
    body += read_checks(stimulus, name="bit_errors")
    body += ["print bit_errors dout_changes kick0_mv kick1_mv end0_mv end1_mv", ".endc"]
    return spice.deck("Kaoret data retention through sleep", body)


def main():
    settled = sleep_decks.settled_mv(code=0)
    figures = spice.run("retention", retention_deck(), ["bit_errors", "dout_changes", "kick0_mv", "kick1_mv", "end0_mv", "end1_mv"])
    for number in (0, 1):
        print(f"sleep_retention: sleep {number} kicked to {figures[f'kick{number}_mv']:.1f} mV, "
              f"{figures[f'end{number}_mv']:.1f} mV after 2 us, settled value {settled:.1f} mV", file=sys.stderr)

    # Give no figure unless each sleep started at or above the settled rail
    low = [number for number in (0, 1) if figures[f"kick{number}_mv"] < settled]
    if low:
        raise KaoretError(f"sleep {low[0]} started at {figures[f'kick{low[0]}_mv']:.1f} mV, below the settled {settled:.1f} mV")
    print(f"bit_errors = {int(figures['bit_errors'])}")
    print(f"dout_changes = {int(figures['dout_changes'])}")
    print(f"settled_mv = {settled:.2f}")
    print(f"kick_mv = {min(figures['kick0_mv'], figures['kick1_mv']):.2f}")
    print(f"kick_margin_mv = {min(figures['kick0_mv'], figures['kick1_mv']) - settled:.2f}")


if __name__ == "__main__":
    spice.bench_main("sleep_retention", main)
