# ==============================================================
# parameters.py  Model parameters from block-bench results
# ==============================================================
import math
import re

import numpy as np
from scipy.integrate import trapezoid

from lugatherm.measure import MeasureError


def _finite(*arrays, what, least=2):
    values = [np.asarray(array, dtype=float).reshape(-1) for array in arrays]
    if any(value.size != values[0].size for value in values):
        raise MeasureError(f"{what}: arrays of unequal length")
    if values[0].size < least:
        raise MeasureError(f"{what}: {values[0].size} points, at least {least} needed")
    if not all(np.all(np.isfinite(value)) for value in values):
        raise MeasureError(f"{what}: NaN or infinite value")
    return values


# ==============================================================
# DC sweeps
# ==============================================================
def sweep_line(x, y, x0, span, what="sweep"):
    """Slope of y over x and y at x0, from a least-squares line.

    The sweep must reach x0 - span and x0 + span. vint moves about 1.5
    steps either side of its level, so the chord over the sweep is the
    slope that matters; a sweep bent by more than 10 % of its range (a
    device leaving saturation, a point on a false branch) raises.
    """
    x, y = _finite(x, y, what=what, least=3)
    if not span > 0:
        raise MeasureError(f"{what}: span {span:g}")
    tolerance = 1e-6 * span
    if x.min() > x0 - span + tolerance or x.max() < x0 + span - tolerance:
        raise MeasureError(f"{what}: sweep covers {x.min():g} to {x.max():g}, {x0 - span:g} to {x0 + span:g} needed")
    slope, intercept = np.polyfit(x - x0, y, 1)
    spread = np.ptp(y)
    if spread > 0 and np.max(np.abs(slope * (x - x0) + intercept - y)) > 0.1 * spread + 1e-15:
        raise MeasureError(f"{what}: the sweep is not a line about {x0:g}")
    return float(slope), float(intercept)


# ==============================================================
# Comparator
# ==============================================================
def switch_threshold(inputs, decisions, what="threshold"):
    """Input at which the decisions change from 0 to 1, and the bracket's width.

    Every 0 must lie below every 1; a 1 below a 0 is a swapped sign or an
    undecided comparator.
    """
    inputs, decisions = _finite(inputs, decisions, what=what)
    if not np.all((decisions == 0) | (decisions == 1)):
        raise MeasureError(f"{what}: decisions must be 0 or 1")
    zeros, ones = inputs[decisions == 0], inputs[decisions == 1]
    if not zeros.size or not ones.size:
        raise MeasureError(f"{what}: no change of decision between {inputs.min():g} and {inputs.max():g}")
    if zeros.max() >= ones.min():
        raise MeasureError(f"{what}: a 1 at {ones.min():g} lies below a 0 at {zeros.max():g}")
    return float((zeros.max() + ones.min()) / 2), float(ones.min() - zeros.max())


def aperture_offset(threshold_up, slope_up, threshold_down, slope_down):
    """Sampling instant after the clock edge and offset at it, from thresholds on two ramps.

    A comparator that samples its input t_a after the edge decides 1 when
    v(edge) + slope*t_a > v_offset, so its threshold on v(edge) is
    v_offset - slope*t_a. The rising ramp must have the positive slope.
    """
    values = [threshold_up, slope_up, threshold_down, slope_down]
    if not all(math.isfinite(value) for value in values):
        raise MeasureError("aperture: NaN or infinite value")
    if not slope_up > 0 > slope_down:
        raise MeasureError(f"aperture: slopes {slope_up:g} and {slope_down:g} V/s; the first must rise, the second fall")
    aperture = (threshold_down - threshold_up) / (slope_up - slope_down)
    return float(aperture), float(threshold_up + slope_up * aperture)


def regeneration(overdrive, delay, what="regeneration"):
    """Time constant and the line of delay = t_1 - tau*ln(overdrive/overdrive_1).

    Returns (tau, delay at the smallest overdrive, smallest overdrive).
    A delay that falls as the overdrive shrinks raises.
    """
    overdrive, delay = _finite(overdrive, delay, what=what)
    if np.any(overdrive <= 0) or np.any(delay <= 0):
        raise MeasureError(f"{what}: overdrives and delays must be positive")
    if np.ptp(np.log(overdrive)) == 0:
        raise MeasureError(f"{what}: a single overdrive")
    slope, intercept = np.polyfit(np.log(overdrive), delay, 1)
    if slope >= 0:
        raise MeasureError(f"{what}: the delay does not grow as the overdrive shrinks (slope {slope:g} s)")
    smallest = float(overdrive.min())
    return float(-slope), float(slope * math.log(smallest) + intercept), smallest


def metastable_window(tau, delay, overdrive, available):
    """Input below which a decision resolves later than `available` after the edge, V."""
    if not (tau > 0 and delay > 0 and overdrive > 0 and available > 0):
        raise MeasureError(f"window: tau {tau:g}, delay {delay:g}, overdrive {overdrive:g}, time {available:g}")
    if delay >= available:
        raise MeasureError(f"window: a decision at {overdrive:g} V already takes {delay:g} s of {available:g} s")
    exponent = -(available - delay) / tau
    return overdrive * math.exp(exponent) if exponent > -700 else 0.0


# ==============================================================
# Integrator node
# ==============================================================
def node_capacitance(freq, current_imag, what="capacitance"):
    """Capacitance of a node driven by 1 V AC, from the imaginary part of the current it draws."""
    if not freq > 0:
        raise MeasureError(f"{what}: frequency {freq:g}")
    if not math.isfinite(current_imag):
        raise MeasureError(f"{what}: NaN current")
    capacitance = -current_imag / (2 * math.pi * freq)
    if capacitance <= 0:
        raise MeasureError(f"{what}: {capacitance:g} F; the current must lag the drive (a swapped sign?)")
    return capacitance


# ==============================================================
# Noise contributions
# ==============================================================
# OTA devices: pairs, tails, loads, second stages and their sinks
OTA_NAMES = re.compile(r"^x(mn|mt|ml|mo|ms)")
OTA_BLOCKS = ("xptat", "xctat")


def device_densities(vectors):
    """Output noise density of each device, V^2/Hz, from a noise1 plot read by read_raw.

    ngspice writes each device's total and then its mechanisms under the
    total's name plus "." or "_" and a suffix, so a vector whose name
    extends another's that way is a mechanism and is left out. Keys are the
    device paths without the kit's model element (m.xbias.x26, q.xbias.x1,
    r.xbias.x2.x0.rend1). The devices must add up to onoise_spectrum.
    """
    if "onoise_spectrum" not in vectors or "frequency" not in vectors:
        raise MeasureError("noise: no onoise_spectrum or frequency vector")
    total = np.asarray(vectors["onoise_spectrum"], dtype=float) ** 2
    names = {name for name in vectors if name.startswith("onoise") and name != "onoise_spectrum"}

    def mechanism(name):
        return any(name[:k] in names for k in range(len(name)) if name[k] in "._")

    devices = {}
    for name in sorted(names):
        if mechanism(name):
            continue
        key = name[len("onoise"):].lstrip("._")
        if key[:2] in ("m.", "q."):
            key = key.rpartition(".")[0]
        if not key or key in devices:
            raise MeasureError(f"noise: device name {name} is empty or repeated")
        devices[key] = np.asarray(vectors[name], dtype=float) ** 2
    if not devices:
        raise MeasureError("noise: no device contributions (pts_per_summary missing?)")
    summed = np.sum(list(devices.values()), axis=0)
    if np.any(np.abs(summed - total) > 1e-6 * total + 1e-300):
        worst = float(np.max(np.abs(summed / np.where(total > 0, total, 1) - 1)))
        raise MeasureError(f"noise: device contributions miss onoise_spectrum by {worst:.3g}")
    return devices


def device_group(key, prefix, flat_devices=None, ota_nets=(), vbn="vbn", gate_lines=("vgp", "vgc")):
    """resistors, mirrors or amplifiers, for a device key of device_densities.

    Resistors are the kit resistors' linear heads. The schematic keeps
    hierarchical names, so an amplifier is an XMN, XMT, XML, XMO or XMS
    device of the PTAT or CTAT loop. The extracted cell is flat and its
    devices are numbered, so the device's nets decide there (flat_devices:
    instance -> (drain, gate, source)): an amplifier touches a net inside an
    OTA (ota_nets) or is a vbn-biased sink on a gate line, the second
    stages' loads. The pnp devices and every other transistor count as
    mirrors.
    """
    kind, _, path = key.partition(".")
    if kind not in ("m", "q", "r"):
        raise MeasureError(f"noise: device {key} is neither a transistor nor a resistor")
    parts = path.split(".")
    if parts[0] != prefix or len(parts) < 2:
        raise MeasureError(f"noise: device {key} is not inside {prefix}")
    if kind == "r":
        return "resistors"
    if kind == "q":
        return "mirrors"
    if flat_devices is None:
        if len(parts) >= 3 and parts[1] in OTA_BLOCKS and OTA_NAMES.match(parts[2]):
            return "amplifiers"
        return "mirrors"
    if len(parts) != 2 or parts[1] not in flat_devices:
        raise MeasureError(f"noise: device {key} is not in the flat netlist")
    drain, gate, source = flat_devices[parts[1]]
    if {drain, gate, source} & set(ota_nets):
        return "amplifiers"
    if gate == vbn and {drain, source} & set(gate_lines):
        return "amplifiers"
    return "mirrors"


# ==============================================================
# Netlists
# ==============================================================
def logical_lines(text):
    """SPICE lines with their + continuations joined, comments dropped."""
    lines = []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise MeasureError("netlist: a continuation line opens the text")
            lines[-1] += " " + stripped[1:]
        else:
            lines.append(stripped)
    return lines


def subcircuits(text):
    """{name: (ports, instance lines)} of every .subckt in the text, lower case."""
    result = {}
    current = None
    for line in logical_lines(text):
        fields = line.lower().split()
        if fields[0] == ".subckt":
            if current is not None:
                raise MeasureError(f"netlist: .subckt {fields[1]} inside .subckt {current}")
            current = fields[1]
            result[current] = ([field for field in fields[2:] if "=" not in field], [])
        elif fields[0] == ".ends":
            if current is None:
                raise MeasureError("netlist: .ends outside a .subckt")
            current = None
        elif current is not None:
            result[current][1].append(line)
    if current is not None:
        raise MeasureError(f"netlist: .subckt {current} has no .ends")
    return result


def instance_nets(line):
    """(name, nets, model) of an X line; the model is the last field without '='."""
    fields = [field for field in line.lower().split() if "=" not in field]
    if len(fields) < 3 or not fields[0].startswith("x"):
        raise MeasureError(f"netlist: {line!r} is not a subcircuit instance")
    return fields[0], fields[1:-1], fields[-1]


def resistor_paths(cells, root, prefix, model=re.compile(r"res_xhigh_po")):
    """Kit resistors under cell root, instantiated as prefix.

    Returns [(path, cell, instance, (node a, node b), kind)], kind being the
    model with its size parameters, so equal units can share one measured
    resistance.
    """
    found = []

    def walk(cell, path, depth):
        if depth > 20:
            raise MeasureError(f"netlist: {cell} nests too deep")
        if cell not in cells:
            raise MeasureError(f"netlist: no .subckt {cell}")
        for line in cells[cell][1]:
            if not line.lower().startswith("x"):
                continue
            name, nets, target = instance_nets(line)
            if model.search(target):
                sizes = " ".join(sorted(field for field in line.lower().split()[1:] if "=" in field))
                found.append(("%s.%s" % (path, name), cell, name, (nets[0], nets[1]), (target + " " + sizes).strip()))
            elif target in cells:
                walk(target, "%s.%s" % (path, name), depth + 1)

    walk(root, prefix, 0)
    if not found:
        raise MeasureError(f"netlist: no kit resistor under {root}")
    return found


def flat_mos(cells, cell):
    """{instance: (drain, gate, source)} of the MOS devices of one flat cell."""
    if cell not in cells:
        raise MeasureError(f"netlist: no .subckt {cell}")
    devices = {}
    for line in cells[cell][1]:
        if not line.lower().startswith("x"):
            continue
        name, nets, target = instance_nets(line)
        if re.search(r"[np]fet", target):
            if len(nets) != 4:
                raise MeasureError(f"netlist: MOS {name} has {len(nets)} nets")
            devices[name] = tuple(nets[:3])
    return devices


def with_injections(text, resistors):
    """The netlist text with a 0 A current source across each listed resistor, AC 0.

    The source of resistor instance R in a cell is named I<R>, written
    after the instance, so its path is the resistor's path with the I.
    """
    by_cell = {}
    for _, cell, name, (node_a, node_b), _ in resistors:
        by_cell.setdefault(cell, {})[name] = (node_a, node_b)
    out = []
    current = None
    pending = None
    for line in text.splitlines():
        stripped = line.strip()
        if pending and not stripped.startswith("+"):
            out.append(pending)
            pending = None
        out.append(line)
        fields = stripped.lower().split()
        if not fields:
            continue
        if fields[0] == ".subckt":
            current = fields[1]
        elif fields[0] == ".ends":
            current = None
        elif current in by_cell and fields[0] in by_cell[current]:
            node_a, node_b = by_cell[current][fields[0]]
            pending = "I%s %s %s DC 0 AC 0" % (fields[0], node_a, node_b)
    if pending:
        out.append(pending)
    added = sum(1 for line in out if re.match(r"^Ix\S+ \S+ \S+ DC 0 AC 0$", line))
    wanted = len({(cell, name) for _, cell, name, _, _ in resistors})
    if added != wanted:
        raise MeasureError(f"netlist: {added} injection sources written for {wanted} resistors")
    return "\n".join(out) + "\n"


# ==============================================================
# Edge charges of the integrator node
# ==============================================================
def window_charge(t, current, t0, t1):
    """Charge of a current over [t0, t1], trapezoid, with both ends interpolated."""
    t, current = _finite(t, current, what="charge")
    if np.any(np.diff(t) < 0):
        raise MeasureError("charge: time does not increase")
    if not t0 < t1 or t0 < t[0] or t1 > t[-1]:
        raise MeasureError(f"charge: window {t0:g} to {t1:g} s outside the run ({t[0]:g} to {t[-1]:g} s)")
    inside = (t > t0) & (t < t1)
    times = np.concatenate(([t0], t[inside], [t1]))
    values = np.concatenate(([np.interp(t0, t, current)], current[inside], [np.interp(t1, t, current)]))
    return float(trapezoid(values, times))


def edge_charges(first, second):
    """Charges at the clock edges from half-period residuals of a held-vint run.

    first: (previous pulse, pulse, level, charge) over the half period that
    opens with clk falling; second: (pulse, level, charge) over the half
    that opens with clk rising. Where the pulse stays, the first half holds
    the comparator's precharge kick alone; where it starts or ends, the
    switch-over adds to it, read as a line over the levels.
    """
    stays = [item for item in first if item[0] == item[1]]
    if not stays or not second:
        raise MeasureError("edge charges: no half period with a steady pulse")
    for item in list(first) + list(second):
        if not all(math.isfinite(value) for value in item):
            raise MeasureError("edge charges: NaN in the residuals")
    kick_fall = float(np.mean([item[3] for item in stays]))
    result = {"kick_fall": kick_fall, "kick_rise": float(np.mean([item[2] for item in second]))}
    for name, previous, pulse in (("stay_low", 0, 0), ("stay_high", 1, 1)):
        values = [item[3] for item in stays if item[:2] == (previous, pulse)]
        if not values:
            raise MeasureError(f"edge charges: no half period of pulses {previous}, {pulse}")
        result[name] = float(np.mean(values))
    for name, previous, pulse in (("switch_on", 0, 1), ("switch_off", 1, 0)):
        points = [(item[2], item[3] - kick_fall) for item in first if item[:2] == (previous, pulse)]
        levels = sorted({level for level, _ in points})
        if len(levels) < 2:
            raise MeasureError(f"edge charges: {name} seen at {len(levels)} levels, two needed")
        slope, intercept = np.polyfit([level for level, _ in points], [charge for _, charge in points], 1)
        result[name] = float(intercept)
        result[name + "_slope"] = float(slope)
    return result


def ramp_jump(t, v, t_edge, t_start, t_end):
    """Step of v at t_edge: the line fitted over [t_start, t_end], at t_edge, less v at t_edge."""
    t, v = _finite(t, v, what="jump")
    if not (t_edge < t_start < t_end):
        raise MeasureError(f"jump: window {t_start:g} to {t_end:g} s must follow the edge at {t_edge:g} s")
    if t_edge < t[0] or t_end > t[-1]:
        raise MeasureError(f"jump: the run covers {t[0]:g} to {t[-1]:g} s, {t_edge:g} to {t_end:g} s needed")
    inside = (t >= t_start) & (t <= t_end)
    if np.count_nonzero(inside) < 3:
        raise MeasureError("jump: fewer than three points in the fit window")
    slope, intercept = np.polyfit(t[inside] - t_edge, v[inside], 1)
    return float(intercept - np.interp(t_edge, t, v))


def latch_decisions(text, vdd, what="decisions"):
    """Bisection steps of the offset bench, as (input difference, decision) arrays.

    Each line "decision K DIFF RAISE_IDLE LOWER_IDLE RAISE_END LOWER_END"
    holds the inverter outputs before the judged edge, where both must be
    low (precharged), and just before the next falling edge, where exactly
    one must be high. Any other line is an error.
    """
    low, high = vdd / 4, 3 * vdd / 4
    inputs, decisions = [], []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 7 or fields[0] != "decision":
            raise MeasureError(f"{what}:{number}: not a decision line: {line!r}")
        try:
            step = int(float(fields[1]))
            difference, raise_idle, lower_idle, raise_end, lower_end = (float(field) for field in fields[2:])
        except ValueError:
            raise MeasureError(f"{what}:{number}: not a number in {line!r}") from None
        if step != len(inputs):
            raise MeasureError(f"{what}:{number}: step {step}, {len(inputs)} expected")
        if not all(math.isfinite(value) for value in (difference, raise_idle, lower_idle, raise_end, lower_end)):
            raise MeasureError(f"{what}:{number}: NaN or infinite value")
        if max(raise_idle, lower_idle) > low:
            raise MeasureError(f"{what}:{number}: outputs not precharged before the edge")
        if max(raise_end, lower_end) < high or min(raise_end, lower_end) > low:
            raise MeasureError(f"{what}:{number}: decision unresolved ({raise_end:.3g} V, {lower_end:.3g} V)")
        inputs.append(difference)
        decisions.append(int(raise_end > lower_end))
    if not inputs:
        raise MeasureError(f"{what}: no decision lines")
    return np.array(inputs), np.array(decisions)
