#!/usr/bin/env python3
"""Retention current bench"""

import pathlib
import sys

from kaoret import model, model_decks, readout, sleep_decks, spice, trim
from kaoret.errors import KaoretError

BENCH = "benches/retention_current.py"


def currents_body(vdd, code, test_en_open=False):
    """Idle and sleep currents in vssa, averaged over a settled window, then sleep again at gmin ten times lower."""
    body = sleep_decks.netlist(code=code, test_en_open=test_en_open) + [".control", "save i(vvssa) v(xarray.vgnd)"]
    window = "from=100n to=200n"
    body += ["alter vfooter_g_src dc = %g" % vdd, "tran 1n 200n 0 10n", f"meas tran idle_a avg i(vvssa) {window}"]
    body += ["let idle_pa = 1e12 * idle_a", "print idle_pa"]
    body += ["alter vfooter_g_src dc = 0", "tran 1n 200n 0 10n", f"meas tran sleep_a avg i(vvssa) {window}",
             f"meas tran rail_v avg v(xarray.vgnd) {window}"]
    body += ["let sleep_pa = 1e12 * sleep_a", "let rail_mv = 1000 * rail_v", "print sleep_pa rail_mv"]
    body += ["option gmin=1e-17", "tran 1n 200n 0 10n", f"meas tran sleep_low_a avg i(vvssa) {window}",
             "let sleep_low_pa = 1e12 * sleep_low_a", "print sleep_low_pa", ".endc"]
    return body


def trimmed_code(vdd, folder):
    """The production trim's code at 25 C, read on the array at the codes that the model's rails place around the target.

    The trim bench reads all eight codes at the same points. Here the model's rails
    choose the codes to read, and the other codes are read only when those do not
    bracket the target.
    """
    corner = model_decks.block_records(vdd, folder / "blocks_trim", sleep_decks.TRIM_C, BENCH, with_snm=False)
    rails = {each: 1000 * corner.rail(each) for each in trim.CODES}
    codes = sleep_decks.codes_around(rails)
    sweep = sleep_decks.sweep(vdd, codes=codes)
    code = trim.pick_bracketed({each: (sweep[f"pin{each}"], sweep[f"lost{each}"] == 0) for each in codes}, supply_mv=1000 * vdd)
    print("retention_current: the model's rails read " + ", ".join(f"{rails[each]:.1f}" for each in trim.CODES)
          + f" mV, and codes {codes} read " + ", ".join(f"{sweep[f'pin{each}']:.1f}" for each in codes) + " mV", file=sys.stderr)
    if code is None:
        rest = [each for each in trim.CODES if each not in codes]
        print(f"retention_current: those codes do not bracket 300 mV, so codes {rest} are read too", file=sys.stderr)
        sweep |= sleep_decks.sweep(vdd, codes=rest, name="trim_rest")
        code = trim.production_trim(lambda each: sweep[f"pin{each}"], lambda each: sweep[f"lost{each}"] == 0, supply_mv=1000 * vdd)
    return code


def main():
    # The open test_en case is a record kept outside CI
    test_en_open = sys.argv[1:] == ["--test-en-open"]
    if sys.argv[1:] and not test_en_open:
        sys.exit(f"retention_current: unknown arguments {' '.join(sys.argv[1:])}")
    vdd = float(spice.environment()["vdd"])
    folder = pathlib.Path(spice.environment()["dir"])

    # Trim at 25 C, as in production
    code = trimmed_code(vdd, folder)
    print(f"retention_current: trimmed to code {code} at 25 C", file=sys.stderr)

    # Idle and sleep at the corner's temperature
    names = ["idle_pa", "sleep_pa", "rail_mv", "sleep_low_pa"]
    figures = spice.run("currents", spice.deck("Kaoret array currents", currents_body(vdd, code, test_en_open)), names)
    readout.check_current_agreement(figures["sleep_pa"], figures["sleep_low_pa"])
    if figures["idle_pa"] <= 0 or figures["sleep_pa"] <= 0:
        raise KaoretError(f"array current has the wrong sign: idle {figures['idle_pa']} pA, sleep {figures['sleep_pa']} pA")

    # Split the sleep current by device class, from each class's bench sources in block runs at the settled rail
    corner = model_decks.block_records(vdd, folder / "blocks", bench=BENCH, with_snm=False)
    rail = figures["rail_mv"] / 1000
    array_split = {name: corner.class_current(name, rail) for name in model.CLASSES}
    array_split["junction"] = sum(array_split.values()) - corner.array_current(rail)
    footer = 1e12 * corner.part_current("footer", rail, "_vssa")
    bank = 1e12 * corner.bank_current(code, rail, "_vssa") - footer
    array_split = {name: 1e12 * value for name, value in array_split.items()}
    print(f"retention_current: split at {figures['rail_mv']:.1f} mV from cell and bank runs, " + ", ".join(f"{name} {value:.3g} pA" for name, value in array_split.items())
          + f", footer {footer:.3g} pA, bank {bank:.3g} pA", file=sys.stderr)

    print(f"trim_code = {code}")
    print(f"idle_pa = {figures['idle_pa']:.4g}")
    print(f"sleep_pa = {figures['sleep_pa']:.4g}")
    print(f"rail_mv = {figures['rail_mv']:.4g}")
    for name, value in array_split.items():
        print(f"{name}_pa = {value:.4g}")
    print(f"footer_pa = {footer:.4g}")
    print(f"bank_pa = {bank:.4g}")
    print(f"ratio = {figures['sleep_pa'] / figures['idle_pa']:.4g}")


if __name__ == "__main__":
    spice.bench_main("retention_current", main)
