"""The macro with a supply source on each block's vdd."""

from kaoret import nodes
from kaoret.errors import KaoretError

# Block of each instance, by the level that holds it
BLOCKS = {
    "kaoret": {"xctrl": "controller", "xtiming": "timing", "xdecoder": "decoder", "xtest_input": "test", "xbuffer": "test"},
    "array": {"xsleep": "sleep"},
}
ARRAY_DEFAULT = "columns"
NAMES = ["columns", "sleep", "timing", "decoder", "controller", "test"]


def _level(name):
    ports, body = nodes.subcircuits((nodes.ROOT / "cells" / f"{name}.sp").read_text())[name]
    if "vdd" not in ports:
        raise KaoretError(f"cells/{name}.sp: subcircuit {name} has no vdd port")
    return ports, body


def _instance_supply(words, supply):
    """An instance line's words with its vdd node renamed, or as they are where it has none."""
    found = [index for index, word in enumerate(words[1:-1], start=1) if word.lower() == "vdd"]
    if len(found) > 1:
        raise KaoretError(f"instance {words[0]} connects vdd {len(found)} times")
    if not found:
        return words
    return words[:found[0]] + [supply] + words[found[0] + 1:]


def split_subcircuits():
    """Lines of kaoret_split and array_split: the same netlists with one vdd port for each block.

    The instance names are kept, so every inner node keeps its path (xdut.xarray.vgnd).
    """
    array_ports, array_body = _level("array")
    array_supplies = [ARRAY_DEFAULT, "sleep"]
    lines = [".subckt array_split " + " ".join(" ".join(f"vdd_{name}" for name in array_supplies) if port == "vdd" else port for port in array_ports)]
    for line in array_body:
        words = line.split()
        if words[0].lower().startswith("x"):
            words = _instance_supply(words, "vdd_" + BLOCKS["array"].get(words[0].lower(), ARRAY_DEFAULT))
        lines.append(" ".join(words))
    lines.append(".ends array_split")

    macro_ports, macro_body = _level("kaoret")
    lines.append(".subckt kaoret_split " + " ".join(" ".join(f"vdd_{name}" for name in NAMES) if port == "vdd" else port for port in macro_ports))
    for line in macro_body:
        words = line.split()
        name = words[0].lower()
        if name == "xarray":
            if words[-1].lower() != "array":
                raise KaoretError("xarray in cells/kaoret.sp is not an array instance")
            words = _instance_supply(words, " ".join(f"vdd_{supply}" for supply in array_supplies))
            words[-1] = "array_split"
        elif name.startswith("x"):
            if name not in BLOCKS["kaoret"]:
                raise KaoretError(f"instance {words[0]} of cells/kaoret.sp belongs to no block")
            words = _instance_supply(words, "vdd_" + BLOCKS["kaoret"][name])
        lines.append(" ".join(words))
    lines.append(".ends kaoret_split")
    return lines


def sources():
    """A zero-volt source from vdd to each block's supply, named v<block>."""
    return [f"v{name} vdd vdd_{name} 0" for name in NAMES]


def check_sum(total, blocks, unit):
    """Refuse a breakdown whose blocks miss the macro's supply current by more than 1%."""
    found = sum(blocks.values())
    print(f"supplies: blocks sum to {found:.4g} {unit} against {total:.4g} {unit} from vdd", flush=True)
    if abs(found - total) > 0.01 * abs(total):
        raise KaoretError(f"blocks sum to {found:.4g} {unit}, more than 1% from the macro's {total:.4g} {unit}")
