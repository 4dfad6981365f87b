# ==============================================================
# test_logic_reports.py  Readers of the counter's logs and reports
# ==============================================================
import json

import pytest

from lugatherm.logic_reports import (ReportError, bench_figure, case_conversions, corner_slacks, drc_markers,
                                     flow_metric, power_states, recorded_power, route_checks, worst_slacks)

# ------------------------------------------------------------
# Texts in the formats the benches and the flow write
# ------------------------------------------------------------
BENCH_LOG = """conversions = 12
checks = 94
failures = 3
benches/counter_tb.sv:353: $finish called at 30105630659 (1ps)
"""

SLACKS = """slow  setup_slack_ns   582.4922
slow  hold_slack_ns      0.2372
fast  setup_slack_ns   586.7087
fast  hold_slack_ns      0.0980
"""

# the same figures with the worst of each pair at the other corner
SLACKS_SWAPPED = """slow  setup_slack_ns   586.7087
slow  hold_slack_ns      0.0980
fast  setup_slack_ns   582.4922
fast  hold_slack_ns      0.2372
"""

ROUTE = """antenna_nets   2
unrouted_nets  1
"""

DRC = """violation type: Short
\tsrcs: net _041_ net _042_
\tbbox = ( 20.1, 31.4 ) - ( 20.3, 31.6 ) on Layer met1
violation type: Metal Spacing
\tsrcs: net _007_ net VDD
\tbbox = ( 12.0, 8.2 ) - ( 12.1, 8.4 ) on Layer met2
"""

CASE = """# comment
conversion a mode 1 count 0 por -1
0101
end
conversion b mode 0 count 1 por -1
1
end
"""


POWER_TABLE = """Group                  Internal  Switching    Leakage      Total
                          Power      Power      Power      Power (Watts)
----------------------------------------------------------------
Sequential           {seq} 0.000000e+00 8.042567e-10 {seq_total}  75.7%
Combinational        0.000000e+00 0.000000e+00 5.117594e-10 5.117594e-10   0.5%
Clock                2.576912e-08 0.000000e+00 8.209074e-11 2.585121e-08  23.9%
Macro                0.000000e+00 0.000000e+00 0.000000e+00 0.000000e+00   0.0%
Pad                  0.000000e+00 0.000000e+00 0.000000e+00 0.000000e+00   0.0%
----------------------------------------------------------------
Total                {internal} 0.000000e+00 1.398107e-09 {total} 100.0%
                          98.7%       0.0%       1.3%
"""

POWER = ("state idle\n" + POWER_TABLE.format(seq="8.116588e-08", seq_total="8.197014e-08",
                                              internal="1.069350e-07", total="1.083331e-07")
         + "state reading\n" + POWER_TABLE.format(seq="8.755772e-07", seq_total="8.763867e-07",
                                                  internal="9.013081e-07", total="9.027062e-07"))


# ------------------------------------------------------------
# Bench logs and case files
# ------------------------------------------------------------
def test_bench_figure_reads_its_line():
    assert bench_figure(BENCH_LOG, "failures") == 3
    assert bench_figure(BENCH_LOG, "conversions") == 12


@pytest.mark.parametrize("text", ["checks = 94\n", BENCH_LOG + "failures = 0\n", "failures = 3.5\n",
                                  "failures = -1\n", "failures = \n", "failures=3\n"])
def test_bench_figure_refuses_missing_doubled_or_garbled(text):
    with pytest.raises(ReportError):
        bench_figure(text, "failures")


def test_case_conversions_counts_headers():
    assert case_conversions(CASE) == 2


@pytest.mark.parametrize("text", ["", "# only a comment\n", CASE[:CASE.rindex("end")]])
def test_case_conversions_refuses_empty_or_cut(text):
    with pytest.raises(ReportError):
        case_conversions(text)


# ------------------------------------------------------------
# Corner slacks
# ------------------------------------------------------------
def test_corner_slacks_read_every_figure():
    table = corner_slacks(SLACKS)
    assert table[("slow", "setup_slack_ns")] == pytest.approx(582.4922)
    assert table[("fast", "hold_slack_ns")] == pytest.approx(0.0980)
    assert len(table) == 4


@pytest.mark.parametrize("text", [SLACKS, SLACKS_SWAPPED])
def test_worst_slack_is_the_lower_corner_in_either_order(text):
    setup, hold = worst_slacks(corner_slacks(text))
    assert setup == pytest.approx(582.4922)
    assert hold == pytest.approx(0.0980)


def test_worst_slack_keeps_a_negative_sign():
    setup, hold = worst_slacks(corner_slacks(SLACKS.replace("0.0980", "-0.0980")))
    assert hold == pytest.approx(-0.0980)


@pytest.mark.parametrize("text", [
    "",
    SLACKS.replace("fast  hold_slack_ns      0.0980\n", ""),
    SLACKS.replace("0.2372", "nan"),
    SLACKS.replace("0.2372", "0.2.372"),
    SLACKS.replace("fast  setup", "typ   setup"),
    SLACKS + "fast  hold_slack_ns      0.5\n",
    SLACKS + "slow  hold_slack_ns\n",
    SLACKS.replace("setup_slack_ns", "setup_slack"),
])
def test_corner_slacks_refuse_missing_garbled_or_doubled(text):
    with pytest.raises(ReportError):
        corner_slacks(text)


# ------------------------------------------------------------
# Routing
# ------------------------------------------------------------
def test_route_checks_read_both_counts():
    assert route_checks(ROUTE) == {"antenna_nets": 2, "unrouted_nets": 1}


@pytest.mark.parametrize("text", ["", "antenna_nets   2\n", ROUTE.replace("1", "one"), ROUTE + "antenna_nets 0\n",
                                  ROUTE.replace("2", "-2")])
def test_route_checks_refuse_missing_or_garbled(text):
    with pytest.raises(ReportError):
        route_checks(text)


def test_drc_markers_counts_whole_markers():
    assert drc_markers(DRC) == 2
    assert drc_markers("") == 0
    assert drc_markers("\n\n") == 0


@pytest.mark.parametrize("text", ["[ERROR DRT-0001] cannot route\n", DRC.rsplit("\n", 2)[0] + "\n",
                                  DRC.replace("srcs:", "sources:")])
def test_drc_markers_refuse_cut_or_garbled(text):
    with pytest.raises(ReportError):
        drc_markers(text)


# ------------------------------------------------------------
# Flow metrics
# ------------------------------------------------------------
def test_flow_metric_reads_a_number():
    text = json.dumps({"finish__timing__setup__ws": 582.492, "finish__timing__hold__ws": 0.0980416})
    assert flow_metric(text, "finish__timing__hold__ws") == pytest.approx(0.0980416)


@pytest.mark.parametrize("text", ["", "{", json.dumps({"other": 1.0}), json.dumps({"key": "1.0"}),
                                  json.dumps({"key": True}), json.dumps([1.0])])
def test_flow_metric_refuses_missing_or_garbled(text):
    with pytest.raises(ReportError):
        flow_metric(text, "key")


# ------------------------------------------------------------
# Power states
# ------------------------------------------------------------
def test_power_states_read_both_tables():
    table = power_states(POWER)
    assert table["idle"]["Total"]["total"] == pytest.approx(1.083331e-07)
    assert table["idle"]["Total"]["leakage"] == pytest.approx(1.398107e-09)
    assert table["reading"]["Sequential"]["internal"] == pytest.approx(8.755772e-07)


@pytest.mark.parametrize("text", [
    "",
    POWER[:POWER.index("state reading")],
    POWER.replace("state reading", "state busy"),
    POWER + "state idle\n",
    POWER.replace("Pad                  0.000000e+00 0.000000e+00 0.000000e+00 0.000000e+00   0.0%\n", "", 1),
    POWER.replace("1.083331e-07", "2.083331e-07"),
    POWER.replace("5.117594e-10 5.117594e-10", "5.117594e-10 nan", 1),
    POWER.replace("Clock ", "Clocks", 1),
    POWER.replace("state idle\n", "state idle\nError: no liberty\n"),
    "Sequential 1e-9 0 0 1e-9 100.0%\n" + POWER,
])
def test_power_states_refuse_missing_garbled_or_doubled(text):
    with pytest.raises(ReportError):
        power_states(text)


# ------------------------------------------------------------
# recorded_power
# ------------------------------------------------------------
def test_recorded_power_reads_the_record(tmp_path):
    record = tmp_path / "counter_power.toml"
    record.write_text("# generated\nreading_power_uw = 1.1233\n")
    assert recorded_power(str(record)) == pytest.approx(1.1233)


@pytest.mark.parametrize("text", ["", "# generated\n", "reading_power_uw = \n", "reading_power_uw = one\n",
                                  "reading_power_mw = 1.1\n"])
def test_recorded_power_refuses_missing_or_garbled(tmp_path, text):
    record = tmp_path / "counter_power.toml"
    record.write_text(text)
    with pytest.raises(ReportError):
        recorded_power(str(record))


def test_recorded_power_refuses_a_missing_file(tmp_path):
    with pytest.raises(ReportError):
        recorded_power(str(tmp_path / "none.toml"))
