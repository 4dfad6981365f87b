#!/usr/bin/env python3
# ==============================================================
# model_records.py  Trimmed error and pause records from the model
# ==============================================================
import argparse
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from lugatherm.measure import MeasureError, log_figures, trim_gain
from model_params import header_values

# the count figure of each reading length in the model_reading log
COUNT_FIGURES = {4096: "count", 16384: "count_16384"}


# a run that failed may be replaced by one this close in temperature from
# a retry folder
RETRY_TEMP_C = 0.05


def runs(folder, corner, count_figure="count", retries=()):
    """{temperature: figures} of the model_reading runs of one corner under folder,
    and the corner parameters of their headers. A failed run is replaced by a
    run of a retry folder within RETRY_TEMP_C, which is printed."""
    found = {}
    corner_values = None
    candidates = sorted(Path(folder).glob("%s_temp_*" % corner))
    spare = [run for retry in retries for run in sorted(Path(retry).glob("%s_temp_*" % corner))]
    for run in candidates:
        match = re.fullmatch(r"%s_temp_(-?[\d.]+)" % re.escape(corner), run.name)
        if not match or not run.is_dir():
            continue
        log = run / "command.log"
        try:
            figures = log_figures(log.read_text())
        except OSError as error:
            raise MeasureError("%s: cannot read (%s)" % (log, error.strerror or error)) from None
        names = ("temp_c", "ratio", count_figure)
        if any(name not in figures for name in names):
            wanted = float(match.group(1))
            for other in spare:
                found_other = re.fullmatch(r"%s_temp_(-?[\d.]+)" % re.escape(corner), other.name)
                if not found_other or abs(float(found_other.group(1)) - wanted) > RETRY_TEMP_C:
                    continue
                other_figures = log_figures((other / "command.log").read_text())
                if all(name in other_figures for name in names):
                    print("%s: failed, taken from %s" % (run, other))
                    run, match, log, figures = other, found_other, other / "command.log", other_figures
                    break
        if any(name not in figures for name in names):
            # left out; the missing temperature fails the corner below
            print("%s: the run failed and no retry stands in for it" % run, file=sys.stderr)
            continue
        if abs(figures["temp_c"] - float(match.group(1))) > 1e-9:
            raise MeasureError("%s: ran at %g C, the folder says %s C" % (log, figures["temp_c"], match.group(1)))
        found[figures["temp_c"]] = figures
        try:
            corner_values = header_values((run / "header.spice").read_text())
        except OSError as error:
            raise MeasureError("%s: no header (%s)" % (run, error.strerror or error)) from None
    if corner_values is None:
        raise MeasureError("%s: no runs of corner %s" % (folder, corner))
    return found, corner_values


def trim(arguments):
    status = 0
    for corner in arguments.corners.split(","):
        clocks = arguments.clocks
        points, values = runs(arguments.runs, corner, COUNT_FIGURES[clocks], arguments.retry)
        t1, t2 = values["trim_t1"], values["trim_t2"]
        wanted = np.arange(values["temp_min"], values["temp_max"] + arguments.step / 2, arguments.step)
        missing = [temp for temp in wanted if not any(abs(temp - have) <= RETRY_TEMP_C for have in points)]
        if missing:
            print("%s: no reading at %s C" % (corner, ", ".join("%g" % temp for temp in missing)), file=sys.stderr)
            status = 1
            continue
        temp = np.array(sorted(points))
        ratio = np.array([points[value]["ratio"] for value in temp])
        count = np.array([points[value][COUNT_FIGURES[clocks]] for value in temp])
        density = count / clocks
        gain, offset = trim_gain(temp, density, t1, t2)
        error = gain * density + offset - temp
        with open(Path(arguments.out) / ("%s.csv" % corner), "w") as table:
            table.write("temp_c,ratio,count,error_c\n")
            for row in zip(temp, ratio, count, error):
                table.write("%g,%.8f,%d,%.6f\n" % row)
        print("%s: worst trimmed error %.4f C at %g C (model, %d clocks, trim at %g and %g C)"
              % (corner, np.max(np.abs(error)), temp[np.argmax(np.abs(error))], clocks, t1, t2))
    return status


def pause(arguments):
    status = 0
    for corner in arguments.corners.split(","):
        run = Path(arguments.runs) / corner / "command.log"
        try:
            figures = log_figures(run.read_text())
        except OSError as error:
            print("%s: cannot read %s (%s)" % (corner, run, error.strerror or error), file=sys.stderr)
            status = 1
            continue
        lengths = sorted({int(match.group(1)) for name in figures
                          for match in [re.fullmatch(r"pause_(\d+)us_b[01]_counts", name)] if match})
        if not lengths:
            print("%s: no pause figures in %s" % (corner, run), file=sys.stderr)
            status = 1
            continue
        print("%s: ratio %.5f" % (corner, figures["ratio"]))
        print("  pause_us  bs  counts_added  expected  exact")
        for pulse in (0, 1):
            for length in lengths:
                name = "pause_%dus_b%d" % (length, pulse)
                print("  %8d  %2d  %12d  %8.3f  %6.3f" % (length, pulse, figures[name + "_counts"],
                                                          figures[name + "_expected"], figures[name + "_exact"]))
    return status


def main():
    parser = argparse.ArgumentParser(description="Records of the model_reading bench")
    commands = parser.add_subparsers(dest="command", required=True)
    trimmed = commands.add_parser("trim", help="trimmed error over temperature, one CSV per corner")
    trimmed.add_argument("runs", help="folder of the model_reading runs, CORNER_temp_T under it")
    trimmed.add_argument("--out", required=True)
    trimmed.add_argument("--corners", default="tt,ss_cold,ff_hot")
    trimmed.add_argument("--step", type=float, default=10, help="temperature step of the runs, C")
    trimmed.add_argument("--clocks", type=int, choices=sorted(COUNT_FIGURES), default=4096,
                         help="reading length")
    trimmed.add_argument("--retry", action="append", default=[],
                         help="folder of runs that replace failed ones within %g C" % RETRY_TEMP_C)
    paused = commands.add_parser("pause", help="counts added by a reader's pause, per corner")
    paused.add_argument("runs", help="folder of the model_reading runs, CORNER under it")
    paused.add_argument("--corners", default="tt,ss_cold,ff_hot")
    arguments = parser.parse_args()
    try:
        return {"trim": trim, "pause": pause}[arguments.command](arguments)
    except (MeasureError, ValueError, OSError) as error:
        print("model_records: %s" % error, file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
