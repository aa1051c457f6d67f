import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "tolmir_ovp_clamp.py"


def draw(tmp_path, *options):
    result = subprocess.run([sys.executable, str(SCRIPT), "--out", str(tmp_path / "clamp.gds"), *options],
                            capture_output=True, text=True, timeout=120)
    worst = {name: (float(value), float(limit) if limit else None)
             for name, value, limit in re.findall(r"worst (\w+): ([\d.]+) [^,]+, (?:limit ([\d.]+))?", result.stdout)}
    return result, worst


def test_straps_hold_at_the_design_current(tmp_path):
    result, worst = draw(tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    assert (tmp_path / "clamp.gds").stat().st_size > 0
    assert {"mcon", "via1", "met2", "via2", "met3", "via3", "met4", "via4", "met5"} <= set(worst)
    for value, limit in worst.values():
        if limit is not None:
            assert value <= limit


def test_densities_follow_the_current(tmp_path):
    full = draw(tmp_path, "--current", "120")[1]
    half = draw(tmp_path, "--current", "60")[1]
    for layer in ("met3", "via4", "mcon"):
        assert abs(half[layer][0] - full[layer][0] / 2) < 0.01 * full[layer][0]


def test_straps_fail_over_the_limit(tmp_path):
    result, worst = draw(tmp_path, "--current", "200")
    assert result.returncode == 1
    assert "the straps fail" in result.stdout
    assert worst["met3"][0] > worst["met3"][1]


def test_current_must_be_positive(tmp_path):
    result, _ = draw(tmp_path, "--current", "0")
    assert result.returncode == 2
    result, _ = draw(tmp_path, "--current", "lots")
    assert result.returncode == 2
