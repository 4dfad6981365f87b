#!/usr/bin/env python3
# ==============================================================
# flow.py  Decimation counter through the stock ORFS flow
# ==============================================================
import os
import re
import shutil
import subprocess
import sys
import time

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from lugatherm.logic_reports import (ReportError, corner_slacks, drc_markers, flow_metric, power_states,
                                     recorded_power, route_checks, worst_slacks)

ROOT = os.getcwd()
RUN = os.environ.get("SIGNOFF_DIR", "")
WORK = os.path.join(RUN, "orfs")
CONFIG = os.path.join(ROOT, "flow", "config.mk")
TIMEOUT_S = 570
METRIC_TOLERANCE_NS = 0.01
CLOCK_GATES = 4
PERIOD_NS = 1179.941
READING_CLOCKS = 128 + 4096

# The channel bench adds the counter's power through a reading to its own
# energy from this record, which the flow checks against its fresh report.
POWER_RECORD = os.path.join(ROOT, "flow", "counter_power.toml")
RECORD_TOLERANCE = 0.02

FOLDER = os.path.join("sky130hd", "decim_counter", "base")
REPORTS = os.path.join(WORK, "reports", FOLDER)
LOGS = os.path.join(WORK, "logs", FOLDER)


def read(path):
    if not os.path.isfile(path):
        raise RuntimeError("the flow wrote no %s" % os.path.relpath(path, RUN))
    with open(path) as f:
        return f.read()


def main():
    if not RUN:
        raise RuntimeError("SIGNOFF_DIR is not set (run under signoff)")
    flow_home = os.environ.get("FLOW_HOME", "")
    if not os.path.isfile(os.path.join(flow_home, "Makefile")):
        raise RuntimeError("FLOW_HOME (%r) holds no ORFS Makefile" % flow_home)
    if not os.environ.get("PDK_ROOT"):
        raise RuntimeError("PDK_ROOT is not set")
    for tool in ("make", "yosys", "openroad"):
        if shutil.which(tool) is None:
            raise RuntimeError("%s is not on PATH" % tool)

    # ------------------------------------------------------------
    # Flow, in a work folder of this run
    # ------------------------------------------------------------
    # WORK_HOME keeps every result out of FLOW_HOME, the stock flow's own tree
    os.makedirs(WORK, exist_ok=True)
    log_path = os.path.join(RUN, "flow.log")
    start = time.monotonic()
    with open(log_path, "w") as log:
        done = subprocess.run(["make", "-f", os.path.join(flow_home, "Makefile"),
                               "DESIGN_CONFIG=" + CONFIG, "WORK_HOME=" + WORK, "FLOW_HOME=" + flow_home],
                              cwd=WORK, stdout=log, stderr=subprocess.STDOUT, timeout=TIMEOUT_S)
    minutes = (time.monotonic() - start) / 60
    if done.returncode != 0:
        raise RuntimeError("the flow exited with %d (see %s)" % (done.returncode, log_path))

    # ------------------------------------------------------------
    # Timing of the routed design
    # ------------------------------------------------------------
    # 6_corner_slack.rpt comes from the flow's final report session, after
    # it read the extracted SPEF, with both corners and the 5 % derate of
    # the SDC. signoff judges the figures printed here.
    slacks = corner_slacks(read(os.path.join(REPORTS, "6_corner_slack.rpt")))
    setup, hold = worst_slacks(slacks)

    metrics = read(os.path.join(LOGS, "6_report.json"))
    for name, value in (("setup", setup), ("hold", hold)):
        metric = flow_metric(metrics, "finish__timing__%s__ws" % name)
        if abs(metric - value) > METRIC_TOLERANCE_NS:
            raise RuntimeError("worst %s slack %.4f ns against %.4f ns in the flow's metrics" % (name, value, metric))

    # ------------------------------------------------------------
    # Routing
    # ------------------------------------------------------------
    markers = drc_markers(read(os.path.join(REPORTS, "5_route_drc.rpt")))
    router = flow_metric(read(os.path.join(LOGS, "5_2_route.json")), "detailedroute__route__drc_errors")
    if router != markers:
        raise RuntimeError("%d DRC markers in the report against %d in the router's metrics" % (markers, router))
    checks = route_checks(read(os.path.join(REPORTS, "6_route_check.rpt")))

    # ------------------------------------------------------------
    # Clock gates and power
    # ------------------------------------------------------------
    # The power reports set the gated trees' activity by the gates' names,
    # so the routed netlist must hold every gate, as the kit's cell.
    netlist = read(os.path.join(WORK, "results", FOLDER, "6_final.v"))
    gates = len(re.findall(r"(?m)^\s*sky130_fd_sc_hd__dlclkp_\d+\s", netlist))
    if gates != CLOCK_GATES:
        raise RuntimeError("the routed counter holds %d clock gates, not %d" % (gates, CLOCK_GATES))

    power = {corner: power_states(read(os.path.join(REPORTS, "6_power_%s.rpt" % corner)))
             for corner in ("fast", "slow", "typical")}
    idle_uw = power["fast"]["idle"]["Total"]["total"] * 1e6
    leakage_uw = power["slow"]["idle"]["Total"]["leakage"] * 1e6
    reading_typical_uw = power["typical"]["reading"]["Total"]["total"] * 1e6
    reading_fast_uw = power["fast"]["reading"]["Total"]["total"] * 1e6

    cells = flow_metric(metrics, "finish__design__instance__count__stdcell")
    taps = flow_metric(metrics, "finish__design__instance__count__class:tap_cell")

    for corner in ("slow", "fast"):
        print("%s: setup %.3f ns, hold %.3f ns" % (corner, slacks[(corner, "setup_slack_ns")],
                                                   slacks[(corner, "hold_slack_ns")]), file=sys.stderr)
    print("setup_slack_ns = %.4f" % setup)
    print("hold_slack_ns = %.4f" % hold)
    print("violations = %d" % (markers + checks["antenna_nets"] + checks["unrouted_nets"]))
    print("cells = %d" % (cells - taps))
    print("idle_power_uw = %.4f" % idle_uw)
    print("idle_leakage_slow_uw = %.4f" % leakage_uw)
    print("reading_power_typical_uw = %.4f" % reading_typical_uw)
    print("reading_power_fast_uw = %.4f" % reading_fast_uw)
    print("reading_energy_typical_nj = %.3f" % (reading_typical_uw * READING_CLOCKS * PERIOD_NS * 1e-6))
    recorded_uw = recorded_power(POWER_RECORD)
    if abs(recorded_uw / reading_typical_uw - 1) > RECORD_TOLERANCE:
        raise RuntimeError("flow/counter_power.toml holds %.4f uW against %.4f uW from this flow: run make "
                           "counter-power" % (recorded_uw, reading_typical_uw))
    print("reading_power_recorded_uw = %.4f" % recorded_uw)
    print("flow took %.1f minutes" % minutes, file=sys.stderr)


def record(log_path, out_path):
    """Write the power record from a flow run's command.log."""
    match = re.search(r"(?m)^reading_power_typical_uw = ([0-9.eE+-]+)$", open(log_path).read())
    if not match:
        raise RuntimeError("%s has no reading_power_typical_uw" % log_path)
    with open(out_path, "w") as out:
        out.write("# Generated by make counter-power (benches/flow.py --record) from the flow's power\n"
                  "# report; do not edit. The counter's power through a reading at the typical\n"
                  "# Liberty corner (tt, 25 C, 1.80 V) at 847.5 kHz, read by the channel bench\n"
                  "# for the energy of a reading, and checked by the flow bench.\n"
                  "reading_power_uw = %s\n" % match.group(1))


if __name__ == "__main__":
    try:
        if len(sys.argv) == 4 and sys.argv[1] == "--record":
            record(sys.argv[2], sys.argv[3])
            sys.exit(0)
        main()
    except (RuntimeError, ReportError, OSError, subprocess.TimeoutExpired) as error:
        print("flow bench: %s" % error, file=sys.stderr)
        sys.exit(1)
