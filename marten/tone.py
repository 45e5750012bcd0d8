"""Tone bench figures"""

import re
import sys

import numpy as np

from .measure import MeasurementError, amplitude_error_db, dac_mismatches, read_run, sample, tone_amplitude

SETTLING_CYCLES = 32
RECORD_CYCLES = 256
WANTED = ("tone_hz", "tone_vpk", "vref", "pd_release_s", "supply_v")


def read_parameters(log, wanted=WANTED):
    """The bench's parameters as its .control section printed them."""
    found = {}
    for line in log.read_text(errors="replace").splitlines():
        match = re.match(r"\s*(\w+)\s*=\s*(\S+)\s*$", line)
        if match and match[1].lower() in wanted:
            found[match[1].lower()] = float(match[2])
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


def figures(folder):
    """amp_error_db and the counts behind it, from one run of the tone bench."""
    parameters = read_parameters(folder / "run.log")
    waves = read_waveforms(folder / "tone.dat")
    for name in ("clk", "bit", "dp", "ready"):
        if name not in waves:
            raise MeasurementError(f"tone.dat lacks {name}")
    times, threshold = waves["time"], parameters["supply_v"] / 2

    # count clock edges from the release of PD
    edges = rising_edges(times, waves["clk"], threshold)
    edges = edges[edges > parameters["pd_release_s"]]
    if len(edges) < RECORD_CYCLES:
        raise MeasurementError(f"only {len(edges)} rising clock edges after PD release, {RECORD_CYCLES} needed")
    period = float(np.median(np.diff(edges)))
    starts = edges[SETTLING_CYCLES - 1:RECORD_CYCLES - 1]

    # check READY once the settling cycles are over
    ready = sample(times, waves["ready"], starts[:1] + period / 2, threshold)
    if ready[0] != 1:
        raise MeasurementError("READY is low half a cycle after the 32nd rising edge")

    # take decisions at the next rising edge and DAC levels in mid P2
    bits = sample(times, waves["bit"], starts + period - period / 100, threshold)
    dac = sample(times, waves["dp"], starts + 0.75 * period, threshold)
    misses = dac_mismatches(bits, dac)

    amplitude, _ = tone_amplitude(bits, 1 / period, parameters["tone_hz"])
    expected = 2 * parameters["tone_vpk"] / parameters["vref"]
    return {
        "cycles": len(bits),
        "dac_mismatches": len(misses),
        "first_mismatch": misses[0] if misses else -1,
        "tone_amplitude": amplitude,
        "amp_error_db": amplitude_error_db(amplitude, expected),
    }


def main(argv=None):
    found = read_run("tone", "figures of one tone bench run", figures, argv)
    if found is None:
        return 1
    if found["dac_mismatches"]:
        print(f"tone: the DAC bit differs from the previous decision in {found['dac_mismatches']} cycles, first in cycle {found['first_mismatch']}", file=sys.stderr)
        return 1
    for name in ("cycles", "dac_mismatches", "tone_amplitude", "amp_error_db"):
        print(f"{name} = {found[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
