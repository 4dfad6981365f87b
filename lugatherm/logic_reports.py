# ==============================================================
# logic_reports.py  Figures from the counter's simulations and flow
# ==============================================================
import json
import math
import re

SLACK_NAMES = ("setup_slack_ns", "hold_slack_ns")
ROUTE_NAMES = ("antenna_nets", "unrouted_nets")


class ReportError(ValueError):
    pass


# ------------------------------------------------------------
# Icarus benches
# ------------------------------------------------------------
def bench_figure(text, name):
    """The count that a bench prints once as 'name = N'."""
    values = re.findall(r"(?m)^%s = (.*)$" % re.escape(name), text)
    if len(values) != 1:
        raise ReportError("%d lines '%s = ...' in the bench log" % (len(values), name))
    value = values[0].strip()
    if not re.fullmatch(r"\d+", value):
        raise ReportError("%s = %r is not a count" % (name, value))
    return int(value)


def case_conversions(text):
    """Conversions that a case file of the counter bench holds."""
    headers = re.findall(r"(?m)^conversion\s", text)
    if not headers:
        raise ReportError("the case file holds no conversion")
    if len(re.findall(r"(?m)^end\s*$", text)) != len(headers):
        raise ReportError("the case file has %d conversions and a different number of ends" % len(headers))
    return len(headers)


# ------------------------------------------------------------
# Flow reports
# ------------------------------------------------------------
def corner_slacks(text, corners=("slow", "fast")):
    """{(corner, name): ns} from the final report's per-corner slack table."""
    table = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 3 or fields[1] not in SLACK_NAMES:
            raise ReportError("line %d of the slack report is not 'corner name value': %r" % (number, line))
        corner, name, value = fields
        if corner not in corners:
            raise ReportError("line %d names corner %r, not one of %s" % (number, corner, ", ".join(corners)))
        try:
            slack = float(value)
        except ValueError:
            raise ReportError("line %d holds %r as a slack" % (number, value)) from None
        if not math.isfinite(slack):
            raise ReportError("line %d holds a slack of %r" % (number, value))
        if (corner, name) in table:
            raise ReportError("%s %s is reported twice" % (corner, name))
        table[(corner, name)] = slack

    missing = [" ".join(key) for key in ((c, n) for c in corners for n in SLACK_NAMES) if key not in table]
    if missing:
        raise ReportError("the slack report lacks %s" % ", ".join(missing))
    return table


def worst_slacks(table):
    """Worst setup and hold slack over the corners of a corner_slacks table."""
    setup = min(value for (corner, name), value in table.items() if name == "setup_slack_ns")
    hold = min(value for (corner, name), value in table.items() if name == "hold_slack_ns")
    return setup, hold


def route_checks(text):
    """{'antenna_nets': N, 'unrouted_nets': N} from the final report's route check."""
    counts = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 2 or fields[0] not in ROUTE_NAMES or not fields[1].isdigit():
            raise ReportError("line %d of the route check is not 'name count': %r" % (number, line))
        if fields[0] in counts:
            raise ReportError("%s is reported twice" % fields[0])
        counts[fields[0]] = int(fields[1])
    missing = [name for name in ROUTE_NAMES if name not in counts]
    if missing:
        raise ReportError("the route check lacks %s" % ", ".join(missing))
    return counts


def drc_markers(text):
    """Markers in the detailed router's DRC report, which is empty when clean.

    Each marker is three lines: its violation type, its sources and its box.
    """
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    if len(lines) % 3:
        raise ReportError("the DRC report has %d lines, not whole markers of three" % len(lines))
    for start in range(0, len(lines), 3):
        kind, sources, box = lines[start:start + 3]
        if not (kind.startswith("violation type:") and sources.startswith("srcs:") and box.startswith("bbox =")):
            raise ReportError("marker %d of the DRC report is garbled: %r" % (start // 3 + 1, kind))
    return len(lines) // 3


def flow_metric(text, key):
    """One number from a metrics file of the flow (JSON)."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise ReportError("metrics file is not JSON: %s" % error) from None
    if not isinstance(metrics, dict) or key not in metrics:
        raise ReportError("metrics file lacks %s" % key)
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ReportError("%s = %r is not a number" % (key, value))
    return float(value)


POWER_GROUPS = ("Sequential", "Combinational", "Clock", "Macro", "Pad", "Total")
POWER_COLUMNS = ("internal", "switching", "leakage", "total")
POWER_STATES = ("idle", "reading")
NUMBER = r"[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"


def power_states(text, states=POWER_STATES):
    """{state: {group: {column: W}}} from report_power tables, each after a 'state NAME' line."""
    table = {}
    state = None
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields or set(line.strip()) == {"-"}:
            continue
        if fields[0] == "state":
            if len(fields) != 2 or fields[1] not in states:
                raise ReportError("line %d names no state of %s: %r" % (number, ", ".join(states), line))
            if fields[1] in table:
                raise ReportError("state %s is reported twice" % fields[1])
            state = fields[1]
            table[state] = {}
            continue
        if state is None:
            raise ReportError("line %d comes before any state: %r" % (number, line))
        if fields == ["Group", "Internal", "Switching", "Leakage", "Total"]:
            continue
        if fields == ["Power", "Power", "Power", "Power", "(Watts)"]:
            continue
        if len(fields) == 3 and all(re.fullmatch(NUMBER + "%", field) for field in fields):
            continue
        if len(fields) != 6 or fields[0] not in POWER_GROUPS or not re.fullmatch(NUMBER + "%", fields[5]):
            raise ReportError("line %d of the power report is not 'group four figures share': %r" % (number, line))
        if fields[0] in table[state]:
            raise ReportError("%s is reported twice in state %s" % (fields[0], state))
        values = []
        for field in fields[1:5]:
            if not re.fullmatch(NUMBER, field):
                raise ReportError("line %d holds %r as a power" % (number, field))
            value = float(field)
            if not math.isfinite(value) or value < 0:
                raise ReportError("line %d holds a power of %r" % (number, field))
            values.append(value)
        table[state][fields[0]] = dict(zip(POWER_COLUMNS, values))

    for state in states:
        if state not in table:
            raise ReportError("the power report lacks state %s" % state)
        missing = [group for group in POWER_GROUPS if group not in table[state]]
        if missing:
            raise ReportError("state %s lacks %s" % (state, ", ".join(missing)))
        total = table[state]["Total"]
        parts = sum(table[state][group]["total"] for group in POWER_GROUPS[:-1])
        columns = sum(total[column] for column in POWER_COLUMNS[:3])
        for name, value in (("groups", parts), ("columns", columns)):
            if abs(value - total["total"]) > 1e-3 * total["total"] + 1e-12:
                raise ReportError("state %s: the %s sum to %.6g W against a total of %.6g W"
                                  % (state, name, value, total["total"]))
    return table


def recorded_power(path):
    """reading_power_uw of the counter's power record (flow/counter_power.toml), uW."""
    try:
        with open(path) as record:
            text = record.read()
    except OSError as error:
        raise ReportError("cannot read %s (%s)" % (path, error.strerror or error)) from None
    match = re.search(r"(?m)^reading_power_uw\s*=\s*([0-9.eE+-]+)\s*$", text)
    if not match:
        raise ReportError("%s has no reading_power_uw" % path)
    return float(match.group(1))
