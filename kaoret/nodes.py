"""Node names in the netlist that is simulated."""

import functools
import os
import pathlib
import re
import tomllib

from kaoret.errors import KaoretError

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "kaoret.toml"
_SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)\s+(.*)$", re.I)
_ENDS = re.compile(r"^\s*\.ends\b", re.I)
KIT_CELL_PREFIX = "sky130_fd_sc_hd__"


def subcircuits(text):
    """{name: (ports, body lines)} of every subcircuit in a netlist, with continuation lines joined.

    A subcircuit defined twice keeps its first definition, which is the one that ngspice simulates.
    """
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    found, current = {}, None
    for line in lines:
        if match := _SUBCKT.match(line):
            # Keep the first definition, as ngspice does
            name = match.group(1).lower()
            ports = [word for word in match.group(2).split() if "=" not in word]
            current = None if name in found else name
            found.setdefault(name, (ports, []))
        elif _ENDS.match(line):
            current = None
        elif current and line.strip() and not line.lstrip().startswith("*"):
            found[current][1].append(line)
    return found


def is_flat(body):
    """True for a body that instantiates kit devices alone, as an extracted netlist does."""
    instances = [line.split() for line in body if line.lstrip()[:1].lower() == "x"]
    models = [next((word for word in words[1:] if word.lower().startswith("sky130_")), None) for words in instances]
    return bool(instances) and all(models)


def nets(body):
    """Every net named on the device lines of a flat body."""
    found = set()
    for line in body:
        words = [word for word in line.split() if "=" not in word]
        if words and words[0][:1].lower() in "xcrm":
            found.update(word.lower() for word in words[1:])
    return found


class Netlist:
    """The listed cells that signoff hands a bench, and the names of their inner nodes."""

    def __init__(self, text):
        self.cells = subcircuits(text)
        self._nets = {}

    def kit_cells_without_junctions(self):
        """Kit standard cells whose simulated definition has a device without drain and source areas and perimeters."""
        found = []
        for name, (_, body) in self.cells.items():
            if name.startswith(KIT_CELL_PREFIX):
                devices = [line.lower().split() for line in body if re.search(r"\bsky130_fd_pr__", line)]
                if not devices or any(not {"ad", "as", "pd", "ps"} <= {word.split("=")[0] for word in words if "=" in word} for words in devices):
                    found.append(name)
        return sorted(found)

    def flat(self, cell):
        return cell in self.cells and is_flat(self.cells[cell][1])

    def inner(self, cell, path):
        """Name of a schematic node path (xcell3.q) inside one instance of cell, checked against a flat cell's nets."""
        if not self.flat(cell):
            return path
        if cell not in self._nets:
            self._nets[cell] = nets(self.cells[cell][1])
        name = path.replace(".", "_")
        if name.lower() not in self._nets[cell]:
            raise KaoretError(f"node {path} of {cell} is {name} once extracted, but the simulated netlist has no such net")
        return name

    def access_devices(self, row):
        """(instance path inside a column, width, length) of both access devices of one row's cell.

        A flat column is searched for the nfets that the row's wordline gates onto a bitline,
        because extraction renumbers its devices.
        """
        if not self.flat("column"):
            line = next((line.split() for line in self.cells["halfcell"][1] if line.split()[0].lower() == "xpg"), None)
            if line is None:
                raise KaoretError("no device xpg in the schematic halfcell")
            return [(f"xcell{row}.{half}.xpg", *_sizes(line)) for half in ("xleft", "xright")]
        found = []
        for line in self.cells["column"][1]:
            words = line.split()
            if len(words) > 5 and words[5].lower() == "sky130_fd_pr__nfet_01v8" and words[2].lower() == f"wl{row}":
                if {words[1].lower(), words[3].lower()} & {"bl", "blb"}:
                    found.append((words[0].lower(), *_sizes(words)))
        if len(found) != 2:
            raise KaoretError(f"the extracted column has {len(found)} access devices on wl{row}, not 2")
        return found

    def storage(self, prefix, word_of_row, rows=16, columns=16):
        """(high, low) node of every cell under the array instance prefix, row by row, for the word stored in each row."""
        pairs = []
        for row in range(rows):
            word = word_of_row(row)
            for column in range(columns):
                q, qb = (f"{prefix}xcolumn{column}." + self.inner("column", f"xcell{row}.{node}") for node in ("q", "qb"))
                pairs.append((q, qb) if word >> column & 1 else (qb, q))
        return pairs


def _sizes(words):
    """(width, length) in um from the parameters of one device line."""
    sizes = dict(word.lower().split("=") for word in words if "=" in word)
    return float(sizes["w"]), float(sizes["l"])


@functools.cache
def _read(path):
    return Netlist(pathlib.Path(path).read_text())


def simulated():
    """The netlist of the running command bench, or the drawn cells that signoff/kaoret.toml will simulate."""
    if "SIGNOFF_NETLIST" in os.environ:
        return _read(os.environ["SIGNOFF_NETLIST"])
    return Netlist(drawn_stand_in())


def drawn_stand_in():
    """A netlist that declares each drawn cell of signoff/kaoret.toml flat, from signoff's own extraction of it.

    Plain decks are written before signoff runs, so they read the extraction that
    `signoff extract` leaves in build/extracted, and fail when it is missing.
    """
    config = tomllib.loads(CONFIG.read_text())
    text = []
    for cell in config.get("cell", []):
        if cell.get("layout"):
            path = ROOT / "build" / "extracted" / f"{cell['name']}.spice"
            if not path.exists():
                raise KaoretError(f"{cell['name']} is drawn but {path.relative_to(ROOT)} is missing; run make extracted")
            text.append(path.read_text())
    return "\n".join(text)
