"""Phase margins for the loop benches, from the Tian runs and operating points that each deck writes."""

import os
import sys
from dataclasses import dataclass
from pathlib import Path

from model.measure import gain_margin, loop_gain_files, phase_margin, read_wrdata

# bench: (break, feed, figure); feed c is the chain, v is VIN held as by a parallel macro
FIGURES = {
    "loop": [("fb", "c", "pm_voltage_deg"), ("iref", "c", "pm_shunt_deg"),
             ("fb", "v", "pm_parallel_deg")],
    "eqloop": [("eq", "c", "pm_deg")],
    "fvfloop": [("fvf", "c", "pm_deg")],
    "monloop": [("mon", "c", "pm_deg")],
    "usploop": [("usp", "c", "pm_deg")],
    "ovploop": [("ovp", "c", "pm_deg")],
}
# benches whose points are in overload, with VOUT lowered by the under-shunt protection
LOWERED = {"usploop"}
COLUMNS = ("chain_ma", "load_ma", "vout_set", "held", "v(vin)", "v(vout)", "i(vsup)")


@dataclass
class Point:
    name: str
    feed: str
    chain_ma: float
    load_ma: float
    vout_set: float
    vin: float
    vout: float
    chain: float


def point_name(feed, chain_ma, load_ma, vout_set):
    """c80_60_1v0 for 80 mA from the chain, 60 mA load and the 1.0 V setting."""
    return f"{feed}{chain_ma:g}_{load_ma:g}_{vout_set:.1f}".replace(".", "v")


def read_point(folder, name):
    """A point's settings and operating point from its op file, which must agree with its name."""
    path = folder / f"op_{name}.txt"
    data = read_wrdata(path, COLUMNS)
    rows = len(data["chain_ma"])
    if rows != 1:
        raise ValueError(f"{path}: {rows} rows, where an operating point has one")
    values = {key: float(vector[0].real) for key, vector in data.items()}
    if values["held"] not in (0, 1):
        raise ValueError(f"{path}: held is {values['held']:g}, not 0 or 1")
    feed = "v" if values["held"] else "c"
    written = point_name(feed, values["chain_ma"], values["load_ma"], values["vout_set"])
    if written != name:
        raise ValueError(f"{path}: its columns describe point {written}")
    return Point(name, feed, values["chain_ma"], values["load_ma"], values["vout_set"],
                 values["v(vin)"], values["v(vout)"], -values["i(vsup)"])


def read_points(folder):
    """The points in the order the deck ran them, from the list it writes once every point is done."""
    path = folder / "points.txt"
    names = path.read_text(encoding="ascii").split()
    if not names:
        raise ValueError(f"{path}: no points")
    if len(set(names)) != len(names):
        raise ValueError(f"{path}: a point is listed twice")
    stray = sorted({file.name for file in folder.glob("op_*.txt")} - {f"op_{name}.txt" for name in names})
    if stray:
        raise ValueError(f"{path}: {', '.join(stray)} not listed")
    return [read_point(folder, name) for name in names]


def check_operating_point(point, lowered=False):
    """The trimmed operating point must regulate, or in overload sit under its setting, or its margins mean nothing."""
    if lowered:
        off = not 0.02 < point.vout_set - point.vout < 0.7
    else:
        off = abs(point.vout - point.vout_set) > 0.05
    if (off or not 1.3 < point.vin < 2.0
            or abs(point.chain - point.chain_ma / 1000) > 2e-4):
        raise ValueError(f"{point.name}: operating point off, VIN {point.vin:.3f} V, "
                         f"VOUT {point.vout:.3f} V, chain {1000 * point.chain:.2f} mA")


def margins(bench, folder):
    points = read_points(folder)
    feeds = {feed for _, feed, _ in FIGURES[bench]}
    for point in points:
        if point.feed not in feeds:
            raise ValueError(f"{point.name}: bench {bench} has no figure for this feed")
        check_operating_point(point, bench in LOWERED)

    lines = []
    for brk, feed, figure in FIGURES[bench]:
        chosen = [point for point in points if point.feed == feed]
        if not chosen:
            raise ValueError(f"no point for {figure}")
        for point in chosen:
            freq, gain = loop_gain_files(folder / f"{brk}_{point.name}_v.txt",
                                         folder / f"{brk}_{point.name}_i.txt")
            pm, fc = phase_margin(freq, gain)
            lines.append(f"{figure} = {pm:.2f}")
            lines.append(f"{figure.replace('pm_', 'fc_').replace('_deg', '')}_hz = {fc:.4g}")
            if bench in LOWERED:
                lines.append(f"{figure.replace('pm_', 'gm_').replace('_deg', '')}_db = "
                             f"{gain_margin(freq, gain):.2f}")
    return lines


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in FIGURES:
        print(f"usage: python3 -m model.loops {{{','.join(FIGURES)}}}", file=sys.stderr)
        return 2
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        lines = margins(argv[0], folder)
    except (OSError, ValueError, KeyError) as error:
        print(f"loops: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
