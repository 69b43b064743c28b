"""Figures of a whole-circuit frame bench, read from its ngspice log.

The deck prints one line per frame, `count_<input>na = N` and `dumps_<input>na = M`.
"""

import argparse
import os
import re
import sys
from pathlib import Path

from photocounter.linearity import MeasurementError, endpoint_inl, endpoint_offset, fill_percent

LINE = re.compile(r"^\s*(count|dumps)_(\d+(?:p\d+)?)na\s*=\s*(\S+)\s*$")


def read_frames(text):
    """Map each input current (nA) to its count and dump total."""
    frames = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if not match:
            continue
        kind, label, value = match.groups()
        try:
            number = float(value)
        except ValueError:
            raise MeasurementError(f"unreadable value in: {line.strip()}") from None
        if number != int(number) or number < 0:
            raise MeasurementError(f"a {kind} must be a whole number: {line.strip()}")
        current = float(label.replace("p", "."))
        if kind in frames.setdefault(current, {}):
            raise MeasurementError(f"{kind} at {current} nA is printed twice")
        frames[current][kind] = int(number)
    return frames


def figures(text, inputs, frame_clocks):
    """inl_counts, offset_counts, fill_pct and dump_count_diff of the frames at the given inputs."""
    frames = read_frames(text)
    for current in inputs:
        for kind in ("count", "dumps"):
            if kind not in frames.get(current, {}):
                raise MeasurementError(f"no {kind} at {current:g} nA in the log")
    counts = [frames[current]["count"] for current in inputs]
    return {
        "inl_counts": endpoint_inl(inputs, counts),
        "offset_counts": endpoint_offset(inputs, counts),
        "fill_pct": fill_percent(frames[max(inputs)]["count"], frame_clocks),
        "dump_count_diff": max(abs(frames[c]["dumps"] - frames[c]["count"]) for c in inputs),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--inputs", default="1,4,8,16,31", help="input currents in nA")
    parser.add_argument("--clocks", type=int, default=128, help="clocks in a frame")
    parser.add_argument("--log", help="ngspice log (default: $SIGNOFF_DIR/run.log)")
    args = parser.parse_args(argv)

    log = Path(args.log) if args.log else Path(os.environ.get("SIGNOFF_DIR", ".")) / "run.log"
    try:
        inputs = [float(item) for item in args.inputs.split(",")]
        results = figures(log.read_text(), inputs, args.clocks)
    except (OSError, ValueError) as error:
        print(f"frames: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
