import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import loops  # noqa: E402

FREQ = np.logspace(2, 8, 121)
CASES = Path(__file__).resolve().parent / "cases"
# the points of an eqloop run: chain mA, load mA, output setting
POINTS = [(chain, load, vset) for chain in (80, 120) for load in (0, 60) for vset in (1.2, 1.0)]


def write_complex(path, names, columns):
    header = ["frequency"] + [name for name in names for _ in (0, 1)]
    rows = [" ".join(header)]
    for k, f in enumerate(FREQ):
        fields = [f"{f:.15e}"]
        for column in columns:
            fields += [f"{column[k].real:.15e}", f"{column[k].imag:.15e}"]
        rows.append(" ".join(fields))
    path.write_text("\n".join(rows) + "\n")


def integrator_pole(fc, fp):
    s = 2j * np.pi * FREQ
    gain = 2 * np.pi * fc * math.sqrt(1 + (fc / fp) ** 2)
    return gain / (s * (1 + s / (2 * np.pi * fp)))


def write_point(folder, brk, name, loop, node):
    """Tian runs of an ideal voltage loop: the probe current is zero, the voltage is 1/(1+T)."""
    probe = f"i(vp{brk})"
    write_complex(folder / f"{brk}_{name}_v.txt", [probe, node],
                  [np.zeros(len(FREQ), complex), 1 / (1 + loop)])
    write_complex(folder / f"{brk}_{name}_i.txt", [probe, node],
                  [np.ones(len(FREQ), complex), np.zeros(len(FREQ), complex)])


def write_op(folder, name, chain_ma, load_ma, vset, vin, vout, chain, held=0):
    folder.joinpath(f"op_{name}.txt").write_text(
        "ref chain_ma load_ma vout_set held v(vin) v(vout) v(xdut.g) v(xdut.h) i(vsup)\n"
        f"0.6 {chain_ma} {load_ma} {vset} {held} {vin} {vout} 0.35 0.7 {-chain}\n")


@pytest.fixture
def eqloop_folder(tmp_path):
    """An eqloop run whose margins differ point by point, crossover at 1 MHz."""
    margins = {}
    for k, (chain_ma, load_ma, vset) in enumerate(POINTS):
        name = loops.point_name("c", chain_ma, load_ma, vset)
        fp = 1e6 * (0.5 + k)
        margins[name] = 90 - math.degrees(math.atan(1e6 / fp))
        write_point(tmp_path, "eq", name, integrator_pole(1e6, fp), "v(EQG)")
        write_op(tmp_path, name, chain_ma, load_ma, vset, 1.25 + 0.004 * chain_ma, vset,
                 chain_ma / 1000)
    tmp_path.joinpath("points.txt").write_text(" ".join(margins) + "\n")
    return tmp_path, margins


def figures(lines):
    return [(name, float(value)) for name, value in (line.split(" = ") for line in lines)]


def test_margins_known_loops(eqloop_folder):
    folder, margins = eqloop_folder
    result = figures(loops.margins("eqloop", folder))
    pm = [value for name, value in result if name == "pm_deg"]
    fc = [value for name, value in result if name == "fc_hz"]
    assert pm == pytest.approx(list(margins.values()), abs=0.5)
    assert fc == pytest.approx([1e6] * len(margins), rel=0.01)
    # unequal margins in order: the worst is not always the first
    assert min(pm) == pytest.approx(min(margins.values()), abs=0.5)
    assert pm[0] < pm[-1]


def test_margins_missing_run_fails(eqloop_folder):
    folder, _ = eqloop_folder
    next(folder.glob("eq_*_i.txt")).unlink()
    with pytest.raises(OSError):
        loops.margins("eqloop", folder)


@pytest.mark.parametrize("missing", ["op_c80_60_1v0.txt", "points.txt"])
def test_margins_missing_point_file_fails(eqloop_folder, missing):
    folder, _ = eqloop_folder
    folder.joinpath(missing).unlink()
    with pytest.raises(OSError):
        loops.margins("eqloop", folder)


@pytest.mark.parametrize("case", ["loops_op_mislabelled.txt", "loops_op_no_settings.txt",
                                  "loops_op_truncated.txt"])
def test_margins_garbled_point_file_fails(eqloop_folder, case):
    folder, _ = eqloop_folder
    shutil.copy(CASES / case, folder / "op_c80_0_1v2.txt")
    with pytest.raises(ValueError):
        loops.margins("eqloop", folder)


def test_margins_point_list_must_match(eqloop_folder):
    folder, _ = eqloop_folder
    points = folder / "points.txt"
    names = points.read_text().split()

    points.write_text("\n")
    with pytest.raises(ValueError, match="no points"):
        loops.margins("eqloop", folder)

    # an op file that the list leaves out
    points.write_text(" ".join(names[1:]) + "\n")
    with pytest.raises(ValueError, match="not listed"):
        loops.margins("eqloop", folder)

    # eqloop has no figure for a point with VIN held
    write_op(folder, "v80_0_1v2", 80, 0, 1.2, 1.57, 1.2, 0.080, held=1)
    points.write_text(" ".join(names + ["v80_0_1v2"]) + "\n")
    with pytest.raises(ValueError, match="no figure"):
        loops.margins("eqloop", folder)


@pytest.mark.parametrize("vin, vout, chain", [
    (1.57, 0.65, 0.080),   # wrong state: output far from its setting
    (1.25, 1.2, 0.080),    # VIN below the window
    (1.57, 1.2, 0.0812),   # chain trim missed
])
def test_margins_off_operating_point_fails(eqloop_folder, vin, vout, chain):
    folder, _ = eqloop_folder
    write_op(folder, "c80_0_1v2", 80, 0, 1.2, vin, vout, chain)
    with pytest.raises(ValueError):
        loops.margins("eqloop", folder)


def test_command_line_exit_codes(eqloop_folder):
    folder, _ = eqloop_folder
    env = {"SIGNOFF_DIR": str(folder), "PATH": "/usr/bin:/bin"}
    good = subprocess.run([sys.executable, "-m", "model.loops", "eqloop"], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=60)
    assert good.returncode == 0
    assert good.stdout.count("pm_deg = ") == 8
    folder.joinpath("op_c80_0_1v2.txt").write_text("ref v(vin)\n0.6 garbled\n")
    bad = subprocess.run([sys.executable, "-m", "model.loops", "eqloop"], cwd=ROOT, env=env,
                         capture_output=True, text=True, timeout=60)
    assert bad.returncode == 1
    assert bad.stdout == ""
    assert "op_c80_0_1v2.txt" in bad.stderr
    unknown = subprocess.run([sys.executable, "-m", "model.loops", "nokind"], cwd=ROOT, env=env,
                             capture_output=True, text=True, timeout=60)
    assert unknown.returncode == 2
