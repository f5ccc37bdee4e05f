#!/usr/bin/env python3
"""Retention current bench"""

import pathlib
import sys

# Find the kaoret package from the project's root
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from kaoret import readout, sleep_decks, spice, trim

# Off devices of a cell storing q high: the left pull-down, the right pull-up and the right access device
PROBES = {
    "pull_down": "@m.xcell.xleft.xpd.msky130_fd_pr__nfet_01v8[id]",
    "pull_up": "@m.xcell.xright.xpu.msky130_fd_pr__pfet_01v8[id]",
    "access": "@m.xcell.xright.xpg.msky130_fd_pr__nfet_01v8[id]",
}
FOOTER = ["@m.xsleep.xfooter_0.msky130_fd_pr__nfet_01v8[id]", "@m.xsleep.xfooter_1.msky130_fd_pr__nfet_01v8[id]"]

# Source junctions of both pull-downs, which return part of the cell's leakage to the substrate, not to vssa
JUNCTIONS = ["@m.xcell.xleft.xpd.msky130_fd_pr__nfet_01v8[ibs]", "@m.xcell.xright.xpd.msky130_fd_pr__nfet_01v8[ibs]"]


def currents_body(vdd, code, test_en_open=False):
    """Idle and sleep currents in vssa, averaged over a settled window, then sleep again at gmin ten times lower."""
    body = sleep_decks.netlist(code=code, test_en_open=test_en_open) + [".control", "save i(vvssa) v(xarray.vgnd)"]
    window = "from=100n to=200n"
    body += ["alter vfooter_g_src dc = %g" % vdd, "tran 1n 200n", f"meas tran idle_a avg i(vvssa) {window}"]
    body += ["let idle_pa = 1e12 * idle_a", "print idle_pa"]
    body += ["alter vfooter_g_src dc = 0", "tran 1n 200n", f"meas tran sleep_a avg i(vvssa) {window}",
             f"meas tran rail_v avg v(xarray.vgnd) {window}"]
    body += ["let sleep_pa = 1e12 * sleep_a", "let rail_mv = 1000 * rail_v", "print sleep_pa rail_mv"]
    body += ["option gmin=1e-17", "tran 1n 200n", f"meas tran sleep_low_a avg i(vvssa) {window}",
             "let sleep_low_pa = 1e12 * sleep_low_a", "print sleep_low_pa", ".endc"]
    return body


def classes_body(vdd, code, rail_mv):
    """One schematic bitcell and the schematic sleep block on a bench source at the sleeping rail, each off device probed.

    The split is taken on the schematic, whose device names are known, at the rail
    that the array run settled at. The cell's high node is held by .ic, as in the
    array runs, and the currents are read after 5 ns.
    """
    cells = pathlib.Path(spice.ROOT) / "cells"
    rail = f"{rail_mv / 1000:.6f}"
    probes = list(PROBES.values()) + FOOTER + JUNCTIONS
    body = [f'.include "{cells / name}.sp"' for name in ("halfcell", "bitcell", "sleep")]
    body += ["* Supply, precharged bitlines and the rail held at its sleeping value", f"vdd vdd 0 {vdd}", f"vrail vgnd 0 {rail}",
             "vvssa vssa 0 0", "xcell vdd vdd 0 vdd vgnd 0 bitcell", f".ic v(xcell.q)={vdd}", f".nodeset v(xcell.qb)={rail} v(bus)={rail}",
             "xsleep vgnd vssa 0 0 " + " ".join("vdd" if code >> bit & 1 else "0" for bit in range(3)) + " 0 vdd bus vdd 0 sleep",
             ".control", "save i(vvssa) " + " ".join(probes), "tran 0.1n 5n"]
    for number, probe in enumerate(probes):
        body.append(f"meas tran probe{number} find {probe} at=5n")
    names = list(PROBES)
    for number, name in enumerate(names):
        body.append(f"let {name}_pa = 1e12 * abs(probe{number})")
    body.append("let footer_pa = 1e12 * (" + " + ".join(f"abs(probe{len(names) + index})" for index in range(len(FOOTER))) + ")")
    first = len(names) + len(FOOTER)
    body.append("let junction_pa = 1e12 * (" + " + ".join(f"abs(probe{first + index})" for index in range(len(JUNCTIONS))) + ")")
    body += ["meas tran block_a find i(vvssa) at=5n", "let sleep_block_pa = 1e12 * abs(block_a)",
             "print " + " ".join(f"{name}_pa" for name in PROBES) + " footer_pa junction_pa sleep_block_pa", ".endc"]
    return body


def main():
    # The open test_en case is a record kept outside CI
    test_en_open = sys.argv[1:] == ["--test-en-open"]
    if sys.argv[1:] and not test_en_open:
        sys.exit(f"retention_current: unknown arguments {' '.join(sys.argv[1:])}")
    vdd = float(spice.environment()["vdd"])

    # Trim at 25 C, as in production
    sweep = sleep_decks.sweep(vdd)
    code = trim.production_trim(lambda c: sweep[f"pin{c}"], lambda c: sweep[f"lost{c}"] == 0, supply_mv=1000 * vdd)
    print(f"retention_current: trimmed to code {code} at 25 C", file=sys.stderr)

    # Idle and sleep at the corner's temperature
    names = ["idle_pa", "sleep_pa", "rail_mv", "sleep_low_pa"]
    figures = spice.run("currents", spice.deck("Kaoret array currents", currents_body(vdd, code, test_en_open)), names)
    readout.check_current_agreement(figures["sleep_pa"], figures["sleep_low_pa"])
    if figures["idle_pa"] <= 0 or figures["sleep_pa"] <= 0:
        raise spice.SimulationError(f"array current has the wrong sign: idle {figures['idle_pa']} pA, sleep {figures['sleep_pa']} pA")

    # Split the sleep current by device class
    split = spice.run("classes", spice.deck("Kaoret sleep current by device class", classes_body(vdd, code, figures["rail_mv"]), levels=[], netlist=False),
                      [f"{name}_pa" for name in PROBES] + ["footer_pa", "junction_pa", "sleep_block_pa"])
    cells = 256
    array_split = {name: cells * split[f"{name}_pa"] for name in ("pull_down", "access", "pull_up", "junction")}
    bank = split["sleep_block_pa"] - split["footer_pa"]
    print(f"retention_current: schematic split at {figures['rail_mv']:.1f} mV, " + ", ".join(f"{name} {value:.3g} pA" for name, value in array_split.items())
          + f", footer {split['footer_pa']:.3g} pA, bank {bank:.3g} pA", file=sys.stderr)

    print(f"trim_code = {code}")
    print(f"idle_pa = {figures['idle_pa']:.4g}")
    print(f"sleep_pa = {figures['sleep_pa']:.4g}")
    print(f"rail_mv = {figures['rail_mv']:.4g}")
    for name, value in array_split.items():
        print(f"{name}_pa = {value:.4g}")
    print(f"footer_pa = {split['footer_pa']:.4g}")
    print(f"bank_pa = {bank:.4g}")
    print(f"ratio = {figures['sleep_pa'] / figures['idle_pa']:.4g}")


if __name__ == "__main__":
    spice.bench_main("retention_current", main)
