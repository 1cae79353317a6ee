# ============================================================================
# array.py  7T cell, mirrored pair and 16-cell array
# ============================================================================
import os

import klayout.db as db

# ----------------------------------------------------------------------------
# layers
# ----------------------------------------------------------------------------
LAYERS = {
    "nwell":      (64, 20),
    "diff":       (65, 20),
    "tap":        (65, 44),
    "poly":       (66, 20),
    "licon":      (66, 44),
    "li":         (67, 20),
    "li_lbl":     (67, 5),
    "li_pin":     (67, 16),
    "mcon":       (67, 44),
    "met1":       (68, 20),
    "met1_lbl":   (68, 5),
    "met1_pin":   (68, 16),
    "via":        (68, 44),
    "met2":       (69, 20),
    "met2_lbl":   (69, 5),
    "met2_pin":   (69, 16),
    "nsdm":       (93, 44),
    "psdm":       (94, 20),
    "npc":        (95, 20),
    "lvtn":       (125, 44),
}

# ----------------------------------------------------------------------------
# column frame (um)
# ----------------------------------------------------------------------------
COLUMN_WIDTH = 5.00
VSS_X        = (0.30, 0.60)
BL_X         = (2.35, 2.65)
VDDA_X       = (4.40, 4.70)

# ----------------------------------------------------------------------------
# cell geometry (um)
# ----------------------------------------------------------------------------
# The bitline edge is y = 0 and the storage end (qb) is the top edge.
# nfet column: bl | xm1 | q | xm6 | qr | xm5 | vss | xm3 | qb
# pfet column:           q | xm7 | qr | xm4 | vdda | xm2 | qb
CELL_HEIGHT  = 2.835
N_X          = (2.29, 2.71)
N_WIDE_X     = (1.21, 2.71)
N_WIDE_Y0    = 2.13
P_X          = (3.54, 3.96)
P_WIDE_X     = (3.54, 4.38)
P_WIDE_Y     = (1.17, 2.115)
P_Y0         = 0.455
NWELL_X      = (3.36, 4.90)

GATES = {
    "xm1": (0.145, 0.745),
    "xm6": (1.165, 1.615),
    "xm5": (1.905, 2.055),
    "xm3": (2.395, 2.545),
    "xm7": (0.745, 1.095),
    "xm4": (1.515, 1.865),
    "xm2": (2.195, 2.545),
}

# contact centres on diffusion
N_CONTACT_X    = 2.50
P_CONTACT_X    = 3.75
WIDE_CONTACT_X = (1.42, 1.78, 2.14, 2.50)
BL_Y           = 0.0
Q_N_Y          = 0.955
QR_N_Y         = 1.76
VSS_Y          = 2.255
QB_Y           = 2.69
Q_P_Y          = 0.60
QR_P_Y         = 1.305
VDDA_Y         = 2.03

# poly contact centres
WL_PAD         = (2.015, 0.445)
LCB_PAD        = (2.015, 1.39)
LC_PAD         = (3.215, 0.96)
QB_PAD         = (0.885, 1.98)
Q_PAD          = (4.705, 2.37)

# metal1 lines across the column
WL_Y           = (0.33, 0.56)
LC_Y           = (0.845, 1.075)
LCB_Y          = (1.275, 1.505)

# taps on the shared bitline edge
TAP_HALF       = 0.145
PTAP_X         = (0.95, 1.75)
PTAP_CONTACT_X = (1.17, 1.53)
NTAP_CONTACT_X = (3.75, 4.17)

# Pairs meet at their qb edges, at the least diffusion spacing. The lowest
# row's well starts 0.67 um above the seam, past the 0.65 um that both
# blocks keep clear there.
PAIR_GAP       = 0.27
PAIR_HEIGHT    = 2 * CELL_HEIGHT + PAIR_GAP
ARRAY_BASE     = 0.85
PAIRS          = 8

CUT            = 0.17
VIA_CUT        = 0.15


# ----------------------------------------------------------------------------
# shape helpers
# ----------------------------------------------------------------------------
def layer(layout, name):
    number, datatype = LAYERS[name]
    return layout.layer(number, datatype)


def box(cell, name, x0, y0, x1, y1):
    cell.shapes(layer(cell.layout(), name)).insert(
        db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def square(cell, name, cx, cy, size):
    box(cell, name, cx - size / 2, cy - size / 2, cx + size / 2, cy + size / 2)


def licon(cell, cx, cy, along_x=True, poly=False):
    # li1 needs 0.08 past the cut on one pair of opposite sides
    square(cell, "licon", cx, cy, CUT)
    half = CUT / 2
    wide = half + 0.085
    if along_x:
        box(cell, "li", cx - wide, cy - half, cx + wide, cy + half)
    else:
        box(cell, "li", cx - half, cy - wide, cx + half, cy + wide)
    if poly:
        box(cell, "npc", cx - half - 0.1, cy - half - 0.1,
            cx + half + 0.1, cy + half + 0.1)


def mcon(cell, cx, cy):
    square(cell, "mcon", cx, cy, CUT)


def via(cell, cx, cy):
    square(cell, "via", cx, cy, VIA_CUT)


def label(cell, metal, text, x, y, pin=None):
    cell.shapes(layer(cell.layout(), metal + "_lbl")).insert(
        db.DText(text, db.DTrans(db.DVector(x, y))))
    if pin is not None:
        box(cell, metal + "_pin", *pin)


# ----------------------------------------------------------------------------
# cell
# ----------------------------------------------------------------------------
def draw_cell(layout):
    cell = layout.create_cell("sram7t")
    top = CELL_HEIGHT

    # diffusion
    box(cell, "diff", N_X[0], BL_Y - 0.145, N_X[1], top)
    box(cell, "diff", N_WIDE_X[0], N_WIDE_Y0, N_WIDE_X[1], top)
    box(cell, "diff", P_X[0], P_Y0, P_X[1], top)
    box(cell, "diff", P_WIDE_X[0], P_WIDE_Y[0], P_WIDE_X[1], P_WIDE_Y[1])

    # implants and wells
    implant_edge = TAP_HALF + 0.125
    box(cell, "nsdm", N_WIDE_X[0] - 0.125, implant_edge, N_X[1] + 0.125, top + 0.135)
    box(cell, "nsdm", N_X[0] - 0.135, -implant_edge, N_X[1] + 0.125, implant_edge)
    box(cell, "psdm", P_WIDE_X[0] - 0.125, P_Y0 - 0.125,
        P_WIDE_X[1] + 0.125, top + 0.135)
    box(cell, "nwell", NWELL_X[0], -TAP_HALF - 0.185, NWELL_X[1], top + 0.18)

    # One lvtn shape covers both low-threshold gates, since two apart
    # would sit closer than the 0.38 um lvtn spacing.
    m1, m7 = GATES["xm1"], GATES["xm7"]
    box(cell, "lvtn", N_X[0] - 0.18, m1[0] - 0.18, P_X[0] - 0.18, m1[1] + 0.18)
    box(cell, "lvtn", P_X[0] - 0.18, m1[1] - 0.25, P_X[1] + 0.18, m7[1] + 0.18)

    # gates with their pads
    # The pfet column sits lower than the nfet column, so each inverter's
    # gates meet through a poly bridge in the gap between the columns.
    endcap_n = N_X[1] + 0.13
    for name in ("xm1", "xm6"):
        y0, y1 = GATES[name]
        box(cell, "poly", 1.85, y0, endcap_n, y1)
    m5, m4 = GATES["xm5"], GATES["xm4"]
    box(cell, "poly", 0.72, m5[0], 3.20, m5[1])
    box(cell, "poly", 0.72, QB_PAD[1] - 0.135, 1.05, QB_PAD[1] + 0.135)
    box(cell, "poly", 3.05, m4[0], 3.20, m5[1])
    box(cell, "poly", 3.05, m4[0], P_WIDE_X[1] + 0.13, m4[1])
    m3, m2 = GATES["xm3"], GATES["xm2"]
    box(cell, "poly", N_WIDE_X[0] - 0.13, m3[0], 3.45, m3[1])
    box(cell, "poly", P_X[0] - 0.13, m2[0], 4.87, m2[1])
    box(cell, "poly", 3.05, m7[0], P_X[1] + 0.13, m7[1])

    # poly contacts
    licon(cell, *WL_PAD, along_x=False, poly=True)
    licon(cell, *LCB_PAD, along_x=False, poly=True)
    licon(cell, *QB_PAD, along_x=False, poly=True)
    licon(cell, *LC_PAD, along_x=True, poly=True)
    licon(cell, *Q_PAD, along_x=False, poly=True)

    # diffusion contacts
    licon(cell, N_CONTACT_X, BL_Y, along_x=True)
    licon(cell, N_CONTACT_X, Q_N_Y, along_x=False)
    licon(cell, N_CONTACT_X, QR_N_Y, along_x=False)
    licon(cell, P_CONTACT_X, Q_P_Y, along_x=True)
    licon(cell, P_CONTACT_X, QR_P_Y, along_x=True)
    licon(cell, P_CONTACT_X, VDDA_Y, along_x=True)
    licon(cell, P_CONTACT_X, QB_Y, along_x=True)
    for x in WIDE_CONTACT_X:
        licon(cell, x, VSS_Y, along_x=True)
        licon(cell, x, QB_Y, along_x=True)

    # local interconnect
    half = CUT / 2
    lane = Q_PAD[0] - half, Q_PAD[0] + half
    box(cell, "li", N_CONTACT_X - half, Q_P_Y - half, N_CONTACT_X + half, Q_N_Y + half)
    box(cell, "li", N_CONTACT_X - half, Q_P_Y - half, lane[1], Q_P_Y + half)
    box(cell, "li", lane[0], Q_P_Y - half, lane[1], Q_PAD[1] + half + 0.085)

    # qr drops beside the pfet column, clear of the vdda contact above it
    jog = 2.95, 3.12
    box(cell, "li", N_CONTACT_X - half, QR_N_Y - half, jog[1], QR_N_Y + half)
    box(cell, "li", jog[0], QR_P_Y - half, jog[1], QR_N_Y + half)
    box(cell, "li", jog[0], QR_P_Y - half, P_CONTACT_X + half, QR_P_Y + half)

    box(cell, "li", QB_PAD[0] - half, QB_PAD[1] - half - 0.085,
        QB_PAD[0] + half, QB_Y + half)
    box(cell, "li", QB_PAD[0] - half, QB_Y - half,
        P_CONTACT_X + half + 0.085, QB_Y + half)
    box(cell, "li", WIDE_CONTACT_X[0] - half - 0.085, VSS_Y - half,
        WIDE_CONTACT_X[-1] + half + 0.085, VSS_Y + half)

    # metal1 lines and pads
    for y0, y1 in (WL_Y, LC_Y, LCB_Y):
        box(cell, "met1", 0.0, y0, COLUMN_WIDTH, y1)
    for pad in (WL_PAD, LC_PAD, LCB_PAD):
        mcon(cell, *pad)

    mcon(cell, N_CONTACT_X, BL_Y)
    via(cell, N_CONTACT_X, BL_Y)
    box(cell, "met1", 2.34, BL_Y - 0.16, 2.66, BL_Y + 0.16)

    for x in WIDE_CONTACT_X:
        mcon(cell, x, VSS_Y)
    via(cell, sum(VSS_X) / 2, VSS_Y)
    box(cell, "met1", VSS_X[0] - 0.01, VSS_Y - 0.13,
        WIDE_CONTACT_X[-1] + half + 0.06, VSS_Y + 0.13)

    mcon(cell, P_CONTACT_X, VDDA_Y)
    via(cell, sum(VDDA_X) / 2, VDDA_Y)
    box(cell, "met1", P_CONTACT_X - half - 0.06, VDDA_Y - 0.13,
        VDDA_X[1] + 0.01, VDDA_Y + 0.13)

    # taps on the bitline edge, shared with the mirrored cell
    box(cell, "tap", PTAP_X[0], -TAP_HALF, PTAP_X[1], TAP_HALF)
    box(cell, "psdm", PTAP_X[0] - 0.125, -implant_edge, PTAP_X[1] + 0.125, implant_edge)
    box(cell, "tap", P_WIDE_X[0], -TAP_HALF, P_WIDE_X[1], TAP_HALF)
    box(cell, "nsdm", P_WIDE_X[0] - 0.125, -(P_Y0 - 0.125),
        P_WIDE_X[1] + 0.125, P_Y0 - 0.125)
    for contacts, rail in ((PTAP_CONTACT_X, VSS_X), (NTAP_CONTACT_X, VDDA_X)):
        for x in contacts:
            licon(cell, x, 0.0, along_x=True)
            mcon(cell, x, 0.0)
        box(cell, "li", contacts[0] - half - 0.085, -half,
            contacts[-1] + half + 0.085, half)
        via(cell, sum(rail) / 2, 0.0)
        x0 = min(rail[0] - 0.01, contacts[0] - half - 0.06)
        x1 = max(rail[1] + 0.01, contacts[-1] + half + 0.06)
        box(cell, "met1", x0, -0.13, x1, 0.13)

    # metal2 rails, overlapping the neighbours' in a stack
    for x0, x1 in (VSS_X, BL_X, VDDA_X):
        box(cell, "met2", x0, -0.16, x1, top + 0.135)
    return cell


# ----------------------------------------------------------------------------
# pair and array
# ----------------------------------------------------------------------------
def draw_pair(layout):
    # lower cell mirrored onto the upper one's bitline edge
    cell = layout.create_cell("sram7t_pair")
    bit = layout.cell("sram7t") or draw_cell(layout)
    shared = CELL_HEIGHT
    cell.insert(db.DCellInstArray(
        bit.cell_index(), db.DTrans(db.DTrans.M0, db.DVector(0, shared))))
    cell.insert(db.DCellInstArray(
        bit.cell_index(), db.DTrans(db.DVector(0, shared))))
    return cell


def row_y(k, base=ARRAY_BASE):
    # bitline edge of row k and whether the row is mirrored
    pair, upper = divmod(k, 2)
    return base + pair * PAIR_HEIGHT + CELL_HEIGHT, not upper


def span_at(edge, mirrored, span):
    if mirrored:
        return edge - span[1], edge - span[0]
    return edge + span[0], edge + span[1]


def draw_array(layout):
    cell = layout.create_cell("sram7t_array")
    pair = layout.cell("sram7t_pair") or draw_pair(layout)
    for p in range(PAIRS):
        cell.insert(db.DCellInstArray(
            pair.cell_index(), db.DTrans(db.DVector(0, ARRAY_BASE + p * PAIR_HEIGHT))))

    # rails down to the seam
    top = ARRAY_BASE + PAIRS * PAIR_HEIGHT - PAIR_GAP
    for x0, x1 in (VSS_X, BL_X, VDDA_X):
        box(cell, "met2", x0, 0.0, x1, top)
    return cell


# ----------------------------------------------------------------------------
# port labels for the test cells
# ----------------------------------------------------------------------------
def label_rails(cell, y0, y1, shift=0.0, suffix=""):
    for name, (x0, x1) in (("vss", VSS_X), ("bl", BL_X), ("vdda", VDDA_X)):
        text = name if name == "vss" else name + suffix
        label(cell, "met2", text, shift + (x0 + x1) / 2, (y0 + y1) / 2,
              (shift + x0, y0, shift + x1, y1))


def label_lines(cell, edge, mirrored, suffix):
    for name, span in (("wl", WL_Y), ("lc", LC_Y), ("lcb", LCB_Y)):
        y0, y1 = span_at(edge, mirrored, span)
        label(cell, "met1", name + suffix, 0.1, (y0 + y1) / 2, (0.0, y0, 0.2, y1))


def label_nodes(cell, edge, mirrored, suffix):
    half = CUT / 2
    for name, x, span in (("q", Q_PAD[0], (1.4, 1.6)), ("qb", QB_PAD[0], (2.4, 2.6))):
        y0, y1 = span_at(edge, mirrored, span)
        label(cell, "li", name + suffix, x, (y0 + y1) / 2, (x - half, y0, x + half, y1))


def new_layout():
    layout = db.Layout()
    layout.dbu = 0.001
    return layout


# ----------------------------------------------------------------------------
# test cells
# ----------------------------------------------------------------------------
def write_cell(path):
    layout = new_layout()
    bit = draw_cell(layout)
    top = layout.create_cell("sram7t_one")
    top.insert(db.DCellInstArray(bit.cell_index(), db.DTrans()))
    label_rails(top, 0.2, 0.6)
    label_lines(top, 0.0, False, "")
    label_nodes(top, 0.0, False, "")
    layout.write(path)


def write_pair(path):
    layout = new_layout()
    pair = draw_pair(layout)
    top = layout.create_cell("sram7t_two")
    top.insert(db.DCellInstArray(pair.cell_index(), db.DTrans()))
    label_rails(top, 0.2, 0.6)
    for k in (0, 1):
        edge, mirrored = row_y(k, base=0.0)
        label_lines(top, edge, mirrored, str(k))
        label_nodes(top, edge, mirrored, str(k))
    layout.write(path)


def write_array(path):
    layout = new_layout()
    array = draw_array(layout)
    top = layout.create_cell("sram7t_sixteen")
    top.insert(db.DCellInstArray(array.cell_index(), db.DTrans()))
    label_rails(top, 0.0, 0.3)
    for k in range(2 * PAIRS):
        label_lines(top, *row_y(k), str(k))
        label_nodes(top, *row_y(k), str(k))
    layout.write(path)


def write_abutment(path):
    # two columns side by side at the column pitch, vss joined above
    layout = new_layout()
    array = draw_array(layout)
    top = layout.create_cell("sram7t_abut")
    for i, side in enumerate("ab"):
        shift = i * COLUMN_WIDTH
        top.insert(db.DCellInstArray(array.cell_index(), db.DTrans(db.DVector(shift, 0))))
        label_rails(top, 0.0, 0.3, shift, "_" + side)
    for k in range(2 * PAIRS):
        label_lines(top, *row_y(k), str(k))
    layout.write(path)


if __name__ == "__main__":
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    out = os.path.join(root, "build", "layout")
    os.makedirs(out, exist_ok=True)
    write_cell(os.path.join(out, "cell.gds"))
    write_pair(os.path.join(out, "pair.gds"))
    write_array(os.path.join(out, "array.gds"))
    write_abutment(os.path.join(out, "abutment.gds"))
