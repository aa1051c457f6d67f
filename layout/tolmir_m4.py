#!/usr/bin/env python3
"""Draws tolmir_m4: the shunt device's 100 fingers in one row, the monitor's sense finger at its centre inside dummies."""

import argparse
import os
import sys
from pathlib import Path

os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
import gdstk  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model.size import load  # noqa: E402

# one row of shared diffusion, gates from left to right
HALF = 50
ROLES = ["dummy"] + ["array"] * HALF + ["dummy", "sense", "dummy"] + ["array"] * HALF + ["dummy"]
FINGER_W, FINGER_L = 20, 0.15
# A strip of 0.95 um between gates holds a licon column beside each live gate and met1 to met3 strips
# wide enough for two via columns. At the minimum pitch of 0.44 um a strip could not carry a finger's
# 2.5 mA along its length.
PITCH = 1.1
SPLIT = FINGER_W / 2  # drains reach met4 below, sources above
PLANE_GAP = 1.0
Y_BOTTOM, Y_TOP = -3.0, 22.0
M1_HALF, M3_HALF = 0.445, 0.4
COLUMN = 0.33  # licon column centre from the strip centre
SEGMENT = 1.0  # length of a node of the strap network along a strip

# sheet resistance (ohm/sq) and one cut (ohm), from the kit's technology LEF
SHEET = {"met1": 0.125, "met2": 0.125, "met3": 0.047, "met4": 0.047}
CUT = {"via1": 4.5, "via2": 3.41, "via3": 3.41}
# Average-current limits of the kit's technology LEF for sky130_fd_sc_hd (DCCURRENTDENSITY AVERAGE, Tj = 90 C),
# halved for 105 C as for the core. The LEF gives none for li and licon, whose current runs through their
# thickness only, because every mcon sits on its licon column.
EM_LIMIT = {"met1": 2.8, "met2": 2.8, "met3": 6.8, "met4": 6.8}  # mA/um
EM_CUT = {"mcon": 0.36, "via1": 0.29, "via2": 0.48, "via3": 0.48}  # mA a cut
EM_DERATE = 0.5
# 1000 x (1.95 V - 1.25 V) / 3.2 kohm is 219 mA, the law's shunt current at the OVP's limit with R3 at its
# low end and no load; 250 mA leaves 14 % over it
CURRENT = 0.250
SWEEP = (0.010, 0.030, 0.070, 0.120, 0.170, 0.220, CURRENT)
# The strap error has no simulation behind it, because the extraction holds capacitance only, so it gets a
# tenth of the monitor row's 5 %.
RATIO_LIMIT = 0.5  # %
# gmb/gm of one 20/0.15 finger at tt, 0.15 to 0.17 from 0.14 to 3.7 mA (ngspice operating points)
BODY = 0.17

LAYER = {
    "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via1": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44),
    "met4": (71, 20), "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20),
}
LABEL = {"met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}
CUTS = {"licon": (0.17, 0.17), "mcon": (0.17, 0.19), "via1": (0.15, 0.17), "via2": (0.2, 0.2), "via3": (0.2, 0.2)}
PITCHES = {"licon": 0.34, "mcon": 0.36, "via1": 0.32, "via2": 0.4, "via3": 0.4}
CUT_SPANS = {"licon": (0.06, FINGER_W - 0.06), "mcon": (0.115, FINGER_W - 0.115), "via1": (0.2, FINGER_W - 0.2),
             "via2": (0.2, FINGER_W - 0.2)}
VIA3_SPANS = {"VOUT": (0.2, SPLIT - PLANE_GAP / 2 - 0.2), "PGND": (SPLIT + PLANE_GAP / 2 + 0.2, FINGER_W - 0.2)}
VIA_X = {"via1": 0.28, "via2": 0.2, "via3": 0.2}  # two columns at the strip centre plus and minus this

GRID = 0.005
TOP = "tolmir_m4"
library = gdstk.Library(TOP, unit=1e-6, precision=1e-9)
top = library.new_cell(TOP)
cut_cells = {}


def snap(value):
    return round(value / GRID) * GRID


def box(layer, x0, y0, x1, y1):
    corners = (snap(min(x0, x1)), snap(min(y0, y1))), (snap(max(x0, x1)), snap(max(y0, y1)))
    top.add(gdstk.rectangle(*corners, layer=LAYER[layer][0], datatype=LAYER[layer][1]))


def cut_positions(layer, low, high, pitch=None):
    """Lower edges of the cuts that fit in low..high, centred."""
    size = CUTS[layer][0]
    pitch = snap(pitch or sum(CUTS[layer]))
    count = max(1, int((high - low - size) / pitch + 1e-6) + 1)
    start = snap((low + high - size - (count - 1) * pitch) / 2)
    return [start + k * pitch for k in range(count)]


def cuts(layer, x0, y0, x1, y1, pitch=None):
    """Cuts centred in x0..x1, y0..y1, as one array reference."""
    size = CUTS[layer][0]
    pitch = snap(pitch or sum(CUTS[layer]))
    if layer not in cut_cells:
        cut_cells[layer] = library.new_cell(f"{TOP}_{layer}")
        cut_cells[layer].add(gdstk.rectangle((0, 0), (size, size), layer=LAYER[layer][0], datatype=LAYER[layer][1]))
    xs, ys = cut_positions(layer, x0, x1, pitch), cut_positions(layer, y0, y1, pitch)
    top.add(gdstk.Reference(cut_cells[layer], (xs[0], ys[0]), columns=len(xs), rows=len(ys), spacing=(pitch, pitch)))


def column(layer, x, low, high):
    """One column of cuts centred on x."""
    half = CUTS[layer][0] / 2
    cuts(layer, x - half, low, x + half, high, PITCHES[layer])


def label(text, layer, x, y):
    top.add(gdstk.Label(text, (snap(x), snap(y)), layer=LABEL[layer][0], texttype=LABEL[layer][1]))


def tap_line(x0, y0, x1, y1, metal):
    """A p-tap 0.17 wide with licons and li, and mcons and met1 if metal."""
    box("tap", x0, y0, x1, y1)
    box("psdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    box("li", x0, y0, x1, y1)
    if x1 - x0 > y1 - y0:
        cuts("licon", x0 + 0.12, y0, x1 - 0.12, y1, 0.34)
        if metal:
            cuts("mcon", x0 + 0.12, y0, x1 - 0.12, y1, 0.36)
            box("met1", x0 + 0.06, y0 - 0.03, x1 - 0.06, y1 + 0.03)
    else:
        cuts("licon", x0, y0 + 0.25, x1, y1 - 0.25, 0.34)


def via_stack(x, y):
    """met1 up to met4 at one point, one cut of each via."""
    x, y = snap(x), snap(y)
    for metal, pad in (("met1", 0.4), ("met2", 0.4), ("met3", 0.5), ("met4", 1.2)):
        box(metal, x - pad / 2, y - pad / 2, x + pad / 2, y + pad / 2)
    for layer in ("via1", "via2", "via3"):
        half = CUTS[layer][0] / 2
        box(layer, x - half, y - half, x + half, y + half)


# row

def strip_nets():
    """Net of each diffusion strip, from the gate roles; array segments must start and end on PGND."""
    nets = ["PGND"]
    for role in ROLES:
        left = nets[-1]
        if role == "array":
            nets.append("VOUT" if left == "PGND" else "PGND")
        elif role == "sense":
            nets.append("MSNS")
        else:
            nets.append("PGND")
        if role == "sense" and left != "PGND" or role == "dummy" and left == "VOUT":
            raise SystemExit(f"tolmir_m4: a {role} finger cannot follow a {left} strip")
    return nets


def live(gate):
    return 0 <= gate < len(ROLES) and ROLES[gate] != "dummy"


def strip_columns(k):
    """Offsets of a strip's licon columns: one beside each live gate, so that every live finger reaches
    exactly one column on each side and a strip shared by two fingers carries twice the current of one
    beside a dummy through twice the cuts."""
    offsets = [-COLUMN] * live(k - 1) + [COLUMN] * live(k)
    return offsets or [0.0]


def draw_row(nets):
    xs = [k * PITCH for k in range(len(nets))]
    gates = [(k + 0.5) * PITCH for k in range(len(ROLES))]
    edge = (PITCH - FINGER_L) / 2
    left, right = xs[0] - edge, xs[-1] + edge
    box("diff", left, 0, right, FINGER_W)
    box("nsdm", left - 0.125, -0.125, right + 0.125, FINGER_W + 0.125)

    # strips: licon beside each live gate, met1 to met3 over the whole length
    for k, (x, net) in enumerate(zip(xs, nets)):
        offsets = strip_columns(k)
        box("li", x + min(offsets) - 0.085, 0.145, x + max(offsets) + 0.085, FINGER_W - 0.145)
        for offset in offsets:
            column("licon", x + offset, *CUT_SPANS["licon"])
            column("mcon", x + offset, *CUT_SPANS["mcon"])
        box("met1", x - M1_HALF, 0.1, x + M1_HALF, FINGER_W - 0.1)
        box("met2", x - M1_HALF, 0.1, x + M1_HALF, FINGER_W - 0.1)
        box("met3", x - M3_HALF, 0.1, x + M3_HALF, FINGER_W - 0.1)
        for layer in ("via1", "via2"):
            for side in (-1, 1):
                column(layer, x + side * VIA_X[layer], *CUT_SPANS[layer])
        if net in VIA3_SPANS:
            for side in (-1, 1):
                column("via3", x + side * VIA_X["via3"], *VIA3_SPANS[net])

    # gates: live ones headed at the top onto the H bar, dummies at the bottom onto the tap line
    for gate, role in zip(gates, ROLES):
        box("poly", gate - FINGER_L / 2, -0.13, gate + FINGER_L / 2, FINGER_W + 0.13)
        up = 1 if role != "dummy" else -1
        base = FINGER_W if up > 0 else 0
        box("poly", gate - 0.2, base + up * 0.13, gate + 0.2, base + up * 0.63)
        box("npc", gate - 0.185, base + up * 0.23, gate + 0.185, base + up * 0.6)
        box("li", gate - 0.085, base + up * 0.25, gate + 0.085, base + up * 0.58)
        for layer in ("licon", "mcon"):
            box(layer, gate - 0.085, base + up * 0.33, gate + 0.085, base + up * 0.5)
        if role == "dummy":
            box("met1", gate - 0.115, -0.27, gate + 0.115, -0.95)
    heads = [gate for gate, role in zip(gates, ROLES) if role != "dummy"]

    # p-tap ring, with met1 on its top and bottom lines
    x0, y0, x1, y1 = left - 0.34, -0.95, right + 0.34, FINGER_W + 0.95
    tap_line(x0 - 0.17, y0 - 0.17, x1 + 0.17, y0, True)
    tap_line(x0 - 0.17, y1, x1 + 0.17, y1 + 0.17, True)
    tap_line(x0 - 0.17, y0, x0, y1, False)
    tap_line(x1, y0, x1 + 0.17, y1, False)
    # the outer strips tie the bottom line to PGND on met1, via stacks the top line to the PGND plane
    box("met1", xs[0] - M1_HALF, y0 - 0.03, xs[0] + 0.2, 0.1)
    box("met1", xs[-1] - 0.2, y0 - 0.03, xs[-1] + M1_HALF, 0.1)
    for x in np.linspace(xs[0], xs[-1], 12):
        via_stack(x, y1 + 0.085)
    return xs, (heads[0], heads[-1]), (x0 - 0.17, x1 + 0.17)


def draw_ports(xs, nets, live_span, ring):
    """H, MSNS, VOUT and PGND out to the cell's edges; ring is the tap ring's outer x span."""
    cell_left, cell_right = ring[0] - 1.6, ring[1] + 0.6

    # H bar over the live heads, out on met2 past the ring's left line
    bar = (FINGER_W + 0.27, FINGER_W + 0.56)
    x_h = ring[0] - 0.9
    box("met1", x_h - 0.2, bar[0], live_span[1] + 0.2, bar[1])
    box("npc", live_span[0] - 0.185, FINGER_W + 0.23, live_span[1] + 0.185, FINGER_W + 0.6)
    box("via1", x_h - 0.075, sum(bar) / 2 - 0.075, x_h + 0.075, sum(bar) / 2 + 0.075)
    box("met2", cell_left, bar[0] - 0.05, x_h + 0.2, bar[1] + 0.05)
    label("H", "met2", cell_left + 0.3, sum(bar) / 2)

    # sense drain on its own met2 and met3 strap down to the lower edge, under the VOUT plane
    x_m = xs[nets.index("MSNS")]
    for metal, half in (("met2", M1_HALF), ("met3", M3_HALF)):
        box(metal, x_m - half, -1.5, x_m + half, 0.2)
        box(metal, x_m - 1.5, Y_BOTTOM, x_m + 1.5, -1.5)
    cuts("via2", x_m - 1.4, Y_BOTTOM + 0.1, x_m + 1.4, -1.6)
    label("MSNS", "met3", x_m, Y_BOTTOM + 0.4)

    # drains below, sources above, each on a met4 half-plane out to its edge
    middle = (cell_left + cell_right) / 2
    box("met4", cell_left, Y_BOTTOM, cell_right, SPLIT - PLANE_GAP / 2)
    box("met4", cell_left, SPLIT + PLANE_GAP / 2, cell_right, Y_TOP)
    label("VOUT", "met4", middle, Y_BOTTOM + 0.5)
    label("PGND", "met4", middle, Y_TOP - 0.5)


# strap drops and current density

class Network:
    """A resistor network; each edge remembers the metal and width, or the cut and count, that carry it."""

    def __init__(self):
        self.edges, self.kinds, self.sinks = [], [], {}

    def add(self, a, b, ohms, layer, share):
        self.edges.append((a, b, ohms))
        self.kinds.append((layer, share))

    def draw(self, node, amps):
        self.sinks[node] = self.sinks.get(node, 0.0) + amps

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
        for (layer, share), current in zip(self.kinds, currents):
            worst[layer] = max(worst.get(layer, 0), current / share)
        return {name: volts[index[name]] for name in names}, worst


def per_segment(layer, span, segments):
    """Cuts of one column whose centres fall in each segment."""
    counts = [0] * segments
    for low in cut_positions(layer, *span, PITCHES[layer]):
        counts[min(segments - 1, int((low + CUTS[layer][0] / 2) / SEGMENT))] += 1
    return counts


def add_strip(network, k, segments, net):
    """met1, met2 and met3 along strip k, two via1 and via2 columns between them, via3 to the plane in its half."""
    vias = {layer: per_segment(layer, CUT_SPANS[layer], segments) for layer in ("via1", "via2")}
    via3 = per_segment("via3", VIA3_SPANS[net], segments) if net in VIA3_SPANS else [0] * segments
    widths = {"met1": 2 * M1_HALF, "met2": 2 * M1_HALF, "met3": 2 * M3_HALF}
    for j in range(segments):
        for metal, width in widths.items():
            if j + 1 < segments:
                network.add((metal, k, j), (metal, k, j + 1), SHEET[metal] * SEGMENT / width, metal, width)
        for layer, (lower, upper) in (("via1", ("met1", "met2")), ("via2", ("met2", "met3"))):
            count = 2 * vias[layer][j]
            network.add((lower, k, j), (upper, k, j), CUT[layer] / count, layer, count)
        if via3[j]:
            network.add(("met3", k, j), ("met4", k, j), CUT["via3"] / (2 * via3[j]), "via3", 2 * via3[j])


def add_plane(network, strips, rows, edge_distance):
    """A met4 half-plane as a grid of nodes at the strips and the segment rows; rows[-1] is nearest the port edge."""
    for r, j in enumerate(rows):
        for k in strips:
            if k + 1 in strips:
                network.add(("met4", k, j), ("met4", k + 1, j), SHEET["met4"] * PITCH / SEGMENT, "met4", SEGMENT)
            if r + 1 < len(rows):
                network.add(("met4", k, j), ("met4", k, rows[r + 1]), SHEET["met4"] * SEGMENT / PITCH, "met4", PITCH)
    for k in strips:
        network.add(("met4", k, rows[-1]), "port", SHEET["met4"] * edge_distance / PITCH, "met4", PITCH)


def straps(nets):
    """Each finger's source and drain on its met1 strip, averaged over the finger's width, at CURRENT.

    The licon and mcon column behind each live finger is alike for every finger and drops out of the
    differences. Returns the sense finger's source less the array's mean source, its drain less the
    array's mean drain (with MSNS held at VOUT), and the worst density on each layer.
    """
    segments = round(FINGER_W / SEGMENT)
    finger = CURRENT / sum(live(g) for g in range(len(ROLES)))
    networks = {net: Network() for net in ("VOUT", "PGND", "MSNS")}
    for k, net in enumerate(nets):
        add_strip(networks[net], k, segments, net)
    # each plane is whole, so it has nodes over the other nets' strips too
    below = [j for j in reversed(range(segments)) if (j + 0.5) * SEGMENT < SPLIT] + [-1, -2, -3]
    above = [j for j in range(segments) if (j + 0.5) * SEGMENT > SPLIT] + [segments, segments + 1]
    add_plane(networks["VOUT"], range(len(nets)), below, -2.5 - Y_BOTTOM)
    add_plane(networks["PGND"], range(len(nets)), above, Y_TOP - (segments + 1.5) * SEGMENT)
    # sense strap: the strip's met2 and met3 to the narrow end, then 3 um wide to the edge, via2 between
    sense = nets.index("MSNS")
    msns = networks["MSNS"]
    for metal, width in (("met2", 2 * M1_HALF), ("met3", 2 * M3_HALF)):
        msns.add((metal, sense, 0), (metal, "exit"), SHEET[metal] * 2.0 / width, metal, width)
        msns.add((metal, "exit"), "port", SHEET[metal] * (-1.5 - Y_BOTTOM) / 3.0, metal, 3.0)
    count = len(cut_positions("via2", -1.4, 1.4)) * len(cut_positions("via2", Y_BOTTOM + 0.1, -1.6))
    msns.add(("met2", "exit"), ("met3", "exit"), CUT["via2"] / count, "via2", count)

    sources, drains = {}, {}
    for gate, role in enumerate(ROLES):
        if role == "dummy":
            continue
        pair = (gate, gate + 1)
        source = next(k for k in pair if nets[k] == "PGND")
        drain = next(k for k in pair if k != source)
        sources[gate], drains[gate] = source, drain
        for j in range(segments):
            networks["PGND"].draw(("met1", source, j), -finger / segments)
            networks[nets[drain]].draw(("met1", drain, j), finger / segments)
    volts, worst = {}, {}
    for net, network in networks.items():
        volts[net], densities = network.solve("port")
        for layer, value in densities.items():
            worst[layer] = max(worst.get(layer, 0), value)
    # every mcon column carries one finger
    worst["mcon"] = finger * 1e3 / len(cut_positions("mcon", *CUT_SPANS["mcon"], PITCHES["mcon"]))

    def mean(net, k):
        return np.mean([volts[net][("met1", k, j)] for j in range(segments)])

    array = [gate for gate, role in enumerate(ROLES) if role == "array"]
    sense_gate = ROLES.index("sense")
    source_step = mean("PGND", sources[sense_gate]) - np.mean([mean("PGND", sources[g]) for g in array])
    drain_step = mean("MSNS", drains[sense_gate]) - np.mean([mean("VOUT", drains[g]) for g in array])
    return source_step, drain_step, worst


def slopes(current):
    """gm/ID and gds/ID of one finger at a shunt current (VDS 0.6 V), worst of the tabled corners."""
    id_w = current / sum(live(g) for g in range(len(ROLES))) / FINGER_W
    gm_id, gds_id = 0.0, 0.0
    for corner in ("tt", "ss_cold", "ff_hot"):
        curve = sorted(load("nfet_01v8", corner, FINGER_L)[0.6], key=lambda row: row[1])
        currents = [row[1] for row in curve]
        gm_id = max(gm_id, float(np.interp(id_w, currents, [row[2] for row in curve])))
        gds_id = max(gds_id, float(np.interp(id_w, currents, [row[3] for row in curve])))
    return gm_id, gds_id


def ratio_error(source_step, drain_step, current):
    """Sense finger's current error (%) against an array finger, for steps solved at CURRENT."""
    gm_id, gds_id = slopes(current)
    scale = current / CURRENT
    return 100 * scale * (gm_id * (1 + BODY) * abs(source_step) + gds_id * abs(drain_step - source_step))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=str(ROOT / "build/gds/tolmir_m4.gds"))
    args = parser.parse_args()

    nets = strip_nets()
    xs, live_span, ring = draw_row(nets)
    draw_ports(xs, nets, live_span, ring)

    (x0, y0), (x1, y1) = top.bounding_box()
    counts = {role: ROLES.count(role) for role in ("array", "sense", "dummy")}
    print(f"area {x1 - x0:.1f} x {y1 - y0:.1f} um = {(x1 - x0) * (y1 - y0):.0f} um2")
    print(f"devices: {counts['array']} shunt fingers, {counts['sense']} sense finger, {counts['dummy']} dummy fingers "
          f"of {FINGER_W}/{FINGER_L} in one row at {PITCH} um")

    source_step, drain_step, worst = straps(nets)
    errors = [(ratio_error(source_step, drain_step, current), current) for current in SWEEP]
    error, at = max(errors)
    print(f"sense source less the array's mean source at {CURRENT * 1e3:.0f} mA: {source_step * 1e3:+.3f} mV")
    print(f"sense drain less the array's mean drain at {CURRENT * 1e3:.0f} mA, MSNS held at VOUT: "
          f"{drain_step * 1e3:+.3f} mV")
    print(f"ratio error: worst {error:.3f} % at {at * 1e3:.0f} mA (gm/ID {slopes(at)[0]:.2f}, gmb/gm {BODY}, "
          f"gds/ID {slopes(at)[1]:.3f}/V), limit {RATIO_LIMIT} %")
    width = x1 - x0
    print(f"each half-plane is {width:.1f} um of met4 at its edge; {CURRENT * 1e3:.0f} mA needs "
          f"{CURRENT * 1e3 / (EM_LIMIT['met4'] * EM_DERATE):.1f} um at 105 C")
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
    if error > RATIO_LIMIT or over:
        print(f"tolmir_m4: the straps fail: ratio error {error:.3f} %, density over the limit in {over or 'none'}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
