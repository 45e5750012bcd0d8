"""Attempts at the SNR row at f0, on the model"""

import argparse
import dataclasses
import sys
from concurrent.futures import ProcessPoolExecutor

import numpy as np

from . import dither, model
from .modelbench import BAND_TONES

SEEDS = (1, 2, 3)


def with_dither(parameters, levels_count, peak_vref):
    """The corner with evenly spaced dither levels up to peak_vref about its own mean threshold."""
    bits = int(np.log2(levels_count))
    thresholds = np.asarray(parameters.thresholds, dtype=float)
    centre = thresholds.mean(axis=0)
    levels = dither.levels(np.arange(levels_count), bits) / (levels_count - 1) * peak_vref * parameters.vref
    return dataclasses.replace(parameters, thresholds=[list(centre + level) for level in levels])


def with_notch_at(parameters, offset_hz):
    """The corner with c trimmed so that the notch, finite gain included, lies offset_hz from f0."""
    target = parameters.clock_hz / 4 + offset_hz
    c = parameters.c
    for _ in range(20):
        error = model.notch_hz(dataclasses.replace(parameters, c=c)) - target
        # the notch rises by fs/(2 pi) for each unit of relative error in c
        c *= 1 - error * 2 * np.pi / parameters.clock_hz
    return dataclasses.replace(parameters, c=c)


def with_more_gain(parameters, extra_db):
    """The corner with both OTAs' summing-node curves scaled down, so extra_db more gain."""
    scale = 10 ** (-extra_db / 20)
    return dataclasses.replace(parameters, gain1=[k * scale for k in parameters.gain1],
                               gain2=[k * scale for k in parameters.gain2])


# attempt, variant, the change to a corner's drawn parameters
VARIANTS = [
    ("as built", "measured dither, notch and gain", lambda p: p),
    ("1 dither", "2 levels, 0.033 VREF", lambda p: with_dither(p, 2, 0.033)),
    ("1 dither", "4 levels, 0.02 VREF", lambda p: with_dither(p, 4, 0.02)),
    ("1 dither", "4 levels, 0.033 VREF", lambda p: with_dither(p, 4, 0.033)),
    ("1 dither", "4 levels, 0.05 VREF", lambda p: with_dither(p, 4, 0.05)),
    ("1 dither", "8 levels, 0.033 VREF", lambda p: with_dither(p, 8, 0.033)),
    ("1 dither", "16 levels, 0.05 VREF", lambda p: with_dither(p, 16, 0.05)),
    ("2 notch", "centred at f0", lambda p: with_notch_at(p, 0.0)),
    ("2 notch", "0.1 Hz below f0", lambda p: with_notch_at(p, -0.1)),
    ("2 notch", "0.1 Hz above f0", lambda p: with_notch_at(p, 0.1)),
    ("2 notch", "0.2 Hz below f0", lambda p: with_notch_at(p, -0.2)),
    ("2 notch", "0.2 Hz above f0", lambda p: with_notch_at(p, 0.2)),
    ("3 gain", "10 dB more OTA gain", lambda p: with_more_gain(p, 10)),
    ("3 gain", "20 dB more OTA gain", lambda p: with_more_gain(p, 20)),
    ("3 gain", "40 dB more OTA gain, notch centred", lambda p: with_notch_at(with_more_gain(p, 40), 0.0)),
]


def evaluate(job):
    """Lowest SNR over the band tones and over the tones at f0, for one variant, corner and seed."""
    path, index, seed = job
    parameters = VARIANTS[index][2](model.Parameters.from_file(path).with_mismatch())
    table = model.grid_snr(parameters, parameters.clock_hz / 4, seed=seed)
    offset = model.notch_hz(parameters) - parameters.clock_hz / 4
    return parameters.corner, table[:BAND_TONES].min(), table[BAND_TONES:].min(), offset


def main(argv=None):
    parser = argparse.ArgumentParser(description="the model's SNR over the tone grid for each attempt at f0")
    parser.add_argument("parameters", nargs="+", help="parameters_4k.json of each corner, from one sign-off run")
    parser.add_argument("--run", required=True, help="name of the run that made the parameters")
    parser.add_argument("--jobs", type=int, default=3)
    arguments = parser.parse_args(argv)
    jobs = [(path, index, seed) for index in range(len(VARIANTS)) for path in arguments.parameters for seed in SEEDS]
    print(f"attempts: {len(jobs)} grids on {arguments.jobs} processes", file=sys.stderr)
    with ProcessPoolExecutor(arguments.jobs) as pool:
        results = dict(zip(jobs, pool.map(evaluate, jobs)))

    corners = [results[path, 0, SEEDS[0]][0] for path in arguments.parameters]
    print(f"Parameters of run {arguments.run} at {', '.join(corners)}, with the fixed-seed mismatch draw. Each cell is")
    print("the lowest SNR in dB over the ten band tones / over the four tones at f0 and beside it, at four")
    print(f"start phases and 65536 cycles, worst of noise seeds {', '.join(str(seed) for seed in SEEDS)}, then the notch's offset from f0.")
    print()
    print("| attempt | variant | " + " | ".join(corners) + " | lowest |")
    print("|---" * (3 + len(corners)) + "|")
    for index, (attempt, variant, _) in enumerate(VARIANTS):
        cells, lowest = [], np.inf
        for path in arguments.parameters:
            found = [results[path, index, seed] for seed in SEEDS]
            band = min(item[1] for item in found)
            near = min(item[2] for item in found)
            cells.append(f"{band:.2f} / {near:.2f} ({found[0][3]:+.2f} Hz)")
            lowest = min(lowest, band, near)
        print(f"| {attempt} | {variant} | " + " | ".join(cells) + f" | {lowest:.2f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
