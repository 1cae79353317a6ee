# ============================================================================
# layout/column.py  drawn column: 16 cells, precharge, write and sense
# ============================================================================
"""``$PYTHON_EXE layout/column.py build/layout/column.gds``"""

import os
import sys

import klayout.db as db

# ----------------------------------------------------------------------------
# layers
# ----------------------------------------------------------------------------
LAYERS = {
    "nwell": (64, 20),
    "diff":  (65, 20),
    "tap":   (65, 44),
    "poly":  (66, 20),
    "licon": (66, 44),
    "li":    (67, 20),
    "mcon":  (67, 44),
    "met1":  (68, 20),
    "via":   (68, 44),
    "met2":  (69, 20),
    "via2":  (69, 44),
    "met3":  (70, 20),
    "nsdm":  (93, 44),
    "psdm":  (94, 20),
    "npc":   (95, 20),
    "lvtn":  (125, 44),
}

LABELS = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5)}
PINS   = {"li": (67, 16), "met1": (68, 16), "met2": (69, 16), "met3": (70, 16)}

# ----------------------------------------------------------------------------
# rules and dimensions (um)
# ----------------------------------------------------------------------------
WIDTH        = 5.00    # column pitch
KEEPOUT      = 0.65    # below the array seam, half the nwell spacing
END          = 0.29    # contacted diffusion past a gate
INNER        = 0.21    # uncontacted diffusion between stacked gates
ENDCAP       = 0.13    # poly past diffusion
CUT          = 0.17    # licon and mcon
VIA_CUT      = 0.15
CUT_PITCH    = 0.34
TAP_HEIGHT   = 0.29
TAP_PITCH    = 0.50
PAD_SHIFT    = 0.125   # poly contact moved off the gate, away from a drain strip

LINE         = 0.30    # signal line across the column
RAIL         = 0.34    # supply rail across the column
STEP         = 0.46    # between met1 levels in a gate channel
WIDE_STEP    = 0.60    # between the latch's storage nodes and rst_n
SKEW_WIDTH   = 2.10    # sense stage pfet, from its schematic
HEAD_WIDTH   = 1.68    # sense stage header
PULL_UP      = 1.26    # hold_b pull-up pair, xm7 and xm8
DOUT_N       = 0.84    # dout driver nfet
ZERO_N       = 0.84    # read of 0 sample, xm3

# met2 at the array seam
STUB_VSS     = (0.30, 0.60)
STUB_BL      = (2.43, 2.57)    # least met2 width, with pads at its vias
STUB_VDDA    = (4.40, 4.70)
SEAM_BAR     = (-0.50, -0.20)

# met2 tracks down the column
# Tracks that share an x hold disjoint spans: vdda ends at the stage's tap
# above sen, and p1 ends above dout.
STUB_DIN     = (1.445, 1.745)
TRACK_SEN    = (3.93, 4.07)
TRACK_VDDA   = (3.85, 4.15)
TRACK_VDD    = (4.40, 4.70)
TRACK_BL_N   = (1.03, 1.17)
TRACK_HOLD   = (2.085, 2.225)
TRACK_HOLD_B = (2.885, 3.025)
TRACK_P1     = (3.35, 3.61)
TRACK_DOUT   = (3.35, 3.61)


# ----------------------------------------------------------------------------
# shapes
# ----------------------------------------------------------------------------
def um(value):
    return int(round(value * 1000))


def box(cell, layer, x1, y1, x2, y2):
    index = cell.layout().layer(*LAYERS[layer])
    cell.shapes(index).insert(db.Box(um(min(x1, x2)), um(min(y1, y2)),
                                     um(max(x1, x2)), um(max(y1, y2))))


def square(cell, layer, x, y, size):
    half = size / 2
    box(cell, layer, x - half, y - half, x + half, y + half)


def label(cell, layer, text, x1, y1, x2, y2):
    layout = cell.layout()
    position = db.Trans(um((x1 + x2) / 2), um((y1 + y2) / 2))
    cell.shapes(layout.layer(*LABELS[layer])).insert(db.Text(text, position))
    cell.shapes(layout.layer(*PINS[layer])).insert(
        db.Box(um(x1), um(y1), um(x2), um(y2)))


def mcon(cell, x, y):
    square(cell, "mcon", x, y, CUT)
    box(cell, "met1", x - 0.145, y - 0.145, x + 0.145, y + 0.145)


def via(cell, x, y):
    square(cell, "via", x, y, VIA_CUT)
    box(cell, "met1", x - 0.13, y - 0.16, x + 0.13, y + 0.16)
    box(cell, "met2", x - 0.13, y - 0.16, x + 0.13, y + 0.16)


def li_to_met2(cell, x, y):
    square(cell, "mcon", x, y, CUT)
    square(cell, "via", x, y, VIA_CUT)
    box(cell, "met1", x - 0.145, y - 0.16, x + 0.145, y + 0.16)
    box(cell, "met2", x - 0.13, y - 0.16, x + 0.13, y + 0.16)


def cut_centres(low, high):
    count = max(1, int((high - low - 0.08 + CUT) / CUT_PITCH + 1e-6))
    middle = (low + high) / 2
    return [middle + (k - (count - 1) / 2) * CUT_PITCH for k in range(count)]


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



# ----------------------------------------------------------------------------
# cell contacts
# ----------------------------------------------------------------------------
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


def mcon_cut(cell, cx, cy):
    square(cell, "mcon", cx, cy, CUT)


def via_cut(cell, cx, cy):
    square(cell, "via", cx, cy, VIA_CUT)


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
        box(cell, "met1", 0.0, y0, WIDTH, y1)
    for pad in (WL_PAD, LC_PAD, LCB_PAD):
        mcon_cut(cell, *pad)

    # bitline contact, with pads for the narrow bl rail
    mcon_cut(cell, N_CONTACT_X, BL_Y)
    via_cut(cell, N_CONTACT_X, BL_Y)
    for layer in ("met1", "met2"):
        box(cell, layer, N_CONTACT_X - 0.13, BL_Y - 0.16, N_CONTACT_X + 0.13, BL_Y + 0.16)

    # The vss strap stops short of the bitline, so the contact under it is left off.
    for x in WIDE_CONTACT_X[:-1]:
        mcon_cut(cell, x, VSS_Y)
    via_cut(cell, sum(STUB_VSS) / 2, VSS_Y)
    box(cell, "met1", STUB_VSS[0] - 0.01, VSS_Y - 0.13,
        WIDE_CONTACT_X[-2] + half + 0.06, VSS_Y + 0.13)

    mcon_cut(cell, P_CONTACT_X, VDDA_Y)
    via_cut(cell, sum(STUB_VDDA) / 2, VDDA_Y)
    box(cell, "met1", P_CONTACT_X - half - 0.06, VDDA_Y - 0.13,
        STUB_VDDA[1] + 0.01, VDDA_Y + 0.13)

    # taps on the bitline edge, shared with the mirrored cell
    box(cell, "tap", PTAP_X[0], -TAP_HALF, PTAP_X[1], TAP_HALF)
    box(cell, "psdm", PTAP_X[0] - 0.125, -implant_edge, PTAP_X[1] + 0.125, implant_edge)
    box(cell, "tap", P_WIDE_X[0], -TAP_HALF, P_WIDE_X[1], TAP_HALF)
    box(cell, "nsdm", P_WIDE_X[0] - 0.125, -(P_Y0 - 0.125),
        P_WIDE_X[1] + 0.125, P_Y0 - 0.125)
    for contacts, rail in ((PTAP_CONTACT_X, STUB_VSS), (NTAP_CONTACT_X, STUB_VDDA)):
        for x in contacts:
            licon(cell, x, 0.0, along_x=True)
            mcon_cut(cell, x, 0.0)
        box(cell, "li", contacts[0] - half - 0.085, -half,
            contacts[-1] + half + 0.085, half)
        via_cut(cell, sum(rail) / 2, 0.0)
        x0 = min(rail[0] - 0.01, contacts[0] - half - 0.06)
        x1 = max(rail[1] + 0.01, contacts[-1] + half + 0.06)
        box(cell, "met1", x0, -0.13, x1, 0.13)

    # metal2 rails, overlapping the neighbours' in a stack
    for x0, x1 in (STUB_VSS, STUB_BL, STUB_VDDA):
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
    for x0, x1 in (STUB_VSS, STUB_BL, STUB_VDDA):
        box(cell, "met2", x0, 0.0, x1, top)
    return cell


# ----------------------------------------------------------------------------
# devices
# ----------------------------------------------------------------------------
def island(cell, x0, y_edge, width, gates, align):
    """One diffusion with its gates left to right; align is the edge at y_edge."""
    if align == "top":
        bottom, top = y_edge - width, y_edge
    else:
        bottom, top = y_edge, y_edge + width

    edges = [x0, x0 + END]
    for k, length in enumerate(gates):
        if k:
            edges.append(edges[-1] + INNER)
        edges.append(edges[-1] + length)
    edges.append(edges[-1] + END)
    right = edges[-1]
    box(cell, "diff", x0, bottom, right, top)

    gate_boxes = []
    for k in range(len(gates)):
        x1, x2 = edges[1 + 2 * k], edges[2 + 2 * k]
        box(cell, "poly", x1, bottom - ENDCAP, x2, top + ENDCAP)
        gate_boxes.append((x1, x2))

    centres = cut_centres(bottom, top)
    strips = []
    for x1 in (x0 + 0.065, right - 0.235):
        for y in centres:
            box(cell, "licon", x1, y - CUT / 2, x1 + CUT, y + CUT / 2)
        strips.append((x1, x1 + CUT))
    li_low = centres[0] - CUT / 2 - 0.08
    li_high = centres[-1] + CUT / 2 + 0.08
    for x1, x2 in strips:
        box(cell, "li", x1, li_low, x2, li_high)

    return {
        "x":     (x0, right),
        "y":     (bottom, top),
        "gates": gate_boxes,
        "left":  strips[0],
        "right": strips[1],
        "li_y":  (li_low, li_high),
        "mid":   (bottom + top) / 2,
    }


def gate_pad(cell, gate, y_diff, y, shift=0.0):
    """Poly contact at height y on a gate, joined to it by poly from y_diff."""
    x1, x2 = gate
    x = (x1 + x2) / 2 + shift
    box(cell, "poly", x1, y_diff, x2, y)
    box(cell, "poly", x - 0.135, y - 0.165, x + 0.135, y + 0.165)
    square(cell, "licon", x, y, CUT)
    box(cell, "li", x - 0.085, y - 0.165, x + 0.085, y + 0.165)
    return x


def centre(strip):
    return (strip[0] + strip[1]) / 2


def li_column(cell, strip, y1, y2):
    box(cell, "li", strip[0], y1, strip[1], y2)


def strip_to_track(cell, strip, y, track):
    """mcon on a li strip and a via on a met2 track, joined on met1."""
    x_li, x_track = centre(strip), centre(track)
    square(cell, "mcon", x_li, y, CUT)
    square(cell, "via", x_track, y, VIA_CUT)
    box(cell, "met1", min(x_li - 0.145, x_track - 0.13), y - 0.16,
        max(x_li + 0.145, x_track + 0.13), y + 0.16)
    half = max(0.13, (track[1] - track[0]) / 2)
    box(cell, "met2", x_track - half, y - 0.16, x_track + half, y + 0.16)


def jumper(cell, x1, x2, y):
    box(cell, "li", x1, y - 0.085, x2, y + 0.085)


def met1_run(cell, x1, x2, y):
    box(cell, "met1", x1 - 0.145, y - LINE / 2, x2 + 0.145, y + LINE / 2)


def tap_row(cell, y_top, x1=0.2, x2=WIDTH - 0.2):
    """Tap strip with licons, li and mcons; returns its centre line."""
    bottom = y_top - TAP_HEIGHT
    box(cell, "tap", x1, bottom, x2, y_top)
    middle = y_top - TAP_HEIGHT / 2
    x = x1 + 0.25
    while x + CUT / 2 + 0.12 <= x2 + 1e-9:
        square(cell, "licon", x, middle, CUT)
        square(cell, "mcon", x, middle, CUT)
        x += TAP_PITCH
    box(cell, "li", x1 + 0.05, middle - CUT / 2, x2 - 0.05, middle + CUT / 2)
    return middle


def rail(cell, y, height=RAIL):
    box(cell, "met1", 0.0, y - height / 2, WIDTH, y + height / 2)


def line(cell, y):
    box(cell, "met1", 0.0, y - LINE / 2, WIDTH, y + LINE / 2)


# ----------------------------------------------------------------------------
# precharge and write driver
# ----------------------------------------------------------------------------
def precharge_write_body(cell, seam):
    """Write driver from y = 0 down, pfets on top; returns its height and lines."""

    # vdd tap below the array's keepout
    vdd_tap = -KEEPOUT - 0.18
    y_vdd = tap_row(cell, vdd_tap)
    rail(cell, y_vdd)

    # inverters and stacks, pfets above the gate channel, nfets below
    # The pfets face the array, whose vdda well is 1.32 um away, and the vss
    # tap faces the sense stage's vdda well.
    y_p = vdd_tap - TAP_HEIGHT - 0.27 - 0.84
    y_2 = y_p - 0.33
    y_mid = y_2 - 0.45
    y_1 = y_mid - 0.45
    y_n = y_1 - 0.36

    wen_p = island(cell, 0.355, y_p, 0.42, [0.15], "bottom")
    din_p = island(cell, 1.355, y_p, 0.42, [0.15], "bottom")
    stack_p = island(cell, 2.355, y_p, 0.84, [0.15, 0.15], "bottom")
    wen_n = island(cell, 0.355, y_n, 0.42, [0.15], "top")
    din_n = island(cell, 1.355, y_n, 0.42, [0.15], "top")
    stack_n = island(cell, 2.355, y_n, 0.64, [0.15, 0.15], "top")

    for gate in (wen_n["gates"][0], din_n["gates"][0], stack_n["gates"][1]):
        box(cell, "poly", gate[0], y_p, gate[1], y_n)

    # wen
    line(cell, y_1)
    x = gate_pad(cell, wen_n["gates"][0], y_n, y_1, -PAD_SHIFT)
    mcon(cell, x, y_1)
    x = gate_pad(cell, stack_n["gates"][0], y_n, y_1, -PAD_SHIFT)
    mcon(cell, x, y_1)

    # din and din_b
    x = gate_pad(cell, din_n["gates"][0], y_n, y_mid, -PAD_SHIFT)
    li_to_met2(cell, x, y_mid)
    din_y = y_mid
    li_column(cell, din_n["right"], din_n["li_y"][1], din_p["li_y"][0])
    x = gate_pad(cell, stack_n["gates"][1], y_n, y_mid, PAD_SHIFT)
    box(cell, "li", din_n["right"][0], y_mid - 0.085, x + 0.085, y_mid + 0.085)

    # wen_b
    li_column(cell, wen_n["right"], wen_n["li_y"][1], wen_p["li_y"][0])
    x = gate_pad(cell, stack_p["gates"][0], y_p, y_2, -PAD_SHIFT)
    mcon(cell, x, y_2)
    mcon(cell, centre(wen_n["right"]), y_2)
    box(cell, "met1", centre(wen_n["right"]) - 0.145, y_2 - LINE / 2,
        x + 0.145, y_2 + LINE / 2)
    box(cell, "npc", 0.0, y_1 - 0.185, WIDTH, y_2 + 0.185)

    # sources to the taps
    for device in (wen_p, din_p):
        li_column(cell, device["left"], y_vdd, device["li_y"][1])
    li_column(cell, stack_p["right"], y_vdd, stack_p["li_y"][1])

    vss_tap = stack_n["y"][0] - 0.27
    y_vss = tap_row(cell, vss_tap)
    rail(cell, y_vss)
    for device in (wen_n, din_n):
        li_column(cell, device["left"], device["li_y"][0], y_vss)
    li_column(cell, stack_n["right"], stack_n["li_y"][0], y_vss)
    bottom = vss_tap - TAP_HEIGHT - 0.22

    # bitline
    for device in (stack_n, stack_p):
        li_to_met2(cell, centre(device["left"]), device["mid"])

    # wells and implants
    tap_edge = vdd_tap - TAP_HEIGHT - 0.135
    box(cell, "nwell", 0.0, y_mid, WIDTH, -KEEPOUT)
    box(cell, "nsdm", 0.0, tap_edge, WIDTH, -KEEPOUT)
    box(cell, "psdm", 0.0, y_mid, WIDTH, tap_edge)
    box(cell, "nsdm", 0.0, vss_tap + 0.135, WIDTH, y_mid)
    box(cell, "psdm", 0.0, bottom, WIDTH, vss_tap + 0.135)

    # met2 tracks and straps
    box(cell, "met2", STUB_BL[0], bottom, STUB_BL[1], SEAM_BAR[1])
    box(cell, "met2", STUB_VSS[0], bottom, STUB_VSS[1], SEAM_BAR[1])
    via(cell, centre(STUB_VSS), y_vss)
    box(cell, "met2", TRACK_VDDA[0], bottom, TRACK_VDDA[1], SEAM_BAR[1])
    seam_stubs(cell, seam)
    box(cell, "met2", TRACK_VDD[0], bottom, TRACK_VDD[1], y_vdd + 0.16)
    via(cell, centre(TRACK_VDD), y_vdd)
    box(cell, "met2", STUB_DIN[0], bottom, STUB_DIN[1], din_y + 0.16)

    lines = {"wen": y_1, "vss": y_vss, "vdd": y_vdd}
    return round(-bottom, 3), lines


def seam_stubs(cell, seam):
    """met2 from each internal track up to the array's stub at y = 0."""
    spans = []
    for internal, external in ((STUB_VSS, seam["vss"]), (STUB_BL, seam["bl"]),
                               (TRACK_VDDA, seam["vdda"])):
        x1, x2 = min(internal[0], external[0]), max(internal[1], external[1])
        box(cell, "met2", x1, SEAM_BAR[0], x2, SEAM_BAR[1])
        box(cell, "met2", external[0], SEAM_BAR[0], external[1], 0.0)
        spans.append((x1, x2))
    for (_, right), (left, _) in zip(spans, spans[1:]):
        if left - right < 0.14:
            raise ValueError("seam stubs too close for the jog: %r" % (spans,))


def draw_precharge_write(layout, bl_x=STUB_BL, vss_x=STUB_VSS, vdda_x=STUB_VDDA):
    cell = layout.create_cell("precharge_write")
    seam = {"bl": bl_x, "vss": vss_x, "vdda": vdda_x}
    height, lines = precharge_write_body(cell, seam)
    return cell, height, lines


# ----------------------------------------------------------------------------
# sense stage and latch
# ----------------------------------------------------------------------------
def sense_stage_body(cell):
    """Skewed inverter on bl with its enable and the precharge, from y = 0 down."""

    # vdda tap along the top edge
    vdda_tap = -0.18
    y_vdda = tap_row(cell, vdda_tap)
    rail(cell, y_vdda)

    # pfets and the precharge
    # The bitline's precharge shares the stage's vdda well, so the bitline
    # ends at the stage's input and the write driver needs no vdda well.
    y_p = vdda_tap - TAP_HEIGHT - 0.27
    en_p = island(cell, 0.355, y_p, 0.42, [0.15], "top")
    head_p = island(cell, 1.355, y_p, HEAD_WIDTH, [0.15], "top")
    skew = island(cell, 2.355, y_p, SKEW_WIDTH, [0.35], "top")
    pre = island(cell, 3.555, y_p, 0.64, [0.15], "top")
    # lvtn stops 0.46 um short of the neighbouring gates, past the 0.415 um
    # that Magic asks between thin and low-threshold gates.
    box(cell, "lvtn", skew["x"][0] - 0.1, skew["y"][0] - 0.18,
        skew["x"][1] + 0.1, skew["y"][1] + 0.18)

    y_1 = min(pre["y"][0], skew["y"][0]) - 0.36
    y_2 = y_1 - STEP
    y_3 = y_2 - STEP
    y_4 = y_3 - STEP
    y_n = y_4 - 0.36

    # nfets
    en_n = island(cell, 0.355, y_n, 0.42, [0.15], "top")
    out_n = island(cell, 1.355, y_n, 0.42, [0.15], "top")
    input_n = island(cell, 2.355, y_n, 0.42, [0.15], "top")
    foot_n = island(cell, 3.355, y_n, 0.42, [0.15], "top")

    for gate in (en_p["gates"][0], head_p["gates"][0]):
        box(cell, "poly", gate[0], y_n, gate[1], y_p)

    # bl on the shared input gate and the precharge drain
    gate = skew["gates"][0]
    box(cell, "poly", gate[0], y_1 - 0.165, gate[1], skew["y"][0])
    gate_pad(cell, input_n["gates"][0], y_n, y_1)
    x = gate[0] + 0.065 + CUT / 2
    square(cell, "licon", x, y_1, CUT)
    box(cell, "li", x - 0.085, y_1 - 0.165, x + 0.085, y_1 + 0.165)
    strip_to_track(cell, (x - 0.085, x + 0.085), y_1, STUB_BL)
    strip_to_track(cell, pre["left"], pre["mid"], STUB_BL)
    box(cell, "met2", STUB_BL[0], y_1, STUB_BL[1], 0.0)

    # pch_b
    line(cell, y_3)
    x = gate_pad(cell, pre["gates"][0], pre["y"][0], y_3, PAD_SHIFT)
    mcon(cell, x, y_3)

    # out
    li_column(cell, skew["right"], y_2 - 0.1, skew["li_y"][1])
    li_column(cell, out_n["right"], y_2 + 0.1, out_n["li_y"][0])
    jumper(cell, out_n["right"][0], input_n["left"][1], input_n["mid"])
    mcon(cell, centre(skew["right"]), y_2)
    mcon(cell, centre(out_n["right"]), y_2)
    via(cell, centre(TRACK_BL_N), y_2)
    met1_run(cell, centre(TRACK_BL_N), centre(skew["right"]), y_2)

    # en_b
    li_column(cell, en_p["right"], en_n["li_y"][1], en_p["li_y"][0])
    x = gate_pad(cell, head_p["gates"][0], y_n, y_3, -PAD_SHIFT)
    jumper(cell, en_p["right"][0], x + 0.085, y_3)

    # sen
    line(cell, y_4)
    x = gate_pad(cell, en_p["gates"][0], y_n, y_4, -PAD_SHIFT)
    mcon(cell, x, y_4)
    via(cell, centre(TRACK_SEN), y_4)

    # head and foot
    jumper(cell, head_p["right"][0], skew["left"][1], head_p["mid"])
    jumper(cell, input_n["right"][0], foot_n["left"][1], foot_n["mid"])
    # xm7's gate is its drain, so foot gets its own contacts and the stack is split
    x = gate_pad(cell, foot_n["gates"][0], y_n, y_4, -PAD_SHIFT)
    li_column(cell, foot_n["left"], y_4, foot_n["li_y"][1])
    box(cell, "npc", 0.0, y_4 - 0.185, WIDTH, y_1 + 0.185)

    # sources
    for device in (en_p, head_p):
        li_column(cell, device["left"], y_vdda, device["li_y"][1])
    li_column(cell, pre["right"], y_vdda, pre["li_y"][1])
    vss_tap = y_n - 0.42 - 0.27
    y_vss = tap_row(cell, vss_tap)
    rail(cell, y_vss)
    for device in (en_n, out_n):
        li_column(cell, device["left"], device["li_y"][0], y_vss)
    li_column(cell, foot_n["right"], foot_n["li_y"][0], y_vss)

    # vdda from the seam
    via(cell, centre(TRACK_VDDA), y_vdda)
    box(cell, "met2", TRACK_VDDA[0], y_vdda - 0.16, TRACK_VDDA[1], 0.0)

    # wells and implants
    nsdm_edge = vdda_tap - TAP_HEIGHT - 0.135
    psdm_edge = vss_tap + 0.135
    box(cell, "nwell", 0.0, y_2, WIDTH, 0.0)
    box(cell, "nsdm", 0.0, nsdm_edge, WIDTH, 0.0)
    box(cell, "psdm", 0.0, y_2, WIDTH, nsdm_edge)
    box(cell, "nsdm", 0.0, psdm_edge, WIDTH, y_2)

    return {"vdda": y_vdda, "vss": y_vss, "vss_tap": vss_tap, "psdm_edge": psdm_edge,
            "bl_n": y_2, "en": y_4, "pch_b": y_3, "sen": y_4}


def latch_body(cell, stage):
    """Sample branches, storage pair and dout stage below the stage."""

    # first pair, nfets above the channel, on the stage's vss tap
    y_n = stage["vss_tap"] - TAP_HEIGHT - 0.27 - ZERO_N
    data_n = island(cell, 0.355, y_n, 0.42, [0.15], "bottom")
    zero_n = island(cell, 1.355, y_n, ZERO_N, [0.15], "bottom")
    one_n = island(cell, 2.355, y_n, 0.42, [0.15, 0.15], "bottom")
    sample_n = island(cell, 3.715, y_n, 0.42, [0.15], "bottom")

    y_bl_n = y_n - 0.36
    y_sae = y_bl_n - STEP
    y_hold = y_sae - STEP
    y_hold_b = y_hold - STEP
    y_sen = y_hold_b - STEP
    y_one = y_sen - STEP
    y_p = y_one - 0.36

    data_p = island(cell, 0.355, y_p, 0.42, [0.15], "top")
    cut_p = island(cell, 1.355, y_p, 0.42, [0.15, 0.15], "top")
    idle_p = island(cell, 2.715, y_p, 0.42, [0.15], "top")
    zero_p = island(cell, 3.715, y_p, PULL_UP, [0.15], "top")

    # gates shared across the channel: bl_n twice, then sen
    for gate in (data_n["gates"][0], zero_n["gates"][0], one_n["gates"][1]):
        box(cell, "poly", gate[0], y_p, gate[1], y_n)

    # sae
    line(cell, y_sae)
    x = gate_pad(cell, sample_n["gates"][0], y_n, y_sae)
    mcon(cell, x, y_sae)

    # bl_n from the stage
    x1 = gate_pad(cell, data_n["gates"][0], y_n, y_bl_n, -PAD_SHIFT)
    x2 = gate_pad(cell, zero_n["gates"][0], y_n, y_bl_n, PAD_SHIFT)
    mcon(cell, x1, y_bl_n)
    mcon(cell, x2, y_bl_n)
    met1_run(cell, x1, x2, y_bl_n)
    via(cell, centre(TRACK_BL_N), y_bl_n)
    box(cell, "met2", TRACK_BL_N[0], y_bl_n, TRACK_BL_N[1], stage["bl_n"])

    # one
    li_column(cell, data_n["right"], data_p["li_y"][0], data_n["li_y"][1])
    x1 = gate_pad(cell, one_n["gates"][0], y_n, y_one, -PAD_SHIFT)
    x2 = gate_pad(cell, zero_p["gates"][0], y_p, y_one)
    mcon(cell, centre(data_n["right"]), y_one)
    mcon(cell, x1, y_one)
    mcon(cell, x2, y_one)
    met1_run(cell, centre(data_n["right"]), x2, y_one)

    # sen from the stage's line
    x = gate_pad(cell, one_n["gates"][1], y_n, y_sen, PAD_SHIFT)
    mcon(cell, x, y_sen)
    met1_run(cell, x, centre(TRACK_SEN), y_sen)
    via(cell, centre(TRACK_SEN), y_sen)
    box(cell, "met2", TRACK_SEN[0], y_sen, TRACK_SEN[1], stage["sen"])

    # tail
    y_tail = max(one_n["mid"], zero_n["li_y"][0] + 0.085)
    jumper(cell, zero_n["right"][0], one_n["left"][1], y_tail)
    mcon(cell, centre(one_n["left"]), one_n["mid"])
    mcon(cell, centre(sample_n["left"]), one_n["mid"])
    met1_run(cell, centre(one_n["left"]), centre(sample_n["left"]), one_n["mid"])

    # hold_b
    li_column(cell, one_n["right"], y_hold_b - 0.085, one_n["li_y"][1])
    x = gate_pad(cell, cut_p["gates"][1], y_p, y_hold_b, PAD_SHIFT)
    mcon(cell, x, y_hold_b)
    mcon(cell, centre(one_n["right"]), y_hold_b)
    met1_run(cell, x, centre(one_n["right"]), y_hold_b)
    via(cell, centre(TRACK_HOLD_B), y_hold_b)

    # hold
    li_column(cell, zero_n["left"], y_hold - 0.085, zero_n["li_y"][1])
    mcon(cell, centre(zero_n["left"]), y_hold)
    via(cell, centre(TRACK_HOLD), y_hold)
    met1_run(cell, centre(zero_n["left"]), centre(TRACK_HOLD), y_hold)
    strip_to_track(cell, cut_p["right"], cut_p["mid"], TRACK_HOLD)

    # p1
    jumper(cell, idle_p["right"][0], zero_p["left"][1], idle_p["mid"])
    strip_to_track(cell, idle_p["right"], idle_p["mid"], TRACK_P1)
    box(cell, "npc", 0.0, y_one - 0.185, WIDTH, y_bl_n + 0.185)

    # sources of the first pair
    li_column(cell, data_n["left"], data_n["li_y"][0], stage["vss"])
    li_column(cell, sample_n["right"], sample_n["li_y"][0], stage["vss"])
    vdd_tap = y_p - PULL_UP - 0.27
    y_vdd = tap_row(cell, vdd_tap)
    rail(cell, y_vdd)
    for device in (data_p, cut_p, idle_p):
        li_column(cell, device["left"], y_vdd, device["li_y"][1])
    li_column(cell, zero_p["right"], y_vdd, zero_p["li_y"][1])

    # second pair, pfets above the channel
    y_p2 = vdd_tap - TAP_HEIGHT - 0.27 - PULL_UP
    keep_p = island(cell, 0.355, y_p2, PULL_UP, [0.15], "bottom")
    reset_p = island(cell, 1.355, y_p2, 0.42, [0.15], "bottom")
    out_p = island(cell, 2.355, y_p2, 0.42, [0.15], "bottom")

    # rst_n runs between hold and hold_b, which switch together
    y_hold2 = y_p2 - 0.36
    y_rst = y_hold2 - WIDE_STEP
    y_hold_b2 = y_rst - WIDE_STEP
    y_n2 = y_hold_b2 - 0.36

    keep_n = island(cell, 0.355, y_n2, 0.42, [0.15], "top")
    reset_n = island(cell, 1.355, y_n2, 0.42, [0.15], "top")
    out_n = island(cell, 2.355, y_n2, DOUT_N, [0.15], "top")
    hold_n = island(cell, 3.355, y_n2, 0.42, [0.15], "top")

    # gates shared across the channel: hold, rst_n, hold_b
    for gate in (keep_p["gates"][0], reset_p["gates"][0], out_p["gates"][0]):
        box(cell, "poly", gate[0], y_n2, gate[1], y_p2)

    # rst_n
    line(cell, y_rst)
    x = gate_pad(cell, reset_p["gates"][0], y_p2, y_rst, -PAD_SHIFT)
    mcon(cell, x, y_rst)

    # hold
    x = gate_pad(cell, keep_p["gates"][0], y_p2, y_hold2, PAD_SHIFT)
    mcon(cell, x, y_hold2)
    li_column(cell, hold_n["left"], y_hold2 + 0.085, hold_n["li_y"][1])
    mcon(cell, centre(hold_n["left"]), y_hold2)
    via(cell, centre(TRACK_HOLD), y_hold2)
    met1_run(cell, x, centre(hold_n["left"]), y_hold2)
    box(cell, "met2", TRACK_HOLD[0], y_hold2, TRACK_HOLD[1], y_hold)

    # hold_b
    li_column(cell, keep_p["left"], keep_n["li_y"][1], keep_p["li_y"][0])
    li_column(cell, reset_p["right"], y_hold_b2 - 0.085, reset_p["li_y"][0])
    x1 = gate_pad(cell, out_p["gates"][0], y_p2, y_hold_b2, -PAD_SHIFT)
    x2 = gate_pad(cell, hold_n["gates"][0], y_n2, y_hold_b2, PAD_SHIFT)
    for x in (centre(keep_p["left"]), centre(reset_p["right"]), x1, x2):
        mcon(cell, x, y_hold_b2)
    via(cell, centre(TRACK_HOLD_B), y_hold_b2)
    met1_run(cell, centre(keep_p["left"]), x2, y_hold_b2)
    box(cell, "met2", TRACK_HOLD_B[0], y_hold_b2, TRACK_HOLD_B[1], y_hold_b)

    # p1 and n1
    strip_to_track(cell, keep_p["right"], keep_p["mid"], TRACK_P1)
    box(cell, "met2", TRACK_P1[0], keep_p["mid"], TRACK_P1[1], idle_p["mid"])
    jumper(cell, keep_n["right"][0], reset_n["left"][1], keep_n["mid"])

    # dout
    li_column(cell, out_p["right"], out_n["li_y"][1], out_p["li_y"][0])
    strip_to_track(cell, out_n["right"], out_n["mid"], TRACK_DOUT)
    box(cell, "npc", 0.0, y_hold_b2 - 0.185, WIDTH, y_hold2 + 0.185)

    # sources of the second pair
    for device in (reset_p, out_p):
        li_column(cell, device["left"], device["li_y"][1], y_vdd)
    bottom_tap = y_n2 - DOUT_N - 0.27
    y_vss2 = tap_row(cell, bottom_tap)
    rail(cell, y_vss2)
    li_column(cell, reset_n["right"], reset_n["li_y"][0], y_vss2)
    li_column(cell, out_n["left"], out_n["li_y"][0], y_vss2)
    li_column(cell, hold_n["right"], hold_n["li_y"][0], y_vss2)
    bottom = bottom_tap - TAP_HEIGHT - 0.34

    # wells and implants
    tap_edge = stage["vss_tap"] - TAP_HEIGHT - 0.135
    box(cell, "psdm", 0.0, tap_edge, WIDTH, stage["psdm_edge"])
    box(cell, "nsdm", 0.0, y_hold_b, WIDTH, tap_edge)
    box(cell, "nwell", 0.0, y_rst, WIDTH, y_hold_b)
    box(cell, "psdm", 0.0, vdd_tap + 0.135, WIDTH, y_hold_b)
    box(cell, "nsdm", 0.0, vdd_tap - TAP_HEIGHT - 0.135, WIDTH, vdd_tap + 0.135)
    box(cell, "psdm", 0.0, y_rst, WIDTH, vdd_tap - TAP_HEIGHT - 0.135)
    box(cell, "nsdm", 0.0, bottom_tap + 0.135, WIDTH, y_rst)
    box(cell, "psdm", 0.0, bottom_tap - TAP_HEIGHT - 0.125, WIDTH, bottom_tap + 0.135)

    # supply straps and the dout track
    box(cell, "met2", TRACK_DOUT[0], bottom, TRACK_DOUT[1], out_n["mid"])
    box(cell, "met2", STUB_VSS[0], y_vss2, STUB_VSS[1], 0.0)
    for y in (stage["vss"], y_vss2):
        via(cell, centre(STUB_VSS), y)
    box(cell, "met2", TRACK_VDD[0], y_vdd, TRACK_VDD[1], 0.0)
    via(cell, centre(TRACK_VDD), y_vdd)

    return round(-bottom, 3), {"sae": y_sae, "rst_n": y_rst, "vdd": y_vdd, "vss": y_vss2}


def draw_sense(layout):
    cell = layout.create_cell("sense")
    stage = sense_stage_body(cell)
    height, lines = latch_body(cell, stage)
    for name in ("pch_b", "sen", "vdda"):
        lines[name] = stage[name]
    return cell, height, lines


# ----------------------------------------------------------------------------
# periphery
# ----------------------------------------------------------------------------
def draw_periphery(layout, bl_x=STUB_BL, vss_x=STUB_VSS, vdda_x=STUB_VDDA):
    top = layout.create_cell("periphery")
    driver, driver_height, driver_lines = draw_precharge_write(
        layout, bl_x, vss_x, vdda_x)
    sense, sense_height, sense_lines = draw_sense(layout)
    top.insert(db.CellInstArray(driver.cell_index(), db.Trans()))
    top.insert(db.CellInstArray(sense.cell_index(), db.Trans(0, -um(driver_height))))
    height = round(driver_height + sense_height, 3)

    # din passes the sense on its own track
    box(top, "met2", STUB_DIN[0], -height, STUB_DIN[1], -driver_height)

    lines = dict(driver_lines)
    for name in ("pch_b", "sen", "vdda", "sae", "rst_n"):
        lines[name] = sense_lines[name] - driver_height
    return top, height, lines


# ----------------------------------------------------------------------------
# column
# ----------------------------------------------------------------------------
ROWS = 16


def draw_column(layout):
    column = layout.create_cell("column")
    array = draw_array(layout)
    periphery, height, lines = draw_periphery(layout)
    column.insert(db.CellInstArray(array.cell_index(), db.Trans()))
    column.insert(db.CellInstArray(periphery.cell_index(), db.Trans()))

    # ports
    for k in range(ROWS):
        edge, mirrored = row_y(k)
        for name, span in (("wl", WL_Y), ("lc", LC_Y), ("lcb", LCB_Y)):
            y0, y1 = span_at(edge, mirrored, span)
            label(column, "met1", f"{name}{k}", 0.0, y0, 0.2, y1)
    for name in ("pch_b", "wen", "sae", "sen", "rst_n", "vdd", "vdda", "vss"):
        y = lines[name]
        label(column, "met1", name, 0.05, y - 0.1, 0.25, y + 0.1)
    for name, track in (("din", STUB_DIN), ("dout", TRACK_DOUT)):
        label(column, "met2", name, track[0] + 0.03, -height + 0.05, track[1] - 0.03, -height + 0.25)
    return column


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: column.py OUT.gds")
    layout = db.Layout()
    layout.dbu = 0.001
    draw_column(layout)
    os.makedirs(os.path.dirname(os.path.abspath(sys.argv[1])), exist_ok=True)
    layout.write(sys.argv[1])
