#!/usr/bin/env python3
"""Draws tolmir_r3_array: R3 as four res_high_po units between dummies, and the FVF's input pair as D B A A B D."""

import argparse
import os
import sys
from pathlib import Path

os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
import gdstk  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
TOP = "tolmir_r3_array"

# R3 as in cells/tolmir_r3_array.spice, one dummy unit at each end
RES_W, RES_L = 0.35, 15.13
RES_HEAD = 2.08  # poly beyond the body at each end, as the kit's generator draws it
RES_PITCH = 0.83
UNITS = ["dummy", "r3", "r3", "r3", "r3", "dummy"]
R3_OHM = 4000.0

# input pair: fingers of 6/4, the X side (A) in the middle and the VOFS side (B) at the ends
# The end fingers share B's outer drains. On LOAD_X they cost the FVF loop 1.3 deg at tt, on LOAD_OFS none.
PAIR_W, PAIR_L = 6.0, 4.0
FINGERS = ["dummy", "ofs", "x", "x", "ofs", "dummy"]  # left to right
STRIPS = ["LOAD_OFS", "LOAD_OFS", "TAIL", "LOAD_X", "TAIL", "LOAD_OFS", "LOAD_OFS"]  # the strips between and beside them
STRIP_PITCH = PAIR_L + 0.29
TRACKS = {"LOAD_X": 1.25, "TAIL": 3.0, "LOAD_OFS": 4.75}  # met2 centres over the diffusion
TRACK = 0.6
PAIR_GAP = 2.5  # resistor ring to pair ring, far beyond the rpm rules
RING_CLEAR = 1.0  # pair diffusion to its ring at the gate heads

# sheet resistance (ohm/sq) and one cut (ohm), from the kit's technology LEF
SHEET = {"met1": 0.125, "met2": 0.125}
CUT = {"mcon": 9.3, "via1": 4.5}
# Average-current limits of the kit's technology LEF for sky130_fd_sc_hd at Tj = 90 C, halved for 105 C as
# in layout/tolmir_core.py. That LEF gives none for licon, so the head's slot is printed without one.
EM_LIMIT = {"met1": 2.8, "met2": 2.8}  # mA/um
EM_CUT = {"mcon": 0.36, "via1": 0.29}  # mA a cut
EM_DERATE = 0.5
# R3's current with VIN at the clamp's 2.0 V peak and R3 at 3.0 kohm, below its lowest corner
R3_CURRENT = (2.0 - 1.25) / 3000
TAIL_CURRENT = 10e-6
# The straps are in no simulation, so they get a fifth of the 0.5 % that the extracted value may differ by.
STRAP_LIMIT = 0.1  # % of R3

LAYER = {
    "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "polyres": (66, 13), "licon": (66, 44), "li": (67, 20),
    "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20), "nsdm": (93, 44), "psdm": (94, 20),
    "npc": (95, 20), "rpm": (86, 20),
}
LABEL = {"met1": (68, 5), "met2": (69, 5)}
CUTS = {"licon": (0.17, 0.17), "mcon": (0.17, 0.19), "via1": (0.15, 0.17)}  # size, spacing

GRID = 0.005
library = gdstk.Library(TOP, unit=1e-6, precision=1e-9)
top = library.new_cell(TOP)


def snap(value):
    return round(value / GRID) * GRID


def box(layer, x0, y0, x1, y1):
    corners = (snap(min(x0, x1)), snap(min(y0, y1))), (snap(max(x0, x1)), snap(max(y0, y1)))
    top.add(gdstk.rectangle(*corners, layer=LAYER[layer][0], datatype=LAYER[layer][1]))


def cut_count(layer, width, height, pitch=None):
    size, space = CUTS[layer]
    pitch = snap(pitch or size + space)
    return max(1, int((width - size) / pitch + 1e-6) + 1), max(1, int((height - size) / pitch + 1e-6) + 1)


def cuts(layer, x0, y0, x1, y1, pitch=None):
    """Cuts centred in x0..x1, y0..y1; returns how many."""
    size, space = CUTS[layer]
    pitch = snap(pitch or size + space)
    columns, rows = cut_count(layer, x1 - x0, y1 - y0, pitch)
    x = snap((x0 + x1 - size - (columns - 1) * pitch) / 2)
    y = snap((y0 + y1 - size - (rows - 1) * pitch) / 2)
    for column in range(columns):
        for row in range(rows):
            box(layer, x + column * pitch, y + row * pitch, x + column * pitch + size, y + row * pitch + size)
    return columns * rows


def label(text, layer, x, y):
    top.add(gdstk.Label(text, (snap(x), snap(y)), layer=LABEL[layer][0], texttype=LABEL[layer][1]))


def tap_line(x0, y0, x1, y1):
    """A p-tap 0.17 wide with licons, li and mcons."""
    box("tap", x0, y0, x1, y1)
    box("psdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    box("li", x0, y0, x1, y1)
    along = x1 - x0 > y1 - y0
    inset = (0.12, 0) if along else (0, 0.25)
    cuts("licon", x0 + inset[0], y0 + inset[1], x1 - inset[0], y1 - inset[1], 0.34)
    cuts("mcon", x0 + inset[0], y0 + inset[1], x1 - inset[0], y1 - inset[1], 0.36)


def tap_ring(x0, y0, x1, y1):
    """A p-tap ring round x0..x1, y0..y1 under an unbroken met1 ring."""
    tap_line(x0 - 0.17, y0 - 0.17, x1 + 0.17, y0)
    tap_line(x0 - 0.17, y1, x1 + 0.17, y1 + 0.17)
    tap_line(x0 - 0.17, y0, x0, y1)
    tap_line(x1, y0, x1 + 0.17, y1)
    box("met1", x0 - 0.2, y0 - 0.2, x1 + 0.2, y0 + 0.03)
    box("met1", x0 - 0.2, y1 - 0.03, x1 + 0.2, y1 + 0.2)
    box("met1", x0 - 0.2, y0 - 0.2, x0 + 0.03, y1 + 0.2)
    box("met1", x1 - 0.03, y0 - 0.2, x1 + 0.2, y1 + 0.2)


# R3

class Rows:
    """Boxes of the resistor block, given across the units (a, up) and along them (s, right) from its origin."""

    def __init__(self, x, y):
        self.x, self.y = x, y

    def box(self, layer, a0, s0, a1, s1):
        box(layer, self.x + s0, self.y + a0, self.x + s1, self.y + a1)

    def cuts(self, layer, a0, s0, a1, s1):
        return cuts(layer, self.x + s0, self.y + a0, self.x + s1, self.y + a1)


def resistors(block):
    """The units stacked at RES_PITCH, VIN heads at the left and X heads at the right, in a p-tap ring.

    Returns the across position of each unit, the heads' spans along them and the ring's outer box.
    """
    length = RES_L + 2 * RES_HEAD
    rows = [k * RES_PITCH for k in range(len(UNITS))]
    heads = {"VIN": (0.0, RES_HEAD + 0.08), "X": (length - RES_HEAD - 0.08, length)}
    for a, role in zip(rows, UNITS):
        block.box("poly", a, 0, a + RES_W, length)
        block.box("polyres", a, RES_HEAD, a + RES_W, length - RES_HEAD)
        block.box("npc", a - 0.095, -0.095, a + RES_W + 0.095, length + 0.095)
        for low, high in heads.values():
            block.box("li", a, low, a + RES_W, high)
            inner = (high - 0.08, low + 0.08) if low == 0 else (low + 0.08, high - 0.08)
            block.box("licon", a + 0.08, min(inner), a + RES_W - 0.08, max(inner))
            if role == "r3":
                block.cuts("mcon", a, low + 0.08, a + RES_W, high - 0.08)
                block.box("met1", a, low + 0.03, a + RES_W, high - 0.03)

    ring = (rows[0] - 0.48, -0.48, rows[-1] + RES_W + 0.48, length + 0.48)  # across, along
    block.box("rpm", rows[0] - 0.46, -0.2, rows[-1] + RES_W + 0.46, length + 0.2)
    block.box("psdm", ring[0] - 0.295, ring[1] - 0.295, ring[2] + 0.295, ring[3] + 0.295)
    tap_ring(block.x + ring[1], block.y + ring[0], block.x + ring[3], block.y + ring[2])

    # dummies: both heads to the ring on li, so that LVS drops them as shorted
    for a, role in zip(rows, UNITS):
        if role == "dummy":
            block.box("li", a, ring[1] - 0.1, a + RES_W, heads["VIN"][1])
            block.box("li", a, heads["X"][0], a + RES_W, ring[3] + 0.1)
    outer = (block.x + ring[1] - 0.17, block.y + ring[0] - 0.17, block.x + ring[3] + 0.17, block.y + ring[2] + 0.17)
    return rows, heads, outer


def head_straps(block, rows, heads):
    """via1 on each live unit's heads and a met2 bar across each end. Returns the via1 count of a head."""
    live = [a for a, role in zip(rows, UNITS) if role == "r3"]
    count = 0
    for end, (low, high) in heads.items():
        for a in live:
            count = block.cuts("via1", a + 0.05, low + 0.15, a + RES_W - 0.05, high - 0.15)
        block.box("met2", live[0] - 0.05, low + 0.1, live[-1] + RES_W + 0.05, high - 0.1)
    return count


# input pair

def pair(x_left, y_bottom):
    """One diffusion of six 6/4 fingers with their strips, gate heads above (A) or below (B and the end fingers)."""
    strips = [x_left + 0.145 + k * STRIP_PITCH for k in range(len(FINGERS) + 1)]
    top_edge = y_bottom + PAIR_W
    box("diff", x_left, y_bottom, strips[-1] + 0.145, top_edge)
    box("nsdm", x_left - 0.125, y_bottom - 0.125, strips[-1] + 0.27, top_edge + 0.125)
    spans = []
    for strip, role in zip(strips, FINGERS):
        left, right = strip + 0.145, strip + 0.145 + PAIR_L
        up = 1 if role == "x" else -1
        edge, far = (top_edge, y_bottom) if up > 0 else (y_bottom, top_edge)
        box("poly", left, far - up * 0.13, right, edge + up * 0.485)
        box("li", left, edge + up * 0.235, right, edge + up * 0.405)
        cuts("licon", left + 0.08, edge + up * 0.235, right - 0.08, edge + up * 0.405, 0.34)
        half = (0.17 + (cut_count("licon", PAIR_L - 0.16, 0.17, 0.34)[0] - 1) * 0.34) / 2 + 0.1
        middle = (left + right) / 2
        box("npc", min(middle - half, left - 0.01), edge + up * 0.135, max(middle + half, right + 0.01),
            edge + up * 0.505)
        if role != "dummy":
            cuts("mcon", left + 0.08, edge + up * 0.235, right - 0.08, edge + up * 0.405, 0.36)
        spans.append((left, right))
    for strip, net in zip(strips, STRIPS):
        box("li", strip - 0.085, y_bottom - 0.02, strip + 0.085, top_edge + 0.02)
        cuts("licon", strip - 0.085, y_bottom + 0.06, strip + 0.085, top_edge - 0.06, 0.34)
        cuts("mcon", strip - 0.085, y_bottom + 0.115, strip + 0.085, top_edge - 0.115, 0.36)
        box("met1", strip - 0.145, y_bottom, strip + 0.145, top_edge)
        track = y_bottom + TRACKS[net]
        box("via1", strip - 0.075, track - 0.075, strip + 0.075, track + 0.075)
    return strips, spans


def gate_bars(spans, y_bottom):
    """The A heads joined above the diffusion and the B heads below it, on met1; returns both bars."""
    bars = {}
    for role, net, (low, high) in (("x", "X", (PAIR_W + 0.205, PAIR_W + 0.605)), ("ofs", "VOFS", (-0.605, -0.205))):
        mine = [span for span, kind in zip(spans, FINGERS) if kind == role]
        bar = (mine[0][0] + 0.02, y_bottom + low, mine[-1][1] - 0.02, y_bottom + high)
        box("met1", *bar)
        bars[net] = bar
    return bars


# strap drops and current density

class Network:
    """A resistor network; each edge remembers the layer and the width, or the cut count, that carries it."""

    def __init__(self):
        self.edges, self.sinks = [], {}

    def add(self, a, b, ohms, layer, share):
        self.edges.append((a, b, ohms, layer, share))

    def solve(self, port):
        """Node voltages with port at 0 V, and the worst density on each layer (mA/um, or mA a cut)."""
        names = list(dict.fromkeys(node for edge in self.edges for node in edge[:2]))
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
        for (*_, layer, share), current in zip(self.edges, currents):
            worst[layer] = max(worst.get(layer, 0), current / share)
        return {name: volts[index[name]] for name in names}, worst


def r3_straps(rows, heads, via_count, ports):
    """R3 with the drawn straps from the VIN port to the X port, each unit as a quarter of R3's nominal value.

    Each end: the met2 bar from the port's stub, via1 onto the head's met1 and the mcons down to the li. The
    mcons sit over the licon slot along the whole head, and the kit's model counts the slot as the unit's own end.
    Returns the series resistance and the densities.
    """
    live = [a for a, role in zip(rows, UNITS) if role == "r3"]
    unit = R3_OHM * len(live)
    network = Network()
    mcon = np.prod(cut_count("mcon", RES_W, RES_HEAD - 0.08))
    for end, (low, high) in heads.items():
        bar = high - low - 0.2
        centres = [a + RES_W / 2 for a in live]
        place, stub_length, stub_width = ports[end]
        nearest = min(range(len(live)), key=lambda n: abs(centres[n] - place))
        network.add((end, "port"), (end, "bar", nearest), SHEET["met2"] * stub_length / stub_width, "met2", stub_width)
        for n in range(len(live) - 1):
            network.add((end, "bar", n), (end, "bar", n + 1), SHEET["met2"] * RES_PITCH / bar, "met2", bar)
        for n in range(len(live)):
            network.add((end, "bar", n), (end, "head", n), CUT["via1"] / via_count, "via1", via_count)
            # met1 along half the head to the mcons' middle, then the mcons; the slot's own resistance is the model's
            network.add((end, "head", n), (end, "met1", n), SHEET["met1"] * (high - low) / 2 / RES_W, "met1", RES_W)
            network.add((end, "met1", n), (end, "li", n), CUT["mcon"] / mcon, "mcon", mcon)
            network.add((end, "li", n), (end, "end", n), 1e-6, "licon", 1)
    for n in range(len(live)):
        network.add(("VIN", "end", n), ("X", "end", n), unit, "unit", 1)
    network.sinks[("X", "port")] = R3_CURRENT
    volts, worst = network.solve(("VIN", "port"))
    total = -volts[("X", "port")] / R3_CURRENT
    worst.pop("unit")
    return total - unit / len(live), worst


def pair_straps(strips, x_port):
    """The pair's source track at the tail current: A's mean source less B's, and the densities."""
    network = Network()
    tail = [k for k, net in enumerate(STRIPS) if net == "TAIL"]
    for k, next_k in zip(tail, tail[1:]):
        network.add(k, next_k, SHEET["met2"] * (strips[next_k] - strips[k]) / TRACK, "met2", TRACK)
    network.add(tail[-1], "port", SHEET["met2"] * (x_port - strips[tail[-1]]) / TRACK, "met2", TRACK)
    for k in tail:
        network.sinks[k] = -TAIL_CURRENT / len(tail)
    volts, worst = network.solve("port")
    sources = {"x": [], "ofs": []}
    for finger, role in enumerate(FINGERS):
        for k in (finger, finger + 1):
            if role in sources and STRIPS[k] == "TAIL":
                sources[role].append(volts[k])
    return np.mean(sources["x"]) - np.mean(sources["ofs"]), worst


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=str(ROOT / "build/gds/tolmir_r3_array.gds"))
    args = parser.parse_args()

    # pair at the bottom, its ring's inner edge RING_CLEAR off the diffusion at the heads
    strips, spans = pair(0.0, 0.0)
    bars = gate_bars(spans, 0.0)
    ring = (-0.34, -RING_CLEAR, strips[-1] + 0.145 + 0.34, PAIR_W + RING_CLEAR)
    tap_ring(*ring)
    for (left, right), role in zip(spans, FINGERS):
        if role == "dummy":
            box("li", left, ring[1] - 0.1, right, -0.235)

    # R3 above, far enough right that VIN leaves it within the pair's width
    x_bar = bars["X"]
    gap = ring[3] + 0.17 + PAIR_GAP / 2
    block = Rows(ring[0] - 0.17 + 1.5 + 0.65, ring[3] + 0.17 + PAIR_GAP + 0.65)
    rows, heads, res_ring = resistors(block)
    via_count = head_straps(block, rows, heads)
    live = [a for a, role in zip(rows, UNITS) if role == "r3"]

    # X from the heads' bar down into the gap, across and down onto the A bar
    x_route = block.x + sum(heads["X"]) / 2
    x_drop = x_bar[2] - 0.5
    box("met2", x_route - 0.25, gap - 0.25, x_route + 0.25, block.y + live[0])
    box("met2", x_drop - 0.25, gap - 0.25, x_route + 0.25, gap + 0.25)
    box("met2", x_drop - 0.25, x_bar[1], x_drop + 0.25, gap + 0.25)
    cuts("via1", x_bar[0] + 0.1, x_bar[1] + 0.05, x_bar[2] - 0.1, x_bar[3] - 0.05)
    box("met2", *x_bar)

    # VOFS from the B bar down through the ring
    ofs_bar = bars["VOFS"]
    ofs_x = (ofs_bar[0] + ofs_bar[2]) / 2
    cuts("via1", ofs_bar[0] + 0.1, ofs_bar[1] + 0.05, ofs_bar[2] - 0.1, ofs_bar[3] - 0.05)
    box("met2", *ofs_bar)
    ofs_end = ring[1] - 0.17 - 1.5
    box("met2", ofs_x - 0.3, ofs_end, ofs_x + 0.3, ofs_bar[3])

    # drain and source tracks out through the ring's right side
    x_port = ring[2] + 0.17 + 1.5
    for net, height in TRACKS.items():
        first = strips[STRIPS.index(net)]
        box("met2", first - 0.3, height - TRACK / 2, x_port, height + TRACK / 2)

    # VIN left from its bar through the ring
    vin_y = block.y + (live[0] + live[-1] + RES_W) / 2
    vin_end = res_ring[0] - 1.5
    box("met2", vin_end, vin_y - 0.5, block.x + heads["VIN"][0] + 0.2, vin_y + 0.5)

    # AGND: the rings joined on met1
    bridge = (res_ring[0] + res_ring[2]) / 2
    box("met1", bridge - 0.25, ring[3], bridge + 0.25, res_ring[1] + 0.17)

    label("VIN", "met2", vin_end + 0.3, vin_y)
    label("X", "met2", x_route, block.y + (live[0] + live[-1] + RES_W) / 2)
    label("VOFS", "met2", ofs_x, ofs_end + 0.3)
    for net, height in TRACKS.items():
        label(net, "met2", x_port - 0.3, height)
    label("AGND", "met1", (res_ring[0] + res_ring[2]) / 2, res_ring[3] - 0.085)

    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"area {x1 - x0:.1f} x {y1 - y0:.1f} um = {(x1 - x0) * (y1 - y0):.0f} um2")
    print(f"devices: {UNITS.count('r3')} R3 units and {UNITS.count('dummy')} dummy units of "
          f"{RES_W}/{RES_L}, {FINGERS.count('x') + FINGERS.count('ofs')} pair fingers and "
          f"{FINGERS.count('dummy')} dummy fingers of {PAIR_W:g}/{PAIR_L:g}")

    # X's current leaves at its label on the heads' bar, and the route down to the pair carries none
    middle = (live[0] + live[-1] + RES_W) / 2
    ports = {"VIN": (middle, block.x + heads["VIN"][0] + 0.2 - vin_end, 1.0), "X": (middle, RES_W / 2, 1.96)}
    series, worst = r3_straps(rows, heads, via_count, ports)
    step, pair_worst = pair_straps(strips, x_port)
    for layer, value in pair_worst.items():
        worst[layer] = max(worst.get(layer, 0), value)
    strap_error = 100 * series / R3_OHM
    print(f"straps in series with R3: {series:.3f} ohm, {strap_error:.4f} % of {R3_OHM:.0f} ohm, "
          f"limit {STRAP_LIMIT} %")
    print(f"A's mean source less B's on the tail track: {step * 1e9:+.3f} nV at {TAIL_CURRENT * 1e6:.0f} uA")
    print(f"densities at {R3_CURRENT * 1e3:.3f} mA in R3 and {TAIL_CURRENT * 1e6:.0f} uA in the tail:")
    over = []
    for layer, value in sorted(worst.items()):
        unit = "mA a slot" if layer == "licon" else "mA a cut" if layer in EM_CUT else "mA/um"
        if layer in EM_LIMIT or layer in EM_CUT:
            limit = (EM_LIMIT.get(layer) or EM_CUT[layer]) * EM_DERATE
            print(f"  worst {layer}: {value:.4f} {unit}, limit {limit:.3f}")
            if value > limit:
                over.append(layer)
        else:
            print(f"  worst {layer}: {value:.4f} {unit}, no limit in the LEF")

    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    # written beside and moved, so that a run reading the GDS never sees half a file
    partial = f"{args.out}.partial"
    library.write_gds(partial)
    os.replace(partial, args.out)
    if strap_error > STRAP_LIMIT or over:
        print(f"{TOP}: the straps fail: {strap_error:.4f} % of R3, density over the limit in {over or 'none'}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
