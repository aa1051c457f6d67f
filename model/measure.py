"""Figures from ngspice wrdata files, printed as `name = number` lines."""

import argparse
import math
import os
import re
import sys

# The arrays here are tiny, so keep BLAS to one thread. Each post script would
# otherwise start a thread per core on a shared machine.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np  # noqa: E402


def read_wrdata(path, names=()):
    """Read a wrdata file written with wr_singlescale and wr_vecnames: one header row of names with the scale first, and a complex vector as two columns (real, imaginary) under a repeated name."""
    with open(path, encoding="ascii") as handle:
        lines = [(number, line.split()) for number, line in enumerate(handle, start=1)]
    lines = [(number, fields) for number, fields in lines if fields]
    if not lines:
        raise ValueError(f"{path}: empty file")

    header = lines[0][1]
    if all(_is_number(field) for field in header):
        raise ValueError(f"{path}: no header row, set wr_vecnames before wrdata")

    # group header columns into vectors
    # A vector written twice in a row would read as one complex vector, so
    # list every vector once on the wrdata line.
    vectors = []
    column = 0
    while column < len(header):
        name = header[column]
        width = 2 if column + 1 < len(header) and header[column + 1] == name else 1
        vectors.append((name, column, width))
        column += width
    seen = [name for name, _, _ in vectors]
    repeated = sorted({name for name in seen if seen.count(name) > 1})
    if repeated:
        raise ValueError(
            f"{path}: names {repeated} repeat, set wr_singlescale before wrdata")

    rows = []
    for number, fields in lines[1:]:
        if len(fields) != len(header):
            raise ValueError(
                f"{path}: line {number} has {len(fields)} fields, expected {len(header)}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise ValueError(f"{path}: line {number} has a non-numeric field") from None
        if not all(math.isfinite(value) for value in row):
            raise ValueError(f"{path}: line {number} has a NaN or infinite field")
        rows.append(row)
    if not rows:
        raise ValueError(f"{path}: no data rows")
    table = np.array(rows)

    data = {}
    for name, column, width in vectors:
        if width == 2:
            data[name] = table[:, column] + 1j * table[:, column + 1]
        else:
            data[name] = table[:, column]
    missing = [name for name in names if name not in data]
    if missing:
        raise ValueError(f"{path}: vectors {missing} not found, file has {list(data)}")
    return data


FIGURE_LINE = re.compile(r"^(\w+) = (\S+)$")


def read_figures(text):
    """Every `name = number` line of a log, as lists of values in the order printed."""
    values = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line.strip())
        if match:
            try:
                values.setdefault(match[1], []).append(float(match[2]))
            except ValueError:
                raise ValueError(f"unparsed figure line '{line.strip()}'") from None
    return values


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def _finite(name, values):
    values = np.asarray(values)
    if values.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional")
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{name} has a NaN or infinite value")
    return values


def tian_loop_gain(i_vrun, v_vrun, i_irun, v_irun):
    """Loop gain by Tian's general method, T = (2(AD - BC) - A + D) / (2(BC - AD) + A - D + 1).

    The break holds a voltage probe (vprobe) with its + terminal on node x
    and a current probe (iprobe) injecting into x, on either side of the
    break. The vrun arguments come from the run with vprobe at ac 1 and
    iprobe at ac 0, the irun arguments from the run the other way round,
    each as i(vprobe) and v(x) from ngspice. The formula then takes
    A = -i_irun and B = v_irun (current injection), C = -i_vrun and
    D = v_vrun (voltage injection), so the probe current counts into x.
    """
    vectors = [_finite(name, np.asarray(values, dtype=complex)) for name, values in
               (("i_vrun", i_vrun), ("v_vrun", v_vrun), ("i_irun", i_irun), ("v_irun", v_irun))]
    if len({len(values) for values in vectors}) != 1:
        raise ValueError("loop gain vectors differ in length")
    i_vrun, v_vrun, i_irun, v_irun = vectors

    a = -i_irun
    b = v_irun
    c = -i_vrun
    d = v_vrun
    return (2 * (a * d - b * c) - a + d) / (2 * (b * c - a * d) + a - d + 1)


def phase_margin(freq, gain):
    """Worst phase margin in degrees over every crossing of |T| = 1, with its frequency in Hz, as (pm_deg, fc_hz).

    A loop that recrosses unity is judged at each crossing, in either direction,
    and must fall through unity at least once.
    """
    freq = _finite("frequency", np.asarray(freq, dtype=float))
    gain = _finite("loop gain", np.asarray(gain, dtype=complex))
    if len(freq) != len(gain):
        raise ValueError("frequency and loop gain differ in length")
    if len(freq) < 2:
        raise ValueError("loop gain needs at least two frequencies")
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise ValueError("frequency must be positive and increasing")
    if np.any(gain == 0):
        raise ValueError("loop gain is zero at some frequency")

    log_mag = np.log10(np.abs(gain))
    phase = np.degrees(np.unwrap(np.angle(gain)))
    above = log_mag >= 0
    if not np.any(above[:-1] & ~above[1:]):
        raise ValueError("|T| does not cross 1 from above in the data")

    margins = []
    for k in np.flatnonzero(above[:-1] != above[1:]):
        # interpolate in log f
        fraction = log_mag[k] / (log_mag[k] - log_mag[k + 1])
        log_f = np.log10(freq[k]) + fraction * (np.log10(freq[k + 1]) - np.log10(freq[k]))
        phase_c = phase[k] + fraction * (phase[k + 1] - phase[k])
        # The unwrapped phase can start a turn away from the loop's own, as it does
        # at a break behind an inverting node, so take the margin modulo one turn.
        margin = (180 + phase_c + 180) % 360 - 180
        margins.append((float(margin), float(10 ** log_f)))
    return min(margins)


def gain_margin(freq, gain):
    """Smallest gain margin in dB over every crossing of the loop phase through -180 degrees (modulo one turn).

    Without such a crossing the margin is taken as 1/|T| at its largest above the
    last unity crossing, which bounds it from below.
    """
    freq = _finite("frequency", np.asarray(freq, dtype=float))
    gain = _finite("loop gain", np.asarray(gain, dtype=complex))
    if len(freq) != len(gain) or len(freq) < 2:
        raise ValueError("frequency and loop gain must match, two points or more")
    log_mag = np.log10(np.abs(gain))
    phase = np.degrees(np.unwrap(np.angle(gain)))
    offset = (phase + 180 + 180) % 360 - 180
    margins = []
    for k in range(len(freq) - 1):
        a, b = offset[k], offset[k + 1]
        if a == 0 or (a * b < 0 and abs(a - b) < 180):
            fraction = 0 if a == 0 else a / (a - b)
            margins.append(-20 * (log_mag[k] + fraction * (log_mag[k + 1] - log_mag[k])))
    if margins:
        return float(min(margins))
    above = np.flatnonzero(log_mag >= 0)
    if len(above) == 0 or above[-1] == len(freq) - 1:
        raise ValueError("no phase crossing and no unity crossing to bound the gain margin")
    return float(-20 * np.max(log_mag[above[-1] + 1:]))


def worst(values, kind):
    """Smallest (kind "min") or largest (kind "max") of the values."""
    if kind not in ("min", "max"):
        raise ValueError(f"kind must be min or max, not {kind!r}")
    values = [float(value) for value in values]
    if not values:
        raise ValueError("no values to pick the worst from")
    if any(math.isnan(value) for value in values):
        raise ValueError("NaN among the values")
    return min(values) if kind == "min" else max(values)


def share_dev_pct(i1, i2):
    """Deviation of the first share of i1 + i2 from an even split, in percent of the even share."""
    i1 = float(i1)
    i2 = float(i2)
    total = i1 + i2
    if not total > 0:
        raise ValueError(f"total current {total} is not positive")
    return 100 * (i1 / total - 0.5) / 0.5


# Below 10 mA the two currents are too small to form a ratio. Two instances
# in their 80 to 120 mA range take 160 mA or more, and the ramp ends at 200 mA.
RAMP_FLOOR = 10e-3
RAMP_WINDOW = (160e-3, 200e-3)


def share_imbalance_pct(first, second):
    """share_dev_pct at each sample of two current vectors, that is (first - second) / (first + second) in percent."""
    first = _finite("first current", np.asarray(first, dtype=float))
    second = _finite("second current", np.asarray(second, dtype=float))
    if len(first) != len(second):
        raise ValueError("the two currents differ in length")
    return np.array([share_dev_pct(a, b) for a, b in zip(first, second)])


def imbalance_peak(time, first, second, low, high=math.inf):
    """Largest |imbalance| over the samples whose total first + second lies in low <= total <= high, as (magnitude, signed, total, time)."""
    time = _finite("time", np.asarray(time, dtype=float))
    first = _finite("first current", np.asarray(first, dtype=float))
    second = _finite("second current", np.asarray(second, dtype=float))
    if not len(time) == len(first) == len(second):
        raise ValueError("time and currents differ in length")
    if not low > 0:
        raise ValueError(f"lowest total {low} is not positive")
    if not high > low:
        raise ValueError(f"total range [{low}, {high}] is empty")

    total = first + second
    inside = (total >= low) & (total <= high)
    if not np.any(inside):
        raise ValueError(f"no samples with a total current in [{low}, {high}]")
    imbalance = share_imbalance_pct(first[inside], second[inside])
    k = int(np.argmax(np.abs(imbalance)))
    return (float(abs(imbalance[k])), float(imbalance[k]),
            float(total[inside][k]), float(time[inside][k]))


def slope_ohm(current, voltage):
    """Least-squares slope dV/dI of a voltage-current characteristic."""
    current = _finite("current", np.asarray(current, dtype=float))
    voltage = _finite("voltage", np.asarray(voltage, dtype=float))
    if len(current) != len(voltage):
        raise ValueError("current and voltage differ in length")
    if len(current) < 3:
        raise ValueError("slope needs at least three points")
    if len(np.unique(current)) != len(current):
        raise ValueError("currents must be distinct")
    slope, _ = np.polyfit(current, voltage, 1)
    return float(slope)


def _window(time, values, start, stop):
    time = _finite("time", np.asarray(time, dtype=float))
    values = _finite("values", np.asarray(values, dtype=float))
    if len(time) != len(values):
        raise ValueError("time and values differ in length")
    if np.any(np.diff(time) < 0):
        raise ValueError("time must not decrease")
    if not stop > start:
        raise ValueError(f"window [{start}, {stop}] is empty")
    inside = (time >= start) & (time <= stop)
    return time[inside], values[inside]


def peak_deviation(time, values, start, stop, ref):
    """Largest |v - ref| over start <= t <= stop, as (magnitude, signed value)."""
    _, values = _window(time, values, start, stop)
    if len(values) == 0:
        raise ValueError(f"no samples in [{start}, {stop}]")
    deviation = values - float(ref)
    k = int(np.argmax(np.abs(deviation)))
    return float(abs(deviation[k])), float(deviation[k])


def settled_value(time, values, start, stop):
    """Time-weighted (trapezoidal) mean of the samples in start <= t <= stop."""
    time, values = _window(time, values, start, stop)
    if len(values) < 2 or time[-1] == time[0]:
        raise ValueError(f"fewer than two samples in [{start}, {stop}]")
    area = np.sum((values[1:] + values[:-1]) * np.diff(time)) / 2
    return float(area / (time[-1] - time[0]))


# command line

def _vector(data, name, path):
    values = data[name]
    if np.iscomplexobj(values):
        raise ValueError(f"{path}: vector {name} is complex")
    return values


def loop_gain_files(vrun_path, irun_path):
    """Frequency and loop gain from the two Tian runs, each written as the scale, i(vprobe) and v(x)."""
    runs = []
    for path in (vrun_path, irun_path):
        data = read_wrdata(path)
        if len(data) != 3:
            raise ValueError(
                f"{path}: expected the scale, the probe current and the node voltage, "
                f"found {list(data)}")
        runs.append(list(data.values()))
    (freq, i_vrun, v_vrun), (freq_irun, i_irun, v_irun) = runs
    if len(freq) != len(freq_irun) or not np.allclose(freq, freq_irun, rtol=1e-9, atol=0):
        raise ValueError("the two runs have different frequencies")
    return np.real(freq), tian_loop_gain(i_vrun, v_vrun, i_irun, v_irun)


def _run_loop(args):
    pm, fc = phase_margin(*loop_gain_files(args.vprobe, args.iprobe))
    return [(f"{args.prefix}_pm", pm), (f"{args.prefix}_fc", fc)]


def _run_slope(args):
    data = read_wrdata(args.file, [args.current, args.voltage])
    current = _vector(data, args.current, args.file)
    voltage = _vector(data, args.voltage, args.file)
    return [(args.name, slope_ohm(current, voltage))]


def _run_share(args):
    data = read_wrdata(args.file, [args.first, args.second])
    first = _vector(data, args.first, args.file)
    second = _vector(data, args.second, args.file)
    if len(first) != 1:
        raise ValueError(f"{args.file}: expected one operating point, found {len(first)} rows")
    return [(args.name, share_dev_pct(first[0], second[0]))]


def _run_ramp(args):
    data = read_wrdata(args.file, [args.first, args.second])
    time = _vector(data, next(iter(data)), args.file)
    first = _vector(data, args.first, args.file)
    second = _vector(data, args.second, args.file)
    low, high = args.window

    magnitude, signed, total, when = imbalance_peak(time, first, second, args.floor)
    window_magnitude, window_signed, window_total, _ = imbalance_peak(time, first, second, low, high)
    total_all = first + second
    covered = total_all[(total_all >= low) & (total_all <= high)]
    name = args.name
    return [
        (f"{name}_peak_pct", magnitude),
        (f"{name}_peak_signed_pct", signed),
        (f"{name}_peak_chain_ma", 1e3 * total),
        (f"{name}_peak_time_us", 1e6 * when),
        (f"{name}_window_peak_pct", window_magnitude),
        (f"{name}_window_signed_pct", window_signed),
        (f"{name}_window_chain_ma", 1e3 * window_total),
        (f"{name}_window_from_ma", 1e3 * covered.min()),
        (f"{name}_window_to_ma", 1e3 * covered.max()),
    ]


def _run_peak(args):
    data = read_wrdata(args.file, [args.vector])
    time = _vector(data, next(iter(data)), args.file)
    magnitude, signed = peak_deviation(
        time, _vector(data, args.vector, args.file), args.start, args.stop, args.ref)
    return [(args.name, magnitude), (f"{args.name}_signed", signed)]


def _run_settle(args):
    data = read_wrdata(args.file, [args.vector])
    time = _vector(data, next(iter(data)), args.file)
    value = settled_value(time, _vector(data, args.vector, args.file), args.start, args.stop)
    return [(args.name, value)]


def _run_worst(args):
    values = []
    for path in args.files:
        data = read_wrdata(path, [args.vector])
        values.extend(_vector(data, args.vector, path))
    return [(args.name, worst(values, args.kind))]


def _parser():
    parser = argparse.ArgumentParser(prog="python3 -m model.measure")
    kinds = parser.add_subparsers(dest="command", required=True)

    loop = kinds.add_parser("loop", help="phase margin and crossover by Tian's method")
    loop.add_argument("--vprobe", required=True, help="run with the voltage probe driven")
    loop.add_argument("--iprobe", required=True, help="run with the current probe driven")
    loop.add_argument("--prefix", default="loop")
    loop.set_defaults(run=_run_loop)

    slope = kinds.add_parser("slope", help="least-squares dV/dI")
    slope.add_argument("file")
    slope.add_argument("--current", required=True)
    slope.add_argument("--voltage", required=True)
    slope.add_argument("--name", default="rin")
    slope.set_defaults(run=_run_slope)

    share = kinds.add_parser("share", help="current share deviation in percent")
    share.add_argument("file")
    share.add_argument("--first", required=True)
    share.add_argument("--second", required=True)
    share.add_argument("--name", default="share")
    share.set_defaults(run=_run_share)

    ramp = kinds.add_parser("ramp", help="peak share imbalance of two instances along a chain ramp")
    ramp.add_argument("file")
    ramp.add_argument("--first", required=True)
    ramp.add_argument("--second", required=True)
    ramp.add_argument("--floor", type=float, default=RAMP_FLOOR,
                      help="lowest total current counted, in A")
    ramp.add_argument("--window", type=float, nargs=2, default=RAMP_WINDOW,
                      metavar=("LOW", "HIGH"), help="operating window of the total current, in A")
    ramp.add_argument("--name", default="imbalance")
    ramp.set_defaults(run=_run_ramp)

    peak = kinds.add_parser("peak", help="largest deviation from a reference")
    peak.add_argument("file")
    peak.add_argument("--vector", required=True)
    peak.add_argument("--start", type=float, required=True)
    peak.add_argument("--stop", type=float, required=True)
    peak.add_argument("--ref", type=float, required=True)
    peak.add_argument("--name", default="peak")
    peak.set_defaults(run=_run_peak)

    settle = kinds.add_parser("settle", help="mean over a time window")
    settle.add_argument("file")
    settle.add_argument("--vector", required=True)
    settle.add_argument("--start", type=float, required=True)
    settle.add_argument("--stop", type=float, required=True)
    settle.add_argument("--name", default="settle")
    settle.set_defaults(run=_run_settle)

    worst_kind = kinds.add_parser("worst", help="worst value of a vector over files")
    worst_kind.add_argument("kind", choices=["min", "max"])
    worst_kind.add_argument("files", nargs="+")
    worst_kind.add_argument("--vector", required=True)
    worst_kind.add_argument("--name", default="worst")
    worst_kind.set_defaults(run=_run_worst)
    return parser


def main(argv=None):
    args = _parser().parse_args(argv)
    try:
        figures = args.run(args)
    except (OSError, ValueError) as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
