"""Measurement tests"""

import math

import numpy as np
import pytest

from marten.measure import (MeasurementError, amplitude_error_db, dac_mismatches, read_parameters, sample, snr_db,
                            tone_amplitude)

CLOCK = 4000.0
TONE = 1005.3


def tone(amplitude, phase, length=224, hz=TONE):
    return amplitude * np.sin(2 * np.pi * hz / CLOCK * np.arange(length) + phase)


@pytest.mark.parametrize("phase", [0.0, 0.7, 2.0, -2.5])
def test_known_tone(phase):
    amplitude, found = tone_amplitude(tone(0.5, phase), CLOCK, TONE)
    assert amplitude == pytest.approx(0.5, rel=2e-3)
    assert math.remainder(found - phase, 2 * math.pi) == pytest.approx(0, abs=2e-3)


def test_factor_of_two():
    small, _ = tone_amplitude(tone(0.25, 0.3), CLOCK, TONE)
    large, _ = tone_amplitude(tone(0.5, 0.3), CLOCK, TONE)
    assert large / small == pytest.approx(2, rel=1e-3)
    assert small == pytest.approx(0.25, rel=2e-3)


def test_swapped_quadrature_is_seen():
    # a cosine is a sine a quarter turn on, so I and Q swapped shows in the phase
    cosine = 0.5 * np.cos(2 * np.pi * TONE / CLOCK * np.arange(224))
    _, phase = tone_amplitude(cosine, CLOCK, TONE)
    assert phase == pytest.approx(math.pi / 2, abs=2e-3)


def test_mirror_tone_reads_low():
    # swapped I and Q demodulate at the mirror of the tone about fs/4, 0.6 bins away
    image = tone(0.5, 0.0, hz=CLOCK / 2 - TONE)
    amplitude, _ = tone_amplitude(image, CLOCK, TONE)
    assert amplitude < 0.42


def test_bitstream_of_known_loop():
    # an ideal second-order loop at -6 dBFS gives back its input within 0.1 dB
    u = tone(0.5, 0.0)
    x1 = x2 = 0.0
    previous, bits = 1.0, []
    for value in u:
        x2 += x1
        bit = 1.0 if x2 >= 0 else -1.0
        x1 += 0.25 * (value + previous) - 2 * x2
        bits.append(bit)
        previous = bit
    amplitude, _ = tone_amplitude(bits, CLOCK, TONE)
    assert amplitude_error_db(amplitude, 0.5) < 0.1


@pytest.mark.parametrize("bad", [[], [1.0] * 4, [[1.0, -1.0]] * 20, [1.0, float("nan")] * 20])
def test_garbled_stream_fails(bad):
    with pytest.raises(MeasurementError):
        tone_amplitude(bad, CLOCK, TONE)


def test_tone_outside_band_fails():
    with pytest.raises(MeasurementError):
        tone_amplitude(tone(0.5, 0), CLOCK, 2500.0)


def test_error_has_no_sign():
    assert amplitude_error_db(0.5 * 10 ** (0.2 / 20), 0.5) == pytest.approx(0.2)
    assert amplitude_error_db(0.5 * 10 ** (-0.2 / 20), 0.5) == pytest.approx(0.2)
    assert amplitude_error_db(1.0, 0.5) == pytest.approx(6.0206, abs=1e-3)


@pytest.mark.parametrize("measured, expected", [(0.0, 0.5), (0.5, 0.0), (float("nan"), 0.5), (-0.5, 0.5)])
def test_error_of_bad_amplitude_fails(measured, expected):
    with pytest.raises(MeasurementError):
        amplitude_error_db(measured, expected)


def test_dac_follows_previous_decision():
    bits = [1, -1, -1, 1, 1, -1]
    assert dac_mismatches(bits, [1, 1, -1, -1, 1, 1]) == []
    # the DAC using y[n] in place of y[n-1]
    assert dac_mismatches(bits, bits) == [1, 3, 5]
    # the first DAC bit is the forced decision
    assert dac_mismatches(bits, [-1, 1, -1, -1, 1, 1]) == [0]
    assert dac_mismatches(bits, [-1, 1, -1, -1, 1, 1], first=-1) == []


def test_dac_streams_of_unequal_length_fail():
    with pytest.raises(MeasurementError):
        dac_mismatches([1, -1, 1], [1, -1])


def test_sample_levels():
    times = [0.0, 1.0, 2.0, 3.0]
    values = [0.0, 1.8, 1.8, 0.0]
    assert list(sample(times, values, [0.1, 1.5, 2.9], 0.9)) == [-1, 1, -1]


@pytest.mark.parametrize("times, values, instants", [
    ([0.0, 1.0], [0.0, 1.8], [2.0]),
    ([0.0, 2.0, 1.0], [0.0, 1.8, 0.0], [0.5]),
    ([0.0], [0.0], [0.0]),
    ([0.0, 1.0, 2.0], [0.0, 1.8], [0.5]),
])
def test_sample_of_bad_waveform_fails(times, values, instants):
    with pytest.raises(MeasurementError):
        sample(times, values, instants, 0.9)


def test_snr_of_known_noise():
    # white noise of variance s2 puts s2 * 20 / 2000 in a 20 Hz band at 4 kHz
    generator = np.random.default_rng(5)
    length = 65536
    noise = generator.normal(0, 0.01, length)
    stream = 0.5 * np.sin(2 * np.pi * 1005.3 / CLOCK * np.arange(length)) + noise
    expected = 10 * math.log10(0.125 / (1e-4 * 20 / 2000))
    assert snr_db(stream, CLOCK, 1005.3, (990, 1010)) == pytest.approx(expected, abs=0.3)


def test_snr_scales_with_noise():
    generator = np.random.default_rng(6)
    length = 65536
    tone_only = 0.5 * np.sin(2 * np.pi * 1005.3 / CLOCK * np.arange(length))
    noise = generator.normal(0, 0.01, length)
    quiet = snr_db(tone_only + noise, CLOCK, 1005.3, (990, 1010))
    loud = snr_db(tone_only + 2 * noise, CLOCK, 1005.3, (990, 1010))
    assert quiet - loud == pytest.approx(6.02, abs=0.05)


def line_drop(length, line_hz, seed):
    """SNR lost to a line of known power, and the loss if the line counts whole.

    The line holds 100 times the floor's power in the band, so that its cross-term with the noise
    in its own bins moves the loss by under 0.15 dB.
    """
    generator = np.random.default_rng(seed)
    index = np.arange(length)
    line_power = 100 * 0.005 ** 2 * 20 / 2000
    stream = 0.5 * np.sin(2 * np.pi * 995 / CLOCK * index) + generator.normal(0, 0.005, length)
    line = math.sqrt(2 * line_power) * np.sin(2 * np.pi * line_hz / CLOCK * index + 0.3)
    clean = snr_db(stream, CLOCK, 995, (990, 1010))
    floor = 0.125 / 10 ** (clean / 10)
    return clean - snr_db(stream + line, CLOCK, 995, (990, 1010)), 10 * math.log10(1 + line_power / floor)


@pytest.mark.parametrize("line_hz, counted", [
    (990.0, True), (1010.0, True),          # centre on an edge: counted whole
    (989.8, False), (1010.2, False),        # centre three bins outside: not counted
    (990.2, True), (1009.8, True),          # centre three bins inside: counted whole
])
def test_snr_counts_a_line_at_an_edge_by_its_centre(line_hz, counted):
    drop, whole = line_drop(65536, line_hz, seed=8)
    assert drop == pytest.approx(whole if counted else 0.0, abs=0.2)


def test_snr_of_a_line_at_an_edge_does_not_move_with_the_record():
    for length in (65536, 65568, 65600, 65632):
        drop, whole = line_drop(length, 990.0, seed=9)
        assert drop == pytest.approx(whole, abs=0.2)


@pytest.mark.parametrize("band", [(1010, 990), (1006, 1010), (990, 2500)])
def test_snr_with_bad_band_fails(band):
    with pytest.raises(MeasurementError):
        snr_db(np.ones(1024), CLOCK, 1005.3, band)


def test_snr_of_short_stream_fails():
    with pytest.raises(MeasurementError):
        snr_db(np.ones(100), CLOCK, 1005.3, (990, 1010))


@pytest.mark.parametrize("printed", ["gain = 29.7.3", "gain = nan", "gain = inf", "gain = mV"])
def test_garbled_printed_figure_fails(tmp_path, printed):
    log = tmp_path / "run.log"
    log.write_text(f"supply = 1.8\n{printed}\n")
    with pytest.raises(MeasurementError, match="not a finite number"):
        read_parameters(log, ("supply", "gain"))


def test_printed_figures_are_read(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("noise\nsupply = 1.8\n  GAIN =  -2.5e-3\n")
    assert read_parameters(log, ("supply", "gain")) == {"supply": 1.8, "gain": -2.5e-3}
