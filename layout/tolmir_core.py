#!/usr/bin/env python3
"""Draws tolmir_core: the pass array with its sense unit and dummy ring, the equaliser A2 and the cascode M3."""

import argparse
import math
import os
import sys
from pathlib import Path

os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
import gdstk  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model.size import operating_point  # noqa: E402

# A2 and M3 as in cells/tolmir_core.spice: model, total W, L, fingers
DEVICES = {
    "xeq_ref": ("nfet_01v8", 4, 2, 1),
    "xeq_tail": ("nfet_01v8", 4, 2, 1),
    "xeq_inp": ("nfet_01v8", 20, 2, 2),
    "xeq_inn": ("nfet_01v8", 20, 2, 2),
    "xeq_pa": ("pfet_01v8_lvt", 12, 4, 1),
    "xeq_pb": ("pfet_01v8_lvt", 12, 4, 1),
    "xeq_up": ("pfet_01v8_lvt", 12, 4, 1),
    "xeq_pm": ("pfet_01v8_lvt", 12, 4, 1),
    "xeq_nd": ("nfet_01v8", 4, 4, 1),
    "xeq_dn": ("nfet_01v8", 4, 4, 1),
    "xcas": ("pfet_01v8_lvt", 80, 0.35, 4),
}
MIM_W, MIM_L = 30, 35
# source, gate, drain; VK is VOUT taken beside the sense unit, S_sense is S taken at the sense drain
NETS = {
    "xeq_ref": ("AGND", "IB_EQ", "IB_EQ"),
    "xeq_tail": ("AGND", "IB_EQ", "TAIL"),
    "xeq_inp": ("TAIL", "VK", "PA"),
    "xeq_inn": ("TAIL", "S_sense", "PB"),
    "xeq_pa": ("VIN", "PA", "PA"),
    "xeq_pb": ("VIN", "PB", "PB"),
    "xeq_up": ("VIN", "PA", "EQ_OUT"),
    "xeq_pm": ("VIN", "PB", "PM"),
    "xeq_nd": ("AGND", "PM", "PM"),
    "xeq_dn": ("AGND", "PM", "EQ_OUT"),
}

# pass array: rows of units of two 20/1 fingers, a dummy unit all round, the sense unit in the middle
ROWS, COLUMNS = 11, 91
UNIT_W, UNIT_L = 20, 1
STRIP_PITCH = UNIT_L + 0.29
ROW_PITCH = 21.5
# met2 bands of a row, up from its diffusion's lower edge
VIN_BAND = (0.3, 7.9)
TRACKS = {"VK": (8.3, 8.8), "S_sense": (9.2, 9.7), "S_force": (10.1, 10.6)}
VOUT_BAND = (11.0, 19.7)
COLUMN = 0.95  # met3 over each strip
ISLAND, HOLE = 1.2, 2.0  # met4 VIN island and the hole round it in the VOUT plane
GATE_SPINE = (-3.4, -1.4)

# sheet resistance (ohm/sq) and one cut (ohm), from the kit's technology LEF
SHEET = {"met2": 0.125, "met3": 0.047, "met4": 0.047, "met5": 0.0285}
CUT = {"via2": 3.41, "via3": 3.41, "via4": 0.38}
# The SkyWater PDK documentation has no current-density table. The kit's technology LEF for sky130_fd_sc_hd
# (each LAYER section, DCCURRENTDENSITY AVERAGE) gives the average-current limits at Tj = 90 C, and we halve
# them for 105 C, which covers Black's law (current exponent 2) with an activation energy up to 1 eV.
EM_LIMIT = {"met2": 2.8, "met3": 6.8, "met4": 6.8, "met5": 10.17}  # mA/um
EM_CUT = {"via2": 0.48, "via3": 0.48, "via4": 2.49}  # mA a cut
EM_DERATE = 0.5
CURRENT = 0.120
K_LIMIT = 0.5  # %
GM_ID = 7  # pass unit

LAYER = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44), "li": (67, 20),
    "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "via3": (70, 44), "met4": (71, 20), "via4": (71, 44), "met5": (72, 20), "nsdm": (93, 44), "psdm": (94, 20),
    "npc": (95, 20), "lvtn": (125, 44), "capm": (89, 44),
}
LABEL = {"met2": (69, 5), "met3": (70, 5), "met4": (71, 5), "met5": (72, 5)}
CUTS = {"licon": (0.17, 0.17), "mcon": (0.17, 0.19), "via1": (0.15, 0.17), "via2": (0.2, 0.2), "via3": (0.2, 0.2),
        "via4": (0.8, 0.8)}  # size, spacing
METALS = ["met1", "met2", "met3", "met4", "met5"]

GRID = 0.005
TOP = "tolmir_core"
library = gdstk.Library(TOP, unit=1e-6, precision=1e-9)
top = library.new_cell(TOP)
cut_cells = {}


def snap(value):
    return round(value / GRID) * GRID


def box(layer, x0, y0, x1, y1, cell=None):
    corners = (snap(min(x0, x1)), snap(min(y0, y1))), (snap(max(x0, x1)), snap(max(y0, y1)))
    (cell or top).add(gdstk.rectangle(*corners, layer=LAYER[layer][0], datatype=LAYER[layer][1]))


def cut_count(layer, width, height, pitch=None):
    size, space = CUTS[layer]
    pitch = snap(pitch or size + space)
    return max(1, int((width - size) / pitch + 1e-6) + 1), max(1, int((height - size) / pitch + 1e-6) + 1)


def cuts(layer, x0, y0, x1, y1, pitch=None):
    """Cuts centred in x0..x1, y0..y1, as one array reference."""
    size, space = CUTS[layer]
    pitch = snap(pitch or size + space)
    if layer not in cut_cells:
        cut_cells[layer] = library.new_cell(f"{TOP}_{layer}")
        box(layer, 0, 0, size, size, cut_cells[layer])
    columns, rows = cut_count(layer, x1 - x0, y1 - y0, pitch)
    x = snap((x0 + x1 - size - (columns - 1) * pitch) / 2)
    y = snap((y0 + y1 - size - (rows - 1) * pitch) / 2)
    top.add(gdstk.Reference(cut_cells[layer], (x, y), columns=columns, rows=rows, spacing=(pitch, pitch)))


def via_stack(x, y, lowest, highest):
    """One cut of each via from metal lowest up to metal highest, with pads."""
    pads = {"met1": 0.4, "met2": 0.4, "met3": 0.5, "met4": 1.2, "met5": 1.6}
    for metal in METALS[METALS.index(lowest):METALS.index(highest) + 1]:
        box(metal, x - pads[metal] / 2, y - pads[metal] / 2, x + pads[metal] / 2, y + pads[metal] / 2)
    for index in range(METALS.index(lowest), METALS.index(highest)):
        half = CUTS[f"via{index + 1}"][0] / 2
        box(f"via{index + 1}", x - half, y - half, x + half, y + half)


def label(text, layer, x, y):
    top.add(gdstk.Label(text, (snap(x), snap(y)), layer=LABEL[layer][0], texttype=LABEL[layer][1]))


# devices

def fet_geometry(x, y, w, l, fingers, heads):
    """Strip centres, gate spans and the y span of the met1 head bar of one diffusion."""
    strips = [x + k * (l + 0.29) for k in range(fingers + 1)]
    spans = [(strip + 0.145, strip + 0.145 + l) for strip in strips[:-1]]
    band = (y + w + 0.205, y + w + 0.605) if heads == "top" else (y - 0.605, y - 0.205)
    return strips, spans, band


def fet(x, y, w, l, fingers, pmos, lvt=False, heads="top"):
    """Diffusion from y to y + w with its first strip at x, gate contacts above it or below it; no met1."""
    strips, spans, band = fet_geometry(x, y, w, l, fingers, heads)
    box("diff", x - 0.145, y, strips[-1] + 0.145, y + w)
    box("psdm" if pmos else "nsdm", x - 0.27, y - 0.125, strips[-1] + 0.27, y + w + 0.125)
    up = 1 if heads == "top" else -1
    edge, far = (y + w, y) if up > 0 else (y, y + w)
    for left, right in spans:
        box("poly", left, far - up * 0.13, right, edge + up * 0.485)
        box("li", left, edge + up * 0.235, right, edge + up * 0.405)
        cuts("licon", left + 0.08, edge + up * 0.235, right - 0.08, edge + up * 0.405, 0.34)
        cuts("mcon", left + 0.08, edge + up * 0.235, right - 0.08, edge + up * 0.405, 0.36)
        half = (0.17 + (cut_count("licon", l - 0.16, 0.17, 0.34)[0] - 1) * 0.34) / 2 + 0.1
        middle = (left + right) / 2
        box("npc", min(middle - half, left - 0.01), edge + up * 0.135, max(middle + half, right + 0.01), edge + up * 0.505)
        if lvt:
            box("lvtn", left - 0.18, y - 0.18, right + 0.18, y + w + 0.18)
    for strip in strips:
        box("li", strip - 0.085, y - 0.02, strip + 0.085, y + w + 0.02)
        cuts("licon", strip - 0.085, y + 0.06, strip + 0.085, y + w - 0.06, 0.34)
        cuts("mcon", strip - 0.085, y + 0.115, strip + 0.085, y + w - 0.115, 0.36)
    return strips, spans, band


def tap_line(x0, y0, x1, y1, ntap, metal=True, inset=0.12):
    """A tap 0.17 wide with licons and li, and mcons and met1 if metal."""
    box("tap", x0, y0, x1, y1)
    box("nsdm" if ntap else "psdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    box("li", x0, y0, x1, y1)
    if x1 - x0 > y1 - y0:
        cuts("licon", x0 + inset, y0, x1 - inset, y1, 0.34)
        if metal:
            cuts("mcon", x0 + inset, y0, x1 - inset, y1, 0.36)
            box("met1", x0 + 0.06, y0 - 0.03, x1 - 0.06, y1 + 0.03)
    else:
        cuts("licon", x0, y0 + inset, x1, y1 - inset, 0.34)
        if metal:
            cuts("mcon", x0, y0 + inset, x1, y1 - inset, 0.36)
            box("met1", x0 - 0.03, y0 + 0.06, x1 + 0.03, y1 - 0.06)


def tap_ring(x0, y0, x1, y1, ntap, metal=""):
    """A guard ring round x0..x1, y0..y1, with met1 on the sides named in metal (b, t, l, r)."""
    tap_line(x0 - 0.17, y0 - 0.17, x1 + 0.17, y0, ntap, "b" in metal)
    tap_line(x0 - 0.17, y1, x1 + 0.17, y1 + 0.17, ntap, "t" in metal)
    tap_line(x0 - 0.17, y0, x0, y1, ntap, "l" in metal, 0.25)
    tap_line(x1, y0, x1 + 0.17, y1, ntap, "r" in metal, 0.25)


# pass array

def pass_array(units_x, units_y):
    """Rows of shared diffusion with an n-tap line between rows, all in one VIN well."""
    xs = [k * STRIP_PITCH for k in range(2 * units_x + 1)]
    left, right = xs[0] - 0.145, xs[-1] + 0.145
    sense = (units_y // 2, units_x // 2)
    rows = []
    for row in range(units_y):
        y = row * ROW_PITCH
        fet(0, y, UNIT_W, UNIT_L, 2 * units_x, pmos=True)
        dummy_row = row in (0, units_y - 1)
        roles = ["dummy" if dummy_row or unit in (0, units_x - 1) else "sense" if (row, unit) == sense else "pass"
                 for unit in range(units_x)]

        # sources and dummy drains reach down to the tap line, dummy strips up to their gates
        for k, x in enumerate(xs):
            dummy = all(roles[unit] == "dummy" for unit in (k // 2 - (k % 2 == 0), k // 2) if 0 <= unit < units_x)
            low = y - 0.555 if k % 2 == 0 or dummy else y
            high = y + UNIT_W + 0.435 if dummy else y + UNIT_W
            box("met1", x - 0.145, low, x + 0.145, high)
        tap_line(left, y - 0.755, right, y - 0.585, ntap=True)
        # gate bar over the live fingers; the dummies' heads join their strips
        heads = (y + UNIT_W + 0.205, y + UNIT_W + 0.435)
        if dummy_row:
            box("met1", xs[0] - 0.145, heads[0], xs[-1] + 0.145, heads[1])
        else:
            box("met1", xs[0] - 0.145, heads[0], xs[2] - 0.165, heads[1])
            box("met1", xs[-3] + 0.165, heads[0], xs[-1] + 0.145, heads[1])
            box("met1", xs[2] + 0.165, heads[0], xs[-3] - 0.165, heads[0] + 0.3)
        rows.append(dict(y=y, dummy=dummy_row, roles=roles))
    tap_line(left, units_y * ROW_PITCH - 0.755, right, units_y * ROW_PITCH - 0.585, ntap=True)
    box("nwell", left - 0.5, -1.3, right + 0.5, units_y * ROW_PITCH - 0.05)
    return dict(xs=xs, rows=rows, sense=sense)


def array_straps(array, bottom, ceiling):
    """Sources up to the VIN plane on met5, drains up to the VOUT plane on met4, gate bars out to the gate spine."""
    xs, rows = array["xs"], array["rows"]
    for row in rows:
        y = row["y"]
        box("met2", xs[0] - 0.145, y + VIN_BAND[0], xs[-1] + 0.145, y + VIN_BAND[1])
        box("met2", xs[0] - 0.145, y + VOUT_BAND[0], xs[-1] + 0.145, y + VOUT_BAND[1])
        for k, x in enumerate(xs):
            low, high = (VIN_BAND if k % 2 == 0 else VOUT_BAND)
            if k % 2 == 0 or row["roles"][k // 2] == "pass":
                cuts("via1", x - 0.075, y + low + 0.2, x + 0.075, y + high - 0.2, 0.64)
            cuts("via2", x - 0.375, y + low + 0.2, x + 0.375, y + high - 0.2, 0.8)
            if k % 2:
                cuts("via3", x - 0.375, y + low + 0.2, x + 0.375, y + high - 0.2, 0.8)
        if not row["dummy"]:
            # gate bar to the spine
            cuts("via1", xs[2] + 0.25, y + UNIT_W + 0.28, xs[2] + 0.75, y + UNIT_W + 0.43)
            box("met2", GATE_SPINE[0], y + UNIT_W + 0.18, xs[2] + 0.85, y + UNIT_W + 0.53)
    first, last = rows[0]["y"], rows[-1]["y"]
    for x in xs:
        box("met3", x - COLUMN / 2, first + VIN_BAND[0], x + COLUMN / 2, last + VOUT_BAND[1])
    box("met2", GATE_SPINE[0], first + UNIT_W, GATE_SPINE[1], last + UNIT_W + 0.53)

    # VOUT plane with a VIN island on each source column in each row's VIN band
    plane = (xs[0] - 1.6, xs[-1] + 1.6)
    edges = [bottom]
    for row in rows:
        middle = row["y"] + sum(VIN_BAND) / 2
        edges += [middle - HOLE / 2, middle + HOLE / 2]
        holes = [plane[0] - 10, *xs[::2], plane[1] + 10]
        for a, b in zip(holes, holes[1:]):
            if b - a > HOLE + 0.3:
                box("met4", max(a + HOLE / 2, plane[0]), middle - HOLE / 2, min(b - HOLE / 2, plane[1]), middle + HOLE / 2)
        for x in xs[::2]:
            box("met4", x - ISLAND / 2, middle - ISLAND / 2, x + ISLAND / 2, middle + ISLAND / 2)
            cuts("via3", x - 0.3, middle - 0.3, x + 0.3, middle + 0.3, 0.4)
            box("via4", x - 0.4, middle - 0.4, x + 0.4, middle + 0.4)
    edges.append(last + ROW_PITCH)
    for a, b in zip(edges[::2], edges[1::2]):
        box("met4", plane[0], a, plane[1], b)
    box("met5", plane[0], first - 1.0, plane[1], ceiling)


def sense_tracks(array, x_exit):
    """VK from the drain beside the sense unit, S_sense and S_force from the sense drain, out to x_exit on met2."""
    xs = array["xs"]
    row, unit = array["sense"]
    y = row * ROW_PITCH
    for net, x in (("VK", xs[2 * unit + 3]), ("S_sense", xs[2 * unit + 1]), ("S_force", xs[2 * unit + 1])):
        low, high = TRACKS[net]
        middle = y + (low + high) / 2
        box("via1", x - 0.075, middle - 0.075, x + 0.075, middle + 0.075)
        box("met2", x - 0.3, y + low, x_exit + 0.3, y + high)
        via_stack(x_exit, middle, "met2", "met3")


# equaliser and cascode

def interleave(*groups):
    """Single fingers of the devices in each group in turn, the order reversed every other pass."""
    order = []
    for group in groups:
        for index in range(max(DEVICES[name][3] for name in group)):
            names = [name for name in group if index < DEVICES[name][3]]
            order += names if index % 2 == 0 else names[::-1]
    return order


def finger_row(names, x, y, heads, draw=True, gap=1.0):
    """Single-finger devices side by side, their tops (heads on top) or bottoms at y.

    Returns their pins: net, x, the y span of the strip or head bar, and whether it is a gate.
    """
    pins = []
    for name in names:
        model, width, length, fingers = DEVICES[name]
        w = width / fingers
        bottom = y - w if heads == "top" else y
        strips, spans, band = fet_geometry(x + 0.145, bottom, w, length, 1, heads)
        if draw:
            fet(x + 0.145, bottom, w, length, 1, model.startswith("pfet"), model.endswith("lvt"), heads)
            for strip in strips:
                box("met1", strip - 0.145, bottom, strip + 0.145, bottom + w)
            box("met1", spans[0][0] + 0.02, band[0], spans[0][1] - 0.02, band[1])
        source, gate, drain = NETS[name]
        pins += [(source, strips[0], bottom, bottom + w, False), (drain, strips[1], bottom, bottom + w, False),
                 (gate, sum(spans[0]) / 2, *band, True)]
        x = strips[1] + 0.145 + gap
    return pins


def stub(x, y_via, y_track, net, stubs):
    """via1 on the pin, a met2 stub to the track, via2 onto it."""
    box("met1", x - 0.145, y_via - 0.2, x + 0.145, y_via + 0.2)
    box("via1", x - 0.075, y_via - 0.075, x + 0.075, y_via + 0.075)
    box("via2", x - 0.1, y_track - 0.1, x + 0.1, y_track + 0.1)
    low, high = min(y_via - 0.2, y_track - 0.25), max(y_via + 0.2, y_track + 0.25)
    box("met2", x - 0.15, low, x + 0.15, high)
    stubs.append((net, x - 0.15, low, x + 0.15, high))


def connect(pins, track, stubs):
    """A strip's via1 sits at the end nearer its track."""
    for net, x, low, high, gate in pins:
        if gate:
            stub(x, (low + high) / 2, track[net], net, stubs)
        else:
            stub(x, high - 0.3 if track[net] > high else low + 0.3, track[net], net, stubs)


def clashes(stubs):
    """Pairs of stubs of two nets under met2 spacing, or of one net whose via2s would crowd."""
    def near(a, b):
        if a[0] == b[0] and (abs(a[1] - b[1]) < 1e-6 or abs(a[1] - b[1]) > 0.45):
            return False
        return a[1] < b[3] + 0.14 and b[1] < a[3] + 0.14 and a[2] < b[4] + 0.14 and b[2] < a[4] + 0.14

    return [(a[0], b[0]) for n, a in enumerate(stubs) for b in stubs[n + 1:] if near(a, b)]


def equaliser(x_block, y_sense, x_exit):
    """A2 in two rows with a channel of met3 tracks between them, M3 beside them, the MIM capacitor below.

    The channel continues the sense row's tracks at the same height. Returns the tracks and the right edge.
    """
    channel = ["EQ_OUT", "IB_EQ", "PM", "VK", "S_sense", "S_force", "PA", "PB"]
    track = {net: y_sense + 8.55 + (n - 3) * 0.9 for n, net in enumerate(channel)}
    track |= {"TAIL": y_sense - 7.5, "AGND": y_sense - 9.0}
    stubs = []

    # input pair, mirrors and bias, tops aligned under the channel, in a p-tap ring
    nmos_top = y_sense + 4.3
    nmos = finger_row(interleave(["xeq_ref", "xeq_tail"], ["xeq_inp", "xeq_inn"], ["xeq_nd", "xeq_dn"]),
                      x_block + 2.0, nmos_top, "top")
    lowest = min(pin[2] for pin in nmos)
    nmos_left, nmos_right = x_block + 2.0 - 0.34, max(pin[1] for pin in nmos) + 0.145 + 0.34
    tap_ring(nmos_left, lowest - 0.34, nmos_right, nmos_top + 0.745, ntap=False, metal="b")
    connect(nmos, track, stubs)
    stub(nmos_left + 1.0, lowest - 0.425, track["AGND"], "AGND", stubs)

    # loads over the channel, shifted in 0.05 um steps until no stub comes near one of the lower row
    loads = interleave(["xeq_up", "xeq_pa", "xeq_pb", "xeq_pm"])
    loads_bottom = y_sense + 13.4
    for tries in range(400):
        shift = x_block + 2.0 + 0.05 * tries
        trial = [(net, x - 0.15, min(low, track[net]) - 0.25, x + 0.15, max(high, track[net]) + 0.25)
                 for net, x, low, high, gate in finger_row(loads, shift, loads_bottom, "bottom", draw=False)
                 if net in track]
        if not clashes(stubs + trial):
            break
    else:
        raise SystemExit("tolmir_core: no place for the load row")
    pmos = finger_row(loads, shift, loads_bottom, "bottom")
    pmos_top = max(pin[3] for pin in pmos)
    pmos_left, pmos_right = shift - 0.34, max(pin[1] for pin in pmos) + 0.145 + 0.34
    tap_ring(pmos_left, loads_bottom - 0.745, pmos_right, pmos_top + 0.34, ntap=True, metal="t")
    box("nwell", pmos_left - 0.35, loads_bottom - 1.095, pmos_right + 0.35, pmos_top + 0.86)
    track["VIN"] = pmos_top + 1.7
    connect(pmos, track, stubs)
    stub(pmos_left + 1.0, pmos_top + 0.425, track["VIN"], "VIN", stubs)

    # M3 in its own well, which a met1 bridge ties to its source
    width, length, fingers = DEVICES["xcas"][1:]
    w = width / fingers
    bottom = track["S_force"] - w / 2
    strips, spans, band = fet(max(nmos_right, pmos_right) + 3.5, bottom, w, length, fingers, True, True, "top")
    for strip in strips:
        box("met1", strip - 0.145, bottom, strip + 0.145, bottom + w)
    box("met1", spans[0][0] + 0.02, band[0], spans[-1][1] - 0.02, band[1])
    cascode_left, cascode_right = strips[0] - 0.485, strips[-1] + 0.485
    tap_ring(cascode_left, bottom - 0.34, cascode_right, bottom + w + 0.745, ntap=True, metal="l")
    box("nwell", cascode_left - 0.35, bottom - 0.86, cascode_right + 0.35, bottom + w + 1.265)
    box("met1", cascode_left - 0.2, bottom + 1.65, strips[0], bottom + 1.95)
    track |= {"ISNS": track["S_force"] + 4.15, "EQ_GATE": sum(band) / 2}
    for k, strip in enumerate(strips):
        net = "S_force" if k % 2 == 0 else "ISNS"
        stub(strip, track[net], track[net], net, stubs)
    stub((strips[0] + strips[-1]) / 2, track["EQ_GATE"], track["EQ_GATE"], "EQ_GATE", stubs)

    # compensation capacitor, its bottom plate hanging from the AGND track, its top plate up to M3's gate on met4
    capm = (x_block + 2.0, track["AGND"] - 0.45 - MIM_L, x_block + 2.0 + MIM_W, track["AGND"] - 0.45)
    box("capm", *capm)
    box("met3", capm[0] - 0.2, capm[1] - 0.2, capm[2] + 0.2, capm[3] + 0.2)
    box("met4", capm[0] + 0.2, capm[1] + 0.2, capm[2] - 0.2, capm[3] - 0.2)
    cuts("via3", capm[0] + 0.4, capm[1] + 0.4, capm[2] - 0.4, capm[3] - 0.4, 2.0)
    x_gate = cascode_right + 2.5
    box("met4", capm[2] - 1.0, capm[3] - 3.0, x_gate + 0.5, capm[3] - 1.0)
    box("met4", x_gate - 0.5, capm[3] - 3.0, x_gate + 0.5, track["EQ_GATE"] + 0.6)
    via_stack(x_gate, track["EQ_GATE"], "met3", "met4")
    right = x_gate + 2.0

    # tracks span their stubs; ports run out to the right edge, the sense row's in from x_exit
    ends = {}
    for net, x0, low, x1, high in stubs:
        a, b = ends.get(net, (x0, x1))
        ends[net] = (min(a, x0), max(b, x1))
    for net in ("EQ_OUT", "IB_EQ", "AGND", "ISNS", "EQ_GATE"):
        ends[net] = (ends[net][0], right)
    for net in ("VK", "S_sense", "S_force", "VIN"):
        ends[net] = (x_exit, ends[net][1])
    for net, (a, b) in ends.items():
        box("met3", a - 0.15, track[net] - 0.25, b + 0.15, track[net] + 0.25)
    if bad := clashes(stubs):
        raise SystemExit(f"tolmir_core: met2 stubs too close: {bad[:5]}")
    return track, right


# strap drops and current density

class Network:
    """A resistor network; each edge remembers the metal and width, or the cut and count, that carry it."""

    def __init__(self):
        self.edges, self.kinds, self.sinks = [], [], {}

    def add(self, a, b, ohms, *kinds):
        self.edges.append((a, b, ohms))
        self.kinds.append(kinds)

    def solve(self, port):
        """Node voltages with port at 0 V, and the worst density on each layer (mA/um, or mA a cut)."""
        names = list(dict.fromkeys(node for a, b, ohms in self.edges for node in (a, b)))
        index = {name: n for n, name in enumerate(names)}
        a, b = (np.array([index[edge[side]] for edge in self.edges]) for side in (0, 1))
        conductance = 1 / np.array([edge[2] for edge in self.edges])
        matrix = np.zeros((len(names), len(names)))
        np.add.at(matrix, (a, a), conductance)
        np.add.at(matrix, (b, b), conductance)
        np.add.at(matrix, (a, b), -conductance)
        np.add.at(matrix, (b, a), -conductance)
        drawn = np.array([self.sinks.get(name, 0.0) for name in names])
        free = np.array([n for n, name in enumerate(names) if name != port])
        volts = np.zeros(len(names))
        volts[free] = np.linalg.solve(matrix[np.ix_(free, free)], -drawn[free])
        currents = np.abs(volts[a] - volts[b]) * conductance * 1e3
        worst = {}
        for kinds, current in zip(self.kinds, currents):
            for layer, share in kinds:
                worst[layer] = max(worst.get(layer, 0), current / share)
        return {name: volts[index[name]] for name in names}, worst


def straps(array, bottom, ceiling):
    """Drops and densities at CURRENT in the VIN and VOUT straps, from the drawn widths and the kit's sheets.

    A node for each row and strip on the plane, the met3 column and the met2 band. A unit's source is the mean
    of its two source strips, its drain its drain strip; the via1 and met1 under a strip are alike for every
    unit and drop out of the differences.
    """
    xs, rows = array["xs"], array["rows"]
    sense = array["sense"]
    pitch = 2 * STRIP_PITCH
    sliver = pitch - HOLE
    per_unit = CURRENT / 1000
    live = [(r, u) for r, row in enumerate(rows) for u, role in enumerate(row["roles"]) if role != "dummy"]
    passes = [place for place in live if place != sense]
    vin, vout = Network(), Network()
    via2_vin = math.prod(cut_count("via2", COLUMN - 0.2, VIN_BAND[1] - VIN_BAND[0] - 0.4, 0.8))
    via2_vout = math.prod(cut_count("via2", COLUMN - 0.2, VOUT_BAND[1] - VOUT_BAND[0] - 0.4, 0.8))
    via3_vout = via2_vout
    vin_top = ceiling - rows[-1]["y"] - sum(VIN_BAND) / 2
    vout_bottom = rows[0]["y"] + sum(VOUT_BAND) / 2 - bottom - HOLE
    for network, strips, band in ((vin, range(0, len(xs), 2), VIN_BAND), (vout, range(1, len(xs), 2), VOUT_BAND)):
        height = band[1] - band[0]
        for r in range(len(rows)):
            for k in strips:
                if network is vin:
                    network.add(("plane", r, k), ("column", r, k), CUT["via4"] + CUT["via3"] / 4, ("via4", 1), ("via3", 4))
                    network.add(("column", r, k), ("band", r, k), CUT["via2"] / via2_vin, ("via2", via2_vin))
                    across = (SHEET["met5"] * pitch / ROW_PITCH, "met5", ROW_PITCH)
                    down = (SHEET["met5"] * ROW_PITCH / pitch, "met5", pitch)
                else:
                    network.add(("plane", r, k), ("column", r, k), CUT["via3"] / via3_vout, ("via3", via3_vout))
                    network.add(("column", r, k), ("band", r, k), CUT["via2"] / via2_vout, ("via2", via2_vout))
                    across = (SHEET["met4"] * pitch / (ROW_PITCH - HOLE), "met4", ROW_PITCH - HOLE)
                    down = (SHEET["met4"] * (HOLE / sliver + (ROW_PITCH - HOLE) / pitch), "met4", sliver)
                if k + 2 in strips:
                    network.add(("plane", r, k), ("plane", r, k + 2), across[0], across[1:])
                    network.add(("band", r, k), ("band", r, k + 2), SHEET["met2"] * pitch / height, ("met2", height))
                if r + 1 < len(rows):
                    network.add(("plane", r, k), ("plane", r + 1, k), down[0], down[1:])
                    network.add(("column", r, k), ("column", r + 1, k), SHEET["met3"] * ROW_PITCH / COLUMN,
                                ("met3", COLUMN))
    for k in range(0, len(xs), 2):
        vin.add(("plane", len(rows) - 1, k), "port", SHEET["met5"] * vin_top / pitch, ("met5", pitch))
    for k in range(1, len(xs), 2):
        vout.add(("plane", 0, k), "port", SHEET["met4"] * (HOLE / sliver + vout_bottom / pitch), ("met4", sliver))
    for r, u in live:
        for k in (2 * u, 2 * u + 2):
            vin.sinks[("band", r, k)] = vin.sinks.get(("band", r, k), 0) + per_unit / 2
    for r, u in passes:
        vout.sinks[("band", r, 2 * u + 1)] = -per_unit
    source, vin_worst = vin.solve("port")
    drain, vout_worst = vout.solve("port")

    def unit_source(r, u):
        return (source[("band", r, 2 * u)] + source[("band", r, 2 * u + 2)]) / 2

    source_step = unit_source(*sense) - np.mean([unit_source(r, u) for r, u in passes])
    drain_step = drain[("band", sense[0], 2 * sense[1] + 3)] - np.mean([drain[("band", r, 2 * u + 1)] for r, u in passes])
    worst = {layer: max(vin_worst.get(layer, 0), vout_worst.get(layer, 0)) for layer in {*vin_worst, *vout_worst}}
    return source_step, drain_step, worst


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=str(ROOT / "build/gds/tolmir_core.gds"))
    args = parser.parse_args()

    units_x, units_y = COLUMNS + 2, ROWS + 2
    array = pass_array(units_x, units_y)
    bottom, ceiling = -3.0, units_y * ROW_PITCH + 2.0
    array_straps(array, bottom, ceiling)
    xs = array["xs"]
    x_exit = xs[-1] + 3.0
    sense_tracks(array, x_exit)
    track, right = equaliser(x_exit + 1.5, array["sense"][0] * ROW_PITCH, x_exit)
    via_stack(x_exit, track["VIN"], "met3", "met5")
    box("met5", xs[-1], track["VIN"] - 1.0, x_exit + 0.8, track["VIN"] + 1.0)

    label("VIN", "met5", (xs[0] + xs[-1]) / 2, ceiling - 0.8)
    label("VOUT", "met4", (xs[0] + xs[-1]) / 2, bottom + 0.5)
    label("G", "met2", sum(GATE_SPINE) / 2, ROW_PITCH + UNIT_W + 0.3)
    for net in ("AGND", "IB_EQ", "EQ_OUT", "ISNS", "EQ_GATE"):
        label(net, "met3", right - 0.2, track[net])
    label("S", "met3", x_exit + 0.5, track["S_force"])

    (x0, y0), (x1, y1) = top.bounding_box()
    live = 2 * ROWS * COLUMNS
    a2 = sum(DEVICES[name][3] for name in NETS)
    print(f"area {x1 - x0:.1f} x {y1 - y0:.1f} um = {(x1 - x0) * (y1 - y0):.0f} um2")
    print(f"devices: {live} pass and sense fingers, {2 * units_x * units_y - live} dummy fingers, "
          f"{a2} A2 fingers, {DEVICES['xcas'][3]} M3 fingers, 1 MIM capacitor")

    source_step, drain_step, worst = straps(array, bottom, ceiling)
    gds_id = max(operating_point("pfet_01v8", corner, UNIT_L, GM_ID, 0.3)[3] for corner in ("tt", "ss_cold", "ff_hot"))
    k_error = 100 * (GM_ID * abs(source_step) + gds_id * abs(drain_step))
    print(f"sense source less the mean source: {source_step * 1e3:+.3f} mV, {source_step / CURRENT * 1e3:+.3f} mohm")
    print(f"A2's VOUT input less the mean drain: {drain_step * 1e3:+.3f} mV, {drain_step / CURRENT * 1e3:+.3f} mohm")
    print(f"k error at {CURRENT * 1e3:.0f} mA: {k_error:.3f} % (gm/ID {GM_ID}, gds/ID {gds_id:.3f}/V), "
          f"limit {K_LIMIT} %")
    width = xs[-1] - xs[0] + 3.2
    print(f"VIN on a met5 plane {width:.1f} um wide, VOUT on a met4 plane {width:.1f} um wide; one strap would need "
          f"{CURRENT * 1e3 / (EM_LIMIT['met5'] * EM_DERATE):.1f} um of met5 or "
          f"{CURRENT * 1e3 / (EM_LIMIT['met4'] * EM_DERATE):.1f} um of met4 at 105 C")
    over = []
    for layer, value in sorted(worst.items()):
        limit = (EM_LIMIT.get(layer) or EM_CUT[layer]) * EM_DERATE
        print(f"  worst {layer}: {value:.3f} {'mA/um' if layer in EM_LIMIT else 'mA a cut'}, limit {limit:.3f}")
        if value > limit:
            over.append(layer)

    # Magic forms a contact only from layers in one cell, so the cut arrays are flattened
    top.flatten()
    for cell in cut_cells.values():
        library.remove(cell)
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    # written beside and moved, so that a run reading the GDS never sees half a file
    partial = f"{args.out}.partial"
    library.write_gds(partial)
    os.replace(partial, args.out)
    if k_error > K_LIMIT or over:
        print(f"tolmir_core: the straps fail: k error {k_error:.3f} %, density over the limit in {over or 'none'}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
