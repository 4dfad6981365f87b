# ==============================================================
# mismatch_spread.py  Spread and retry counts of a mismatch run
# ==============================================================
import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from lugatherm.measure import MeasureError, mismatch_summary, sample_outcome

parser = argparse.ArgumentParser(description="Spread and retry counts of a mismatch run")
parser.add_argument("folder", help="a bench's run folder from signoff sim, e.g. build/offset_200/spec/offset")
parser.add_argument("--figure", default="vos_mv", help="figure whose spread is taken")
arguments = parser.parse_args()


def sample_number(path):
    return int(re.search(r"_sample_(\d+)$", path.parent.name).group(1))


def main():
    logs = sorted(Path(arguments.folder).glob("*_sample_*/run.log"), key=sample_number)
    outcomes, failed = [], []
    for log in logs:
        outcome = sample_outcome(log.read_text(errors="replace"), arguments.figure)
        outcomes.append(outcome)
        if outcome is None:
            failed.append(log.parent.name)
    summary = mismatch_summary(outcomes)

    # report
    for name in ("samples", "failed", "retried", "retries"):
        print(f"{name} = {summary[name]}")
    for name in ("mean", "sigma", "low", "high"):
        print(f"{arguments.figure}_{name} = {summary[name]:.6g}")
    for name in failed:
        print(f"failed sample: {name}")
    return 1 if failed else 0


try:
    sys.exit(main())
except (MeasureError, OSError) as error:
    print(f"mismatch_spread: {error}", file=sys.stderr)
    sys.exit(1)
