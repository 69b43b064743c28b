#!/usr/bin/env python3
"""Frame counter testbench in Icarus"""

import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "rtl" / "pc_frame_counter.sv", ROOT / "rtl" / "tb" / "pc_frame_counter_tb.sv"]
FIGURES = ("failures", "reset_unknowns")


def fail(message, output=""):
    # Drop the figure lines of a broken run, so that none of them is taken as measured
    kept = [line for line in output.splitlines() if not re.match(rf"^({'|'.join(FIGURES)}) = ", line)]
    print("\n".join(kept), file=sys.stderr)
    print(f"logic_bench: {message}", file=sys.stderr)
    sys.exit(1)


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="logic_bench_"))
    work.mkdir(parents=True, exist_ok=True)
    image = work / "pc_frame_counter_tb.vvp"

    # Compile
    print("compiling", " ".join(source.name for source in SOURCES), flush=True)
    build = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(image), *map(str, SOURCES)],
                           capture_output=True, text=True)
    if build.returncode != 0 or not image.is_file():
        fail(f"iverilog exited with {build.returncode}", build.stdout + build.stderr)

    # Simulate
    print("running vvp", flush=True)
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
    output = run.stdout + run.stderr
    (work / "vvp.log").write_text(output)
    if run.returncode != 0:
        fail(f"vvp exited with {run.returncode}", output)
    if "finished" not in run.stdout.splitlines():
        fail("the testbench did not reach its end", output)
    for name in FIGURES:
        if len(re.findall(rf"^{name} = \d+$", run.stdout, re.M)) != 1:
            fail(f"no single '{name} = N' line in the testbench output", output)

    print(run.stdout, end="")


if __name__ == "__main__":
    main()
