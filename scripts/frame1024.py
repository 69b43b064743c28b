#!/usr/bin/env python3
"""Endpoint INL of the 1024-clock transistor frames."""

import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from photocounter.linearity import endpoint_errors, endpoint_inl  # noqa: E402

INPUTS_NA = [1, 4, 8, 16, 31]
FIGURE = re.compile(r"^(count_1024|vint_end_mv|over)\s*=\s*(\S+)\s*$")


def read_run(log):
    figures = {}
    for line in log.read_text(errors="replace").splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    if "count_1024" not in figures:
        raise SystemExit(f"{log}: no count_1024 line")
    return figures


def main():
    out = pathlib.Path(sys.argv[1] if len(sys.argv) > 1 else "build/frame1024")
    counts = []
    for current in INPUTS_NA:
        # find the run of this input
        logs = sorted(out.glob(f"spec/frame1024/tt_iin_{current}*/run.log"))
        logs = [log for log in logs if re.search(rf"_iin_{current}(\.0+)?$", log.parent.name)]
        if len(logs) != 1:
            raise SystemExit(f"expected one run at {current} nA under {out}, found {len(logs)}")
        figures = read_run(logs[0])
        counts.append(figures["count_1024"])
        print(f"count_{current}na = {figures['count_1024']:.0f}"
              f"  (VINT at the end {figures.get('vint_end_mv', float('nan')):.1f} mV,"
              f" OVER {figures.get('over', float('nan')):.0f})")

    # report the endpoint errors
    for current, error in zip(INPUTS_NA, endpoint_errors(INPUTS_NA, counts)):
        print(f"error_{current}na = {error:.2f}")
    print(f"inl_counts = {endpoint_inl(INPUTS_NA, counts):.2f}")


if __name__ == "__main__":
    main()
