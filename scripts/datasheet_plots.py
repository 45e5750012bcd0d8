#!/usr/bin/env python3
"""Datasheet curves from the model bench's parameters"""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from marten import dither, model  # noqa: E402
from marten.measure import MeasurementError, blackman_harris  # noqa: E402

TONE_HZ = 1005.0


def spectrum(parameters, cycles=model.GRID_CYCLES):
    """Bitstream power spectrum in dB of full scale for one tone of the grid."""
    count = cycles + model.SETTLING_CYCLES
    u = model.tone(TONE_HZ, parameters.clock_hz, 0.0, count)
    y, _, _ = model.run(parameters, u, dither.codes(count, first_edge=model.READY_EDGE))
    bits = y[0][model.SETTLING_CYCLES:]
    window = blackman_harris(len(bits))
    power = np.abs(np.fft.rfft(bits * window)) ** 2 / np.sum(window) ** 2 * 4
    frequency = np.fft.rfftfreq(len(bits), 1 / parameters.clock_hz)
    return frequency, 10 * np.log10(np.maximum(power, 1e-20))


def plot_spectrum(parameters, run, path):
    frequency, power = spectrum(parameters)
    figure, (whole, band) = plt.subplots(1, 2, figsize=(8, 3.2))
    for axes in (whole, band):
        axes.plot(frequency, power, linewidth=0.5, color="tab:blue")
        axes.axvspan(990, 1010, color="tab:orange", alpha=0.2, label="band")
        axes.set_xlabel("frequency (Hz)")
        axes.grid(alpha=0.3)
    whole.set_xlim(0, parameters.clock_hz / 2)
    whole.set_ylabel("power (dBFS)")
    band.set_xlim(900, 1100)
    band.legend(loc="lower left")
    figure.suptitle(f"Model bitstream at {parameters.corner}, {TONE_HZ:g} Hz at -6 dBFS, {model.GRID_CYCLES} cycles (run {run})", fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    print(f"plots: wrote {path}", file=sys.stderr)


def plot_grid(corners, run, path):
    figure, axes = plt.subplots(figsize=(5.5, 3.2))
    tones = model.grid_tones(1000.0, 4000.0)
    order = np.argsort(tones)
    for name, parameters in corners:
        print(f"plots: tone grid at {name}", file=sys.stderr)
        table = model.grid_snr(parameters, 1000.0)
        axes.plot(tones[order], table.min(axis=1)[order], marker="o", label=f"{name}, lowest over phases")
    name, parameters = corners[0]
    table = model.grid_snr(parameters, 1000.0, with_dither=False)
    axes.plot(tones[order], table.min(axis=1)[order], marker="x", linestyle="--", label=f"{name}, no dither")
    axes.axhline(52, color="black", linewidth=0.8)
    axes.set_xlabel("tone (Hz)")
    axes.set_ylabel("SNR in 20 Hz (dB)")
    axes.set_title(f"Model SNR over the tone grid, mismatch draw (run {run})", fontsize=9)
    axes.legend(fontsize=7)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    print(f"plots: wrote {path}", file=sys.stderr)


def main(argv=None):
    parser = argparse.ArgumentParser(description="datasheet curves from the model bench's parameter records")
    parser.add_argument("parameters", nargs="+", help="parameters_4k.json of each corner, typical first")
    parser.add_argument("--run", required=True, help="name of the run that made the parameters")
    parser.add_argument("--out", default="doc")
    arguments = parser.parse_args(argv)
    try:
        corners = [model.Parameters.from_file(path).with_mismatch() for path in arguments.parameters]
    except MeasurementError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    out = Path(arguments.out)
    plot_spectrum(corners[0], arguments.run, out / "spectrum.png")
    plot_grid([(parameters.corner, parameters) for parameters in corners], arguments.run, out / "snr_grid.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
