"""Model bench: block simulations, then the model's SNR over the tone grid"""

import json
import math
import os
import sys
from pathlib import Path

import numpy as np

from . import blocks, model
from .measure import MeasurementError, read_parameters, read_waveforms

CLOCKS_HZ = (4000.0, 40000.0)
FEEDBACK = (4 / 13, 1 / 2)      # Ci / (Ci + sampling capacitors) of I1 and I2
UNIT_CAPACITANCE_F = 0.5e-12
BAND_TONES = 10                 # the grid's first rows, 2 Hz apart; the rest lie at f0 and beside it


def environment():
    """Corner name and temperature that signoff sets for this run."""
    missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_TEMP") if not os.environ.get(name)]
    if missing:
        raise MeasurementError(f"{', '.join(missing)} not set, so this is not a sign-off run")
    return Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_TEMP"])


def period(clock_hz):
    return f"{1e6 / clock_hz:g}u"


def transfer_run(folder, clock_hz):
    run = blocks.simulate("transfer.sp", folder, {"tclk": period(clock_hz)})
    printed = read_parameters(run / "run.log", ("supply_v", "tclk_s", "release_s"))
    waves = read_waveforms(run / "transfer.dat")
    return blocks.transfers(waves, printed["supply_v"], printed["tclk_s"], printed["release_s"])


def comparator_run(folder, clock_hz):
    run = blocks.simulate("comparator.sp", folder, {"tclk": period(clock_hz)})
    return blocks.thresholds(run / "run.log")


def noise_run(folder):
    run = blocks.simulate("noise.sp", folder)
    return [blocks.read_noise(run / f"noise{number}.dat") for number in (1, 2)]


def parameters(corner, temperature_c, clock_hz, transfer, thresholds, spectra):
    """Model record from the block runs at one clock."""
    noise = [blocks.sampled_noise(*spectrum, clock_hz, feedback) for spectrum, feedback in zip(spectra, FEEDBACK)]
    record = {name: transfer[name] for name in ("vref", "a", "b", "c", "offset1", "offset2", "droop1", "droop2", "gain1", "gain2")}
    record.update(corner=corner, clock_hz=clock_hz, temperature_c=temperature_c, thresholds=thresholds,
                  unit_capacitance_f=UNIT_CAPACITANCE_F, ota_noise1=noise[0][0], ota_noise2=noise[1][0])
    return model.Parameters.from_record(record), noise


def corner_parameters(folder, clock_hz, spectra=None):
    """Model record of this run's corner at one clock, from its own block runs in folder."""
    _, corner, temperature_c = environment()
    label = f"{clock_hz / 1000:g}k"
    if spectra is None:
        spectra = noise_run(folder / "noise")
    transfer = transfer_run(folder / f"transfer_{label}", clock_hz)
    thresholds = comparator_run(folder / f"comparator_{label}", clock_hz)
    found, noise = parameters(corner, temperature_c, clock_hz, transfer, thresholds, spectra)
    (folder / f"parameters_{label}.json").write_text(json.dumps(vars(found), indent=1) + "\n")
    for line in model.describe(found):
        print(line, file=sys.stderr)
    return found, noise


def gain_db(coefficients):
    """Small-signal gain at the centre of the swing from the summing-node polynomial."""
    slope = np.polyval(np.polyder(coefficients), 0.0)
    if not slope > 0:
        raise MeasurementError(f"the summing node rises with the output (slope {slope:.3g}), so the OTA's sign is wrong")
    return 20 * math.log10(1 / slope)


def main(argv=None):
    try:
        folder, _, _ = environment()
        spectra = noise_run(folder / "noise")
        figures = {}
        for clock_hz in CLOCKS_HZ:
            label = f"{clock_hz / 1000:g}k"
            found, noise = corner_parameters(folder, clock_hz, spectra)

            # run the grid with the mismatch draw
            drawn = found.with_mismatch()
            table = model.grid_snr(drawn, clock_hz / 4)
            print(f"model: {label} grid lowest {table.min():.2f} dB, mean {table.mean():.2f} dB", file=sys.stderr)
            suffix = "" if clock_hz == CLOCKS_HZ[0] else "_fast"
            figures[f"snr{suffix}_db"] = table.min()
            figures[f"snr_mean{suffix}_db"] = table.mean()
            figures[f"snr_band{suffix}_db"] = table[:BAND_TONES].min()
            figures[f"snr_f0{suffix}_db"] = table[BAND_TONES:].min()
            figures[f"notch_offset{suffix}_hz"] = model.notch_hz(drawn) - clock_hz / 4
            figures[f"dither{suffix}_vref"] = model.dither_peak(found)
            if not suffix:
                figures["ratio_a"], figures["ratio_b"], figures["ratio_c"] = found.a, found.b, found.c
                figures["gain1_db"] = gain_db(found.gain1)
                figures["gain2_db"] = gain_db(found.gain2)
                figures["droop1_uv"] = found.droop1 * found.vref * 1e6
                figures["droop2_uv"] = found.droop2 * found.vref * 1e6
                figures["ota_noise1_nv"] = noise[0][1]["density_f0"] * 1e9
                figures["ota_noise2_nv"] = noise[1][1]["density_f0"] * 1e9
    except (MeasurementError, OSError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
