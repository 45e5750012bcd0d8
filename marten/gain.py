"""OTA gain from settled integrator states"""

import math
import sys

import numpy as np

from .measure import MeasurementError, falling_edges, read_parameters, read_run, read_waveforms

# integrator, its integrating phase, output and summing nodes, swing per side in V
INTEGRATORS = (
    ("1", "p2", ("x1p", "x1n"), ("sum1p", "sum1n"), 0.38),
    ("2", "p1", ("x2p", "x2n"), ("sum2p", "sum2n"), 0.23),
)
SETTLE_BEFORE_S = 200e-9
MIN_STATES = 3
MIN_COVER = 0.6


def settled_states(times, phase, outputs, sums, threshold):
    """Differential output and summing-node voltages just before each end of the integrating phase."""
    instants = falling_edges(times, phase, threshold) - SETTLE_BEFORE_S
    instants = instants[instants > times[0]]
    if len(instants) < 2 * MIN_STATES:
        raise MeasurementError(f"only {len(instants)} integrating phases ended in the run")
    output = np.interp(instants, times, outputs[0]) - np.interp(instants, times, outputs[1])
    summing = np.interp(instants, times, sums[0]) - np.interp(instants, times, sums[1])
    return output, summing


def half_gain(output, summing, low, high):
    """Gain from a straight-line fit of the summing node against the output between low and high.

    The OTA's inputs are wired so that a rising output drives its summing node down, so the fit's
    slope must be negative.
    """
    chosen = (output >= low) & (output <= high)
    if chosen.sum() < MIN_STATES:
        raise MeasurementError(f"only {chosen.sum()} settled states lie between {low:+.3f} and {high:+.3f} V")
    covered = output[chosen].max() - output[chosen].min()
    if covered < MIN_COVER * (high - low):
        raise MeasurementError(f"the states between {low:+.3f} and {high:+.3f} V span only {covered:.3f} V")
    slope, _ = np.polyfit(output[chosen], summing[chosen], 1)
    if not slope < 0:
        raise MeasurementError(f"the summing node follows the output with slope {slope:+.3g}, not against it")
    return 20 * math.log10(-1 / slope)


def gain_db(output, summing, swing):
    """Lower of the gains over the negative and the positive half of a differential swing of 2 x swing."""
    output, summing = np.asarray(output, dtype=float), np.asarray(summing, dtype=float)
    if output.shape != summing.shape or output.ndim != 1 or not np.all(np.isfinite(output) & np.isfinite(summing)):
        raise MeasurementError("the states must be two finite columns of equal length")
    return min(half_gain(output, summing, -2 * swing, 0.0), half_gain(output, summing, 0.0, 2 * swing))


def figures(folder):
    parameters = read_parameters(folder / "run.log", ("supply_v",))
    waves = read_waveforms(folder / "gain.dat")
    threshold = parameters["supply_v"] / 2
    found = {}
    for name, phase, outputs, sums, swing in INTEGRATORS:
        for node in (phase, *outputs, *sums):
            if node not in waves:
                raise MeasurementError(f"gain.dat lacks {node}")
        output, summing = settled_states(waves["time"], waves[phase], [waves[n] for n in outputs], [waves[n] for n in sums], threshold)
        found[name] = gain_db(output, summing, swing)
        print(f"gain: OTA {name}, {len(output)} states from {output.min():+.3f} to {output.max():+.3f} V", file=sys.stderr)
    return found


def main(argv=None):
    found = read_run("gain", "each OTA's gain from one ota bench run", figures, argv)
    if found is None:
        return 1
    for name, value in found.items():
        print(f"OTA {name}")
        print(f"gain_db = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
