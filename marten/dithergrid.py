"""Dither level count and size on the model's tone grid"""

import argparse
import dataclasses
import sys
from concurrent.futures import ProcessPoolExecutor

import numpy as np

from . import dither, model

# an ideal loop with the kT/C noise of the drawn capacitors at 105 C
IDEAL = {
    "corner": "ideal loop, kT/C at 105 C", "clock_hz": 4000.0, "temperature_c": 105.0, "vref": 0.9,
    "a": 0.25, "b": 1.0, "c": 2.0, "offset1": 0.0, "offset2": 0.0, "droop1": 0.0, "droop2": 0.0,
    "gain1": [1e-12, 0.0], "gain2": [1e-12, 0.0], "thresholds": [[0.0, 0.0]] * 4,
    "unit_capacitance_f": 0.5e-12, "ota_noise1": 0.0, "ota_noise2": 0.0,
}


def dithered(bits, peak_vref):
    """Ideal parameters whose comparator thresholds carry evenly spaced levels up to peak_vref."""
    parameters = model.Parameters.from_record(IDEAL)
    codes = np.arange(1 << bits)
    levels = dither.levels(codes, bits) / ((1 << bits) - 1) * peak_vref * parameters.vref
    return dataclasses.replace(parameters, thresholds=[[level, level] for level in levels])


def lowest_and_mean(job):
    bits, peak_vref, seed = job
    table = model.grid_snr(dithered(bits, peak_vref), 1000.0, seed=seed)
    return table.min(), table.mean()


def main(argv=None):
    parser = argparse.ArgumentParser(description="lowest and mean SNR over the tone grid for dither level counts and sizes")
    parser.add_argument("--bits", type=int, nargs="+", default=[1, 2, 3])
    parser.add_argument("--peaks", type=float, nargs="+", default=[0.0, 0.012, 0.018, 0.024, 0.03, 0.036, 0.045])
    parser.add_argument("--seeds", type=int, nargs="+", default=[1, 2, 3])
    parser.add_argument("--jobs", type=int, default=4)
    arguments = parser.parse_args(argv)
    jobs = [(bits, peak, seed) for bits in arguments.bits for peak in arguments.peaks for seed in arguments.seeds]
    records = len(model.grid_tones(1000.0, 4000.0)) * len(model.GRID_PHASES)
    print(f"dithergrid: {len(jobs)} grids of {records} records on {arguments.jobs} processes", file=sys.stderr)
    with ProcessPoolExecutor(arguments.jobs) as pool:
        results = dict(zip(jobs, pool.map(lowest_and_mean, jobs)))

    print("| levels | peak (VREF) | " + " | ".join(f"noise seed {seed}" for seed in arguments.seeds) + " |")
    print("|---" * (2 + len(arguments.seeds)) + "|")
    for bits in arguments.bits:
        for peak in arguments.peaks:
            cells = [f"{results[bits, peak, seed][0]:.2f} / {results[bits, peak, seed][1]:.2f}" for seed in arguments.seeds]
            print(f"| {1 << bits} | {peak:g} | " + " | ".join(cells) + " |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
