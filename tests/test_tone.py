"""Tone bench post-processing tests"""

import numpy as np
import pytest

from marten import tone
from marten.measure import MeasurementError

PERIOD = 250e-6
RELEASE = 312.5e-6
VDD = 1.8


def ideal_bits(count, amplitude, hz):
    """Decisions of the ideal loop for a tone sampled at the end of each P1."""
    x1 = x2 = 0.0
    previous, bits = 1.0, []
    for n in range(count):
        x2 += x1
        bit = 1.0 if x2 >= 0 else -1.0
        u = amplitude * np.sin(2 * np.pi * hz * (n + 0.5) * PERIOD)
        x1 += 0.25 * (u + previous) - 2 * x2
        bits.append(bit)
        previous = bit
    return bits


def write_run(folder, bits, dac_late=True, columns=("clk", "bit", "xdut.dp", "ready"), tone_vpk=0.225):
    """A run folder as the tone deck leaves it, with the decisions given."""
    first_edge = RELEASE + PERIOD / 4
    times = np.arange(0, first_edge + (len(bits) + 33) * PERIOD, 1e-6)
    phase = ((times - PERIOD / 2) % PERIOD) < PERIOD / 2
    clock = np.where((times >= PERIOD / 2) & phase, VDD, 0.0)
    start = first_edge + 31 * PERIOD
    bit = np.full(len(times), VDD)
    dac = np.full(len(times), VDD)
    for n, value in enumerate(bits):
        # decide early in P2, move the DAC latch in the next P1
        decided = start + n * PERIOD + PERIOD / 2 + 1e-6
        bit[times >= decided] = VDD * (value > 0)
        dac[times >= decided + (PERIOD / 2 if dac_late else 0)] = VDD * (value > 0)
    ready = np.where(times >= start + 1e-6, VDD, 0.0)
    waves = {"clk": clock, "bit": bit, "xdut.dp": dac, "ready": ready}
    with open(folder / "tone.dat", "w") as stream:
        stream.write(" time " + " ".join(f"v({name})" for name in columns) + "\n")
        np.savetxt(stream, np.column_stack([times] + [waves[name] for name in columns]))
    (folder / "run.log").write_text(
        f"tone_hz = 1.0053e+03\ntone_vpk = {tone_vpk}\nvref = 9.0e-01\npd_release_s = {RELEASE}\nsupply_v = {VDD}\n")


def test_ideal_run(tmp_path):
    write_run(tmp_path, ideal_bits(224, 0.5, 1005.3))
    found = tone.figures(tmp_path)
    assert found["cycles"] == 224
    assert found["dac_mismatches"] == 0
    assert found["amp_error_db"] < 0.1


def test_wrong_input_amplitude_shows(tmp_path):
    write_run(tmp_path, ideal_bits(224, 0.5, 1005.3), tone_vpk=0.45)
    assert tone.figures(tmp_path)["amp_error_db"] == pytest.approx(6.02, abs=0.1)


def test_dac_using_present_decision_fails(tmp_path, capsys):
    write_run(tmp_path, ideal_bits(224, 0.5, 1005.3), dac_late=False)
    assert tone.main([str(tmp_path)]) == 1
    assert "DAC bit differs" in capsys.readouterr().err


def test_missing_column_fails(tmp_path):
    write_run(tmp_path, ideal_bits(224, 0.5, 1005.3), columns=("clk", "bit", "ready"))
    with pytest.raises(MeasurementError, match="lacks dp"):
        tone.figures(tmp_path)


def test_missing_parameter_fails(tmp_path):
    write_run(tmp_path, ideal_bits(224, 0.5, 1005.3))
    log = tmp_path / "run.log"
    log.write_text(log.read_text().replace("vref", "vreference"))
    with pytest.raises(MeasurementError, match="vref"):
        tone.figures(tmp_path)


def test_missing_file_fails(tmp_path):
    assert tone.main([str(tmp_path)]) == 1


def test_short_run_fails(tmp_path):
    write_run(tmp_path, ideal_bits(20, 0.5, 1005.3))
    with pytest.raises(MeasurementError, match="rising clock edges"):
        tone.figures(tmp_path)


def test_figures_are_printed(tmp_path, capsys):
    write_run(tmp_path, ideal_bits(224, 0.5, 1005.3))
    assert tone.main([str(tmp_path)]) == 0
    printed = capsys.readouterr().out
    assert "amp_error_db = " in printed and "dac_mismatches = 0" in printed
