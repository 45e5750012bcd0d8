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
    y, _ = model.run(dithered, u, codes, noise=False)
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
    assert model.notch_hz(parameters) == pytest.approx(1000.0, abs=1e-9)
    assert noise_minimum_hz(parameters) == pytest.approx(1000.0, abs=0.5)


def test_feedback_ratio_error_moves_notch():
    # an error e in c moves the notch by about e fs / 2 pi, 12.7 Hz down for -2%
    error = -0.02
    parameters = ideal(c=2.0 * (1 + error))
    expected = 1000.0 + error * 4000.0 / (2 * math.pi)
    assert model.notch_hz(parameters) == pytest.approx(expected, abs=0.1)
    assert noise_minimum_hz(parameters) == pytest.approx(expected, abs=1.0)


def test_ideal_tone_snr():
    # the ideal loop's SNR at -6 dBFS in 20 Hz, about 55 dB over start phases at this tone
    table = model.grid_snr(ideal(), 1000.0, cycles=16384, with_dither=False, noise=False)
    assert 53.0 < table.mean() < 57.0
    assert table.min() > 49.0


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
