# ==============================================================
# measure.py  Figures from ngspice wrdata tables
# ==============================================================
import math
import re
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


def _constant(column, name, positive=True):
    """The value of a column that the deck wrote as a constant."""
    if np.ptp(column) > 1e-9 * max(abs(column[0]), 1e-30) or (positive and column[0] <= 0):
        raise MeasureError(f"{name} must be a {'positive ' if positive else ''}constant column")
    return float(column[0])


def _settled_from(t, inside):
    """First sample from which every later one is inside, or None if the last is not."""
    if not inside[-1]:
        return None
    outside = np.flatnonzero(~inside)
    return float(t[0] if not outside.size else t[outside[-1] + 1])


def branch_time(t, ip, ir, vos, ip_dc, ir_dc, vos_dc, t_cross, current_tol, vos_tol):
    """Time from t_cross to the working branch, s, and whether the run ends on it.

    The cell is on its working branch where k*Iptat and Iref are each within
    current_tol of their DC values and V(Rp) - VT*ln(8) is within vos_tol of
    its DC value. It reaches the branch at the first sample from which every
    later one is on it. A run that ends off the branch gives its own end less
    t_cross, which the true time exceeds, and False.
    """
    t, ip, ir, vos, ip_dc, ir_dc, vos_dc = _arrays(t, ip, ir, vos, ip_dc, ir_dc, vos_dc, what="branch")
    _increasing(t, "branch")
    if not (current_tol > 0 and vos_tol > 0):
        raise MeasureError(f"branch: tolerances {current_tol:g} and {vos_tol:g} V")
    _covers(t, t_cross, t_cross, "branch: vdd_min crossing")
    ip_final = _constant(ip_dc, "branch: ip_dc")
    ir_final = _constant(ir_dc, "branch: ir_dc")
    vos_final = _constant(vos_dc, "branch: vos_dc", positive=False)

    inside = ((np.abs(ip / ip_final - 1) <= current_tol) & (np.abs(ir / ir_final - 1) <= current_tol)
              & (np.abs(vos - vos_final) <= vos_tol))
    t_on = _settled_from(t, inside)
    if t_on is None:
        return float(t[-1] - t_cross), False
    return t_on - t_cross, True


def recovery_time(t, ip, ir, vsrc, ip_dc, ir_dc, vdd_min, tol=0.01):
    """Return to the DC values after a dip of the source.

    Measured from the source's last rise through vdd_min to the first sample
    from which k*Iptat, Iref and their ratio all stay within tol of their DC
    values. The cell must be within tol where the source leaves its top
    before the dip, and the waveform must end within it. Returns a dict: recovery_us, dip_floor_v,
    iptat_floor_pct (the lowest k*Iptat, percent of its DC value).
    """
    t, ip, ir, vsrc, ip_dc, ir_dc = _arrays(t, ip, ir, vsrc, ip_dc, ir_dc, what="recovery")
    _increasing(t, "recovery")
    if not (vdd_min > 0 and tol > 0):
        raise MeasureError(f"recovery: vdd_min {vdd_min:g} V, tolerance {tol:g}")
    ip_final = _constant(ip_dc, "recovery: ip_dc")
    ir_final = _constant(ir_dc, "recovery: ir_dc")

    # dip of the source
    above = vsrc >= vdd_min * (1 - 1e-6)
    falls = np.flatnonzero(above[:-1] & ~above[1:])
    rises = np.flatnonzero(~above[:-1] & above[1:])
    if not falls.size or not rises.size or rises[-1] < falls[0]:
        raise MeasureError(f"recovery: the source does not dip below vdd_min = {vdd_min:g} V and return")
    top = np.flatnonzero(vsrc[:falls[0] + 1] >= np.max(vsrc[:falls[0] + 1]) * (1 - 1e-6))[-1]
    t_fall = float(t[top])
    k = rises[-1]
    t_back = float(np.interp(vdd_min * (1 - 1e-6), vsrc[k:k + 2], t[k:k + 2]))

    # distance from the DC values
    ratio_final = ip_final / ir_final
    worst = np.maximum.reduce([np.abs(ip / ip_final - 1), np.abs(ir / ir_final - 1),
                               np.abs(ip / np.where(ir == 0, np.inf, ir) / ratio_final - 1)])
    inside = worst <= tol
    if not inside[top]:
        raise MeasureError(f"recovery: the currents are {100 * worst[top]:.3g} % off their DC values"
                           f" when the dip begins at {t_fall * 1e6:.4g} us")
    after = t >= t_back
    t_on = _settled_from(t[after], inside[after])
    if t_on is None:
        raise MeasureError(f"recovery: the currents are still {100 * worst[-1]:.3g} % off their DC values at the end,"
                           f" {(t[-1] - t_back) * 1e6:.4g} us after the source returns")
    return {
        "recovery_us": (t_on - t_back) * 1e6,
        "dip_floor_v": float(np.min(vsrc[(t >= t_fall) & (t <= t_back)])),
        "iptat_floor_pct": float(100 * np.min(ip[t >= t_fall]) / ip_final),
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


# ==============================================================
# Conversion framing
# ==============================================================
def release_edge(t, clk, rst, threshold, max_lag):
    """Falling clock crossing t_0 that releases the reset, and the fall of rst after it.

    rst must fall exactly once, and no later than max_lag after the last
    falling crossing of clk before it. Returns (t_0, t_rst).
    """
    t, clk, rst = _arrays(t, clk, rst, what="release")
    if not max_lag > 0:
        raise MeasureError(f"release: lag limit {max_lag:g} s")
    falls = crossings(t, rst, threshold, falling=True)
    rises = crossings(t, rst, threshold, falling=False)
    if falls.size != 1:
        raise MeasureError(f"release: rst falls {falls.size} times, once expected")
    if np.any(rises > falls[0]):
        raise MeasureError(f"release: rst rises again at {rises[rises > falls[0]][0]:g} s")
    edges = crossings(t, clk, threshold, falling=True)
    edges = edges[edges <= falls[0]]
    if not edges.size:
        raise MeasureError(f"release: no falling clock edge before rst falls at {falls[0]:g} s")
    lag = falls[0] - edges[-1]
    if lag > max_lag:
        raise MeasureError(f"release: rst falls {lag:.4g} s after the last falling clock edge, at most {max_lag:g} s allowed")
    return float(edges[-1]), float(falls[0])


def sampled_bits(t, clk, bs, t_start, n, threshold, margin):
    """bs at the first n rising crossings of clk after t_start, as 0 and 1.

    A sample within margin of threshold is undecided and raises, as does a
    waveform that ends before the n-th rising edge.
    """
    t, clk, bs = _arrays(t, clk, bs, what="samples")
    if n < 1 or not margin >= 0:
        raise MeasureError(f"samples: {n} samples, margin {margin:g}")
    edges = crossings(t, clk, threshold, falling=False)
    edges = edges[edges > t_start]
    if len(edges) < n:
        raise MeasureError(f"samples: {len(edges)} rising clock edges after {t_start:g} s, {n} needed")
    values = np.interp(edges[:n], t, bs)
    undecided = np.flatnonzero(np.abs(values - threshold) < margin)
    if undecided.size:
        k = undecided[0]
        raise MeasureError(f"samples: bs is {values[k]:.4g} at the rising edge {edges[k]:g} s, within {margin:g} of {threshold:g}")
    return (values > threshold).astype(int)


def count_samples(t, clk, bs, t_start, n, threshold, margin):
    """Ones of bs at the first n rising crossings of clk after t_start (sampled_bits)."""
    return int(np.count_nonzero(sampled_bits(t, clk, bs, t_start, n, threshold, margin)))


def counter_release(t_por, ts, sync_clocks, hold_clocks, rise=0.5):
    """Falling edge t_0 after the counter's hold, for a clock that falls at k*ts and rises at (k + rise)*ts.

    The counter takes sync_clocks rising edges to release its own reset,
    holds rst over hold_clocks more, drops it on the last of them, and the
    top retimes the release to the next falling edge.
    """
    if not (ts > 0 and t_por >= 0 and sync_clocks >= 0 and hold_clocks >= 1 and 0 < rise < 1):
        raise MeasureError(f"counter release: t_por {t_por:g} s, ts {ts:g} s, {sync_clocks} and {hold_clocks} clocks, "
                           f"rise at {rise:g} of the period")
    first = np.floor(t_por / ts - rise) + 1 + rise
    return float((first + sync_clocks + hold_clocks - 1 + (1 - rise)) * ts)


def bus_value(levels, threshold, margin):
    """Unsigned value of a bus, least significant bit first; an undecided bit raises."""
    levels = np.asarray(levels, dtype=float)
    if levels.ndim != 1 or not levels.size or not np.all(np.isfinite(levels)):
        raise MeasureError("bus: levels must be a non-empty row of finite voltages")
    undecided = np.flatnonzero(np.abs(levels - threshold) < margin)
    if undecided.size:
        k = undecided[0]
        raise MeasureError(f"bus: bit {k} at {levels[k]:.4g} V, within {margin:g} of {threshold:g}")
    return int(sum(1 << k for k, level in enumerate(levels) if level > threshold))


def edge_delays(references, edges, max_delay):
    """Delay of each edge after the latest reference time at or before it.

    An edge with no reference within max_delay before it raises: it belongs
    to another clock edge, or its reference is missing.
    """
    references = np.sort(np.asarray(references, dtype=float))
    edges = np.asarray(edges, dtype=float)
    if references.ndim != 1 or edges.ndim != 1:
        raise MeasureError("edge delays: times must be one-dimensional")
    if not (np.all(np.isfinite(references)) and np.all(np.isfinite(edges))):
        raise MeasureError("edge delays: NaN or infinite time")
    if not edges.size:
        raise MeasureError("edge delays: no edge")
    if not max_delay > 0:
        raise MeasureError(f"edge delays: limit {max_delay:g} s")
    index = np.searchsorted(references, edges, side="right") - 1
    if np.any(index < 0):
        raise MeasureError(f"edge delays: an edge at {edges[index < 0][0]:g} s precedes every reference")
    delays = edges - references[index]
    late = np.flatnonzero(delays > max_delay)
    if late.size:
        k = late[0]
        raise MeasureError(f"edge delays: the edge at {edges[k]:g} s comes {delays[k]:.4g} s after its reference,"
                           f" more than {max_delay:g} s")
    return delays


def pulse_skew(rise_delays, fall_delays):
    """Largest |rise delay - fall delay| over every pair of a pulse's edges."""
    rise = np.asarray(rise_delays, dtype=float)
    fall = np.asarray(fall_delays, dtype=float)
    if rise.ndim != 1 or fall.ndim != 1 or not rise.size or not fall.size:
        raise MeasureError("skew: both edges need at least one delay")
    if not (np.all(np.isfinite(rise)) and np.all(np.isfinite(fall))):
        raise MeasureError("skew: NaN or infinite delay")
    return float(max(abs(rise.max() - fall.min()), abs(fall.max() - rise.min())))


# ==============================================================
# Integrator power-up
# ==============================================================
def value_at(t, y, time):
    """y at time, interpolated; the waveform must reach it."""
    t, y = _arrays(t, y, what="value")
    _increasing(t, "value")
    _covers(t, time, time, "value")
    return float(np.interp(time, t, y))


def settle_time(t, y, level, band):
    """Time from which y stays within band of level to the end of the waveform.

    Returns t[0] if y never leaves the band; raises if y ends outside it.
    """
    t, y = _arrays(t, y, what="settling")
    _increasing(t, "settling")
    if not band > 0:
        raise MeasureError(f"settling: band {band:g}")
    distance = np.abs(y - level) - band
    if distance[-1] > 0:
        raise MeasureError(f"settling: {abs(y[-1] - level):.4g} from the level at the end ({t[-1]:g} s),"
                           f" band {band:g}")
    outside = np.flatnonzero(distance > 0)
    if not outside.size:
        return float(t[0])
    k = outside[-1]
    return float(t[k] + distance[k] * (t[k + 1] - t[k]) / (distance[k] - distance[k + 1]))


def ramp_capacitance(t, v, i, t0, t1):
    """Charge over [t0, t1] divided by the voltage change of the node it flows into."""
    t, v, i = _arrays(t, v, i, what="capacitance")
    times, current = _window(t, i, t0, t1, "capacitance")
    charge = trapezoid(current, times)
    step = np.interp(t1, t, v) - np.interp(t0, t, v)
    if charge <= 0:
        raise MeasureError(f"capacitance: charge {charge:.4g} C into the node; it must be positive")
    if step <= 0:
        raise MeasureError(f"capacitance: the node moves {step:.4g} V for {charge:.4g} C: a swapped sign")
    return float(charge / step)


# ==============================================================
# Mismatch runs
# ==============================================================
_FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
_ERROR = re.compile(r"^\s*error\b", re.IGNORECASE)


def log_figures(text):
    """Figures printed as "name = number" in a run's log, by name.

    Other lines are left alone. A figure printed twice or with a value that
    is not a finite number raises.
    """
    figures = {}
    for number, line in enumerate(text.splitlines(), 1):
        match = _FIGURE.match(line)
        if not match:
            continue
        name, field = match.groups()
        try:
            value = float(field)
        except ValueError:
            raise MeasureError(f"log line {number}: {name} = {field!r} is not a number") from None
        if not math.isfinite(value):
            raise MeasureError(f"log line {number}: {name} is {field}")
        if name in figures:
            raise MeasureError(f"log line {number}: {name} printed twice")
        figures[name] = value
    return figures


def sample_outcome(text, figure, retries="retries"):
    """(value, retries) of one mismatch sample's log, or None for a failed run.

    A run failed when its log holds an error line or lacks the figure. A run
    that printed the figure but not its retry count is garbled and raises.
    """
    if any(_ERROR.match(line) for line in text.splitlines()):
        return None
    figures = log_figures(text)
    if figure not in figures:
        return None
    if retries not in figures:
        raise MeasureError(f"{figure} printed without {retries}")
    count = figures[retries]
    if count < 0 or count != int(count):
        raise MeasureError(f"{retries} = {count:g} is not a count")
    return figures[figure], int(count)


def mismatch_summary(outcomes):
    """Spread and counts over the outcomes of a mismatch run.

    outcomes holds sample_outcome() results, None for a failed sample.
    Sigma is the sample standard deviation (n - 1). Returns a dict:
    samples, failed, retried, retries, mean, sigma, low, high.
    """
    outcomes = list(outcomes)
    if not outcomes:
        raise MeasureError("mismatch run: no samples")
    good = [outcome for outcome in outcomes if outcome is not None]
    if len(good) < 2:
        raise MeasureError(f"mismatch run: {len(good)} of {len(outcomes)} samples gave a value, at least 2 needed")
    values = np.array([value for value, _ in good], dtype=float)
    counts = np.array([count for _, count in good])
    if not np.all(np.isfinite(values)):
        raise MeasureError("mismatch run: NaN or infinite value")
    return {
        "samples": len(outcomes),
        "failed": len(outcomes) - len(good),
        "retried": int(np.count_nonzero(counts)),
        "retries": int(counts.sum()),
        "mean": float(values.mean()),
        "sigma": float(values.std(ddof=1)),
        "low": float(values.min()),
        "high": float(values.max()),
    }


def resistor_ratio_error(ratio, epsilon, a_over_k):
    """Current ratio D with Rp/Rn scaled by (1 + epsilon).

    With Iref = a*Iptat + b*Ictat and Ictat/Iptat proportional to Rp/Rn,
    1/D = a/k + (1/D - a/k)*(1 + epsilon). The CTAT share 1/D - a/k must be
    positive at every point.
    """
    ratio = np.asarray(ratio, dtype=float)
    if ratio.ndim != 1 or not ratio.size or not np.all(np.isfinite(ratio)):
        raise MeasureError("resistor ratio: ratios must be a finite, non-empty sweep")
    if not (a_over_k > 0 and epsilon > -1):
        raise MeasureError(f"resistor ratio: a/k = {a_over_k:g}, epsilon = {epsilon:g}")
    share = 1 / ratio - a_over_k
    if np.any(ratio <= 0) or np.any(share <= 0):
        raise MeasureError(f"resistor ratio: D from {ratio.min():.4g} to {ratio.max():.4g} leaves no CTAT share"
                           f" with a/k = {a_over_k:g}")
    return 1 / (a_over_k + share * (1 + epsilon))


def residual_shift(temp, ratio, ratio_reference, t1, t2, temp_min=None, temp_max=None):
    """Largest change of the trimmed residual, C, between two ratio sweeps.

    Each sweep gets its own two-point trim at t1 and t2; the figure is the
    largest |residual - reference residual| over temp_min..temp_max.
    """
    temp, ratio, ratio_reference = _arrays(temp, ratio, ratio_reference, what="residual shift")
    temp, ratio, ratio_reference = _by_temperature(temp, ratio, ratio_reference)
    temp, ratio, ratio_reference = _in_range(temp, temp_min, temp_max, ratio, ratio_reference)
    residuals = []
    for sweep in (ratio, ratio_reference):
        gain, offset = trim_gain(temp, sweep, t1, t2)
        residuals.append(gain * sweep + offset - temp)
    return float(np.max(np.abs(residuals[0] - residuals[1])))
