"""Count noise of the loop model"""

import math

import numpy as np

from model.loop import ParameterError, frames

FRAMES = 400
SEED = 16


def rms_error(unquantised):
    """Rms of the unquantised counts about their mean, in counts."""
    values = np.asarray(unquantised, dtype=float)
    if values.ndim != 1 or values.size < 2:
        raise ParameterError(f"count noise needs at least two frames, got {values.size}")
    if not np.all(np.isfinite(values)):
        raise ParameterError("an unquantised count is not finite")
    return float(np.std(values, ddof=1))


def count_noise(parameters, current_a, clocks, frames_run=FRAMES, seed=SEED):
    """Count noise at one input from seeded frames with every noise source on."""
    rng = np.random.default_rng(seed)
    _, unquantised = frames(parameters, current_a, clocks, rng=rng, count=frames_run)
    noise = rms_error(unquantised)
    if not math.isfinite(noise):
        raise ParameterError("count noise is not finite")
    return noise
