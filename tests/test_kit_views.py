import importlib.util
from pathlib import Path

import pytest

from kaoret import nodes

ROOT = Path(__file__).resolve().parent.parent

spec = importlib.util.spec_from_file_location("kit_views", ROOT / "scripts" / "kit_views.py")
kit_views = importlib.util.module_from_spec(spec)
spec.loader.exec_module(kit_views)

INVERTER = """\
* sky130_fd_sc_hd__inv_1, extracted by Magic
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.169 ps=1.82 w=0.65 l=0.15
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.52 as=0.26 ps=2.52 w=1 l=0.15
Cw0 A VNB 1.3e-16
Cw1 A Y 4.8e-17
Cw2 VGND VNB 2.4e-16
Cw3 VPWR Y 1.3e-16
.ends sky130_fd_sc_hd__inv_1
"""


def capacitors(text):
    return [line.split()[1:] for line in text.splitlines() if line.startswith("C")]


def test_coupling_between_signals_goes_to_ground_at_both_ends():
    print("kit views: A to Y becomes A to VGND and Y to VGND, each whole, and the rail capacitors stay")
    text, split = kit_views.grounded(INVERTER, "sky130_fd_sc_hd__inv_1")
    assert split == 1
    found = capacitors(text)
    assert ["A", "VGND", "4.8e-17"] in found and ["Y", "VGND", "4.8e-17"] in found
    assert ["A", "VNB", "1.3e-16"] in found and ["VGND", "VNB", "2.4e-16"] in found and ["VPWR", "Y", "1.3e-16"] in found
    assert not any({"A", "Y"} == set(pair[:2]) for pair in found)
    assert sum(line.startswith("X") for line in text.splitlines()) == 2


def test_missing_cell_or_garbled_capacitor_fails():
    print("kit views: another cell's name, a capacitor without its value, or a cell without VPB fails")
    with pytest.raises(kit_views.ViewError, match="no .subckt sky130_fd_sc_hd__inv_2"):
        kit_views.grounded(INVERTER, "sky130_fd_sc_hd__inv_2")
    with pytest.raises(kit_views.ViewError, match="cannot read the capacitor"):
        kit_views.grounded(INVERTER.replace("Cw1 A Y 4.8e-17", "Cw1 A Y"), "sky130_fd_sc_hd__inv_1")
    with pytest.raises(kit_views.ViewError, match="no port VPB"):
        kit_views.grounded(INVERTER.replace(" VPB VPWR Y\n", " VPWR Y\n", 1), "sky130_fd_sc_hd__inv_1")


def test_every_kit_cell_names_its_view():
    print("kit views: cells/kit_cells.toml gives every kit cell a view under build/kitcells")
    cells = kit_views.kit_cells()
    assert "sky130_fd_sc_hd__dfrtp_1" in cells and "sky130_fd_sc_hd__buf_2" in cells
    assert all(path == ROOT / "build" / "kitcells" / f"{name}.spice" for name, path in cells.items())


def test_plain_kit_cells_are_found_in_the_simulated_netlist():
    print("nodes: the first definition of each kit cell counts, and one without ad, as, pd and ps is plain")
    plain = INVERTER.replace(" ad=0.169 pd=1.82 as=0.169 ps=1.82", "")
    assert nodes.Netlist(INVERTER + plain).kit_cells_without_junctions() == []
    assert nodes.Netlist(plain + INVERTER).kit_cells_without_junctions() == ["sky130_fd_sc_hd__inv_1"]
    assert nodes.Netlist(INVERTER.replace(" ps=2.52", "")).kit_cells_without_junctions() == ["sky130_fd_sc_hd__inv_1"]


def test_deck_refuses_a_netlist_with_plain_kit_cells(bench_folder):
    print("spice: a deck on a netlist whose inv_1 has no junction areas fails, and one with them is written")
    from kaoret import spice
    from kaoret.errors import KaoretError
    (bench_folder / "cells.spice").write_text(INVERTER.replace(" ad=0.169 pd=1.82 as=0.169 ps=1.82", ""))
    nodes._read.cache_clear()
    with pytest.raises(KaoretError, match="simulates sky130_fd_sc_hd__inv_1 without junction areas"):
        spice.deck("title", [], levels=[])
    (bench_folder / "cells.spice").write_text(INVERTER)
    nodes._read.cache_clear()
    assert spice.deck("title", [], levels=[]).startswith("title\n")
