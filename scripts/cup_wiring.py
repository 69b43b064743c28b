# Wiring capacitance of the cup's plates
import argparse
import collections
import sys

PLATES = ("pa", "pb")


def read_couplings(path):
    # sum every capacitor between a plate and another net, in fF
    couplings = collections.defaultdict(float)
    count = 0
    with open(path) as netlist:
        for line in netlist:
            fields = line.split()
            if len(fields) < 4 or not fields[0].startswith("C"):
                continue
            count += 1
            first, second, value = fields[1], fields[2], float(fields[3]) * 1e15
            for plate, other in ((first, second), (second, first)):
                if plate in PLATES:
                    couplings[(plate, other)] += value
    print(f"cup_wiring: {count} capacitors read from {path}", file=sys.stderr)
    if not count:
        sys.exit(f"cup_wiring: no capacitors in {path}")
    return couplings


def table(couplings):
    # one row per other net, largest coupling first; pa-pb once
    nets = {other for (_, other) in couplings if other not in PLATES}
    order = sorted(nets, key=lambda net: -max(couplings.get((p, net), 0) for p in PLATES))
    rows = ["| Net | pa (fF) | pb (fF) |", "|---|---|---|"]
    rows.append(f"| pa to pb | {couplings.get(('pa', 'pb'), 0):.3f} | |")
    for net in order:
        cells = [f"{couplings[(p, net)]:.3f}" if (p, net) in couplings else "" for p in PLATES]
        rows.append(f"| {net} | {cells[0]} | {cells[1]} |")
    return "\n".join(rows)


def main():
    parser = argparse.ArgumentParser(description="Wiring capacitance of the cup's plates in an extracted pc_core")
    parser.add_argument("netlist", nargs="?", default="build/extracted/pc_core.spice")
    args = parser.parse_args()
    print(table(read_couplings(args.netlist)))


if __name__ == "__main__":
    main()
