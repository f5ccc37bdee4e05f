# SRAM column

import argparse
import os

import klayout.db as db

from devices import label, mos, new_layout, poly_contact, rect, stack, tap, via_stack, wire

WIDTH = 8.0
PITCH = 2.92
ROWS = 16
CENTRE = WIDTH / 2

# Vertical metal2 tracks, x in um
BL_X = 0.65
BLB_X = WIDTH - BL_X
VGND_X = 3.2
VSS_X = 4.6
VDD_X = 5.4
VDD_LOW_X = 3.0
SE_X = 3.81
SA_X = 1.7
SAB_X = WIDTH - SA_X
RESET_X = 2.265
SET_X = WIDTH - RESET_X
QB_X = 3.6
LINE = 0.4

# High-threshold implant past its pfets' diffusion, and the dout buffer's pfet
HVT_MARGIN = 0.18
OUT_P_WIDTH = 2.24


def mirror(x):
    return WIDTH - x


def draw_half(cell):
    # Place access, pull-down and pull-up
    access = mos(cell, "n", 0.5, 0.3, 0.42, 0.15, extend_top=0.65)
    down = mos(cell, "n", 1.6, 0.3, 0.64, 0.15, extend_top=0.85)
    up = mos(cell, "p", down["gate"] - 0.25 - 0.29, 2.25, 0.42, 0.5, extend_bottom=0.2)

    # Merge implants across gaps and rails
    rect(cell, "nsdm", 0.375, 0.0, 2.455, 0.845)
    rect(cell, "nsdm", 1.475, 0.0, 2.455, 1.065)
    rect(cell, "psdm", up["end"] - 1.08 - 0.125, 2.125, up["end"] + 0.125, PITCH)

    # Contact wordline on access gate
    poly_contact(cell, access["gate"], 1.5)
    via_stack(cell, access["gate"], 1.5, "li", "met1")

    # Contact bitline
    via_stack(cell, access["left"], access["y"], "li", "met2")

    # Join storage node to both drains
    rect(cell, "li", access["right"] - 0.085, 0.425, down["left"], 0.595)
    rect(cell, "li", up["left"] - 0.085, down["li"][0], down["left"] + 0.085, up["li"][1])

    # Tie sources to rails
    rect(cell, "li", down["right"] - 0.085, -0.125, down["right"] + 0.085, down["li"][1])
    via_stack(cell, down["right"], 0.0, "li", "met1")
    rect(cell, "li", up["right"] - 0.085, up["li"][0], up["right"] + 0.085, PITCH + 0.125)
    via_stack(cell, up["right"], PITCH, "li", "met1")
    return access, down, up


def draw_bitcell(layout):
    cell = layout.create_cell("column_bitcell")
    half = layout.create_cell("column_halfcell")
    access, down, up = draw_half(half)
    cell.insert(db.DCellInstArray(half.cell_index(), db.DTrans()))
    cell.insert(db.DCellInstArray(half.cell_index(), db.DTrans(db.DTrans.M90, db.DVector(WIDTH, 0))))

    # Cross the gates at two levels
    # Each pad sits 0.19 um off its gate, on the source side, to clear the drain's li.
    gate = down["gate"]
    low, high = 1.32, 1.9
    poly_contact(cell, gate + 0.19, low)
    rect(cell, "li", gate + 0.19 - 0.085, low - 0.085, mirror(up["left"] - 0.085), low + 0.085)
    poly_contact(cell, mirror(gate + 0.19), high)
    rect(cell, "li", up["left"] - 0.085, high - 0.085, mirror(gate + 0.19) + 0.085, high + 0.085)

    # Draw rails, wordline and nwell
    rect(cell, "met1", 0, -0.17, WIDTH, 0.17)
    rect(cell, "met1", 0, PITCH - 0.17, WIDTH, PITCH + 0.17)
    rect(cell, "met1", 0, 1.38, WIDTH, 1.62)
    rect(cell, "nwell", 0, 2.07, WIDTH, PITCH)

    # Tap substrate to vss, well to vdd
    tap(cell, "p", VSS_X, 0.0)
    rect(cell, "li", VSS_X - 0.085, 0.0, VSS_X + 0.085, 0.6)
    via_stack(cell, VSS_X, 0.6, "li", "met2")
    tap(cell, "n", CENTRE, PITCH)
    via_stack(cell, CENTRE, PITCH, "li", "met1")

    # Drop straps onto rails
    via_stack(cell, VGND_X, 0.0, "met1", "met2")
    via_stack(cell, VDD_X, PITCH, "met1", "met2")
    return cell


def draw_precharge(cell, base):
    # Place pull-ups and equalizer
    left = mos(cell, "p", 0.5, base + 1.0, 0.84, 0.15, extend_bottom=0.22)
    equal = mos(cell, "p", CENTRE - 0.365, base + 1.0, 0.42, 0.15, extend_bottom=0.22)
    right = mos(cell, "p", mirror(1.23), base + 1.0, 0.84, 0.15, extend_bottom=0.22)
    rect(cell, "psdm", 0.375, base + 0.875, mirror(0.375), base + 1.965)
    rect(cell, "nwell", 0, base + 0.82, WIDTH, base + 2.9)

    # Connect gates to pre_n
    rect(cell, "met1", 0, base + 0.5, WIDTH, base + 0.8)
    for device in (left, equal, right):
        poly_contact(cell, device["gate"], base + 0.65)
        via_stack(cell, device["gate"], base + 0.65, "li", "met1")

    # Connect bitlines
    rows = base + 1.21
    via_stack(cell, left["left"], rows, "li", "met2")
    via_stack(cell, right["right"], rows, "li", "met2")
    rect(cell, "li", 3.5 - 0.125, rows - 0.165, equal["left"], rows + 0.165)
    rect(cell, "li", equal["right"], rows - 0.165, 4.5 + 0.125, rows + 0.165)
    via_stack(cell, 3.5, rows, "li", "met1")
    via_stack(cell, 4.5, rows, "li", "met1")
    rect(cell, "met1", left["left"] - 0.16, rows - 0.16, 3.5, rows + 0.16)
    rect(cell, "met1", 4.5, rows - 0.16, right["right"] + 0.16, rows + 0.16)

    # Tie sources and well to vdd
    top = base + 2.4
    rect(cell, "met1", 0, top - 0.17, WIDTH, top + 0.17)
    for x in (left["right"], right["left"]):
        rect(cell, "li", x - 0.085, base + 1.5, x + 0.085, top + 0.125)
        via_stack(cell, x, top, "li", "met1")
    tap(cell, "n", CENTRE, top)
    via_stack(cell, CENTRE, top, "li", "met1")
    via_stack(cell, VDD_X, top, "met1", "met2")
    return {"pre_n": base + 0.65, "vdd": top, "top": base + 2.9}


def rail(cell, y):
    rect(cell, "met1", 0, y - 0.17, WIDTH, y + 0.17)


def supply(cell, x, top, y):
    # Extend contact column to rail
    rect(cell, "li", x - 0.085, min(top, y) - 0.125, x + 0.085, max(top, y) + 0.125)
    via_stack(cell, x, y, "li", "met1")


def draw_write_driver(cell):
    bottom, width = -3.0, 1.0
    reach = 0.27 + (-1.0 - bottom - width)  # data gates reach their contacts at -0.6
    pull = mos(cell, "n", 0.5, bottom, width, 0.15, extend_top=reach)
    enable = mos(cell, "n", 1.6, bottom, width, 0.15, extend_bottom=0.27)
    enable_b = mos(cell, "n", mirror(2.33), bottom, width, 0.15, extend_bottom=0.27)
    pull_b = mos(cell, "n", mirror(1.23), bottom, width, 0.15, extend_top=reach)
    # Run the implant up to the data inverter's, so no narrow gap is left between them
    rect(cell, "nsdm", 0.375, bottom - 0.125, 2.455, -0.875)
    rect(cell, "nsdm", mirror(2.455), bottom - 0.125, mirror(0.375), -0.875)

    # Join bitline drains and series nodes
    via_stack(cell, BL_X, pull["y"], "li", "met2")
    via_stack(cell, BLB_X, pull["y"], "li", "met2")
    rect(cell, "li", pull["right"] - 0.085, pull["li"][0], enable["left"] + 0.085, pull["li"][1])
    rect(cell, "li", enable_b["right"] - 0.085, pull["li"][0], pull_b["left"] + 0.085, pull["li"][1])

    # Place data inverter
    # Its pfet sits in the sense amplifier's well, so the shared gate runs 4 um under the rails in poly.
    invert_n = mos(cell, "n", 2.9, -1.42, 0.42, 0.15, extend_top=0.27, extend_bottom=4.22)
    invert_p = mos(cell, "p", 2.9, -6.74, 0.84, 0.15)
    rect(cell, "nsdm", 0.375, -1.545, 3.755, -0.875)
    rect(cell, "hvtp", 2.9 - HVT_MARGIN, -6.74 - HVT_MARGIN, invert_p["end"] + HVT_MARGIN, -6.74 + 0.84 + HVT_MARGIN)
    rect(cell, "poly", invert_n["gate"], -0.765, 3.6, -0.435)
    poly_contact(cell, 3.6, -0.6)
    via_stack(cell, 3.6, -0.6, "li", "met1")
    rect(cell, "li", invert_n["left"] - 0.085, invert_p["li"][0], invert_n["left"] + 0.085, -0.6)
    via_stack(cell, invert_n["left"], -0.6, "li", "met1")
    supply(cell, invert_n["right"], invert_n["li"][0], -4.0)
    supply(cell, invert_p["right"], invert_p["li"][1], -4.9)

    # Connect data gates
    poly_contact(cell, pull["gate"], -0.6)
    via_stack(cell, pull["gate"], -0.6, "li", "met1")
    rect(cell, "met1", pull["gate"] - 0.16, -0.76, invert_n["left"] + 0.16, -0.44)
    poly_contact(cell, pull_b["gate"], -0.6)
    via_stack(cell, pull_b["gate"], -0.6, "li", "met1")
    rect(cell, "met1", 3.44, -0.76, pull_b["gate"] + 0.16, -0.44)
    label(cell, "met1", 6.0, -0.6, "din")

    # Draw write enable line
    rect(cell, "met1", 0, -3.55, WIDTH, -3.25)
    label(cell, "met1", 0.2, -3.4, "we_en")
    for x in (enable["gate"] - 0.19, mirror(enable["gate"] - 0.19)):
        poly_contact(cell, x, -3.4)
        via_stack(cell, x, -3.4, "li", "met1")

    # Draw ground rail and tap
    rail(cell, -4.0)
    label(cell, "met1", 0.2, -4.0, "vss")
    supply(cell, enable["right"], enable["li"][0], -4.0)
    supply(cell, enable_b["left"], enable["li"][0], -4.0)
    tap(cell, "p", VSS_X, -4.0)
    via_stack(cell, VSS_X, -4.0, "li", "met2")


def draw_sense(cell):
    # Draw supply rail and isolation line
    rail(cell, -4.9)
    label(cell, "met1", 0.2, -4.9, "vdd")
    tap(cell, "n", CENTRE, -4.9)
    via_stack(cell, CENTRE, -4.9, "li", "met1")
    via_stack(cell, VDD_X, -4.9, "met1", "met2")
    via_stack(cell, VDD_LOW_X, -4.9, "met1", "met2")
    rect(cell, "met1", 0, -5.65, WIDTH, -5.35)
    label(cell, "met1", 0.2, -5.5, "iso")

    # Place isolation and latch pfets
    bottom = -6.74
    iso = mos(cell, "p", 0.5, bottom, 0.84, 0.15, extend_top=0.27)
    latch = mos(cell, "p", 1.6, bottom, 0.84, 0.15, extend_bottom=0.75)
    latch_b = mos(cell, "p", mirror(2.33), bottom, 0.84, 0.15, extend_bottom=0.75)
    iso_b = mos(cell, "p", mirror(1.23), bottom, 0.84, 0.15, extend_top=0.27)
    rect(cell, "psdm", 0.375, bottom - 0.125, mirror(0.375), bottom + 0.84 + 0.125)
    rect(cell, "nwell", 0, bottom - 0.18, WIDTH, -4.5)
    via_stack(cell, BL_X, iso["y"], "li", "met2")
    via_stack(cell, BLB_X, iso["y"], "li", "met2")
    rect(cell, "li", iso["right"] - 0.085, iso["li"][0], latch["left"] + 0.085, iso["li"][1])
    rect(cell, "li", latch_b["right"] - 0.085, iso["li"][0], iso_b["left"] + 0.085, iso["li"][1])
    for device in (iso, iso_b):
        poly_contact(cell, device["gate"], -5.5)
        via_stack(cell, device["gate"], -5.5, "li", "met1")
    supply(cell, latch["right"], latch["li"][1], -4.9)
    supply(cell, latch_b["left"], latch["li"][1], -4.9)

    # Place latch nfets and tail
    top = -7.95
    length = 2 * 0.29 + 0.3
    left = mos(cell, "n", latch["gate"] - 0.44, top - 1.5, 1.5, 0.3, extend_top=0.2)
    right = mos(cell, "n", mirror(latch["gate"] - 0.44 + length), top - 1.5, 1.5, 0.3, extend_top=0.2)
    tail = mos(cell, "n", CENTRE - 0.365, top - 2.0, 2.0, 0.15, extend_bottom=0.27)

    # Cross sense nodes at two levels
    rect(cell, "li", left["left"] - 0.085, left["li"][0], latch["left"] + 0.085, latch["li"][1])
    rect(cell, "li", mirror(latch["left"] + 0.085), left["li"][0], mirror(left["left"] - 0.085), latch["li"][1])
    high, low = -7.08, -7.63
    pad = latch["gate"] + 0.19
    poly_contact(cell, pad, high)
    rect(cell, "li", pad - 0.085, high - 0.085, mirror(left["left"] - 0.085), high + 0.085)
    poly_contact(cell, mirror(pad), low)
    rect(cell, "li", left["left"] - 0.085, low - 0.085, mirror(pad) + 0.085, low + 0.085)

    # Join tail node
    for x in (left["right"], tail["left"], right["left"]):
        via_stack(cell, x, left["y"], "li", "met1")
    rect(cell, "met1", left["right"] - 0.16, left["y"] - 0.16, right["left"] + 0.16, left["y"] + 0.16)

    # Feed tail gate from se
    poly_contact(cell, SE_X, -10.35)
    via_stack(cell, SE_X, -10.35, "li", "met2")

    # Draw ground rail and tap
    rail(cell, -10.95)
    supply(cell, tail["right"], tail["li"][0], -10.95)
    rect(cell, "li", tail["right"], -11.075, VSS_X, -10.825)
    tap(cell, "p", VSS_X, -10.95)
    via_stack(cell, VSS_X, -10.95, "li", "met2")

    # Drop sense nodes to logic
    via_stack(cell, SA_X, -9.0, "li", "met2")
    via_stack(cell, SAB_X, -9.0, "li", "met2")
    return {"sa": left["left"], "sab": right["right"]}


def draw_logic(cell):
    # Place sense inverters and set, reset gates
    n_top, jog, pad, p_top, vdd = -11.5, -12.6, -13.1, -13.45, -14.9
    invert = mos(cell, "n", 0.4, n_top - 0.42, 0.42, 0.15, extend_bottom=1.27)
    invert_b = mos(cell, "n", mirror(1.13), n_top - 0.42, 0.42, 0.15, extend_bottom=1.27)
    invert_p = mos(cell, "p", 0.4, p_top - 0.84, 0.84, 0.15)
    invert_bp = mos(cell, "p", mirror(1.13), p_top - 0.84, 0.84, 0.15)
    reset = stack(cell, "n", 1.6, n_top - 0.84, 0.84, 0.15, 0.6, 2, [True, False, True], extend_bottom=0.85)
    reset_p = stack(cell, "p", 1.6, p_top - 0.84, 0.84, 0.15, 0.6, 2, [True, True, True])
    setn = stack(cell, "n", mirror(2.93), n_top - 0.84, 0.84, 0.15, 0.6, 2, [True, False, True], extend_bottom=0.85)
    setn_p = stack(cell, "p", mirror(2.93), p_top - 0.84, 0.84, 0.15, 0.6, 2, [True, True, True])
    rect(cell, "nsdm", 0.275, n_top - 0.84 - 0.125, mirror(0.275), n_top + 0.125)
    rect(cell, "psdm", 0.275, p_top - 0.84 - 0.125, mirror(0.275), p_top + 0.125)

    # Tie supplies
    for device in (invert, invert_b):
        x = device["right"] if device is invert else device["left"]
        supply(cell, x, device["li"][1], -10.95)
    for device in (invert_p, invert_bp):
        x = device["right"] if device is invert_p else device["left"]
        supply(cell, x, device["li"][0], vdd)
    supply(cell, reset["contacts"][0], reset["li"][1], -10.95)
    supply(cell, setn["contacts"][2], setn["li"][1], -10.95)
    for x in (reset_p["contacts"][0], reset_p["contacts"][2], setn_p["contacts"][0], setn_p["contacts"][2]):
        supply(cell, x, reset_p["li"][0], vdd)

    # Route inverter outputs to NAND gates
    for device, device_p, gate in ((invert, invert_p, reset["gates"][0]), (invert_b, invert_bp, setn["gates"][1])):
        x = device["left"] if device is invert else device["right"]
        rect(cell, "li", x - 0.085, device_p["li"][0], x + 0.085, device["li"][1])
        offset = -0.19 if device is invert else 0.19
        poly_contact(cell, gate + offset, pad)
        rect(cell, "li", min(x, gate + offset) - 0.085, pad - 0.085, max(x, gate + offset) + 0.085, pad + 0.085)

    # Route sense nodes to inverters
    for device, column in ((invert, SA_X), (invert_b, SAB_X)):
        x = device["gate"] + (0.19 if device is invert else -0.19)
        poly_contact(cell, x, jog)
        rect(cell, "li", min(x, column) - 0.085, jog - 0.085, max(x, column) + 0.085, jog + 0.085)
        via_stack(cell, column, jog, "li", "met2")
        rect(cell, "met2", column - 0.15, jog, column + 0.15, -9.0)

    # Join set and reset outputs
    for nfet, pfet, column in ((reset, reset_p, RESET_X), (setn, setn_p, SET_X)):
        out_n = nfet["contacts"][2] if nfet is reset else nfet["contacts"][0]
        out_p = pfet["contacts"][1]
        rect(cell, "li", out_n - 0.085, jog - 0.085, out_n + 0.085, nfet["li"][1])
        rect(cell, "li", min(out_n, out_p) - 0.085, jog - 0.085, max(out_n, out_p) + 0.085, jog + 0.085)
        rect(cell, "li", out_p - 0.085, pfet["li"][1], out_p + 0.085, jog)
        via_stack(cell, column, jog, "li", "met2")

    # Draw se line through both NANDs and up to the tail
    enables = (reset["gates"][1] + 0.19, mirror(reset["gates"][1] + 0.19))
    for x in enables:
        poly_contact(cell, x, pad)
        via_stack(cell, x, pad, "li", "met1")
    rect(cell, "met1", 0, pad - 0.16, WIDTH, pad + 0.16)
    label(cell, "met1", 0.2, pad, "se")
    via_stack(cell, SE_X, pad, "met1", "met2")
    rect(cell, "met2", SE_X - 0.15, pad, SE_X + 0.15, -10.35)

    # Draw shared supply rail and tap
    rail(cell, vdd)
    tap(cell, "n", CENTRE, vdd)
    via_stack(cell, CENTRE, vdd, "li", "met1")
    via_stack(cell, VDD_LOW_X, vdd, "met1", "met2")

    # Place output latch below the rail
    p_top, q_level, qb_level, jog, n_top, vss = -15.51, -16.3, -16.75, -17.2, -17.55, -19.0
    reset_latch_p = stack(cell, "p", 1.6, p_top - 0.42, 0.42, 0.15, 0.6, 2, [True, True, True])
    set_latch_p = stack(cell, "p", mirror(2.93), p_top - 0.42, 0.42, 0.15, 0.6, 2, [True, True, True])
    reset_latch = stack(cell, "n", 1.6, n_top - 0.84, 0.84, 0.15, 0.6, 2, [True, False, True], extend_top=1.36)
    set_latch = stack(cell, "n", mirror(2.93), n_top - 0.84, 0.84, 0.15, 0.6, 2, [True, False, True], extend_top=1.36)
    rect(cell, "psdm", 1.475, p_top - 0.42 - 0.125, mirror(1.475), p_top + 0.125)
    rect(cell, "nwell", 0, p_top - 0.42 - 0.18, WIDTH, -13.45 + 0.18)
    rect(cell, "hvtp", 0, p_top - 0.42 - HVT_MARGIN, WIDTH, -13.45 + HVT_MARGIN)
    for x in (reset_latch_p["contacts"][0], reset_latch_p["contacts"][2], set_latch_p["contacts"][0], set_latch_p["contacts"][2]):
        supply(cell, x, reset_latch_p["li"][1], vdd)
    supply(cell, reset_latch["contacts"][2], reset_latch["li"][0], vss)
    supply(cell, set_latch["contacts"][0], set_latch["li"][0], vss)

    # Join latch outputs
    for nfet, pfet in ((reset_latch, reset_latch_p), (set_latch, set_latch_p)):
        out_n = nfet["contacts"][0] if nfet is reset_latch else nfet["contacts"][2]
        out_p = pfet["contacts"][1]
        rect(cell, "li", out_p - 0.085, jog - 0.085, out_p + 0.085, pfet["li"][0])
        rect(cell, "li", min(out_n, out_p) - 0.085, jog - 0.085, max(out_n, out_p) + 0.085, jog + 0.085)
        rect(cell, "li", out_n - 0.085, nfet["li"][1], out_n + 0.085, jog)

    # Cross-couple q and qb
    q_pad = reset_latch["gates"][1] + 0.19
    poly_contact(cell, q_pad, q_level)
    rect(cell, "li", q_pad - 0.085, q_level - 0.085, set_latch_p["contacts"][1] + 0.085, q_level + 0.085)
    qb_pad = mirror(q_pad)
    poly_contact(cell, qb_pad, qb_level)
    rect(cell, "li", reset_latch_p["contacts"][1] - 0.085, qb_level - 0.085, qb_pad + 0.085, qb_level + 0.085)

    # Route set and reset inputs
    for column, gate, offset in ((RESET_X, reset_latch["gates"][0], -0.19), (SET_X, set_latch["gates"][1], 0.19)):
        x = gate + offset
        poly_contact(cell, x, q_level)
        via_stack(cell, x, q_level, "li", "met2")
        wire(cell, "met2", [(column, -12.6), (column, -15.2), (x, -15.2), (x, q_level)], 0.3)

    # Draw ground rail and tap
    rail(cell, vss)
    tap(cell, "p", VSS_X, vss)
    via_stack(cell, VSS_X, vss, "li", "met2")

    # Place output inverter
    n_top, pad, p_top = -19.55, -20.85, -21.25
    vdd_low = -23.55 - (OUT_P_WIDTH - 1.68)
    out_n = mos(cell, "n", 2.9, n_top - 0.84, 0.84, 0.15, extend_bottom=0.73)
    out_p = mos(cell, "p", 2.9, p_top - OUT_P_WIDTH, OUT_P_WIDTH, 0.15)

    # Feed its gate from qb
    pad_x = 3.455
    rect(cell, "poly", out_n["gate"], pad - 0.165, pad_x, pad + 0.165)
    poly_contact(cell, pad_x, pad)
    rect(cell, "li", pad_x, pad - 0.085, QB_X, pad + 0.085)
    via_stack(cell, QB_X, pad, "li", "met2")
    via_stack(cell, QB_X, qb_level, "li", "met2")
    rect(cell, "met2", QB_X - 0.15, pad, QB_X + 0.15, qb_level)

    # Bring dout out on metal1
    rect(cell, "li", out_n["left"] - 0.085, out_p["li"][1], out_n["left"] + 0.085, out_n["li"][0])
    via_stack(cell, out_n["left"], pad, "li", "met1")
    rect(cell, "met1", 0.4, pad - 0.16, out_n["left"] + 0.16, pad + 0.16)
    label(cell, "met1", 0.6, pad, "dout")

    # Tie supplies, well and low vdd strap
    supply(cell, out_n["right"], out_n["li"][1], vss)
    supply(cell, out_p["right"], out_p["li"][0], vdd_low)
    rail(cell, vdd_low)
    tap(cell, "n", CENTRE, vdd_low)
    via_stack(cell, CENTRE, vdd_low, "li", "met1")
    via_stack(cell, VDD_LOW_X, vdd_low, "met1", "met2")
    rect(cell, "nwell", 0, vdd_low - 0.4, WIDTH, p_top + 0.18)
    rect(cell, "hvtp", 0, vdd_low - 0.4, WIDTH, p_top + HVT_MARGIN)
    rect(cell, "met2", VDD_LOW_X - LINE / 2, vdd_low, VDD_LOW_X + LINE / 2, -4.9)
    return vdd_low - 0.4


def main():
    parser = argparse.ArgumentParser(description="Draw the SRAM column")
    parser.add_argument("--out", required=True)
    arguments = parser.parse_args()

    layout = new_layout()
    top = layout.create_cell("column")
    bitcell = draw_bitcell(layout)

    # Place rows, mirrored in pairs
    print("placing 16 bitcells")
    array_top = ROWS * PITCH
    for row in range(ROWS):
        if row % 2 == 0:
            trans = db.DTrans(db.DVector(0, row * PITCH))
        else:
            trans = db.DTrans(db.DTrans.M0, db.DVector(0, (row + 1) * PITCH))
        top.insert(db.DCellInstArray(bitcell.cell_index(), trans))
        wordline = row * PITCH + (1.5 if row % 2 == 0 else PITCH - 1.5)
        label(top, "met1", 0.2, wordline, f"wl{row}")

    # Draw precharge above the far row
    print("drawing precharge")
    precharge = draw_precharge(top, array_top)

    # Draw write driver, sense amplifier and logic below the near row
    print("drawing write driver and sense amplifier")
    draw_write_driver(top)
    draw_sense(top)
    bottom = draw_logic(top)
    label(top, "met1", 0.2, precharge["pre_n"], "pre_n")

    # Run bitlines and straps
    rect(top, "met2", BL_X - LINE / 2, -6.6, BL_X + LINE / 2, array_top + 1.4)
    rect(top, "met2", BLB_X - LINE / 2, -6.6, BLB_X + LINE / 2, array_top + 1.4)
    rect(top, "met2", VGND_X - LINE / 2, -0.2, VGND_X + LINE / 2, array_top + 0.2)
    rect(top, "met2", VDD_X - LINE / 2, -4.9, VDD_X + LINE / 2, precharge["vdd"] + 0.2)
    rect(top, "met2", VSS_X - LINE / 2, -19.0, VSS_X + LINE / 2, array_top - 0.4)
    label(top, "met2", BL_X, array_top - 1.0, "bl")
    label(top, "met2", BLB_X, array_top - 1.0, "blb")
    label(top, "met2", VGND_X, 1.0, "vgnd")

    # Move origin to lower left
    top.transform(db.DTrans(db.DVector(0, -bottom)))
    box = top.dbbox()
    print(f"column is {box.width():.2f} um wide and {box.height():.2f} um tall")

    os.makedirs(os.path.dirname(os.path.abspath(arguments.out)), exist_ok=True)
    layout.write(arguments.out)
    print(f"wrote {arguments.out}")


if __name__ == "__main__":
    main()
