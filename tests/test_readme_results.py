"""Figures read from bench logs"""

import re

import pytest

from scripts.readme_results import FigureError, analysis_seconds, read_figures, transfer_points


def write_log(folder, lines, name="run.log"):
    log = folder / name
    log.write_text("\n".join(lines) + "\n")
    return log


def test_both_exponent_forms_read(tmp_path):
    log = write_log(tmp_path, ["qpkt_fc = 3.82009", "startup_leak_pct = 1.24E-06", "leak_a = 5.5e-12"])
    figures = dict(read_figures(log))
    assert float(figures["qpkt_fc"]) == pytest.approx(3.82009)
    assert float(figures["startup_leak_pct"]) == pytest.approx(1.24e-6)
    assert float(figures["leak_a"]) == pytest.approx(5.5e-12)


def test_measure_and_simulator_lines_are_not_figures(tmp_path):
    # meas pads its name and puts two spaces after the '=', even where the name leaves one before it
    log = write_log(tmp_path, [
        "Doing analysis at TEMP = 0.000000 and TNOM = 27.000000",
        "vsample             =  9.843000e-01",
        "a_nineteen_chars_xx =  5.000000e-01",
        "dl                  =  8.000000e-07 targ=  9.000000e-07 trig=  1.000000e-07",
        "decision at 1e-05 V overdrive, run 2: 2.98 ns",
        "Total analysis time (seconds) = 637.2",
        "step_mv = -65.9079",
    ])
    assert read_figures(log) == [("step_mv", "-65.9079")]


@pytest.mark.parametrize("line", ["residue_pct = ", "residue_pct = 3.67.1", "residue_pct = nan", "gain = 1 2 3"])
def test_a_garbled_figure_fails_with_its_place(tmp_path, line):
    log = write_log(tmp_path, ["step_mv = 65.9", line])
    with pytest.raises(FigureError, match=re.escape(f"{tmp_path / 'run.log'}, line 2")):
        read_figures(log)


def test_analysis_time_in_either_form(tmp_path):
    assert analysis_seconds(write_log(tmp_path, ["Total analysis time (seconds) = 6.372E+02"])) == pytest.approx(637.2)
    assert analysis_seconds(write_log(tmp_path, ["nothing timed"])) is None


def test_transfer_counts_in_either_form(tmp_path):
    folder = tmp_path / "spec" / "frame128" / "ss_cold"
    folder.mkdir(parents=True)
    write_log(folder, ["count_1na = 3", "count_31na = 1.03E+02", "dumps_31na = 103"])
    rows = transfer_points(tmp_path)
    assert [(row["input_na"], row["count"]) for row in rows] == [("1", "3"), ("31", "103")]
