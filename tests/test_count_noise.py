"""Count-noise measurement"""

import math

import numpy as np
import pytest

from model import loop, noise
from model.loop import ParameterError
from test_model import ideal

ELECTRON_C = 1.602176634e-19
PACKET_C = 3.7e-15
PERIOD_S = 100e-9
SPAN_S = 1023 * PERIOD_S


def current_for(packets):
    return packets * PACKET_C / SPAN_S


def test_rms_of_a_known_set():
    print("rms about the mean of 1, 3, 1, 3 is 1.1547 (n - 1)")
    assert noise.rms_error([1.0, 3.0, 1.0, 3.0]) == pytest.approx(1.1547, abs=1e-4)
    assert noise.rms_error([3.0, 1.0, 3.0, 1.0]) == pytest.approx(1.1547, abs=1e-4)


@pytest.mark.parametrize("values", [[], [1.0], [1.0, float("nan")], [[1.0, 2.0], [3.0, 4.0]]])
def test_too_few_or_garbled_frames_raise(values):
    print(f"unquantised counts {values} must raise")
    with pytest.raises(ParameterError):
        noise.rms_error(values)


@pytest.mark.parametrize("packets, where", [(440.0, "code edge"), (440.5, "code centre")])
def test_shot_noise_recovered(packets, where):
    current = current_for(packets)
    expected = math.sqrt(ELECTRON_C * current * SPAN_S) / PACKET_C
    print(f"shot noise alone at the {where} ({current * 1e9:.3f} nA): {expected:.4f} count rms expected")
    # The cup's kT/C is left out at 0 K, so the shot noise stands alone
    measured = noise.count_noise(ideal(temperature_c=-273.15), current, 1024, frames_run=1000, seed=3)
    print(f"measured {measured:.4f}")
    assert measured == pytest.approx(expected, rel=0.10)


def test_quantised_count_would_mislead_at_a_code_edge():
    print("at a code edge the count itself jumps by one, while the unquantised count does not")
    rng = np.random.default_rng(5)
    counts, unquantised = loop.frames(ideal(), current_for(440.0), 1024, rng=rng, count=400)
    assert np.std(counts) > 2 * noise.rms_error(unquantised)


@pytest.mark.parametrize("packets, where", [(440.0, "code edge"), (440.5, "code centre")])
def test_sampled_noise_recovered(packets, where):
    # The start and the last decision each sample 5 mV rms on 50 fF, beside the shot noise
    current = current_for(packets)
    sampled = math.sqrt(2) * 50e-15 * 5e-3 / PACKET_C
    shot = math.sqrt(ELECTRON_C * current * SPAN_S) / PACKET_C
    expected = math.hypot(sampled, shot)
    print(f"5 mV rms sampled on VINT and shot noise at the {where}: {expected:.4f} count rms expected")
    values = ideal(sample_noise_uv=5000.0)
    measured = noise.count_noise(values, current, 1024, frames_run=1000, seed=4)
    print(f"measured {measured:.4f}")
    assert measured == pytest.approx(expected, rel=0.10)


def test_noise_off_without_a_generator():
    print("without a generator two frames are equal")
    values = ideal(sample_noise_uv=5000.0, input_noise_fa2_hz=1e3)
    assert loop.frame(values, 16e-9, 1024) == loop.frame(values, 16e-9, 1024)
