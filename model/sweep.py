"""Loop model sweep at one corner"""

import os
import sys
import time
from pathlib import Path

import numpy as np

from model import loop, noise, parameters
from photocounter.linearity import endpoint_errors

CLOCKS = 1024
INPUTS_A = np.geomspace(1e-9, 31e-9, 16)
NOISE_INPUT_A = 16e-9


def linearity(values, clocks=CLOCKS, inputs=INPUTS_A):
    """Deterministic counts over the inputs and their largest error from the endpoint line."""
    counts = [loop.frame(values, current, clocks)[0] for current in inputs]
    errors = endpoint_errors(list(inputs), counts)
    return counts, max(abs(error) for error in errors)


def main():
    start = time.time()
    directory = Path(os.environ.get("SIGNOFF_DIR", "build/model"))
    corner = os.environ.get("SIGNOFF_CORNER", "unnamed")
    print(f"model: corner {corner}, block simulations in {directory}", file=sys.stderr, flush=True)

    # Measure the parameters at this corner
    try:
        values = parameters.measure(directory)
        loop.check(values)
    except loop.ParameterError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for key in loop.KEYS:
        print(f"{key} = {values[key]:.6g}")
    print(f"model: parameters measured in {time.time() - start:.0f} s", file=sys.stderr, flush=True)

    # Sweep the inputs with the noise off
    counts, inl = linearity(values)
    for current, count in zip(INPUTS_A, counts):
        print(f"model_count_1024_{current * 1e12:.0f}pa = {count}")
    print(f"inl_counts = {inl:.4f}")
    print(f"count_31na = {counts[-1]}")

    # Count noise at 16 nA, an estimate from .noise
    spread = noise.count_noise(values, NOISE_INPUT_A, CLOCKS)
    print(f"noise_counts_rms = {spread:.4f}")
    print(f"model: done in {time.time() - start:.0f} s", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
