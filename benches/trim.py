#!/usr/bin/env python3
"""Production trim bench"""

import pathlib
import sys

# Find the kaoret package from the project's root
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from kaoret import readout, sleep_decks, spice, trim


def main():
    # A record of crossings trims at the corner's own temperature, as a stress case
    environment = spice.environment()
    vdd = float(environment["vdd"])
    if sys.argv[1:] not in ([], ["--corner-temperature"]):
        sys.exit(f"trim: unknown arguments {' '.join(sys.argv[1:])}")
    temperature = float(environment["temp"]) if sys.argv[1:] else sleep_decks.TRIM_C
    print(f"trim: trimming at {temperature:g} C", file=sys.stderr)
    figures = sleep_decks.sweep(vdd, temperature)
    for code in trim.CODES:
        print(f"trim: code {code} rail {figures[f'rail{code}']:.1f} mV, pin {figures[f'pin{code}']:.1f} mV, "
              f"{int(figures[f'lost{code}'])} cells lost", file=sys.stderr)
    chosen = trim.production_trim(lambda code: figures[f"pin{code}"], lambda code: figures[f"lost{code}"] == 0,
                                  supply_mv=1000 * vdd)

    # Refuse the printed rails if they move with gmin
    # Code 0 alone, far from the target, moves about 2 mV at ss and 25 C, so the check holds the printed codes.
    low = sleep_decks.rails_at_low_gmin(vdd, {chosen, sleep_decks.NOMINAL_CODE}, temperature)
    for code, rail in low.items():
        print(f"trim: code {code} rail {rail:.1f} mV at gmin 1e-17", file=sys.stderr)
        readout.check_rail_agreement(figures[f"rail{code}"], rail)

    steps = [abs(figures[f"rail{code + 1}"] - figures[f"rail{code}"]) for code in trim.CODES[:-1]]
    print(f"trim_code = {chosen}")
    print(f"vgnd_trimmed_mv = {figures[f'pin{chosen}']:.3f}")
    print(f"rail_trimmed_mv = {figures[f'rail{chosen}']:.3f}")
    print(f"vgnd_untrimmed_mv = {figures[f'pin{sleep_decks.NOMINAL_CODE}']:.3f}")
    print(f"code_step_max_mv = {max(steps):.3f}")


if __name__ == "__main__":
    spice.bench_main("trim", main)
