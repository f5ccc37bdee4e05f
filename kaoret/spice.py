"""ngspice runs for the command benches."""

import os
import pathlib
import re
import subprocess
import sys

from kaoret import nodes
from kaoret.errors import KaoretError
from kaoret.readout import check_op_fallback, parse_figures, require

ROOT = pathlib.Path(__file__).resolve().parent.parent
LEVELS = ["bitcell", "column", "array", "kaoret"]
_ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such command|undefined parameter", re.I | re.M)


def environment():
    """Header, netlist and run folder that signoff hands a command bench."""
    try:
        return {name: os.environ[f"SIGNOFF_{name.upper()}"] for name in ("header", "netlist", "dir", "vdd", "temp", "corner")}
    except KeyError as missing:
        raise KaoretError(f"{missing} is not set; run this bench through signoff") from None


def mismatch_sample():
    """True in a run of one mismatch sample, where signoff sets the sample's seed."""
    return bool(os.environ.get("SIGNOFF_SEED", "").strip())


def deck(title, body, levels=LEVELS, netlist=True):
    """A deck around the signoff header and netlist, with the levels above the listed cells.

    Without the netlist the deck must include its own cells, as a schematic-only diagnostic does.
    """
    env = environment()
    lines = [title, f'.include "{env["header"]}"'] + ([f'.include "{env["netlist"]}"'] if netlist else [])

    # Leave out a level that the netlist already defines, such as the drawn column's extraction
    if netlist:
        simulated = nodes.simulated()
        levels = [level for level in levels if level not in simulated.cells]

        # Refuse kit cells without junctions, as the kit's plain netlists give them
        if plain := simulated.kit_cells_without_junctions():
            raise KaoretError(f"the netlist simulates {', '.join(plain)} without junction areas; list each in cells/kit_cells.toml and in the bench's cells")
    lines += [f'.include "{ROOT / "cells" / level}.sp"' for level in levels]
    return "\n".join(lines + body + [".end", ""])


def run(name, text, wanted, minutes=40, optional=()):
    """Run one deck in the bench's folder and return the wanted figures that it prints, and those of optional that it prints.

    Any ngspice error, a non-zero exit, or an operating point that fell back to a
    transient one fails the run.
    """
    folder = pathlib.Path(environment()["dir"])
    path = folder / f"{name}.sp"
    path.write_text(text)
    print(f"spice: running {path.name}", flush=True)
    try:
        done = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=folder, timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise KaoretError(f"{name}: ngspice ran over {minutes} minutes") from None
    log = done.stdout + "\n" + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0:
        raise KaoretError(f"{name}: ngspice exited {done.returncode}; see {folder / (name + '.log')}")
    if match := _ERROR.search(log):
        raise KaoretError(f"{name}: ngspice reported '{match.group(0).strip()}'; see {folder / (name + '.log')}")
    check_op_fallback(log)
    # Keep only the wanted names, because the kit's model warnings also read as "name = value"
    pattern = re.compile(r"^\s*(" + "|".join(map(re.escape, [*wanted, *optional])) + r")\s*=")
    printed = "\n".join(line for line in done.stdout.splitlines() if pattern.match(line))
    try:
        figures = parse_figures(printed)
        return require(figures, wanted) | {key: value for key, value in figures.items() if key in optional}
    except KaoretError as error:
        raise KaoretError(f"{name}: {error}") from None


def bench_main(name, main):
    """Run a command bench's main, and exit non-zero naming the bench on any error of the package."""
    try:
        main()
    except KaoretError as error:
        sys.exit(f"{name}: {error}")
