import re

import pytest

from kaoret import macro_decks, nodes, sleep_decks
from kaoret.stimulus import pwl, word


def test_every_address_holds_its_own_word():
    print("stimulus: 16 distinct words, so an aliased row cannot pass")
    assert len({word(address) for address in range(16)}) == 16


def test_active_rereads_every_address_after_the_alternating_cycles():
    print("stimulus: all 16 words read again after the 32 alternating cycles")
    deck = "\n".join(macro_decks.active())
    assert deck.count("let reread_errors = reread_errors +") == 16
    assert "from=40n to=680n" in deck


def test_pwl_holds_levels_between_changes():
    print("stimulus: a bit that rises at 10 ns and falls at 50 ns")
    assert pwl([(10.0, 1), (30.0, 1), (50.0, 0)]) == "0 0 10n 0 10.1n {vdd} 50n {vdd} 50.1n 0 1 0"


def test_checkerboard_alternates_by_row_and_column():
    print("stimulus: checkerboard rows 0xAAAA and 0x5555, inverse swaps them")
    assert [sleep_decks.checkerboard(row) for row in range(3)] == [0xAAAA, 0x5555, 0xAAAA]
    assert sleep_decks.checkerboard(0, inverse=True) == 0x5555


def test_every_stored_node_pair_is_listed_once():
    print("stimulus: 256 cells, each with its high node first")
    pairs = sleep_decks.cell_nodes()
    assert len(pairs) == 256 and len({high for high, _ in pairs}) == 256
    inner = nodes.simulated().inner
    assert pairs[0] == (f"v(xarray.xcolumn0.{inner('column', 'xcell0.qb')})", f"v(xarray.xcolumn0.{inner('column', 'xcell0.q')})")
    assert pairs[1] == (f"v(xarray.xcolumn1.{inner('column', 'xcell0.q')})", f"v(xarray.xcolumn1.{inner('column', 'xcell0.qb')})")


def test_sleeping_array_connects_every_port_of_the_array():
    print("stimulus: the sleeping array's instance has as many nodes as cells/array.sp has ports")
    ports, _ = nodes.subcircuits((nodes.ROOT / "cells" / "array.sp").read_text())["array"]
    line = next(line for line in sleep_decks.netlist() if line.startswith("xarray "))
    assert len(line.split()) - 2 == len(ports)


@pytest.mark.parametrize("bench", ["active", "read_access"])
def test_sense_breakpoints_keep_clear_of_the_stimulus_corners(bench):
    print(f"stimulus: every sense-enable breakpoint of {bench} at least 50 ps from a clock or input corner")
    lines = [line for line in "\n".join(getattr(macro_decks, bench)()).splitlines() if line.startswith("v") and "pwl(" in line]
    steps = [float(time) for time in re.findall(r"([0-9.]+)n", next(line for line in lines if line.startswith("vsense_steps")))]
    corners = {float(time) for line in lines if not line.startswith("vsense_steps") for time in re.findall(r"([0-9.]+)n", line)}
    assert min(abs(step - corner) for step in steps for corner in corners) >= 0.05 - 1e-9


def test_read_access_breakpoints_cover_the_far_sense_enable_at_20_ps():
    print("stimulus: read_access breakpoints 20 ps apart over the far read's sense-enable window, and none elsewhere")
    stimulus, far_edge, _ = macro_decks.read_stimulus()
    line = next(line for line in stimulus.sources() if line.startswith("vsense_steps"))
    steps = sorted(float(time) for time in re.findall(r"([0-9.]+)n", line))
    far = stimulus.edge_ns(far_edge)
    assert steps[0] == pytest.approx(far + 1.2) and steps[-1] == pytest.approx(far + 4.0)
    assert len(steps) == 141
    assert max(b - a for a, b in zip(steps, steps[1:])) == pytest.approx(0.02)


def test_a_timing_read_access_keeps_the_breakpoints_of_the_other_benches():
    print("stimulus: without the split, both reads get 0.4 ns breakpoints and the deck reads no latch and writes no wave")
    stimulus, far_edge, _ = macro_decks.read_stimulus(split=False)
    line = next(line for line in stimulus.sources() if line.startswith("vsense_steps"))
    steps = sorted(float(time) for time in re.findall(r"([0-9.]+)n", line))
    reads = [stimulus.edge_ns(number) for number, _ in stimulus.reads]
    assert len(steps) == 16 and all(sum(edge < step < edge + 4.1 for step in steps) == 8 for edge in reads)
    assert min(b - a for a, b in zip(steps, steps[1:])) == pytest.approx(0.4)
    deck = "\n".join(macro_decks.read_access(split=False))
    assert "print access_ns bit_errors wordline_peak_mv" in deck
    assert "latch_split_mv" not in deck and "wrdata" not in deck
