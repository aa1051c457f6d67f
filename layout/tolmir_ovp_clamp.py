#!/usr/bin/env python3
"""Draws tolmir_ovp_clamp: the overvoltage clamp's 40 fingers with the replica at their centre."""

import argparse
import os
import sys
from pathlib import Path

os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
import gdstk  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent

# clamp and replica as in cells/tolmir_ovp_clamp.spice
FINGERS, FINGER_W, GATE_L = 40, 10, 0.15
REPLICA_W = 0.42

# Every inner strip carries two fingers, up to 6 mA at 120 mA, so the strips are wide enough for four
# columns of licon, mcon and via1 and three of via2 along their whole length. Drain strips go up to the
# VIN bus and source strips down to the PGND bus on met2 and met3.
PITCH = 1.7
HALF = FINGERS // 2
# strip positions HALF + 1 and HALF + 2 hold the replica, HALF + 3 starts the second half
REPLICA_SLOT = HALF + 1
EDGE_SD = 0.68  # a strip's diffusion on the side of a dummy poly, 0.095 clear of it
LI, M1, M2, M3 = 1.35, 1.45, 1.5, 1.4  # strip widths
# Past the diffusion a strip has no neighbour of the other net, so its met2 and met3 widen to 2.9,
# under the 3 um at which the wide-metal spacing begins.
WIDE, CLEAR = 2.9, 0.3
REPLICA_SD, REPLICA_M1 = 0.62, 0.59

# heights, up from the diffusion's lower edge
RING = (-0.45, FINGER_W + 0.8)  # inside edges of the p-tap ring
PGND_BUS = (-3.5, -1.5)
VIN_BUS = (11.5, 16.5)  # three rows of via4
GATE_BAR = (FINGER_W + 0.14, FINGER_W + 0.43)

# sheet resistance (ohm/sq) and one cut (ohm): metals and vias from the kit's technology LEF, licon on
# n-diffusion from Magic's extraction rules
SHEET = {"met1": 0.125, "met2": 0.125, "met3": 0.047, "met4": 0.047, "met5": 0.0285}
CUT = {"licon": 185.0, "mcon": 9.3, "via1": 4.5, "via2": 3.41, "via3": 3.41, "via4": 0.38}
# The SkyWater PDK documentation has no current-density table. The kit's technology LEF for sky130_fd_sc_hd
# (each LAYER section, DCCURRENTDENSITY AVERAGE) gives the average-current limits at Tj = 90 C, and we halve
# them for 105 C, which covers Black's law (current exponent 2) with an activation energy up to 1 eV.
# The LEF gives none for li and licon, whose currents are printed without a limit.
EM_LIMIT = {"met1": 2.8, "met2": 2.8, "met3": 6.8, "met4": 6.8, "met5": 10.17}  # mA/um
EM_CUT = {"mcon": 0.36, "via1": 0.29, "via2": 0.48, "via3": 0.48, "via4": 2.49}  # mA a cut
EM_DERATE = 0.5
# The ovpstep and ovppar benches give the clamp at most 108.7 mA (ff_hot, the step to 240 mA, 100.2 mA
# held), so the straps are checked at 120 mA.
CURRENT = 0.120
# gm/ID and gds/ID of the 400 um clamp at 108.7 to 120 mA with VDS 1.93 V, the largest over the four
# corners (1.97 and 0.20 /V, ss_cold and ff_hot)
GM_ID, GDS_ID = 2.0, 0.2
RATIO_LIMIT = 1.0  # %
SEGMENT = 0.5  # um of strip a node

LAYER = {
    "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via1": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44),
    "met4": (71, 20), "via4": (71, 44), "met5": (72, 20), "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20),
}
LABEL = {"met2": (69, 5), "met4": (71, 5), "met5": (72, 5)}
CUTS = {"licon": (0.17, 0.34), "mcon": (0.17, 0.36), "via1": (0.15, 0.32), "via2": (0.2, 0.4), "via3": (0.2, 0.4),
        "via4": (0.8, 1.6)}  # size, pitch

GRID = 0.005
TOP = "tolmir_ovp_clamp"
library = gdstk.Library(TOP, unit=1e-6, precision=1e-9)
top = library.new_cell(TOP)
cut_cells = {}


def snap(value):
    return round(value / GRID) * GRID


def box(layer, x0, y0, x1, y1):
    corners = (snap(min(x0, x1)), snap(min(y0, y1))), (snap(max(x0, x1)), snap(max(y0, y1)))
    top.add(gdstk.rectangle(*corners, layer=LAYER[layer][0], datatype=LAYER[layer][1]))


def cut_places(layer, x0, y0, x1, y1):
    """Lower-left corners of the cuts that fit centred in x0..x1, y0..y1, along x and along y."""
    size, pitch = CUTS[layer]
    columns = max(1, int((x1 - x0 - size) / pitch + 1e-6) + 1)
    rows = max(1, int((y1 - y0 - size) / pitch + 1e-6) + 1)
    x = snap((x0 + x1 - size - (columns - 1) * pitch) / 2)
    y = snap((y0 + y1 - size - (rows - 1) * pitch) / 2)
    return [x + k * pitch for k in range(columns)], [y + k * pitch for k in range(rows)]


def cuts(layer, x0, y0, x1, y1):
    """Cuts centred in x0..x1, y0..y1 as one array reference; returns their places."""
    size, pitch = CUTS[layer]
    if layer not in cut_cells:
        cut_cells[layer] = library.new_cell(f"{TOP}_{layer}")
        cut_cells[layer].add(gdstk.rectangle((0, 0), (size, size), layer=LAYER[layer][0],
                                             datatype=LAYER[layer][1]))
    xs, ys = cut_places(layer, x0, y0, x1, y1)
    top.add(gdstk.Reference(cut_cells[layer], (xs[0], ys[0]), columns=len(xs), rows=len(ys),
                            spacing=(pitch, pitch)))
    return xs, ys


def label(text, layer, x, y):
    top.add(gdstk.Label(text, (snap(x), snap(y)), layer=LABEL[layer][0], texttype=LABEL[layer][1]))


def tap_line(x0, y0, x1, y1, metal):
    """A p-tap 0.17 wide with licons and li, and mcons and met1 if metal."""
    box("tap", x0, y0, x1, y1)
    box("psdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    box("li", x0, y0, x1, y1)
    if x1 - x0 > y1 - y0:
        cuts("licon", x0 + 0.12, y0, x1 - 0.12, y1)
        if metal:
            cuts("mcon", x0 + 0.12, y0, x1 - 0.12, y1)
            box("met1", x0 + 0.06, y0 - 0.03, x1 - 0.06, y1 + 0.03)
    else:
        cuts("licon", x0, y0 + 0.25, x1, y1 - 0.25)


# devices

def strip_x(k):
    """Centre of strip position k; the replica takes two positions between the halves."""
    return k * PITCH


def layout():
    """Draws the cell and returns what the strap network needs: the strips with their cut rows."""
    second = HALF + 3
    positions = list(range(HALF + 1)) + list(range(second, second + HALF + 1))
    gates = [k + 0.5 for k in range(HALF)] + [k + 0.5 for k in range(second, second + HALF)]
    replica_gate = REPLICA_SLOT + 0.5
    dummies = [-0.5, HALF + 0.5, second - 0.5, second + HALF + 0.5]
    ends = {0, HALF, second, second + HALF}
    x_replica = strip_x(replica_gate)
    left, right = strip_x(-0.5) - GATE_L / 2 - 0.3, strip_x(second + HALF + 0.5) + GATE_L / 2 + 0.3

    # diffusion of each half, n implant over both and the replica
    for first, last in ((0, HALF), (second, second + HALF)):
        box("diff", strip_x(first) - EDGE_SD, 0, strip_x(last) + EDGE_SD, FINGER_W)
    box("nsdm", strip_x(0) - EDGE_SD - 0.125, -0.125, strip_x(second + HALF) + EDGE_SD + 0.125, FINGER_W + 0.125)

    # gates with contacted heads on the gate bar; the dummy poly lines on field take heads too, because a
    # floating poly net leaves the extraction with a node that no operating point can solve
    for gate in gates + [replica_gate] + dummies:
        x = strip_x(gate)
        box("poly", x - GATE_L / 2, -0.13, x + GATE_L / 2, FINGER_W + 0.12)
        box("poly", x - 0.135, FINGER_W + 0.12, x + 0.135, FINGER_W + 0.45)
        box("npc", x - 0.185, FINGER_W + 0.10, x + 0.185, FINGER_W + 0.47)
        box("licon", x - 0.085, FINGER_W + 0.20, x + 0.085, FINGER_W + 0.37)
        box("li", x - 0.165, FINGER_W + 0.20, x + 0.165, FINGER_W + 0.37)
        box("mcon", x - 0.085, FINGER_W + 0.20, x + 0.085, FINGER_W + 0.37)
    box("met1", strip_x(dummies[0]) - 0.3, GATE_BAR[0], strip_x(dummies[-1]) + 0.3, GATE_BAR[1])

    # strips: sources of the first half on even positions, of the second on odd ones
    strips = []
    for k in positions:
        x = strip_x(k)
        net = "PGND" if (k - (0 if k <= HALF else second)) % 2 == 0 else "VIN"
        fingers = 1 if k in ends else 2
        licon = cuts("licon", x - (EDGE_SD - 0.06), 0.06, x + (EDGE_SD - 0.06), FINGER_W - 0.06)
        box("li", x - LI / 2, 0, x + LI / 2, FINGER_W)
        mcon = cuts("mcon", x - LI / 2, 0.08, x + LI / 2, FINGER_W - 0.08)
        low, high = (RING[0] - 0.2, FINGER_W - 0.02) if net == "PGND" else (0, FINGER_W - 0.02)
        box("met1", x - M1 / 2, low, x + M1 / 2, high)
        via1 = cuts("via1", x - M1 / 2 + 0.055, 0.1, x + M1 / 2 - 0.055, FINGER_W - 0.1)
        low, high = (PGND_BUS[0], FINGER_W) if net == "PGND" else (0, VIN_BUS[1])
        box("met2", x - M2 / 2, low + 0.3 if net == "PGND" else low, x + M2 / 2,
            high - 0.3 if net == "VIN" else high)
        box("met3", x - M3 / 2, low, x + M3 / 2, high)
        if net == "PGND":
            box("met2", x - WIDE / 2, PGND_BUS[0] + 0.3, x + WIDE / 2, -CLEAR)
            box("met3", x - WIDE / 2, PGND_BUS[0], x + WIDE / 2, -CLEAR)
        else:
            box("met2", x - WIDE / 2, FINGER_W + CLEAR, x + WIDE / 2, VIN_BUS[1] - 0.3)
            box("met3", x - WIDE / 2, FINGER_W + CLEAR, x + WIDE / 2, VIN_BUS[1])
        span = (PGND_BUS[0] + 0.4, FINGER_W - 0.1) if net == "PGND" else (0.1, VIN_BUS[1] - 0.4)
        via2 = cuts("via2", x - M3 / 2 + 0.065, span[0], x + M3 / 2 - 0.065, span[1])
        strips.append(dict(k=k, x=x, net=net, fingers=fingers, licon=licon, mcon=mcon, via1=via1, via2=via2))

    # replica in the gap, source on the left down to the PGND bus, drain on the right up to the gate bar
    y0, y1 = FINGER_W / 2 - REPLICA_W / 2, FINGER_W / 2 + REPLICA_W / 2
    box("diff", x_replica - GATE_L / 2 - REPLICA_SD, y0, x_replica + GATE_L / 2 + REPLICA_SD, y1)
    replica = {}
    for side, sign in (("source", -1), ("drain", 1)):
        inner = x_replica + sign * (GATE_L / 2 + 0.055)
        outer = x_replica + sign * (GATE_L / 2 + REPLICA_SD - 0.055)
        a, b = min(inner, outer), max(inner, outer)
        licon = cuts("licon", a, y0, b, y1)
        mcon_x, _ = cut_places("mcon", a - 0.01, y0, b + 0.01, y1)
        box("li", min(a, mcon_x[0]), FINGER_W / 2 - 0.165, max(b, mcon_x[-1] + 0.17), FINGER_W / 2 + 0.165)
        mcon = cuts("mcon", a - 0.01, y0, b + 0.01, y1)
        middle = (a + b) / 2
        if side == "source":
            box("met1", middle - REPLICA_M1 / 2, RING[0] - 0.2, middle + REPLICA_M1 / 2, y1 + 0.06)
            via1 = cuts("via1", middle - REPLICA_M1 / 2 + 0.055, 0.1, middle + REPLICA_M1 / 2 - 0.055, y0 - 0.1)
            box("met2", middle - REPLICA_M1 / 2, PGND_BUS[0] + 0.3, middle + REPLICA_M1 / 2, y0)
            box("met3", middle - REPLICA_M1 / 2, PGND_BUS[0], middle + REPLICA_M1 / 2, y0)
            via2 = cuts("via2", middle - REPLICA_M1 / 2 + 0.065, PGND_BUS[0] + 0.4,
                        middle + REPLICA_M1 / 2 - 0.065, y0 - 0.1)
            replica["source"] = dict(x=middle, licon=licon, mcon=mcon, via1=via1, via2=via2)
        else:
            box("met1", middle - REPLICA_M1 / 2, y0 - 0.06, middle + REPLICA_M1 / 2, GATE_BAR[1])
            replica["drain"] = dict(x=middle, licon=licon, mcon=mcon)

    # CG from the gate bar above the replica up through the VIN bus on met2, so that the replica's current
    # leaves no drop along the bar between the replica's gate and the clamp's
    trunk = (x_replica - 0.5, x_replica + 0.5)
    replica["trunk"] = trunk[1] - trunk[0]
    replica["trunk_via1"] = cuts("via1", trunk[0] + 0.085, GATE_BAR[0] + 0.07, trunk[1] - 0.085,
                                 GATE_BAR[1] - 0.07)
    box("met2", trunk[0], GATE_BAR[0] - 0.015, trunk[1], VIN_BUS[1] - 0.3)

    # p-tap ring on PGND, with met1 on its lower side where the sources meet it
    tap_line(left - 0.17, RING[0] - 0.17, right + 0.17, RING[0], metal=True)
    tap_line(left - 0.17, RING[1], right + 0.17, RING[1] + 0.17, metal=False)
    tap_line(left - 0.17, RING[0], left, RING[1], metal=False)
    tap_line(right, RING[0], right + 0.17, RING[1], metal=False)

    # buses: PGND on met3 and met4, VIN on met3, met4 and met5
    x0, x1 = left - 0.17, right + 0.17
    box("met3", x0, PGND_BUS[0], x1, PGND_BUS[1])
    box("met4", x0, PGND_BUS[0], x1, PGND_BUS[1])
    pgnd_via3 = cuts("via3", x0 + 0.09, PGND_BUS[0] + 0.065, x1 - 0.09, PGND_BUS[1] - 0.065)
    box("met3", x0, VIN_BUS[0], x1, VIN_BUS[1])
    box("met4", x0, VIN_BUS[0], x1, VIN_BUS[1])
    box("met5", x0, VIN_BUS[0], x1, VIN_BUS[1])
    vin_via3 = cuts("via3", x0 + 0.09, VIN_BUS[0] + 0.065, x1 - 0.09, VIN_BUS[1] - 0.065)
    vin_via4 = cuts("via4", x0 + 0.31, VIN_BUS[0] + 0.31, x1 - 0.31, VIN_BUS[1] - 0.31)

    middle = (x0 + x1) / 2
    label("VIN", "met5", middle, VIN_BUS[1] - 0.8)
    label("PGND", "met4", middle, PGND_BUS[0] + 0.5)
    label("CG", "met2", x_replica, VIN_BUS[1] - 0.6)
    return dict(strips=strips, replica=replica, span=(x0, x1), pgnd_via3=pgnd_via3, vin_via3=vin_via3,
                vin_via4=vin_via4, fingers=list(zip(positions, positions[1:])))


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


def rows_in(places, low, high, layer):
    """Cuts of an array whose centres lie between low and high in y."""
    xs, ys = places
    half = CUTS[layer][0] / 2
    return len(xs) * sum(1 for y in ys if low <= y + half < high)


def columns_in(places, low, high, layer):
    """Cuts of an array whose centres lie between low and high in x."""
    xs, ys = places
    half = CUTS[layer][0] / 2
    return len(ys) * sum(1 for x in xs if low <= x + half < high)


def bus_segments(drawn):
    """Bus nodes at every strip position, each owning the bus between the midpoints."""
    x0, x1 = drawn["span"]
    positions = sorted({strip["k"] for strip in drawn["strips"]} | {REPLICA_SLOT, REPLICA_SLOT + 1})
    centres = [strip_x(k) for k in positions]
    edges = [x0] + [(a + b) / 2 for a, b in zip(centres, centres[1:])] + [x1]
    return positions, list(zip(edges, edges[1:]))


def stripe(network, name, widths, via2, low, high, bus, bus_node):
    """Nodes every SEGMENT um on met2 and met3 from low to high with via2 between; returns the segments'
    lower edges. Over the bus, met3 is the bus itself, so there met2 meets the bus node through its via2,
    and the last met3 node outside it joins the bus node across half a segment."""
    steps = np.arange(low, high - 1e-9, SEGMENT)
    inside = [bus[0] <= y + SEGMENT / 2 < bus[1] for y in steps]
    for j, y in enumerate(steps):
        m2_width, m3_width = widths(y + SEGMENT / 2)
        count = rows_in(via2, y, y + SEGMENT, "via2")
        upper = bus_node if inside[j] else (name, "m3", j)
        if count:
            network.add((name, "m2", j), upper, CUT["via2"] / count, ("via2", count))
        if j + 1 < len(steps):
            step_width = min(m2_width, widths(y + 1.5 * SEGMENT)[0])
            network.add((name, "m2", j), (name, "m2", j + 1), SHEET["met2"] * SEGMENT / step_width,
                        ("met2", step_width))
            if not inside[j] and not inside[j + 1]:
                step_width = min(m3_width, widths(y + 1.5 * SEGMENT)[1])
                network.add((name, "m3", j), (name, "m3", j + 1), SHEET["met3"] * SEGMENT / step_width,
                            ("met3", step_width))
            elif inside[j] != inside[j + 1]:
                outer = j if inside[j + 1] else j + 1
                network.add((name, "m3", outer), bus_node, SHEET["met3"] * SEGMENT / 2 / m3_width,
                            ("met3", m3_width))
    return steps


def strip_widths(y):
    """met2 and met3 widths of a strip at height y: narrow beside the diffusion, wide past it."""
    if -CLEAR <= y <= FINGER_W + CLEAR:
        return M2, M3
    return WIDE, WIDE


def straps(drawn, current):
    """Drops and densities at current (A) in the PGND and VIN straps, from the drawn widths and the sheets.

    A strip has a node every SEGMENT um on met1, met2 and met3, and each bus a node at every strip position
    on each of its metals. The licons and mcons of a strip carry its fingers' current into met1 where it is
    made, and their drop is added to the node's potential to give the diffusion's.
    """
    per_finger = current / FINGERS
    positions, spans = bus_segments(drawn)
    networks = {"PGND": Network(), "VIN": Network()}
    contacts, per_cut = [], {"licon": 0.0, "mcon": 0.0}

    for strip in drawn["strips"]:
        net = strip["net"]
        network = networks[net]
        name = ("strip", strip["k"])
        bus = PGND_BUS if net == "PGND" else VIN_BUS
        low, high = (PGND_BUS[0], FINGER_W) if net == "PGND" else (0, VIN_BUS[1])
        steps = stripe(network, name, strip_widths, strip["via2"], low, high, bus, (net, "m3", strip["k"]))
        made = strip["fingers"] * per_finger / (FINGER_W / SEGMENT)
        sign = 1 if net == "PGND" else -1
        for j, y in enumerate(steps):
            if not 0 <= y < FINGER_W:
                continue
            if y + SEGMENT < FINGER_W:
                network.add((name, "m1", j), (name, "m1", j + 1), SHEET["met1"] * SEGMENT / M1, ("met1", M1))
            count = rows_in(strip["via1"], y, y + SEGMENT, "via1")
            network.add((name, "m1", j), (name, "m2", j), CUT["via1"] / count, ("via1", count))
            licon = rows_in(strip["licon"], y, y + SEGMENT, "licon")
            mcon = rows_in(strip["mcon"], y, y + SEGMENT, "mcon")
            network.sinks[(name, "m1", j)] = -sign * made
            drop = sign * made * (CUT["licon"] / licon + CUT["mcon"] / mcon)
            contacts.append((strip["k"], net, (name, "m1", j), drop))
            per_cut["licon"] = max(per_cut["licon"], made * 1e3 / licon)
            per_cut["mcon"] = max(per_cut["mcon"], made * 1e3 / mcon)

    # replica's source: its own column of met1, via1, met2 and met3 down to the PGND bus
    source = drawn["replica"]["source"]
    network = networks["PGND"]
    name = ("replica",)
    y_diffusion = FINGER_W / 2 - REPLICA_W / 2
    steps = stripe(network, name, lambda y: (REPLICA_M1, REPLICA_M1), source["via2"], PGND_BUS[0], y_diffusion,
                   PGND_BUS, ("PGND", "m3", REPLICA_SLOT))
    levels = [j for j, y in enumerate(steps) if y >= 0]
    for j in levels:
        if j + 1 in levels:
            network.add((name, "m1", j), (name, "m1", j + 1), SHEET["met1"] * SEGMENT / REPLICA_M1,
                        ("met1", REPLICA_M1))
        count = rows_in(source["via1"], steps[j], steps[j] + SEGMENT, "via1")
        if count:
            network.add((name, "m1", j), (name, "m2", j), CUT["via1"] / count, ("via1", count))
    replica_current = current / (FINGERS * FINGER_W / REPLICA_W)
    replica_node = (name, "m1", levels[-1])
    network.sinks[replica_node] = -replica_current
    licon, mcon = (len(source[cut][0]) * len(source[cut][1]) for cut in ("licon", "mcon"))
    replica_drop = replica_current * (CUT["licon"] / licon + CUT["mcon"] / mcon)
    per_cut["licon"] = max(per_cut["licon"], replica_current * 1e3 / licon)
    per_cut["mcon"] = max(per_cut["mcon"], replica_current * 1e3 / mcon)

    # CG carries the replica's current alone: the met2 trunk, its via1 onto the gate bar, the bar's few um
    # to the replica's drain column and the drain's contacts
    via1 = len(drawn["replica"]["trunk_via1"][0]) * len(drawn["replica"]["trunk_via1"][1])
    drain = drawn["replica"]["drain"]
    licon, mcon = (len(drain[cut][0]) * len(drain[cut][1]) for cut in ("licon", "mcon"))
    gate_path = {"met2": replica_current * 1e3 / drawn["replica"]["trunk"], "via1": replica_current * 1e3 / via1,
                 "met1": replica_current * 1e3 / min(GATE_BAR[1] - GATE_BAR[0], REPLICA_M1),
                 "mcon": replica_current * 1e3 / mcon, "licon": replica_current * 1e3 / licon}

    # buses; the port is the bus's outer edge, PGND's lower edge on met4 and VIN's upper edge on met5
    for net, bus, cut_sets in (("PGND", PGND_BUS, [("via3", drawn["pgnd_via3"])]),
                               ("VIN", VIN_BUS, [("via3", drawn["vin_via3"]), ("via4", drawn["vin_via4"])])):
        network = networks[net]
        height = bus[1] - bus[0]
        metals = ["m3", "m4"] + (["m5"] if net == "VIN" else [])
        for n, (k, (a, b)) in enumerate(zip(positions, spans)):
            for lower, upper, (cut, places) in zip(metals, metals[1:], cut_sets):
                count = columns_in(places, a, b, cut)
                network.add((net, lower, k), (net, upper, k), CUT[cut] / count, (cut, count))
            if n + 1 < len(positions):
                step = (spans[n + 1][0] + spans[n + 1][1] - a - b) / 2
                for metal in metals:
                    layer = f"met{metal[1]}"
                    network.add((net, metal, k), (net, metal, positions[n + 1]), SHEET[layer] * step / height,
                                (layer, height))
            layer = f"met{metals[-1][1]}"
            network.add((net, metals[-1], k), "port", SHEET[layer] * (height / 2) / (b - a), (layer, b - a))

    results = {net: network.solve("port") for net, network in networks.items()}

    # each finger's source and drain, the mean of its strips' diffusion along its width
    diffusion = {}
    for k, net, node, drop in contacts:
        diffusion.setdefault(k, []).append(results[net][0][node] + drop)
    nets = {strip["k"]: strip["net"] for strip in drawn["strips"]}
    sources, drains = [], []
    for a, b in drawn["fingers"]:
        if b - a == 1:
            source, drain = (a, b) if nets[a] == "PGND" else (b, a)
            sources.append(np.mean(diffusion[source]))
            drains.append(np.mean(diffusion[drain]))
    worst = dict(per_cut)
    for layer, value in gate_path.items():
        worst[layer] = max(worst.get(layer, 0), value)
    for volts, densities in results.values():
        for layer, value in densities.items():
            worst[layer] = max(worst.get(layer, 0), value)
    return dict(source=np.mean(sources), drain=np.mean(drains),
                replica=results["PGND"][0][replica_node] + replica_drop, replica_current=replica_current, worst=worst)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=str(ROOT / "build/gds/tolmir_ovp_clamp.gds"))
    parser.add_argument("--current", type=float, default=CURRENT * 1e3, help="clamp current to check, mA")
    args = parser.parse_args()
    if not args.current > 0:
        parser.error("the current must be positive")
    current = args.current / 1e3

    drawn = layout()
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"area {x1 - x0:.1f} x {y1 - y0:.1f} um = {(x1 - x0) * (y1 - y0):.0f} um2")
    print(f"devices: {FINGERS} clamp fingers of {FINGER_W}/{GATE_L} in two halves of {HALF}, the replica "
          f"{REPLICA_W}/{GATE_L} between them, 4 dummy poly lines on CG")

    result = straps(drawn, current)
    ratio_error = 100 * (GM_ID * (result["replica"] - result["source"]) + GDS_ID * result["drain"])
    print(f"at {current * 1e3:.0f} mA, replica {result['replica_current'] * 1e6:.0f} uA:")
    print(f"  mean clamp source {result['source'] * 1e3:+.3f} mV, replica source {result['replica'] * 1e3:+.3f} mV "
          f"over the PGND port, licon included")
    print(f"  mean clamp drain {result['drain'] * 1e3:+.3f} mV against the VIN port")
    print(f"  ratio error {ratio_error:+.3f} % (gm/ID {GM_ID}, gds/ID {GDS_ID}/V), limit {RATIO_LIMIT} %")
    over = []
    for layer in ["licon", "mcon", "met1", "via1", "met2", "via2", "met3", "via3", "met4", "via4", "met5"]:
        if layer not in result["worst"]:
            continue
        value = result["worst"][layer]
        unit = "mA/um" if layer in EM_LIMIT else "mA a cut"
        if layer in EM_LIMIT or layer in EM_CUT:
            limit = (EM_LIMIT.get(layer) or EM_CUT[layer]) * EM_DERATE
            print(f"  worst {layer}: {value:.3f} {unit}, limit {limit:.3f}")
            if value > limit:
                over.append(layer)
        else:
            print(f"  worst {layer}: {value:.3f} {unit}, no limit in the technology LEF")

    # Magic forms a contact only from layers in one cell, so the cut arrays are flattened
    top.flatten()
    for cell in cut_cells.values():
        library.remove(cell)
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    # written beside and moved, so that a run reading the GDS never sees half a file
    partial = f"{args.out}.partial"
    library.write_gds(partial)
    os.replace(partial, args.out)
    if abs(ratio_error) > RATIO_LIMIT or over:
        print(f"tolmir_ovp_clamp: the straps fail: ratio error {ratio_error:.3f} %, "
              f"density over the limit in {over or 'none'}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
