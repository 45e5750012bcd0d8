"""Bitstream measurements"""

import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np


class MeasurementError(ValueError):
    """The input can't give a figure."""


def hann(length):
    """Periodic Hann window."""
    return 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(length) / length)


def tone_amplitude(bits, clock_hz, tone_hz):
    """Amplitude and phase of a tone in a +-1 bitstream.

    The stream is demodulated in one bin at the tone frequency, which is the
    I/Q demodulation at fs/4 rotated by the tone's offset from fs/4.
    """
    bits = np.asarray(bits, dtype=float)
    if bits.ndim != 1 or len(bits) < 16:
        raise MeasurementError(f"need a one-dimensional stream of at least 16 bits, got shape {bits.shape}")
    if not np.all(np.isfinite(bits)):
        raise MeasurementError("the stream holds a value that is not finite")
    if not 0 < tone_hz < clock_hz / 2:
        raise MeasurementError(f"tone {tone_hz} Hz is outside 0 to half of {clock_hz} Hz")

    # demodulate at fs/4
    index = np.arange(len(bits))
    window = hann(len(bits))
    quarter = np.exp(-0.5j * np.pi * index)
    baseband = window * bits * quarter

    # rotate to the tone
    offset = 2 * np.pi * (tone_hz - clock_hz / 4) / clock_hz
    product = np.sum(baseband * np.exp(-1j * offset * index))
    amplitude = 2 * abs(product) / np.sum(window)
    phase = math.atan2(product.real, -product.imag)
    return amplitude, phase


def amplitude_error_db(measured, expected):
    """Size of the amplitude error in dB, whichever its sign."""
    if not (measured > 0 and expected > 0 and math.isfinite(measured) and math.isfinite(expected)):
        raise MeasurementError(f"amplitudes must be positive and finite: {measured}, {expected}")
    return abs(20 * math.log10(measured / expected))


def dac_mismatches(bits, dac_bits, first=1):
    """Cycles whose DAC bit differs from the decision of the cycle before.

    bits[n] is the decision y[n] and dac_bits[n] the level that the DAC
    applied in the same cycle, which must be y[n-1]. The decision before
    the first cycle is first, which the reset forces.
    """
    bits, dac_bits = np.asarray(bits), np.asarray(dac_bits)
    if bits.shape != dac_bits.shape or bits.ndim != 1 or len(bits) < 2:
        raise MeasurementError(f"need two streams of equal length, got {bits.shape} and {dac_bits.shape}")
    previous = np.concatenate([[first], bits[:-1]])
    return [int(n) for n in np.nonzero(dac_bits != previous)[0]]


def sample(times, values, instants, threshold):
    """Logic levels of a waveform at the given instants."""
    times, values, instants = (np.asarray(x, dtype=float) for x in (times, values, instants))
    if len(times) < 2 or times.shape != values.shape:
        raise MeasurementError("the waveform is empty or its columns differ in length")
    if np.any(np.diff(times) < 0):
        raise MeasurementError("the waveform's time column goes backwards")
    if len(instants) and (instants.min() < times[0] or instants.max() > times[-1]):
        raise MeasurementError(f"an instant lies outside the waveform ({times[0]:g} to {times[-1]:g} s)")
    return np.where(np.interp(instants, times, values) > threshold, 1, -1)


def blackman_harris(length):
    """Four-term Blackman-Harris window, periodic."""
    phase = 2 * np.pi * np.arange(length) / length
    return 0.35875 - 0.48829 * np.cos(phase) + 0.14128 * np.cos(2 * phase) - 0.01168 * np.cos(3 * phase)


MAIN_LOBE_BINS = 4          # half-width of the Blackman-Harris main lobe
LINE_PROMINENCE = 10        # a line stands this far above the median of the bins around its edge
EDGE_TOLERANCE_BINS = 0.5   # a line whose centre lies this close to an edge lies on it, and counts


def band_power(spectrum, frequency, low, high):
    """Power of a windowed one-sided spectrum in low..high, edges included.

    A line within a main lobe of an edge spreads over both sides of it, so the bins alone would
    count it partly, by an amount that moves with the record length. Each such line is counted
    whole on the side where its centre lies, found by Gaussian interpolation of its peak.
    """
    spectrum, frequency = np.asarray(spectrum, dtype=float), np.asarray(frequency, dtype=float)
    step = frequency[1] - frequency[0]
    weight = ((frequency >= low) & (frequency <= high)).astype(float)
    claimed = np.zeros(len(spectrum), dtype=bool)
    for edge in (low, high):
        around = np.abs(frequency - edge) <= 8 * MAIN_LOBE_BINS * step
        floor = np.median(spectrum[around])
        for _ in range(3):
            near = np.nonzero((np.abs(frequency - edge) <= (MAIN_LOBE_BINS + 1) * step) & ~claimed)[0]
            peaks = [k for k in near if 0 < k < len(spectrum) - 1
                     and spectrum[k] > spectrum[k - 1] and spectrum[k] >= spectrum[k + 1]
                     and spectrum[k] > LINE_PROMINENCE * floor]
            if not peaks:
                break
            k = max(peaks, key=lambda index: spectrum[index])

            # centre of the line, then its whole lobe to one side
            before, at, after = np.log(spectrum[k - 1:k + 2])
            curvature = before - 2 * at + after
            offset = 0.5 * (before - after) / curvature if curvature < 0 else 0.0
            centre = frequency[k] + offset * step
            lobe = slice(max(k - MAIN_LOBE_BINS, 0), k + MAIN_LOBE_BINS + 1)
            tolerance = EDGE_TOLERANCE_BINS * step
            weight[lobe] = 1.0 if low - tolerance <= centre <= high + tolerance else 0.0
            claimed[lobe] = True
    return float(np.sum(spectrum * weight))


def snr_db(bits, clock_hz, tone_hz, band_hz):
    """In-band SNR of a bitstream that holds one tone of known frequency.

    The tone is removed by a least-squares fit at its frequency, and the
    rest is integrated over band_hz = (low, high) with a Blackman-Harris
    window, each line at an edge counted by where its centre lies.
    """
    bits = np.asarray(bits, dtype=float)
    low, high = band_hz
    if bits.ndim != 1 or len(bits) < 256 or not np.all(np.isfinite(bits)):
        raise MeasurementError(f"need a finite one-dimensional stream of at least 256 bits, got shape {bits.shape}")
    if not 0 <= low < tone_hz < high <= clock_hz / 2:
        raise MeasurementError(f"tone {tone_hz} Hz must lie inside the band {low} to {high} Hz below half of {clock_hz} Hz")

    # remove the tone
    index = np.arange(len(bits))
    angle = 2 * np.pi * tone_hz / clock_hz * index
    basis = np.column_stack([np.sin(angle), np.cos(angle), np.ones(len(bits))])
    fit, *_ = np.linalg.lstsq(basis, bits, rcond=None)
    rest = bits - basis @ fit
    signal = (fit[0] ** 2 + fit[1] ** 2) / 2

    # integrate the rest over the band
    window = blackman_harris(len(bits))
    spectrum = np.abs(np.fft.rfft(rest * window)) ** 2 * 2 / (len(bits) * np.sum(window ** 2))
    frequency = np.fft.rfftfreq(len(bits), 1 / clock_hz)
    noise = band_power(spectrum, frequency, low, high)
    if noise <= 0:
        raise MeasurementError("no noise in the band")
    return 10 * math.log10(signal / noise)


def read_parameters(log, wanted):
    """The bench's parameters as its .control section printed them."""
    found = {}
    for line in log.read_text(errors="replace").splitlines():
        match = re.match(r"\s*(\w+)\s*=\s*(\S+)\s*$", line)
        if match and match[1].lower() in wanted:
            try:
                value = float(match[2])
            except ValueError:
                value = math.nan
            if not math.isfinite(value):
                raise MeasurementError(f"{log} prints {match[1]} = {match[2]}, which is not a finite number")
            found[match[1].lower()] = value
    if missing := [name for name in wanted if name not in found]:
        raise MeasurementError(f"{log} does not print {', '.join(missing)}")
    return found


def read_waveforms(path):
    """Columns of an ngspice wrdata file written with one time scale and vector names."""
    with open(path) as stream:
        names = stream.readline().split()
        data = np.loadtxt(stream, ndmin=2)
    if not names or names[0] != "time" or data.shape[1] != len(names):
        raise MeasurementError(f"{path} has no header of time and vector names matching its columns")
    # name v(xdut.dp) as dp
    short = [re.sub(r"^v\((?:\w+\.)*(\w+)\)$", r"\1", name.lower()) for name in names]
    return dict(zip(short, data.T))


def rising_edges(times, clock, threshold):
    above = clock > threshold
    rises = np.nonzero(~above[:-1] & above[1:])[0]
    return np.array([np.interp(threshold, clock[k:k + 2], times[k:k + 2]) for k in rises])


def falling_edges(times, wave, threshold):
    below = wave < threshold
    falls = np.nonzero(~below[:-1] & below[1:])[0]
    return np.array([np.interp(threshold, wave[k:k + 2][::-1], times[k:k + 2][::-1]) for k in falls])


def read_run(name, description, figures, argv=None):
    """Parse the run folder argument of a post script and return figures(folder), or None after printing why not."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"), help="the run folder (default $SIGNOFF_DIR)")
    arguments = parser.parse_args(argv)
    if not arguments.folder:
        parser.error("give the run folder or set SIGNOFF_DIR")
    print(f"{name}: reading {arguments.folder}", file=sys.stderr)
    try:
        return figures(Path(arguments.folder))
    except (MeasurementError, OSError, ValueError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        return None
