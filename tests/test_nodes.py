import pathlib
import re

import pytest

from kaoret import macro_decks, nodes
from kaoret.errors import KaoretError

CASES = pathlib.Path(__file__).resolve().parent / "cases"


def netlist(name):
    return nodes.Netlist((CASES / name).read_text())


def test_flat_column_maps_to_joined_names():
    print("nodes: xcell1.qb and xsense.qb of an extracted column")
    flat = netlist("column_extracted.spice")
    assert flat.flat("column")
    assert flat.inner("column", "xcell1.qb") == "xcell1_qb"
    assert flat.inner("column", "xsense.qb") == "xsense_qb"


def test_continuation_line_keeps_its_nets():
    print("nodes: a device split over a continuation line")
    assert "xcell1_q" in nodes.nets(netlist("column_extracted.spice").cells["column"][1])


def test_schematic_column_keeps_hierarchical_names():
    print("nodes: a schematic column keeps xcell1.qb")
    hierarchy = netlist("column_schematic.spice")
    assert not hierarchy.flat("column")
    assert hierarchy.inner("column", "xcell1.qb") == "xcell1.qb"


def test_unlisted_cell_keeps_hierarchical_names():
    print("nodes: a column that the netlist does not list")
    assert nodes.Netlist("").inner("column", "xcell0.q") == "xcell0.q"


def test_missing_net_fails():
    print("nodes: xcell7.q is not in a two-cell column")
    with pytest.raises(KaoretError, match="xcell7_q"):
        netlist("column_extracted.spice").inner("column", "xcell7.q")


def test_macro_decks_name_nets_of_the_drawn_column():
    print("nodes: every initial condition of the macro decks names a net of the column that signoff extracts")
    column = nodes.simulated()
    for deck in ("active", "wake", "read_access"):
        lines = [line for line in getattr(macro_decks, deck)() if line.startswith((".ic", ".nodeset"))]
        names = re.findall(r"v\(xdut\.xarray\.xcolumn\d+\.([^)]+)\)", "\n".join(lines))
        assert len(names) == 2 * (16 * 16 + 16), deck
        if column.flat("column"):
            assert set(name.lower() for name in names) <= nodes.nets(column.cells["column"][1]), deck
        else:
            assert all(re.fullmatch(r"x(cell\d+|sense)\.qb?", name) for name in names), deck
