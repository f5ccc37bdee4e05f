"""Block decks of the retention-yield model."""

import pathlib

import numpy as np

from kaoret import model, sleep_decks, spice
from kaoret.errors import KaoretError
from kaoret.snm import hold_snm

CELL_RAILS = np.round(np.arange(0.0, 0.651, 0.025), 4)
BANK_RAILS = CELL_RAILS[2:]
SNM_RAILS = np.round(np.arange(0.0, 0.651, 0.05), 4)
SETTLE_NS = 5
BANK_DEVICES = {"unit_on": "xunit_on {top} select {bottom} 0 bank_unit", "unit_off": "xunit_off {top} 0 {bottom} 0 bank_unit",
                "footer": "xfooter {top} 0 {bottom} 0 footer"}


def cell_body(vdd):
    """One cell in each state, each half on its own supply source, on one rail source a cell.

    The supply of the half whose output is high carries the off pull-down's leakage,
    the other half's supply the off pull-up's, and the bitline sources the access
    devices'. The high node is held by .ic, as in the array runs.
    """
    body = ["* Wordline low, bitlines precharged", "vwl wl 0 0"]
    for state in model.STATES:
        high, low = ("q", "qb") if state == "one" else ("qb", "q")
        body += [f"* Cell storing {state}",
                 f"vleft_{state} vdd_left_{state} 0 {vdd}", f"vright_{state} vdd_right_{state} 0 {vdd}",
                 f"vbl_{state} bl_{state} 0 {vdd}", f"vblb_{state} blb_{state} 0 {vdd}", f"vrail_{state} rail_{state} 0 0",
                 f"xleft_{state} qb_{state} q_{state} bl_{state} wl vdd_left_{state} rail_{state} 0 halfcell",
                 f"xright_{state} q_{state} qb_{state} blb_{state} wl vdd_right_{state} rail_{state} 0 halfcell",
                 f".ic v({high}_{state})={vdd}", f".nodeset v({low}_{state})=0"]
    body.append(".control")
    for index, rail in enumerate(CELL_RAILS):
        body += [f"alter vrail_{state} dc = {rail:g}" for state in model.STATES] + [f"tran 0.1n {SETTLE_NS}n"]
        for state in model.STATES:
            # The left half drives q, so its supply feeds the off pull-down when q is high
            pull_down, pull_up = ("left", "right") if state == "one" else ("right", "left")
            body += [f"meas tran pd{index}_{state} find i(v{pull_down}_{state}) at={SETTLE_NS}n",
                     f"meas tran pu{index}_{state} find i(v{pull_up}_{state}) at={SETTLE_NS}n",
                     f"meas tran bl{index}_{state} find i(vbl_{state}) at={SETTLE_NS}n",
                     f"meas tran blb{index}_{state} find i(vblb_{state}) at={SETTLE_NS}n",
                     f"meas tran rail{index}_{state} find i(vrail_{state}) at={SETTLE_NS}n",
                     f"let c{index}_{state}_pull_down = -pd{index}_{state}", f"let c{index}_{state}_pull_up = -pu{index}_{state}",
                     f"let c{index}_{state}_access = -(bl{index}_{state} + blb{index}_{state})",
                     f"let c{index}_{state}_rail = rail{index}_{state}",
                     f"print c{index}_{state}_pull_down c{index}_{state}_pull_up c{index}_{state}_access c{index}_{state}_rail"]
        body.append("destroy all")
    return body + [".endc"]


def bank_body(vdd):
    """A selected and an unselected bank unit and the off footer, each between a rail source and a vssa source.

    The rail source also carries the junction leakage into the substrate, which
    sets the rail's balance but never reaches vssa.
    """
    body = [f'.include "{spice.ROOT / "cells" / name}.sp"' for name in ("footer", "bank_unit")]
    body += ["* Units and footer from the rail to vssa", f"vsel select 0 {vdd}"]
    for name, instance in BANK_DEVICES.items():
        body += [f"vrail_{name} rail_{name} 0 0", f"vvssa_{name} vssa_{name} 0 0", instance.format(top=f"rail_{name}", bottom=f"vssa_{name}")]
    body.append(".control")
    for index, rail in enumerate(BANK_RAILS):
        body += [f"alter vrail_{name} dc = {rail:g}" for name in BANK_DEVICES] + [f"tran 0.1n {SETTLE_NS}n"]
        for name in BANK_DEVICES:
            body += [f"meas tran b{index}_{name}_i find i(vrail_{name}) at={SETTLE_NS}n",
                     f"meas tran b{index}_{name}_vssa_i find i(vvssa_{name}) at={SETTLE_NS}n",
                     f"let b{index}_{name} = -b{index}_{name}_i", f"let b{index}_{name}_vssa = b{index}_{name}_vssa_i",
                     f"print b{index}_{name} b{index}_{name}_vssa"]
        body.append("destroy all")
    return body + [".endc"]


def snm_body(vdd):
    """Hold butterflies of two open-loop halves, each loaded by the other's input, at each rail."""
    body = ["vrail rail 0 0", "vbit bit 0 {vdd}", "vwl wl 0 0", "vin in 0 0",
            "xhalf_a in out_a bit wl vdd rail 0 halfcell", "xhalf_b in out_b bit wl vdd rail 0 halfcell",
            "xload_a out_a load_a bit wl vdd rail 0 halfcell", "xload_b out_b load_b bit wl vdd rail 0 halfcell", ".control"]
    for index, rail in enumerate(SNM_RAILS):
        body += [f"alter vrail dc = {rail:g}", f"dc vin 0 {vdd} 2m", f"wrdata butterfly{index}.txt v(out_a) v(out_b)", "destroy all"]
    return body + [f"let butterflies = {len(SNM_RAILS)}", "print butterflies", ".endc"]


def temperature_lines(temperature):
    return [] if temperature is None else [f".temp {temperature:g}"]


def block_records(vdd, folder, temperature=None, bench="benches/model.py", with_snm=True):
    """Cell, bank and SNM records at the corner, or at another temperature, written into folder.

    With with_snm false the SNM deck is not run, and the corner gives currents alone.
    """
    folder.mkdir(parents=True, exist_ok=True)
    tag = "" if temperature is None else f"_{temperature:g}c"
    source = f"{bench} at {spice.environment()['corner']}" + ("" if temperature is None else f", {temperature:g} C")
    supply = [f"vdd vdd 0 {vdd}"]

    # Cell leakage by class against the rail
    names = [f"c{index}_{state}_{name}" for index in range(len(CELL_RAILS)) for state in model.STATES
             for name in model.CLASSES + ("rail",)]
    cells = spice.run(f"cell{tag}", spice.deck("Kaoret cell leakage against the rail", temperature_lines(temperature) + cell_body(vdd),
                                               levels=[]), names)
    rows = [[rail] + [cells[f"c{index}_{state}_{name}"] for state in model.STATES for name in model.CLASSES + ("rail",)]
            for index, rail in enumerate(CELL_RAILS)]
    model.write_record(folder / "cell.csv", model.CELL_COLUMNS, rows, source)

    # Bank unit and footer against the rail
    names = [f"b{index}_{name}{part}" for index in range(len(BANK_RAILS)) for part in ("", "_vssa") for name in BANK_DEVICES]
    bank = spice.run(f"bank{tag}", spice.deck("Kaoret bank unit and footer against the rail",
                                              temperature_lines(temperature) + supply + bank_body(vdd), levels=[], netlist=False), names)
    rows = [[rail] + [bank[f"b{index}_{name}{part}"] for part in ("", "_vssa") for name in BANK_DEVICES] for index, rail in enumerate(BANK_RAILS)]
    model.write_record(folder / "bank.csv", model.BANK_COLUMNS, rows, source)

    if not with_snm:
        return model.Corner.from_records(folder, vdd, with_snm=False)

    # Hold SNM against the rail
    run_folder = pathlib.Path(spice.environment()["dir"])
    for index in range(len(SNM_RAILS)):
        (run_folder / f"butterfly{index}.txt").unlink(missing_ok=True)
    spice.run(f"snm{tag}", spice.deck("Kaoret hold SNM against the rail", temperature_lines(temperature) + supply + snm_body(vdd), levels=[]), ["butterflies"])
    rows = [[rail, butterfly_snm(run_folder / f"butterfly{index}.txt")[0]] for index, rail in enumerate(SNM_RAILS)]
    model.write_record(folder / "snm.csv", model.SNM_COLUMNS, rows, source)
    return model.Corner.from_records(folder, vdd)


def butterfly_snm(path):
    """Hold SNM and both lobes of a butterfly that wrdata wrote: input, half A, input, half B."""
    if not path.is_file():
        raise KaoretError(f"the butterfly {path.name} was not written")
    table = np.loadtxt(path)
    try:
        return hold_snm(table[:, 0], table[:, 1], table[:, 3])
    except KaoretError as error:
        raise KaoretError(f"butterfly {path.name}: {error}") from None


def array_sleep(code):
    """Sleep current in vssa and rail of the array at one code, averaged over a settled window.

    The window starts 1.5 us after the guided start, because at ss and 0 C the drawn
    column's floating nodes still moved the array's current by 0.3 pA at 100 ns.
    Nothing switches, so the solver's error control alone sets the steps under a 100 ns limit.
    """
    body = sleep_decks.netlist(code=code) + [".control", "save i(vvssa) v(xarray.vgnd)", "tran 10n 2000n 0 100n",
                                             "meas tran sleep_a avg i(vvssa) from=1500n to=2000n",
                                             "meas tran rail_v avg v(xarray.vgnd) from=1500n to=2000n",
                                             "let array_sleep_pa = 1e12 * sleep_a", "let array_rail_mv = 1000 * rail_v",
                                             "print array_sleep_pa array_rail_mv", ".endc"]
    return spice.run("array", spice.deck("Kaoret sleeping array at the trimmed code", body), ["array_sleep_pa", "array_rail_mv"])


# Devices of a half cell, with the sign that turns a threshold rise into a gate shift
DEVICES = {"pd": "sky130_fd_pr__nfet_01v8", "pu": "sky130_fd_pr__pfet_01v8", "pg": "sky130_fd_pr__nfet_01v8"}


def shifted_halfcell():
    """The half cell of cells/halfcell.sp with a source in series with each gate, whose value raises that device's threshold.

    An n-channel gate sees its input minus the shift and a p-channel gate its input
    plus the shift, so a positive shift always weakens the device.
    """
    text = (spice.ROOT / "cells" / "halfcell.sp").read_text()
    lines, sizes = [], {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith(("*", ".")):
            continue
        device = words[0][1:]
        if device not in DEVICES or DEVICES[device] != words[5]:
            raise KaoretError(f"cells/halfcell.sp has an unexpected device line: {line}")
        gate = words[2]
        sizes[device] = {word.split("=")[0]: float(word.split("=")[1]) for word in words[6:] if word.split("=")[0] in ("w", "l")}
        shift = f"vshift_{device} {gate} gate_{device} {{shift_{device}}}" if "nfet" in words[5] else f"vshift_{device} gate_{device} {gate} {{shift_{device}}}"
        lines += [shift, " ".join([words[0], words[1], f"gate_{device}"] + words[3:]).split("$")[0].rstrip()]
    if set(sizes) != set(DEVICES):
        raise KaoretError(f"cells/halfcell.sp holds devices {sorted(sizes)}, expected {sorted(DEVICES)}")
    subckt = [".subckt halfcell_shifted in out bit wl vdd vgnd vss " + " ".join(f"shift_{device}=0" for device in DEVICES)]
    return subckt + lines + [".ends halfcell_shifted"], sizes


SHIFT_V = 0.01


def shift_cases():
    """Nominal, then each device of each half raised by SHIFT_V, as (name, half a shifts, half b shifts)."""
    cases = [("nominal", {}, {})]
    for half in ("a", "b"):
        for device in DEVICES:
            shifts = {device: SHIFT_V}
            cases.append((f"{half}_{device}", shifts if half == "a" else {}, shifts if half == "b" else {}))
    return cases



def _instance_shifts(shifts):
    return " ".join(f"shift_{device}={shifts.get(device, 0):g}" for device in DEVICES)


def sensitivity_snm_body(vdd, rails):
    """Butterflies of two shifted open-loop halves at each rail and each shift case."""
    subckt, _ = shifted_halfcell()
    body = subckt + ["vrail rail 0 0", "vbit bit 0 {vdd}", "vwl wl 0 0", "vin in 0 0"]
    for name, shifts_a, shifts_b in shift_cases():
        body += [f"xhalf_a_{name} in out_a_{name} bit wl vdd rail 0 halfcell_shifted {_instance_shifts(shifts_a)}",
                 f"xhalf_b_{name} in out_b_{name} bit wl vdd rail 0 halfcell_shifted {_instance_shifts(shifts_b)}",
                 f"xload_a_{name} out_a_{name} load_a_{name} bit wl vdd rail 0 halfcell",
                 f"xload_b_{name} out_b_{name} load_b_{name} bit wl vdd rail 0 halfcell"]
    body.append(".control")
    for index, rail in enumerate(rails):
        body += [f"alter vrail dc = {rail:g}", f"dc vin 0 {vdd} 2m"]
        for name, _, _ in shift_cases():
            body.append(f"wrdata shifted_{index}_{name}.txt v(out_a_{name}) v(out_b_{name})")
        body.append("destroy all")
    return body + [f"let shifted = {len(rails)}", "print shifted", ".endc"]


def sensitivity_cell_body(vdd, rail):
    """One cell storing one at the rail for each shift case, its net current into the rail measured at its rail source."""
    subckt, _ = shifted_halfcell()
    body = subckt + ["vwl wl 0 0", f"vbl bl 0 {vdd}", f"vblb blb 0 {vdd}", f"vrail_supply rail_supply 0 {rail:g}"]
    for name, shifts_a, shifts_b in shift_cases():
        body += [f"vrail_{name} rail_supply rail_{name} 0",
                 f"xleft_{name} qb_{name} q_{name} bl wl vdd rail_{name} 0 halfcell_shifted {_instance_shifts(shifts_a)}",
                 f"xright_{name} q_{name} qb_{name} blb wl vdd rail_{name} 0 halfcell_shifted {_instance_shifts(shifts_b)}",
                 f".ic v(q_{name})={vdd}", f".nodeset v(qb_{name})={rail:g}"]
    body += [".control", f"tran 0.1n {SETTLE_NS}n"]
    for name, _, _ in shift_cases():
        body += [f"meas tran i_{name} find i(vrail_{name}) at={SETTLE_NS}n", f"let leak_{name} = -i_{name}", f"print leak_{name}"]
    return body + [".endc"]


def sensitivities(vdd, rails):
    """Lobes of the hold butterfly at each rail, nominal and with each device shifted.

    Half a of the butterfly and the left half of the cell in leakage_sensitivity
    are the same devices, so the cases name one set of six devices throughout.
    """
    folder = pathlib.Path(spice.environment()["dir"])
    spice.run("shifted_snm", spice.deck("Kaoret hold butterflies with shifted thresholds", [f"vdd vdd 0 {vdd}"] + sensitivity_snm_body(vdd, rails),
                                        levels=[]), ["shifted"])
    return {(rail, name): butterfly_snm(folder / f"shifted_{index}_{name}.txt")[1:]
            for index, rail in enumerate(rails) for name, _, _ in shift_cases()}


def leakage_sensitivity(vdd, rail):
    """Net rail current of one cell storing one, nominal and with each device shifted."""
    names = [f"leak_{name}" for name, _, _ in shift_cases()]
    figures = spice.run("shifted_cell", spice.deck("Kaoret cell leakage with shifted thresholds", [f"vdd vdd 0 {vdd}"] + sensitivity_cell_body(vdd, rail),
                                                   levels=[]), names)
    return {name: figures[f"leak_{name}"] for name, _, _ in shift_cases()}
