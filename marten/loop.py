"""Ideal loop"""

import argparse
import sys

import numpy as np

from .measure import snr_db

CLOCK_HZ = 4000.0
BAND_HZ = (990.0, 1010.0)
SETTLING_CYCLES = 32


def ideal_loop(u, a=0.25, b=1.0, c=2.0, dither=None, first=1.0):
    """Decisions and states of the LDI loop for inputs u, in units of VREF.

        x2[n]   = x2[n-1] + b x1[n]
        y[n]    = sgn(x2[n] + dither[n])
        x1[n+1] = x1[n] + a (u[n] + y[n-1]) - c x2[n]
    """
    count = len(u)
    dither = np.zeros(count) if dither is None else dither
    y, states = np.empty(count), np.empty((count, 2))
    x1 = x2 = 0.0
    previous = first
    for n in range(count):
        x2 += b * x1
        y[n] = 1.0 if x2 + dither[n] >= 0 else -1.0
        states[n] = x1, x2
        x1 += a * (u[n] + previous) - c * x2
        previous = y[n]
    return y, states


def tone(tone_hz, phase, count, amplitude=0.5):
    return amplitude * np.sin(2 * np.pi * tone_hz / CLOCK_HZ * np.arange(count) + phase)


def grid_snr(tones_hz, phases, cycles, dither_vref=0.0, seed=1):
    """SNR of the ideal loop at -6 dBFS for every tone and start phase."""
    generator = np.random.default_rng(seed)
    table = np.empty((len(tones_hz), len(phases)))
    for row, tone_hz in enumerate(tones_hz):
        for column, phase in enumerate(phases):
            count = cycles + SETTLING_CYCLES
            dither = dither_vref * generator.uniform(-1, 1, count)
            y, _ = ideal_loop(tone(tone_hz, phase, count), dither=dither)
            table[row, column] = snr_db(y[SETTLING_CYCLES:], CLOCK_HZ, tone_hz, BAND_HZ)
    return table


def main(argv=None):
    parser = argparse.ArgumentParser(description="SNR of the ideal loop over tones and start phases in the band")
    parser.add_argument("--cycles", type=int, default=65536)
    parser.add_argument("--dither", type=float, nargs="+", default=[0.0], help="uniform dither at the quantiser, peak in units of VREF")
    parser.add_argument("--seed", type=int, default=1)
    arguments = parser.parse_args(argv)
    tones_hz = np.arange(991.0, 1010.0, 2.0)
    phases = np.arange(4) * np.pi / 4
    for dither in arguments.dither:
        print(f"loop: dither {dither:g} VREF, {len(tones_hz)} tones x {len(phases)} phases, {arguments.cycles} cycles", file=sys.stderr)
        table = grid_snr(tones_hz, phases, arguments.cycles, dither, arguments.seed)
        print("| tone (Hz) | " + " | ".join(f"phase {phase:.2f}" for phase in phases) + " |")
        print("|---" * (len(phases) + 1) + "|")
        for tone_hz, values in zip(tones_hz, table):
            print(f"| {tone_hz:g} | " + " | ".join(f"{value:.1f}" for value in values) + " |")
        print(f"dither {dither:g}: lowest {table.min():.1f} dB, mean {table.mean():.1f} dB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
