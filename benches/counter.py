#!/usr/bin/env python3
# ==============================================================
# counter.py  Icarus benches of the decimation counter
# ==============================================================
import glob
import os
import shutil
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from lugatherm.logic_reports import ReportError, bench_figure, case_conversions

ROOT = os.getcwd()
RUN = os.environ["SIGNOFF_DIR"]
RTL = os.path.join(ROOT, "rtl", "decim_counter.sv")
CASES = sorted(glob.glob(os.path.join(ROOT, "tests", "cases", "counter", "*.txt")))
TIMEOUT_S = 600

# bench file first, so that the counter takes its timescale
BENCHES = {
    "counter_tb":       os.path.join(ROOT, "benches", "counter_tb.sv"),
    "counter_reset_tb": os.path.join(ROOT, "benches", "counter_reset_tb.sv"),
}


def run(command, log_name):
    log_path = os.path.join(RUN, log_name)
    with open(log_path, "w") as log:
        done = subprocess.run(command, cwd=RUN, stdout=log, stderr=subprocess.STDOUT, timeout=TIMEOUT_S)
    text = open(log_path).read()
    if done.returncode != 0:
        raise RuntimeError("%s exited with %d (see %s)" % (command[0], done.returncode, log_path))
    return text


def main():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise RuntimeError("%s is not on PATH" % tool)
    if not CASES:
        raise RuntimeError("no case file in tests/cases/counter")

    # ------------------------------------------------------------
    # Compile
    # ------------------------------------------------------------
    images = {}
    for name, source in BENCHES.items():
        images[name] = os.path.join(RUN, name + ".vvp")
        run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", images[name], source, RTL],
            name + ".compile.log")

    # ------------------------------------------------------------
    # Self-checking bench, one run per case file
    # ------------------------------------------------------------
    failures = 0
    for path in CASES:
        case = os.path.splitext(os.path.basename(path))[0]
        log = run(["vvp", "-n", images["counter_tb"], "+cases=" + path], "counter_tb.%s.log" % case)
        held = case_conversions(open(path).read())
        if bench_figure(log, "conversions") != held:
            raise RuntimeError("%s: the bench read %d conversions of %d" % (case, bench_figure(log, "conversions"), held))
        case_failures = bench_figure(log, "failures")
        print("%s: %d conversions, %d failed checks" % (case, held, case_failures), file=sys.stderr)
        failures += case_failures

    # ------------------------------------------------------------
    # Reset test
    # ------------------------------------------------------------
    log = run(["vvp", "-n", images["counter_reset_tb"]], "counter_reset_tb.log")
    unknown = bench_figure(log, "unknown_outputs")
    reset_failures = bench_figure(log, "failures")
    print("reset test: %d failed checks" % reset_failures, file=sys.stderr)
    failures += reset_failures
    for line in log.splitlines():
        if line.startswith(("first rising edge", "unknown:")):
            print("reset test: %s" % line, file=sys.stderr)

    print("failures = %d" % failures)
    print("unknown_outputs = %d" % unknown)


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ReportError, OSError, subprocess.TimeoutExpired) as error:
        print("counter bench: %s" % error, file=sys.stderr)
        sys.exit(1)
