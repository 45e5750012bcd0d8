"""Stress case post-processing tests"""

import numpy as np
import pytest

from marten import stress
from marten.measure import MeasurementError

VDD = 1.8
PERIOD = 250e-6
RELEASE = 312.5e-6
GAP = 60e-9
DELAY = 5e-9
TONE_HZ = 1005.3
CPU_LINE = "Transient analysis time = 612.5\n"


def edge(n):
    """The n-th rising CLK edge after the first release."""
    return PERIOD / 2 + n * PERIOD


class Levels:
    """A logic waveform as 1 ns ramps between levels set at any instants."""

    def __init__(self, level):
        self.start, self.events = level, []

    def set(self, at, level):
        self.events.append((at, level))

    def points(self):
        points, level = [(0.0, self.start)], self.start
        for at, value in sorted(self.events):
            if value != level:
                points += [(at, level), (at + 1e-9, value)]
                level = value
        return points + [(1.0, level)]

    def on(self, times):
        return np.interp(times, *zip(*self.points()))


def write_run(folder, cycles=300, pulse=None, late_ready=0, flips=(), dac_now=False, tone_vpk=0.225, record_from=None,
              columns=("clk", "xdut.dp", "ready", "pd"), log_extra=CPU_LINE, stop=0.0):
    """A run folder as the stress decks leave it, with the ideal loop's decisions while READY is high.

    pulse = (start, end) holds PD high once more, late_ready delays READY after the last release
    by that many edges, flips toggle BIT at the given instants, and stop holds CLK low for that
    much longer after edge 64.
    """
    releases = [RELEASE] + ([pulse[1]] if pulse else [])
    presses = [pulse[0]] if pulse else []
    edges = [edge(n) + (stop if n > 64 else 0.0) for n in range(cycles + 2)]
    readies = []
    for number, release in enumerate(releases):
        following = [at for at in edges if at > release]
        readies.append(following[31 + (late_ready if number == len(releases) - 1 else 0)] + DELAY)
    ends = presses + [1.0]

    clk, pd, ready, bit, dp, p2 = (Levels(level) for level in (0.0, VDD, 0.0, VDD, VDD, 0.0))
    outp, outn = Levels(VDD), Levels(VDD)
    pd.set(RELEASE, 0.0)
    for press, release in zip(presses, releases[1:]):
        pd.set(press, VDD)
        pd.set(release, 0.0)
    for ready_at, end in zip(readies, ends):
        ready.set(ready_at, VDD)
        ready.set(end + DELAY, 0.0)

    x1 = x2 = 0.0
    latched = previous = 1.0
    for n, at in enumerate(edges[:-1]):
        following, fall = edges[n + 1], at + PERIOD / 2
        clk.set(at, VDD)
        clk.set(fall, 0.0)

        # move the DAC latch at the rising edge, to the decision of the cycle before
        dp.set(at + DELAY, VDD * (latched > 0))
        running = any(ready_at <= at + DELAY < end for ready_at, end in zip(readies, ends))
        if not running:
            x1 = x2 = 0.0
            previous = 1.0
        powered = fall > RELEASE and not any(press <= fall < release for press, release in zip(presses, releases[1:]))
        if not powered:
            continue

        # decide in P2, until PD cuts the phase
        cut = min([following - GAP] + [press for press in presses if fall < press < following])
        p2.set(fall + GAP, VDD)
        p2.set(cut, 0.0)
        x2 += x1
        decision = 1.0 if x2 >= 0 else -1.0
        u = 2 * tone_vpk / 0.9 * np.sin(2 * np.pi * TONE_HZ * fall)
        x1 += 0.25 * (u + previous) - 2 * x2
        loser = outp if decision > 0 else outn
        loser.set(fall + GAP + DELAY, 0.0)
        loser.set(cut, VDD)
        if running:
            previous = latched = decision
            bit.set(fall + GAP + 2 * DELAY, VDD * (decision > 0))
            if dac_now:
                dp.set(fall + GAP + 3 * DELAY, VDD * (decision > 0))

        # force BIT high while PD is
        for press in presses:
            if fall < press < following:
                latched = 1.0
                bit.set(press + 2 * DELAY, VDD)

    # toggle BIT at each flip
    for at in flips:
        before = np.interp(at, *zip(*bit.points()))
        bit.set(at, VDD - before)

    # write the files on the union of every breakpoint
    waves = {"clk": clk, "xdut.dp": dp, "ready": ready, "pd": pd, "bit": bit, "xdut.p2": p2, "xdut.xcmp.outp": outp, "xdut.xcmp.outn": outn}
    times = np.concatenate([np.arange(0, edges[-1], 10e-6)] + [[at for at, _ in wave.points()] for wave in waves.values()])
    times = np.unique(times[times <= edges[-1]])
    for name, names in (("events.dat", columns), ("glitch.dat", ("bit", "xdut.p2", "xdut.xcmp.outp", "xdut.xcmp.outn"))):
        with open(folder / name, "w") as stream:
            stream.write(" time " + " ".join(f"v({column})" for column in names) + "\n")
            np.savetxt(stream, np.column_stack([times] + [waves[column].on(times) for column in names]), fmt="%.12e")
    record_from = releases[-1] + 31 * PERIOD if record_from is None else record_from
    (folder / "run.log").write_text(f"tone_hz = {TONE_HZ}\ntone_vpk = {tone_vpk}\nvref = 0.9\nsupply_v = {VDD}\n"
                                    f"record_from_s = {record_from}\n" + log_extra)


def test_clean_run(tmp_path):
    write_run(tmp_path)
    found = stress.figures(tmp_path)
    print(found)
    assert found["ready_edges"] == [32]
    assert found["dac_mismatches"] == 0
    assert found["bit_glitches"] == 0
    assert found["checked_cycles"] > 250
    assert found["amp_error_db"] < 0.1
    assert found["transient_cpu_s"] == 612.5
    assert stress.verdict(found) == []


def test_input_amplitude_is_the_reference(tmp_path):
    write_run(tmp_path, tone_vpk=0.1125)
    log = tmp_path / "run.log"
    log.write_text(log.read_text().replace("tone_vpk = 0.1125", "tone_vpk = 0.225"))
    found = stress.figures(tmp_path)
    assert found["amp_error_db"] == pytest.approx(6.02, abs=0.15)
    assert stress.verdict(found) == [f"tone {found['amp_error_db']:.3g} dB off"]


def test_power_down_pulse(tmp_path):
    pulse = (edge(65) - 10e-6, edge(65) + 10e-6)
    write_run(tmp_path, cycles=330, pulse=pulse)
    found = stress.figures(tmp_path)
    print(found)
    assert found["ready_edges"] == [32, 32]
    assert found["dac_mismatches"] == 0
    assert found["bit_glitches"] == 0
    assert 220 + 30 < found["checked_cycles"] < 330 - 60
    assert found["amp_error_db"] < 0.2


def test_clock_held_low(tmp_path):
    write_run(tmp_path, cycles=320, stop=5e-3, record_from=edge(64) + 5e-3 + 31.5 * PERIOD)
    found = stress.figures(tmp_path)
    print(found)
    assert found["ready_edges"] == [32]
    assert found["dac_mismatches"] == 0
    assert found["bit_glitches"] == 0
    assert found["checked_cycles"] > 280
    assert found["amp_error_db"] < 0.2


def test_late_ready_fails(tmp_path):
    pulse = (edge(65) - 10e-6, edge(65) + 10e-6)
    write_run(tmp_path, cycles=330, pulse=pulse, late_ready=1)
    found = stress.figures(tmp_path)
    assert found["ready_edges"] == [32, 33]
    assert "READY not on the 32nd edge" in stress.verdict(found)


def test_flip_in_p1_is_a_glitch(tmp_path):
    write_run(tmp_path, flips=[edge(120) + 60e-6])
    found = stress.figures(tmp_path)
    assert (found["edges_outside"], found["unresolved_windows"]) == (1, 0)
    assert found["first_edge_outside_s"] == pytest.approx(edge(120) + 60e-6, abs=2e-9)


def test_flip_before_ready_is_not_counted(tmp_path):
    write_run(tmp_path, flips=[edge(10) + 60e-6])
    assert stress.figures(tmp_path)["bit_glitches"] == 0


def test_dac_using_present_decision_fails(tmp_path):
    write_run(tmp_path, dac_now=True)
    found = stress.figures(tmp_path)
    assert found["dac_mismatches"] > 50


def test_short_record_fails(tmp_path):
    write_run(tmp_path, record_from=edge(100))
    with pytest.raises(MeasurementError, match="whole cycles"):
        stress.figures(tmp_path)


def test_missing_column_fails(tmp_path):
    write_run(tmp_path, columns=("clk", "xdut.dp", "ready"))
    with pytest.raises(MeasurementError, match="lacks pd"):
        stress.figures(tmp_path)


def test_missing_cpu_time_fails(tmp_path):
    write_run(tmp_path, log_extra="")
    with pytest.raises(MeasurementError, match="transient analysis time"):
        stress.figures(tmp_path)


def test_missing_file_fails(tmp_path):
    assert stress.main([str(tmp_path)]) == 1


def test_figures_are_printed(tmp_path, capsys):
    write_run(tmp_path)
    assert stress.main([str(tmp_path)]) == 0
    printed = capsys.readouterr().out
    assert "bit_glitches = 0" in printed and "ready_edges = 32" in printed


def test_report_keeps_failures(tmp_path, capsys):
    good = tmp_path / "events" / "spec" / "clock_stop" / "tt"
    bad = tmp_path / "events" / "spec" / "burst" / "tt"
    broken = tmp_path / "steady" / "spec" / "steady" / "cm_low"
    for folder in (good, bad, broken):
        folder.mkdir(parents=True)
    write_run(good)
    write_run(bad, flips=[edge(120) + 60e-6])
    (broken / "run.log").write_text("")
    assert stress.main(["--report", str(tmp_path), "--run", "make stress"]) == 1
    table = capsys.readouterr().out
    print(table)
    assert table.startswith("Generated by make stress")
    rows = {line.split(" | ")[0][2:]: line for line in table.splitlines() if line.startswith("| ")}
    assert rows[stress.CASES["clock_stop", "tt"]].endswith("| pass |")
    assert "1 glitches" in rows[stress.CASES["burst", "tt"]]
    assert "failed:" in rows[stress.CASES["steady", "cm_low"]]
    assert rows[stress.CASES["pd_pulse", "tt"]].endswith("| no run |")
    assert "1 of 7 cases pass." in table
