"""Sleeping array decks shared by the command benches."""

import math

from kaoret import nodes, spice
from kaoret.errors import KaoretError
from kaoret.trim import CODES

ROWS = COLUMNS = 16
NOMINAL_CODE = 1
TRIM_C = 25
TESTER = ["* Tester voltmeter, 1 Mohm and 10 pF of off-chip equipment", "rtester pin 0 1meg", "ctester pin 0 10p"]


def stored(row, column, inverse=False):
    """Checkerboard bit of one cell."""
    return (row + column + inverse) & 1


def checkerboard(row, inverse=False):
    """Checkerboard word of one row."""
    return sum(stored(row, column, inverse) << column for column in range(COLUMNS))


def cell_nodes():
    """(high node, low node) of every cell for the checkerboard."""
    return [(f"v({high})", f"v({low})") for high, low in nodes.simulated().storage("xarray.", checkerboard, ROWS, COLUMNS)]


RAIL_GUESS = 0.35

# Run 100 ns free of the .ic holds in steps of up to 10 ns. No latch resolves in a
# sleeping array, and the rail and every stored node read the same as at 1 ns steps.
FREE_RUN = "tran 10n 100n 0 10n"


def netlist(code=NOMINAL_CODE, test_en_open=False):
    """Sleeping array with every control line held through a kit buffer, the checkerboard held by .ic.

    The unpowered test buffer is left off the bus, because its input is a gate
    and draws nothing, while its floating inner nodes sent every operating point
    into gmin stepping (45 s against 26 s a code, with the rail 0.5 uV apart at
    tt and 1.98 V). The pin reading runs the buffer in a deck of its own.
    """
    dout = " ".join(f"dout{i}" for i in range(COLUMNS))
    levels = {"low": "0", "footer_g": "0"} | ({} if test_en_open else {"test_en": "0"})
    levels.update({f"trim{i}": "{vdd}" if code >> i & 1 else "0" for i in range(3)})
    lines = ["* Supplies", "vdd vdd 0 {vdd}", "vdrv vdrv 0 {vdd}", "vvssa vssa 0 0", "", "* Held control lines"]
    for name, level in levels.items():
        lines.append(f"v{name}_src {name}_src 0 {level}")
        lines.append(f"x{name}_drive {name}_src 0 0 vdrv vdrv {name} sky130_fd_sc_hd__buf_2")
    lines += ["* Wordlines and enables low, bitlines precharged, isolation open as in sleep, kick line low",
              f"xarray {' '.join(['low'] * ROWS)} low low low low {' '.join(['low'] * COLUMNS)} {dout} footer_g low trim0 trim1 trim2 test_en_int test_en_b bus vdd vssa 0 array",
              "", "* Test input" + (", test_en left open" if test_en_open else ""),
              "xtest_input test_en test_en_int test_en_b vdd 0 test_input", "", "* Stored checkerboard, high nodes held"]
    # An .ic on a low node would pin the rail to vssa, and a .nodeset there is not needed once the
    # high node is held, while ngspice pays for every guided node in each iteration of the operating point
    for high, _ in cell_nodes():
        lines.append(f".ic {high}={{vdd}}")
    lines.append(f".nodeset v(xarray.vgnd)={RAIL_GUESS}")
    return lines


def retention_count(name="lost", pairs=None, rail="xarray.vgnd"):
    """Control lines that count the cells whose high node no longer clears the low one by half the cell's supply, at the run's last point.

    pairs are (high, low) vectors, by default those of the sleeping array's checkerboard.
    """
    lines = [f"let {name} = 0", "let last = length(time) - 1", f"let margin = 0.5 * (v(vdd)[$&last] - v({rail})[$&last])"]
    terms = [f"({high}[$&last] - {low}[$&last] lt margin)" for high, low in (cell_nodes() if pairs is None else pairs)]
    for start in range(0, len(terms), 16):
        lines.append(f"let {name} = {name} + " + " + ".join(terms[start:start + 16]))
    return lines


def set_code(code, vdd):
    return [f"alter vtrim{i}_src dc = {vdd if code >> i & 1 else 0}" for i in range(3)]


def codes_around(rails_mv, target_mv=300.0, margin_mv=5.0):
    """Consecutive codes from the last whose rail of {code: mV} clears the target by margin_mv to the first that falls short of it by margin_mv.

    Every code whose rail lies within margin_mv of the target is read with both
    neighbours. Where no rail clears the target the codes start at 0, and where
    none falls short they end at 7.
    """
    if sorted(rails_mv) != list(CODES):
        raise KaoretError(f"rails must be given at every code 0 to 7, got {sorted(rails_mv)}")
    for code, rail in rails_mv.items():
        if isinstance(rail, bool) or not isinstance(rail, (int, float)) or not math.isfinite(rail):
            raise KaoretError(f"rail at code {code} is not a finite number: {rail!r}")
    first = max((code for code in CODES if rails_mv[code] >= target_mv + margin_mv), default=CODES.start)
    last = min((code for code in CODES if rails_mv[code] <= target_mv - margin_mv), default=CODES.stop - 1)
    if last < first:
        raise KaoretError(f"rail at code {last} is under the target and at code {first} above it, but a stronger bank must lower the rail")
    return list(range(first, last + 1))


def sweep_body(vdd, codes=CODES, low_gmin=False, temperature=TRIM_C, recheck=False):
    """Rail and lost cells at each code at 25 C with the test buffer off.

    Each code starts from an operating point with the high nodes held by .ic,
    then runs 100 ns free, and the rail and the stored nodes are read at its end.
    The operating point of the whole array with the test buffer powered does not
    converge to the stored state, so the buffer's reading is taken in a deck of
    its own. The gate into the bus carries no DC current, so the pin reads the
    buffer's output for the rail's settled value. With low_gmin the codes are
    rerun at gmin ten times lower, and only the rail is printed. With recheck the
    same deck then reruns the nominal code and the code of pick_lines at gmin ten
    times lower, which saves the low-gmin deck its own parse of the array.
    """
    suffix = "_low" if low_gmin else ""
    storage = "" if low_gmin else " ".join(node for pair in cell_nodes() for node in pair)
    body = netlist() + [f".temp {temperature:g}", ".control", f"save v(vdd) v(xarray.vgnd) {storage}"]
    if low_gmin:
        body.append("option gmin=1e-17")
    for code in codes:
        body += set_code(code, vdd) + [FREE_RUN, f"meas tran rail_v{code}{suffix} find v(xarray.vgnd) at=100n",
                                       f"let rail{code}{suffix} = 1000 * rail_v{code}{suffix}"]
        if low_gmin:
            body.append(f"print rail{code}{suffix}")
        else:
            body += retention_count(f"lost{code}") + [f"print rail{code} lost{code}", f'set rail{code}_mv = "$&rail{code}"',
                                                      f'set lost{code}_cells = "$&lost{code}"']
        body.append("destroy all")
    if recheck:
        body += pick_lines(codes) + ["option gmin=1e-17"]
        for code in codes:
            rerun = set_code(code, vdd) + [FREE_RUN, f"meas tran rail_v{code}_low find v(xarray.vgnd) at=100n",
                                           f"let rail{code}_low = 1000 * rail_v{code}_low"]
            if code == NOMINAL_CODE:
                rerun += [f"let nominal_low = rail{code}_low", "print nominal_low"]
            rerun += [f"if $pick eq {code}", f"let picked_code = {code}", f"let picked_low = rail{code}_low", "print picked_code picked_low", "end"]
            condition = f"if ($pick eq {code}) or ({code} eq {NOMINAL_CODE})"
            body += [condition, *rerun, "destroy all", "end"]
    return body + [".endc"]


def pick_lines(codes, target_mv=300.0):
    """Control lines that set $pick to the retaining code whose rail lies nearest target_mv, or to the nominal code when none retains.

    They read the rails and lost counts that the sweep keeps in the variables
    rail<code>_mv and lost<code>_cells. The trim itself picks by the pin reading,
    so this pick only chooses the code to rerun.
    """
    lines = [f"set pick = {NOMINAL_CODE}", "set pick_distance = 1e9"]
    for code in codes:
        lines += [f"if $lost{code}_cells eq 0", f"let distance = abs($rail{code}_mv - {target_mv:g})", "if distance lt $pick_distance",
                  f"set pick = {code}", 'set pick_distance = "$&distance"', "end", "end"]
    return lines


def reading_body(rails_mv, temperature=TRIM_C):
    """The test buffer alone, enabled and loaded by the tester, with its input at each settled rail of {code: mV}."""
    body = ["* Supplies and enables", "vdd vdd 0 {vdd}", "vdrv vdrv 0 {vdd}"]
    body += ["vtest_en_src test_en_src 0 {vdd}", "xtest_en_drive test_en_src 0 0 vdrv vdrv test_en sky130_fd_sc_hd__buf_2",
             "xtest_input test_en test_en_int test_en_b vdd 0 test_input"]
    body += ["* Rail held at its settled value, read through the sleep block's test gate", "vrail rail 0 0.3", "vvssa vssa 0 0",
             "xsleep rail vssa 0 0 0 0 0 test_en_int test_en_b bus vdd 0 sleep",
             "xbuffer bus pin test_en_int test_en_b vdd 0 test_buffer", *TESTER, f".temp {temperature:g}", ".control"]
    for code, rail in rails_mv.items():
        body += [f"alter vrail dc = {rail / 1000:.6f}", "op", f"let pin{code} = 1000 * v(pin)", f"print pin{code}"]
    return body + [".endc"]


def sweep(vdd, temperature=TRIM_C, codes=CODES, name="trim", recheck=False):
    """Rail, lost cells and pin reading of each code, at 25 C as in production unless told otherwise.

    With recheck the figures also hold nominal_low, picked_code and picked_low from the same deck.
    """
    codes = sorted(codes)
    names = [f"{figure}{code}" for code in codes for figure in ("rail", "lost")]
    if recheck:
        if NOMINAL_CODE not in codes:
            raise KaoretError(f"a recheck needs the nominal code {NOMINAL_CODE} among the codes {codes}")
        names += ["nominal_low", "picked_code", "picked_low"]
    figures = spice.run(f"{name}_sweep", spice.deck("Kaoret trim sweep", sweep_body(vdd, codes, temperature=temperature, recheck=recheck)), names)
    rails = {code: figures[f"rail{code}"] for code in codes}
    pins = spice.run(f"{name}_reading", spice.deck("Kaoret test pin reading", reading_body(rails, temperature), levels=[]),
                     [f"pin{code}" for code in codes])
    return figures | pins


def rails_at_low_gmin(vdd, codes, temperature=TRIM_C):
    """Rail at each of the codes again, with gmin ten times lower."""
    codes = sorted(set(codes))
    figures = spice.run("trim_low_gmin", spice.deck("Kaoret trim check at low gmin", sweep_body(vdd, codes, low_gmin=True, temperature=temperature)),
                        [f"rail{code}_low" for code in codes])
    return {code: figures[f"rail{code}_low"] for code in codes}


def settled_mv(code=0):
    """Rail of the sleeping array at one code, 100 ns after an operating point with the high nodes held by .ic."""
    body = netlist(code=code) + [".control", FREE_RUN, "meas tran settled find v(xarray.vgnd) at=100n",
                                 "let settled_mv = 1000 * settled", "print settled_mv", ".endc"]
    return spice.run("settled", spice.deck("Kaoret settled rail", body), ["settled_mv"])["settled_mv"]
