# ==============================================================
# measure.py  Figures from ngspice wrdata tables
# ==============================================================
import math
from pathlib import Path

import numpy as np
from scipy.integrate import trapezoid


class MeasureError(ValueError):
    """Input that cannot give the figure asked for."""


# ==============================================================
# Readers
# ==============================================================
def read_table(path, columns=()):
    """Read a wrdata file (set wr_singlescale, set wr_vecnames).

    Returns a dict of float arrays keyed by column name, with the first
    column under "scale". Names are matched without regard to case, as
    ngspice lowers them. An empty columns list returns every column.
    """
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror or error})") from None

    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1) if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: empty file")
    names = [name.lower() for name in lines[0][1]]
    rows = lines[1:]
    if len(names) < 2:
        raise MeasureError(f"{path}: header holds no vector beside the scale")

    # rows
    table = np.empty((len(rows), len(names)))
    for index, (number, fields) in enumerate(rows):
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, the header names {len(names)}")
        try:
            table[index] = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in {' '.join(fields)!r}") from None
    if not np.all(np.isfinite(table)):
        number = rows[int(np.argwhere(~np.isfinite(table))[0][0])][0]
        raise MeasureError(f"{path}:{number}: NaN or infinite value")
    if len(rows) < 2:
        raise MeasureError(f"{path}: {len(rows)} data rows, at least 2 needed")

    # scale
    scale = table[:, 0]
    steps = np.diff(scale)
    if not (np.all(steps >= 0) or np.all(steps <= 0)) or not np.any(steps):
        raise MeasureError(f"{path}: scale {names[0]!r} is not monotonic (more than one sweep in one file?)")

    # columns
    wanted = [name.lower() for name in columns] or names[1:]
    result = {"scale": scale}
    for name in wanted:
        count = names[1:].count(name)
        if count == 0:
            raise MeasureError(f"{path}: no column {name!r} (has {', '.join(names)})")
        if count > 1:
            raise MeasureError(f"{path}: column {name!r} appears {count} times; a complex vector"
                               " must be written as its real and imaginary parts under their own names")
        result[name] = table[:, 1 + names[1:].index(name)]
    return result


# ==============================================================
# Checks shared by the figures
# ==============================================================
def _arrays(*arrays, what="data"):
    values = [np.asarray(array, dtype=float) for array in arrays]
    length = len(values[0])
    if any(value.ndim != 1 or len(value) != length for value in values):
        raise MeasureError(f"{what}: arrays of unequal length")
    if length < 2:
        raise MeasureError(f"{what}: fewer than two points")
    if not all(np.all(np.isfinite(value)) for value in values):
        raise MeasureError(f"{what}: NaN or infinite value")
    return values


def _by_temperature(temp, *arrays):
    """Sort a temperature sweep, which may run either way."""
    order = np.argsort(temp, kind="stable")
    return [temp[order]] + [array[order] for array in arrays]


def _tolerance(axis):
    return 1e-6 * max(abs(axis[-1] - axis[0]), abs(axis[-1]), abs(axis[0]), 1e-30)


def _covers(axis, low, high, what):
    """Raise unless a sorted axis reaches low and high."""
    slack = _tolerance(axis)
    if axis[0] > low + slack or axis[-1] < high - slack:
        raise MeasureError(f"{what}: data cover {axis[0]:g} to {axis[-1]:g}, {low:g} to {high:g} needed")


def _in_range(temp, temp_min, temp_max, *arrays):
    """Keep the points within temp_min..temp_max, after checking that both ends are there."""
    low = temp[0] if temp_min is None else temp_min
    high = temp[-1] if temp_max is None else temp_max
    _covers(temp, low, high, "temperature range")
    slack = _tolerance(temp)
    keep = (temp >= low - slack) & (temp <= high + slack)
    return [temp[keep]] + [array[keep] for array in arrays]


def _increasing(axis, what):
    if np.any(np.diff(axis) < 0) or axis[-1] <= axis[0]:
        raise MeasureError(f"{what}: scale does not increase")


def _window(t, y, t0, t1, what):
    """The samples of y inside [t0, t1], with both ends interpolated."""
    _increasing(t, what)
    if not t1 > t0:
        raise MeasureError(f"{what}: empty window {t0:g} to {t1:g}")
    _covers(t, t0, t1, what)
    inside = (t > t0) & (t < t1)
    times = np.concatenate(([t0], t[inside], [t1]))
    values = np.concatenate(([np.interp(t0, t, y)], y[inside], [np.interp(t1, t, y)]))
    return times, values


def _window_mean(t, y, t0, t1, what):
    times, values = _window(t, y, t0, t1, what)
    return trapezoid(values, times) / (t1 - t0)


# ==============================================================
# Trim and supply
# ==============================================================
def trim_gain(temp, ratio, t1, t2):
    """Gain A (C per unit of D) and offset B of T = A*D + B through the trim points."""
    temp, ratio = _arrays(temp, ratio, what="trim")
    temp, ratio = _by_temperature(temp, ratio)
    _covers(temp, min(t1, t2), max(t1, t2), "trim points")
    if t1 == t2:
        raise MeasureError("trim points coincide")
    d1, d2 = np.interp([t1, t2], temp, ratio)
    if (d2 - d1) * (t2 - t1) <= 0:
        raise MeasureError(f"ratio falls with temperature ({d1:.6g} at {t1:g} C, {d2:.6g} at {t2:g} C): a swapped sign")
    gain = (t2 - t1) / (d2 - d1)
    return gain, t1 - gain * d1


def trim_error(temp, ratio, t1, t2, temp_min=None, temp_max=None):
    """Largest |decoded T - T| after the two-point trim, over temp_min..temp_max."""
    temp, ratio = _arrays(temp, ratio, what="trim")
    temp, ratio = _by_temperature(temp, ratio)
    temp, ratio = _in_range(temp, temp_min, temp_max, ratio)
    gain, offset = trim_gain(temp, ratio, t1, t2)
    return float(np.max(np.abs(gain * ratio + offset - temp)))


def ptat_slope(temp, ratio, temp_min=None, temp_max=None):
    """Least-squares dD/dT; a falling ratio is a swapped sign."""
    temp, ratio = _arrays(temp, ratio, what="slope")
    temp, ratio = _by_temperature(temp, ratio)
    temp, ratio = _in_range(temp, temp_min, temp_max, ratio)
    if temp[-1] <= temp[0]:
        raise MeasureError("slope: a single temperature")
    slope = np.polyfit(temp, ratio, 1)[0]
    if slope <= 0:
        raise MeasureError(f"ratio falls with temperature (dD/dT = {slope:.4g} per C): a swapped sign")
    return float(slope)


def supply_shift(temp, ratio_lo, ratio_hi, t1, t2, temp_min=None, temp_max=None):
    """Largest decoded temperature shift, C, with the gain trimmed on ratio_lo."""
    temp, ratio_lo, ratio_hi = _arrays(temp, ratio_lo, ratio_hi, what="supply")
    temp, ratio_lo, ratio_hi = _by_temperature(temp, ratio_lo, ratio_hi)
    temp, ratio_lo, ratio_hi = _in_range(temp, temp_min, temp_max, ratio_lo, ratio_hi)
    gain, _ = trim_gain(temp, ratio_lo, t1, t2)
    return float(np.max(np.abs(ratio_hi - ratio_lo)) * abs(gain))


def offset_shift(temp, dxy_lo, dxy_hi, temp_min=None, temp_max=None):
    """Largest |V(x) - V(y)| change between the supply ends, uV."""
    temp, dxy_lo, dxy_hi = _arrays(temp, dxy_lo, dxy_hi, what="offset shift")
    temp, dxy_lo, dxy_hi = _by_temperature(temp, dxy_lo, dxy_hi)
    temp, dxy_lo, dxy_hi = _in_range(temp, temp_min, temp_max, dxy_lo, dxy_hi)
    return float(np.max(np.abs(dxy_hi - dxy_lo)) * 1e6)


# ==============================================================
# Ripple
# ==============================================================
def window_ratio(t, ip, ir, t0, t1, what="ratio"):
    """mean(ip)/mean(ir) over [t0, t1], trapezoid."""
    t, ip, ir = _arrays(t, ip, ir, what=what)
    mean_ip = _window_mean(t, ip, t0, t1, what)
    mean_ir = _window_mean(t, ir, t0, t1, what)
    if mean_ip <= 0 or mean_ir <= 0:
        raise MeasureError(f"{what}: mean currents {mean_ip:.4g} A and {mean_ir:.4g} A; both must be positive")
    return float(mean_ip / mean_ir)


def ripple_shift(quiet, aggressed, clk_f, periods=12, average=4):
    """Shift of the averaged ratio under the aggressors, percent.

    quiet and aggressed are (t, ip, ir). Each run must reach periods/clk_f;
    the mean is taken over the last `average` whole clock periods before it.
    Returns (shift_pct, d_quiet, d_aggressed).
    """
    if not (clk_f > 0 and 0 < average <= periods):
        raise MeasureError(f"ripple: clock {clk_f:g} Hz, {average} of {periods} periods")
    end = periods / clk_f
    start = (periods - average) / clk_f
    d_quiet = window_ratio(*quiet, start, end, what="quiet run")
    d_aggressed = window_ratio(*aggressed, start, end, what="aggressed run")
    return 100 * abs(d_aggressed / d_quiet - 1), d_quiet, d_aggressed


# ==============================================================
# Start-up
# ==============================================================
def startup_error(t, ip, ir, vsrc, ip_dc, ir_dc, vdd, vdd_min, ramp_t, settle_t):
    """Distance of the currents from their DC values settle_t after the source crosses vdd_min.

    Returns a dict: ratio_err_pct, iptat_err_pct, iref_err_pct, t_check_us.
    """
    t, ip, ir, vsrc, ip_dc, ir_dc = _arrays(t, ip, ir, vsrc, ip_dc, ir_dc, what="start-up")
    _increasing(t, "start-up")
    if not (vdd >= vdd_min > 0 and ramp_t > 0 and settle_t > 0):
        raise MeasureError(f"start-up: vdd {vdd:g}, vdd_min {vdd_min:g}, ramp {ramp_t:g} s, settle {settle_t:g} s")

    # crossing of vdd_min
    t_cross = ramp_t * vdd_min / vdd
    t_check = t_cross + settle_t
    if t[-1] < t_check * (1 - 1e-9):
        raise MeasureError(f"start-up: the waveform ends at {t[-1] * 1e6:.4g} us, before the check at {t_check * 1e6:.4g} us")
    reached = np.flatnonzero(vsrc >= vdd_min * (1 - 1e-6))
    if not reached.size:
        raise MeasureError(f"start-up: the source never reaches vdd_min = {vdd_min:g} V")
    k = reached[0]
    seen = t[k] if k == 0 else np.interp(vdd_min, vsrc[k - 1:k + 1], t[k - 1:k + 1])
    if abs(seen - t_cross) > 0.02 * ramp_t:
        raise MeasureError(f"start-up: the source crosses {vdd_min:g} V at {seen * 1e6:.4g} us,"
                           f" ramp_t*vdd_min/vdd gives {t_cross * 1e6:.4g} us")

    # final values
    final = {}
    for name, column in (("ip_dc", ip_dc), ("ir_dc", ir_dc)):
        if column[0] <= 0 or np.ptp(column) > 1e-9 * abs(column[0]):
            raise MeasureError(f"start-up: {name} must be a positive constant column")
        final[name] = column[0]

    ip_t, ir_t = np.interp(t_check, t, ip), np.interp(t_check, t, ir)
    if ir_t == 0:
        raise MeasureError("start-up: no reference current at the check")
    ratio_dc = final["ip_dc"] / final["ir_dc"]
    return {
        "ratio_err_pct": float(100 * abs(ip_t / ir_t - ratio_dc) / ratio_dc),
        "iptat_err_pct": float(100 * abs(ip_t - final["ip_dc"]) / final["ip_dc"]),
        "iref_err_pct": float(100 * abs(ir_t - final["ir_dc"]) / final["ir_dc"]),
        "t_check_us": float(t_check * 1e6),
    }


# ==============================================================
# Loop gain
# ==============================================================
def tian_loop_gain(v1, i2):
    """Loop gain from the two runs of a double injection.

    v1: V(a) with Vi (b to a, 1 V) in the loop; i2: i(Vi) with 1 A into a.
    T = (Tv*Ti - 1)/(Tv + Ti + 2), Tv = -v1/(v1+1), Ti = -(1+i2)/i2,
    which reduces to the form below and so has no pole at v1 = -1 or i2 = 0.
    """
    v1 = np.asarray(v1, dtype=complex)
    i2 = np.asarray(i2, dtype=complex)
    denominator = i2 - v1 - 1
    if v1.shape != i2.shape or not np.all(np.isfinite(v1)) or not np.all(np.isfinite(i2)):
        raise MeasureError("loop gain: runs of unequal length or with NaN")
    if np.any(denominator == 0):
        raise MeasureError("loop gain: infinite at some frequency (i2 = v1 + 1)")
    return (v1 - i2) / denominator


def phase_margin(freq, loop_gain):
    """Phase margin at |T| = 1, unity-gain frequency and low-frequency gain.

    The phase is unwrapped from the lowest frequency. Where |T| crosses 1
    more than once, the smallest margin is returned with its frequency.
    Returns (pm_deg, ugf_hz, dc_gain_db).
    """
    freq = np.asarray(freq, dtype=float)
    gain = np.asarray(loop_gain, dtype=complex)
    if freq.ndim != 1 or freq.shape != gain.shape or len(freq) < 2:
        raise MeasureError("loop gain: frequency and gain of unequal length or too short")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(gain))):
        raise MeasureError("loop gain: NaN or infinite value")
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise MeasureError("loop gain: frequencies must be positive and rising")
    if np.any(gain == 0):
        raise MeasureError("loop gain: zero at some frequency")

    # feedback sign
    if gain[0].real <= 0:
        raise MeasureError(f"loop gain at {freq[0]:g} Hz is {gain[0]:.4g}: positive feedback (a swapped sign)")
    magnitude = np.abs(gain)
    if magnitude[0] <= 1:
        raise MeasureError(f"loop gain at {freq[0]:g} Hz is {magnitude[0]:.4g}, not above 1")

    # crossings of |T| = 1
    level = np.log(magnitude)
    phase = np.unwrap(np.angle(gain))
    log_freq = np.log(freq)
    crossings = np.flatnonzero(np.sign(level[:-1]) != np.sign(level[1:]))
    if not crossings.size:
        raise MeasureError(f"|T| stays above 1 up to {freq[-1]:g} Hz: the sweep is truncated")
    margins = []
    for k in crossings:
        fraction = level[k] / (level[k] - level[k + 1])
        ugf = math.exp(log_freq[k] + fraction * (log_freq[k + 1] - log_freq[k]))
        margin = 180 + math.degrees(phase[k] + fraction * (phase[k + 1] - phase[k]))
        margins.append((margin, ugf))
    margin, ugf = min(margins)
    return margin, ugf, float(20 * math.log10(magnitude[0]))


# ==============================================================
# Channel transient
# ==============================================================
def crossings(t, y, threshold, falling):
    """Times where y crosses threshold, downward if falling else upward, interpolated."""
    t, y = _arrays(t, y, what="crossings")
    _increasing(t, "crossings")
    above = y > threshold
    k = np.flatnonzero(above[:-1] & ~above[1:]) if falling else np.flatnonzero(~above[:-1] & above[1:])
    return t[k] + (threshold - y[k]) * (t[k + 1] - t[k]) / (y[k + 1] - y[k])


def count_decisions(t, clk, bs, t_release, n, threshold):
    """Ones of bs at the first n falling crossings of clk strictly after t_release."""
    t, clk, bs = _arrays(t, clk, bs, what="decisions")
    edges = crossings(t, clk, threshold, falling=True)
    edges = edges[edges > t_release]
    if len(edges) < n:
        raise MeasureError(f"decisions: {len(edges)} falling clock edges after {t_release:g} s, {n} needed")
    return int(np.count_nonzero(np.interp(edges[:n], t, bs) > threshold))


def average_power(t, v, i, t0, t1):
    """Time average of v*i over [t0, t1], trapezoid."""
    t, v, i = _arrays(t, v, i, what="power")
    return float(_window_mean(t, v * i, t0, t1, "power"))


def window_range(t, y, t0, t1):
    """(min, max) of y over [t0, t1]."""
    t, y = _arrays(t, y, what="range")
    _, values = _window(t, y, t0, t1, "range")
    return float(np.min(values)), float(np.max(values))


def peak_to_peak(t, y, t0, t1):
    """max - min of y over [t0, t1]."""
    low, high = window_range(t, y, t0, t1)
    return high - low
