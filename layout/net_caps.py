# ==============================================================
# net_caps.py  Wiring capacitance per net of the extracted cell
# ==============================================================
import re
import sys
from collections import defaultdict

VALUE = re.compile(r"^([0-9.]+(?:e[-+]?[0-9]+)?)([fpn]?)$", re.I)
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9}


def net_caps(path):
    total = defaultdict(float)
    to_ground = defaultdict(float)
    count = 0
    with open(path) as netlist:
        for line in netlist:
            fields = line.split()
            if not fields or not fields[0].startswith("Cw"):
                continue
            if len(fields) != 4:
                raise ValueError("unparsed wiring capacitor: %s" % line.strip())
            match = VALUE.match(fields[3])
            if not match:
                raise ValueError("unparsed value: %s" % line.strip())
            value = float(match.group(1)) * SCALE[match.group(2).lower()]
            a, b = fields[1], fields[2]
            for net, other in ((a, b), (b, a)):
                total[net] += value
                if other == "gnd":
                    to_ground[net] += value
            count += 1
    if count == 0:
        raise ValueError("no wiring capacitor in %s" % path)
    return total, to_ground


def main(path, nets):
    total, to_ground = net_caps(path)
    print("%-16s %12s %12s" % ("net", "total fF", "to gnd fF"))
    for net in nets:
        if net not in total:
            raise SystemExit("net %s has no wiring capacitance in %s" % (net, path))
        print("%-16s %12.1f %12.1f" % (net, total[net] * 1e15, to_ground[net] * 1e15))


if __name__ == "__main__":
    if len(sys.argv) < 3:
        sys.exit("usage: net_caps.py EXTRACTED.spice NET [NET ...]")
    main(sys.argv[1], sys.argv[2:])
