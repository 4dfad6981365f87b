# ==============================================================
# test_counter_bench.py  Counter cases and the Icarus benches
# ==============================================================
import subprocess
from pathlib import Path

import pytest

from lugatherm.logic_reports import bench_figure

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "counter"
RTL = ROOT / "rtl" / "decim_counter.sv"


WINDOWS = {0: 4096, 1: 128, 2: 16384, 3: 4096}


def read_cases(path):
    """(label, mode, count, por, bits) of each conversion in a case file."""
    items = []
    tokens = [line.split() for line in path.read_text().splitlines() if line and not line.startswith("#")]
    index = 0
    while index < len(tokens):
        head = tokens[index]
        assert head[0] == "conversion" and head[2] == "mode" and head[4] == "count" and head[6] == "por"
        bits = ""
        index += 1
        while tokens[index] != ["end"]:
            bits += tokens[index][0]
            index += 1
        index += 1
        items.append((head[1], int(head[3]), int(head[5]), int(head[7]), [int(bit) for bit in bits]))
    return items


# ------------------------------------------------------------
# Case files
# ------------------------------------------------------------
@pytest.mark.parametrize("name", ["model_streams.txt", "window_edges.txt", "continuous.txt", "power_on_reset.txt"])
def test_cases_hold_whole_windows_and_their_counts(name):
    items = read_cases(CASES / name)
    assert items
    for label, mode, count, por, bits in items:
        window = WINDOWS[mode]
        assert len(bits) == window + 1, label
        assert set(bits) <= {0, 1}, label
        if por < 0:
            assert count == sum(bits[:window]), label
        else:
            assert count == -1 and 0 < por < window, label
        if name != "window_edges.txt":
            assert bits[0] == 0, label


def test_cases_cover_every_mode_and_changes_between_readings():
    modes = [item[1] for name in ("model_streams.txt", "window_edges.txt", "continuous.txt")
             for item in read_cases(CASES / name)]
    assert set(modes) == {0, 1, 2, 3}
    single = [mode for _, mode, _, _, _ in read_cases(CASES / "model_streams.txt")]
    assert any(first != second for first, second in zip(single, single[1:]))


def test_continuous_cases_hold_runs_that_end():
    modes = [mode for _, mode, _, _, _ in read_cases(CASES / "continuous.txt")]
    runs = [index for index, mode in enumerate(modes) if mode == 3 and (index == 0 or modes[index - 1] != 3)]
    assert len(runs) >= 2
    assert modes[-1] != 3
    assert any(modes[start + 1] == 3 for start in runs)


# ------------------------------------------------------------
# Benches
# ------------------------------------------------------------
@pytest.fixture(scope="module")
def images(tmp_path_factory):
    folder = tmp_path_factory.mktemp("counter")
    built = {}
    for name in ("counter_tb", "counter_reset_tb"):
        built[name] = folder / (name + ".vvp")
        subprocess.run(["iverilog", "-g2012", "-Wno-timescale", "-o", str(built[name]),
                        str(ROOT / "benches" / (name + ".sv")), str(RTL)], check=True)
    return built


def run_bench(image, *arguments):
    return subprocess.run(["vvp", "-n", str(image), *arguments], capture_output=True, text=True, timeout=300)


def test_bench_passes_the_window_edges(images):
    done = run_bench(images["counter_tb"], "+cases=%s" % (CASES / "window_edges.txt"))
    assert done.returncode == 0
    assert bench_figure(done.stdout, "conversions") == 18
    assert bench_figure(done.stdout, "requests") == 18
    assert bench_figure(done.stdout, "failures") == 0


def test_bench_runs_continuous_readings_from_one_request(images):
    done = run_bench(images["counter_tb"], "+cases=%s" % (CASES / "continuous.txt"))
    assert done.returncode == 0
    assert bench_figure(done.stdout, "conversions") == 7
    assert bench_figure(done.stdout, "requests") == 4
    assert bench_figure(done.stdout, "ignored_requests") >= 3 * 7
    assert bench_figure(done.stdout, "failures") == 0


def test_bench_fails_a_wrong_expected_count(images, tmp_path):
    text = (CASES / "window_edges.txt").read_text()
    wrong = tmp_path / "wrong.txt"
    wrong.write_text(text.replace("last_only_n128 mode 1 count 1 ", "last_only_n128 mode 1 count 0 "))
    done = run_bench(images["counter_tb"], "+cases=%s" % wrong)
    assert done.returncode == 0
    assert bench_figure(done.stdout, "failures") == 1


@pytest.mark.parametrize("damage", ["garbled", "cut", "header", "missing"])
def test_bench_refuses_a_damaged_case_file(images, tmp_path, damage):
    text = (CASES / "window_edges.txt").read_text()
    path = tmp_path / "damaged.txt"
    if damage == "garbled":
        path.write_text(text.replace("0000000000000000", "0000000020000000", 1))
    elif damage == "cut":
        path.write_text(text[:len(text) // 2])
    elif damage == "header":
        path.write_text(text.replace("mode 1 count 0", "mod 1 count 0", 1))
    done = run_bench(images["counter_tb"], "+cases=%s" % path)
    assert done.returncode != 0
    assert "failures =" not in done.stdout


def test_reset_test_finds_no_unknown_output(images):
    done = run_bench(images["counter_reset_tb"])
    assert done.returncode == 0
    assert bench_figure(done.stdout, "unknown_outputs") == 0
    assert bench_figure(done.stdout, "failures") == 0


# ------------------------------------------------------------
# Planted fault
# ------------------------------------------------------------
def test_en_held_fault_fails_the_bench(tmp_path):
    copy = tmp_path / "decim_counter.sv"
    copy.write_text(RTL.read_text())
    patch = ROOT / "tests" / "faults" / "counter_en_held.patch"
    subprocess.run(["patch", "-s", str(copy), str(patch)], check=True)
    image = tmp_path / "counter_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-Wno-timescale", "-o", str(image),
                    str(ROOT / "benches" / "counter_tb.sv"), str(copy)], check=True)
    done = run_bench(image, "+cases=%s" % (CASES / "continuous.txt"))
    assert done.returncode == 0
    assert bench_figure(done.stdout, "failures") > 0
