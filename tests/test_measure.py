import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import measure  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def run_cli(*args):
    return subprocess.run(
        [sys.executable, "-m", "model.measure", *map(str, args)],
        cwd=ROOT, capture_output=True, text=True, timeout=60)


def figures(stdout):
    result = {}
    for line in stdout.splitlines():
        name, value = line.split(" = ")
        result[name] = float(value)
    return result


# wrdata reader

def test_read_real_vectors():
    data = measure.read_wrdata(CASES / "measure_tran.txt", ["v(in)", "i(v1)"])
    assert list(data) == ["time", "v(in)", "v(out)", "i(v1)"]
    assert len(data["time"]) == 7
    assert not np.iscomplexobj(data["v(out)"])
    assert data["time"][1] == pytest.approx(3e-13)
    assert data["v(in)"][1] == pytest.approx(3e-4)
    assert data["i(v1)"][1] == pytest.approx(-2.99910027e-07)


def test_read_complex_pairs():
    data = measure.read_wrdata(CASES / "measure_ac.txt", ["v(out)", "i(v1)"])
    assert list(data) == ["frequency", "v(out)", "i(v1)"]
    assert not np.iscomplexobj(data["frequency"])
    assert data["frequency"][2] == pytest.approx(1e8)
    assert data["v(out)"][2] == pytest.approx(7.169568e-01 - 4.50477243e-01j)
    assert data["i(v1)"][3] == pytest.approx(-9.75295477e-04 - 1.55223096e-04j)


def test_read_missing_name():
    with pytest.raises(ValueError, match="v\\(nope\\)"):
        measure.read_wrdata(CASES / "measure_ac.txt", ["v(out)", "v(nope)"])


def test_read_missing_file():
    with pytest.raises(FileNotFoundError):
        measure.read_wrdata(CASES / "measure_absent.txt")


@pytest.mark.parametrize("name", [
    "measure_empty.txt",
    "measure_header_only.txt",
    "measure_truncated.txt",
    "measure_nan.txt",
    "measure_text.txt",
    "measure_no_header.txt",
    "measure_split_scale.txt",
])
def test_read_garbled(name):
    with pytest.raises(ValueError):
        measure.read_wrdata(CASES / name)


# Tian's method

def deck_loop_gain(freq):
    g1, r1, c1, g2, r2, c2, rf, ra = 0.1e-3, 100e3, 10e-12, 2e-3, 20e3, 0.5e-12, 30e3, 10e3
    s = 2j * np.pi * np.asarray(freq)
    first = g1 * r1 / (1 + s * r1 * c1)
    second = g2 / (1 / r2 + 1 / (rf + ra) + s * c2)
    return first * second * ra / (ra + rf)


@pytest.fixture(scope="module")
def deck_runs(tmp_path_factory):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice not found on PATH"
    folder = tmp_path_factory.mktemp("tian")
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")
    result = subprocess.run(
        [ngspice, "-b", str(CASES / "measure_tian_loop.sp")],
        cwd=folder, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    return folder


@pytest.mark.parametrize("site, node", [(1, "v(x)"), (2, "v(y)")])
def test_tian_on_deck(deck_runs, site, node):
    probe = f"i(vprobe{site})"
    vrun = measure.read_wrdata(deck_runs / f"site{site}_vrun.txt", [probe, node])
    irun = measure.read_wrdata(deck_runs / f"site{site}_irun.txt", [probe, node])
    freq = vrun["frequency"]
    assert len(freq) == 141

    gain = measure.tian_loop_gain(vrun[probe], vrun[node], irun[probe], irun[node])
    np.testing.assert_allclose(gain, deck_loop_gain(freq), rtol=1e-6)

    pm, fc = measure.phase_margin(freq, gain)
    dense = np.logspace(3, 10, 70001)
    pm_hand, fc_hand = measure.phase_margin(dense, deck_loop_gain(dense))
    assert pm == pytest.approx(pm_hand, abs=0.5)
    assert fc == pytest.approx(fc_hand, rel=0.01)
    assert 60 < pm_hand < 75
    assert 5e6 < fc_hand < 20e6

    swapped = measure.tian_loop_gain(irun[probe], irun[node], vrun[probe], vrun[node])
    assert not np.allclose(swapped, deck_loop_gain(freq), rtol=0.1)


def test_tian_ideal_voltage_loop():
    # zero source impedance on one side, infinite load on the other
    loop = np.array([3 - 4j, 100.0, 0.2j])
    gain = measure.tian_loop_gain(
        i_vrun=np.zeros(3), v_vrun=1 / (1 + loop), i_irun=np.ones(3), v_irun=np.zeros(3))
    np.testing.assert_allclose(gain, loop, rtol=1e-12)


def test_tian_ideal_current_loop():
    # infinite source impedance on one side, zero load on the other
    loop = np.array([3 - 4j, 100.0, 0.2j])
    gain = measure.tian_loop_gain(
        i_vrun=np.zeros(3), v_vrun=np.zeros(3), i_irun=loop / (1 + loop), v_irun=np.zeros(3))
    np.testing.assert_allclose(gain, loop, rtol=1e-12)


def test_tian_rejects_bad_input():
    with pytest.raises(ValueError):
        measure.tian_loop_gain([0, 0], [0.5, 0.5], [1, 1], [0])
    with pytest.raises(ValueError):
        measure.tian_loop_gain([0, 0], [0.5, np.nan], [1, 1], [0, 0])


# phase margin

def integrator_pole(freq, fc, fp):
    s = 2j * np.pi * freq
    wc = 2 * np.pi * fc
    gain = wc * math.sqrt(1 + (fc / fp) ** 2)
    return gain / (s * (1 + s / (2 * np.pi * fp)))


def test_phase_margin_integrator_pole():
    freq = np.logspace(0, 9, 91)
    pm, fc = measure.phase_margin(freq, integrator_pole(freq, 400e3, 1e6))
    assert pm == pytest.approx(90 - math.degrees(math.atan(0.4)), abs=0.5)
    assert fc == pytest.approx(400e3, rel=0.01)


def test_phase_margin_negative_unwrapped():
    freq = np.logspace(0, 9, 91)
    fp = 1e6
    fc = 2 * fp
    s = 2j * np.pi * freq
    gain = 2 * np.pi * fc * 5 / (s * (1 + s / (2 * np.pi * fp)) ** 2)
    pm, crossover = measure.phase_margin(freq, gain)
    assert pm == pytest.approx(90 - 2 * math.degrees(math.atan(2)), abs=0.5)
    assert crossover == pytest.approx(fc, rel=0.01)


def polar(magnitude, phase_deg):
    return np.asarray(magnitude) * np.exp(1j * np.radians(phase_deg))


def test_phase_margin_interpolates_in_log_f():
    freq = [1e2, 1e3, 1e4, 1e5]
    gain = polar([100, 10, 0.1, 0.01], [-90, -90, -150, -170])
    pm, fc = measure.phase_margin(freq, gain)
    assert fc == pytest.approx(10 ** 3.5, rel=1e-9)
    assert pm == pytest.approx(60, abs=1e-9)


# |T| falls through unity, rises back through it and falls again: three crossings
RECROSSING = [100, 10, 0.1, 5, 0.01]
RECROSSING_LOG_F = [
    3.5,
    4 + 1 / (1 + math.log10(5)),
    5 + math.log10(5) / (math.log10(5) + 2),
]


@pytest.mark.parametrize("phase, worst", [
    ([-90, -150, -150, -100, -100], (30, RECROSSING_LOG_F[0])),
    ([-90, -100, -170, -170, -100], (10, RECROSSING_LOG_F[1])),
    ([-90, -100, -100, -170, -170], (10, RECROSSING_LOG_F[2])),
])
def test_phase_margin_every_crossing(phase, worst):
    freq = [1e2, 1e3, 1e4, 1e5, 1e6]
    pm, fc = measure.phase_margin(freq, polar(RECROSSING, phase))
    assert pm == pytest.approx(worst[0], abs=1e-9)
    assert fc == pytest.approx(10 ** worst[1], rel=1e-9)


def test_phase_margin_crossing_from_below_counts():
    # starts under unity, rises through it, then falls: both crossings judged
    freq = [1e2, 1e3, 1e4, 1e5]
    gain = polar([0.5, 10, 0.1, 0.01], [-170, -120, -120, -120])
    pm, fc = measure.phase_margin(freq, gain)
    fraction = math.log10(0.5) / (math.log10(0.5) - 1)
    assert pm == pytest.approx(10 + 50 * fraction, abs=1e-9)
    assert fc == pytest.approx(10 ** (2 + fraction), rel=1e-9)


@pytest.mark.parametrize("freq, magnitude", [
    ([1e2, 1e3, 1e4], [100, 10, 2]),
    ([1e2, 1e3, 1e4], [0.5, 0.2, 0.1]),
    ([1e2, 1e3, 1e4], [0.5, 2, 10]),
    ([1e2, 1e4, 1e3], [100, 10, 0.1]),
    ([1e2, 1e3, 1e3], [100, 10, 0.1]),
    ([0, 1e3, 1e4], [100, 10, 0.1]),
    ([1e2], [100]),
    ([1e2, 1e3], [100, 10, 0.1]),
    ([1e2, 1e3, 1e4], [100, np.nan, 0.1]),
])
def test_phase_margin_rejects(freq, magnitude):
    with pytest.raises(ValueError):
        measure.phase_margin(freq, polar(magnitude, -90))


# worst, share and slope

@pytest.mark.parametrize("values, kind, expected", [
    ([3.0, 1.0, 2.0], "min", 1.0),
    ([2.0, 1.0, 3.0], "min", 1.0),
    ([1.0, 3.0], "max", 3.0),
    ([3.0, 1.0], "max", 3.0),
    ([-0.5, -2.0], "min", -2.0),
    ([-2.0, -0.5], "max", -0.5),
])
def test_worst(values, kind, expected):
    assert measure.worst(values, kind) == expected


@pytest.mark.parametrize("values, kind", [
    ([], "min"),
    ([1.0, math.nan, 2.0], "max"),
    ([1.0, 2.0], "mean"),
])
def test_worst_rejects(values, kind):
    with pytest.raises(ValueError):
        measure.worst(values, kind)


def test_share_both_orders():
    assert measure.share_dev_pct(0.052, 0.048) == pytest.approx(4.0)
    assert measure.share_dev_pct(0.048, 0.052) == pytest.approx(-4.0)
    assert measure.share_dev_pct(0.05, 0.05) == pytest.approx(0.0)


@pytest.mark.parametrize("first, second", [(0, 0), (0.01, -0.02), (math.nan, 0.05)])
def test_share_rejects(first, second):
    with pytest.raises(ValueError):
        measure.share_dev_pct(first, second)


def test_slope_with_offset():
    data = measure.read_wrdata(CASES / "measure_vin_sweep.txt", ["i-sweep", "v(vin)"])
    assert measure.slope_ohm(data["i-sweep"], data["v(vin)"]) == pytest.approx(4.0, rel=1e-9)
    assert measure.slope_ohm(data["i-sweep"][::-1], data["v(vin)"][::-1]) == pytest.approx(4.0, rel=1e-9)


def test_slope_least_squares():
    assert measure.slope_ohm([0, 1, 2], [0, 1, 3]) == pytest.approx(1.5)
    assert measure.slope_ohm([0, 1, 2], [3, 1, 0]) == pytest.approx(-1.5)


@pytest.mark.parametrize("current, voltage", [
    ([0.08, 0.12], [1.57, 1.73]),
    ([0.08, 0.08, 0.12], [1.57, 1.57, 1.73]),
    ([0.08, 0.1, 0.12], [1.57, 1.65]),
    ([0.08, 0.1, 0.12], [1.57, math.nan, 1.73]),
])
def test_slope_rejects(current, voltage):
    with pytest.raises(ValueError):
        measure.slope_ohm(current, voltage)


# transient windows

def test_peak_sign_follows_larger_excursion():
    data = measure.read_wrdata(CASES / "measure_step.txt", ["v(vout)"])
    time, vout = data["time"], data["v(vout)"]
    assert measure.peak_deviation(time, vout, 0, 6e-6, 1.2) == pytest.approx((0.05, -0.05), abs=1e-6)
    assert measure.peak_deviation(time, vout, 0, 3e-6, 1.2) == pytest.approx((0.03, 0.03), abs=1e-6)


@pytest.mark.parametrize("start, stop, expected", [
    (2, 4, (3, 3)),
    (1, 3, (9, 9)),
    (3, 5, (9, -9)),
])
def test_peak_window_edges(start, stop, expected):
    time = [0, 1, 2, 3, 4, 5]
    values = [0, 9, 1, -2, 3, -9]
    assert measure.peak_deviation(time, values, start, stop, 0) == expected


@pytest.mark.parametrize("time, start, stop", [
    ([0, 1, 2, 3], 1.2, 1.8),
    ([0, 1, 2, 3], 2, 1),
    ([0, 2, 1, 3], 0, 3),
])
def test_peak_rejects(time, start, stop):
    with pytest.raises(ValueError):
        measure.peak_deviation(time, [0, 1, 2, 3], start, stop, 0)


def test_settled_value_is_time_weighted():
    assert measure.settled_value([0, 1, 4], [0, 0, 3], 0, 4) == pytest.approx(1.125)
    assert measure.settled_value([0, 1, 2, 4], [0, 2, 2, 2], 1, 4) == pytest.approx(2.0)


def test_settled_value_on_step():
    data = measure.read_wrdata(CASES / "measure_step.txt", ["v(vout)"])
    value = measure.settled_value(data["time"], data["v(vout)"], 5e-6, 6e-6)
    assert value == pytest.approx(1.2, abs=1e-6)


def test_settled_value_rejects_single_sample():
    with pytest.raises(ValueError):
        measure.settled_value([0, 1, 2, 3], [1, 1, 1, 1], 0.5, 1.5)


# share imbalance along a ramp

def test_imbalance_is_share_deviation():
    imbalance = measure.share_imbalance_pct([0.052, 0.048, 0.03], [0.048, 0.052, 0.01])
    np.testing.assert_allclose(imbalance, [4.0, -4.0, 50.0], rtol=1e-12)


def test_imbalance_peak_on_ramp():
    data = measure.read_wrdata(CASES / "measure_ramp.txt", ["i(va)", "i(vb)"])
    time, first, second = data["time"], data["i(va)"], data["i(vb)"]
    peak = measure.imbalance_peak(time, first, second, 10e-3)
    assert peak == pytest.approx((8.0, 8.0, 0.05, 50e-6), rel=1e-9)
    window = measure.imbalance_peak(time, first, second, 0.16, 0.2)
    assert window == pytest.approx((3.0, -3.0, 0.18, 180e-6), rel=1e-9)
    swapped = measure.imbalance_peak(time, second, first, 0.16, 0.2)
    assert swapped == pytest.approx((3.0, 3.0, 0.18, 180e-6), rel=1e-9)
    # the 5 mA sample at 60 % counts only below the floor
    assert measure.imbalance_peak(time, first, second, 4e-3)[:2] == pytest.approx((60.0, 60.0))


@pytest.mark.parametrize("first, second, expected", [
    ([0.053, 0.0465], [0.047, 0.0535], -7.0),
    ([0.0465, 0.053], [0.0535, 0.047], -7.0),
    ([0.0535, 0.047], [0.0465, 0.053], 7.0),
    ([0.047, 0.0535], [0.053, 0.0465], 7.0),
])
def test_imbalance_peak_picks_worst(first, second, expected):
    magnitude, signed, total, _ = measure.imbalance_peak([0, 1e-6], first, second, 10e-3)
    assert magnitude == pytest.approx(7.0)
    assert signed == pytest.approx(expected)
    assert total == pytest.approx(0.1)


@pytest.mark.parametrize("time, first, second, low, high", [
    ([0, 1], [0.05, 0.05], [0.05, 0.05], 0.16, 0.2),
    ([0, 1], [0.05, 0.05], [0.05], 10e-3, math.inf),
    ([0, 1], [0.05, math.nan], [0.05, 0.05], 10e-3, math.inf),
    ([0, 1], [0.05, 0.05], [0.05, 0.05], 0, math.inf),
    ([0, 1], [0.05, 0.05], [0.05, 0.05], 0.2, 0.16),
])
def test_imbalance_peak_rejects(time, first, second, low, high):
    with pytest.raises(ValueError):
        measure.imbalance_peak(time, first, second, low, high)


# command line

def test_cli_loop(deck_runs):
    result = run_cli("loop", "--vprobe", deck_runs / "site1_vrun.txt",
                     "--iprobe", deck_runs / "site1_irun.txt", "--prefix", "hold")
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    dense = np.logspace(3, 10, 70001)
    pm_hand, fc_hand = measure.phase_margin(dense, deck_loop_gain(dense))
    assert list(values) == ["hold_pm", "hold_fc"]
    assert values["hold_pm"] == pytest.approx(pm_hand, abs=0.5)
    assert values["hold_fc"] == pytest.approx(fc_hand, rel=0.01)


@pytest.mark.parametrize("args, expected", [
    (["slope", CASES / "measure_vin_sweep.txt", "--current", "i-sweep", "--voltage", "v(vin)"],
     {"rin": 4.0}),
    (["share", CASES / "measure_share_op.txt", "--first", "i(vsense1)", "--second", "i(vsense2)"],
     {"share": 4.0}),
    (["share", CASES / "measure_share_op.txt", "--first", "i(vsense2)", "--second", "i(vsense1)"],
     {"share": -4.0}),
    (["peak", CASES / "measure_step.txt", "--vector", "v(vout)", "--start", "0", "--stop", "6e-6",
      "--ref", "1.2", "--name", "vout_dip"],
     {"vout_dip": 0.05, "vout_dip_signed": -0.05}),
    (["settle", CASES / "measure_step.txt", "--vector", "v(vout)", "--start", "5e-6", "--stop", "6e-6"],
     {"settle": 1.2}),
    (["ramp", CASES / "measure_ramp.txt", "--first", "i(va)", "--second", "i(vb)"],
     {"imbalance_peak_pct": 8.0, "imbalance_peak_signed_pct": 8.0, "imbalance_peak_chain_ma": 50.0,
      "imbalance_peak_time_us": 50.0, "imbalance_window_peak_pct": 3.0,
      "imbalance_window_signed_pct": -3.0, "imbalance_window_chain_ma": 180.0,
      "imbalance_window_from_ma": 165.0, "imbalance_window_to_ma": 195.0}),
    (["ramp", CASES / "measure_ramp.txt", "--first", "i(vb)", "--second", "i(va)", "--floor", "4e-3",
      "--window", "0.1", "0.16", "--name", "swap"],
     {"swap_peak_pct": 60.0, "swap_peak_signed_pct": -60.0, "swap_peak_chain_ma": 5.0,
      "swap_peak_time_us": 1.0, "swap_window_peak_pct": 5.0, "swap_window_signed_pct": 5.0,
      "swap_window_chain_ma": 150.0, "swap_window_from_ma": 100.0, "swap_window_to_ma": 150.0}),
    (["worst", "max", CASES / "measure_step.txt", "--vector", "v(vout)", "--name", "vout_max"],
     {"vout_max": 1.23}),
    (["worst", "min", CASES / "measure_step.txt", CASES / "measure_step.txt", "--vector", "v(vout)"],
     {"worst": 1.15}),
])
def test_cli_figures(args, expected):
    result = run_cli(*args)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert list(values) == list(expected)
    for name, value in expected.items():
        assert values[name] == pytest.approx(value, rel=1e-4, abs=1e-6)


@pytest.mark.parametrize("args", [
    ["loop", "--vprobe", CASES / "measure_absent.txt", "--iprobe", CASES / "measure_ac.txt"],
    ["loop", "--vprobe", CASES / "measure_tran.txt", "--iprobe", CASES / "measure_tran.txt"],
    ["slope", CASES / "measure_truncated.txt", "--current", "frequency", "--voltage", "v(out)"],
    ["share", CASES / "measure_vin_sweep.txt", "--first", "i-sweep", "--second", "v(vin)"],
    ["settle", CASES / "measure_step.txt", "--vector", "v(vnone)", "--start", "0", "--stop", "1"],
    ["ramp", CASES / "measure_absent.txt", "--first", "i(va)", "--second", "i(vb)"],
    ["ramp", CASES / "measure_ramp.txt", "--first", "i(va)", "--second", "i(vnone)"],
    ["ramp", CASES / "measure_ramp_garbled.txt", "--first", "i(va)", "--second", "i(vb)"],
    ["ramp", CASES / "measure_ramp_short.txt", "--first", "i(va)", "--second", "i(vb)"],
    ["ramp", CASES / "measure_truncated.txt", "--first", "v(out)", "--second", "i(v1)"],
])
def test_cli_fails_without_figures(args):
    result = run_cli(*args)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "measure:" in result.stderr


def test_phase_margin_modulo_one_turn():
    # phase rising from +170 deg: the unwrapped crossover phase is a turn above the loop's own
    freq = [1e2, 1e3, 1e4, 1e5]
    gain = polar([100, 10, 0.1, 0.01], [170, 190, 250, 260])
    pm, fc = measure.phase_margin(freq, gain)
    assert fc == pytest.approx(10 ** 3.5, rel=1e-9)
    assert pm == pytest.approx(180 + 220 - 360, abs=1e-9)


def test_read_figures_in_order_and_skips_other_lines():
    text = ("k_core = 999.5\nfb_target           =  6.01e-01\nnote: k_core = 1\n"
            "  k_core = 1000.25  \nvin_v = -1.5e-3\n")
    figures = measure.read_figures(text)
    assert figures == {"k_core": [999.5, 1000.25], "vin_v": [-1.5e-3]}


def test_read_figures_garbled_value_fails():
    with pytest.raises(ValueError, match="unparsed figure line 'vin_v = 1.6x'"):
        measure.read_figures("k_core = 1000\nvin_v = 1.6x\n")
