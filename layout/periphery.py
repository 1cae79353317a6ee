# ============================================================================
# layout/periphery.py  column precharge, write driver and sense stage
# ============================================================================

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
WIDTH      = 5.00    # column pitch
KEEPOUT    = 0.65    # from a block's top and bottom edges
END        = 0.29    # contacted diffusion past a gate
INNER      = 0.21    # uncontacted diffusion between stacked gates
ENDCAP     = 0.13    # poly past diffusion
CUT        = 0.17    # licon and mcon
VIA_CUT    = 0.15
CUT_PITCH  = 0.34
TAP_HEIGHT = 0.29
TAP_PITCH  = 0.50
PAD_SHIFT  = 0.125   # poly contact moved off the gate, away from a drain strip
SDM        = 0.125   # implant past diffusion

LINE       = 0.30    # signal line across the column
RAIL       = 0.34    # supply rail across the column

STUB_VSS   = (0.30, 0.60)
STUB_BL    = (2.35, 2.65)
STUB_VDDA  = (4.40, 4.70)
STUB_DIN   = (1.445, 1.745)
STUB_EN    = (3.85, 4.15)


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
def precharge_write_body(cell):
    """Draws precharge_write from y = 0 down; returns its height and lines."""

    # precharge pfet in the vdda well
    y_pch = -0.85
    pre_top = -1.20
    pre = island(cell, 2.35, pre_top, 0.64, [0.15], "top")
    gate_pad(cell, pre["gates"][0], pre_top, y_pch)
    mcon(cell, centre(pre["gates"][0]), y_pch)
    line(cell, y_pch)
    box(cell, "npc", 0.0, y_pch - 0.185, WIDTH, y_pch + 0.185)

    vdda_tap = pre["y"][0] - 0.27
    y_vdda = tap_row(cell, vdda_tap)
    rail(cell, y_vdda)
    li_column(cell, pre["right"], y_vdda, pre["li_y"][1])
    vdda_well = vdda_tap - TAP_HEIGHT - 0.18

    # vss tap
    vss_tap = vdda_well - 0.22
    y_vss = tap_row(cell, vss_tap)
    rail(cell, y_vss)

    # inverters and stacks, nfets above the gate channel, pfets below
    y_n = vss_tap - TAP_HEIGHT - 0.27 - 0.64
    y_1 = y_n - 0.36
    y_mid = y_1 - 0.45
    y_2 = y_mid - 0.45
    y_p = y_2 - 0.33

    wen_n = island(cell, 0.355, y_n, 0.42, [0.15], "bottom")
    din_n = island(cell, 1.355, y_n, 0.42, [0.15], "bottom")
    stack_n = island(cell, 2.355, y_n, 0.64, [0.15, 0.15], "bottom")
    wen_p = island(cell, 0.355, y_p, 0.42, [0.15], "top")
    din_p = island(cell, 1.355, y_p, 0.42, [0.15], "top")
    stack_p = island(cell, 2.355, y_p, 0.84, [0.15, 0.15], "top")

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
    li_column(cell, din_n["right"], din_p["li_y"][0], din_n["li_y"][1])
    x = gate_pad(cell, stack_n["gates"][1], y_n, y_mid, PAD_SHIFT)
    box(cell, "li", din_n["right"][0], y_mid - 0.085, x + 0.085, y_mid + 0.085)

    # wen_b
    li_column(cell, wen_n["right"], wen_p["li_y"][0], wen_n["li_y"][1])
    x = gate_pad(cell, stack_p["gates"][0], y_p, y_2, -PAD_SHIFT)
    mcon(cell, x, y_2)
    mcon(cell, centre(wen_n["right"]), y_2)
    box(cell, "met1", centre(wen_n["right"]) - 0.145, y_2 - LINE / 2,
        x + 0.145, y_2 + LINE / 2)
    box(cell, "npc", 0.0, y_2 - 0.185, WIDTH, y_1 + 0.185)

    # sources to the taps
    for device in (wen_n, din_n):
        li_column(cell, device["left"], device["li_y"][0], y_vss)
    li_column(cell, stack_n["right"], stack_n["li_y"][0], y_vss)

    vdd_tap = stack_p["y"][0] - 0.27
    y_vdd = tap_row(cell, vdd_tap)
    for device in (wen_p, din_p):
        li_column(cell, device["left"], y_vdd, device["li_y"][1])
    li_column(cell, stack_p["right"], y_vdd, stack_p["li_y"][1])
    bottom = vdd_tap - TAP_HEIGHT - 0.18
    box(cell, "met1", 0.0, bottom, WIDTH, y_vdd + RAIL / 2)

    # bitline
    for device in (pre, stack_n, stack_p):
        li_to_met2(cell, centre(device["left"]), device["mid"])

    # wells and implants
    box(cell, "nwell", 0.0, vdda_well, WIDTH, -KEEPOUT)
    box(cell, "psdm", 0.0, pre["y"][0] - 0.125, WIDTH, pre_top + 0.125)
    box(cell, "nsdm", 0.0, vdda_tap - TAP_HEIGHT - 0.125, WIDTH, pre["y"][0] - 0.125)
    box(cell, "psdm", 0.0, vss_tap - TAP_HEIGHT - 0.135, WIDTH, vdda_tap - TAP_HEIGHT - 0.125)
    box(cell, "nsdm", 0.0, y_mid, WIDTH, vss_tap - TAP_HEIGHT - 0.135)
    box(cell, "nwell", 0.0, bottom, WIDTH, y_mid)
    box(cell, "psdm", 0.0, vdd_tap + 0.135, WIDTH, y_mid)
    box(cell, "nsdm", 0.0, bottom, WIDTH, vdd_tap + 0.135)

    # met2 stubs and straps
    box(cell, "met2", STUB_BL[0], bottom, STUB_BL[1], 0.0)
    box(cell, "met2", STUB_VSS[0], bottom, STUB_VSS[1], 0.0)
    via(cell, centre(STUB_VSS), y_vss)
    box(cell, "met2", STUB_VDDA[0], y_vdda - 0.16, STUB_VDDA[1], 0.0)
    via(cell, centre(STUB_VDDA), y_vdda)
    box(cell, "met2", STUB_EN[0], bottom, STUB_EN[1], y_pch + 0.16)
    via(cell, centre(STUB_EN), y_pch)
    box(cell, "met2", STUB_DIN[0], bottom, STUB_DIN[1], din_y + 0.16)

    lines = {"pch_b": y_pch, "wen": y_1, "vdda": y_vdda, "vss": y_vss, "vdd": y_vdd}
    return -bottom, lines


def label_precharge_write(cell, height, lines):
    for name in ("pch_b", "wen", "vdda", "vss"):
        y = lines[name]
        label(cell, "met1", name, 0.05, y - 0.1, 0.25, y + 0.1)
    label(cell, "met1", "vdd", 0.05, -height + 0.05, 0.25, -height + 0.25)
    label(cell, "met2", "bl", STUB_BL[0] + 0.05, -0.25, STUB_BL[1] - 0.05, -0.05)
    label(cell, "met2", "din", STUB_DIN[0] + 0.05, -height + 0.05,
          STUB_DIN[1] - 0.05, -height + 0.25)


def draw_precharge_write(layout):
    cell = layout.create_cell("precharge_write")
    height, lines = precharge_write_body(cell)
    label_precharge_write(cell, height, lines)
    return cell


# ----------------------------------------------------------------------------
# main
# ----------------------------------------------------------------------------
def new_layout():
    layout = db.Layout()
    layout.dbu = 0.001
    return layout


if __name__ == "__main__":
    folder = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "build", "layout")
    os.makedirs(folder, exist_ok=True)
    layout = new_layout()
    draw_precharge_write(layout)
    layout.write(os.path.join(folder, "precharge_write.gds"))
