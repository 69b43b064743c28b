"""Loop model and its parameter extraction"""

import math
import shutil

import numpy as np
import pytest

from model import loop, parameters
from model.loop import ParameterError

PACKET_C = 3.7e-15
PERIOD_S = 100e-9


def ideal(**changes):
    values = {
        "qpkt_fc": 3.7,
        "residue_pct": 0.0,
        "cf_ff": 50.0,
        "dc_gain_db": 300.0,
        "start_offset_mv": 0.0,
        "leakage_pa": 0.0,
        "pdb_in_mv": 0.0,
        "trip_up_mv": 0.0,
        "trip_down_mv": 0.0,
        "temperature_c": 27.0,
        "input_noise_fa2_hz": 0.0,
        "sample_noise_uv": 0.0,
    }
    values.update(changes)
    return values


def test_known_count_at_16na():
    print("16 nA over 128 clocks: 16 nA x 127 x 100 ns / 3.7 fC = 54.919, counted as 55")
    count, unquantised = loop.frame(ideal(), 16e-9, 128)
    assert unquantised == pytest.approx(54.9189, abs=1e-3)
    assert count == 55


def test_integration_starts_at_period_0():
    # 10.02 packets over 127 periods would be 9.98 over 126.5 periods
    current = 10.02 * PACKET_C / (127 * PERIOD_S)
    print(f"{current * 1e9:.4f} nA over 128 clocks: 11 counts with 127 periods, 10 with 126.5")
    count, unquantised = loop.frame(ideal(), current, 128)
    assert unquantised == pytest.approx(10.02, abs=1e-6)
    assert count == 11
    assert math.ceil(current * 126.5 * PERIOD_S / PACKET_C) == 10


def test_full_scale_saturates():
    print("1 uA over 128 clocks fires every counted decision: 127")
    assert loop.frame(ideal(), 1e-6, 128)[0] == 127
    assert loop.frame(ideal(), 1e-6, 1024)[0] == 1023


def test_dark_frame_counts_nothing():
    print("no current, no leakage: 0 counts")
    assert loop.frame(ideal(), 0.0, 1024) == (0, 0.0)


def test_leakage_adds_and_shunt_offset_removes_charge():
    print("100 pA of leakage out of IN adds 100 pA x 12.7 us / 3.7 fC = 0.3432 count")
    base = loop.frame(ideal(), 8e-9, 128)[1]
    leaky = loop.frame(ideal(leakage_pa=100.0), 8e-9, 128)[1]
    assert leaky - base == pytest.approx(0.3432, abs=1e-3)

    print("PDB 50 mV above IN drives 100 pA into IN through 500 Mohm: -0.3432 count")
    offset = loop.frame(ideal(pdb_in_mv=50.0), 8e-9, 128)[1]
    assert offset - base == pytest.approx(-0.3432, abs=1e-3)


def test_start_offset_is_charge_on_the_feedback_capacitor():
    print("VINT 74 mV under VTH at the start of a frame on 50 fF is one packet less")
    base = loop.frame(ideal(), 8e-9, 128)[1]
    shifted = loop.frame(ideal(start_offset_mv=-74.0), 8e-9, 128)[1]
    assert shifted - base == pytest.approx(-1.0, abs=1e-9)


def test_residue_delays_but_keeps_the_charge():
    print("a 30 % residue leaves the charge balance within one count")
    plain = loop.frame(ideal(), 16e-9, 1024)
    slow = loop.frame(ideal(residue_pct=30.0), 16e-9, 1024)
    assert abs(slow[1] - plain[1]) < 1.0
    assert abs(slow[0] - plain[0]) <= 1


def test_low_gain_enlarges_packets_above_threshold():
    print("decisions 20 mV to 94 mV above VTH at 40 dB gain: packets 0.065 % to 0.30 % larger")
    high = loop.frame(ideal(trip_up_mv=20.0, trip_down_mv=20.0), 16e-9, 1024)[1]
    low = loop.frame(ideal(trip_up_mv=20.0, trip_down_mv=20.0, dc_gain_db=40.0), 16e-9, 1024)[1]
    # 442 packets, each larger by C_cup x VINT / A, measured in nominal packets
    assert 442 * 0.00065 < high - low < 442 * 0.0030


def test_hysteresis_follows_the_latch_state():
    print("trip points of +1 and -1 packet step: the latch state picks which one applies")
    wide = loop.frame(ideal(trip_up_mv=30.0, trip_down_mv=-30.0), 16e-9, 1024)
    narrow = loop.frame(ideal(), 16e-9, 1024)
    assert abs(wide[1] - narrow[1]) < 1.0
    assert wide != narrow


@pytest.mark.parametrize(
    "change",
    [
        {"qpkt_fc": None},
        {"qpkt_fc": "three"},
        {"cf_ff": float("nan")},
        {"residue_pct": 120.0},
        {"sample_noise_uv": -1.0},
    ],
)
def test_garbled_parameter_raises(change):
    print(f"garbled parameter {change} must raise")
    with pytest.raises(ParameterError):
        loop.frame(ideal(**change), 8e-9, 128)


@pytest.mark.parametrize("key", loop.KEYS)
def test_missing_parameter_raises(key):
    print(f"missing parameter {key} must raise")
    values = ideal()
    del values[key]
    with pytest.raises(ParameterError):
        loop.frame(values, 8e-9, 128)


def test_figures_are_read_from_a_log():
    print("figures printed as name = number are read, and other lines ignored")
    text = "Circuit: x\nqpkt_fc = 3.71\nnote = here\n residue_pct = 4.1e0 \n"
    assert parameters.read_figures(text, ("qpkt_fc", "residue_pct")) == {"qpkt_fc": 3.71, "residue_pct": 4.1}


@pytest.mark.parametrize(
    "text",
    ["", "qpkt_fc = 3.7\n", "qpkt_fc = 3.7\nresidue_pct = abc\n", "qpkt_fc = nan\nresidue_pct = 4\n"],
)
def test_missing_or_garbled_figure_raises(text):
    print(f"log {text!r} must raise")
    with pytest.raises(ParameterError):
        parameters.read_figures(text, ("qpkt_fc", "residue_pct"))


def test_unreadable_noise_spectrum_raises(tmp_path):
    print("a missing or empty noise spectrum must raise")
    with pytest.raises(ParameterError):
        parameters.read_noise(tmp_path / "none.txt")
    (tmp_path / "empty.txt").write_text("")
    with pytest.raises(ParameterError):
        parameters.read_noise(tmp_path / "empty.txt")


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_deck_that_prints_nothing_raises(tmp_path):
    print("a deck that simulates but prints no figure must raise")
    deck = tmp_path / "quiet.sp"
    deck.write_text("Quiet deck\nr1 a 0 1k\ni1 0 a 1m\n.control\nop\n.endc\n.end\n")
    (tmp_path / "header.spice").write_text("* empty\n")
    (tmp_path / "cells.spice").write_text("* empty\n")
    run = tmp_path / "run"
    run.mkdir()
    with pytest.raises(ParameterError):
        parameters.run_deck(deck, run, tmp_path / "header.spice", tmp_path / "cells.spice", ("qpkt_fc",))


def test_measure_needs_a_corner(tmp_path, monkeypatch):
    print("without SIGNOFF_HEADER and SIGNOFF_NETLIST the extraction must raise")
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    with pytest.raises(ParameterError):
        parameters.measure(tmp_path)


def core_figures(gain_lo, gain_hi):
    return {
        "dc_gain_lo_db": gain_lo,
        "dc_gain_hi_db": gain_hi,
        "leakage_lo_pa": 2.0,
        "leakage_hi_pa": 6.0,
        "pdb_in_lo_mv": 0.1,
        "pdb_in_hi_mv": 0.3,
        "cf_ff": 54.0,
        "input_noise_fa2_hz": 200.0,
        "sample_noise_uv": 3000.0,
    }


@pytest.mark.parametrize("gain_lo, gain_hi", [(62.0, 70.0), (70.0, 62.0)])
def test_worse_gain_end_is_kept_in_either_order(gain_lo, gain_hi):
    print(f"OTA gain {gain_lo} dB and {gain_hi} dB at the window ends: 62 dB is kept")
    values = parameters.combine(
        core_figures(gain_lo, gain_hi),
        {"trip_up_mv": -0.3, "trip_down_mv": -0.2},
        {"start_offset_mv": -70.0},
        {"qpkt_fc": 3.7, "residue_pct": 4.1},
        27.0,
    )
    assert values["dc_gain_db"] == 62.0
    assert values["leakage_pa"] == pytest.approx(4.0)
    assert values["pdb_in_mv"] == pytest.approx(0.2)
    loop.check(values)


def test_noise_split_into_white_current_and_sampled_voltage():
    print("white 100 fA^2/Hz at the input and 1 mV rms of flat noise up to 1 MHz on VINT")
    frequency = np.geomspace(1e3, 1e9, 4000)
    white = 100e-30
    transfer = 1 / (2 * np.pi * frequency * 50e-15)
    flat = np.where(frequency <= 1e6, 1e-3**2 / 1e6, 0.0)
    output = np.sqrt(white * transfer**2 + flat)
    referred = output / transfer
    split = parameters.noise_parameters(frequency, output, referred)
    assert split["input_noise_fa2_hz"] == pytest.approx(100.0, rel=0.02)
    assert split["sample_noise_uv"] == pytest.approx(1000.0, rel=0.02)
