"""Model of tolmir's errors and noise, with its parameters taken from block benches at one corner."""

import json
import math
from dataclasses import asdict, dataclass

import numpy as np

BOLTZMANN = 1.380649e-23
ELECTRON = 1.602176634e-19

# bench around the macro, from the tolmir specification, section Bench
REFERENCE_SOURCE_OHM = 10e3
CHAIN_SOURCE_OHM = 10e3
CHAIN_EDGE_S = 1e-6
LOAD_EDGE_S = 1e-6
OUTPUT_FARAD = 1e-6
SETTINGS = ("1.2", "1.0")


@dataclass
class PassFit:
    """Pass array current against VSG and VSD in the EKV form, forward less reverse, with a slope in VSD."""

    specific: float
    vt: float
    slope: float
    lam: float
    temp_c: float
    rms_pct: float = 0.0

    def current(self, vsg, vsd):
        thermal = BOLTZMANN * (self.temp_c + 273.15) / ELECTRON
        scale = 2 * self.slope * thermal
        vsg = np.asarray(vsg, float)
        vsd = np.asarray(vsd, float)
        forward = np.logaddexp(0.0, (vsg - self.vt) / scale) ** 2
        reverse = np.logaddexp(0.0, (vsg - self.vt - self.slope * vsd) / scale) ** 2
        return self.specific * (forward - reverse) * (1 + self.lam * vsd)


@dataclass
class Parameters:
    """One corner's parameters; each list follows its axis, each dict holds one list per output setting."""

    corner: str
    temp_c: float
    vofs: float
    vref: float

    # bias and overhead from VIN, other than the pass array, sense unit and R3
    iq: float

    # core at the law's VIN for 80, 100 and 120 mA
    core_current: list
    k_core: dict
    g_core: dict

    # R3 branch against VIN
    r3_vin: list
    r3_ohm: list
    vos_fvf: list
    copy_gain: list

    # comparison error, Isense less Iref, against the shunt current
    cmp_shunt: dict
    cmp_error: dict

    # A1: FB at which it gives each G, one table for each VIN
    a1_vin: list
    a1_g: list
    a1_fb: list
    vn_a1: float

    # divider, VOUT to FB and FB to AGND
    r_upper: dict
    r_lower: dict

    # power-up: pass array with G at AGND, A1 from AGND to its operating G, clamp onset, and the
    # shunt's turn-on through A3 (each setting) and through the clamp
    pass_fit: PassFit
    a1_delay: float
    clamp_onset: float
    shunt_levels: list
    shunt_times: dict
    clamp_times: list

    # monitor: shunt current over the sense finger's, which is drawn from VIN
    sense_ratio: float

    # under-shunt protection: the shunt current that it holds in overload
    usp_knee: float

    # overvoltage clamp: its current against VIN
    ovp_vin: list
    ovp_current: list

    def beta(self, setting):
        return self.r_lower[setting] / (self.r_upper[setting] + self.r_lower[setting])

    def to_json(self):
        return json.dumps(asdict(self), indent=1)

    @classmethod
    def from_json(cls, text):
        data = json.loads(text)
        data["pass_fit"] = PassFit(**data["pass_fit"])
        return cls(**data)


def line(x, xs, ys):
    """Piecewise-linear through the points, extended along the end segments."""
    xs = np.asarray(xs, float)
    ys = np.asarray(ys, float)
    if len(xs) == 1:
        return float(ys[0])
    if x <= xs[0]:
        return float(ys[0] + (x - xs[0]) * (ys[1] - ys[0]) / (xs[1] - xs[0]))
    if x >= xs[-1]:
        return float(ys[-1] + (x - xs[-1]) * (ys[-1] - ys[-2]) / (xs[-1] - xs[-2]))
    return float(np.interp(x, xs, ys))


# input law

@dataclass
class Point:
    vin: float
    i_pass: float
    shunt: float


def regulator_point(p, current, load=0.03, setting="1.2", vout=None):
    """The regulator alone at a pin current, from Ipass = k.Isense, Isense = m.IR3 + dI and IR3 = (VIN - VOFS - Vos)/R3.

    Every current at the pin is the pass array's, the sense unit's, R3's, the
    overhead's or the monitor's sense finger's, so IR3 = (I - Iq - Imon - (k + 1) dI)
    / ((k + 1) m + 1). R3, Vos and m move with VIN, dI and Imon with the shunt
    current, hence the iteration.
    """
    k = line(current, p.core_current, p.k_core[setting])
    vout = float(setting) if vout is None else vout
    divider = vout / (p.r_upper[setting] + p.r_lower[setting])
    vin = p.vofs + 4.0 * current
    error, monitor = 0.0, 0.0
    for _ in range(50):
        r3 = line(vin, p.r3_vin, p.r3_ohm)
        vos = line(vin, p.r3_vin, p.vos_fvf)
        m = line(vin, p.r3_vin, p.copy_gain)
        i_r3 = (current - p.iq - monitor - (k + 1) * error) / ((k + 1) * m + 1)
        i_pass = k * (m * i_r3 + error)
        shunt = i_pass - load - divider
        error = line(shunt, p.cmp_shunt[setting], p.cmp_error[setting])
        monitor = max(shunt, 0.0) / p.sense_ratio
        updated = p.vofs + vos + r3 * i_r3
        if abs(updated - vin) < 1e-9:
            return Point(updated, i_pass, shunt)
        vin = updated
    raise ArithmeticError(f"{p.corner}: VIN did not settle at {1000 * current:.1f} mA")


def clamp_current(p, vin):
    """The overvoltage clamp's current, from its table, none under the table's first point."""
    if vin <= p.ovp_vin[0]:
        return 0.0
    return max(line(vin, p.ovp_vin, p.ovp_current), 0.0)


def input_voltage(p, current, load=0.03, setting="1.2"):
    """VIN at a pin current: the law, or where the law and the clamp together take the current.

    Under 100 nA the clamp moves VIN by less than a microvolt and the law
    alone stands. Above it the pin current splits so that the regulator and
    the clamp sit at one VIN, found by bisection on the clamp's share.
    """
    vin = regulator_point(p, current, load, setting).vin
    if clamp_current(p, vin) < 1e-7:
        return vin
    low, high = 0.0, current
    for _ in range(60):
        taken = (low + high) / 2
        vin = regulator_point(p, current - taken, load, setting).vin
        if clamp_current(p, vin) > taken:
            low = taken
        else:
            high = taken
    return vin


def input_resistance(p, current, load=0.03, setting="1.2", step=1e-3):
    return (input_voltage(p, current + step, load, setting)
            - input_voltage(p, current - step, load, setting)) / (2 * step)


# under-shunt region

def overload(p, current, load_ohm, setting="1.2"):
    """VOUT, VIN and the shunt current with a resistive load that may take more than the chain leaves.

    In range the shunt takes what the load leaves. Where that would fall
    under the knee, the protection lowers VOUT until the load and the divider
    take the pass current less the knee, VOUT = (Ipass - knee) / (1/RL + 1/Rdiv),
    and VIN stays on the law because the shunt still conducts.
    """
    divider_ohm = p.r_upper[setting] + p.r_lower[setting]
    vout = output_voltage(p, current, float(setting) / load_ohm, setting)
    point = regulator_point(p, current, vout / load_ohm, setting)
    if point.shunt >= p.usp_knee:
        return {"vout": vout, "vin": point.vin, "shunt": point.shunt, "protected": False}
    for _ in range(50):
        updated = (point.i_pass - p.usp_knee) / (1 / load_ohm + 1 / divider_ohm)
        point = regulator_point(p, current, updated / load_ohm, setting, updated)
        if abs(updated - vout) < 1e-9:
            break
        vout = updated
    else:
        raise ArithmeticError(f"{p.corner}: overload did not settle at {1000 * current:.1f} mA")
    return {"vout": vout, "vin": point.vin, "shunt": point.shunt, "protected": True}


# output error and noise

def a1_input_error(p, gate, vin):
    """FB less VREF at which A1 holds G, between the tables taken at the nearest VIN."""
    errors = [line(gate, g, fb) - p.vref for g, fb in zip(p.a1_g, p.a1_fb)]
    return line(vin, p.a1_vin, errors)


def output_voltage(p, current, load=0.03, setting="1.2"):
    """VOUT = (VREF + e) / beta, where e is A1's input error at the core's G for this current."""
    gate = line(current, p.core_current, p.g_core[setting])
    vin = input_voltage(p, current, load, setting)
    return (p.vref + a1_input_error(p, gate, vin)) / p.beta(setting)


def output_noise(p, setting="1.2"):
    """Output noise density at 10 kHz, where the voltage loop's gain is still high.

    A1's input noise, the reference's 10 kohm and the divider's Thevenin
    resistance add at FB, and the loop carries them to VOUT by 1/beta.
    """
    kt4 = 4 * BOLTZMANN * (p.temp_c + 273.15)
    upper, lower = p.r_upper[setting], p.r_lower[setting]
    thevenin = upper * lower / (upper + lower)
    at_fb = p.vn_a1 ** 2 + kt4 * REFERENCE_SOURCE_OHM + kt4 * thevenin
    return math.sqrt(at_fb) / p.beta(setting)


# parallel macros

def share(pa, pb, total, load_a=0.05, setting_a="1.2", load_b=0.01, setting_b="1.0"):
    """Currents of two macros on one chain node: the split at which their VIN meet."""
    low, high = 0.0, total

    def gap(current_a):
        return (input_voltage(pa, current_a, load_a, setting_a)
                - input_voltage(pb, total - current_a, load_b, setting_b))

    for _ in range(60):
        middle = (low + high) / 2
        if gap(middle) > 0:
            high = middle
        else:
            low = middle
    current_a = (low + high) / 2
    return current_a, total - current_a


def perturbed(p, k=0.0, r3=0.0, vos=0.0, copy=0.0, cmp=0.0):
    """A copy with relative shifts of k, R3 and m, and absolute shifts of Vos (V) and dI (A)."""
    q = Parameters.from_json(p.to_json())
    q.k_core = {s: [value * (1 + k) for value in values] for s, values in q.k_core.items()}
    q.r3_ohm = [value * (1 + r3) for value in q.r3_ohm]
    q.vos_fvf = [value + vos for value in q.vos_fvf]
    q.copy_gain = [value * (1 + copy) for value in q.copy_gain]
    q.cmp_error = {s: [value + cmp for value in values] for s, values in q.cmp_error.items()}
    return q


def share_statistics(p, sigmas, samples=1000, seed=1, total=0.2):
    """Deviation of instance A's current from half the chain, in percent, over mismatch draws of both macros."""
    rng = np.random.default_rng(seed)
    names = sorted(sigmas)
    deviations = []
    for _ in range(samples):
        draws = [{name: rng.normal(0.0, sigmas[name]) for name in names} for _ in range(2)]
        current_a, _ = share(perturbed(p, **draws[0]), perturbed(p, **draws[1]), total)
        deviations.append(100 * (current_a - total / 2) / (total / 2))
    return np.array(deviations)


# power-up

def powerup(p, chain, load, setting="1.2", step=20e-9, stop=200e-6):
    """Power-up from zero chain current, with the pass array in triode until VOUT reaches its setting.

    G is held at AGND, so VIN is where the array carries the chain current
    into VOUT. The shunt turns on along two paths: through A3 once A1 has
    lifted G (its delay after FB crosses VREF), and through the clamp once FB
    passes its onset, each as fast as its block bench shows. VOUT stops
    rising when the shunt takes the current that the load and divider leave.
    """
    vset = float(setting)
    beta = p.beta(setting)
    divider_ohm = p.r_upper[setting] + p.r_lower[setting]
    fit = p.pass_fit
    vout, vin_peak, vout_peak = 0.0, 0.0, 0.0
    crossed, lifted, clamped, settled = None, None, None, None
    clamp_level = (p.vref + p.clamp_onset) / beta
    levels = np.concatenate(([0.0], p.shunt_levels))
    through_a3 = np.concatenate(([0.0], p.shunt_times[setting]))
    through_clamp = np.concatenate(([0.0], p.clamp_times))

    t = 0.0
    while t < stop:
        feed = chain * min(t / CHAIN_EDGE_S, 1.0)
        sink = load * min(t / LOAD_EDGE_S, 1.0)

        # VIN where the array carries the chain current, less the source resistance's share
        low, high = vout, vout + 2.5
        for _ in range(50):
            vin = (low + high) / 2
            if fit.current(vin, vin - vout) + vin / CHAIN_SOURCE_OHM + p.iq > feed:
                high = vin
            else:
                low = vin
        vin = (low + high) / 2
        vin_peak = max(vin_peak, vin)
        through = max(feed - vin / CHAIN_SOURCE_OHM - p.iq, 0.0)
        excess = through - sink - vout / divider_ohm

        if crossed is None and vout >= vset:
            crossed = t
        if lifted is None and crossed is not None and t >= crossed + p.a1_delay:
            lifted = t
        if clamped is None and vout >= clamp_level:
            clamped = t
        shunt = 0.0
        if lifted is not None:
            shunt = float(np.interp(t - lifted, through_a3, levels))
        if clamped is not None:
            shunt = max(shunt, float(np.interp(t - clamped, through_clamp, levels)))
        if shunt > 0 and shunt >= excess:
            settled = t
            break
        vout = max(vout + (excess - shunt) * step / OUTPUT_FARAD, 0.0)
        vout_peak = max(vout_peak, vout)
        t += step

    if settled is None:
        raise ArithmeticError(f"{p.corner}: no regulation within {1e6 * stop:.0f} us "
                              f"at {1000 * chain:.0f} mA with {1000 * load:.0f} mA")
    vin_peak = max(vin_peak, input_voltage(p, chain, load, setting))
    return {
        "overshoot_pct": 100 * max(vout_peak - vset, 0.0) / vset,
        "vin_peak_v": vin_peak,
        "setting_us": 1e6 * crossed,
        "regulate_us": 1e6 * settled,
    }


def fit_pass(vsg, vsd, current, temp_c, floor=2e-3, ceiling=0.3):
    """Least-squares fit of PassFit to a table, in relative error, over the currents of power-up."""
    vsg, vsd, current = (np.asarray(a, float) for a in (vsg, vsd, current))
    keep = (current > floor) & (current < ceiling) & (vsd >= 0)
    if keep.sum() < 20:
        raise ValueError(f"pass table has {keep.sum()} usable points")
    vsg, vsd, current = vsg[keep], vsd[keep], current[keep]
    best = None
    for vt in np.arange(0.40, 1.40, 0.005):
        for slope in np.arange(1.0, 2.5, 0.02):
            shape = PassFit(specific=1.0, vt=vt, slope=slope, lam=0.0, temp_c=temp_c).current(vsg, vsd)
            columns = np.stack([shape, shape * vsd], axis=1) / current[:, None]
            solution, *_ = np.linalg.lstsq(columns, np.ones(len(current)), rcond=None)
            score = float(np.sqrt(np.mean((columns @ solution - 1) ** 2)))
            if solution[0] > 0 and (best is None or score < best[0]):
                best = (score, vt, slope, solution)
    if best is None:
        raise ValueError("pass table: no fit with a positive gain")
    score, vt, slope, (specific, sloped) = best
    return PassFit(specific=float(specific), vt=float(vt), slope=float(slope),
                   lam=float(sloped / specific), temp_c=float(temp_c), rms_pct=100 * score)
