"""Ideal loop tests"""

import numpy as np
import pytest

from marten.loop import ideal_loop, tone


def test_peak_states_at_half_scale():
    # hand estimate of the loop's states at -6 dBFS: x1 0.67 and x2 0.37 of VREF
    _, states = ideal_loop(tone(1005.3, 0.0, 4096))
    x1, x2 = np.abs(states[32:]).max(axis=0)
    assert x1 == pytest.approx(0.67, rel=0.15)
    assert x2 == pytest.approx(0.37, rel=0.15)


def test_noise_is_shaped_away_from_quarter_clock():
    # NTF = 1 + z^-2: little error power near fs/4, much near DC
    u = tone(1005.3, 0.0, 8192)
    y, _ = ideal_loop(u)
    error = y[1:] - u[:-1]
    spectrum = np.abs(np.fft.rfft(error * np.hanning(len(error)))) ** 2
    frequency = np.fft.rfftfreq(len(error), 1 / 4000)
    near_f0 = spectrum[(frequency > 980) & (frequency < 1020)].mean()
    near_dc = spectrum[(frequency > 20) & (frequency < 200)].mean()
    assert near_f0 < near_dc / 100


def test_first_decision_feeds_back():
    # with no input the first DAC level +1 pushes x1 to a = 0.25
    _, states = ideal_loop(np.zeros(3))
    assert states[1, 0] == pytest.approx(0.25)
