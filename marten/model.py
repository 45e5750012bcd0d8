"""Behavioural model of the modulator"""

import argparse
import dataclasses
import json
import math
import sys

import numpy as np

from . import dither
from .measure import MeasurementError, snr_db

BOLTZMANN = 1.380649e-23
SETTLING_CYCLES = 32
GRID_CYCLES = 65536
GRID_PHASES = np.arange(4) * np.pi / 4
NEAR_F0_OFFSETS = (-0.5, 0.0, 0.25, 0.5)   # Hz at a 4 kHz clock
AMPLITUDE = 0.5                 # -6 dBFS, in units of VREF
MIM_MATCHING = 0.47e-2          # sigma of dC/C times the square root of the area in um2
UNIT_AREA_UM2 = 15.7 * 15.7
UNITS = {"cs1": 1, "ci1": 4, "cfb": 8, "cs2": 2, "ci2": 2}
MISMATCH_SEED = 20261220
READY_EDGE = 32                 # the model's first cycle starts on this rising edge after PD release


@dataclasses.dataclass
class Parameters:
    """One corner's loop, in units of VREF unless named otherwise."""

    corner: str
    clock_hz: float
    temperature_c: float
    vref: float                 # V, across the DAC switches
    a: float                    # charge-transfer ratios, across each integrating capacitor
    b: float
    c: float
    offset1: float              # charge per transfer that no input explains
    offset2: float
    droop1: float               # change across Ci1 while I1 holds, a half period
    droop2: float
    gain1: list                 # summing node against output, polynomial coefficients, highest first
    gain2: list
    thresholds: list            # comparator threshold for each dither code, after a 0 and after a 1
    unit_capacitance_f: float
    ota_noise1: float           # rms at the summing node, each transfer (estimate from .noise)
    ota_noise2: float

    @classmethod
    def from_file(cls, path):
        try:
            with open(path) as stream:
                record = json.load(stream)
        except OSError as error:
            raise MeasurementError(f"can't read the parameters {path}: {error}") from error
        except json.JSONDecodeError as error:
            raise MeasurementError(f"{path} is not JSON: {error}") from error
        return cls.from_record(record)

    @classmethod
    def from_record(cls, record):
        names = [field.name for field in dataclasses.fields(cls)]
        if not isinstance(record, dict):
            raise MeasurementError("the parameters are not a record")
        if missing := [name for name in names if name not in record]:
            raise MeasurementError(f"the parameters lack {', '.join(missing)}")
        if extra := sorted(set(record) - set(names)):
            raise MeasurementError(f"the parameters hold unknown entries {', '.join(extra)}")
        found = cls(**{name: record[name] for name in names})
        found.check()
        return found

    def check(self):
        """Refuse a record that a garbled file or a failed run could give."""
        for name in ("clock_hz", "vref", "a", "b", "c", "unit_capacitance_f"):
            value = getattr(self, name)
            if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
                raise MeasurementError(f"parameter {name} must be a positive number, got {value!r}")
        for name in ("temperature_c", "offset1", "offset2", "droop1", "droop2", "ota_noise1", "ota_noise2"):
            value = getattr(self, name)
            if not (isinstance(value, (int, float)) and math.isfinite(value)):
                raise MeasurementError(f"parameter {name} must be a finite number, got {value!r}")
        if self.ota_noise1 < 0 or self.ota_noise2 < 0:
            raise MeasurementError("OTA noise can't be negative")
        for name in ("gain1", "gain2"):
            value = np.asarray(getattr(self, name), dtype=float)
            if value.ndim != 1 or len(value) < 2 or not np.all(np.isfinite(value)):
                raise MeasurementError(f"parameter {name} must be a polynomial of at least two finite coefficients")
        levels = np.asarray(self.thresholds, dtype=float)
        if levels.ndim != 2 or levels.shape[0] not in (2, 4, 8, 16) or levels.shape[1] != 2 or not np.all(np.isfinite(levels)):
            raise MeasurementError(f"thresholds must be 2, 4, 8 or 16 codes by two previous decisions, got shape {levels.shape}")
        if not 0.5 < self.b * self.c < 4:
            raise MeasurementError(f"the loop product bc = {self.b * self.c:.3g} is far from 2, so a ratio is wrong")

    def with_mismatch(self, seed=MISMATCH_SEED):
        """The same corner with every unit capacitor drawn from the MIM matching, fixed seed."""
        generator = np.random.default_rng(seed)
        sigma = MIM_MATCHING / math.sqrt(UNIT_AREA_UM2)

        # draw each side's group, then average the halves
        def group(units):
            return np.mean([np.sum(1 + sigma * generator.standard_normal(units)) / units for _ in range(2)])

        scale = {name: group(units) for name, units in UNITS.items()}
        return dataclasses.replace(
            self,
            a=self.a * scale["cs1"] / scale["ci1"],
            b=self.b * scale["cs2"] / scale["ci2"],
            c=self.c * scale["cfb"] / scale["ci1"],
        )

    def ktc_noise(self):
        """rms charge noise across each integrating capacitor a transfer, both halves, from kT/C."""
        kelvin = self.temperature_c + 273.15
        unit = self.unit_capacitance_f

        # sampling and transfer each leave kT C on a capacitor, in each half
        def rms(sampling_units, integrating_units):
            return math.sqrt(4 * BOLTZMANN * kelvin * sampling_units * unit) / (integrating_units * unit) / self.vref

        return rms(UNITS["cs1"] + UNITS["cfb"], UNITS["ci1"]), rms(UNITS["cs2"], UNITS["ci2"])


def transfer(held, charge, ratio_sum, noise, gain):
    """Close one transfer into an integrator whose OTA has a finite gain.

    held is the voltage across the integrating capacitor before the transfer and charge the inputs'
    share. The summing node settles at noise - gain(x), and the sampling capacitors keep
    ratio_sum times it. Returns the output x and the new voltage across the capacitor.
    """
    summing = noise
    for _ in range(3):
        output = held + charge + (ratio_sum + 1) * summing
        summing = noise - np.polyval(gain, output)
    output = held + charge + (ratio_sum + 1) * summing
    return output, output - summing


def advance(p, gains, state, u, previous, threshold, noise):
    """One clock cycle of the loop, from the states after the last P2.

    In P1, I2 takes b x1 and I1 holds; in P2 the comparator decides on x2 against this cycle's
    threshold, and I1 takes a (u + y[n-1]) - c x2 while I2 holds. Returns the new states, x2 and y.
    """
    held1, held2, x1 = state
    ktc1, ktc2, ota1, ota2 = noise
    gain1, gain2 = gains

    # P1: I2 integrates the x1 that Cs2 took, I1 holds
    x2, held2 = transfer(held2, p.b * x1 + p.offset2 + ktc2, p.b, ota2, gain2)
    held1 = held1 + p.droop1

    # P2: decide, then I1 integrates the input, the DAC level and x2
    y = np.where(x2 > threshold, 1.0, -1.0)
    charge = p.a * (u + previous) - p.c * x2 + p.offset1 + ktc1
    x1, held1 = transfer(held1, charge, p.a + p.c, ota1, gain1)
    held2 = held2 + p.droop2
    return (held1, held2, x1), x2, y


def run(parameters, u, codes=None, first=1.0, seed=1, noise=True, forced=None):
    """Decisions and states of the loop for the input u, in units of VREF.

    u may hold several records as rows. forced, one decision a cycle, makes the DAC apply those
    decisions in place of the model's own, so that a replay follows a recorded run's states.
    Returns y, the states x1 and x2 and each decision's threshold.
    """
    p = parameters
    u = np.atleast_2d(np.asarray(u, dtype=float))
    records, count = u.shape
    codes = np.zeros(count, dtype=int) if codes is None else np.asarray(codes)
    if codes.shape != (count,):
        raise MeasurementError(f"need one dither code a cycle, got {codes.shape} for {count} cycles")
    if forced is not None:
        forced = np.asarray(forced, dtype=float)
        if forced.shape != (count,) or not np.all(np.abs(forced) == 1):
            raise MeasurementError(f"need one forced decision of +-1 a cycle, got shape {forced.shape}")
    thresholds = np.asarray(p.thresholds, dtype=float) / p.vref
    gains = np.asarray(p.gain1, dtype=float), np.asarray(p.gain2, dtype=float)
    generator = np.random.default_rng(seed)
    ktc1, ktc2 = p.ktc_noise() if noise else (0.0, 0.0)
    ota1, ota2 = (p.ota_noise1 / p.vref, p.ota_noise2 / p.vref) if noise else (0.0, 0.0)

    # draw every noise term up front
    shape = (count, records)
    terms = [scale * generator.standard_normal(shape) for scale in (ktc1, ktc2, ota1, ota2)]

    y = np.empty((count, records))
    states = np.empty((count, 2, records))
    levels = np.empty((count, records))
    state = (np.zeros(records), np.zeros(records), np.zeros(records))
    previous = np.full(records, first)
    for n in range(count):
        levels[n] = np.where(previous > 0, thresholds[codes[n], 1], thresholds[codes[n], 0])
        x1 = state[2]
        state, x2, y[n] = advance(p, gains, state, u[:, n], previous, levels[n], [term[n] for term in terms])
        states[n] = x1, x2
        previous = y[n] if forced is None else np.full(records, forced[n])
    return y.T, states.transpose(2, 0, 1), levels.T


def tone(tone_hz, clock_hz, phase, count, amplitude=AMPLITUDE):
    return amplitude * np.sin(2 * np.pi * tone_hz / clock_hz * np.arange(count) + phase)


def grid_tones(centre_hz, clock_hz):
    """The grid's tones: ten from centre - 9 to centre + 9 Hz, 2 Hz apart, and four at f0 and beside it.

    The band is 20 Hz wide at either clock, so the ten band tones keep their offsets in hertz. The
    tones near f0 keep their offsets as a share of the clock (999.5, 1000, 1000.25 and 1000.5 Hz at
    4 kHz), because what the loop does near fs/4 depends on the tone's offset per cycle.
    """
    band = centre_hz + np.arange(-9.0, 10.0, 2.0)
    near = centre_hz + np.array(NEAR_F0_OFFSETS) * clock_hz / 4000.0
    return np.concatenate([band, near])


def grid_snr(parameters, centre_hz, cycles=GRID_CYCLES, seed=1, with_dither=True, noise=True):
    """In-band SNR for every tone and start phase of the grid, all records run together."""
    count = cycles + SETTLING_CYCLES
    tones_hz = grid_tones(centre_hz, parameters.clock_hz)
    pairs = [(tone_hz, phase) for tone_hz in tones_hz for phase in GRID_PHASES]
    u = np.array([tone(tone_hz, parameters.clock_hz, phase, count) for tone_hz, phase in pairs])
    bits = int(np.log2(len(parameters.thresholds)))
    codes = dither.codes(count, first_edge=READY_EDGE, bits=bits)
    if not with_dither:
        parameters = undithered(parameters)
    y, _, _ = run(parameters, u, codes, seed=seed, noise=noise)
    band = (centre_hz - 10.0, centre_hz + 10.0)
    values = [snr_db(bits[SETTLING_CYCLES:], parameters.clock_hz, tone_hz, band) for bits, (tone_hz, _) in zip(y, pairs)]
    return np.array(values).reshape(len(tones_hz), len(GRID_PHASES))


def undithered(parameters):
    """The same corner with every code's threshold set to the mean, so no dither."""
    levels = np.asarray(parameters.thresholds, dtype=float)
    mean = levels.mean(axis=0)
    return dataclasses.replace(parameters, thresholds=[list(mean)] * len(levels))


def dither_peak(parameters):
    """Largest dither level from the mean threshold, in units of VREF."""
    levels = np.asarray(parameters.thresholds, dtype=float).mean(axis=1)
    return float(np.max(np.abs(levels - levels.mean())) / parameters.vref)


def resonator_matrix(parameters, step=1e-6):
    """One cycle's map of the states (held1, held2, x1) with no input, linearised at zero.

    Each OTA is taken at its slope at the centre of its swing, so the finite gain moves the poles
    as it does in the circuit.
    """
    p = dataclasses.replace(parameters, offset1=0.0, offset2=0.0, droop1=0.0, droop2=0.0)
    gains = tuple(np.array([np.polyval(np.polyder(gain), 0.0), 0.0]) for gain in (p.gain1, p.gain2))
    quiet = np.zeros(4)
    columns = []
    for k in range(3):
        state = np.zeros(3)
        state[k] = step
        moved, _, _ = advance(p, gains, tuple(state), 0.0, 0.0, 0.0, quiet)
        columns.append(np.array(moved, dtype=float) / step)
    return np.column_stack(columns)


def notch_hz(parameters):
    """Frequency of the NTF zeros from the loop's ratios and gains.

    The zeros are the resonator's poles: the eigenvalues of one cycle's map near the unit circle.
    With ideal integrators they solve z^2 - (2 - bc) z + 1 = 0.
    """
    eigenvalues = np.linalg.eigvals(resonator_matrix(parameters))
    pair = eigenvalues[np.argmax(np.abs(eigenvalues.imag))]
    if abs(pair.imag) < 1e-6:
        raise MeasurementError(f"the resonator has no complex poles ({eigenvalues}), so a ratio or gain is wrong")
    return parameters.clock_hz * abs(np.angle(pair)) / (2 * math.pi)


def describe(parameters):
    """Parameter record as printed lines."""
    lines = [f"model parameters at {parameters.corner}, clock {parameters.clock_hz:g} Hz, {parameters.temperature_c:g} C"]
    for field in dataclasses.fields(parameters):
        lines.append(f"  {field.name}: {getattr(parameters, field.name)}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="lowest SNR of the model over the tone grid")
    parser.add_argument("parameters", help="parameter record written by the model bench")
    parser.add_argument("--centre", type=float, help="band centre in Hz (default: a quarter of the clock)")
    parser.add_argument("--cycles", type=int, default=GRID_CYCLES)
    parser.add_argument("--no-dither", action="store_true")
    parser.add_argument("--no-mismatch", action="store_true")
    arguments = parser.parse_args(argv)
    try:
        parameters = Parameters.from_file(arguments.parameters)
    except MeasurementError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    if not arguments.no_mismatch:
        parameters = parameters.with_mismatch()
    for line in describe(parameters):
        print(line, file=sys.stderr)
    centre = arguments.centre or parameters.clock_hz / 4
    table = grid_snr(parameters, centre, arguments.cycles, with_dither=not arguments.no_dither)
    print("| tone (Hz) | " + " | ".join(f"phase {phase:.2f}" for phase in GRID_PHASES) + " |")
    print("|---" * (len(GRID_PHASES) + 1) + "|")
    for tone_hz, values in zip(grid_tones(centre, parameters.clock_hz), table):
        print(f"| {tone_hz:g} | " + " | ".join(f"{value:.1f}" for value in values) + " |")
    print(f"lowest {table.min():.2f} dB, mean {table.mean():.2f} dB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
