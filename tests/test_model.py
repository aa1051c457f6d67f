import importlib.util
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import tolmir  # noqa: E402

BENCH = ROOT / "benches" / "model.py"
CASES = ROOT / "tests" / "cases"


def ideal(**changes):
    """Parameters of a macro with k = 1000, m = 1, R3 = 4 kohm and no offsets."""
    gate = list(np.linspace(0.0, 1.0, 11))
    values = dict(
        corner="tt", temp_c=25.0, vofs=1.25, vref=0.6, iq=0.0,
        core_current=[0.08, 0.1, 0.12],
        k_core={"1.2": [1000.0] * 3, "1.0": [1000.0] * 3},
        g_core={"1.2": [0.3, 0.35, 0.4], "1.0": [0.3, 0.35, 0.4]},
        r3_vin=[1.5, 1.7], r3_ohm=[4000.0, 4000.0], vos_fvf=[0.0, 0.0], copy_gain=[1.0, 1.0],
        cmp_shunt={"1.2": [0.0, 0.2], "1.0": [0.0, 0.2]},
        cmp_error={"1.2": [0.0, 0.0], "1.0": [0.0, 0.0]},
        a1_vin=[1.5, 1.7], a1_g=[gate, gate], a1_fb=[[0.6] * 11, [0.6] * 11], vn_a1=0.0,
        r_upper={"1.2": 30e3, "1.0": 20e3}, r_lower={"1.2": 30e3, "1.0": 30e3},
        pass_fit=tolmir.PassFit(specific=7e-3, vt=1.0, slope=1.6, lam=0.2, temp_c=25.0),
        a1_delay=1e-6, clamp_onset=0.02, shunt_levels=[0.01, 0.03, 0.06, 0.09, 0.12],
        shunt_times={"1.2": [0.3e-6, 0.5e-6, 0.6e-6, 0.7e-6, 0.8e-6],
                     "1.0": [0.3e-6, 0.5e-6, 0.6e-6, 0.7e-6, 0.8e-6]},
        clamp_times=[0.05e-6, 0.06e-6, 0.07e-6, 0.08e-6, 0.09e-6],
        sense_ratio=1e12, usp_knee=0.006, ovp_vin=[1.92, 2.02], ovp_current=[0.0, 1.0],
    )
    values.update(changes)
    return tolmir.Parameters(**values)


# input law

def test_law_without_offsets():
    # IR3 = I / (k + 2): the pass array's k IR3, the sense unit's IR3 and R3's own
    vin = tolmir.input_voltage(ideal(), 0.1)
    assert vin == pytest.approx(1.25 + 4000 * 0.1 / 1002, abs=1e-7)


def test_law_offsets_move_vin_by_their_sign():
    base = tolmir.input_voltage(ideal(), 0.1)
    assert tolmir.input_voltage(ideal(vos_fvf=[5e-3, 5e-3]), 0.1) - base == pytest.approx(5e-3, abs=1e-7)
    # overhead takes current from the law: 0.5 mA lowers VIN by 4 kohm x 0.5 mA / 1002
    assert tolmir.input_voltage(ideal(iq=0.5e-3), 0.1) - base == pytest.approx(-4000 * 0.5e-3 / 1002, abs=1e-7)
    # a sense current 1 uA over Iref lets the pass array run 1 mA more at the same VIN
    shifted = ideal(cmp_error={"1.2": [1e-6, 1e-6], "1.0": [1e-6, 1e-6]})
    assert tolmir.input_voltage(shifted, 0.1) - base == pytest.approx(-4000 * 1001e-6 / 1002, abs=1e-7)


def test_law_scales_with_k_and_r3():
    low_k = ideal(k_core={"1.2": [900.0] * 3, "1.0": [900.0] * 3})
    assert tolmir.input_voltage(low_k, 0.1) == pytest.approx(1.25 + 400 / 902, abs=1e-7)
    high_r3 = ideal(r3_ohm=[4400.0, 4400.0])
    assert tolmir.input_voltage(high_r3, 0.1) == pytest.approx(1.25 + 440 / 1002, abs=1e-7)
    assert tolmir.input_resistance(ideal(), 0.1) == pytest.approx(4000 / 1002, rel=1e-6)


def test_monitor_sense_current_comes_off_the_law():
    # 100 mA, no load, N = 100: shunt = 1000 (0.1 - shunt/100) / 1002 - 20 uA of divider
    base = tolmir.regulator_point(ideal(), 0.1, load=0.0)
    sensed = tolmir.regulator_point(ideal(sense_ratio=100.0), 0.1, load=0.0)
    shunt = (100 / 1.002 - 2e-2) / (1 + 10 / 1002) / 1000
    assert sensed.shunt == pytest.approx(shunt, rel=1e-6)
    assert sensed.vin - base.vin == pytest.approx(-4000 * shunt / 100 / 1002, rel=1e-4)


# overvoltage clamp

def clamped_vin(current):
    """Law 0.2505 S over VOFS beside a clamp of 10 S over 1.92 V, solved by hand."""
    law = 1002 / 4000
    return (current + law * 1.25 + 10 * 1.92) / (law + 10)


def test_clamp_leaves_the_law_in_range():
    p = ideal()
    assert tolmir.clamp_current(p, 1.90) == 0.0
    assert tolmir.input_voltage(p, 0.1) == pytest.approx(1.25 + 400 / 1002, abs=1e-7)
    # 0.65 A would put the law at 1.27 V over VOFS; 240 mA puts it at 2.21 V
    assert tolmir.regulator_point(p, 0.24).vin == pytest.approx(1.25 + 960 / 1002, abs=1e-7)


@pytest.mark.parametrize("current", [0.2, 0.24])
def test_clamp_takes_the_excess(current):
    vin = tolmir.input_voltage(ideal(), current)
    assert vin == pytest.approx(clamped_vin(current), abs=1e-6)
    assert 1.92 < vin < 1.93
    law = (vin - 1.25) * 1002 / 4000
    assert law + tolmir.clamp_current(ideal(), vin) == pytest.approx(current, abs=1e-6)


def test_clamp_steeper_holds_lower():
    soft = tolmir.input_voltage(ideal(ovp_current=[0.0, 0.5]), 0.24)
    hard = tolmir.input_voltage(ideal(ovp_current=[0.0, 2.0]), 0.24)
    assert 1.92 < hard < soft


# under-shunt region

def test_overload_in_range_keeps_the_setting():
    case = tolmir.overload(ideal(), 0.08, 1.2 / 0.05)
    assert case["protected"] is False
    assert case["vout"] == pytest.approx(1.2, abs=1e-9)
    assert case["shunt"] == pytest.approx(0.08 * 1000 / 1002 - 0.05 - 1.2 / 60e3, abs=1e-7)


@pytest.mark.parametrize("load_ohm", [12.0, 9.23])
def test_overload_holds_the_knee(load_ohm):
    # 80 mA: the pass array runs 80 x 1000/1002 mA, and the load and divider take it less 6 mA
    case = tolmir.overload(ideal(), 0.08, load_ohm)
    i_pass = 0.08 * 1000 / 1002
    assert case["protected"] is True
    assert case["shunt"] == pytest.approx(0.006, abs=1e-8)
    assert case["vout"] == pytest.approx((i_pass - 0.006) / (1 / load_ohm + 1 / 60e3), abs=1e-7)
    assert case["vin"] == pytest.approx(1.25 + 320 / 1002, abs=1e-7)


def test_overload_knee_orders_vout():
    low = tolmir.overload(ideal(usp_knee=0.004), 0.08, 12.0)["vout"]
    high = tolmir.overload(ideal(usp_knee=0.008), 0.08, 12.0)["vout"]
    assert high < low
    assert low - high == pytest.approx(0.004 / (1 / 12 + 1 / 60e3), abs=1e-7)


# parallel macros

def test_share_of_equal_macros_is_half():
    first, second = tolmir.share(ideal(), ideal(), 0.2)
    assert first == pytest.approx(0.1, abs=1e-9)
    assert second == pytest.approx(0.1, abs=1e-9)


@pytest.mark.parametrize("order", ["offset_first", "offset_second"])
def test_share_moves_current_away_from_the_higher_offset(order):
    # 4 mV across two 3.992 ohm inputs in series moves 0.501 mA
    high = ideal(vos_fvf=[4e-3, 4e-3])
    macros = (high, ideal()) if order == "offset_first" else (ideal(), high)
    first, second = tolmir.share(*macros, 0.2)
    shift = 4e-3 / (2 * 4000 / 1002)
    expected = (0.1 - shift, 0.1 + shift) if order == "offset_first" else (0.1 + shift, 0.1 - shift)
    assert (first, second) == pytest.approx(expected, abs=1e-8)


def test_share_statistics_scale_with_sigma():
    narrow = tolmir.share_statistics(ideal(), {"vos": 1e-3}, samples=200, seed=3)
    wide = tolmir.share_statistics(ideal(), {"vos": 2e-3}, samples=200, seed=3)
    # two independent draws: sigma of the share is sigma(Vos) sqrt(2) / (2 Rin) / 100 mA
    expected = 100 * 1e-3 * math.sqrt(2) / (2 * 4000 / 1002) / 0.1
    assert np.std(narrow) == pytest.approx(expected, rel=0.15)
    assert np.std(wide) == pytest.approx(2 * np.std(narrow), rel=1e-6)


# output error and noise

def test_output_voltage_from_a1_error_and_divider():
    gate = list(np.linspace(0.0, 1.0, 11))
    offset = ideal(a1_fb=[[0.602] * 11, [0.602] * 11], a1_g=[gate, gate])
    assert tolmir.output_voltage(offset, 0.1, setting="1.2") == pytest.approx(1.204, abs=1e-9)
    assert tolmir.output_voltage(offset, 0.1, setting="1.0") == pytest.approx(0.602 / 0.6, abs=1e-9)
    # finite gain: FB must rise 1 mV for each 0.1 V of G, G is 0.35 V at 100 mA
    sloped = ideal(a1_fb=[[0.6 + 0.01 * g for g in gate]] * 2)
    assert tolmir.output_voltage(sloped, 0.1) == pytest.approx((0.6 + 0.0035) / 0.5, abs=1e-9)


def test_output_noise_of_resistors_alone():
    kt4 = 4 * 1.380649e-23 * 298.15
    expected = math.sqrt(kt4 * (10e3 + 15e3)) / 0.5
    assert tolmir.output_noise(ideal()) == pytest.approx(expected, rel=1e-9)
    loud = ideal(vn_a1=30e-9)
    assert tolmir.output_noise(loud) == pytest.approx(math.sqrt(expected ** 2 + (60e-9) ** 2), rel=1e-9)


# pass array and power-up

def test_pass_fit_recovers_its_parameters():
    known = tolmir.PassFit(specific=7e-3, vt=1.0, slope=1.6, lam=0.2, temp_c=25.0)
    vsg, vsd = np.meshgrid(np.arange(0.9, 1.51, 0.05), np.arange(0.0, 1.51, 0.02))
    current = known.current(vsg.ravel(), vsd.ravel())
    fitted = tolmir.fit_pass(vsg.ravel(), vsd.ravel(), current, 25.0)
    assert fitted.vt == pytest.approx(1.0, abs=0.006)
    assert fitted.slope == pytest.approx(1.6, abs=0.021)
    assert fitted.rms_pct < 1


def test_pass_current_is_triode_then_saturated():
    fit = tolmir.PassFit(specific=7e-3, vt=1.0, slope=1.6, lam=0.0, temp_c=25.0)
    assert fit.current(1.3, 0.0) == pytest.approx(0.0, abs=1e-12)
    assert fit.current(1.3, 0.05) < fit.current(1.3, 0.1) < fit.current(1.3, 0.3)
    assert fit.current(1.3, 0.6) == pytest.approx(fit.current(1.3, 0.8), rel=1e-3)


def test_powerup_time_and_overshoot():
    case = tolmir.powerup(ideal(), 0.1, 0.03, "1.2")
    # 1 uF charged by about 70 mA to 1.2 V, after the 1 us edges
    assert case["setting_us"] == pytest.approx(1.2e-6 / 0.07 * 1e6 + 0.5, rel=0.05)
    slow = tolmir.powerup(ideal(a1_delay=2e-6, clamp_onset=0.2), 0.1, 0.03, "1.2")
    assert slow["overshoot_pct"] > case["overshoot_pct"]
    assert slow["regulate_us"] > case["regulate_us"]
    assert case["vin_peak_v"] >= tolmir.input_voltage(ideal(), 0.1)


# parameters and the bench

def test_parameters_round_trip_and_reject_missing_keys():
    p = ideal()
    assert tolmir.Parameters.from_json(p.to_json()) == p
    broken = p.to_json().replace('"iq"', '"iq_misspelt"')
    with pytest.raises(TypeError):
        tolmir.Parameters.from_json(broken)


def test_bench_fails_outside_signoff(tmp_path):
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    env["SIGNOFF_DIR"] = str(tmp_path)
    result = subprocess.run([sys.executable, str(BENCH)], env=env, capture_output=True, text=True)
    assert result.returncode != 0
    assert "run through signoff" in result.stderr


def load_bench():
    spec = importlib.util.spec_from_file_location("model_bench", BENCH)
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    return bench


def test_bench_comparison_error_needs_its_columns():
    bench = load_bench()
    grid = [0.01, 0.05, 0.1]
    errors, supply = bench.comparison_error(CASES / "model_shunt.txt", grid)
    # the case has 1 A of shunt current for each uA of sense current under Iref
    assert errors == pytest.approx([-1e-8, -5e-8, -1e-7], abs=1e-13)
    assert supply == pytest.approx(1e-4, abs=1e-12)
    with pytest.raises(KeyError):
        bench.comparison_error(CASES / "measure_tran.txt", grid)
    with pytest.raises(bench.BenchError):
        bench.comparison_error(CASES / "model_shunt.txt", [0.01, 0.5])


def test_bench_monitor_draw_and_knee():
    bench = load_bench()
    quiescent, ratio, knee = bench.monitor_draw(CASES / "model_monitor.txt")
    # the case draws 30 uA + shunt / 100, and its injector gives 10 uA at 6 mA of shunt
    assert quiescent == pytest.approx(30e-6, abs=1e-9)
    assert ratio == pytest.approx(100, rel=1e-6)
    assert knee == pytest.approx(6e-3, abs=1e-6)
    assert bench.monitor_draw(CASES / "model_monitor.txt", knee_current=15e-6)[2] == pytest.approx(5.5e-3, abs=1e-6)
    with pytest.raises(bench.BenchError):
        bench.monitor_draw(CASES / "model_monitor.txt", knee_current=50e-6)
    with pytest.raises(KeyError):
        bench.monitor_draw(CASES / "model_ovp.txt")


def test_bench_clamp_table():
    bench = load_bench()
    quiescent, vin, current = bench.clamp_table(CASES / "model_ovp.txt")
    # 6 uA of draw, then 2 S over 1.92 V
    assert quiescent == pytest.approx(6e-6, abs=1e-12)
    assert tolmir.line(1.97, vin, current) == pytest.approx(0.1, abs=1e-9)
    assert max(c for v, c in zip(vin, current) if v < 1.915) == 0.0
    with pytest.raises(bench.BenchError):
        bench.clamp_table(CASES / "model_ovp_short.txt")
    with pytest.raises(KeyError):
        bench.clamp_table(CASES / "model_monitor.txt")
