# ==============================================================
# centroids.py  Matched-group centroid table of a layout log
# ==============================================================
import math
import sys

HEADER = "bias_cell centroids: set group units x_um y_um offset_um"
ROW = "bias_cell centroid:"
FOOTER = "bias_cell centroids:"
LIMIT_UM = 0.5
# the table prints three decimals
PRINT_TOLERANCE_UM = 0.002


def read_centroids(path):
    rows = []
    footer = None
    in_table = False
    with open(path) as log:
        for line in log:
            line = line.strip()
            if line == HEADER:
                if in_table or rows:
                    raise ValueError("two centroid tables in %s" % path)
                in_table = True
            elif line.startswith(ROW):
                if not in_table or footer is not None:
                    raise ValueError("centroid row outside its table: %s" % line)
                rows.append(parse_row(line))
            elif line.startswith(FOOTER):
                if not in_table:
                    raise ValueError("centroid footer without its table: %s" % line)
                footer = line
    if not in_table:
        raise ValueError("no centroid table in %s" % path)
    if footer is None:
        raise ValueError("centroid table of %s has no footer, it may be cut short" % path)
    fields = footer[len(FOOTER):].split()
    if len(fields) < 2 or fields[1].rstrip(",") != "groups" or not fields[0].isdigit() or int(fields[0]) != len(rows):
        raise ValueError("centroid footer does not match its %d rows: %s" % (len(rows), footer))
    check_offsets(rows)
    return rows


def parse_row(line):
    fields = line[len(ROW):].split()
    if len(fields) != 6:
        raise ValueError("unparsed centroid row: %s" % line)
    set_name, group = fields[0], fields[1]
    try:
        units = int(fields[2])
        x, y, offset = (float(value) for value in fields[3:])
    except ValueError:
        raise ValueError("unparsed centroid row: %s" % line) from None
    if units < 1 or not all(math.isfinite(value) for value in (x, y, offset)):
        raise ValueError("unparsed centroid row: %s" % line)
    return {"set": set_name, "group": group, "units": units, "x": x, "y": y, "offset": offset}


# The first group of a set is its reference: every offset is recomputed
# from the coordinates and must agree with the printed one.
def check_offsets(rows):
    reference = {}
    for row in rows:
        if row["set"] not in reference:
            reference[row["set"]] = (row["x"], row["y"])
        x0, y0 = reference[row["set"]]
        offset = math.hypot(row["x"] - x0, row["y"] - y0)
        if abs(offset - row["offset"]) > PRINT_TOLERANCE_UM:
            raise ValueError("printed offset %.3f um of %s %s is not its distance %.3f um from %s's reference"
                             % (row["offset"], row["set"], row["group"], offset, row["set"]))


def off_centre(rows, limit=LIMIT_UM):
    return [row for row in rows if row["offset"] > limit]


def worst(rows):
    return max(rows, key=lambda row: row["offset"])


def main(path):
    rows = read_centroids(path)
    for row in rows:
        print("%-10s %-4s %2d %9.3f um" % (row["set"], row["group"], row["units"], row["offset"]))
    bad = off_centre(rows)
    if bad:
        sys.exit("%d groups off their set's centre by more than %.1f um" % (len(bad), LIMIT_UM))


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: centroids.py LAYOUT.log")
    main(sys.argv[1])
