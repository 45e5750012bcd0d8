"""Tone bench post-processing tests"""

import numpy as np
import pytest

from marten import dither, model, modelbench, tone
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


COLUMNS = ("clk", "bit", "xdut.dp", "ready", "xdut.dither0", "xdut.dither1")


def write_glitch_data(folder, bits, flip_at=None, x2=None):
    """The sampling and decision nodes at their own time points.

    P1E falls 10 ns before each falling CLK edge, P2 rises 50 ns after it and the comparator
    decides 10 ns later. x2 (V, one a cycle) changes early in each P1. flip_at puts a 1 us pulse on
    BIT there, with nothing driving it.
    """
    first_edge = RELEASE + PERIOD / 4
    start = first_edge + 31 * PERIOD
    x2 = np.zeros(len(bits)) if x2 is None else np.asarray(x2)
    rows, level, held = [(0.0, VDD, 0.0, VDD, VDD, 0.0, 0.8, 0.8)], VDD, 0.0
    for n, value in enumerate(bits):
        begin, fall = start + n * PERIOD, start + n * PERIOD + PERIOD / 2
        rise = fall + 50e-9
        new = VDD * (value > 0)
        outp, outn = (0.0, VDD) if value > 0 else (VDD, 0.0)
        low, high = 0.8 - x2[n] / 2, 0.8 + x2[n] / 2
        rows += [(begin + 49e-9, level, 0.0, VDD, VDD, 0.0, 0.8 - held / 2, 0.8 + held / 2),
                 (begin + 50e-9, level, 0.0, VDD, VDD, VDD, 0.8 - held / 2, 0.8 + held / 2),
                 (begin + 1e-6, level, 0.0, VDD, VDD, VDD, high, low),
                 (fall - 11e-9, level, 0.0, VDD, VDD, VDD, high, low), (fall - 10e-9, level, 0.0, VDD, VDD, 0.0, high, low),
                 (rise - 1e-9, level, 0.0, VDD, VDD, 0.0, high, low), (rise, level, VDD, VDD, VDD, 0.0, high, low),
                 (rise + 10e-9, level, VDD, outp, outn, 0.0, high, low), (rise + 11e-9, new, VDD, outp, outn, 0.0, high, low),
                 (rise + PERIOD / 2 - 100e-9, new, VDD, outp, outn, 0.0, high, low),
                 (rise + PERIOD / 2 - 99e-9, new, 0.0, VDD, VDD, 0.0, high, low)]
        level, held = new, x2[n]
    rows.append((start + (len(bits) + 2) * PERIOD, level, 0.0, VDD, VDD, 0.0, 0.8, 0.8))
    data = np.array(rows)
    if flip_at is not None:
        k = np.searchsorted(data[:, 0], flip_at)
        before = data[k - 1].copy()
        pulse = []
        for offset, bit in ((0.0, before[1]), (1e-9, VDD - before[1]), (1e-6, VDD - before[1]), (1e-6 + 1e-9, before[1])):
            row = before.copy()
            row[0], row[1] = flip_at + offset, bit
            pulse.append(row)
        data = np.insert(data, k, pulse, axis=0)
    with open(folder / "glitch.dat", "w") as stream:
        stream.write(" time v(bit) v(xdut.p2) v(xdut.xcmp.outp) v(xdut.xcmp.outn) v(xdut.p1e) v(xdut.x2p) v(xdut.x2n)\n")
        np.savetxt(stream, data, fmt="%.12e")


def write_run(folder, bits, dac_late=True, columns=COLUMNS, tone_vpk=0.225, wrong_code=None):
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

    # step the dither code just after each rising edge, counted from the release
    edges = len(bits) + 33
    codes = dither.codes(edges)
    if wrong_code is not None:
        codes[wrong_code] ^= 1
    edge_index = np.floor((times - first_edge - 1e-6) / PERIOD).astype(int)
    code = np.where(edge_index >= 0, codes[np.clip(edge_index, 0, edges - 1)], dither.SEED & 3)
    waves = {"clk": clock, "bit": bit, "xdut.dp": dac, "ready": ready,
             "xdut.dither0": VDD * (code & 1), "xdut.dither1": VDD * (code >> 1)}
    with open(folder / "tone.dat", "w") as stream:
        stream.write(" time " + " ".join(f"v({name})" for name in columns) + "\n")
        np.savetxt(stream, np.column_stack([times] + [waves[name] for name in columns]))
    (folder / "run.log").write_text(
        f"tone_hz = 1.0053e+03\ntone_vpk = {tone_vpk}\nvref = 9.0e-01\npd_release_s = {RELEASE}\nsupply_v = {VDD}\n")
    write_glitch_data(folder, bits)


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
    write_run(tmp_path, ideal_bits(224, 0.5, 1005.3), columns=("clk", "bit", "ready", "xdut.dither0", "xdut.dither1"))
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


def ideal_parameters(folder, clock_hz):
    record = {
        "corner": "ideal", "clock_hz": float(clock_hz), "temperature_c": 27.0, "vref": 0.9,
        "a": 0.25, "b": 1.0, "c": 2.0, "offset1": 0.0, "offset2": 0.0, "droop1": 0.0, "droop2": 0.0,
        "gain1": [1e-12, 0.0], "gain2": [1e-12, 0.0], "thresholds": [[0.0, 0.0]] * 4,
        "unit_capacitance_f": 1e-6, "ota_noise1": 0.0, "ota_noise2": 0.0,
    }
    return model.Parameters.from_record(record), None


def model_bits(count, amplitude, hz):
    """Decisions of the model from the 32nd edge, with the input taken at the end of each P1 as the run has it."""
    start = RELEASE + PERIOD / 4 + 31 * PERIOD
    u = amplitude * np.sin(2 * np.pi * hz * (start + (np.arange(count) + 0.5) * PERIOD))
    parameters, _ = ideal_parameters(None, 1 / PERIOD)
    y, _, _ = model.run(parameters, u, dither.codes(count, first_edge=32), noise=False)
    return list(y[0])


def test_figures_are_printed(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(modelbench, "corner_parameters", ideal_parameters)
    write_run(tmp_path, model_bits(224, 0.5, 1005.3))
    assert tone.main([str(tmp_path)]) == 0
    printed = capsys.readouterr().out
    assert "amp_error_db = " in printed and "dac_mismatches = 0" in printed
    assert "dither_mismatches = 0" in printed

    # the ideal model replays the decisions, apart from a few after the clock edges' 0.5 us of
    # interpolation moved the sampled input
    figures = dict(line.split(" = ") for line in printed.splitlines())
    assert float(figures["model_difference_db"]) < 0.1
    assert int(figures["model_equal_bits"]) > 200


def test_dither_codes_are_checked(tmp_path):
    write_run(tmp_path, ideal_bits(224, 0.5, 1005.3), wrong_code=40)
    found = tone.figures(tmp_path)
    assert found["dither_mismatches"] == 1
    assert found["first_dither_mismatch"] == 40 - 31


def test_missing_dither_column_fails(tmp_path):
    write_run(tmp_path, ideal_bits(224, 0.5, 1005.3), columns=COLUMNS[:-1])
    with pytest.raises(MeasurementError, match="lacks dither1"):
        tone.figures(tmp_path)


def forced_figures(tmp_path, bits, x2=None):
    write_run(tmp_path, bits)
    if x2 is not None:
        write_glitch_data(tmp_path, bits, x2=x2)
    found = tone.figures(tmp_path)
    parameters, _ = ideal_parameters(None, found["clock_hz"])
    return found, tone.replay(found, parameters)


def replayed_bits(tmp_path, count=224):
    """The ideal model's decisions for the very input that the tone bench's figures read."""
    found, _ = forced_figures(tmp_path, model_bits(count, 0.5, 1005.3))
    parameters, _ = ideal_parameters(None, found["clock_hz"])
    y, states, _ = model.run(parameters, found["input_v"] / parameters.vref, found["codes"], noise=False)
    return list(y[0]), states[0]


def test_forced_replay_of_the_model_agrees(tmp_path):
    bits, states = replayed_bits(tmp_path)
    _, figures = forced_figures(tmp_path, bits, x2=states[:, 1] * 0.9)
    assert figures["bit_errors"] == 0
    assert figures["decision_error_mv"] == 0.0
    assert figures["x2_error_mv"] < 1e-6


def test_x2_error_shows_a_wrong_state(tmp_path):
    # x2 10 mV off in one cycle, and 5% small in all, against the model's
    bits, states = replayed_bits(tmp_path)
    x2 = states[:, 1] * 0.9 * 0.95
    x2[50] += 0.010
    _, figures = forced_figures(tmp_path, bits, x2=x2)
    expected = np.abs(states[:, 1] * 0.9 - x2) * 1e3
    assert figures["x2_error_mv"] == pytest.approx(expected.max(), rel=1e-6)
    assert figures["x2_error_rms_mv"] == pytest.approx(np.sqrt(np.mean(expected ** 2)), rel=1e-6)


def test_forced_replay_shows_a_wrong_decision(tmp_path):
    # flip the decision of the cycle whose x2 lies furthest from zero: the replay must disagree
    # there, by at least that distance
    bits, states = replayed_bits(tmp_path)
    worst = int(np.argmax(np.abs(states[:100, 1])))
    distance_mv = abs(states[worst, 1]) * 900
    bits[worst] = -bits[worst]
    _, figures = forced_figures(tmp_path, bits)
    assert figures["bit_errors"] >= 1
    assert figures["decision_error_mv"] >= distance_mv - 1e-6
    assert distance_mv > 50


def test_decisions_a_cycle_late_show(tmp_path):
    bits, _ = replayed_bits(tmp_path)
    _, figures = forced_figures(tmp_path, bits[:1] + bits[:-1])
    assert figures["bit_errors"] > 40
    assert figures["decision_error_mv"] > 50


def test_clean_run_has_no_glitches(tmp_path):
    write_run(tmp_path, ideal_bits(224, 0.5, 1005.3))
    assert tone.figures(tmp_path)["bit_glitches"] == 0


def test_latch_flip_in_p1_is_a_glitch(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(modelbench, "corner_parameters", ideal_parameters)
    bits = ideal_bits(224, 0.5, 1005.3)
    write_run(tmp_path, bits)
    start = RELEASE + PERIOD / 4 + 31 * PERIOD
    write_glitch_data(tmp_path, bits, flip_at=start + 100 * PERIOD + 60e-6)
    assert tone.figures(tmp_path)["bit_glitches"] == 2
    tone.main([str(tmp_path)])
    assert "2 BIT edges outside" in capsys.readouterr().err


def test_missing_glitch_data_fails(tmp_path):
    write_run(tmp_path, ideal_bits(224, 0.5, 1005.3))
    (tmp_path / "glitch.dat").unlink()
    with pytest.raises((MeasurementError, OSError)):
        tone.figures(tmp_path)
