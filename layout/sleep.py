# Sleep block layout

import argparse
import os

import klayout.db as db

from devices import ENDCAP, IMPLANT, LICON, cuts, label, mcon_column, new_layout, poly_contact, rect, square, stack, tap

GATE = 0.15
TO_GATE = 0.055
PITCH = LICON + 2 * TO_GATE + GATE
VIA = 0.15
EDGE = 0.06
MCON_PAD = LICON + 0.12

# Bank floorplan
DIODE = 3.2
SELECT = 0.42
UNIT_PITCH = 2.45
ROW_PITCH = DIODE + 1.8
UNITS_PER_ROW = 10
BANK_X = 4.0
BANK_Y = 2.6
BANK_RIGHT = BANK_X + UNITS_PER_ROW * UNIT_PITCH - 0.155
RAIL_WIDTH = 0.26
VGND_WIDTH = 0.36
RAILS = {"vssa": 0.75, "trim2": 1.19, "trim1": 1.63, "trim0": 2.07, "vdd": 2.51, "vgnd": 3.0}
STRIP_Y = DIODE + 0.7
BUS_X = {"vss": 0.5, "vssa": 1.04, "trim2": 1.58, "trim1": 2.12, "trim0": 2.66, "vdd": 3.2}
BUS_WIDTH = 0.29

# Right-hand column and capacitor
RIGHT_X = BANK_RIGHT + 0.755
FOOTER_FINGER = 3.36
FOOTER_FINGERS = 2
EDGE_X = RIGHT_X + 4.6
CAP_X = BANK_X + UNITS_PER_ROW * UNIT_PITCH / 2 - 0.155
CAP_HALF = 8.5
CAP_HALF_HEIGHT = 12.0

# Unit metal, relative to the unit origin
TOP_COLUMN = (0.0, 0.29)
GATE_STUB = (1.39, 1.68)
SOURCE_STUB = (1.85, 2.14)
SELECT_X = 1.43

ROWS = [
    ["dummy", "base"] + ["trim0"] * 3 + ["trim1"] * 4 + ["dummy"],
    ["dummy"] + ["trim1"] * 2 + ["trim2"] * 5 + ["dummy"],
    ["dummy"] + ["trim2"] * 7 + ["dummy"],
]


def fingers(cell, x, y, width, count, kind="n", mcon=True):
    """Fingers with every source and drain contacted, given back as contact and gate left edges and the diffusion's end."""
    device = stack(cell, kind, x, y, width, GATE, PITCH, count, [True] * (count + 1))
    if mcon:
        for centre in device["contacts"]:
            mcon_column(cell, centre, y + 0.1, y + width - 0.1)
    columns = [centre - LICON / 2 for centre in device["contacts"]]
    gates = [centre - GATE / 2 for centre in device["gates"]]
    return columns, gates, device["end"]


def mcon_pad(cell, x, y):
    # Land li on met1
    square(cell, "mcon", x, y, LICON)
    square(cell, "met1", x, y, MCON_PAD)


def via1(cell, x, y):
    square(cell, "via", x, y, VIA)


def ptap_strip(cell, x0, x1, y):
    # Tie the substrate with a strip 0.4 um high
    rect(cell, "tap", x0, y, x1, y + 0.4)
    rect(cell, "psdm", x0 - IMPLANT, y - IMPLANT, x1 + IMPLANT, y + 0.4 + IMPLANT)
    cuts(cell, "licon", x0 + EDGE, y + 0.115, x1 - EDGE, y + 0.285, LICON, LICON)
    rect(cell, "li", x0, y + 0.035, x1, y + 0.365)


def draw_unit(layout):
    unit = layout.create_cell("bank_unit")

    # Draw the diode pair, top device on the left
    columns, gates, _ = fingers(unit, 0, 0, DIODE, 2, mcon=False)
    cuts(unit, "mcon", columns[0], 0.155, columns[0] + LICON, DIODE - 0.155, LICON, 0.19)
    rect(unit, "met1", TOP_COLUMN[0], 0.155, TOP_COLUMN[1], DIODE)

    # Tie each gate to its drain, top pad above and bottom pad below
    rect(unit, "poly", gates[0], DIODE, gates[0] + GATE, DIODE + 0.44)
    poly_contact(unit, gates[0] + GATE / 2, DIODE + 0.275)
    rect(unit, "li", columns[0], DIODE - 0.2, columns[0] + LICON, DIODE + 0.44)
    rect(unit, "li", columns[0], DIODE + 0.11, gates[0] + 0.16, DIODE + 0.44)
    rect(unit, "poly", gates[1], -0.44, gates[1] + GATE, 0)
    poly_contact(unit, gates[1] + GATE / 2, -0.275)
    rect(unit, "li", columns[1], -0.44, gates[1] + 0.16, -0.11)
    rect(unit, "li", columns[1], -0.44, columns[1] + LICON, 0.2)
    low = columns[2]

    # Draw the select switch beside the pair, its gate pad above it
    columns, gates, _ = fingers(unit, SELECT_X, 0, SELECT, 1, mcon=False)
    rect(unit, "poly", SELECT_X - 0.02, 0.55, gates[0] + GATE, 0.88)
    poly_contact(unit, SELECT_X + 0.115, 0.715)
    mcon_pad(unit, SELECT_X + 0.115, 0.715)
    rect(unit, "met1", GATE_STUB[0], 0.57, GATE_STUB[1], RAILS["vdd"] + 0.24)

    # Join the low node to the select drain
    rect(unit, "li", low, 0.135, columns[0] + LICON, 0.375)

    # Take the select source up across the rails
    rect(unit, "mcon", columns[1], 0.125, columns[1] + LICON, 0.295)
    rect(unit, "met1", SOURCE_STUB[0], 0.065, SOURCE_STUB[1], RAILS["vdd"] + 0.24)

    rect(unit, "nsdm", -0.155, -IMPLANT, UNIT_PITCH - 0.155, DIODE + IMPLANT)
    return unit


def draw_bank(top, unit, rows_y):
    # Place the units and tie each to its rails
    for row, y in zip(ROWS, rows_y):
        for index, kind in enumerate(row):
            x = BANK_X + index * UNIT_PITCH
            top.insert(db.DCellInstArray(unit.cell_index(), db.DTrans(db.DVector(x, y))))
            top_net = "vssa" if kind == "dummy" else "vgnd"
            select_net = {"dummy": "vssa", "base": "vdd"}.get(kind, kind)
            via1(top, x + sum(TOP_COLUMN) / 2, y + RAILS[top_net])
            via1(top, x + sum(GATE_STUB) / 2, y + RAILS[select_net])
            via1(top, x + sum(SOURCE_STUB) / 2, y + RAILS["vssa"])

        # Run the rails, longer where the footer and the test gate need them
        reach = {0: ("vssa", "vgnd"), 1: ("vdd", "vgnd")}.get(rows_y.index(y), ())
        for name, offset in RAILS.items():
            right = EDGE_X - 0.4 if name in reach else BANK_RIGHT
            half = (VGND_WIDTH if name == "vgnd" else RAIL_WIDTH) / 2
            rect(top, "met2", 0.3, y + offset - half, right, y + offset + half)
            if name in BUS_X:
                via1(top, BUS_X[name], y + offset)

        # Drop the vgnd rail onto the bottom plate, clear of the capm edge
        for left, right in ((BANK_X + 0.5, CAP_X - CAP_HALF - 0.5), (CAP_X + CAP_HALF + 0.5, BANK_RIGHT - 0.5)):
            cuts(top, "via2", left, y + RAILS["vgnd"] - 0.1, right, y + RAILS["vgnd"] + 0.1, 0.2, 0.4)

    # Tie the substrate under and between the rows
    for y in [rows_y[0] - ROW_PITCH] + rows_y:
        ptap_strip(top, 0.3, EDGE_X - 0.3, y + STRIP_Y)
        rect(top, "mcon", BUS_X["vss"] - LICON / 2, y + STRIP_Y + 0.115, BUS_X["vss"] + LICON / 2, y + STRIP_Y + 0.285)

    # Join the rows with vertical buses at the left edge
    for name, x in BUS_X.items():
        if name == "vss":
            low, high = rows_y[0] - ROW_PITCH + STRIP_Y + 0.055, rows_y[-1] + STRIP_Y + 0.345
        else:
            low, high = rows_y[0] + RAILS[name] - 0.2, rows_y[-1] + RAILS[name] + 0.2
        rect(top, "met1", x - BUS_WIDTH / 2, low, x + BUS_WIDTH / 2, high)
        label(top, "met1", x, (low + high) / 2, name)


def draw_footer(top, y0):
    x, y = RIGHT_X, y0 - 0.4
    columns, gates, end = fingers(top, x, y, FOOTER_FINGER, FOOTER_FINGERS)

    # Join the gates above the fingers and contact them beyond the diffusion
    bar = y + FOOTER_FINGER + ENDCAP
    rect(top, "poly", gates[0], bar, end + 0.7, bar + 0.41)
    poly_contact(top, end + 0.45, bar + 0.205, width=0.37)
    mcon_pad(top, end + 0.45, bar + 0.205)
    label(top, "met1", end + 0.45, bar + 0.205, "footer_g")

    # Strap the sources to vssa and the drains to vgnd
    vssa = (y0 - 0.2, y0 + 1.5)
    vgnd = (y0 + 1.8, y0 + RAILS["vgnd"] + VGND_WIDTH / 2)
    rect(top, "met2", x - 0.3, vssa[0], EDGE_X - 0.4, vssa[1])
    rect(top, "met2", x - 0.3, vgnd[0], EDGE_X - 0.4, vgnd[1])
    for index, column in enumerate(columns):
        strap = vgnd if index % 2 else vssa
        cuts(top, "via", column + 0.01, strap[0] + 0.085, column + 0.16, strap[1] - 0.085, 0.15, 0.17)
        high = strap[1] if index % 2 else y + FOOTER_FINGER - 0.1
        rect(top, "met1", column - 0.06, y + 0.1, column + LICON + 0.06, high)
    label(top, "met2", EDGE_X - 0.8, sum(vssa) / 2, "vssa")


def draw_test_gate(top, y0):
    y = y0 + 0.5
    n_x, p_x = RIGHT_X, RIGHT_X + 1.6

    # Draw the n and p switches, the p one in a well tapped to vdd
    n_columns, n_gates, _ = fingers(top, n_x, y, 0.42, 1)
    p_columns, p_gates, p_end = fingers(top, p_x, y, 0.42, 1, kind="p")
    tap_x = p_end + 0.35
    tap(top, "n", tap_x + 0.21, y + 0.21, 0.42, 0.42)
    mcon_pad(top, tap_x + 0.21, y + 0.21)
    rect(top, "nwell", p_x - 0.2, y - 0.3, tap_x + 0.62, y + 0.72)

    # Contact the gates below the diffusion
    for gate, name in ((n_gates[0], "test_en"), (p_gates[0], "test_en_b")):
        rect(top, "poly", gate, y - 0.45, gate + GATE, y)
        poly_contact(top, gate + GATE / 2, y - 0.55)
        mcon_pad(top, gate + GATE / 2, y - 0.55)
        label(top, "met1", gate + GATE / 2, y - 0.55, name)

    # Take the drains to the vgnd rail and the well tap to the vdd rail
    for column in (n_columns[0], p_columns[0]):
        rect(top, "met1", column - 0.06, y, column + LICON + 0.06, y0 + RAILS["vgnd"] + 0.2)
        via1(top, column + LICON / 2, y0 + RAILS["vgnd"])
    rect(top, "met1", tap_x + 0.065, y, tap_x + 0.355, y0 + RAILS["vdd"] + 0.2)
    via1(top, tap_x + 0.21, y0 + RAILS["vdd"])
    label(top, "met2", EDGE_X - 0.8, y0 + RAILS["vgnd"], "vgnd")

    # Join the sources on the bus
    bus_y = y0 + 1.6
    for column in (n_columns[1], p_columns[1]):
        rect(top, "met1", column - 0.06, y, column + LICON + 0.06, bus_y + 0.2)
        via1(top, column + LICON / 2, bus_y)
    rect(top, "met2", n_columns[1] - 0.1, bus_y - 0.15, p_columns[1] + LICON + 0.1, bus_y + 0.15)
    label(top, "met2", (n_columns[1] + p_columns[1]) / 2 + 0.1, bus_y, "bus")


def draw_kick(top, rows_y):
    # Spread the bottom plate over the vgnd rails and centre the MIM on the bank
    # The MIM reaches past the bank rows above and below, because the drawn rail carries about 2.1 pF.
    x, y, half, half_height = CAP_X, (rows_y[0] + rows_y[-1] + DIODE) / 2, CAP_HALF, CAP_HALF_HEIGHT
    low, high = rows_y[0] + RAILS["vgnd"] - 0.3, rows_y[-1] + RAILS["vgnd"] + 0.3
    rect(top, "met3", BANK_X - 0.1, low, BANK_RIGHT - 0.145, high)
    rect(top, "met3", x - half - 0.3, y - half_height - 0.3, x + half + 0.3, y + half_height + 0.3)
    rect(top, "capm", x - half, y - half_height, x + half, y + half_height)
    rect(top, "met4", x - half, y - half_height, x + half, y + half_height)
    cuts(top, "via3", x - half + 0.2, y - half_height + 0.2, x + half - 0.2, y + half_height - 0.2, 0.2, 0.6)
    label(top, "met4", x, y, "kick_line")


def draw(path):
    layout = new_layout()
    top = layout.create_cell("sleep")
    unit = draw_unit(layout)
    rows_y = [BANK_Y + index * ROW_PITCH for index in range(len(ROWS))]

    print(f"placing {sum(map(len, ROWS))} bank units in {len(ROWS)} rows")
    draw_bank(top, unit, rows_y)
    print("drawing the footer, test gate and kick capacitor")
    draw_footer(top, rows_y[0])
    draw_test_gate(top, rows_y[1])
    draw_kick(top, rows_y)

    # Move the block's lower left corner to the origin
    box = top.dbbox()
    top.transform(db.DTrans(db.DVector(-box.left, -box.bottom)))
    box = top.dbbox()
    print(f"block is {box.width():.3f} um wide and {box.height():.3f} um high")
    layout.write(path)


def main():
    parser = argparse.ArgumentParser(description="Draw the sleep block")
    parser.add_argument("--out", default="build/layout/sleep.gds")
    arguments = parser.parse_args()
    os.makedirs(os.path.dirname(arguments.out) or ".", exist_ok=True)
    print(f"drawing sleep into {arguments.out}")
    draw(arguments.out)
    print("done")


if __name__ == "__main__":
    main()
