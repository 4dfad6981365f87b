#!/usr/bin/env python3
# ==============================================================
# channel.py  Whole-channel benches on transistors
# ==============================================================
import argparse
import os
import re
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from lugatherm.measure import (MeasureError, average_power, count_samples, crossings, edge_delays, peak_to_peak,
                               pulse_skew, ramp_capacitance, read_table, release_edge, settle_time, value_at,
                               window_range)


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
TS = 1.0 / CLK_F
THRESHOLD = VDD / 2

DRIVE_R = 1e3
FINE_STEP = 0.25e-9
FINE_AFTER_RISE = 40e-9

# conversion: 1 ns edges, rst released on the falling edge t_0 after
# RESET_CLOCKS, run to just past the falling edge that closes period count_n
EDGE = 1e-9
RESET_CLOCKS = 3
MAX_STEP = 20e-9
FINE_AFTER_FALL = 10e-9
T_RELEASE_EDGE = (1 + RESET_CLOCKS) * TS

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
"""

INCLUDES = """.include {header}
.include {netlist}
{parent}.option rshunt=1e12
""".format(header=HEADER, netlist=NETLIST,
           parent="" if BIAS_LISTED else ".include %s/blocks/bias_cell.spice\n" % ROOT)


# ------------------------------------------------------------
# ngspice
# ------------------------------------------------------------
FAILURES = re.compile(r"(?im)^.*(error|aborted|timestep too small|singular matrix|"
                      r"no convergence|transient op|gmin stepping failed|"
                      r"source stepping failed).*$")


def run_ngspice(name, deck):
    deck_path = os.path.join(RUN, name + ".sp")
    log_path = os.path.join(RUN, name + ".log")
    with open(deck_path, "w") as f:
        f.write(deck)
    with open(log_path, "w") as log:
        result = subprocess.run(["ngspice", "-b", deck_path], cwd=RUN,
                                stdout=log, stderr=subprocess.STDOUT)
    text = open(log_path).read()
    bad = FAILURES.search(text)
    if result.returncode != 0 or bad:
        reason = bad.group(0).strip() if bad else "exit code %d" % result.returncode
        raise RuntimeError("%s failed: %s (see %s)" % (name, reason, log_path))
    return text


def echoed(log, names, what):
    values = {}
    for name in names:
        match = re.search(r"^%s = (\S+)" % name, log, re.M)
        if not match:
            raise RuntimeError("%s printed no %s" % (what, name))
        values[name] = float(match.group(1))
    return values


# ------------------------------------------------------------
# Bias cell current ratio
# ------------------------------------------------------------
def phase_ratio():
    deck = """channel phase 1: bias cell current ratio
{includes}
Vsrc     src       0         {{vdd}}
Rsrc     src       vdda      {{src_r}}
Xbias    vdda vdda_i 0 vcm vhold iptat_out iref_in  bias_cell
Vptat    iptat_out hold      0
Vref     hold      iref_in   0
Ehold    hold      0         vcm 0 1
{nodeset}
.control
set num_threads=1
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
""".format(includes=INCLUDES, nodeset=NODESET.format(p="", s=SEP))
    values = echoed(run_ngspice("ratio", deck),
                    ("ratio_raw", "iptat_raw", "iref_raw", "vdda_i_raw", "vcm_raw", "vhold_raw"), "phase 1")
    # a false operating point (zero-current state, a runaway poly resistor)
    # shows here as a dead current or a node off its range
    if not (values["iptat_raw"] > 0 and values["iref_raw"] > 0):
        raise RuntimeError("bias cell currents have the wrong sign: %r" % values)
    if not 0.1 < values["ratio_raw"] < 0.9:
        raise RuntimeError("current ratio %g is out of range" % values["ratio_raw"])
    if not (0.8 * VDD < values["vdda_i_raw"] <= VDD and 0.3 < values["vcm_raw"] < 1.0
            and 0.3 < values["vhold_raw"] < 1.0):
        raise RuntimeError("bias cell operating point is off its range: %r" % values)
    return values


# ------------------------------------------------------------
# Top-level transients
# ------------------------------------------------------------
def step_grid(windows):
    # A regenerating latch stalls under the trapezoidal rule once the step
    # exceeds its time constant, so the breakpoints of this unconnected PWL
    # (repeated every clock) hold the step fine just after the clock edges.
    # windows: (start in the period, length, step)
    times = set()
    for start, length, step in windows:
        times.update(np.round(start + np.arange(0, length + step / 2, step), 15))
    times = sorted(times) + [TS]
    points = " ".join("%.8e %g" % (time, (k % 2) * 1e-3) for k, time in enumerate(times))
    return "Vgrid    grid      0         PWL(%s) r=0\nRgrid    grid      0         1meg" % points


def top(name):
    """A lugatherm top with its own supply path, on the shared clk_src and rst_src."""
    return """Vsrc_{n}   src_{n}   0         {{vdd}}
Rsrc_{n}   src_{n}   rail_{n}  {{src_r}}
Vanalog_{n} rail_{n} vdda_{n}  0
Vdigital_{n} rail_{n} vddd_{n} 0
Rclk_{n}   clk_src   clk_{n}   {r}
Rrst_{n}   rst_src   rst_{n}   {r}
X{n}       vdda_{n} vddd_{n} 0 clk_{n} rst_{n} bs_{n}  lugatherm
* counter flop input and wire
Cload_{n}  bs_{n}    0         10f
""".format(n=name, r=DRIVE_R)


def clock(edge):
    # low for the first half period, so falling edges start at k*Ts
    return "Vclk     clk_src   0         PULSE(0 {{vdd}} {half} {edge} {edge} {high} {period})".format(
        half=TS / 2, edge=edge, high=TS / 2 - edge, period=TS)


def run_transient(name, body, saved, t_stop, max_step, grid, options=""):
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
tran 1n {t_stop} 0 {max_step}
wrdata {name}.dat {saved}
quit
.endc
.end
""".format(name=name, includes=INCLUDES, root=ROOT, body=body, grid=grid, saved=" ".join(saved),
           options=options, t_stop=t_stop, max_step=max_step)
    log = run_ngspice(name, deck)
    table = read_table(os.path.join(RUN, name + ".dat"), saved)
    table["time"] = table.pop("scale")
    if table["time"][-1] < t_stop * (1 - 1e-6):
        raise RuntimeError("%s stopped at %g s before %g s" % (name, table["time"][-1], t_stop))
    return table, log


# Logic edges under the default truncation-error tolerance come out
# hundreds of ps early; at trtol=1 the Iref edge delays agree with a run
# at a 10 ps step within 4 ps, at half that run's cost.
EDGE_OPTIONS = ".option trtol=1"


def check_supply(table, node):
    if not 0.9 * VDD < table[node][0] <= VDD:
        raise RuntimeError("false operating point: %s at %g V" % (node, table[node][0]))


def report(figures):
    for name, value in figures:
        if not np.isfinite(value):
            raise RuntimeError("%s could not be computed" % name)
        print("%s = %.6g" % (name, value))


# ==============================================================
# Conversion: count_n clocks after the release
# ==============================================================
def conversion():
    bias = phase_ratio()
    ratio = bias["ratio_raw"]
    t_rst = T_RELEASE_EDGE - 0.75 * TS
    t_stop = T_RELEASE_EDGE + COUNT_N * TS + 20e-9
    body = """* supply, clock and reset through a source resistance
{top}
{clock}
Vrst     rst_src   0         PWL(0 {{vdd}} {t_rst} {{vdd}} {t_rst_end} 0)
{nodeset}
* rst sets the retiming flop and clears the bs flop from t = 0, so the
* operating point holds the reset. vint starts at its reset level, as
* after the counter's 128 power-up clocks with rst held; the powerup bench
* shows the pull-back from either rail within them.
.ic v(xtop.vint)={vint_start}""".format(top=top("top"), clock=clock(EDGE), t_rst=t_rst, t_rst_end=t_rst + EDGE,
                                         nodeset=NODESET.format(p="xtop.", s=SEP), vint_start=bias["vhold_raw"])
    saved = ["v(clk_top)", "v(bs_top)", "v(xtop.rst_retimed)", "v(xtop.bit)", "v(xtop.bs_gate)",
             "v(xtop.vint)", "v(xtop.vcm)", "v(vdda_top)", "i(vanalog_top)"]
    grid = step_grid([(0, FINE_AFTER_FALL, FINE_STEP), (TS / 2, FINE_AFTER_RISE, FINE_STEP)])
    w, _ = run_transient("transient", body, saved, t_stop, MAX_STEP, grid, EDGE_OPTIONS)
    t, clk, vint, vcm = w["time"], w["v(clk_top)"], w["v(xtop.vint)"], w["v(xtop.vcm)"]
    check_supply(w, "v(vdda_top)")

    t_0, t_rst = release_edge(t, clk, w["v(xtop.rst_retimed)"], THRESHOLD, TS / 4)
    if abs(t_0 - T_RELEASE_EDGE) > TS / 4:
        raise RuntimeError("rst was released at %g s, not on the falling edge at %g s" % (t_0, T_RELEASE_EDGE))
    t_end = t_0 + COUNT_N * TS

    # bs changes only after a falling edge, the latch only after a rising
    # one, and each inside its fine-step window
    falls = crossings(t, clk, THRESHOLD, falling=True)
    rises = crossings(t, clk, THRESHOLD, falling=False)
    changes = np.concatenate([crossings(t, w["v(bs_top)"], THRESHOLD, falling) for falling in (False, True)])
    edge_delays(falls, changes[changes > t_0], FINE_AFTER_FALL)
    decisions = np.concatenate([crossings(t, w["v(xtop.bit)"], THRESHOLD, falling) for falling in (False, True)])
    latency = edge_delays(rises, decisions[(decisions > t_0) & (decisions < t_end)], FINE_AFTER_RISE)

    # Iref pulse edges after clk falling
    gate_rises = crossings(t, w["v(xtop.bs_gate)"], THRESHOLD, falling=False)
    gate_falls = crossings(t, w["v(xtop.bs_gate)"], THRESHOLD, falling=True)
    rise_delay = edge_delays(falls, gate_rises[gate_rises > t_0], FINE_AFTER_FALL)
    fall_delay = edge_delays(falls, gate_falls[gate_falls > t_0], FINE_AFTER_FALL)

    count = count_samples(t, clk, w["v(bs_top)"], t_0, COUNT_N, THRESHOLD, VDD / 4)
    power = average_power(t, w["v(vdda_top)"], w["i(vanalog_top)"], t_0, t_end)
    vint_min, vint_max = window_range(t, vint, t_0, t_end)
    report([
        ("count", count),
        ("ratio", ratio),
        ("count_err", count - COUNT_N * ratio),
        ("p_analog_uw", power * 1e6),
        ("vcm_pp_mv", peak_to_peak(t, vcm, t_0, t_end) * 1e3),
        ("v0_minus_vcm_mv", (value_at(t, vint, t_0) - value_at(t, vcm, t_0)) * 1e3),
        ("vint_min_v", vint_min),
        ("vint_max_v", vint_max),
        ("iref_rise_delay_ns", rise_delay.mean() * 1e9),
        ("iref_fall_delay_ns", fall_delay.mean() * 1e9),
        ("iref_skew_ns", pulse_skew(rise_delay, fall_delay) * 1e9),
    ])
    print("iptat_ua = %.6g" % (bias["iptat_raw"] * 1e6), file=sys.stderr)
    print("iref_ua = %.6g" % (bias["iref_raw"] * 1e6), file=sys.stderr)
    print("t_0_us = %.6g" % (t_0 * 1e6), file=sys.stderr)
    print("rst_lag_ns = %.4g" % ((t_rst - t_0) * 1e9), file=sys.stderr)
    print("iref_edges = %d rising, %d falling" % (rise_delay.size, fall_delay.size), file=sys.stderr)
    print("decision_max_ns = %.4g" % (latency.max() * 1e9), file=sys.stderr)


# ==============================================================
# Release with 10 ns clock edges
# ==============================================================
def release():
    # rst falls as a counter clocked at clk rising would drop it, just after
    # the rising edge half a period before t_0
    t_release = (1 + RELEASE_RESET_CLOCKS) * TS
    t_rst = t_release - TS / 2 + SLOW_EDGE
    t_stop = t_release + RELEASE_PERIODS * TS + 50e-9
    body = """* supply, clock and reset through a source resistance, 10 ns edges
{top}
{clock}
Vrst     rst_src   0         PWL(0 {{vdd}} {t_rst} {{vdd}} {t_rst_end} 0)
{nodeset}""".format(top=top("top"), clock=clock(SLOW_EDGE), t_rst=t_rst, t_rst_end=t_rst + SLOW_EDGE,
                     nodeset=NODESET.format(p="xtop.", s=SEP))
    saved = ["v(clk_top)", "v(bs_top)", "v(xtop.rst_retimed)", "v(xtop.bs_gate)", "v(xtop.vint)",
             "v(xtop.vcm)", "v(vdda_top)"]
    grid = step_grid([(0, SLOW_EDGE + FINE_AFTER_FALL, FINE_STEP),
                      (TS / 2, SLOW_EDGE + FINE_AFTER_RISE, FINE_STEP)])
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
{top}
Vclk     clk_src   0         0
Vrst     rst_src   0         {{vdd}}
{nodeset}
.control
set num_threads=1
op
echo "reset_level = $&v(xtop.vint)"
echo "vhold_level = $&v(xtop.vhold)"
quit
.endc
.end
""".format(includes=INCLUDES, root=ROOT, top=top("top"), nodeset=NODESET.format(p="xtop.", s=SEP))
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
{nodeset_low}
{nodeset_high}
.ic v(xlow.vint)=0 v(xhigh.vint)={vdda_i} v(xlow.vhold)={vhold} v(xhigh.vhold)={vhold}

* spare integrator for C_int
Vcapsup  capsup    0         {{vdd}}
Vcaphold caphold   0         {{vdd/3}}
Icap     0         capin     PWL(0 0 10n {charge_i} {charge_t} {charge_i} {charge_end} 0)
Vcapin   capin     capvint   0
Xcap     capsup capsup 0 capvint caphold caphold 0 0 0 capsup capvint  sd_integrator
.ic v(capvint)={{vdd/3}}""".format(low=top("low"), high=top("high"), clock=clock(EDGE),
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
    parser.add_argument("--mode", choices=("conversion", "release", "powerup"), default="conversion")
    mode = parser.parse_args().mode
    os.chdir(RUN)
    {"conversion": conversion, "release": release, "powerup": powerup}[mode]()


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, MeasureError, ValueError, OSError) as error:
        print("channel: %s" % error, file=sys.stderr)
        sys.exit(1)
