#!/usr/bin/env python3
# ==============================================================
# model_params.py  Model parameters from block simulations
# ==============================================================
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from lugatherm.measure import (MeasureError, crossings, edge_delays, ramp_capacitance, read_table, release_edge,
                               value_at)
from lugatherm.model import Params
from lugatherm.ngspice import SimulationError, echoed, run
from lugatherm.parameters import (aperture_offset, edge_charges, metastable_window, node_capacitance, ramp_jump,
                                  regeneration, sweep_line, switch_threshold, window_charge)

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19

# terminal sweeps about vcm
SWEEP_SPAN = 0.05
SWEEP_SHIFTS = (-0.05, -0.025, 0.0, 0.025, 0.05)
AC_FREQ = 1e3

# the top's wire estimate on vint and vcm, and its clock and rst drive
WIRE_C = 20e-15
DRIVE_R = 1e3
EDGE = 1e-9

# comparator: the decision judged is the last of COMPARE_CLOCKS, after
# ramps of the real slopes; bisection over +-COMPARE_RANGE about vcm
COMPARE_CLOCKS = 3
COMPARE_RANGE = 3e-3
COMPARE_STEPS = 11
COMPARE_STEP = 0.1e-9
COMPARE_AFTER_RISE = 30e-9
COMPARE_AFTER_FALL = 10e-9
COMPARE_MAX_STEP = 5e-9
SLOPE_WINDOW = 200e-9
SLOPE_GUARD = 20e-9
OVERDRIVES = (1e-3, 1e-4, 1e-5)

# release: the whole top through one reset clock and the first half
# period; the ramp is fitted from RELEASE_GUARD after t_0
RELEASE_RESET_CLOCKS = 1
RELEASE_GUARD = 40e-9

# steering: vint held at two levels about vcm, each through the
# pulses 0, 0, 1, 1, 0; charges over half periods from STEER_GUARD
# before each clock edge
STEER_LEVELS = (-0.04, 0.06)
STEER_PULSES = (0, 0, 1, 1, 0)
STEER_GUARD = 20e-9
FINE_STEP = 0.25e-9
FINE_AFTER_FALL = 10e-9
FINE_AFTER_RISE = 40e-9
MAX_STEP = 20e-9

# spare integrator for the charge ramp
RAMP_I = 1e-6
RAMP_T = 2e-6


# ==============================================================
# Run folder and corner
# ==============================================================
@dataclass
class Setup:
    run_dir: Path
    header: str
    netlist: str
    root: Path
    flat: bool              # the bias cell is the extracted, flat subcircuit
    listed: bool            # the netlist holds bias_cell itself
    values: dict            # the header's .param values and temp
    retries: int = 0        # operating points solved again

    @property
    def sep(self):
        return "_" if self.flat else "."

    @property
    def vdd(self):
        return self.values["vdd"]

    @property
    def temp(self):
        return self.values["temp"]

    @property
    def ts(self):
        return 1.0 / self.values["clk_f"]


def header_values(text):
    """The .param values and the last .temp of a signoff header."""
    values = {}
    for line in text.splitlines():
        match = re.match(r"^\s*\.param\s+(\w+)\s*=\s*(\S+)\s*$", line, re.I)
        if match:
            try:
                values[match.group(1).lower()] = float(match.group(2))
            except ValueError:
                raise MeasureError("header: .param %s = %r is not a number" % match.groups()) from None
        match = re.match(r"^\s*\.temp\s+(\S+)\s*$", line, re.I)
        if match:
            values["temp"] = float(match.group(1))
    for name in ("vdd", "src_r", "clk_f", "temp"):
        if name not in values:
            raise MeasureError("header: no %s" % name)
    return values


def setup(run_dir, header, netlist, root):
    """The corner and the shape of the netlist that signoff set up in run_dir."""
    text = Path(netlist).read_text()
    # The drawn bias cell comes as one flat subcircuit whose inner nets keep
    # the schematic's names with "_" for the hierarchy; a configuration
    # that lists the children instead gets the parent from blocks/.
    flat = not re.search(r"(?im)^\s*\.subckt\s+ptat_loop\b", text)
    listed = re.search(r"(?im)^\s*\.subckt\s+bias_cell\b", text) is not None
    return Setup(Path(run_dir).resolve(), str(Path(header).resolve()), str(Path(netlist).resolve()),
                 Path(root).resolve(), flat, listed, header_values(Path(header).read_text()))


# Newton tolerances of the operating points, tightened as in the trim bench:
# the sweeps read nanoampere changes of microampere currents
DC_OPTIONS = ".option reltol=1e-6 vntol=1e-9 abstol=1e-15"


def includes(corner, netlist=None):
    parent = "" if corner.listed else ".include %s\n" % (corner.root / "blocks" / "bias_cell.spice")
    return ".include %s\n.include %s\n%s.option rshunt=1e12\n" % (corner.header, netlist or corner.netlist, parent)


def nodeset(corner, prefix=""):
    """Starting guesses near the working point, for a bias cell at prefix + xbias.

    Newton from a cold start can land on a false operating point of the
    xhigh_po voltage coefficient; the Vbe guesses follow the temperature.
    """
    s = corner.sep
    vbe = 0.68 - 2e-3 * (corner.temp - 27)
    return (".nodeset v({p}vdda_i)={{vdd-0.025}} v({p}xbias.vgp)={{vdd-1.15}} v({p}xbias.vgc)={{vdd-1.15}}\n"
            "+ v({p}xbias.vcp)={{vdd-1.5}} v({p}xbias.vbn)=0.55 v({p}xbias.xmirrors{s}vbc)=0.85\n"
            "+ v({p}xbias.xptat{s}x)={x:.4f} v({p}xbias.xptat{s}y)={x:.4f} v({p}xbias.xctat{s}force)={f:.4f}\n"
            "+ v({p}xbias.xctat{s}emitter3)={f:.4f} v({p}xbias.xmirrors{s}sum)=0.65 v({p}vcm)={m:.4f}\n"
            "+ v({p}xbias.xmirrors{s}en_a)={{vdd-0.025}} v({p}xbias.xmirrors{s}en_b)=0\n"
            ).format(p=prefix, s=s, x=vbe, f=vbe - 0.02, m=vbe - 0.03)


def rp_probe(corner, prefix=""):
    return "v({p}xbias.xptat{s}y) - v({p}xbias.xptat{s}emitter2)".format(p=prefix, s=corner.sep)


def check_branch(corner, values, what):
    """Fail a point off the working branch: a dead cell or a false xhigh_po solution.

    The currents are checked where the deck probes them.
    """
    thermal = BOLTZMANN * (corner.temp + 273.15) / CHARGE
    vos = values["vrp"] - thermal * math.log(8)
    checks = [
        (abs(vos) <= 10e-3, "V(Rp) - VT*ln(8) = %.4g mV" % (vos * 1e3)),
        (0 <= corner.vdd - values["vdda_i"] <= 0.1, "vdda_i %.4g V" % values["vdda_i"]),
        (0.3 < values["vcm"] < 1.0 and 0.3 < values["vhold"] < 1.0,
         "vcm %.4g V, vhold %.4g V" % (values["vcm"], values["vhold"])),
    ]
    if "iptat" in values:
        checks.append((0.5e-6 <= values["iptat"] <= 2.5e-6, "k*Iptat %.4g A" % values["iptat"]))
        checks.append((0.7e-6 <= values["iref"] <= 3.5e-6, "Iref %.4g A" % values["iref"]))
    bad = [text for good, text in checks if not good]
    if bad:
        raise OffBranch("%s is off the working branch: %s" % (what, ", ".join(bad)))


# every file that block_params writes starts with this, so it can share a
# run folder with the channel bench's own decks
PREFIX = "params_"


def simulate(corner, name, deck):
    """run() in the corner's folder, under PREFIX + name."""
    return run(corner.run_dir, PREFIX + name, deck)


class OffBranch(SimulationError):
    """The bias cell's operating point is off its working branch."""


def retry_lines(corner, attempt):
    """Control lines of a retry: 1 mC higher and twice the gmin each time, as bias_guard.inc does."""
    if not attempt:
        return ""
    return "option temp = %.4f\noption gmin = %g" % (corner.temp + 1e-3 * attempt, 1e-12 * 2 ** attempt)


# A solve that ngspice reaches only after a convergence aid has failed
# (dynamic gmin stepping, then true gmin stepping) is voided by run(), and
# is solved again like a false operating point.
UNCONVERGED = re.compile(r"(?i)gmin stepping failed|source stepping failed|no convergence")


def retried(corner, name, make, read, prefix=PREFIX):
    """read(log) of the deck make(retry lines), solved again while read finds a false operating point
    or the solve needed a convergence aid that failed."""
    for attempt in range(RETRIES + 1):
        try:
            return read(run(corner.run_dir, prefix + name, make(retry_lines(corner, attempt))))
        except SimulationError as error:
            if isinstance(error, OffBranch):
                reason = str(error)
            elif UNCONVERGED.search(str(error)):
                # ngspice's own words here would void the bench's run
                reason = "a convergence aid of the solve failed"
            else:
                raise
            print("%s: attempt %d: %s" % (name, attempt + 1, reason), file=sys.stderr)
            last = reason
        corner.retries += 1
    raise SimulationError("%s: no operating point on the working branch in %d attempts (%s)"
                          % (name, RETRIES + 1, last))


def table_of(corner, name, columns):
    return read_table(corner.run_dir / (PREFIX + name + ".dat"), columns)


def report(name, value, unit=""):
    print("%s = %.6g%s" % (name, value, unit), file=sys.stderr)


# a false operating point is solved again at most this often
RETRIES = 4

# the sweeps resolve about 1e-12 A over 0.1 V
CONDUCTANCE_FLOOR = 1e-11


def floor_at_zero(value, what):
    """A conductance that must not be negative: one within the sweeps' resolution reads as 0."""
    if value < -CONDUCTANCE_FLOOR:
        raise SimulationError("%s is %.4g S, below zero by more than the sweeps resolve" % (what, value))
    return max(value, 0.0)


def sweep_points(label, quantities):
    """Control lines for fresh operating points at each shift of the source vshift.

    A dc sweep carries a false point of the xhigh_po model along once one
    step lands on it, so each shift is an operating point of its own from
    the nodesets. The quantities go to label.dat as q0, q1, ... over the
    shift, at full precision.
    """
    count = len(SWEEP_SHIFTS)
    lines = ["setplot const"]
    lines += ["let %s_%d = vector(%d)" % (label, j, count) for j in range(len(quantities))]
    lines += ["let %s_shift = vector(%d)" % (label, count)]
    for k, shift in enumerate(SWEEP_SHIFTS):
        lines += ["alter vshift dc = %g" % shift, "op"]
        lines += ["let const.%s_%d[%d] = %s" % (label, j, k, expression) for j, expression in enumerate(quantities)]
        lines += ["let const.%s_shift[%d] = %g" % (label, k, shift), "destroy $curplot"]
    lines += ["setplot new", "let shift = const.%s_shift" % label]
    lines += ["let q%d = const.%s_%d" % (j, label, j) for j in range(len(quantities))]
    lines += ["setscale shift", "wrdata %s%s.dat %s" % (PREFIX, label, " ".join("q%d" % j for j in range(len(quantities))))]
    return "\n".join(lines)


def bias_quantities(corner, probes):
    """The probes, then what check_branch needs, for sweep_points."""
    return list(probes) + [rp_probe(corner), "v(vdda_i)", "v(vcm)", "v(vhold)"]


def swept(corner, label, what, names, branch=True):
    """(shift, columns named by names...) that sweep_points wrote.

    With branch, the four quantities after names are checked at each point.
    """
    count = len(names) + (4 if branch else 0)
    columns = ["q%d" % j for j in range(count)]
    table = table_of(corner, label, columns)
    if table["scale"].size != len(SWEEP_SHIFTS):
        raise SimulationError("%s: %d sweep points, %d expected" % (what, table["scale"].size, len(SWEEP_SHIFTS)))
    if branch:
        for k, shift in enumerate(table["scale"]):
            point = {name: table[column][k]
                     for name, column in zip(list(names) + ["vrp", "vdda_i", "vcm", "vhold"], columns)}
            check_branch(corner, point, "%s at a shift of %g V" % (what, shift))
    return [table["scale"]] + [table[column] for column in columns[:len(names)]]


# ==============================================================
# k*Iptat and Iref about vcm
# ==============================================================
def currents(corner):
    """k*Iptat and Iref on a bench node at vcm, and their slopes over +-SWEEP_SPAN."""
    def make(retry):
        return """model_params currents: k*Iptat and Iref about vcm
{includes}
Vsrc     src       0         {{vdd}}
Rsrc     src       vdda      {{src_r}}
Xbias    vdda vdda_i 0 vcm vhold iptat_out iref_in vdda  bias_cell
Vptat    iptat_out hold      0
Vref     hold      iref_in   0
Vshift   hold      level     0
Ehold    level     0         vcm 0 1
{nodeset}
{options}
.control
set num_threads=1
{retry}
set wr_singlescale
set wr_vecnames
op
let vrp = {rp}
echo "iptat = $&i(vptat)"
echo "iref = $&i(vref)"
echo "vrp = $&vrp"
echo "vdda_i = $&v(vdda_i)"
echo "vcm = $&v(vcm)"
echo "vhold = $&v(vhold)"
{sweep}
quit
.endc
.end
""".format(includes=includes(corner), nodeset=nodeset(corner), rp=rp_probe(corner), retry=retry,
                  options=DC_OPTIONS, sweep=sweep_points("sweep", bias_quantities(corner, ["i(vptat)", "i(vref)"])))

    def read(log):
        values = echoed(log, ("iptat", "iref", "vrp", "vdda_i", "vcm", "vhold"), "currents")
        check_branch(corner, values, "the bias cell")
        shift, iptat, iref = swept(corner, "sweep", "the bias cell", ("iptat", "iref"))
        slope_ptat, _ = sweep_line(shift, iptat, 0.0, SWEEP_SPAN, "k*Iptat sweep")
        slope_ref, _ = sweep_line(shift, iref, 0.0, SWEEP_SPAN, "Iref sweep")
        values["g_ptat"] = -slope_ptat
        values["g_ref"] = slope_ref
        return values

    return retried(corner, "currents", make, read)


# ==============================================================
# Integrator node with the steering held
# ==============================================================
def node(corner):
    """vint's current, conductance and capacitance at bs = 0 and bs = 1, rst low.

    vint is held at vcm + shift by a bench source, with the bias cell, the
    integrator, the comparator's input and the top's wire load on it.
    Returns {state: values} for states "low" and "high".
    """
    steps = []
    for state, bs, bsb in (("low", 0, corner.vdd), ("high", corner.vdd, 0)):
        steps.append("""alter vbs dc = {bs}
alter vbsb dc = {bsb}
alter vshift dc = 0
op
let vrp = {rp}
echo "{state}_vrp = $&vrp"
echo "{state}_vdda_i = $&v(vdda_i)"
echo "{state}_vcm = $&v(vcm)"
echo "{state}_vhold = $&v(vhold)"
echo "{state}_node = $&i(vshift)"
echo "{state}_idle = $&v(iref)"
ac lin 1 {freq} {freq}
let drive_imag = imag(i(vshift))
let drive_change = drive_imag - const.low_imag
echo "{state}_imag = $&drive_imag"
echo "{state}_imag_change = $&drive_change"
let const.low_imag = drive_imag
{sweep}""".format(state=state, bs=bs, bsb=bsb, rp=rp_probe(corner), freq=AC_FREQ,
                  sweep=sweep_points(state + "_sweep", bias_quantities(corner, ["i(vshift)"]))))
    def make(retry):
        return """model_params node: vint with the steering held
{includes}
Vsrc     src       0         {{vdd}}
Rsrc     src       vdda      {{src_r}}
Vlogic   vddd      0         {{vdd}}
Xbias    vdda vdda_i 0 vcm vhold vint iref vddd  bias_cell
Xint     vddd 0 iref vhold bs bsb rst rstb vint  sd_integrator
* the comparator's input, precharging, and the top's wire load
Xcmp     vdda_i 0 clk_cmp vint vcm outp outn  strongarm
Cwire    vint      0         {wire}
Vclk     clk_cmp   0         0
Vrst     rst       0         0
Vrstb    rstb      0         {{vdd}}
Vbs      bs        0         0
Vbsb     bsb       0         {{vdd}}
Ehold    level     0         vcm 0 1
Vshift   vint      level     0 AC 1
{nodeset}
{options}
.control
set num_threads=1
{retry}
set wr_singlescale
set wr_vecnames
setplot const
let low_imag = 0
{steps}
quit
.endc
.end
""".format(includes=includes(corner), wire=WIRE_C, nodeset=nodeset(corner), steps="\n".join(steps),
                  retry=retry, options=DC_OPTIONS)

    def read(log):
        states = {}
        for state in ("low", "high"):
            names = [state + "_" + name for name in ("vrp", "vdda_i", "vcm", "vhold", "node", "idle", "imag",
                                                     "imag_change")]
            raw = echoed(log, names, "node")
            values = {name[len(state) + 1:]: value for name, value in raw.items()}
            check_branch(corner, values, "the bias cell with the integrator (bs %s)" % state)
            shift, node_current = swept(corner, state + "_sweep", "the integrator node (bs %s)" % state, ("node",))
            slope, intercept = sweep_line(shift, node_current, 0.0, SWEEP_SPAN, "vint sweep, bs " + state)
            values["conductance"] = -slope
            values["current"] = intercept
            values["capacitance"] = node_capacitance(AC_FREQ, values["imag"], "vint, bs " + state)
            states[state] = values
        return states

    return retried(corner, "node", make, read)


def reset_gate(corner, level, hold):
    """Off conductance of the reset gate from vint to vhold, on a spare integrator.

    vhold and iref are pinned at the holding level, so the vhold pin's
    current is the reset gate's alone while vint moves about level.
    """
    deck = """model_params reset gate: off current from vint to vhold
{includes}
Vlogic   vddd      0         {{vdd}}
Vhold    vhold     0         {hold}
Vpin     iref      0         {hold}
Xint     vddd 0 iref vhold 0 vddd 0 vddd vint  sd_integrator
Vlevel   level     0         {level}
Vshift   vint      level     0
{options}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{sweep}
quit
.endc
.end
""".format(includes=includes(corner), hold=hold, level=level, options=DC_OPTIONS,
           sweep=sweep_points("reset", ["i(vhold)"]))
    simulate(corner, "reset_gate", deck)
    shift, current = swept(corner, "reset", "the reset gate", ("current",), branch=False)
    slope, _ = sweep_line(shift, current, 0.0, SWEEP_SPAN, "reset gate sweep")
    return slope


# ==============================================================
# C_int from a charge ramp on a spare integrator
# ==============================================================
def ramp(corner, level, estimate):
    """Capacitance of a spare sd_integrator's vint, switches off, by a charge ramp about level."""
    start = level - RAMP_I * RAMP_T / 2 / estimate
    deck = """model_params ramp: charge ramp on a spare integrator
{includes}
Vcapsup  capsup    0         {{vdd}}
Vcaphold caphold   0         {level}
Icap     0         capin     PWL(0 0 10n {current} {width} {current} {end} 0)
Vcapin   capin     capvint   0
Xcap     capsup 0 caphold caphold 0 0 0 capsup capvint  sd_integrator
.ic v(capvint)={start}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1n {stop} 0 5n
wrdata {prefix}ramp.dat v(capvint) i(vcapin)
quit
.endc
.end
""".format(prefix=PREFIX, includes=includes(corner), level=level, current=RAMP_I, width=RAMP_T, end=RAMP_T + 10e-9, start=start,
           stop=RAMP_T + 100e-9)
    simulate(corner, "ramp", deck)
    table = table_of(corner, "ramp", ["v(capvint)", "i(vcapin)"])
    return ramp_capacitance(table["scale"], table["v(capvint)"], table["i(vcapin)"], 0, RAMP_T + 100e-9)


# ==============================================================
# Comparator: offset, sampling instant, regeneration
# ==============================================================
def step_grid(ts, windows):
    # A regenerating latch stalls under the trapezoidal rule once the step
    # exceeds its time constant, so the breakpoints of this unconnected PWL
    # (repeated every clock) hold the step fine just after the clock edges.
    times = set()
    for start, length, step in windows:
        times.update(np.round(start + np.arange(0, length + step / 2, step), 15))
    times = sorted(times) + [ts]
    points = " ".join("%.8e %g" % (time, (k % 2) * 1e-3) for k, time in enumerate(times))
    return "Vgrid    grid      0         PWL(%s) r=0\nRgrid    grid      0         1meg" % points


def comparator_deck(corner, bias, slope_current, start):
    """A strongarm with the top's clock gate, clock buffer and output inverters, its inputs on replica nodes.

    inn is a vcm replica (a pnp on an Iptat unit's current, the 2 pF of vcm
    and the wire), inp a spare integrator's vint fed with the current that
    vint carries in the period, so both inputs take the kickback they take
    in the top and inp ramps at the real slope.
    """
    ts = corner.ts
    stop = (COMPARE_CLOCKS - 0.5) * ts + ts / 4
    grid = step_grid(ts, [(0, COMPARE_AFTER_FALL, COMPARE_STEP), (ts / 2, COMPARE_AFTER_RISE, COMPARE_STEP)])
    return """model_params comparator: strongarm at vcm's level
{includes}
Vana     vdda_i    0         {vdda_i}
Vlogic   vddd      0         {{vdd}}
Vclk     clk_src   0         PULSE(0 {{vdd}} {half} {edge} {edge} {high} {ts})
Rclk     clk_src   clk       {drive}
Xclkgate clk vddd 0 0 vddd vddd clk_gated  sky130_fd_sc_hd__dlclkp_1
Xclkbuf  clk_gated 0 0 vddd vddd clk_buf  sky130_fd_sc_hd__clkbuf_2
Xcmp     vdda_i 0 clk_buf inp inn outp outn  strongarm
Xoutp    outp 0 0 vddd vddd lower  sky130_fd_sc_hd__inv_1
Xoutn    outn 0 0 vddd vddd raise  sky130_fd_sc_hd__inv_1

* vcm replica
Ivcm     vdda_i    inn       {i_vcm}
XQcm     0 0 inn  sky130_fd_pr__pnp_05v5_W3p40L3p40
XCcma    inn 0  sky130_fd_pr__cap_mim_m3_1  w=22.6  l=22.6
XCcmb    inn 0  sky130_fd_pr__cap_mim_m3_1  w=22.6  l=22.6
Cwcm     inn       0         {wire}

* vint replica, ramped by the period's current
Vpark    park      0         {vhold}
Xint     vddd 0 park park 0 0 0 vddd inp  sd_integrator
Cwint    inp       0         {wire}
Iramp    0         inp       PWL(0 0 1n {current})
.ic v(inp)={start}

{grid}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1n {stop} 0 {max_step}
wrdata {prefix}comparator.dat v(clk) v(inp) v(inn) v(raise) v(lower)
quit
.endc
.end
""".format(prefix=PREFIX, includes=includes(corner), vdda_i=bias["vdda_i"], half=ts / 2, edge=EDGE, high=ts / 2 - EDGE, ts=ts,
           drive=DRIVE_R, i_vcm=bias["iptat"] / 4, wire=WIRE_C, vhold=bias["vhold"], current=slope_current,
           start=start, grid=grid, stop=stop, max_step=COMPARE_MAX_STEP)


def compare_once(corner, bias, slope_current, start, name):
    """(inp at the judged edge less inn's DC level, decision, delay after the edge, inn's DC level, inp's slope)."""
    simulate(corner, name, comparator_deck(corner, bias, slope_current, start))
    table = table_of(corner, "comparator", ["v(clk)", "v(inp)", "v(inn)", "v(raise)", "v(lower)"])
    t = table["scale"]
    threshold = corner.vdd / 2
    rises = crossings(t, table["v(clk)"], threshold, falling=False)
    if rises.size != COMPARE_CLOCKS:
        raise SimulationError("%s: %d rising clock edges, %d expected" % (name, rises.size, COMPARE_CLOCKS))
    edge = rises[-1]
    inn_dc = table["v(inn)"][0]
    difference = value_at(t, table["v(inp)"], edge) - inn_dc
    window = (t > edge - SLOPE_WINDOW) & (t < edge - SLOPE_GUARD)
    if np.count_nonzero(window) < 3:
        raise SimulationError("%s: too few points before the edge for the ramp's slope" % name)
    slope = np.polyfit(t[window], table["v(inp)"][window], 1)[0]

    # resolved decision: one inverter output rises after the edge
    after = t > edge
    raise_edges = crossings(t[after], table["v(raise)"][after], threshold, falling=False)
    lower_edges = crossings(t[after], table["v(lower)"][after], threshold, falling=False)
    if raise_edges.size + lower_edges.size != 1:
        raise SimulationError("%s: the last decision is not resolved (%d and %d output edges)"
                              % (name, raise_edges.size, lower_edges.size))
    decision = int(raise_edges.size == 1)
    delay = (raise_edges if decision else lower_edges)[0] - edge
    return difference, decision, delay, inn_dc, slope


def comparator(corner, bias):
    """Offset, sampling instant, regeneration and metastability window of the comparator.

    Each run starts inp so that its ramp reaches a target at the judged
    edge; the kickback of the earlier decisions moves the value reached by
    a nearly constant amount, which the runs measure and take off the next
    start.
    """
    ts = corner.ts
    edge = (COMPARE_CLOCKS - 0.5) * ts
    thresholds, slopes = {}, {}
    inn_level = None
    for direction, current in (("up", bias["iptat"]), ("down", bias["iptat"] - bias["iref"])):
        slope = current / bias["capacitance"]
        report("comparator_%s_slope_v_per_us" % direction, slope * 1e-6)
        low, high = -COMPARE_RANGE, COMPARE_RANGE
        miss = 0.0
        inputs, decisions, measured = [], [], []
        for step in range(COMPARE_STEPS):
            target = (low + high) / 2
            start = bias["vcm"] + target - miss - slope * edge
            difference, decision, _, inn_level, ramp_slope = compare_once(corner, bias, current, start,
                                                                          "comparator_%s_%02d" % (direction, step))
            miss += difference - target
            inputs.append(difference)
            decisions.append(decision)
            measured.append(ramp_slope)
            if decision:
                high = difference
            else:
                low = difference
        thresholds[direction], width = switch_threshold(inputs, decisions, "comparator, %s ramp" % direction)
        slopes[direction] = float(np.mean(measured))
        report("comparator_%s_threshold_uv" % direction, thresholds[direction] * 1e6)
        report("comparator_%s_bracket_uv" % direction, width * 1e6)
        if direction == "up":
            up_miss = miss
    aperture, offset = aperture_offset(thresholds["up"], slopes["up"], thresholds["down"], slopes["down"])

    # regeneration on the rising ramp, from overdrives above its threshold
    overdrives, delays = [], []
    for k, overdrive in enumerate(OVERDRIVES):
        target = thresholds["up"] + overdrive
        start = bias["vcm"] + target - up_miss - slopes["up"] * edge
        difference, decision, delay, _, _ = compare_once(corner, bias, bias["iptat"], start, "comparator_delay_%d" % k)
        reached = difference - thresholds["up"]
        if decision != 1 or reached <= 0:
            raise SimulationError("comparator: decision %d at %.3g V from its threshold, %.3g V aimed at"
                                  % (decision, reached, overdrive))
        up_miss += difference - target
        overdrives.append(reached)
        delays.append(delay)
    tau, slowest, smallest = regeneration(np.array(overdrives), np.array(delays), "comparator regeneration")
    window = metastable_window(tau, slowest, smallest, ts / 2)
    return {"aperture": aperture, "offset": offset, "tau": tau, "delay": delays[0], "slowest": slowest,
            "smallest": smallest, "window": window, "inn_level": inn_level}


# ==============================================================
# Steering: latency and edge charges, vint held
# ==============================================================
def steering_pattern():
    """(pulse, level index) of periods 1..P: each level runs 0, 0, 1, 1, 0."""
    periods = []
    for level in range(len(STEER_LEVELS)):
        periods += [(pulse, level) for pulse in STEER_PULSES]
    return periods


def steering(corner, bias, states):
    """Iref latency after clk falling, and the charges vint takes at the clock edges.

    vint is held at vcm + level by a bench source while the top's drivers
    steer Iref from a programmed decision and the comparator clocks on it.
    Each half period's charge from the source, less what the node's DC
    currents (states, from node()) carry over it, is the charge of its edge.
    """
    ts = corner.ts
    pattern = steering_pattern()
    t_stop = (len(pattern) + 1) * ts + 20e-9
    t_clear = 0.75 * ts

    # decision for the falling edge j*Ts, set after the rising edge before it
    bits = ["0 0"]
    for j, (pulse, _) in enumerate(pattern, 1):
        time = (j - 0.5) * ts + 100e-9
        bits.append("%.9e %s %.9e %s" % (time, "{vdd}" if pattern[j - 2][0] and j > 1 else 0, time + EDGE,
                                         "{vdd}" if pulse else 0))
    # level changes after the rising edge that ends each level's last decision
    levels = ["0 %g" % STEER_LEVELS[0]]
    for j in range(1, len(pattern)):
        if pattern[j][1] != pattern[j - 1][1]:
            time = (j + 0.5) * ts + 100e-9
            levels.append("%.9e %g %.9e %g" % (time, STEER_LEVELS[pattern[j - 1][1]], time + EDGE,
                                               STEER_LEVELS[pattern[j][1]]))
    grid = step_grid(ts, [(0, FINE_AFTER_FALL, FINE_STEP), (ts / 2, FINE_AFTER_RISE, FINE_STEP)])
    deck = """model_params steering: vint held, Iref steered by the top's drivers
{includes}
Vsrc     src       0         {{vdd}}
Rsrc     src       vdda      {{src_r}}
Vlogic   vddd      0         {{vdd}}
Xbias    vdda vdda_i 0 vcm vhold vint iref vddd  bias_cell
Xint     vddd 0 iref vhold bs_gate bsb_gate 0 vddd vint  sd_integrator
Cwire    vint      0         {wire}

* comparator on the top's clock gate and buffer, with its output and clock loads
Vclk     clk_src   0         PULSE(0 {{vdd}} {half} {edge} {edge} {high} {ts})
Rclk     clk_src   clk       {drive}
Xclkgate clk vddd 0 0 vddd vddd clk_gated  sky130_fd_sc_hd__dlclkp_1
Xclkbuf  clk_gated 0 0 vddd vddd clk_buf  sky130_fd_sc_hd__clkbuf_2
Xclkinv  clk_buf 0 0 vddd vddd clk_bufn  sky130_fd_sc_hd__clkinv_1
Xcmp     vdda_i 0 clk_buf vint vcm outp outn  strongarm
Xoutp    outp 0 0 vddd vddd lower  sky130_fd_sc_hd__inv_1
Xoutn    outn 0 0 vddd vddd raise  sky130_fd_sc_hd__inv_1
Xgateset raise clk_buf 0 0 vddd vddd set_gated  sky130_fd_sc_hd__and2_1
Xgateclr lower clk_buf 0 0 vddd vddd clear_gated  sky130_fd_sc_hd__and2_1

* bs flop and steering drivers as in the top, on a programmed decision
Vbit     bit_src   0         PWL({bits})
Rbit     bit_src   bit       {drive}
Vclear   clear_src 0         PWL(0 0 {t_clear} 0 {t_clear_end} {{vdd}})
Rclear   clear_src clear     {drive}
Xbsflop  clk_buf bit clear 0 0 vddd vddd bs_q  sky130_fd_sc_hd__dfrtn_1
Xbsout   bs_q 0 0 vddd vddd bs  sky130_fd_sc_hd__buf_2
Cload    bs        0         10f
Xsteer1  bs_q 0 0 vddd vddd bs_mid  sky130_fd_sc_hd__clkbuf_1
Xsteer2  bs_mid 0 0 vddd vddd bs_gate  sky130_fd_sc_hd__clkbuf_1
Xbslate  bs_gate 0 0 vddd vddd bs_late  sky130_fd_sc_hd__clkbuf_1
Xdump    bs_q bs_late 0 0 vddd vddd bsb_gate  sky130_fd_sc_hd__nand2_1

* vint held about vcm's DC level; a copy of vcm would carry its kickback
Vlevel   level     0         {vcm}
Vshift   vint      level     PWL({levels})
{nodeset}

{grid}
.option trtol=1
.save v(clk) v(bs_gate) i(vshift) v(vdda_i)
.control
set num_threads=1
{{retry}}
set wr_singlescale
set wr_vecnames
tran 1n {t_stop} 0 {max_step}
wrdata {prefix}steering.dat v(clk) v(bs_gate) i(vshift) v(vdda_i)
quit
.endc
.end
""".format(prefix=PREFIX, includes=includes(corner), wire=WIRE_C, half=ts / 2, edge=EDGE, high=ts / 2 - EDGE, ts=ts,
           drive=DRIVE_R, bits=" ".join(bits), t_clear=t_clear, t_clear_end=t_clear + EDGE,
           levels=" ".join(levels), vcm=bias["vcm"], nodeset=nodeset(corner), grid=grid, t_stop=t_stop,
           max_step=MAX_STEP)

    def read(log):
        w = table_of(corner, "steering", ["v(clk)", "v(bs_gate)", "i(vshift)", "v(vdda_i)"])
        if w["scale"][-1] < t_stop * (1 - 1e-6):
            raise SimulationError("steering: the run stopped at %g s" % w["scale"][-1])
        if not 0 <= corner.vdd - w["v(vdda_i)"][0] <= 0.1:
            raise OffBranch("steering: false operating point, vdda_i at %g V" % w["v(vdda_i)"][0])
        return w

    w = retried(corner, "steering", lambda retry: deck.replace("{retry}", retry), read)
    t = w["scale"]

    # the pulses that the gate shows, and its delays after clk falling
    threshold = corner.vdd / 2
    falls = crossings(t, w["v(clk)"], threshold, falling=True)
    rises = crossings(t, w["v(clk)"], threshold, falling=False)
    if falls.size < len(pattern) + 1 or rises.size < len(pattern) + 1:
        raise SimulationError("steering: %d falling and %d rising clock edges" % (falls.size, rises.size))
    shown = [int(value_at(t, w["v(bs_gate)"], falls[j - 1] + ts / 4) > threshold) for j in range(1, len(pattern) + 1)]
    if shown != [pulse for pulse, _ in pattern]:
        raise SimulationError("steering: the gate shows pulses %s, %s programmed" % (shown, [p for p, _ in pattern]))
    gate_rises = crossings(t, w["v(bs_gate)"], threshold, falling=False)
    gate_falls = crossings(t, w["v(bs_gate)"], threshold, falling=True)
    rise_delay = edge_delays(falls, gate_rises, FINE_AFTER_FALL)
    fall_delay = edge_delays(falls, gate_falls, FINE_AFTER_FALL)
    latency = float(np.mean(np.concatenate([rise_delay, fall_delay])))

    # half-period charges less the DC currents' share
    def node_current(pulse, level):
        state = states["high" if pulse else "low"]
        return state["current"] - state["conductance"] * level

    first, second = [], []
    for j in range(2, len(pattern) + 1):
        pulse, level_index = pattern[j - 1]
        previous, previous_level = pattern[j - 2]
        level = STEER_LEVELS[level_index]
        t_fall, t_rise, t_next = falls[j - 1], rises[j], falls[j]
        if not t_fall < t_rise < t_next:
            raise SimulationError("steering: clock edges out of order in period %d" % j)
        if previous_level == level_index:
            start, middle = t_fall - STEER_GUARD, t_rise - STEER_GUARD
            charge = window_charge(t, w["i(vshift)"], start, middle)
            expected = (node_current(previous, level) * (t_fall + latency - start)
                        + node_current(pulse, level) * (middle - t_fall - latency))
            first.append((previous, pulse, level, charge - expected))
        if j == len(pattern) or pattern[j][1] == level_index:
            middle, end = t_rise - STEER_GUARD, t_next - STEER_GUARD
            charge = window_charge(t, w["i(vshift)"], middle, end)
            second.append((pulse, level, charge - node_current(pulse, level) * (end - middle)))
    return {"latency": latency, "rise": float(rise_delay.mean()), "fall": float(fall_delay.mean()),
            "edges": edge_charges(first, second)}


def release(corner, bias, capacitance):
    """Charge that vint takes at the release edge t_0, from the whole top.

    The comparator's precharge kick and the reset gate's turn-off share
    that edge, so the first period has an edge charge of its own. It is
    read from the ramp of period 1 (b_0 = 0) extrapolated back to t_0.
    """
    ts = corner.ts
    t_release = (1 + RELEASE_RESET_CLOCKS) * ts
    t_rst = t_release - 0.75 * ts
    t_stop = t_release + ts / 2 - RELEASE_GUARD / 2
    grid = step_grid(ts, [(0, FINE_AFTER_FALL, FINE_STEP), (ts / 2, FINE_AFTER_RISE, FINE_STEP)])
    deck = """model_params release: lugatherm through the release edge
{includes}
.include {root}/blocks/lugatherm.spice

* supply, clock and rst through a source resistance
Vsrc     src       0         {{vdd}}
Rsrc     src       rail      {{src_r}}
Vanalog  rail      vdda      0
Vdigital rail      vddd      0
Rclk     clk_src   clk       {drive}
Rrst     rst_src   rst       {drive}
Xtop     vdda vddd 0 clk rst bs vddd  lugatherm
Cload    bs        0         10f
Vclk     clk_src   0         PULSE(0 {{vdd}} {half} {edge} {edge} {high} {ts})
Vrst     rst_src   0         PWL(0 {{vdd}} {t_rst} {{vdd}} {t_rst_end} 0)
{nodeset}
* rst holds the flops from t = 0, and vint starts at the holding level
.ic v(xtop.vint)={vhold}

{grid}
.option trtol=1
.save v(clk) v(xtop.rst_retimed) v(xtop.vint) v(vdda)
.control
set num_threads=1
{{retry}}
set wr_singlescale
set wr_vecnames
tran 1n {t_stop} 0 {max_step}
wrdata {prefix}release.dat v(clk) v(xtop.rst_retimed) v(xtop.vint) v(vdda)
quit
.endc
.end
""".format(prefix=PREFIX, includes=includes(corner), root=corner.root, drive=DRIVE_R, half=ts / 2, edge=EDGE,
           high=ts / 2 - EDGE,
           ts=ts, t_rst=t_rst, t_rst_end=t_rst + EDGE, nodeset=nodeset(corner, "xtop."), vhold=bias["vhold"],
           grid=grid, t_stop=t_stop, max_step=MAX_STEP)

    def read(log):
        w = table_of(corner, "release", ["v(clk)", "v(xtop.rst_retimed)", "v(xtop.vint)", "v(vdda)"])
        if w["scale"][-1] < t_stop * (1 - 1e-6):
            raise SimulationError("release: the run stopped at %g s" % w["scale"][-1])
        if not 0.9 * corner.vdd < w["v(vdda)"][0] <= corner.vdd:
            raise OffBranch("release: false operating point, vdda at %g V" % w["v(vdda)"][0])
        return w

    w = retried(corner, "release", lambda retry: deck.replace("{retry}", retry), read)
    t = w["scale"]
    t_0, _ = release_edge(t, w["v(clk)"], w["v(xtop.rst_retimed)"], corner.vdd / 2, ts / 4)
    if abs(t_0 - t_release) > ts / 4:
        raise SimulationError("release: rst released at %g s, not at %g s" % (t_0, t_release))
    return capacitance * ramp_jump(t, w["v(xtop.vint)"], t_0, t_0 + RELEASE_GUARD, t_0 + ts / 2 - RELEASE_GUARD)


def reset_level(corner, bias):
    """vint less vcm with rst held, from an operating point of the whole top."""
    deck = """model_params reset level: lugatherm with rst held
{includes}
.include {root}/blocks/lugatherm.spice
Vsrc     src       0         {{vdd}}
Rsrc     src       rail      {{src_r}}
Vanalog  rail      vdda      0
Vdigital rail      vddd      0
Vclk     clk       0         0
Vrst     rst       0         {{vdd}}
Xtop     vdda vddd 0 clk rst bs vddd  lugatherm
Cload    bs        0         10f
{nodeset}
{options}
.control
set num_threads=1
{{retry}}
op
let offset = v(xtop.vint) - v(xtop.vcm)
let vrp = {rp}
echo "reset_offset = $&offset"
echo "vrp = $&vrp"
echo "vdda_i = $&v(xtop.vdda_i)"
echo "vcm = $&v(xtop.vcm)"
echo "vhold = $&v(xtop.vhold)"
quit
.endc
.end
""".format(includes=includes(corner), root=corner.root, nodeset=nodeset(corner, "xtop."),
           rp=rp_probe(corner, "xtop."), options=DC_OPTIONS)

    def read(log):
        values = echoed(log, ("reset_offset", "vrp", "vdda_i", "vcm", "vhold"), "reset level")
        check_branch(corner, values, "the top with rst held")
        return values["reset_offset"]

    return retried(corner, "reset_level", lambda retry: deck.replace("{retry}", retry), read)


# ==============================================================
# All parameters at the corner
# ==============================================================
def block_params(run_dir, header, netlist, root):
    """Params at the corner that signoff set up in run_dir, from block simulations there.

    Decks include header and netlist, and blocks/bias_cell.spice from root
    when the netlist lacks the bias cell.
    """
    return block_results(setup(run_dir, header, netlist, root))[0]


def block_results(corner):
    """(Params, the bias cell's operating point) at a corner from setup()."""
    bias = currents(corner)
    states = node(corner)
    low, high = states["low"], states["high"]
    g_reset = floor_at_zero(reset_gate(corner, bias["vcm"], low["vhold"]), "reset gate conductance")

    # What vint itself carries: the Iref pulse passes the steering switch,
    # whose resistance rises with vint, so vint sees less of the sink's
    # output conductance and a slightly smaller Iref than the terminal does.
    i_ptat = low["current"] + g_reset * (bias["vcm"] - low["vhold"])
    i_ref = low["current"] - high["current"]
    g_ref = high["conductance"] - low["conductance"]
    g_leak = floor_at_zero(low["conductance"] - bias["g_ptat"] - g_reset, "vint leak conductance")
    c_int = low["capacitance"]
    c_iref = -high["imag_change"] / (2 * math.pi * AC_FREQ)
    c_ramp = ramp(corner, bias["vcm"], c_int)

    compare = comparator(corner, dict(bias, iptat=i_ptat, iref=i_ref, capacitance=c_int))
    steer = steering(corner, bias, states)
    charges = steer["edges"]
    v_reset = bias["vcm"] + reset_level(corner, bias)
    release_charge = release(corner, bias, c_int)

    params = Params(ts=corner.ts, c_int=c_int, i_ptat=i_ptat, i_ref=i_ref, v_ref=bias["vcm"], v_cm=bias["vcm"],
                    v_hold=low["vhold"], v_reset=v_reset, g_ptat=bias["g_ptat"], g_ref=g_ref, g_leak=g_leak,
                    g_reset=g_reset, c_iref=c_iref, release_charge=release_charge, kick_fall=charges["kick_fall"],
                    kick_rise=charges["kick_rise"],
                    switch_on=charges["switch_on"], switch_on_slope=charges["switch_on_slope"],
                    switch_off=charges["switch_off"], switch_off_slope=charges["switch_off_slope"],
                    latency=steer["latency"], aperture=compare["aperture"], v_offset=compare["offset"],
                    window=compare["window"], decision_delay=compare["delay"])

    # cross-checks, printed only
    report("c_int_ramp_pf", c_ramp * 1e12)
    report("terminal_iptat_ua", bias["iptat"] * 1e6)
    report("terminal_iref_ua", bias["iref"] * 1e6)
    report("terminal_ratio", bias["iptat"] / bias["iref"])
    report("terminal_g_ref_ns", bias["g_ref"] * 1e9)
    report("iref_rise_delay_ns", steer["rise"] * 1e9)
    report("iref_fall_delay_ns", steer["fall"] * 1e9)
    report("kick_fall_stay_low_fc", charges["stay_low"] * 1e15)
    report("kick_fall_stay_high_fc", charges["stay_high"] * 1e15)
    report("regeneration_tau_ns", compare["tau"] * 1e9)
    report("decision_delay_smallest_ns", compare["slowest"] * 1e9)
    report("vcm_replica_minus_vcm_uv", (compare["inn_level"] - bias["vcm"]) * 1e6)
    report("retries", corner.retries)
    return params, bias


def print_params(params):
    for name, value in params.table():
        print("%-18s %.6g" % (name, value))
    print("%-18s %.6g" % ("ratio", params.ratio))
    print("%-18s %.6g" % ("step", params.step))


if __name__ == "__main__":
    try:
        folder = os.environ["SIGNOFF_DIR"]
        found = block_params(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], os.getcwd())
        print_params(found)
    except KeyError as error:
        print("model_params: %s is not set (run under signoff)" % error, file=sys.stderr)
        sys.exit(1)
    except (SimulationError, MeasureError, ValueError, OSError) as error:
        print("model_params: %s" % error, file=sys.stderr)
        sys.exit(1)
