#!/usr/bin/env python3
# ==============================================================
# channel.py  Whole-channel benches on transistors
# ==============================================================
import argparse
import contextlib
import os
import re
import subprocess
import sys
from dataclasses import replace

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from lugatherm import ngspice
from lugatherm.model import convert
from lugatherm.logic_reports import recorded_power
from lugatherm.ngspice import echoed

from lugatherm.measure import (MeasureError, average_power, bus_value, count_samples, counter_release, crossings,
                               edge_delays, peak_to_peak, pulse_skew, ramp_capacitance, read_table, release_edge,
                               sampled_bits, settle_time, value_at, window_range)
from model_params import DC_OPTIONS, RETRIES, block_params


# ------------------------------------------------------------
# Corner and paths
# ------------------------------------------------------------
ROOT = os.getcwd()
RUN = os.environ["SIGNOFF_DIR"]
HEADER = os.environ["SIGNOFF_HEADER"]
NETLIST = os.environ["SIGNOFF_NETLIST"]

VDD = float(os.environ["SIGNOFF_VDD"])
SRC_R = float(os.environ["SIGNOFF_SRC_R"])
CLK_F = float(os.environ["SIGNOFF_CLK_F"])
COUNT_N = int(float(os.environ["SIGNOFF_COUNT_N"]))
RAMP_T = float(os.environ["SIGNOFF_RAMP_T"])
VDD_MIN = float(os.environ["SIGNOFF_VDD_MIN"])
TS = 1.0 / CLK_F
THRESHOLD = VDD / 2

# The tag's divider gives a 50 % clock, which no corner overrides; a
# record sets clk_duty (high fraction) with --at. The clock falls at k*Ts
# and rises RISE later.
DUTY = float(os.environ.get("SIGNOFF_CLK_DUTY", "0.5"))
if not 0.2 <= DUTY <= 0.8:
    sys.exit("channel: clk_duty %g is outside 0.2 to 0.8" % DUTY)
RISE = (1 - DUTY) * TS

DRIVE_R = 1e3
FINE_STEP = 0.25e-9
FINE_AFTER_RISE = 40e-9

# conversion: 1 ns edges, run to just past the falling edge that closes
# period count_n; with rst from the bench, released on the falling edge t_0
# after RESET_CLOCKS
EDGE = 1e-9
RESET_CLOCKS = 3
MAX_STEP = 20e-9
FINE_AFTER_FALL = 10e-9
T_RELEASE_EDGE = (1 + RESET_CLOCKS) * TS

# counter: its reading lengths (count_n to mode), the synchroniser on
# por_n, the clocks from the por release to the request, the standby
# average before it, and the hold of rst from en rising
COUNTER_MODES = {4096: 0, 128: 1, 16384: 2}
COUNTER_SYNC_CLOCKS = 2
STANDBY_CLOCKS = 16
STANDBY_AVERAGE_CLOCKS = 8
COUNTER_HOLD_CLOCKS = 128
COUNTER_BITS = 15
FINE_LEAD_CLOCKS = 2
PULL_BACK_BAND = 1e-3

# energy of a reading: the hold from en rising is simulated, the
# conversion's power over count_n clocks is scaled to each length
ENERGY_LENGTHS = (128, 4096, 16384)

# release: 10 ns edges, rst from a counter that launches it at clk rising
SLOW_EDGE = 10e-9
RELEASE_RESET_CLOCKS = 2
RELEASE_PERIODS = 2

# power-up: the counter's hold of rst, 128 clocks
HOLD_CLOCKS = 128
HOLD_MAX_STEP = 50e-9
CAP_CHARGE_I = 1e-6
CAP_CHARGE_T = 2e-6

# The drawn bias cell comes as one flat subcircuit whose inner nets keep
# the schematic's names with "_" for the hierarchy (xptat_x for xptat.x).
# A configuration that lists the children instead gets the parent here.
with open(NETLIST) as netlist_file:
    NETLIST_TEXT = netlist_file.read()
BIAS_FLAT = not re.search(r"(?im)^\s*\.subckt\s+ptat_loop\b", NETLIST_TEXT)
BIAS_LISTED = re.search(r"(?im)^\s*\.subckt\s+bias_cell\b", NETLIST_TEXT) is not None
SEP = "_" if BIAS_FLAT else "."

# Starting guesses near the working point, so Newton stays off the false
# operating points of the xhigh_po voltage coefficient
NODESET = """.nodeset v({p}vdda_i)={{vdd-0.025}} v({p}xbias.vgp)={{vdd-1.15}} v({p}xbias.vgc)={{vdd-1.15}}
+ v({p}xbias.vcp)={{vdd-1.5}} v({p}xbias.vbn)=0.55 v({p}xbias.xmirrors{s}vbc)=0.85
+ v({p}xbias.xptat{s}x)=0.68 v({p}xbias.xptat{s}y)=0.68 v({p}xbias.xctat{s}force)=0.66
+ v({p}xbias.xctat{s}emitter3)=0.66 v({p}xbias.xmirrors{s}sum)=0.65 v({p}vcm)=0.65
+ v({p}xbias.xmirrors{s}en_a)={{vdd-0.025}} v({p}xbias.xmirrors{s}en_b)=0
"""

INCLUDES = """.include {header}
.include {netlist}
{parent}.option rshunt=1e12
""".format(header=HEADER, netlist=NETLIST,
           parent="" if BIAS_LISTED else ".include %s/blocks/bias_cell.spice\n" % ROOT)


# ------------------------------------------------------------
# ngspice
# ------------------------------------------------------------
def run_ngspice(name, deck):
    return ngspice.run(RUN, name, deck)


# ------------------------------------------------------------
# Bias cell current ratio
# ------------------------------------------------------------
def phase_ratio():
    # At the default tolerances the drawn cell's operating point at tt lands
    # on a false point (vdda_i at -2.3 V); the trim bench's tolerances hold
    # it on the branch, and a point still off it is solved again 1 mC
    # higher with twice the gmin, as the bias benches' guard does.
    deck = """channel phase 1: bias cell current ratio
{includes}
{options}
Vsrc     src       0         {{vdd}}
Rsrc     src       vdda      {{src_r}}
Xbias    vdda vdda_i 0 vcm vhold iptat_out iref_in vdda  bias_cell
Vptat    iptat_out hold      0
Vref     hold      iref_in   0
Ehold    hold      0         vcm 0 1
{nodeset}
.control
set num_threads=1
{retry}
op
let ratio = i(vptat)/i(vref)
echo "ratio_raw = $&ratio"
echo "iptat_raw = $&i(vptat)"
echo "iref_raw = $&i(vref)"
echo "vdda_i_raw = $&v(vdda_i)"
echo "vcm_raw = $&v(vcm)"
echo "vhold_raw = $&v(vhold)"
quit
.endc
.end
"""
    temp = float(os.environ["SIGNOFF_TEMP"])
    for attempt in range(RETRIES + 1):
        retry = "" if not attempt else "option temp = %.4f\noption gmin = %g" % (temp + 1e-3 * attempt,
                                                                             1e-12 * 2 ** attempt)
        values = echoed(run_ngspice("ratio", deck.format(includes=INCLUDES, options=DC_OPTIONS, retry=retry,
                                                         nodeset=NODESET.format(p="", s=SEP))),
                        ("ratio_raw", "iptat_raw", "iref_raw", "vdda_i_raw", "vcm_raw", "vhold_raw"), "phase 1")
        problem = bias_off_branch(values)
        if not problem:
            return values
        print("ratio: attempt %d: %s" % (attempt + 1, problem), file=sys.stderr)
    raise RuntimeError("bias cell: no operating point on the working branch in %d attempts (%s)"
                       % (RETRIES + 1, problem))


def bias_off_branch(values):
    """Why the bias cell's operating point is off its working branch, or None."""
    # a false operating point (zero-current state, a runaway poly resistor)
    # shows here as a dead current or a node off its range
    if not (values["iptat_raw"] > 0 and values["iref_raw"] > 0):
        return "currents have the wrong sign: %r" % values
    if not 0.1 < values["ratio_raw"] < 0.9:
        return "current ratio %g is out of range" % values["ratio_raw"]
    if not (0.8 * VDD < values["vdda_i_raw"] <= VDD and 0.3 < values["vcm_raw"] < 1.0
            and 0.3 < values["vhold_raw"] < 1.0):
        return "operating point is off its range: %r" % values
    return None


# ------------------------------------------------------------
# Top-level transients
# ------------------------------------------------------------
def step_grid(windows, start=0.0):
    # A regenerating latch stalls under the trapezoidal rule once the step
    # exceeds its time constant, so the breakpoints of this unconnected PWL
    # (repeated every clock from start, a falling edge) hold the step fine
    # just after the clock edges.
    # windows: (start in the period, length, step)
    start = max(0.0, round(start / TS) * TS)
    times = set()
    for offset, length, step in windows:
        times.update(np.round(offset + np.arange(0, length + step / 2, step), 15))
    times = [start + time for time in sorted(times)] + [start + TS]
    points = " ".join("%.8e %g" % (time, (k % 2) * 1e-3) for k, time in enumerate(times))
    if start > 0:
        points = "0 0 " + points
    return "Vgrid    grid      0         PWL(%s) r=%.8e\nRgrid    grid      0         1meg" % (points, start)


def top(name, ramp_t=None):
    """A lugatherm top with its own supply path, on the shared clk_src, rst_src and en_src."""
    source = "PWL(0 0 %g {vdd})" % ramp_t if ramp_t else "{vdd}"
    return """Vsrc_{n}   src_{n}   0         {source}
Rsrc_{n}   src_{n}   rail_{n}  {{src_r}}
Vanalog_{n} rail_{n} vdda_{n}  0
Vdigital_{n} rail_{n} vddd_{n} 0
Rclk_{n}   clk_src   clk_{n}   {r}
Rrst_{n}   rst_src   rst_{n}   {r}
Ren_{n}    en_src    en_{n}    {r}
X{n}       vdda_{n} vddd_{n} 0 clk_{n} rst_{n} bs_{n} en_{n}  lugatherm
* counter flop input and wire
Cload_{n}  bs_{n}    0         10f
""".format(n=name, r=DRIVE_R, source=source)


# en from the bench for the runs with rst from the bench: high from the
# start, on the top's own supply
EN_HIGH = "Ven      en_src    0         {vdd}"


def clock(edge):
    # low until RISE, so falling edges start at k*Ts
    return "Vclk     clk_src   0         PULSE(0 {{vdd}} {rise} {edge} {edge} {high} {period})".format(
        rise=RISE, edge=edge, high=DUTY * TS - edge, period=TS)


# A transient can stop with "Timestep too small" at a clock edge at one
# temperature and run at the next (35.000 C against 35.001 C at ss and
# 1.62 V), or with Gear integration. A failed transient is run once more
# with Gear, which the bench says on stderr and in transient_retries; a
# second failure fails the bench.
RETRY_OPTIONS = ".option method=gear"
RETRIED = []


def run_transient(name, body, saved, t_stop, max_step, grid, options="", start=""):
    deck = """channel {name}: lugatherm transient
{includes}
.include {root}/blocks/lugatherm.spice

{body}

* time-step grid
{grid}
{options}

.save {saved}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1n {t_stop} 0 {max_step} {start}
wrdata {name}.dat {saved}
quit
.endc
.end
"""
    fields = dict(name=name, includes=INCLUDES, root=ROOT, body=body, grid=grid, saved=" ".join(saved),
                  options=options, t_stop=t_stop, max_step=max_step, start=start)
    try:
        log = run_ngspice(name, deck.format(**fields))
    except ngspice.SimulationError:
        # the failed run's log is kept under another name; its ngspice
        # message is not repeated here, where it would void the retry
        first = name + "_first_run.log"
        os.replace(os.path.join(RUN, name + ".log"), os.path.join(RUN, first))
        print("%s: the first run stopped (see %s); run again with %s" % (name, first, RETRY_OPTIONS),
              file=sys.stderr)
        RETRIED.append(name)
        fields["options"] = options + "\n" + RETRY_OPTIONS
        log = run_ngspice(name, deck.format(**fields))
    table = read_table(os.path.join(RUN, name + ".dat"), saved)
    table["time"] = table.pop("scale")
    if table["time"][-1] < t_stop * (1 - 1e-6):
        raise RuntimeError("%s stopped at %g s before %g s" % (name, table["time"][-1], t_stop))
    return table, log


# Under the default truncation-error tolerance (trtol 7) the Iref edges of
# a 16-clock conversion at tt trail a run with 10 ps fine steps by 38 and
# 12 ps, and the skew reads 0.045 ns against 0.016 ns; at trtol=1 they
# agree within 2 ps. ngspice sets trtol=1 by itself in a circuit with
# XSPICE devices, so the option acts only where the counter is not in the
# run (release, powerup, rst from the bench).
EDGE_OPTIONS = ".option trtol=1"


def check_supply(table, node):
    if not 0.9 * VDD < table[node][0] <= VDD:
        raise RuntimeError("false operating point: %s at %g V" % (node, table[node][0]))


def report(figures):
    for name, value in figures + [("transient_retries", len(RETRIED))]:
        if not np.isfinite(value):
            raise RuntimeError("%s could not be computed" % name)
        print("%s = %.6g" % (name, value))


# ==============================================================
# Conversion: count_n clocks after the release
# ==============================================================
def counter_model():
    """Compile the decimation counter for d_cosim in the run folder."""
    sources = [os.path.join(ROOT, "benches", "counter_cosim.sv"), os.path.join(ROOT, "rtl", "decim_counter.sv")]
    result = subprocess.run(["iverilog", "-g2012", "-o", "counter.vvp"] + sources, cwd=RUN,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    if result.returncode != 0 or not os.path.exists(os.path.join(RUN, "counter.vvp")):
        raise RuntimeError("iverilog failed on the counter: %s" % result.stdout.strip())


def counter_stage(mode, t_request):
    """The counter on the top's clk and bs, driving its en and rst through the same source resistance,
    with its por from the bench and a one-clock request at t_request."""
    bits = " ".join("count%d" % k for k in reversed(range(COUNTER_BITS)))
    levels = " ".join("q%d" % k for k in reversed(range(COUNTER_BITS)))
    return """* decimation counter (Icarus through d_cosim), its por and request from the bench
Vpor     por       0         PWL(0 0 {t_por} 0 {t_por_end} {{vdd}})
Vstart   start     0         PWL(0 0 {t_start} 0 {t_start_rise} {{vdd}} {t_start_fall} {{vdd}} {t_start_end} 0)
Vmode1   mode1     0         {mode1}
Vmode0   mode0     0         {mode0}
Aindig   [clk_top por start mode1 mode0 bs_top] [clk_d por_d start_d mode1_d mode0_d bs_d] counter_in
Acount   [clk_d por_d start_d mode1_d mode0_d bs_d] [en_d rst_d valid_d {bits}] counter
Aoutdig  [en_d rst_d valid_d {bits}] [en_src rst_src valid {levels}] counter_out
.model counter    d_cosim     simulation="ivlng" sim_args=["counter.vvp"]
.model counter_in adc_bridge  in_low={threshold} in_high={threshold}
.model counter_out dac_bridge out_low=0 out_high={vdd} t_rise={edge} t_fall={edge}
""".format(t_por=counter_por_time(), t_por_end=counter_por_time() + EDGE, t_start=t_request,
           t_start_rise=t_request + EDGE, t_start_fall=t_request + TS, t_start_end=t_request + TS + EDGE,
           mode1=VDD * (mode >> 1), mode0=VDD * (mode & 1), bits=bits, levels=levels, threshold=THRESHOLD,
           vdd=VDD, edge=EDGE)


def counter_por_time():
    # The tag's power-on reset lets go once the ramp has ended, with the
    # source at its final value, vdd_min or above. It rises half way between
    # the first clock edge at or after the ramp's end and the next edge: a
    # release on a rising edge would race the synchroniser's first sample in
    # the simulation.
    if VDD < VDD_MIN:
        raise RuntimeError("supply %g V is below vdd_min %g V" % (VDD, VDD_MIN))
    period = np.floor(RAMP_T / TS) * TS
    edges = [period + offset for offset in (0, RISE, TS, TS + RISE, 2 * TS)]
    first = next(k for k, edge in enumerate(edges) if edge >= RAMP_T * (1 - 1e-12))
    return (edges[first] + edges[first + 1]) / 2


def request_time():
    """Falling edge at which the bench raises start, for one clock, after the counter's synchroniser and the
    standby clocks."""
    return float(np.ceil(counter_por_time() / TS + COUNTER_SYNC_CLOCKS + STANDBY_CLOCKS) * TS)


def counter_count(w, t_0):
    """The counter's count and valid after the conversion."""
    valid = crossings(w["time"], w["v(valid)"], THRESHOLD, falling=False)
    expected = t_0 + (COUNT_N - DUTY) * TS
    if valid.size != 1 or abs(valid[0] - expected) > TS / 4:
        raise RuntimeError("valid rose at %s s, once at %g s expected" % (valid, expected))
    return bus_value([w["v(q%d)" % k][-1] for k in range(COUNTER_BITS)], THRESHOLD, VDD / 4)


def resistor_factor(temp, sheet):
    """Factor by which the currents set by the xhigh_po bodies exceed their simulated values at temp: the
    kit card's tc1 = -1.47e-3 - 5e-7*Rs and tc2 = 2.7e-6 about 25 C, which ngspice drops."""
    tc1 = -1.47e-3 - 5e-7 * sheet
    tc2 = 2.7e-6
    return 1.0 / (1.0 + tc1 * (temp - 25.0) + tc2 * (temp - 25.0) ** 2)


def counter_reading_power():
    """The counter's power through a reading, W, from the flow's power report (flow/counter_power.toml)."""
    return recorded_power(os.path.join(ROOT, "flow", "counter_power.toml")) * 1e-6


def from_power_down(mode, t_stop):
    """The transient from 0 V with en low: the supply ramp, the idle counter and a request at request_time()."""
    # From 0 V on every node: the source ramps over ramp_t with en low and
    # the counter idle, so vint starts at ground as after a long power-down
    # and is pulled back by vhold inside the hold from en.
    counter_model()
    body = """* supply ramp, clock and the counter's en and rst through a source resistance
{top}
{clock}
{counter}
* sheet resistance of the xhigh_po bodies at the corner, for the power
Bsheet   sheet     0         V={{sw_sky130_fd_pr__res_xhigh_po_rs}}
Rsheet   sheet     0         1meg""".format(top=top("top", RAMP_T), clock=clock(EDGE),
                                         counter=counter_stage(mode, request_time()))
    saved = ["v(clk_top)", "v(bs_top)", "v(en_top)", "v(xtop.rst_retimed)", "v(xtop.bit)", "v(xtop.bs_gate)",
             "v(xtop.vint)", "v(xtop.vcm)", "v(vdda_top)", "i(vanalog_top)", "v(vddd_top)", "i(vdigital_top)",
             "v(valid)", "v(sheet)"]
    saved += ["v(q%d)" % k for k in range(COUNTER_BITS)]
    t_fine = release_time() - FINE_LEAD_CLOCKS * TS
    grid = step_grid([(0, FINE_AFTER_FALL, FINE_STEP), (RISE, FINE_AFTER_RISE, FINE_STEP)], start=t_fine)
    name = "transient" if t_stop > t_fine else "standby"
    w, _ = run_transient(name, body, saved, t_stop, MAX_STEP, grid, EDGE_OPTIONS, "uic")
    if not 0.9 * VDD < w["v(vdda_top)"][-1] <= VDD * (1 + 1e-6):
        raise RuntimeError("supply at the end of the run: %g V" % w["v(vdda_top)"][-1])
    return w


def release_time():
    """The falling edge t_0 at which the channel releases its integrator: the counter takes start at the
    rising edge after the request and raises en there, holds rst over the 128 clocks from it and drops it on
    the last, and the top retimes the release to the next falling edge."""
    return counter_release(request_time(), TS, 1, COUNTER_HOLD_CLOCKS, RISE / TS)


def standby_figures(w):
    """Current from vdda and vddd with en low and the clock running, over the clocks before the request."""
    t = w["time"]
    t_request = request_time()
    standby_from = t_request - STANDBY_AVERAGE_CLOCKS * TS
    if standby_from < max(RAMP_T, counter_por_time()):
        raise RuntimeError("standby window from %g s starts inside the ramp" % standby_from)
    if np.any(w["v(en_top)"][t <= t_request] > THRESHOLD / 4):
        raise RuntimeError("en is not low before the request")
    analog = average_power(t, np.ones_like(t), w["i(vanalog_top)"], standby_from, t_request)
    digital = average_power(t, np.ones_like(t), w["i(vdigital_top)"], standby_from, t_request)
    # drift: the second half of the window against the first
    total = w["i(vanalog_top)"] + w["i(vdigital_top)"]
    middle = (standby_from + t_request) / 2
    drift = (average_power(t, np.ones_like(t), total, middle, t_request)
             - average_power(t, np.ones_like(t), total, standby_from, middle))
    return [("standby_na", (analog + digital) * 1e9), ("standby_analog_na", analog * 1e9),
            ("standby_digital_na", digital * 1e9), ("standby_drift_na", drift * 1e9)]


def standby():
    w = from_power_down(COUNTER_MODES[128], request_time() + 20e-9)
    report(standby_figures(w))


def conversion():
    if COUNT_N not in COUNTER_MODES:
        return conversion_bench_reset()
    bias = phase_ratio()
    ratio = bias["ratio_raw"]
    t_request = request_time()
    t_en_edge = t_request + RISE
    t_expected = release_time()
    t_stop = t_expected + COUNT_N * TS + 20e-9
    w = from_power_down(COUNTER_MODES[COUNT_N], t_stop)
    t, clk, vint = w["time"], w["v(clk_top)"], w["v(xtop.vint)"]

    # standby before the request, then en from the counter
    t_por = counter_por_time()
    idle = standby_figures(w)
    en_rises = crossings(t, w["v(en_top)"], THRESHOLD, falling=False)
    if en_rises.size != 1 or not t_en_edge < en_rises[0] < t_en_edge + TS / 4:
        raise RuntimeError("en rose at %s s, once just after %g s expected" % (en_rises, t_en_edge))
    t_en = float(en_rises[0])

    # the release, up to the rising edge where the counter raises rst again
    window = (t > t_en) & (t < t_expected + (COUNT_N - 1) * TS)
    t_0, t_rst = release_edge(t[window], clk[window], w["v(xtop.rst_retimed)"][window], THRESHOLD, TS / 4)
    if abs(t_0 - t_expected) > TS / 4:
        raise RuntimeError("rst was released at %g s, not on the falling edge at %g s" % (t_0, t_expected))
    t_end = t_0 + COUNT_N * TS
    t_last = t_0 + (COUNT_N - DUTY) * TS
    figures, timing, v0_minus_vcm = conversion_figures(w, t_0, t_end, t_last)

    count = counter_count(w, t_0)
    bits = sampled_bits(t, clk, w["v(bs_top)"], t_0, COUNT_N, THRESHOLD, VDD / 4)
    if bits.sum() != count:
        raise RuntimeError("the counter counted %d, bs at the rising edges has %d ones" % (count, bits.sum()))
    held = (t >= t_en) & (t <= t_0)
    pull_back = settle_time(t[held], vint[held], value_at(t, vint, t_0), PULL_BACK_BAND)

    # analog power with the resistors' temperature coefficient, and the
    # energy of a reading from en rising to valid
    factor = resistor_factor(float(os.environ["SIGNOFF_TEMP"]), value_at(t, w["v(sheet)"], t_0))
    p_analog = dict(figures)["p_analog_uw"] * 1e-6
    supply = lambda t0, t1: (average_power(t, w["v(vdda_top)"], w["i(vanalog_top)"], t0, t1)
                             + average_power(t, w["v(vddd_top)"], w["i(vdigital_top)"], t0, t1))
    hold_energy = supply(t_en, t_0) * (t_0 - t_en)
    p_channel = supply(t_0, t_end)
    p_counter = counter_reading_power()
    energies = []
    for length in ENERGY_LENGTHS:
        channel_energy = hold_energy + p_channel * length * TS
        counter_energy = p_counter * (t_0 - t_en + length * TS)
        energies += [("energy_%d_channel_nj" % length, channel_energy * 1e9),
                     ("energy_%d_counter_nj" % length, counter_energy * 1e9),
                     ("energy_%d_nj" % length, (channel_energy + counter_energy) * 1e9)]

    report([("count", count), ("ratio", ratio), ("count_err", count - COUNT_N * ratio)] + figures
           + [("p_analog_tc_uw", p_analog * factor * 1e6), ("resistor_factor", factor),
              ("p_channel_uw", p_channel * 1e6), ("pull_back_clocks", (pull_back - t_en) / TS),
              ("hold_energy_nj", hold_energy * 1e9)] + idle
           + energies + model_figures(bits, v0_minus_vcm))
    diagnostics(bias, t_0, t_rst, timing)
    print("por_release_us = %.6g" % (t_por * 1e6), file=sys.stderr)
    print("en_rise_us = %.6g" % (t_en * 1e6), file=sys.stderr)
    print("counter_reading_power_uw = %.6g (flow/counter_power.toml)" % (p_counter * 1e6), file=sys.stderr)


def conversion_figures(w, t_0, t_end, t_last):
    """Power, vcm ripple, v_0, vint range and the Iref edge delays of one conversion, and v_0 - vcm."""
    t, clk, vint, vcm = w["time"], w["v(clk_top)"], w["v(xtop.vint)"], w["v(xtop.vcm)"]

    # bs changes only after a falling edge, the latch only after a rising
    # one, and each inside its fine-step window, up to the last sample
    falls = crossings(t, clk, THRESHOLD, falling=True)
    rises = crossings(t, clk, THRESHOLD, falling=False)
    inside = lambda times: times[(times > t_0) & (times < t_last)]
    changes = np.concatenate([crossings(t, w["v(bs_top)"], THRESHOLD, falling) for falling in (False, True)])
    bs_delay = edge_delays(falls, inside(changes), FINE_AFTER_FALL)
    decisions = np.concatenate([crossings(t, w["v(xtop.bit)"], THRESHOLD, falling) for falling in (False, True)])
    latency = edge_delays(rises, inside(decisions), FINE_AFTER_RISE)

    # Iref pulse edges after clk falling
    gate_rises = crossings(t, w["v(xtop.bs_gate)"], THRESHOLD, falling=False)
    gate_falls = crossings(t, w["v(xtop.bs_gate)"], THRESHOLD, falling=True)
    rise_delay = edge_delays(falls, inside(gate_rises), FINE_AFTER_FALL)
    fall_delay = edge_delays(falls, inside(gate_falls), FINE_AFTER_FALL)

    power = average_power(t, w["v(vdda_top)"], w["i(vanalog_top)"], t_0, t_end)
    vint_min, vint_max = window_range(t, vint, t_0, t_end)
    v0_minus_vcm = value_at(t, vint, t_0) - value_at(t, vcm, t_0)
    figures = [
        ("p_analog_uw", power * 1e6),
        ("vcm_pp_mv", peak_to_peak(t, vcm, t_0, t_end) * 1e3),
        ("v0_minus_vcm_mv", v0_minus_vcm * 1e3),
        ("vint_min_v", vint_min),
        ("vint_max_v", vint_max),
        ("iref_rise_delay_ns", rise_delay.mean() * 1e9),
        ("iref_fall_delay_ns", fall_delay.mean() * 1e9),
        ("iref_skew_ns", pulse_skew(rise_delay, fall_delay) * 1e9),
    ]
    timing = {"rise": rise_delay, "fall": fall_delay, "decision": latency, "bs": bs_delay}
    return figures, timing, v0_minus_vcm


def model_figures(bits, v0_minus_vcm):
    """The model's count over the same clocks from the same v_0 and b_0 = 0, its parameters from block runs here,
    and the number of bits in which it differs from the sampled bs."""
    # block_params prints its cross-checks on stderr, where they would be
    # read as this bench's figures, so they go to a log of their own
    with open(os.path.join(RUN, "model_params.log"), "w") as log, contextlib.redirect_stderr(log):
        params = block_params(RUN, HEADER, NETLIST, ROOT)
    params = replace(params, duty=DUTY)
    result = convert(params, v0=params.v_cm + v0_minus_vcm, n=len(bits), b0=0)
    print("model_ratio = %.6g" % params.ratio, file=sys.stderr)
    print("model_metastable = %d" % result.metastable, file=sys.stderr)
    return [("model_count", result.count), ("model_diff", abs(result.count - int(bits.sum()))),
            ("model_bits_differ", int(np.count_nonzero(result.bs != bits)))]


def diagnostics(bias, t_0, t_rst, timing):
    print("iptat_ua = %.6g" % (bias["iptat_raw"] * 1e6), file=sys.stderr)
    print("iref_ua = %.6g" % (bias["iref_raw"] * 1e6), file=sys.stderr)
    print("t_0_us = %.6g" % (t_0 * 1e6), file=sys.stderr)
    print("rst_lag_ns = %.4g" % ((t_rst - t_0) * 1e9), file=sys.stderr)
    print("iref_edges = %d rising, %d falling" % (timing["rise"].size, timing["fall"].size), file=sys.stderr)
    print("decision_max_ns = %.4g" % (timing["decision"].max() * 1e9), file=sys.stderr)
    print("bs_delay_ns = %.4g to %.4g" % (timing["bs"].min() * 1e9, timing["bs"].max() * 1e9), file=sys.stderr)


def conversion_bench_reset():
    """A conversion of any length, with rst from the bench instead of the counter."""
    bias = phase_ratio()
    ratio = bias["ratio_raw"]
    t_rst = T_RELEASE_EDGE - 0.75 * TS
    t_stop = T_RELEASE_EDGE + COUNT_N * TS + 20e-9
    body = """* supply, clock and reset through a source resistance
{top}
{clock}
Vrst     rst_src   0         PWL(0 {{vdd}} {t_rst} {{vdd}} {t_rst_end} 0)
{en}
{nodeset}
* rst sets the retiming flop and clears the bs flop from t = 0, so the
* operating point holds the reset. vint starts at its reset level, as
* after the counter's 128 power-up clocks with rst held; the powerup bench
* shows the pull-back from either rail within them.
.ic v(xtop.vint)={vint_start}""".format(top=top("top"), clock=clock(EDGE), t_rst=t_rst, t_rst_end=t_rst + EDGE, en=EN_HIGH,
                                         nodeset=NODESET.format(p="xtop.", s=SEP), vint_start=bias["vhold_raw"])
    saved = ["v(clk_top)", "v(bs_top)", "v(xtop.rst_retimed)", "v(xtop.bit)", "v(xtop.bs_gate)",
             "v(xtop.vint)", "v(xtop.vcm)", "v(vdda_top)", "i(vanalog_top)"]
    grid = step_grid([(0, FINE_AFTER_FALL, FINE_STEP), (RISE, FINE_AFTER_RISE, FINE_STEP)])
    w, _ = run_transient("transient", body, saved, t_stop, MAX_STEP, grid, EDGE_OPTIONS)
    t, clk = w["time"], w["v(clk_top)"]
    check_supply(w, "v(vdda_top)")

    t_0, t_rst = release_edge(t, clk, w["v(xtop.rst_retimed)"], THRESHOLD, TS / 4)
    if abs(t_0 - T_RELEASE_EDGE) > TS / 4:
        raise RuntimeError("rst was released at %g s, not on the falling edge at %g s" % (t_0, T_RELEASE_EDGE))
    t_end = t_0 + COUNT_N * TS
    figures, timing, v0_minus_vcm = conversion_figures(w, t_0, t_end, t_end)
    bits = sampled_bits(t, clk, w["v(bs_top)"], t_0, COUNT_N, THRESHOLD, VDD / 4)
    count = int(bits.sum())
    report([("count", count), ("ratio", ratio), ("count_err", count - COUNT_N * ratio)] + figures
           + model_figures(bits, v0_minus_vcm))
    diagnostics(bias, t_0, t_rst, timing)
    print("rst from the bench: count_n = %d is no window of the counter" % COUNT_N, file=sys.stderr)


# ==============================================================
# Release with 10 ns clock edges
# ==============================================================
def release():
    # rst falls as a counter clocked at clk rising would drop it, just after
    # the rising edge before t_0
    t_release = (1 + RELEASE_RESET_CLOCKS) * TS
    t_rst = t_release - DUTY * TS + SLOW_EDGE
    t_stop = t_release + RELEASE_PERIODS * TS + 50e-9
    body = """* supply, clock and reset through a source resistance, 10 ns edges
{top}
{clock}
Vrst     rst_src   0         PWL(0 {{vdd}} {t_rst} {{vdd}} {t_rst_end} 0)
{en}
{nodeset}""".format(top=top("top"), clock=clock(SLOW_EDGE), t_rst=t_rst, t_rst_end=t_rst + SLOW_EDGE, en=EN_HIGH,
                     nodeset=NODESET.format(p="xtop.", s=SEP))
    saved = ["v(clk_top)", "v(bs_top)", "v(xtop.rst_retimed)", "v(xtop.bs_gate)", "v(xtop.vint)",
             "v(xtop.vcm)", "v(vdda_top)"]
    grid = step_grid([(0, SLOW_EDGE + FINE_AFTER_FALL, FINE_STEP),
                      (RISE, SLOW_EDGE + FINE_AFTER_RISE, FINE_STEP)])
    w, _ = run_transient("release", body, saved, t_stop, MAX_STEP, grid, EDGE_OPTIONS)
    t, clk, bs = w["time"], w["v(clk_top)"], w["v(bs_top)"]
    check_supply(w, "v(vdda_top)")

    t_0, t_rst = release_edge(t, clk, w["v(xtop.rst_retimed)"], THRESHOLD, TS / 4)
    if abs(t_0 - t_release) > TS / 4:
        raise RuntimeError("rst was released at %g s, not on the falling edge at %g s" % (t_0, t_release))
    vint, vcm = w["v(xtop.vint)"], w["v(xtop.vcm)"]
    report([
        ("bs_peak_v", window_range(t, bs, t_0, t_0 + TS)[1]),
        ("bs_gate_peak_v", window_range(t, w["v(xtop.bs_gate)"], t_0, t_0 + TS)[1]),
        ("b0", count_samples(t, clk, bs, t_0, 1, THRESHOLD, VDD / 4)),
        ("v0_minus_vcm_mv", (value_at(t, vint, t_0) - value_at(t, vcm, t_0)) * 1e3),
    ])
    print("rst_lag_ns = %.4g" % ((t_rst - t_0) * 1e9), file=sys.stderr)


# ==============================================================
# Power-up: vint pulled back from either rail while rst is held
# ==============================================================
def powerup():
    bias = phase_ratio()

    # reset level: the operating point with rst held and vint free
    deck = """channel reset level: lugatherm with rst held
{includes}
.include {root}/blocks/lugatherm.spice
{options}
{top}
Vclk     clk_src   0         0
Vrst     rst_src   0         {{vdd}}
{en}
{nodeset}
.control
set num_threads=1
op
echo "reset_level = $&v(xtop.vint)"
echo "vhold_level = $&v(xtop.vhold)"
quit
.endc
.end
""".format(includes=INCLUDES, root=ROOT, options=DC_OPTIONS, top=top("top"), en=EN_HIGH,
           nodeset=NODESET.format(p="xtop.", s=SEP))
    levels = echoed(run_ngspice("reset_level", deck), ("reset_level", "vhold_level"), "reset level")
    level = levels["reset_level"]

    # Two tops start with vint at a rail and the rest at the operating
    # point. vhold is set too: with vint alone held at 0 V through the
    # reset gate, the operating point loads the follower with tens of uA
    # and starts the cell off its working branch. A spare integrator with
    # its switches off takes a known charge, which gives C_int here.
    t_stop = HOLD_CLOCKS * TS + 20e-9
    body = """* supply, clock and rst held high through a source resistance
{low}
{high}
{clock}
Vrst     rst_src   0         {{vdd}}
{en}
{nodeset_low}
{nodeset_high}
.ic v(xlow.vint)=0 v(xhigh.vint)={vdda_i} v(xlow.vhold)={vhold} v(xhigh.vhold)={vhold}

* spare integrator for C_int
Vcapsup  capsup    0         {{vdd}}
Vcaphold caphold   0         {{vdd/3}}
Icap     0         capin     PWL(0 0 10n {charge_i} {charge_t} {charge_i} {charge_end} 0)
Vcapin   capin     capvint   0
Xcap     capsup 0 caphold caphold 0 0 0 capsup capvint  sd_integrator
.ic v(capvint)={{vdd/3}}""".format(low=top("low"), high=top("high"), clock=clock(EDGE), en=EN_HIGH,
                                    nodeset_low=NODESET.format(p="xlow.", s=SEP), nodeset_high=NODESET.format(p="xhigh.", s=SEP),
                                    vdda_i=bias["vdda_i_raw"], vhold=levels["vhold_level"], charge_i=CAP_CHARGE_I, charge_t=CAP_CHARGE_T,
                                    charge_end=CAP_CHARGE_T + 10e-9)
    saved = ["v(xlow.vint)", "v(xhigh.vint)", "v(vdda_low)", "v(vdda_high)", "v(capvint)", "i(vcapin)"]
    # No fine steps: a comparator that stalls under a long step while rst
    # is held moves vdda_i by millivolts only, far inside the band.
    w, _ = run_transient("powerup", body, saved, t_stop, HOLD_MAX_STEP, "")
    t = w["time"]
    check_supply(w, "v(vdda_low)")
    check_supply(w, "v(vdda_high)")

    c_int = ramp_capacitance(t, w["v(capvint)"], w["i(vcapin)"], 0, CAP_CHARGE_T + 100e-9)
    step = bias["iref_raw"] * TS / c_int
    figures = [("dv_mv", step * 1e3), ("reset_level_v", level)]
    settled = []
    for name in ("low", "high"):
        vint = w["v(x%s.vint)" % name]
        settled.append(settle_time(t, vint, level, step / 4) / TS)
        figures.append(("settle_from_%s_clocks" % name, settled[-1]))
        figures.append(("dist_128_%s_mv" % name, abs(value_at(t, vint, HOLD_CLOCKS * TS) - level) * 1e3))
    figures.append(("settle_clocks", max(settled)))
    report(figures)
    print("c_int_pf = %.5g" % (c_int * 1e12), file=sys.stderr)
    print("iref_ua = %.6g" % (bias["iref_raw"] * 1e6), file=sys.stderr)
    print("vhold_level_v = %.6g" % levels["vhold_level"], file=sys.stderr)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--mode", choices=("conversion", "standby", "release", "powerup"), default="conversion")
    mode = parser.parse_args().mode
    os.chdir(RUN)
    {"conversion": conversion, "standby": standby, "release": release, "powerup": powerup}[mode]()


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, MeasureError, ValueError, OSError) as error:
        print("channel: %s" % error, file=sys.stderr)
        sys.exit(1)
