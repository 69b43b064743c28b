"""Loop model against the transistor frames"""

import os
import re
import shutil
import sys
import time
from pathlib import Path

from model import loop, parameters

ROOT = Path(__file__).resolve().parent.parent
FRAME_DECK = ROOT / "benches" / "frame128.sp"
INPUTS_NA = (1, 4, 8, 16, 31)
CLOCKS = 128
COUNT_LINE = re.compile(r"^count_(\d+)na\s*=\s*(\S+)\s*$", re.MULTILINE)
INCLUDE = re.compile(r"^\.include\s+\$ROOT/(\S+)\s*$", re.IGNORECASE)
DUMPS_LINE = re.compile(r"^dumps_(\d+)na\s*=\s*(\S+)\s*$", re.MULTILINE)


def log(message):
    print(f"model_agreement: {message}", file=sys.stderr, flush=True)


def inline(text):
    """The deck text with every .include of a project file replaced by that file's text."""
    lines = []
    for line in text.splitlines():
        match = INCLUDE.match(line.strip())
        if match:
            lines.append(inline((ROOT / match.group(1)).read_text()))
        else:
            lines.append(line)
    return "\n".join(lines)


def start_frames(directory, header, netlist):
    """Start the whole-circuit frames in their own folder and return the process and its log."""
    directory.mkdir(parents=True, exist_ok=True)
    parameters.spice_init(directory)

    # Inline the project's includes and give the counter's image a path of the run folder
    # ngspice lower-cases the counter's $ROOT path inside an included file and then cannot find the image.
    shutil.copy(ROOT / "build" / "rtl" / "pc_frame_counter.vvp", directory / "pc_frame_counter.vvp")
    text = inline(FRAME_DECK.read_text()).replace("$ROOT/build/rtl/pc_frame_counter.vvp", "./pc_frame_counter.vvp")
    return parameters.start_deck(text, directory / "frame128.sp", header, netlist)


def read_counts(logfile):
    """Return the count of every frame, or raise unless all five were printed as whole numbers."""
    text = logfile.read_text(errors="replace")
    found = {int(current): value for current, value in COUNT_LINE.findall(text)}
    delivered = {int(current): value for current, value in DUMPS_LINE.findall(text)}
    counts = {}
    for current in INPUTS_NA:
        if current not in found or current not in delivered:
            raise RuntimeError(f"the frame at {current} nA printed no count or no packet total, see {logfile}")
        # refuse a count that the delivered packets do not bear out, such as a counter that never loaded
        if float(delivered[current]) != float(found[current]):
            raise RuntimeError(f"the frame at {current} nA counted {found[current]} but delivered {delivered[current]} packets")
        value = float(found[current])
        if value != int(value) or value < 0:
            raise RuntimeError(f"the count at {current} nA is not a count: {found[current]}")
        counts[current] = int(value)
    return counts


def main():
    start = time.time()
    directory = Path(os.environ.get("SIGNOFF_DIR", "build/model_agreement")).resolve()
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        log("no corner header or cell netlist (SIGNOFF_HEADER, SIGNOFF_NETLIST)")
        return 1

    # Start the transistor frames
    log(f"corner {os.environ.get('SIGNOFF_CORNER', 'unnamed')}, working in {directory}")
    process, output, logfile = start_frames(directory / "frames", header, netlist)
    log("whole-circuit frames started")

    # Measure the loop parameters while the frames run
    # The block decks run in a folder of their own, because each writes its own .spiceinit and logs.
    try:
        values = parameters.measure(directory / "model")
        loop.check(values)
    except loop.ParameterError as error:
        log(f"model parameters failed: {error}")
        process.kill()
        process.wait()
        output.close()
        return 1
    for key in loop.KEYS:
        print(f"{key} = {values[key]:.6g}")
    log(f"model parameters measured after {time.time() - start:.0f} s")

    # Count with the model
    model_counts = {current: loop.frame(values, current * 1e-9, CLOCKS)[0] for current in INPUTS_NA}

    # Wait for the transistor frames
    result = process.wait()
    output.close()
    log(f"whole-circuit frames ended after {time.time() - start:.0f} s")
    if result != 0:
        log(f"frame128 failed with exit code {result}, see {logfile}")
        return 1
    try:
        transistor_counts = read_counts(logfile)
    except (RuntimeError, ValueError) as error:
        log(str(error))
        return 1

    # Compare
    for current in INPUTS_NA:
        print(f"transistor_count_{current}na = {transistor_counts[current]}")
        print(f"model_count_{current}na = {model_counts[current]}")
    difference = max(abs(transistor_counts[current] - model_counts[current]) for current in INPUTS_NA)
    print(f"count_diff = {difference}")
    log(f"done in {time.time() - start:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
