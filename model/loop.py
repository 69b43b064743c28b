"""Charge-balancing loop"""

import math

import numpy as np

PERIOD_S = 100e-9
ELECTRON_C = 1.602176634e-19
BOLTZMANN_J_K = 1.380649e-23
SHUNT_OHM = 500e6
VREF_V = 0.298

# Keys that every parameter set must hold, with their units in the name
KEYS = (
    "qpkt_fc",
    "residue_pct",
    "cf_ff",
    "dc_gain_db",
    "start_offset_mv",
    "leakage_pa",
    "pdb_in_mv",
    "trip_up_mv",
    "trip_down_mv",
    "temperature_c",
    "input_noise_fa2_hz",
    "sample_noise_uv",
)


class ParameterError(ValueError):
    """A parameter set that the model cannot run."""


def check(parameters):
    """Return the parameters as floats, or raise on a missing or garbled one."""
    values = {}
    for key in KEYS:
        if key not in parameters:
            raise ParameterError(f"parameter {key} is missing")
        try:
            value = float(parameters[key])
        except (TypeError, ValueError):
            raise ParameterError(f"parameter {key} is not a number: {parameters[key]!r}") from None
        if not math.isfinite(value):
            raise ParameterError(f"parameter {key} is not finite: {value}")
        values[key] = value

    if values["qpkt_fc"] <= 0 or values["cf_ff"] <= 0:
        raise ParameterError("the packet and the feedback capacitance must be positive")
    if not 0 <= values["residue_pct"] < 100:
        raise ParameterError(f"residue of {values['residue_pct']} % is outside 0 to 100")
    if values["input_noise_fa2_hz"] < 0 or values["sample_noise_uv"] < 0:
        raise ParameterError("a noise density or rms value is negative")
    return values


def frames(parameters, current_a, clocks, rng=None, count=1):
    """Run `count` frames at one input; return arrays of counts and unquantised counts."""
    p = check(parameters)
    if clocks < 2:
        raise ParameterError(f"a frame of {clocks} clocks counts nothing")
    if not math.isfinite(current_a):
        raise ParameterError(f"input current {current_a} is not finite")

    # Convert to SI units
    packet = p["qpkt_fc"] * 1e-15
    feedback = p["cf_ff"] * 1e-15
    residue = p["residue_pct"] / 100
    gain = 10 ** (p["dc_gain_db"] / 20)
    cup = packet / VREF_V
    trip_up = p["trip_up_mv"] * 1e-3
    trip_down = p["trip_down_mv"] * 1e-3
    kelvin = p["temperature_c"] + 273.15

    # Input current: photocurrent, switch leakage out of IN and the shunt current of PDB - IN
    total_current = current_a + p["leakage_pa"] * 1e-12 - p["pdb_in_mv"] * 1e-3 / SHUNT_OHM

    # Noise sizes, all zero without a generator
    noisy = rng is not None
    shot_density = ELECTRON_C * max(current_a, 0.0)
    white_density = p["input_noise_fa2_hz"] * 1e-30 / 2
    sample_sigma = p["sample_noise_uv"] * 1e-6
    cup_sigma = math.sqrt(2 * BOLTZMANN_J_K * kelvin * cup)

    def normal():
        return rng.standard_normal(count)

    # Frame start: C_f holds the start offset once it has been cleared and reattached
    charge = np.full(count, feedback * p["start_offset_mv"] * 1e-3)
    if noisy:
        charge += feedback * sample_sigma * normal()
    pending = np.zeros(count)
    latch = np.zeros(count, dtype=bool)
    counted = np.zeros(count, dtype=np.int64)
    displacement = np.zeros(count)
    fired = np.zeros(count, dtype=bool)
    delivered = np.zeros(count)

    for k in range(1, clocks):
        # Integrate from the last decision, or from the detach of C_f at the start of period 0
        span = PERIOD_S
        charge += total_current * span
        if noisy:
            charge += math.sqrt((shot_density + white_density) * span) * normal()

        # Decide on VINT - VTH, with the part of the last packets still settling
        displacement = feedback * sample_sigma * normal() if noisy else np.zeros(count)
        vint = (charge + pending + displacement) / feedback
        threshold = np.where(latch, trip_down, trip_up)
        fired = vint > threshold
        latch = fired
        counted += fired

        # Dump in phi2; the summing node sits VINT/A low, which enlarges the packet
        delivered = np.where(fired, packet + cup * vint / gain, 0.0)
        if noisy:
            delivered = delivered + np.where(fired, cup_sigma * normal(), 0.0)
        charge -= delivered
        pending = residue * (pending + delivered)

    unquantised = counted + (charge + displacement) / packet
    return counted, unquantised


def frame(parameters, current_a, clocks, rng=None):
    """Run one frame; return its count and its unquantised count."""
    counted, unquantised = frames(parameters, current_a, clocks, rng=rng, count=1)
    return int(counted[0]), float(unquantised[0])


def ideal_count(parameters, current_a, clocks):
    """Photocharge of the counted integration time over the packet."""
    p = check(parameters)
    return current_a * (clocks - 1) * PERIOD_S / (p["qpkt_fc"] * 1e-15)
