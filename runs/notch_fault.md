# A notch error that the tone rows can't see

Run F1: the planted fault tests/faults/cfb_seven_units.patch (Cfb drawn with seven units a side in
the schematic and the layout, DRC and LVS clean) applied by hand to a copy of the project as it
stood before commit cc9a05d, with the comparator's first dither pairs, then `make layout` and
`signoff sim signoff/marten.toml tone model --corner tt --samples 0` on the extracted core
(2026-12-20).

| Figure | Value | Row | Limit |
|---|---|---|---|
| tone.amp_error_db | 0.014 dB | tone_corners | <= 0.3, met |
| tone.model_difference_db | 0.35 dB | model_agreement | <= 0.5, met |
| model.ratio_c | 1.7501 | | |
| model.notch_offset_hz | -79.9 Hz | | |
| model.snr_db | 29.9 dB | snr | >= 52, missed |
| model.snr_fast_db | 34.5 dB | snr_fast_clock (stretch) | >= 52, missed |

The 256-cycle tone run recovers the amplitude of a tone 5 Hz from f0 within 0.014 dB while the
notch sits 80 Hz away, because a 224-cycle record resolves the tone and not the noise floor. The
model, with the ratio c measured on the extracted core, puts the notch where the chip has it, and
only its SNR row fails. Signoff's run of the same fault, at every corner, is in each CI run.
