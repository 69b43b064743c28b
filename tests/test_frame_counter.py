"""Frame counter start after reset, in Icarus"""

import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "rtl" / "pc_frame_counter.sv", ROOT / "tests" / "cases" / "frame_start_tb.sv"]
DONE = re.compile(r"^DONE \d+ at falling edge (\d+): count (\d+), over (\d)$", re.M)


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    image = tmp_path_factory.mktemp("icarus") / "frame_start.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(image), *map(str, SOURCES)],
                           capture_output=True, text=True)
    assert build.returncode == 0, build.stdout + build.stderr
    return image


# The settling interval is 20 clocks, and DEC is high in every third period
@pytest.mark.parametrize("frame_sel, clocks, counts", [(0, 128, [42, 43]), (1, 1024, [341, 341])])
def test_first_frame_after_reset(bench, frame_sel, clocks, counts):
    print(f"frame counter, FRAME_SEL held at {frame_sel} through reset")
    run = subprocess.run(["vvp", "-n", str(bench), f"+frame_sel={frame_sel}"], capture_output=True, text=True,
                         timeout=300)
    print(run.stdout)
    assert run.returncode == 0, run.stderr
    assert "FAIL" not in run.stdout
    assert "PASS" in run.stdout.splitlines()
    frames = [tuple(map(int, match)) for match in DONE.findall(run.stdout)]
    assert frames == [(20 + clocks, counts[0], 0), (20 + 2 * clocks, counts[1], 0)]
