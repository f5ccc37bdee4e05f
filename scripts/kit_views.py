#!/usr/bin/env python3
"""Kit cell views with their wiring."""

import argparse
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "cells" / "kit_cells.toml"
EXTRACTING_CONFIG = "signoff/core.toml"
KIT_CELL = re.compile(r"sky130_fd_sc_hd__\w+")
RAILS = {"VGND", "VNB", "VPB", "VPWR"}
GROUND = "VGND"


class ViewError(Exception):
    pass


def progress(text):
    print(f"kit_views: {text}", file=sys.stderr, flush=True)


def kit_cells(config=CONFIG):
    """{kit cell: the view that cells/kit_cells.toml names as its extraction}."""
    cells = {}
    for entry in tomllib.loads(config.read_text()).get("cell", []):
        name = entry.get("name", "")
        if KIT_CELL.fullmatch(name):
            if not entry.get("extracted"):
                raise ViewError(f"{config.name}: kit cell {name} names no extracted view")
            cells[name] = ROOT / entry["extracted"]
    if not cells:
        raise ViewError(f"{config.name} lists no kit cell")
    return cells


def grounded(text, name):
    """The extracted subcircuit with each capacitor between two signal nets split into one to VGND at each end.

    Rail-to-rail capacitors stay as they are. Every net keeps the whole of its wiring
    capacitance, and the supply current of a net that switches against a quiet
    neighbour is unchanged.
    """
    if f".subckt {name} " not in text:
        raise ViewError(f"the extraction holds no .subckt {name}")
    lines, inside, split = [], False, 0
    for line in text.splitlines():
        words = line.split()
        if words[:2] == [".subckt", name]:
            inside = True
            ports = set(words[2:])
            if not RAILS <= ports:
                raise ViewError(f"{name} has no port {', '.join(sorted(RAILS - ports))}")
        elif words[:1] == [".ends"]:
            inside = False
        elif inside and words and words[0][0] in "Cc":
            if len(words) != 4:
                raise ViewError(f"{name}: cannot read the capacitor '{line}'")
            first, second, farads = words[1:]
            if first not in RAILS and second not in RAILS:
                lines += [f"Cg{split}a {first} {GROUND} {farads}", f"Cg{split}b {second} {GROUND} {farads}"]
                split += 1
                continue
        lines.append(line)
    return "\n".join(lines) + "\n", split


def main(argv=None):
    parser = argparse.ArgumentParser(description="Extract the kit cells that the macro uses and tie their coupling capacitance to ground.")
    parser.parse_args(argv)
    cells = kit_cells()

    # Extract each kit cell from the kit's layout, as signoff does for a drawn block
    progress(f"extracting {len(cells)} kit cells through {EXTRACTING_CONFIG}")
    done = subprocess.run(["signoff", "extract", EXTRACTING_CONFIG, *cells], cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0 or "FAIL" in done.stdout:
        sys.stderr.write(done.stdout + done.stderr)
        raise ViewError(f"signoff extract exited with {done.returncode}")

    # Write each view with its coupling to ground
    for name, target in cells.items():
        source = ROOT / "build" / "extracted" / f"{name}.spice"
        if not source.is_file():
            raise ViewError(f"signoff extract wrote no {source.relative_to(ROOT)}")
        text, split = grounded(source.read_text(), name)
        header = f"* {name}, extracted by Magic through signoff extract, coupling capacitance tied to {GROUND} by scripts/kit_views.py\n"
        target.parent.mkdir(parents=True, exist_ok=True)
        target.write_text(header + text)
        progress(f"wrote {target.relative_to(ROOT)} with {split} coupling capacitors split")


if __name__ == "__main__":
    try:
        main()
    except ViewError as error:
        sys.exit(f"kit_views: error: {error}")
