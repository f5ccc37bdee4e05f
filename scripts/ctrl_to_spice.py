#!/usr/bin/env python3
"""Controller netlist as SPICE."""

import argparse
import fnmatch
import json
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TOP = "kaoret_ctrl"
SOURCE = "rtl/kaoret_ctrl.sv"
LIBERTY = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
KIT_SPICE = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
CELL_PREFIX = "sky130_fd_sc_hd__"
TIE_CELL = "sky130_fd_sc_hd__conb_1"
BUFFER_CELL = "sky130_fd_sc_hd__buf_2"

# Probe cells carry metal on every layer, lpflow cells need a second supply, and delay cells only waste area.
DONT_USE = ["*probe*", "*lpflow*", "*clkdly*", "*dlygate*", "*dlymetal*"]

SUPPLIES = {"VGND": "vss", "VNB": "vss", "VPWR": "vdd", "VPB": "vdd"}

# Estimated wire load of each net, in fF, from the number of cell pins that it reaches
# A fit to the routed controller's nets as OpenRCX extracts them in the flow bench: 1.6 fF
# for one load, 4 fF for four and about 6 fF for seven.
WIRE_BASE_FF = 0.7
WIRE_PER_LOAD_FF = 0.9

EXPECTED_PORTS = (["clk", "rst_n", "cs", "we", "sleep"] + [f"addr{i}" for i in range(4)] + [f"din{i}" for i in range(16)]
                  + ["ready", "access", "we_q"] + [f"addr_q{i}" for i in range(4)] + [f"din_q{i}" for i in range(16)]
                  + ["footer_en", "kick", "vdd", "vss"])

YOSYS_SCRIPT = """\
read_liberty -lib {liberty}
read_slang {source} --top {top}
hierarchy -check -top {top}
synth -top {top} -flatten
dfflibmap -liberty {liberty} {dont_use}
abc -liberty {liberty} {dont_use}
opt_clean
hilomap -hicell {tie} HI -locell {tie} LO
insbuf -buf {buffer} A X
opt_clean -purge
rename -enumerate
check -assert -mapped
stat -liberty {liberty}
write_verilog -noattr {verilog}
write_json {json}
"""


class ConversionError(Exception):
    pass


def progress(text):
    print(f"ctrl_to_spice: {text}", file=sys.stderr, flush=True)


def kit_path(relative):
    if not os.environ.get("PDK_ROOT"):
        raise ConversionError("PDK_ROOT is not set")
    path = Path(os.environ["PDK_ROOT"]) / relative
    if not path.is_file():
        raise ConversionError(f"missing kit file {path}")
    return path


def synthesise(build):
    """Map the RTL onto the kit's cells with Yosys and return the netlist as JSON."""
    liberty = kit_path(LIBERTY)
    source = ROOT / SOURCE
    if not source.is_file():
        raise ConversionError(f"missing {SOURCE}")
    script = build / f"{TOP}.ys"
    verilog = build / f"{TOP}.v"
    netlist = build / f"{TOP}.json"
    log = build / f"{TOP}.yosys.log"
    dont_use = " ".join(f"-dont_use {pattern}" for pattern in DONT_USE)
    script.write_text(YOSYS_SCRIPT.format(liberty=liberty, source=source, top=TOP, dont_use=dont_use,
                                          tie=TIE_CELL, buffer=BUFFER_CELL, verilog=verilog, json=netlist))
    for path in (verilog, netlist):
        path.unlink(missing_ok=True)

    # Run Yosys with TMPDIR and TERM set
    environment = dict(os.environ, TMPDIR="/tmp", TERM=os.environ.get("TERM") or "dumb")
    progress(f"synthesising {SOURCE} onto sky130_fd_sc_hd")
    try:
        result = subprocess.run(["yosys", "-q", "-l", str(log), "-s", str(script)], cwd=ROOT, env=environment,
                                capture_output=True, text=True, timeout=300)
    except FileNotFoundError as error:
        raise ConversionError(f"yosys: {error}") from error
    except subprocess.TimeoutExpired as error:
        raise ConversionError("yosys gave no result within 300 s") from error
    if result.returncode != 0 or not netlist.is_file():
        sys.stderr.write(result.stdout + result.stderr)
        raise ConversionError(f"yosys exited with {result.returncode}, see {log}")
    return json.loads(netlist.read_text())


def read_pin_orders(text):
    """Map each .subckt of the kit's cell SPICE to its pin list, continuation lines included."""
    joined = re.sub(r"\n\+", " ", text)
    orders = {}
    for line in joined.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            name = words[1]
            pins = [word for word in words[2:] if "=" not in word]
            if name in orders and orders[name] != pins:
                raise ConversionError(f"{name} is defined twice with different pins")
            orders.setdefault(name, pins)
    if not orders:
        raise ConversionError("no .subckt line found in the kit's cell SPICE")
    return orders


def clean_name(name):
    """Make a net or instance name that SPICE reads as one plain word."""
    name = name.lstrip("\\")
    name = re.sub(r"\[(\d+)\]$", r"\1", name)
    name = re.sub(r"[^A-Za-z0-9_]", "_", name)
    if not name:
        raise ConversionError("empty name")
    return name


def bit_names(name, entry):
    """Name every bit of a wire, index appended for a bus, as addr0 for addr[0]."""
    bits = entry["bits"]
    if len(bits) == 1 and entry.get("offset", 0) == 0:
        return [(bits[0], clean_name(name))]
    offset = entry.get("offset", 0)
    indices = [offset + (len(bits) - 1 - i if entry.get("upto") else i) for i in range(len(bits))]
    return [(bit, f"{clean_name(name)}{index}") for bit, index in zip(bits, indices)]


def to_spice(module, pin_orders, top, header):
    """Write one flattened, mapped Yosys JSON module as a SPICE subcircuit of the kit's cells."""
    nets = {}
    taken = {}

    def claim(bit, name, what):
        if isinstance(bit, str):
            raise ConversionError(f"{what} is tied to the constant '{bit}', which no tie cell drives")
        if name in taken and taken[name] != bit:
            raise ConversionError(f"two nets would both be called {name}")
        if bit in nets:
            return
        nets[bit] = name
        taken[name] = bit

    # Name the ports first, in their declared order
    ports = []
    for name, entry in module["ports"].items():
        for bit, bit_name in bit_names(name, entry):
            if bit in nets and nets[bit] in ports:
                raise ConversionError(f"ports {nets[bit]} and {bit_name} are one net, so a buffer is missing")
            claim(bit, bit_name, f"port {bit_name}")
            ports.append(bit_name)
    for supply in ("vdd", "vss"):
        if supply in taken:
            raise ConversionError(f"the design has its own signal called {supply}")
        ports.append(supply)
        taken[supply] = supply

    # Name the remaining nets, public ones before private
    for name, entry in sorted(module.get("netnames", {}).items(), key=lambda item: (item[1].get("hide_name", 0), item[0])):
        for bit, bit_name in bit_names(name, entry):
            if not isinstance(bit, str) and bit not in nets:
                claim(bit, bit_name if not entry.get("hide_name") else f"n{bit}", f"net {bit_name}")

    # Write one line per cell in the kit's pin order
    lines, loads = [], {}
    for instance, cell in sorted(module["cells"].items(), key=lambda item: natural_key(clean_name(item[0]))):
        kind = cell["type"]
        if not kind.startswith(CELL_PREFIX) or kind not in pin_orders:
            raise ConversionError(f"cell {instance} of type {kind} is not a sky130_fd_sc_hd cell")
        if any(fnmatch.fnmatch(kind, pattern) for pattern in DONT_USE):
            raise ConversionError(f"cell {instance} is a {kind}, which is not to be used")
        connections = cell["connections"]
        directions = cell.get("port_directions", {})
        unknown = sorted(set(connections) - set(pin_orders[kind]))
        if unknown:
            raise ConversionError(f"{kind} has no pin {', '.join(unknown)} in the kit's SPICE")
        words = []
        for pin in pin_orders[kind]:
            if pin in SUPPLIES:
                words.append(SUPPLIES[pin])
            elif pin in connections:
                bits = connections[pin]
                if len(bits) != 1:
                    raise ConversionError(f"pin {pin} of {instance} has {len(bits)} bits")
                claim(bits[0], f"n{bits[0]}", f"pin {pin} of {instance}")
                words.append(nets[bits[0]])
            elif directions.get(pin) == "output":
                words.append(f"{clean_name(instance)}_{pin.lower()}_open")
            else:
                raise ConversionError(f"input {pin} of {instance} ({kind}) is not connected")
        lines.append(f"x{clean_name(instance)} {' '.join(words)} {kind}")
        for pin, net in zip(pin_orders[kind], words):
            if pin not in SUPPLIES and not net.endswith("_open") and directions.get(pin) != "output":
                loads[net] = loads.get(net, 0) + 1
    if not lines:
        raise ConversionError(f"module {top} has no cells")

    # Add each net's estimated wire
    lines.append("* Estimated wire loads")
    for net in sorted(set(nets.values()), key=natural_key):
        farads = WIRE_BASE_FF + WIRE_PER_LOAD_FF * loads.get(net, 0)
        lines.append(f"cwire_{net} {net} vss {farads:.2f}f")

    text = [*header, "", f".subckt {top} " + " ".join(ports[:12])]
    text += ["+ " + " ".join(ports[start:start + 12]) for start in range(12, len(ports), 12)]
    return "\n".join([*text, *lines, f".ends {top}", ""]), ports


def natural_key(name):
    return [int(part) if part.isdigit() else part for part in re.split(r"(\d+)", name)]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Synthesise the controller and write it as SPICE of the kit's cells.")
    parser.add_argument("--commit", action="store_true", help="also write the committed copy cells/kaoret_ctrl.sp")
    parser.add_argument("copy", nargs="?", help="another path to write the same SPICE to")
    args = parser.parse_args(argv)

    build = ROOT / "build" / "rtl"
    build.mkdir(parents=True, exist_ok=True)
    design = synthesise(build)
    # Skip the Liberty cells, which Yosys lists as black boxes
    modules = {name: module for name, module in design.get("modules", {}).items()
               if not int(module.get("attributes", {}).get("blackbox", 0) or 0)}
    if TOP not in modules:
        raise ConversionError(f"the Yosys netlist has no module {TOP}")
    if len(modules) != 1:
        raise ConversionError(f"the Yosys netlist is not flat: {', '.join(sorted(modules))}")

    progress("reading pin orders from the kit's cell SPICE")
    pin_orders = read_pin_orders(kit_path(KIT_SPICE).read_text(errors="replace"))

    module = modules[TOP]
    count = len(module["cells"])
    header = ["* Kaoret controller, gate level",
              f"* Generated by scripts/ctrl_to_spice.py from {SOURCE}. Do not edit it by hand.",
              f"* {count} cells of sky130_fd_sc_hd, mapped with the tt 25 C 1.80 V Liberty"]
    text, ports = to_spice(module, pin_orders, TOP, header)
    if ports != EXPECTED_PORTS:
        raise ConversionError(f"port order {' '.join(ports)} differs from the macro's: {' '.join(EXPECTED_PORTS)}")

    # Write the build copy, then any committed copy
    outputs = [build / f"{TOP}.sp"]
    if args.commit:
        outputs.append(ROOT / "cells" / f"{TOP}.sp")
    if args.copy:
        outputs.append(Path(args.copy))
    for path in outputs:
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
        progress(f"wrote {path} with {count} cells")


if __name__ == "__main__":
    try:
        main()
    except (ConversionError, json.JSONDecodeError, KeyError) as error:
        print(f"ctrl_to_spice: error: {error}", file=sys.stderr)
        sys.exit(1)
