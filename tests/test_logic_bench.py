"""Frame counter testbench and its planted fault"""

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
FAULT = ROOT / "tests" / "faults" / "frame_sel_mid_frame.patch"


def run_bench(root, work):
    print(f"logic bench in {root}")
    run = subprocess.run(["python3", str(root / "scripts" / "logic_bench.py")], capture_output=True, text=True,
                         env={"PATH": os.environ["PATH"], "SIGNOFF_DIR": str(work)}, timeout=600)
    print(run.stdout[-2000:])
    return run


def figures(text):
    return {name: int(value) for name, value in re.findall(r"^(\w+) = (\d+)$", text, re.M)}


@pytest.fixture
def copy(tmp_path):
    for folder in ("rtl", "scripts"):
        shutil.copytree(ROOT / folder, tmp_path / folder)
    return tmp_path


def test_bench_passes_on_the_design(tmp_path):
    run = run_bench(ROOT, tmp_path)
    assert run.returncode == 0, run.stderr
    assert figures(run.stdout) == {"failures": 0, "reset_unknowns": 0}


def test_bench_catches_the_planted_fault(copy):
    subprocess.run(["patch", "-p1", "-i", str(FAULT)], cwd=copy, check=True)
    run = run_bench(copy, copy / "work")
    assert run.returncode == 0, run.stderr
    assert figures(run.stdout)["failures"] > 0


def test_broken_source_gives_no_figures(copy):
    source = copy / "rtl" / "pc_frame_counter.sv"
    source.write_text(source.read_text().replace("endmodule", ""))
    run = run_bench(copy, copy / "work")
    assert run.returncode != 0
    assert "failures =" not in run.stdout
