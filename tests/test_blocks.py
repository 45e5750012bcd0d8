"""Block-run readers tests"""

import numpy as np
import pytest

from marten import blocks
from marten.measure import MeasurementError

PERIOD = 250e-6
VDD = 1.8
VREF = 0.9
STEP = 0.1e-6


def transfer_waves(a=0.25, b=1.0, c=2.0, gain=1000.0, cycles=20, release_cycles=3, droop1=0.0):
    """Settled node voltages of an ideal resonator with finite gain, phase by phase.

    I2 settles in P1 and I1 in P2. The summing node of each OTA sits at -x/A, and each transfer
    moves ratio x input plus the sampling capacitors' share of the final summing node across the
    integrating capacitor.
    """
    count = int(cycles * PERIOD / STEP)
    times = np.arange(count) * STEP
    phase = (times % PERIOD) / PERIOD
    waves = {
        "time": times,
        "p1": np.where((phase > 0.001) & (phase < 0.499), VDD, 0.0),
        "p1e": np.where((phase > 0.001) & (phase < 0.497), VDD, 0.0),
        "p2": np.where((phase > 0.501) & (phase < 0.999), VDD, 0.0),
        "p2e": np.where((phase > 0.501) & (phase < 0.997), VDD, 0.0),
        "vrefp": np.full(count, 0.8 + VREF / 2), "vrefn": np.full(count, 0.8 - VREF / 2),
    }
    u = np.where((times // (2 * PERIOD)) % 2 == 0, 0.1, -0.1) * (times > release_cycles * PERIOD)
    x1 = np.zeros(count)
    x2 = np.zeros(count)
    held1 = held2 = 0.0
    state1 = state2 = 0.0
    for cycle in range(release_cycles, cycles):
        start = cycle * PERIOD
        first, middle, end = (np.searchsorted(times, t) for t in (start, start + PERIOD / 2, start + PERIOD))

        # P1: I2 takes b x1 and I1 holds
        ratio = b
        state2 = (held2 + b * state1) / (1 + (1 + ratio) / gain)
        held2 = state2 * (1 + 1 / gain)
        held1 += droop1
        state1 = held1 / (1 + 1 / gain)
        x1[first:middle], x2[first:middle] = state1, state2

        # P2: I1 takes a (u + vref) - c x2, with u as Cs1 held it at the end of P1
        sampled = u[middle - 2]
        ratio = a + c
        state1 = (held1 + a * (sampled + VREF) - c * state2) / (1 + (1 + ratio) / gain)
        held1 = state1 * (1 + 1 / gain)
        x1[middle:end], x2[middle:end] = state1, state2
    waves.update({
        "inp": 0.8 + u / 2, "inn": 0.8 - u / 2,
        "x1p": 0.8 + x1 / 2, "x1n": 0.8 - x1 / 2, "sum1p": 0.8 - x1 / gain / 2, "sum1n": 0.8 + x1 / gain / 2,
        "x2p": 0.8 + x2 / 2, "x2n": 0.8 - x2 / 2, "sum2p": 0.8 - x2 / gain / 2, "sum2n": 0.8 + x2 / gain / 2,
    })
    return waves, release_cycles * PERIOD


def test_ratios_come_back_with_the_gain_taken_out():
    waves, release = transfer_waves(a=0.25, b=0.98, c=2.01, gain=1000.0)
    found = blocks.transfers(waves, VDD, PERIOD, release)
    assert found["a"] == pytest.approx(0.25, rel=1e-6)
    assert found["b"] == pytest.approx(0.98, rel=1e-6)
    assert found["c"] == pytest.approx(2.01, rel=1e-6)
    assert found["vref"] == pytest.approx(VREF)
    # the gain is in the summing node's polynomial, in units of VREF
    assert found["gain1"][-2] == pytest.approx(1e-3, rel=1e-6)
    assert found["gain2"][-2] == pytest.approx(1e-3, rel=1e-6)


def test_droop_while_holding():
    waves, release = transfer_waves(droop1=90e-6)
    found = blocks.transfers(waves, VDD, PERIOD, release)
    assert found["droop1"] == pytest.approx(1e-4, rel=1e-3)
    assert found["droop2"] == pytest.approx(0.0, abs=1e-9)


def test_short_transfer_run_fails():
    waves, release = transfer_waves(cycles=10)
    with pytest.raises(MeasurementError, match="whole cycles"):
        blocks.transfers(waves, VDD, PERIOD, release)


def test_missing_node_fails():
    waves, release = transfer_waves()
    del waves["sum2n"]
    with pytest.raises(MeasurementError, match="sum2n"):
        blocks.transfers(waves, VDD, PERIOD, release)


def noise_spectrum(floor=50e-9, flicker_at_1k=200e-9, unity_hz=1e6):
    frequency = np.logspace(1, 8, 141)
    referred = np.sqrt(floor ** 2 + flicker_at_1k ** 2 * 1e3 / frequency)
    gain = 1e4 / np.sqrt(1 + (frequency * 1e4 / unity_hz) ** 2)
    return frequency, referred, referred * gain


def test_sampled_noise_known_answer():
    frequency, referred, output = noise_spectrum()
    rms, parts = blocks.sampled_noise(frequency, referred, output, 4000.0, 0.5)
    assert parts["unity_hz"] == pytest.approx(1e6, rel=0.01)
    assert parts["bandwidth_hz"] == pytest.approx(np.pi / 2 * 0.5 * 1e6, rel=0.01)
    assert parts["density_f0"] == pytest.approx(np.sqrt(50e-9 ** 2 + 200e-9 ** 2), rel=0.01)
    expected = np.sqrt(50e-9 ** 2 * np.pi / 4 * 1e6 + (50e-9 ** 2 + 200e-9 ** 2) * 2000)
    assert rms == pytest.approx(expected, rel=0.03)


def test_noise_that_never_crosses_unity_fails():
    frequency, referred, output = noise_spectrum(unity_hz=1e9)
    with pytest.raises(MeasurementError, match="unity"):
        blocks.sampled_noise(frequency, referred, output, 4000.0, 0.5)


def test_garbled_noise_file_fails(tmp_path):
    path = tmp_path / "noise1.dat"
    path.write_text(" frequency inoise_spectrum\n 1e1 1e-6\n")
    with pytest.raises(MeasurementError):
        blocks.read_noise(path)


def threshold_log(path, values, edges=0):
    lines = [f"threshold_after{previous}_code{code} = {value}" for (code, previous), value in values.items()]
    path.write_text("\n".join(lines) + f"\nsearches_at_edge = {edges}\n")


def test_thresholds_in_volts(tmp_path):
    values = {(code, previous): (2 * code - 3) * 8.0 + previous for code in range(4) for previous in (0, 1)}
    threshold_log(tmp_path / "run.log", values)
    found = blocks.thresholds(tmp_path / "run.log")
    assert found[0] == pytest.approx([-0.024, -0.023])
    assert found[3] == pytest.approx([0.024, 0.025])


def test_threshold_at_the_search_edge_fails(tmp_path):
    values = {(code, previous): 0.0 for code in range(4) for previous in (0, 1)}
    threshold_log(tmp_path / "run.log", values, edges=1)
    with pytest.raises(MeasurementError, match="edge"):
        blocks.thresholds(tmp_path / "run.log")


def test_missing_threshold_fails(tmp_path):
    values = {(code, previous): 0.0 for code in range(4) for previous in (0, 1)}
    del values[1, 0]
    threshold_log(tmp_path / "run.log", values)
    with pytest.raises(MeasurementError):
        blocks.thresholds(tmp_path / "run.log")


def test_header_from_a_run_deck(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    (tmp_path / "run.sp").write_text("* run at tt\n.lib models tt\n.temp 27\n.param vdd=1.8\n.include cells.spice\nV1 a 0 1\n")
    header = blocks.header_path()
    assert open(header).read() == ".lib models tt\n.temp 27\n.param vdd=1.8\n"


def test_no_header_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    (tmp_path / "run.sp").write_text("* run\nV1 a 0 1\n")
    with pytest.raises(MeasurementError):
        blocks.header_path()


def macro_log(path, threshold="29.7392", gap="0.4487"):
    lines = ["release 0: 0, then x2 27.5 mV gives 0"]
    if threshold is not None:
        lines.append(f"macro_threshold_mv = {threshold}")
    if gap is not None:
        lines.append(f"macro_threshold_gap_mv = {gap}")
    lines += ["kick_mv = 57.2", "common_mode_error_mv = 2.3"]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_macro_threshold_in_volts(tmp_path):
    assert blocks.macro_threshold(macro_log(tmp_path / "run.log")) == pytest.approx(0.0297392)
    assert blocks.macro_threshold(macro_log(tmp_path / "run.log", threshold="-12.5")) == pytest.approx(-0.0125)


def test_missing_macro_threshold_fails(tmp_path):
    with pytest.raises(MeasurementError):
        blocks.macro_threshold(macro_log(tmp_path / "run.log", threshold=None))
    with pytest.raises(MeasurementError):
        blocks.macro_threshold(macro_log(tmp_path / "run.log", gap=None))


def test_garbled_macro_threshold_fails(tmp_path):
    for threshold in ("29.7.3", "nan", "mV"):
        with pytest.raises(MeasurementError):
            blocks.macro_threshold(macro_log(tmp_path / "run.log", threshold=threshold))


def test_coarse_or_crossed_bracket_fails(tmp_path):
    for gap in ("0.9", "-0.1"):
        with pytest.raises(MeasurementError, match="bracket"):
            blocks.macro_threshold(macro_log(tmp_path / "run.log", gap=gap))


def test_macro_deck_error_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("error: no threshold from the decisions after a 0 (highest 0 at 31.2 mV, lowest 1 at 1000 mV)\nkick_mv = 57.2\n")
    with pytest.raises(MeasurementError):
        blocks.macro_threshold(log)
