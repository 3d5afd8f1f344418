import cmath
import math

import numpy as np
import pytest

import buffer_post


def wave(input_harmonics, added=(), lag_deg=2.0, gain=0.999):
    """A's z with its own harmonics, and the buffer's output: the input delayed by the lag, plus
    harmonics of the buffer's own."""
    time = np.arange(0, 3e-6, 1e-9)
    omega = 2 * math.pi * 2e6
    delay = math.radians(lag_deg) / omega
    source = 1 + 0.15 * np.cos(omega * time)
    output = 1 + gain * 0.15 * np.cos(omega * (time - delay))
    for order, amplitude in input_harmonics:
        source = source + amplitude * np.cos(order * omega * time)
        output = output + gain * amplitude * np.cos(order * omega * (time - delay))
    for order, amplitude in added:
        output = output + amplitude * np.cos(order * omega * time)
    return {"time": time, "v(in)": source, "v(out)": output, "i(vbuffer_supply)": np.full_like(time, -45e-6)}


def test_harmonics_of_the_input_are_not_the_buffers():
    lag, gain, thd, current = buffer_post.figures(wave([(2, 0.15 * 0.015), (3, 0.15 * 0.012)]))
    assert lag == pytest.approx(2.0, abs=0.01)
    assert thd < 0.01
    assert current == pytest.approx(45.0)


def test_harmonics_that_the_buffer_adds():
    _, _, thd, _ = buffer_post.figures(wave([(2, 0.15 * 0.015)], added=[(2, 0.15 * 0.003), (3, 0.15 * 0.004)]))
    assert thd == pytest.approx(0.5, rel=0.01)


def test_own_distortion_of_a_pure_delay_is_zero():
    inputs = [0.15, 0.002 * cmath.exp(0.3j), 0.001j]
    phase = math.radians(-2.0)
    outputs = [tone * cmath.exp(1j * order * phase) for order, tone in enumerate(inputs, start=1)]
    assert buffer_post.own_distortion_pct(inputs, outputs) == pytest.approx(0.0, abs=1e-9)
