#!/usr/bin/env python3
"""Retention current bench"""

import pathlib
import sys

# Find the kaoret package and the shared array decks from the project's root
HERE = pathlib.Path(__file__).resolve().parent
sys.path[:0] = [str(HERE.parent), str(HERE)]

import sleep_array
from kaoret import readout, spice, trim

FOOTER = "@m.xarray.xsleep.xfooter.msky130_fd_pr__nfet_01v8[id]"


def currents_body(vdd, code, test_en_open=False):
    """Idle and sleep currents in vssa, averaged over a settled window, then sleep again at gmin ten times lower."""
    body = sleep_array.netlist(code=code, hold_high=True, test_en_open=test_en_open) + [".control", f"save i(vvssa) v(xarray.vgnd) {FOOTER}"]
    window = "from=100n to=200n"
    body += ["alter vfooter_g_src dc = %g" % vdd, "tran 1n 200n", f"meas tran idle_a avg i(vvssa) {window}"]
    body += ["let idle_pa = 1e12 * idle_a", "print idle_pa"]
    body += ["alter vfooter_g_src dc = 0", "tran 1n 200n", f"meas tran sleep_a avg i(vvssa) {window}",
             f"meas tran rail_v avg v(xarray.vgnd) {window}", f"meas tran footer_a avg {FOOTER} {window}"]
    body += ["let sleep_pa = 1e12 * sleep_a", "let rail_mv = 1000 * rail_v", "let footer_share = footer_a / sleep_a",
             "print sleep_pa rail_mv footer_share"]
    body += ["option gmin=1e-17", "tran 1n 200n", f"meas tran sleep_low_a avg i(vvssa) {window}",
             "let sleep_low_pa = 1e12 * sleep_low_a", "print sleep_low_pa", ".endc"]
    return body


def main():
    # The open test_en case is a record kept outside CI
    test_en_open = sys.argv[1:] == ["--test-en-open"]
    if sys.argv[1:] and not test_en_open:
        sys.exit(f"retention_current: unknown arguments {' '.join(sys.argv[1:])}")
    vdd = float(spice.environment()["vdd"])

    # Trim at 25 C, as in production
    sweep = sleep_array.sweep(vdd, low_gmin=False)
    code = trim.production_trim(lambda c: sweep[f"pin{c}"], lambda c: sweep[f"lost{c}"] == 0, sleep_array.CODES)
    print(f"retention_current: trimmed to code {code} at 25 C", file=sys.stderr)

    # Idle and sleep at the corner's temperature
    names = ["idle_pa", "sleep_pa", "rail_mv", "footer_share", "sleep_low_pa"]
    figures = spice.run("currents", spice.deck("Kaoret array currents", currents_body(vdd, code, test_en_open)), names)
    readout.check_current_agreement(figures["sleep_pa"], figures["sleep_low_pa"])
    if figures["idle_pa"] <= 0 or figures["sleep_pa"] <= 0:
        raise spice.SimulationError(f"array current has the wrong sign: idle {figures['idle_pa']} pA, sleep {figures['sleep_pa']} pA")

    print(f"trim_code = {code}")
    print(f"idle_pa = {figures['idle_pa']:.4g}")
    print(f"sleep_pa = {figures['sleep_pa']:.4g}")
    print(f"rail_mv = {figures['rail_mv']:.4g}")
    print(f"footer_share = {figures['footer_share']:.4g}")
    print(f"ratio = {figures['sleep_pa'] / figures['idle_pa']:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, readout.ReadoutError, trim.TrimError) as error:
        sys.exit(f"retention_current: {error}")
