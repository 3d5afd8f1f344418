import math

import numpy as np
import pytest

import psrr_post
from measure import MeasureError


def supply_wave(ripple_out=1e-3, ripple_in=0.05):
    time = np.arange(0, 12e-6, 2e-9)
    omega = 2 * math.pi * 1e6
    vout = 1 + 0.15 * np.cos(2 * omega * time + 1.0) + 0.004 * np.cos(4 * omega * time)
    vout += ripple_out * np.sin(omega * time + 0.3) + 0.002 * np.cos(3 * omega * time)
    return {
        "time": time,
        "v(vin)": 1 + 0.15 * np.cos(2 * omega * time),
        "v(vout)": vout,
        "v(vdd)": 1.8 + ripple_in * np.sin(omega * time),
    }


@pytest.mark.parametrize("ripple_out, decibels", [(1e-3, 33.979), (2e-3, 27.959), (0.5e-3, 40.0)])
def test_rejection_beside_the_signal(ripple_out, decibels):
    output, psrr = psrr_post.rejection(supply_wave(ripple_out))
    assert output == pytest.approx(ripple_out, rel=1e-3)
    assert psrr == pytest.approx(decibels, abs=0.01)


def test_no_ripple_on_the_supply_fails():
    with pytest.raises(MeasureError, match="no 1 MHz"):
        psrr_post.rejection(supply_wave(ripple_in=0.0))


def test_short_transient_fails():
    wave = supply_wave()
    keep = wave["time"] < 10e-6
    with pytest.raises(MeasureError, match="truncated"):
        psrr_post.rejection({name: values[keep] for name, values in wave.items()})
