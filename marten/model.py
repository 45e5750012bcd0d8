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


def run(parameters, u, codes=None, first=1.0, seed=1, noise=True):
    """Decisions and states of the loop for the input u, in units of VREF.

    Each cycle follows the circuit: in P1, I2 takes b x1[n] and I1 holds; in P2 the comparator
    decides on x2[n] with the threshold of this cycle's dither code, and I1 takes
    a (u[n] + y[n-1]) - c x2[n] while I2 holds. u may hold several records as rows.
    """
    p = parameters
    u = np.atleast_2d(np.asarray(u, dtype=float))
    records, count = u.shape
    codes = np.zeros(count, dtype=int) if codes is None else np.asarray(codes)
    if codes.shape != (count,):
        raise MeasurementError(f"need one dither code a cycle, got {codes.shape} for {count} cycles")
    thresholds = np.asarray(p.thresholds, dtype=float) / p.vref
    gain1, gain2 = np.asarray(p.gain1, dtype=float), np.asarray(p.gain2, dtype=float)
    generator = np.random.default_rng(seed)
    ktc1, ktc2 = p.ktc_noise() if noise else (0.0, 0.0)
    ota1, ota2 = (p.ota_noise1 / p.vref, p.ota_noise2 / p.vref) if noise else (0.0, 0.0)
    ratio_sum1, ratio_sum2 = p.a + p.c, p.b

    # draw every noise term up front
    shape = (count, records)
    ktc_noise1 = ktc1 * generator.standard_normal(shape)
    ktc_noise2 = ktc2 * generator.standard_normal(shape)
    ota_noise1 = ota1 * generator.standard_normal(shape)
    ota_noise2 = ota2 * generator.standard_normal(shape)

    y = np.empty((count, records))
    states = np.empty((count, 2, records))
    held1 = held2 = np.zeros(records)
    x1 = np.zeros(records)
    previous = np.full(records, first)
    for n in range(count):
        # P1: I2 integrates the x1 that Cs2 took, I1 holds
        x2, held2 = transfer(held2, p.b * x1 + p.offset2 + ktc_noise2[n], ratio_sum2, ota_noise2[n], gain2)
        held1 = held1 + p.droop1

        # P2: decide, then I1 integrates the input, the DAC level and x2
        threshold = np.where(previous > 0, thresholds[codes[n], 1], thresholds[codes[n], 0])
        y[n] = np.where(x2 > threshold, 1.0, -1.0)
        states[n] = x1, x2
        charge = p.a * (u[:, n] + previous) - p.c * x2 + p.offset1 + ktc_noise1[n]
        x1, held1 = transfer(held1, charge, ratio_sum1, ota_noise1[n], gain1)
        held2 = held2 + p.droop2
        previous = y[n]
    return y.T, states.transpose(2, 0, 1)


def tone(tone_hz, clock_hz, phase, count, amplitude=AMPLITUDE):
    return amplitude * np.sin(2 * np.pi * tone_hz / clock_hz * np.arange(count) + phase)


def grid_tones(centre_hz):
    """Ten tones from centre - 9 to centre + 9 Hz, 2 Hz apart."""
    return centre_hz + np.arange(-9.0, 10.0, 2.0)


def grid_snr(parameters, centre_hz, cycles=GRID_CYCLES, seed=1, with_dither=True, noise=True):
    """In-band SNR for every tone and start phase of the grid, all records run together."""
    count = cycles + SETTLING_CYCLES
    tones_hz = grid_tones(centre_hz)
    pairs = [(tone_hz, phase) for tone_hz in tones_hz for phase in GRID_PHASES]
    u = np.array([tone(tone_hz, parameters.clock_hz, phase, count) for tone_hz, phase in pairs])
    bits = int(np.log2(len(parameters.thresholds)))
    codes = dither.codes(count, first_edge=READY_EDGE, bits=bits)
    if not with_dither:
        parameters = undithered(parameters)
    y, _ = run(parameters, u, codes, seed=seed, noise=noise)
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


def notch_hz(parameters):
    """Frequency of the NTF zeros from the loop's ratios and gains."""
    # the zeros solve z^2 - (2 - bc) z + 1 = 0 for ideal integrators
    bc = parameters.b * parameters.c
    return parameters.clock_hz * math.acos(np.clip(1 - bc / 2, -1, 1)) / (2 * math.pi)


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
    for tone_hz, values in zip(grid_tones(centre), table):
        print(f"| {tone_hz:g} | " + " | ".join(f"{value:.1f}" for value in values) + " |")
    print(f"lowest {table.min():.2f} dB, mean {table.mean():.2f} dB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
