"""Tone bench figures"""

import sys

import numpy as np

from . import dither, glitches, model, modelbench
from .measure import (MeasurementError, amplitude_error_db, dac_mismatches, falling_edges, read_parameters, read_run,
                      read_waveforms, rising_edges, sample, tone_amplitude)

SETTLING_CYCLES = 32
RECORD_CYCLES = 256
WANTED = ("tone_hz", "tone_vpk", "vref", "pd_release_s", "supply_v")


def figures(folder):
    """amp_error_db and the counts behind it, from one run of the tone bench."""
    parameters = read_parameters(folder / "run.log", WANTED)
    waves = read_waveforms(folder / "tone.dat")
    for name in ("clk", "bit", "dp", "ready", "dither0", "dither1"):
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
    middle = starts + 0.75 * period
    bits = sample(times, waves["bit"], starts + period - period / 100, threshold)
    dac = sample(times, waves["dp"], middle, threshold)
    misses = dac_mismatches(bits, dac)

    # read the dither code of each decision and compare it with the generator
    codes = (sample(times, waves["dither0"], middle, threshold) > 0) + 2 * (sample(times, waves["dither1"], middle, threshold) > 0)
    expected_codes = dither.codes(len(codes), first_edge=SETTLING_CYCLES)
    wrong_codes = np.nonzero(codes != expected_codes)[0]

    # count BIT edges outside the decision windows, and windows without a decision, over the record
    fine = read_waveforms(folder / "glitch.dat")
    for name in ("bit", "p2", "outp", "outn", "p1e", "x2p", "x2n"):
        if name not in fine:
            raise MeasurementError(f"glitch.dat lacks {name}")
    found_glitches = glitches.count_glitches(fine["time"], fine["bit"], fine["p2"], fine["outp"], fine["outn"],
                                             parameters["supply_v"], start=starts[0], stop=starts[-1] + period)

    # find each cycle's sampling instant, where P1E falls before the decision, and x2 there
    decided = rising_edges(fine["time"], fine["p2"], threshold)
    sampled_at = falling_edges(fine["time"], fine["p1e"], threshold)
    instants, decisions = [], []
    for start in starts:
        decision = decided[(decided > start) & (decided < start + period)]
        before = sampled_at[sampled_at < decision[0]] if len(decision) == 1 else []
        if len(decision) != 1 or not len(before) or decision[0] - before[-1] > period / 100:
            raise MeasurementError(f"no single P2 edge with P1E falling just before it in the cycle from {start:.9g} s")
        instants.append(before[-1])
        decisions.append(decision[0])
    instants = np.array(instants)
    x2 = np.interp(instants, fine["time"], fine["x2p"]) - np.interp(instants, fine["time"], fine["x2n"])

    amplitude, _ = tone_amplitude(bits, 1 / period, parameters["tone_hz"])
    expected = 2 * parameters["tone_vpk"] / parameters["vref"]

    # the differential input as Cs1 took it, where the top plates opened
    sampled = 2 * parameters["tone_vpk"] * np.sin(2 * np.pi * parameters["tone_hz"] * instants)
    return {
        "cycles": len(bits),
        "dac_mismatches": len(misses),
        "first_mismatch": misses[0] if misses else -1,
        "dither_mismatches": len(wrong_codes),
        "bit_glitches": found_glitches.count,
        "glitches": found_glitches,
        "first_dither_mismatch": int(wrong_codes[0]) if len(wrong_codes) else -1,
        "tone_amplitude": amplitude,
        "amp_error_db": amplitude_error_db(amplitude, expected),
        "bits": bits,
        "codes": expected_codes,
        "input_v": sampled,
        "x2_v": x2,
        "sampled_s": instants,
        "decided_s": np.array(decisions),
        "clock_hz": 1 / period,
        "tone_hz": parameters["tone_hz"],
        "folder": folder,
    }


def replay(found, parameters):
    """The model on the same cycles, free and forced, against the run's decisions.

    The free replay, with the model's noise, gives the amplitude that model_agreement compares.
    The forced replay applies the run's own decisions at the DAC with the noise off, so that the
    model's x2 follows the circuit's, and every decision that still differs is one where the model
    puts x2 on the other side of its threshold. decision_error_mv is the largest distance of x2
    from the threshold in those cycles, which a model that describes the circuit keeps within its
    own error.

    The input is taken in units of the reference that the block runs measured, as the model's DAC
    levels are: 0.3% between the nominal and the loaded reference, left in, put 20 mV into the
    forced replay's x2 near f0, where the open resonator's gain is large.
    """
    u = found["input_v"] / parameters.vref
    y, _, _ = model.run(parameters, u, found["codes"], noise=True)
    free = y[0]
    amplitude, _ = tone_amplitude(free, found["clock_hz"], found["tone_hz"])

    y, states, levels = model.run(parameters, u, found["codes"], noise=False, forced=found["bits"])
    differ = np.nonzero(y[0] != found["bits"])[0]
    distance = np.abs(states[0, differ, 1] - levels[0, differ]) * parameters.vref * 1e3
    x2_error = (states[0, :, 1] * parameters.vref - found["x2_v"]) * 1e3
    return {
        "model_amplitude": amplitude,
        "model_difference_db": amplitude_error_db(amplitude, found["tone_amplitude"]),
        "model_equal_bits": int(np.sum(free == found["bits"])),
        "bit_errors": len(differ),
        "decision_error_mv": float(distance.max()) if len(differ) else 0.0,
        "first_bit_error": int(differ[0]) if len(differ) else -1,
        "x2_error_mv": float(np.max(np.abs(x2_error))),
        "x2_error_rms_mv": float(np.sqrt(np.mean(x2_error ** 2))),
    }


def main(argv=None):
    found = read_run("tone", "figures of one tone bench run", figures, argv)
    if found is None:
        return 1
    if found["dac_mismatches"]:
        print(f"tone: the DAC bit differs from the previous decision in {found['dac_mismatches']} cycles, first in cycle {found['first_mismatch']}", file=sys.stderr)
        return 1
    if found["bit_glitches"]:
        print(f"tone: {found['glitches'].describe()}", file=sys.stderr)
    if found["dither_mismatches"]:
        print(f"tone: the dither code differs from the generator's in {found['dither_mismatches']} cycles, first in cycle {found['first_dither_mismatch']}", file=sys.stderr)

    # replay the cycles in the model with this corner's block runs
    try:
        parameters, _ = modelbench.corner_parameters(found["folder"] / "model", round(found["clock_hz"]))
        found.update(replay(found, parameters))
    except (MeasurementError, OSError, ValueError) as error:
        print(f"tone: {error}", file=sys.stderr)
        return 1
    if found["bit_errors"]:
        print(f"tone: the forced replay decides otherwise in {found['bit_errors']} cycles, first in cycle {found['first_bit_error']}", file=sys.stderr)
    for name in ("cycles", "dac_mismatches", "dither_mismatches", "bit_glitches", "tone_amplitude", "amp_error_db", "model_amplitude",
                 "model_difference_db", "model_equal_bits", "bit_errors", "decision_error_mv", "x2_error_mv", "x2_error_rms_mv"):
        print(f"{name} = {found[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
