#!/usr/bin/env python3
"""Model bench: the block benches of benches/model/ at one corner, the model's parameters from them, and the model against the whole macro."""

import os
import subprocess
import sys
from pathlib import Path

os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402

from model import tolmir  # noqa: E402
from model.measure import read_figures, read_wrdata  # noqa: E402

DECKS = ROOT / "benches" / "model"
CURRENTS = (0.08, 0.1, 0.12)
# above the law's range, where the overvoltage clamp takes over
CLAMPED = (0.16, 0.2, 0.24)
LOAD = 0.03
IREF = 100e-6


class BenchError(Exception):
    pass


def simulate(folder, name, params=None, tag=""):
    """Run one block deck with signoff's header and cells, and return what it echoed as name = value."""
    targets = {
        "header.spice": os.environ["SIGNOFF_HEADER"],
        "cells.spice": os.environ["SIGNOFF_NETLIST"],
        "../../cells/tolmir.spice": str(ROOT / "cells" / "tolmir.spice"),
    }
    lines = (DECKS / f"{name}.sp").read_text().splitlines()
    deck = [lines[0]]
    for text in lines[1:]:
        if text.startswith(".include "):
            target = text.split(None, 1)[1].strip()
            if target not in targets:
                raise BenchError(f"{name}.sp: unknown include {target}")
            deck.append(f".include {targets[target]}")
            if target == "cells.spice":
                deck += [f".param {key}={value:.9g}" for key, value in (params or {}).items()]
        else:
            deck.append(text)

    path = folder / f"model_{name}{tag}.sp"
    path.write_text("\n".join(deck) + "\n")
    log = folder / f"model_{name}{tag}.log"
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT, check=False)
    text = log.read_text(errors="replace")
    errors = [row for row in text.splitlines() if row.lstrip().lower().startswith("error")]
    if result.returncode != 0 or errors:
        detail = errors[0] if errors else f"exit status {result.returncode}"
        raise BenchError(f"{path.name}: {detail}")

    try:
        return read_figures(text)
    except ValueError as error:
        raise BenchError(f"{path.name}: {error}") from None


def need(values, name, count, deck):
    if len(values.get(name, [])) != count:
        raise BenchError(f"{deck}: expected {count} values of {name}, got {len(values.get(name, []))}")
    return values[name]


def comparison_error(path, settings_shunt):
    """Isense less Iref at each shunt current, from the sweep of the sense current."""
    data = read_wrdata(path)
    sense = data["i-sweep"].real
    shunt = data["shunt"].real
    order = np.argsort(shunt)
    if shunt.max() < settings_shunt[-1] or shunt.min() > settings_shunt[0]:
        raise BenchError(f"{path.name}: shunt current {shunt.min():.3g} to {shunt.max():.3g} A "
                         "does not span the operating range")
    sense_at = np.interp(settings_shunt, shunt[order], sense[order])
    supply = np.interp(0.07, shunt[order], data["supply"].real[order] - sense[order])
    return [float(value - IREF) for value in sense_at], float(supply)


def monitor_draw(path, knee_current=10e-6):
    """The monitor's draw from VIN as q + shunt / ratio over 10 to 120 mA, and the shunt at which the USP injects knee_current."""
    data = read_wrdata(path)
    shunt, supply, injected = data["shunt"].real, data["supply"].real, data["injected"].real
    span = (shunt > 0.01) & (shunt < 0.12)
    if span.sum() < 10:
        raise BenchError(f"{path.name}: the sweep holds {span.sum()} points from 10 to 120 mA of shunt")
    slope, quiescent = np.polyfit(shunt[span], supply[span], 1)
    if not 1e-3 < slope < 0.1:
        raise BenchError(f"{path.name}: monitor draw {slope:.3g} A/A of the shunt current")
    order = np.argsort(shunt)
    shunt, injected = shunt[order], injected[order]
    below = np.nonzero(injected >= knee_current)[0]
    if len(below) == 0 or below[-1] + 1 >= len(shunt):
        raise BenchError(f"{path.name}: the injector never crosses {1e6 * knee_current:g} uA")
    last = below[-1]
    knee = float(np.interp(knee_current, injected[[last + 1, last]], shunt[[last + 1, last]]))
    return float(quiescent), float(1 / slope), knee


def clamp_table(path):
    """The overvoltage clamp's current against VIN, less its draw at the table's first point."""
    data = read_wrdata(path)
    vin, current = data["v-sweep"].real, data["current"].real
    if vin[0] > 1.85 or vin[-1] < 2.0:
        raise BenchError(f"{path.name}: VIN spans {vin[0]:.3f} to {vin[-1]:.3f} V")
    quiescent = float(current[0])
    clamp = np.maximum(current - quiescent, 0.0)
    return quiescent, [float(v) for v in vin], [float(c) for c in clamp]


def build(folder):
    """Block benches in order, each fed what the earlier ones measured."""
    corner = os.environ.get("SIGNOFF_CORNER", "")
    temp = float(os.environ["SIGNOFF_TEMP"])
    vofs = float(os.environ.get("SIGNOFF_VOFS", "1.25"))
    vref = float(os.environ.get("SIGNOFF_VREF", "0.6"))
    printed = []

    # bias
    bias = simulate(folder, "bias")
    currents = {port: need(bias, f"ib_{port}_ua", 1, "bias")[0] * 1e-6
                for port in ("ea", "buf", "eq", "cmp", "fvf")}
    if min(currents.values()) < 5e-6:
        raise BenchError(f"bias: outputs {currents} show a reference that did not start")
    bias_supply = need(bias, "bias_supply_ua", 1, "bias")[0] * 1e-6

    # R3 branch
    r3 = simulate(folder, "r3", {"ib_fvf": currents["fvf"]})
    r3_vin = need(r3, "r3_vin_v", 5, "r3")
    r3_ohm = need(r3, "r3_ohm", 5, "r3")
    vos_fvf = [value / 1000 for value in need(r3, "vos_fvf_mv", 5, "r3")]
    copy_gain = need(r3, "copy_gain", 5, "r3")
    fvf_supply = need(r3, "fvf_ua", 5, "r3")

    # core at the law's VIN
    core = simulate(folder, "core", {"ib_eq": currents["eq"], "r3_ohm": r3_ohm[2]})
    k_core = need(core, "k_core", 6, "core")
    g_core = need(core, "g_v", 6, "core")
    core_vin = need(core, "vin_v", 6, "core")
    a2 = need(core, "a2_ua", 6, "core")

    # pass array in triode
    simulate(folder, "pass")
    table = read_wrdata(folder / "pass.txt")
    fit = tolmir.fit_pass(table["vsg"].real, table["vsd"].real, table["current"].real, temp)

    # clamp, then the comparison and the shunt's turn-on through A3 and through the clamp at twice its onset
    clamp = simulate(folder, "clamp", {"ib_cmp": currents["cmp"]})
    clamp_onset = need(clamp, "clamp_40ua_mv", 1, "clamp")[0] / 1000
    shunt = simulate(folder, "shunt", {"ib_cmp": currents["cmp"], "clamp_drive": vref + 2 * clamp_onset})
    turn_on = need(shunt, "shunt_on_us", 10, "shunt")
    clamp_on = need(shunt, "clamp_on_us", 5, "shunt")
    grid = [float(value) for value in np.linspace(0.005, 0.15, 30)]
    cmp_error, cmp_supply = {}, {}
    for setting in tolmir.SETTINGS:
        cmp_error[setting], cmp_supply[setting] = comparison_error(folder / f"shunt_{setting}.txt", grid)

    # A1 at the VIN and G of each current, 1.2 V
    a1_g, a1_fb, a1_supply = [], [], []
    vn_a1 = a1_delay = None
    for index, current in enumerate(CURRENTS):
        ea = simulate(folder, "ea", {"ib_ea": currents["ea"], "ib_buf": currents["buf"],
                                     "supply": core_vin[index], "g_target": g_core[index]},
                      tag=f"_{round(1000 * current)}")
        data = read_wrdata(folder / "ea.txt")
        gate, fb = data["gate"].real, data["v-sweep"].real
        order = np.argsort(gate)
        a1_g.append([float(v) for v in gate[order]])
        a1_fb.append([float(v) for v in fb[order]])
        a1_supply.append(float(np.interp(g_core[index], gate[order], data["supply"].real[order])))
        if current == 0.1:
            vn_a1 = need(ea, "vn_a1_nv", 1, "ea")[0] * 1e-9
            a1_delay = need(ea, "a1_delay_us", 1, "ea")[0] * 1e-6

    # monitor and under-shunt knee, at the law's VIN at 80 mA
    simulate(folder, "monitor", {"ib_cmp": currents["cmp"], "supply": core_vin[0], "g_array": g_core[0]})
    monitor_q, sense_ratio, usp_knee = monitor_draw(folder / "monitor.txt")

    # overvoltage clamp
    simulate(folder, "ovp", {"ib_cmp": currents["cmp"]})
    ovp_q, ovp_vin, ovp_current = clamp_table(folder / "ovp.txt")

    # divider
    divider = simulate(folder, "div")
    r_upper = dict(zip(tolmir.SETTINGS, need(divider, "r_upper_ohm", 2, "div")))
    r_lower = dict(zip(tolmir.SETTINGS, need(divider, "r_lower_ohm", 2, "div")))

    iq = (bias_supply + a1_supply[1] + a2[1] * 1e-6 + cmp_supply["1.2"] + fvf_supply[2] * 1e-6
          + monitor_q + ovp_q)
    p = tolmir.Parameters(
        corner=corner, temp_c=temp, vofs=vofs, vref=vref, iq=iq,
        core_current=list(CURRENTS),
        k_core={"1.2": k_core[:3], "1.0": k_core[3:]},
        g_core={"1.2": g_core[:3], "1.0": g_core[3:]},
        r3_vin=r3_vin, r3_ohm=r3_ohm, vos_fvf=vos_fvf, copy_gain=copy_gain,
        cmp_shunt={setting: grid for setting in tolmir.SETTINGS}, cmp_error=cmp_error,
        a1_vin=core_vin[:3], a1_g=a1_g, a1_fb=a1_fb, vn_a1=vn_a1,
        r_upper=r_upper, r_lower=r_lower,
        pass_fit=fit, a1_delay=a1_delay, clamp_onset=clamp_onset,
        shunt_levels=[0.01, 0.03, 0.06, 0.09, 0.12],
        shunt_times={"1.2": [t * 1e-6 for t in turn_on[:5]], "1.0": [t * 1e-6 for t in turn_on[5:]]},
        clamp_times=[t * 1e-6 for t in clamp_on],
        sense_ratio=sense_ratio, usp_knee=usp_knee, ovp_vin=ovp_vin, ovp_current=ovp_current,
    )

    printed += [("k_core", value) for value in k_core]
    printed += [
        ("iq_ua", 1e6 * iq),
        ("r3_ohm", r3_ohm[2]),
        ("vos_fvf_mv", 1000 * vos_fvf[2]),
        ("copy_gain", copy_gain[2]),
        ("cmp_error_ua", 1e6 * tolmir.line(0.07, grid, cmp_error["1.2"])),
        ("a1_error_mv", 1000 * tolmir.a1_input_error(p, g_core[1], core_vin[1])),
        ("beta_1v2", p.beta("1.2")),
        ("beta_1v0", p.beta("1.0")),
        ("vn_a1_nv", 1e9 * vn_a1),
        ("pass_vt_v", fit.vt),
        ("pass_fit_rms_pct", fit.rms_pct),
        ("a1_delay_us", 1e6 * a1_delay),
        ("clamp_onset_mv", 1000 * clamp_onset),
        ("sense_ratio", sense_ratio),
        ("usp_knee_ma", 1000 * usp_knee),
        ("monitor_q_ua", 1e6 * monitor_q),
        ("ovp_q_ua", 1e6 * ovp_q),
        ("ovp_1ma_v", float(np.interp(1e-3, ovp_current, ovp_vin))),
    ]
    return p, printed


def compare(folder, p):
    """The whole macro on transistors against the model, 1.2 V with 30 mA."""
    macro = simulate(folder, "macro")
    vin_all = need(macro, "macro_vin_v", len(CURRENTS + CLAMPED), "macro")
    vin, vin_clamped = vin_all[:len(CURRENTS)], vin_all[len(CURRENTS):]
    error = need(macro, "macro_vout_err_mv", len(CURRENTS + CLAMPED), "macro")[:len(CURRENTS)]
    noise = need(macro, "macro_vn_nv", 1, "macro")[0]
    printed = []
    for current, measured, measured_error in zip(CURRENTS, vin, error):
        predicted = tolmir.input_voltage(p, current, LOAD, "1.2")
        printed += [("vin_err_mv", 1000 * (predicted - measured)),
                    ("model_vin_v", predicted), ("macro_vin_v", measured),
                    ("model_vout_err_mv", 1000 * (tolmir.output_voltage(p, current, LOAD, "1.2") - 1.2)),
                    ("macro_vout_err_mv", measured_error)]
    printed += [("model_rin_ohm", tolmir.input_resistance(p, 0.1, LOAD, "1.2")),
                ("macro_rin_ohm", (vin[2] - vin[0]) / (CURRENTS[2] - CURRENTS[0])),
                ("model_vn_nv", 1e9 * tolmir.output_noise(p, "1.2")),
                ("macro_vn_nv", noise)]

    for current, measured in zip(CLAMPED, vin_clamped):
        printed += [("clamped_vin_err_mv", 1000 * (tolmir.input_voltage(p, current, LOAD, "1.2") - measured)),
                    ("macro_clamped_vin_v", measured)]

    # the model's curve beside the transistor points, for the datasheet
    rows = ["current_ma,vin_model_v,vin_transistor_v"]
    measured = {round(1000 * current): value for current, value in zip(CURRENTS + CLAMPED, vin_all)}
    for current_ma in range(60, 241, 5):
        model_vin = tolmir.input_voltage(p, current_ma / 1000, LOAD, "1.2")
        transistor = f"{measured[current_ma]:.6f}" if current_ma in measured else ""
        rows.append(f"{current_ma},{model_vin:.6f},{transistor}")
    (folder / "vin_curve.csv").write_text("\n".join(rows) + "\n")
    return printed


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP"):
        if key not in os.environ:
            print(f"model: {key} is not set; run through signoff", file=sys.stderr)
            return 2
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    try:
        p, printed = build(folder)
        printed += compare(folder, p)
    except (BenchError, ValueError, KeyError, ArithmeticError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    (folder / "params.json").write_text(p.to_json() + "\n")
    for name, value in printed:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
