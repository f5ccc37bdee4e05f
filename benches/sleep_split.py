#!/usr/bin/env python3
"""Sleep current split"""

import sys

from kaoret import nodes, sleep_decks, spice
from kaoret.errors import KaoretError
from kaoret.stimulus import driver

ROWS = 16
DATA = (0, 1)
ROLES = "dgsb"

# Group of each periphery device of the schematic column
GROUPS = {
    "xprecharge.xpbl": "precharge", "xprecharge.xpblb": "precharge", "xprecharge.xpeq": "equalizer",
    "xsense.xpisa": "isolation", "xsense.xpisb": "isolation",
    "xsense.xpla": "latch", "xsense.xplb": "latch", "xsense.xnla": "latch", "xsense.xnlb": "latch",
    "xsense.xntail": "tail",
    "xsense.xpia": "inverters", "xsense.xnia": "inverters", "xsense.xpib": "inverters", "xsense.xnib": "inverters",
    **{f"xsense.{name}": "set/reset" for name in ("xpset", "xpset2", "xnset", "xnset2", "xprst", "xprst2", "xnrst", "xnrst2")},
    **{f"xsense.{name}": "output latch" for name in ("xpq1", "xpq2", "xnq1", "xnq2", "xpqb1", "xpqb2", "xnqb1", "xnqb2")},
    "xsense.xpo": "dout buffer", "xsense.xno": "dout buffer",
    **{f"xwrite.{name}": "write driver" for name in ("xpinv", "xninv", "xnbl", "xnble", "xnblb", "xnblbe")},
}

# Timing drivers that hold the sleeping rail and so stay on the always-on vdd
STAYS_ON = ("xfooter", "xkick_delay1", "xkick_delay2", "xkick_buf")

# Timing inputs as the controller holds them asleep, clock stopped low
SLEEP_INPUTS = {"clk": 0, "access": 0, "footer_en": 0, "kick": 1}

# Timing outputs that the column deck holds low
HELD_LOW = ("pre_n", "se", "iso", "we_en", "wl_en")

# Tighten the operating point for picoampere splits
# At the default reltol two identical timing buffers read 59 and 66 pA at ff, 70 C, and 59 pA
# both at 1e-5. Adding vntol=1e-8 ran timing over 10 minutes at tt, 25 C.
TIGHT = ".option reltol=1e-5"


def periphery(netlist):
    """{schematic name: (model, drain, gate, source, bulk)} of every periphery device, in the flat column's net names."""
    column = nodes.subcircuits((nodes.ROOT / "cells" / "column.sp").read_text())["column"][1]
    found = {}
    for line in column:
        words = line.split()
        instance, cell = words[0].lower(), words[-1].lower()
        if cell == "bitcell":
            continue
        ports, body = nodes.subcircuits((nodes.ROOT / "cells" / f"{cell}.sp").read_text())[cell]
        outer = dict(zip((port.lower() for port in ports), (net.lower() for net in words[1:-1])))
        for device in body:
            terms = device.split()
            nets = [outer.get(net.lower()) or netlist.inner("column", f"{instance}.{net.lower()}").lower() for net in terms[1:5]]
            found[f"{instance}.{terms[0].lower()}"] = (terms[5].lower(), *nets)
    if missing := sorted(set(found) ^ set(GROUPS)):
        raise KaoretError(f"periphery devices and their groups differ: {', '.join(missing)}")
    return found


def flat_devices(netlist):
    """{extracted name: (model, first, gate, second, bulk, width, length)} of every device in the flat column."""
    if not netlist.flat("column"):
        raise KaoretError("the column is not flat; this bench splits the extracted column, so run it without --schematic")
    devices = {}
    for line in netlist.cells["column"][1]:
        words = line.split()
        if words[0][:1].lower() == "x":
            sizes = dict(word.lower().split("=") for word in words if "=" in word)
            devices[words[0].lower()] = (words[5].lower(), *(word.lower() for word in words[1:5]), float(sizes["w"]), float(sizes["l"]))
    return devices


def match(schematic, flat):
    """{schematic name: (extracted name, drain role)} for every periphery device.

    Extraction renumbers the devices and may swap drain and source, so a device is the
    one flat device of the same model whose gate and bulk nets are the schematic's and
    whose two diffusion nets are the schematic's drain and source in either order. The
    role ("d" or "s") tells which flat terminal is the schematic's drain.
    """
    found = {}
    for name, (model, drain, gate, source, bulk) in schematic.items():
        hits = [flat_name for flat_name, (flat_model, first, flat_gate, second, flat_bulk, *_) in flat.items()
                if (flat_model, flat_gate, flat_bulk) == (model, gate, bulk) and {first, second} == {drain, source}]
        if len(hits) != 1:
            raise KaoretError(f"{name} ({drain} {gate} {source} {bulk}) matches {len(hits)} extracted devices, not 1")
        found[name] = (hits[0], "d" if flat[hits[0]][1] == drain else "s")
    return found


def probed_column(netlist):
    """The flat column as column_probed, with a zero-volt source on every terminal of every device."""
    ports, body = netlist.cells["column"]
    lines = [".subckt column_probed " + " ".join(ports)]
    for line in body:
        words = line.split()
        if words[0][:1].lower() == "x":
            name = words[0].lower()
            lines += [f"v{name}_{role} {net} {name}_{role} 0" for role, net in zip(ROLES, words[1:5])]
            words[1:5] = [f"{name}_{role}" for role in ROLES]
        lines.append(" ".join(words))
    return lines + [".ends column_probed"]


def column_body(netlist, rail_v, probes):
    """One probed column for each din value, asleep, guided to the checkerboard of the array's column 0."""
    wordlines = " ".join(["low"] * ROWS)
    lines = probed_column(netlist) + ["", "* Supplies and the held sleeping rail", "vdrv vdrv 0 {vdd}"]
    for data in DATA:
        lines += [f"vdd{data} vdd{data} 0 {{vdd}}", f"vvss{data} vss{data} 0 0", f"vvgnd{data} vgnd{data} 0 {rail_v:.6f}"]
    lines += ["", "* Held lines through kit buffers"]
    lines += driver("low", "0") + driver("high", "{vdd}")
    lines += ["", "* Wordlines, pre_n, se, iso and we_en low as the sleeping timing holds them, din at each value"]
    for data in DATA:
        din = "high" if data else "low"
        lines.append(f"xdin{data} bl{data} blb{data} {wordlines} low low low low {din} dout{data} vdd{data} vgnd{data} vss{data} column_probed")

    # Guide each cell to the checkerboard and dout low
    # An operating point with .nodeset on both nodes is used, because the transient's release
    # of .ic nodes stopped at its first time point on the zero-volt probes around them.
    lines += ["", "* Checkerboard of column 0, and dout low"]
    for data in DATA:
        for high, low in stored_nodes(netlist, data):
            lines.append(f".nodeset v({high})={{vdd}} v({low})={rail_v:.6f}")
        high, low = (f"xdin{data}.{netlist.inner('column', f'xsense.{node}')}" for node in ("qb", "q"))
        lines.append(f".nodeset v({high})={{vdd}} v({low})=0")

    lines += ["", TIGHT, ".control", "op"]
    for name, expression in probes.items():
        lines += [f"let {name} = {expression}", f"print {name}"]
    return lines + [".endc"]


def stored_nodes(netlist, data):
    """(high, low) node of every cell of one column for the checkerboard of the array's column 0."""
    pairs = []
    for row in range(ROWS):
        q, qb = (f"xdin{data}." + netlist.inner("column", f"xcell{row}.{node}") for node in ("q", "qb"))
        pairs.append((q, qb) if sleep_decks.stored(row, 0) else (qb, q))
    return pairs


def column_probes(flat, matched):
    """{figure name: vector} of the ports, every device terminal current and the periphery's terminal voltages."""
    probes = {}
    for data in DATA:
        probes |= {f"port_vdd{data}": f"-i(vdd{data})", f"port_vss{data}": f"i(vvss{data})", f"port_vgnd{data}": f"i(vvgnd{data})"}
        for name in flat:
            probes |= {f"i{data}_{name}_{role}": f"i(v.xdin{data}.v{name}_{role})" for role in ROLES}
        for name, _ in matched.values():
            probes |= {f"v{data}_{name}_{role}": f"v(xdin{data}.{name}_{role})" for role in "ds"}
    return probes


def check_stored(netlist, figures):
    """Fail unless every cell holds the checkerboard by at least half its supply."""
    for data in DATA:
        for row, (high, low) in enumerate(stored_nodes(netlist, data)):
            split = figures[f"cell{data}_{row}_high"] - figures[f"cell{data}_{row}_low"]
            if split < 0.5 * (figures["supply"] - figures["rail"]):
                raise KaoretError(f"din {data}: the cell of row {row} holds {split:.3f} V between {high} and {low}, not its stored state")


def split_column(netlist, rail_v):
    """Run both columns and print the port currents, the periphery by device and the cells' share."""
    flat = flat_devices(netlist)
    schematic = periphery(netlist)
    matched = match(schematic, flat)
    probes = column_probes(flat, matched) | {"supply": "v(vdd0)", "rail": "v(vgnd0)"}
    for data in DATA:
        for row, (high, low) in enumerate(stored_nodes(netlist, data)):
            probes |= {f"cell{data}_{row}_high": f"v({high})", f"cell{data}_{row}_low": f"v({low})"}
    text = spice.deck("Kaoret sleeping column split", column_body(netlist, rail_v, probes), levels=[])
    figures = spice.run("column", text, list(probes), minutes=10)
    check_stored(netlist, figures)
    pa = {name: 1e12 * value for name, value in figures.items() if name.startswith(("i", "port"))}
    periphery_names = {name for name, _ in matched.values()}

    def vdd_share(data, name):
        """Current that one device takes from vdd, summed over its terminals on vdd."""
        return sum(pa[f"i{data}_{name}_{role}"] for role, net in zip(ROLES, flat[name][1:5]) if net == "vdd")

    def net_share(data, names, net):
        return sum(pa[f"i{data}_{name}_{role}"] for name in names for role, each in zip(ROLES, flat[name][1:5]) if each == net)

    # Check that the probes account for the vdd port
    cells = [name for name in flat if name not in periphery_names]
    for data in DATA:
        devices = sum(vdd_share(data, name) for name in flat)
        port = pa[f"port_vdd{data}"]
        print(f"sleep_split: din {data}, devices take {devices:.5g} pA of the port's {port:.5g} pA from vdd", file=sys.stderr)
        if abs(devices - port) > 0.02 * abs(port):
            raise KaoretError(f"din {data}: device currents on vdd sum to {devices:.4g} pA against {port:.4g} pA at the port")

    # Print the periphery by device
    print("\nSleeping column, one column, currents in pA, drain current into the schematic drain")
    print(f"{'group':<13} {'device':<18} {'extracted':<9} {'W/L um':<10}" + "".join(
        f" {'Id din' + str(data):>11} {'Vds din' + str(data):>8} {'vdd din' + str(data):>11}" for data in DATA))
    groups = {}
    for name, (flat_name, drain) in matched.items():
        source = "s" if drain == "d" else "d"
        width, length = flat[flat_name][5:]
        row = f"{GROUPS[name]:<13} {name:<18} {flat_name:<9} {f'{width:g}/{length:g}':<10}"
        for data in DATA:
            vds = figures[f"v{data}_{flat_name}_{drain}"] - figures[f"v{data}_{flat_name}_{source}"]
            share = vdd_share(data, flat_name)
            groups.setdefault(GROUPS[name], [0.0, 0.0])[data] += share
            row += f" {pa[f'i{data}_{flat_name}_{drain}']:11.4g} {vds:8.4f} {share:11.4g}"
        print(row)

    # Print the bitlines' sinks and the shares of vdd
    bitline = {"isolation": [flat_name for name, (flat_name, _) in matched.items() if GROUPS[name] == "isolation"],
               "write driver": [flat_name for name, (flat_name, _) in matched.items() if GROUPS[name] == "write driver"],
               "precharge and equalizer": [flat_name for name, (flat_name, _) in matched.items() if GROUPS[name] in ("precharge", "equalizer")],
               "cells": cells}
    print("\nCurrent from the bitlines into each part, pA (bl and blb)")
    for part, names in bitline.items():
        print(f"  {part:<24}" + "".join(f" din{data} {net_share(data, names, 'bl') + net_share(data, names, 'blb'):11.4g}" for data in DATA))
    print("\nShare of the column's vdd current, pA")
    for group, shares in groups.items():
        print(f"  {group:<24}" + "".join(f" din{data} {shares[data]:11.4g}" for data in DATA))
    print(f"  {'cells (pull-ups, wells)':<24}" + "".join(f" din{data} {sum(vdd_share(data, name) for name in cells):11.4g}" for data in DATA))
    print()

    for data in DATA:
        print(f"column_vdd_pa_din{data} = {pa[f'port_vdd{data}']:.5g}")
        print(f"column_vss_pa_din{data} = {pa[f'port_vss{data}']:.5g}")
        print(f"column_vgnd_pa_din{data} = {pa[f'port_vgnd{data}']:.5g}")
        print(f"cells_vdd_pa_din{data} = {sum(vdd_share(data, name) for name in cells):.5g}")
        print(f"cells_bitline_pa_din{data} = {net_share(data, cells, 'bl') + net_share(data, cells, 'blb'):.5g}")
        print(f"periphery_vdd_pa_din{data} = {sum(groups[group][data] for group in groups):.5g}")
        print(f"columns_vdd_na_din{data} = {16e-3 * pa[f'port_vdd{data}']:.5g}")


def split_timing_lines(netlist):
    """The timing subcircuit as timing_split, each instance on its own zero-volt source from vdd."""
    ports, body = netlist.cells["timing"]
    lines = [".subckt timing_split " + " ".join(ports)]
    instances = []
    for line in body:
        words = line.split("$")[0].split()
        if words[0][:1].lower() == "x":
            name = words[0].lower()
            instances.append(name)
            lines.append(f"vsupply_{name} vdd vdd_{name} 0")
            words = [words[0]] + [f"vdd_{name}" if word.lower() == "vdd" else word for word in words[1:-1]] + [words[-1]]
        lines.append(" ".join(words))
    if missing := sorted(set(STAYS_ON) - set(instances)):
        raise KaoretError(f"timing has no instance {', '.join(missing)}")
    return lines + [".ends timing_split"], instances


def split_timing():
    """The timing block alone asleep, for we_q at 0 and 1, its supply current by instance."""
    netlist = nodes.simulated()
    lines, instances = split_timing_lines(netlist)
    ports = netlist.cells["timing"][0]
    body = lines + ["", "* Supplies", "vdd vdd 0 {vdd}", "vdrv vdrv 0 {vdd}", "", "* Controller outputs held asleep through kit buffers"]
    body += driver("low", "0") + driver("high", "{vdd}")
    body += ["", "* One timing block for each we_q"]
    for data in DATA:
        nets = {port: (("high" if SLEEP_INPUTS[port] else "low") if port in SLEEP_INPUTS else f"{port}{data}") for port in ports}
        nets |= {"we_q": "high" if data else "low", "vdd": "vdd", "vss": "0"}
        body.append(f"xwe{data} " + " ".join(nets[port] for port in ports) + " timing_split")
    names = {}
    for data in DATA:
        names |= {f"t{data}_{name}": f"i(v.xwe{data}.vsupply_{name})" for name in instances}
        names |= {f"level{data}_{port}": f"v({port}{data})" for port in (*HELD_LOW, "footer_g", "kick_line")}
    body += ["", TIGHT, ".control", "op"] + [f"let {name} = {expression}" for name, expression in names.items()]
    body += [f"print {name}" for name in names] + [".endc"]
    figures = spice.run("timing", spice.deck("Kaoret sleeping timing split", body, levels=[]), list(names), minutes=10)

    # Check the column deck's held lines against the sleeping timing
    vdd = float(spice.environment()["vdd"])
    for data in DATA:
        high = [port for port in HELD_LOW if figures[f"level{data}_{port}"] > vdd / 2]
        if high:
            raise KaoretError(f"asleep with we_q {data}, timing holds {', '.join(high)} high, but the column deck holds it low")
        print(f"sleep_split: we_q {data}, timing holds " + ", ".join(f"{port} {figures[f'level{data}_{port}']:.3g} V" for port in (*HELD_LOW, "footer_g", "kick_line")), file=sys.stderr)

    print("\nSleeping timing, vdd current by instance, pA")
    print(f"{'group':<12} {'instance':<14}" + "".join(f" {'we_q ' + str(data):>11}" for data in DATA))
    totals = {}
    for group in ("stays on", "access path"):
        for name in instances:
            if (name in STAYS_ON) == (group == "stays on"):
                currents = [1e12 * figures[f"t{data}_{name}"] for data in DATA]
                print(f"{group:<12} {name:<14}" + "".join(f" {current:11.4g}" for current in currents))
                for data, current in zip(DATA, currents):
                    totals[group, data] = totals.get((group, data), 0.0) + current
    print()
    for data in DATA:
        print(f"timing_stays_on_pa_we{data} = {totals['stays on', data]:.5g}")
        print(f"timing_access_pa_we{data} = {totals['access path', data]:.5g}")
        print(f"timing_total_na_we{data} = {1e-3 * (totals['stays on', data] + totals['access path', data]):.5g}")


def main():
    if sys.argv[1:]:
        sys.exit(f"sleep_split: unknown arguments {' '.join(sys.argv[1:])}")

    # Timing first, since it checks the column's held lines
    split_timing()

    # Settle the sleeping array at code 0 for the rail
    rail = sleep_decks.settled_mv(code=0)
    print(f"sleep_split: settled code 0 rail {rail:.2f} mV", file=sys.stderr)
    print(f"settled_rail_mv = {rail:.2f}")
    split_column(nodes.simulated(), rail / 1000)


if __name__ == "__main__":
    spice.bench_main("sleep_split", main)
