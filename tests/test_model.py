"""Model tests"""

import dataclasses
import json
import math

import numpy as np
import pytest

from marten import dither, model
from marten.measure import MeasurementError

IDEAL = {
    "corner": "ideal", "clock_hz": 4000.0, "temperature_c": 27.0, "vref": 0.9,
    "a": 0.25, "b": 1.0, "c": 2.0, "offset1": 0.0, "offset2": 0.0, "droop1": 0.0, "droop2": 0.0,
    "gain1": [1e-12, 0.0], "gain2": [1e-12, 0.0],
    "thresholds": [[0.0, 0.0]] * 4,
    "unit_capacitance_f": 0.5e-12, "ota_noise1": 0.0, "ota_noise2": 0.0,
}


def ideal(**changes):
    record = dict(IDEAL)
    record.update(changes)
    return model.Parameters.from_record(record)


def noise_minimum_hz(parameters, cycles=65536, seed=3):
    """Frequency of least quantisation noise near fs/4, with a small dither to break idle tones."""
    generator = np.random.default_rng(seed)
    u = 0.05 * generator.uniform(-1, 1, cycles)
    levels = generator.uniform(-0.02, 0.02, 4) * parameters.vref
    dithered = dataclasses.replace(parameters, thresholds=[[level, level] for level in levels])
    codes = generator.integers(0, 4, cycles)
    y, _, _ = model.run(dithered, u, codes, noise=False)
    error = y[0][1:] - u[:-1]
    spectrum = np.abs(np.fft.rfft(error * np.hanning(len(error)))) ** 2
    frequency = np.fft.rfftfreq(len(error), 1 / parameters.clock_hz)

    # smooth over 1 Hz and find the deepest point between 900 and 1100 Hz
    width = int(1.0 / (frequency[1] - frequency[0]))
    smooth = np.convolve(spectrum, np.ones(width) / width, mode="same")
    window = (frequency > 900) & (frequency < 1100)
    return frequency[window][np.argmin(smooth[window])]


def test_ideal_notch_at_quarter_clock():
    parameters = ideal()
    assert model.notch_hz(parameters) == pytest.approx(1000.0, abs=1e-6)
    assert noise_minimum_hz(parameters) == pytest.approx(1000.0, abs=0.5)


def test_feedback_ratio_error_moves_notch():
    # an error e in c moves the notch by about e fs / 2 pi, 12.7 Hz down for -2%
    error = -0.02
    parameters = ideal(c=2.0 * (1 + error))
    expected = 1000.0 + error * 4000.0 / (2 * math.pi)
    assert model.notch_hz(parameters) == pytest.approx(expected, abs=0.1)
    assert noise_minimum_hz(parameters) == pytest.approx(expected, abs=1.0)


def hand_notch_hz(gain1, gain2, a=0.25, b=1.0, c=2.0, clock_hz=4000.0):
    """Notch of the loop with OTA gains gain1 and gain2, from the states' map written out by hand.

    With the summing node at -x/A, a transfer leaves x = (held + charge) / (1 + (ratio sum + 1)/A)
    and held = x (1 + 1/A). The states are (held1, held2, x1).
    """
    k1, k2 = 1 / (1 + (a + c + 1) / gain1), 1 / (1 + (b + 1) / gain2)
    x2 = np.array([0.0, k2, k2 * b])
    x1 = k1 * (np.array([1.0, 0.0, 0.0]) - c * x2)
    matrix = np.vstack([x1 * (1 + 1 / gain1), x2 * (1 + 1 / gain2), x1])
    eigenvalues = np.linalg.eigvals(matrix)
    return clock_hz * abs(np.angle(eigenvalues[np.argmax(np.abs(eigenvalues.imag))])) / (2 * math.pi)


@pytest.mark.parametrize("gain1, gain2", [(1000.0, 1000.0), (1000.0, 300.0), (300.0, 1000.0)])
def test_finite_gain_moves_notch(gain1, gain2):
    parameters = ideal(gain1=[1 / gain1, 0.0], gain2=[1 / gain2, 0.0])
    assert model.notch_hz(parameters) == pytest.approx(hand_notch_hz(gain1, gain2), abs=1e-3)


def test_finite_gain_notch_shift_size():
    # about -7.25/A fs/4pi for equal gains: 2.31 Hz down at 60 dB, 0.41 Hz at 75 dB
    for gain in (1000.0, 5623.0):
        parameters = ideal(gain1=[1 / gain, 0.0], gain2=[1 / gain, 0.0])
        assert model.notch_hz(parameters) - 1000.0 == pytest.approx(-7.25 / gain * 4000 / (4 * math.pi), rel=0.01)


def test_notch_uses_the_gain_at_the_centre_of_the_swing():
    # a cubic term changes the gain over the swing but not the slope at zero
    linear = ideal(gain1=[1e-3, 0.0], gain2=[1e-3, 0.0])
    cubic = ideal(gain1=[0.5, 0.0, 1e-3, 0.0], gain2=[0.5, 0.0, 1e-3, 0.0])
    assert model.notch_hz(cubic) == pytest.approx(model.notch_hz(linear), abs=1e-6)


def test_grid_holds_f0_and_the_tones_beside_it():
    slow = list(model.grid_tones(1000.0, 4000.0))
    assert slow == [991, 993, 995, 997, 999, 1001, 1003, 1005, 1007, 1009, 999.5, 1000, 1000.25, 1000.5]
    fast = list(model.grid_tones(10000.0, 40000.0))
    assert fast[:10] == [9991, 9993, 9995, 9997, 9999, 10001, 10003, 10005, 10007, 10009]
    assert fast[10:] == [9995, 10000, 10002.5, 10005]


def test_forced_replay_follows_the_recorded_decisions():
    # a replay forced with the model's own decisions makes them again, and one moved a cycle late does not
    parameters = ideal(thresholds=[[-0.027, -0.027], [-0.009, -0.009], [0.009, 0.009], [0.027, 0.027]])
    count = 2000
    u = model.tone(1005.3, 4000.0, 0.4, count)
    codes = dither.codes(count, first_edge=32)
    y, states, levels = model.run(parameters, u, codes, noise=False)
    again, replayed, _ = model.run(parameters, u, codes, noise=False, forced=y[0])
    assert np.array_equal(again, y)
    assert np.allclose(replayed, states)
    assert list(levels[0, :4] * 0.9) == pytest.approx([parameters.thresholds[code][1] for code in codes[:4]])
    late, _, _ = model.run(parameters, u, codes, noise=False, forced=np.concatenate([[1.0], y[0][:-1]]))
    assert np.sum(late[0] != y[0]) > count // 10


@pytest.mark.parametrize("forced", [np.zeros(100), np.ones(99), np.full(100, 2.0)])
def test_bad_forced_decisions_fail(forced):
    with pytest.raises(MeasurementError):
        model.run(ideal(), np.zeros(100), forced=forced)


def test_ideal_tone_snr():
    # the ideal loop's SNR at -6 dBFS in 20 Hz, about 55 dB over the band tones and start phases
    table = model.grid_snr(ideal(), 1000.0, cycles=16384, with_dither=False, noise=False)
    band = table[:10]
    assert 53.0 < band.mean() < 57.0
    assert band.min() > 49.0

    # at exactly f0 with no noise the stream repeats every four cycles at phases 0 and pi/2, so
    # nothing but the tone is left in the band
    at_f0 = table[11]
    assert at_f0[0] > 150 and at_f0[2] > 150 and at_f0[1] < 100 and at_f0[3] < 100


def test_finite_gain_and_noise_lower_snr():
    clean = model.grid_snr(ideal(), 1000.0, cycles=16384, noise=False).mean()
    # a gain of 100 puts a leak of about 1% in each integrator
    leaky = model.grid_snr(ideal(gain1=[0.01, 0.0], gain2=[0.01, 0.0]), 1000.0, cycles=16384, noise=False).mean()
    noisy = model.grid_snr(ideal(ota_noise1=2e-3), 1000.0, cycles=16384).mean()
    assert leaky < clean - 3
    assert noisy < clean - 3


def test_transfer_counts_gain_once():
    # with the summing node at -x/A, the output reaches (held + charge) A / (A + 1 + ratio_sum)
    gain = 1000.0
    output, held = model.transfer(0.0, 0.5, 2.25, 0.0, [1 / gain, 0.0])
    assert output == pytest.approx(0.5 * gain / (gain + 1 + 2.25), rel=1e-9)
    assert held == pytest.approx(output * (1 + 1 / gain), rel=1e-9)


def test_dither_levels_follow_the_code():
    assert list(dither.levels([0, 1, 2, 3])) == [-3, -1, 1, 3]


def test_dither_sequence_matches_polynomial():
    # the m-sequence of x^17 + x^14 + 1: b[k + 17] = b[k + 3] xor b[k], from all ones
    count = 200
    bits = [1] * 17
    while len(bits) < 2 * count + 17:
        bits.append(bits[-17 + 3] ^ bits[-17])
    stream = bits[17:]
    codes = dither.codes(count + 2)
    assert list(codes[:2]) == [3, 3]
    for n in range(count):
        assert codes[n + 2] == stream[2 * n] * 2 + stream[2 * n + 1]


def test_dither_codes_start_anywhere():
    assert list(dither.codes(10, first_edge=32)) == list(dither.codes(41)[31:])


def test_mismatch_draw_is_fixed_and_small():
    first, second = ideal().with_mismatch(), ideal().with_mismatch()
    assert first.c == second.c
    assert first.c != 2.0
    assert abs(first.c / 2.0 - 1) < 1e-3


def test_parameter_file_round_trip(tmp_path):
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps(IDEAL))
    assert model.Parameters.from_file(path).c == 2.0


@pytest.mark.parametrize("change", [
    {"c": None},
    {"c": "2"},
    {"c": float("nan")},
    {"a": -0.25},
    {"thresholds": [[0.0, 0.0]] * 3},
    {"thresholds": [[0.0, 0.0, 0.0]] * 4},
    {"gain1": [0.001]},
    {"c": 20.0},
    {"ota_noise1": -1e-6},
])
def test_garbled_parameters_fail(tmp_path, change):
    record = dict(IDEAL)
    record.update(change)
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps(record))
    with pytest.raises(MeasurementError):
        model.Parameters.from_file(path)


def test_missing_parameter_fails(tmp_path):
    record = dict(IDEAL)
    del record["droop1"]
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps(record))
    with pytest.raises(MeasurementError, match="droop1"):
        model.Parameters.from_file(path)


def test_unreadable_parameter_file_fails(tmp_path):
    path = tmp_path / "parameters.json"
    path.write_text('{"corner": "tt", ')
    with pytest.raises(MeasurementError):
        model.Parameters.from_file(path)
    with pytest.raises(MeasurementError):
        model.Parameters.from_file(tmp_path / "absent.json")
