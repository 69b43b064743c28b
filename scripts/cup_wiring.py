# Wiring capacitance of the cup's plates and the integrator's nets
import argparse
import collections
import sys

PLATES = ("pa", "pb")
NETS = ("x", "VINT", "IN", "vcm", "y")
PAIRS = (
    ("x", "vcm"), ("x", "vcm_top"), ("x", "IN"),
    ("VINT", "vcm"), ("VINT", "vcm_top"), ("VINT", "IN"),
    ("IN", "vcm"), ("IN", "vcm_top"),
    ("y", "IN"), ("y", "x"), ("y", "pa"), ("y", "pb"), ("y", "VINT"), ("y", "VSS"), ("y", "vcm"),
    ("YIN", "y"), ("YIN", "IN"), ("YCM", "y"), ("YCM", "IN"),
)


def read_couplings(path):
    # sum every capacitor between two nets, in fF, both ways round
    couplings = collections.defaultdict(float)
    count = 0
    with open(path) as netlist:
        for line in netlist:
            fields = line.split()
            if len(fields) < 4 or not fields[0].startswith("C"):
                continue
            count += 1
            first, second, value = fields[1], fields[2], float(fields[3]) * 1e15
            couplings[(first, second)] += value
            couplings[(second, first)] += value
    print(f"cup_wiring: {count} capacitors read from {path}", file=sys.stderr)
    if not count:
        sys.exit(f"cup_wiring: no capacitors in {path}")
    return couplings


def plate_table(couplings):
    # one row per other net, largest coupling first; pa-pb once
    nets = {other for (plate, other) in couplings if plate in PLATES and other not in PLATES}
    order = sorted(nets, key=lambda net: -max(couplings.get((p, net), 0) for p in PLATES))
    rows = ["| Net | pa (fF) | pb (fF) |", "|---|---|---|"]
    rows.append(f"| pa to pb | {couplings.get(('pa', 'pb'), 0):.3f} | |")
    for net in order:
        cells = [f"{couplings[(p, net)]:.3f}" if (p, net) in couplings else "" for p in PLATES]
        rows.append(f"| {net} | {cells[0]} | {cells[1]} |")
    return "\n".join(rows)


def total(couplings, net):
    return sum(value for (first, _), value in couplings.items() if first == net)


def largest(couplings, net, count):
    others = sorted(((value, other) for (first, other), value in couplings.items() if first == net), reverse=True)
    return ", ".join(f"{other} {value:.2f}" for value, other in others[:count])


def net_tables(runs, count):
    # totals and largest couplings of each net, then the pairs that move V_CM or load the output
    label, couplings = runs[-1]
    missing = [net for net in NETS if not total(couplings, net)]
    if missing:
        sys.exit(f"cup_wiring: no wiring on {', '.join(missing)} in the {label} netlist")
    labels = [label for label, _ in runs]
    rows = ["| Net | " + " | ".join(f"Total, {label} (fF)" for label in labels) + " |", "|---|" + "---|" * len(runs)]
    for net in NETS:
        cells = " | ".join(f"{total(couplings, net):.1f}" if total(couplings, net) else "none" for _, couplings in runs)
        rows.append(f"| {net} | {cells} |")
    rows += ["", "| Net | " + " | ".join(f"Largest couplings, {label} (fF)" for label in labels) + " |",
             "|---|" + "---|" * len(runs)]
    for net in NETS:
        cells = " | ".join(largest(couplings, net, count) or "none" for _, couplings in runs)
        rows.append(f"| {net} | {cells} |")
    rows += ["", "| Pair | " + " | ".join(f"{label} (fF)" for label in labels) + " |", "|---|" + "---|" * len(runs)]
    for first, second in PAIRS:
        cells = " | ".join(f"{couplings[(first, second)]:.2f}" if (first, second) in couplings else "none"
                           for _, couplings in runs)
        rows.append(f"| {first} to {second} | {cells} |")
    return "\n".join(rows)


def main():
    parser = argparse.ArgumentParser(description="Wiring capacitance of the cup's plates and of x, VINT, IN, vcm and y in an extracted pc_core")
    parser.add_argument("netlist", nargs="?", default="build/extracted/pc_core.spice")
    parser.add_argument("--before", help="extracted netlist of an earlier layout, printed beside this one")
    parser.add_argument("--largest", type=int, default=5, help="couplings listed for each net")
    args = parser.parse_args()

    # read the layouts
    after = read_couplings(args.netlist)
    runs = [("after", after)]
    if args.before:
        runs.insert(0, ("before", read_couplings(args.before)))
    else:
        runs = [("this layout", after)]

    # print the tables
    print(plate_table(after))
    print()
    print(net_tables(runs, args.largest))


if __name__ == "__main__":
    main()
