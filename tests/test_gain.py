"""OTA gain measurement tests"""

import math

import numpy as np
import pytest

from marten import gain
from marten.measure import MeasurementError

SWING = 0.38


def states(gain_low, gain_high, offset=2e-4, count=15):
    """Settled states over the differential swing, with a summing node at -x/A plus an offset."""
    output = np.linspace(-2 * SWING, 2 * SWING, count)
    summing = np.where(output < 0, -output / gain_low, -output / gain_high) + offset
    return output, summing


def test_known_gain():
    output, summing = states(3000, 3000)
    assert gain.gain_db(output, summing, SWING) == pytest.approx(20 * math.log10(3000), abs=0.01)


@pytest.mark.parametrize("low, high", [(2000, 4000), (4000, 2000)])
def test_lower_half_wins(low, high):
    output, summing = states(low, high)
    assert gain.gain_db(output, summing, SWING) == pytest.approx(20 * math.log10(2000), abs=0.01)


def test_states_outside_the_swing_are_left_out():
    output, summing = states(3000, 3000)
    output = np.append(output, [1.2, -1.2])
    summing = np.append(summing, [-1.2 / 300, 1.2 / 300])
    assert gain.gain_db(output, summing, SWING) == pytest.approx(20 * math.log10(3000), abs=0.01)


def test_swapped_sign_fails():
    output, summing = states(3000, 3000)
    with pytest.raises(MeasurementError, match="slope"):
        gain.gain_db(output, -summing, SWING)


def test_narrow_swing_fails():
    output, summing = states(3000, 3000)
    with pytest.raises(MeasurementError, match="span only"):
        gain.gain_db(output / 4, summing, SWING)


def test_missing_states_fail():
    with pytest.raises(MeasurementError, match="settled states"):
        gain.gain_db([0.5, 0.6], [-1e-4, -2e-4], SWING)
    with pytest.raises(MeasurementError, match="finite"):
        gain.gain_db([0.1, np.nan, 0.3], [0.0, 0.0, 0.0], SWING)


def test_settled_states_take_the_end_of_each_phase():
    times = np.linspace(0, 14e-6, 14001)
    phase = np.where((times % 2e-6) < 1e-6, 1.8, 0.0)
    output_p = 0.8 + 0.1 * np.floor(times / 2e-6)
    output_n = np.full_like(times, 0.8)
    output, _ = gain.settled_states(times, phase, [output_p, output_n], [output_n, output_n], 0.9)
    # the phase falls at 1, 3, 5 ... 13 us, and the output steps at each even microsecond
    assert output == pytest.approx([0.0, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6], abs=1e-9)


def test_garbled_run_fails(tmp_path, capsys):
    (tmp_path / "run.log").write_text("supply_v = 1.8\n")
    (tmp_path / "gain.dat").write_text("time v(p1) v(p2)\n0 0 0\n1e-6 1.8 0\n")
    assert gain.main([str(tmp_path)]) == 1
    assert "lacks" in capsys.readouterr().err


def test_missing_run_fails(tmp_path, capsys):
    assert gain.main([str(tmp_path)]) == 1
    assert "run.log" in capsys.readouterr().err
