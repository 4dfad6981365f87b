# ==============================================================
# test_centroids.py  Centroid table of the drawn bias cell
# ==============================================================
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "centroids"
spec = importlib.util.spec_from_file_location("centroids", ROOT / "layout" / "centroids.py")
centroids = importlib.util.module_from_spec(spec)
spec.loader.exec_module(centroids)


# make layout writes the log, and make pytest builds the layout first
def test_drawn_cell_groups_centred():
    rows = centroids.read_centroids(ROOT / "build" / "layout" / "bias_cell.log")
    groups = {(row["set"], row["group"]) for row in rows}
    for group in ("m1", "m2", "k", "a", "b", "m4", "q"):
        assert ("mirrors", group) in groups
    assert centroids.off_centre(rows) == []


def test_centred_table():
    rows = centroids.read_centroids(CASES / "centred.txt")
    assert len(rows) == 23
    assert centroids.off_centre(rows) == []


def test_off_centre_groups_found():
    rows = centroids.read_centroids(CASES / "off_centre.txt")
    bad = centroids.off_centre(rows)
    assert [(row["set"], row["group"]) for row in bad] == [("mirrors", "k"), ("mirrors", "b")]
    assert bad[0]["offset"] == pytest.approx(2.0)
    assert bad[1]["offset"] == pytest.approx(0.6)
    # 0.5 um is the limit itself, not over it
    assert ("pnp", "q2") not in [(row["set"], row["group"]) for row in bad]


def test_worst_in_both_orders():
    rows = centroids.read_centroids(CASES / "off_centre.txt")
    assert centroids.worst(rows)["group"] == "k"
    assert centroids.worst(list(reversed(rows)))["group"] == "k"


def write_case(tmp_path, text):
    path = tmp_path / "bias_cell.log"
    path.write_text(text)
    return path


def table(*rows, footer=None):
    lines = [centroids.HEADER] + list(rows)
    lines.append(footer if footer is not None else "bias_cell centroids: %d groups, largest offset 0.000 um" % len(rows))
    return "\n".join(lines) + "\n"


def test_missing_log_fails(tmp_path):
    with pytest.raises(OSError):
        centroids.read_centroids(tmp_path / "none.log")


def test_log_without_table_fails(tmp_path):
    path = write_case(tmp_path, "bias_cell: 66 nets, 503 stubs, bounding box 1 x 1 um, 1 um2\n")
    with pytest.raises(ValueError):
        centroids.read_centroids(path)


def test_garbled_row_fails(tmp_path):
    path = write_case(tmp_path, table("bias_cell centroid: mirrors m1 4 100.000 50.000 0.000",
                                      "bias_cell centroid: mirrors k 4 10x.000 50.000 0.000"))
    with pytest.raises(ValueError):
        centroids.read_centroids(path)


def test_short_row_fails(tmp_path):
    path = write_case(tmp_path, table("bias_cell centroid: mirrors m1 4 100.000 50.000"))
    with pytest.raises(ValueError):
        centroids.read_centroids(path)


def test_table_cut_short_fails(tmp_path):
    text = table("bias_cell centroid: mirrors m1 4 100.000 50.000 0.000",
                 "bias_cell centroid: mirrors k 4 100.000 50.000 0.000")
    path = write_case(tmp_path, text.rsplit("bias_cell centroids: 2", 1)[0])
    with pytest.raises(ValueError):
        centroids.read_centroids(path)


def test_footer_count_differs_fails(tmp_path):
    path = write_case(tmp_path, table("bias_cell centroid: mirrors m1 4 100.000 50.000 0.000",
                                      footer="bias_cell centroids: 3 groups, largest offset 0.000 um"))
    with pytest.raises(ValueError):
        centroids.read_centroids(path)


# a printed offset of half the distance, or the distance of one axis alone
@pytest.mark.parametrize("printed", ["1.000", "4.000", "1.200"])
def test_printed_offset_must_be_the_distance(tmp_path, printed):
    path = write_case(tmp_path, table("bias_cell centroid: mirrors m1 4 100.000 50.000 0.000",
                                      "bias_cell centroid: mirrors k 4 101.200 51.600 %s" % printed))
    with pytest.raises(ValueError):
        centroids.read_centroids(path)


def test_distance_in_two_axes(tmp_path):
    path = write_case(tmp_path, table("bias_cell centroid: mirrors m1 4 100.000 50.000 0.000",
                                      "bias_cell centroid: mirrors k 4 101.200 51.600 2.000"))
    rows = centroids.read_centroids(path)
    assert rows[1]["offset"] == pytest.approx(2.0)
