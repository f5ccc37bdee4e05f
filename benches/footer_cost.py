#!/usr/bin/env python3
"""Footer cost in read access"""

from kaoret import macro_decks, spice
from kaoret.errors import KaoretError

# The reference run ties the rail to vssa with a 0 V source, a measurement aid only
SHORT = ["* Footer shorted for the reference", "vfooter_short xdut.xarray.vgnd vssa 0"]


def access_ns(name, extra):
    return spice.run(name, spice.deck(f"Kaoret read access, {name}", extra + macro_decks.read_access(split=False)), ["access_ns", "bit_errors"])


def main():
    built = access_ns("built", [])
    shorted = access_ns("shorted", SHORT)
    if built["bit_errors"] or shorted["bit_errors"]:
        raise KaoretError(f"reads failed: {int(built['bit_errors'])} and {int(shorted['bit_errors'])} bits wrong")
    print(f"access_ns = {built['access_ns']:.4f}")
    print(f"shorted_access_ns = {shorted['access_ns']:.4f}")
    print(f"slowdown_pct = {100 * (built['access_ns'] / shorted['access_ns'] - 1):.3f}")


if __name__ == "__main__":
    spice.bench_main("footer_cost", main)
