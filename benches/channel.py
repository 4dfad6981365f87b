#!/usr/bin/env python3
# ==============================================================
# channel.py  Whole-channel conversion bench on transistors
# ==============================================================
import os
import re
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from lugatherm.measure import (MeasureError, average_power, count_decisions, crossings, peak_to_peak,
                               read_table, window_range)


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

RESET_CLOCKS = 3
EDGE = 1e-9
DRIVE_R = 1e3
MAX_STEP = 20e-9
FINE_STEP = 0.25e-9
FINE_AFTER_FALL = 10e-9
FINE_AFTER_RISE = 40e-9

# clk is low for the first half period, so its falling edges sit at k*Ts.
# The flop sees rst high at the first falling edge (Ts), holds it for the
# reset clocks and releases it on the falling edge at (1 + RESET_CLOCKS)*Ts.
T_RELEASE_EDGE = (1 + RESET_CLOCKS) * TS
T_RST_SOURCE = T_RELEASE_EDGE - 0.75 * TS
T_STOP = T_RELEASE_EDGE + (COUNT_N + 0.5) * TS

# Starting guesses near the working point, so Newton stays off the false
# operating points of the xhigh_po voltage coefficient
NODESET = """.nodeset v({p}vdda_i)={{vdd-0.025}} v({p}xbias.vgp)={{vdd-1.15}} v({p}xbias.vgc)={{vdd-1.15}}
+ v({p}xbias.vcp)={{vdd-1.5}} v({p}xbias.vbn)=0.55 v({p}xbias.xmirrors.vbc)=0.85
+ v({p}xbias.xptat.x)=0.68 v({p}xbias.xptat.y)=0.68 v({p}xbias.xctat.force)=0.66
+ v({p}xbias.xctat.emitter3)=0.66 v({p}xbias.xmirrors.sum)=0.65 v({p}vcm)=0.65
.option rshunt=1e12
"""

INCLUDES = """.include {header}
.include {netlist}
.include {root}/blocks/bias_cell.spice
""".format(header=HEADER, netlist=NETLIST, root=ROOT)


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


# ------------------------------------------------------------
# Phase 1: current ratio of the bias cell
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
""".format(includes=INCLUDES, nodeset=NODESET.format(p=""))
    log = run_ngspice("ratio", deck)
    values = {}
    for name in ("ratio_raw", "iptat_raw", "iref_raw", "vdda_i_raw", "vcm_raw", "vhold_raw"):
        match = re.search(r"^%s = (\S+)" % name, log, re.M)
        if not match:
            raise RuntimeError("phase 1 printed no %s" % name)
        values[name] = float(match.group(1))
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
# Phase 2: whole channel transient
# ------------------------------------------------------------
SAVED = ["v(clk)", "v(bs)", "v(xtop.rst_retimed)", "v(xtop.vint)",
         "v(xtop.vcm)", "v(vdda)", "i(vanalog)"]


def step_grid():
    # A regenerating latch stalls under the trapezoidal rule once the step
    # exceeds its time constant, so the breakpoints of this unconnected PWL
    # (repeated every clock) hold the step at FINE_STEP just after each edge.
    times = list(np.arange(0, FINE_AFTER_FALL + FINE_STEP / 2, FINE_STEP))
    times += list(TS / 2 + np.arange(0, FINE_AFTER_RISE + FINE_STEP / 2, FINE_STEP))
    times.append(TS)
    points = " ".join("%.6e %g" % (time, (k % 2) * 1e-3) for k, time in enumerate(times))
    return "Vgrid    grid      0         PWL(%s) r=0\nRgrid    grid      0         1meg" % points


def phase_transient(vint_start):
    deck = """channel phase 2: whole lugatherm transient
{includes}
.include {root}/blocks/lugatherm.spice

* supply through the source resistance
Vsrc     src       0         {{vdd}}
Rsrc     src       rail      {{src_r}}
Vanalog  rail      vdda      0
Vdigital rail      vddd      0

* clock and reset through a source resistance
Vclk     clk_src   0         PULSE(0 {{vdd}} {half} {edge} {edge} {high} {period})
Rclk     clk_src   clk       {drive_r}
Vrst     rst_src   0         PWL(0 {{vdd}} {t_rst} {{vdd}} {t_rst_end} 0)
Rrst     rst_src   rst       {drive_r}

Xtop     vdda vddd 0 clk rst bs  lugatherm
* counter flop input and wire
Cload    bs        0         10f
{nodeset}
* Reset asserted and vint at vhold in the operating point. With the
* retiming flop free, the operating point can pick rst low, and k*Iptat then
* holds vint at the rail, which vhold cannot absorb within the reset clocks.
.ic v(xtop.rst_retimed)={{vdd}} v(xtop.rstb_retimed)=0 v(xtop.vint)={vint_start}

* time-step grid
{grid}

.save {saved}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran {tstep} {tstop} 0 {tmax}
wrdata channel.dat {saved}
quit
.endc
.end
""".format(includes=INCLUDES, root=ROOT, half=TS / 2, edge=EDGE,
           high=TS / 2 - EDGE, period=TS, drive_r=DRIVE_R,
           t_rst=T_RST_SOURCE, t_rst_end=T_RST_SOURCE + EDGE,
           saved=" ".join(SAVED), grid=step_grid(),
           nodeset=NODESET.format(p="xtop."), vint_start=vint_start, tstep=1e-9, tstop=T_STOP, tmax=MAX_STEP)
    run_ngspice("transient", deck)
    table = read_table(os.path.join(RUN, "channel.dat"), SAVED)
    table["time"] = table.pop("scale")
    return table


def main():
    os.chdir(RUN)

    bias = phase_ratio()
    ratio = bias["ratio_raw"]
    w = phase_transient(bias["vhold_raw"])
    t = w["time"]
    if t[-1] < T_STOP * (1 - 1e-6):
        raise RuntimeError("transient stopped at %g s before %g s" % (t[-1], T_STOP))
    if not 0.9 * VDD < w["v(vdda)"][0] <= VDD:
        raise RuntimeError("false operating point: vdda at %g V" % w["v(vdda)"][0])

    threshold = VDD / 2
    releases = crossings(t, w["v(xtop.rst_retimed)"], threshold, falling=True)
    releases = releases[(releases > T_RELEASE_EDGE) & (releases < T_RELEASE_EDGE + TS / 4)]
    if releases.size != 1:
        raise RuntimeError("retimed rst did not fall once just after the release edge")
    t_release = releases[0]
    t_end = t_release + COUNT_N * TS

    # every change of bs must come from a decision inside the fine-step window
    rises = np.concatenate(([-TS], crossings(t, w["v(clk)"], threshold, falling=False)))
    changes = np.concatenate((crossings(t, w["v(bs)"], threshold, falling=False),
                              crossings(t, w["v(bs)"], threshold, falling=True)))
    changes = changes[(changes > t_release) & (changes < t_end)]
    latency = changes - rises[np.searchsorted(rises, changes) - 1]
    if latency.size and latency.max() > FINE_AFTER_RISE:
        raise RuntimeError("a decision took %.3g s, longer than the fine-step window"
                           % latency.max())

    count = count_decisions(t, w["v(clk)"], w["v(bs)"], t_release, COUNT_N, threshold)
    power = average_power(t, w["v(vdda)"], w["i(vanalog)"], t_release, t_end)
    vcm_pp = peak_to_peak(t, w["v(xtop.vcm)"], t_release, t_end)
    v0 = np.interp(t_release, t, w["v(xtop.vint)"]) - np.interp(t_release, t, w["v(xtop.vcm)"])
    vint_min, vint_max = window_range(t, w["v(xtop.vint)"], t_release, t_end)

    figures = [
        ("count", count),
        ("ratio", ratio),
        ("count_err", count - COUNT_N * ratio),
        ("p_analog_uw", power * 1e6),
        ("vcm_pp_mv", vcm_pp * 1e3),
        ("v0_minus_vcm_mv", v0 * 1e3),
        ("vint_min_v", vint_min),
        ("vint_max_v", vint_max),
    ]
    for name, value in figures:
        if not np.isfinite(value):
            raise RuntimeError("%s could not be computed" % name)
        print("%s = %.6g" % (name, value))
    print("iptat_ua = %.6g" % (bias["iptat_raw"] * 1e6), file=sys.stderr)
    print("iref_ua = %.6g" % (bias["iref_raw"] * 1e6), file=sys.stderr)
    print("t_release_us = %.6g" % (t_release * 1e6), file=sys.stderr)
    if latency.size:
        print("decision_max_ns = %.4g" % (latency.max() * 1e9), file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, MeasureError, ValueError, OSError) as error:
        print("channel: %s" % error, file=sys.stderr)
        sys.exit(1)
