# Drawing helpers for the drawn core

import klayout.db as db

LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "li": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "met4": (71, 20),
    "capm": (89, 44),
    "npc": (95, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "hvtp": (78, 44),
}
LABELS = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}
PINS = {"li": (67, 16), "met1": (68, 16), "met2": (69, 16), "met3": (70, 16), "met4": (71, 16)}

# Contacted source and drain, gate to far diffusion edge
CONTACTED = 0.29
ENDCAP = 0.13
IMPLANT = 0.125
LICON = 0.17

METALS = ["li", "met1", "met2", "met3"]
CUTS = {"li": ("mcon", 0.17), "met1": ("via", 0.15), "met2": ("via2", 0.2)}
# Landing pads that meet each metal's minimum area on their own
PAD = {"li": 0.25, "met1": 0.32, "met2": 0.37, "met3": 0.5}


def new_layout():
    layout = db.Layout()
    layout.dbu = 0.001
    return layout


def layer(cell, name):
    return cell.layout().layer(*LAYERS[name])


def rect(cell, name, x0, y0, x1, y1):
    box = db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
    cell.shapes(layer(cell, name)).insert(box)
    return box


def square(cell, name, x, y, size):
    return rect(cell, name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def cuts(cell, name, x0, y0, x1, y1, size, space):
    """Centred array of square cuts filling a box, on the 5 nm grid; returns the array's bottom and top."""
    pitch = size + space
    columns = max(1, int((x1 - x0 + space) / pitch + 1e-6))
    rows = max(1, int((y1 - y0 + space) / pitch + 1e-6))
    left = round((x0 + x1 - columns * pitch + space) * 100) / 200
    bottom = round((y0 + y1 - rows * pitch + space) * 100) / 200
    for column in range(columns):
        for row in range(rows):
            x, y = left + column * pitch, bottom + row * pitch
            rect(cell, name, x, y, x + size, y + size)
    return bottom, bottom + rows * pitch - space


def wire(cell, name, points, width):
    # Draw a Manhattan path as overlapping rectangles with square ends
    half = width / 2
    for (xa, ya), (xb, yb) in zip(points, points[1:]):
        rect(cell, name, min(xa, xb) - half, min(ya, yb) - half, max(xa, xb) + half, max(ya, yb) + half)


def label(cell, name, x, y, text, size=0.14):
    """Port text on the label and pin purposes, with a pin square that must lie on drawn metal."""
    layout = cell.layout()
    for purpose in (LABELS, PINS):
        cell.shapes(layout.layer(*purpose[name])).insert(db.DText(text, db.DTrans(db.DVector(x, y))))
    cell.shapes(layout.layer(*PINS[name])).insert(db.DBox(x - size / 2, y - size / 2, x + size / 2, y + size / 2))


def licon_column(cell, x, y0, y1):
    # Fill a contact column at pitch 0.34, centred, with its li strip
    count = max(1, int((y1 - y0 - 0.12 + LICON) / (2 * LICON) + 1e-6))
    span = count * LICON + (count - 1) * LICON
    start = (y0 + y1) / 2 - span / 2
    for index in range(count):
        bottom = start + index * 2 * LICON
        rect(cell, "licon", x - LICON / 2, bottom, x + LICON / 2, bottom + LICON)
    rect(cell, "li", x - LICON / 2, start - 0.08, x + LICON / 2, start + span + 0.08)
    return start - 0.08, start + span + 0.08


def mos(cell, kind, x, y, w, l, extend_bottom=0.0, extend_top=0.0, implant=True):
    """Transistor with a vertical gate; (x, y) is the lower left corner of its diffusion."""
    length = 2 * CONTACTED + l
    rect(cell, "diff", x, y, x + length, y + w)
    gate = x + CONTACTED + l / 2
    rect(cell, "poly", gate - l / 2, y - ENDCAP - extend_bottom, gate + l / 2, y + w + ENDCAP + extend_top)
    left = x + CONTACTED - 0.055 - LICON / 2
    right = x + CONTACTED + l + 0.055 + LICON / 2
    bottom, top = licon_column(cell, left, y, y + w)
    licon_column(cell, right, y, y + w)
    if implant:
        rect(cell, "nsdm" if kind == "n" else "psdm", x - IMPLANT, y - IMPLANT, x + length + IMPLANT, y + w + IMPLANT)
    return {"left": left, "right": right, "gate": gate, "y": y + w / 2, "bottom": y, "top": y + w,
            "li": (bottom, top), "end": x + length}


def stack(cell, kind, x, y, w, l, pitch, gates, contacted, implant=True, extend_bottom=0.0, extend_top=0.0):
    """Gates at a pitch on one diffusion; contacted says which of the gates + 1 regions get contacts."""
    length = 2 * CONTACTED + (gates - 1) * pitch + l
    rect(cell, "diff", x, y, x + length, y + w)
    first = x + CONTACTED + l / 2
    centres = [first + index * pitch for index in range(gates)]
    for gate in centres:
        rect(cell, "poly", gate - l / 2, y - ENDCAP - extend_bottom, gate + l / 2, y + w + ENDCAP + extend_top)
    regions = [x + CONTACTED - 0.055 - LICON / 2]
    regions += [(a + b) / 2 for a, b in zip(centres, centres[1:])]
    regions += [centres[-1] + l / 2 + 0.055 + LICON / 2]
    span = None
    for region, wanted in zip(regions, contacted):
        if wanted:
            span = licon_column(cell, region, y, y + w)
    if implant:
        rect(cell, "nsdm" if kind == "n" else "psdm", x - IMPLANT, y - IMPLANT, x + length + IMPLANT, y + w + IMPLANT)
    return {"gates": centres, "contacts": regions, "y": y + w / 2, "bottom": y, "top": y + w, "li": span, "end": x + length}


def poly_contact(cell, x, y, npc=True, width=0.27):
    # Draw a poly pad with licon, li and npc
    # Keep its centre 0.33 um or more from p diffusion, because Magic's licon.9 asks 0.235 um from the licon.
    rect(cell, "poly", x - width / 2, y - 0.165, x + width / 2, y + 0.165)
    square(cell, "licon", x, y, LICON)
    rect(cell, "li", x - 0.085, y - 0.165, x + 0.085, y + 0.165)
    if npc:
        square(cell, "npc", x, y, 0.37)


def tap(cell, kind, x, y, width=0.41, height=0.41):
    """Well or substrate tap centred at (x, y), contacted to li."""
    rect(cell, "tap", x - width / 2, y - height / 2, x + width / 2, y + height / 2)
    square(cell, "licon", x, y, LICON)
    rect(cell, "li", x - 0.085, y - 0.165, x + 0.085, y + 0.165)
    implant = "nsdm" if kind == "n" else "psdm"
    rect(cell, implant, x - width / 2 - IMPLANT, y - height / 2 - IMPLANT, x + width / 2 + IMPLANT, y + height / 2 + IMPLANT)


def mcon_column(cell, x, y0, y1):
    """Column of mcon cuts over an li strip centred at x, with its met1 strap."""
    bottom, top = cuts(cell, "mcon", x - LICON / 2, y0, x + LICON / 2, y1, LICON, 0.19)
    rect(cell, "met1", x - LICON / 2 - 0.06, bottom - 0.06, x + LICON / 2 + 0.06, top + 0.06)


def via_stack(cell, x, y, bottom, top):
    """Cuts and landing pads from metal bottom up to metal top, centred at (x, y)."""
    low, high = METALS.index(bottom), METALS.index(top)
    for index in range(low, high):
        metal = METALS[index]
        cut, size = CUTS[metal]
        square(cell, cut, x, y, size)
        square(cell, metal, x, y, PAD[metal])
        square(cell, METALS[index + 1], x, y, PAD[METALS[index + 1]])
