"""Model bench: block simulations, then the model's SNR over the tone grid"""

import argparse
import dataclasses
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


def notch_figures(folder):
    """The notch's offset from f0 and the ratios behind it, from one charge-transfer run at 4 kHz."""
    _, corner, temperature_c = environment()
    clock_hz = CLOCKS_HZ[0]
    transfer = transfer_run(folder / "transfer_4k", clock_hz)

    # the notch depends on the ratios and gains alone, so the comparator and noise are left ideal
    record = {name: transfer[name] for name in ("vref", "a", "b", "c", "offset1", "offset2", "droop1", "droop2", "gain1", "gain2")}
    record.update(corner=corner, clock_hz=clock_hz, temperature_c=temperature_c, thresholds=[[0.0, 0.0]] * 4,
                  unit_capacitance_f=UNIT_CAPACITANCE_F, ota_noise1=0.0, ota_noise2=0.0)
    found = model.Parameters.from_record(record)
    drawn = found.with_mismatch()
    return {
        "notch_offset_hz": model.notch_hz(drawn) - clock_hz / 4,
        "notch_offset_ideal_gain_hz": model.notch_hz(dataclasses.replace(drawn, gain1=[1e-12, 0.0], gain2=[1e-12, 0.0])) - clock_hz / 4,
        "ratio_a": found.a, "ratio_b": found.b, "ratio_c": found.c,
        "gain1_db": gain_db(found.gain1), "gain2_db": gain_db(found.gain2),
    }


def model_figures(folder):
    """Every figure of the model bench: block runs at both clocks, the in-macro check and the grids."""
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
        if suffix:
            continue

        # check code 3's threshold on the core's own output against the comparator deck's
        standalone = found.thresholds[3][0]
        macro = blocks.macro_threshold_run(folder / "macro_4k", standalone)
        print(f"model: code 3 after a 0 is {macro * 1e3:.2f} mV in the macro, {standalone * 1e3:.2f} mV on the comparator deck", file=sys.stderr)
        figures["macro_threshold_mv"] = macro * 1e3
        figures["macro_threshold_error_mv"] = (macro - standalone) * 1e3
        figures["ratio_a"], figures["ratio_b"], figures["ratio_c"] = found.a, found.b, found.c
        figures["gain1_db"] = gain_db(found.gain1)
        figures["gain2_db"] = gain_db(found.gain2)
        figures["droop1_uv"] = found.droop1 * found.vref * 1e6
        figures["droop2_uv"] = found.droop2 * found.vref * 1e6
        figures["ota_noise1_nv"] = noise[0][1]["density_f0"] * 1e9
        figures["ota_noise2_nv"] = noise[1][1]["density_f0"] * 1e9
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="the model's block runs at this sign-off run's corner, then its figures")
    parser.add_argument("--notch", action="store_true", help="only the charge transfers at 4 kHz and the notch")
    arguments = parser.parse_args(argv)
    try:
        folder, _, _ = environment()
        figures = notch_figures(folder) if arguments.notch else model_figures(folder)
    except (MeasurementError, OSError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
