#!/usr/bin/env python3
"""Runs each block's shortest bench at the crossing corners and writes runs/crossings.md."""

import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from datetime import date
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "crossings"
RECORD = ROOT / "runs" / "crossings.md"

CORNERS = ["ss_hot", "ff_cold", "tt_cold", "tt_hot", "ss_cold_rc_high", "ff_hot_rc_low",
           "nslow_pfast_cold_rc_low", "nslow_pfast_hot_rc_high", "nfast_pslow_cold_rc_low", "nfast_pslow_hot_rc_low"]
# bench: its configuration and the blocks it is the shortest bench of
BENCHES = {
    "startup": ("signoff/crossings/macro.toml", "tolmir_bias"),
    "static": ("signoff/crossings/macro.toml", "tolmir_ea, tolmir_div"),
    "loop": ("signoff/crossings/macro.toml", "tolmir_shunt, tolmir_m4, tolmir_ea"),
    "eqloop": ("signoff/crossings/macro.toml", "tolmir_core"),
    "core": ("signoff/crossings/core.toml", "tolmir_core"),
    "fvfloop": ("signoff/crossings/macro.toml", "tolmir_r3, tolmir_r3_array"),
    "powerup": ("signoff/crossings/macro.toml", "tolmir_clamp, tolmir_bias"),
    "chain": ("signoff/crossings/macro.toml", "whole macro"),
    "ovp": ("signoff/crossings/macro.toml", "tolmir_ovp, tolmir_ovp_clamp"),
    "ovpstep": ("signoff/crossings/macro.toml", "tolmir_ovp, tolmir_ovp_clamp, tolmir_clamp"),
    "ovppar": ("signoff/crossings/macro.toml", "tolmir_ovp, tolmir_ovp_clamp, tolmir_clamp"),
    "mon": ("signoff/crossings/macro.toml", "tolmir_mon, tolmir_m4"),
    "usploop": ("signoff/crossings/macro.toml", "tolmir_usp"),
}
WORKERS = 4


def run(bench, corner):
    folder = OUT / f"{bench}_{corner}"
    command = ["signoff", "sim", BENCHES[bench][0], bench, "--corner", corner, "--samples", "0", "--out", str(folder)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (OUT / f"{bench}_{corner}.log").write_text(result.stdout + result.stderr)
    table = folder / "spec" / "table.md"
    rows = []
    if table.exists():
        for line in table.read_text().splitlines()[2:]:
            cells = [cell.strip() for cell in line.strip("|").split("|")]
            if len(cells) == 8:
                rows.append(cells)
    return bench, corner, result.returncode, rows


def main():
    corners = sys.argv[1:] or CORNERS
    unknown = sorted(set(corners) - set(CORNERS))
    if unknown:
        print(f"crossings: no crossing corner {', '.join(unknown)}", file=sys.stderr)
        return 2
    OUT.mkdir(parents=True, exist_ok=True)
    jobs = [(bench, corner) for corner in corners for bench in BENCHES]
    with ThreadPoolExecutor(WORKERS) as pool:
        results = list(pool.map(lambda job: run(*job), jobs))

    lines = [
        "# Crossings",
        "",
        f"Made by `make crossings` (benches/crossings.py) on {date.today().isoformat()}; this file is generated.",
        f"Corners run: {', '.join(corners)}" + ("." if corners == CORNERS else
                                                 ", a subset named on the command line."),
        "Each bench ran once at each of those crossing corners of signoff/crossings/corners.toml, with",
        "`signoff sim ... --samples 0`, on the netlists that signoff/tolmir.toml and signoff/core.toml name",
        "(the core's merged extraction where it has its layout key). Fast and hot at the lowest chain",
        "current (ff_hot at 80 mA) is a point of every one of these benches at ff_hot, so CI runs it.",
        "",
        "| Corner | Bench | Blocks | Row | Limit | Worst | Unit | Status |",
        "|---|---|---|---|---|---|---|---|",
    ]
    missed = 0
    for bench, corner, code, rows in results:
        if not rows:
            lines.append(f"| {corner} | {bench} | {BENCHES[bench][1]} | (no table) | | | | run failed, exit {code} |")
            missed += 1
            continue
        for row, limit, worst, unit, _, _, _, status in rows:
            lines.append(f"| {corner} | {bench} | {BENCHES[bench][1]} | {row} | {limit} | {worst} | {unit} | {status} |")
            if "missed" in status or "not measured" in status:
                missed += 1
    lines += ["", f"Rows missed or not measured: {missed}.", ""]
    RECORD.write_text("\n".join(lines))
    print(f"crossings: {len(results)} runs, {missed} rows missed or not measured, see {RECORD.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
