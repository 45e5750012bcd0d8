"""Comparator glitch count tests"""

import math

import numpy as np
import pytest

from marten.glitches import DECISION_WINDOW_S, count_glitches, glitches_in, read_glitch_data
from marten.measure import MeasurementError

VDD = 1.8
PERIOD = 250e-6
GAP = 60e-9
DECIDE = 5e-9
EDGE = 1e-9


def p2_rise(n):
    return PERIOD / 2 + GAP + n * PERIOD


def steps(times, events, start):
    """A waveform of 1 ns ramps through the (time, level) events, from start."""
    points, level = [(0.0, start)], start
    for at, value in sorted(events):
        if value != level:
            points += [(at, level), (at + EDGE, value)]
            level = value
    points.append((times[-1] + 1, level))
    return np.interp(times, *zip(*points))


def synthetic(bits, flips=(), unresolved=(), balanced=(), delays=None):
    """Waveforms of the comparator and SR latch over one cycle a decision.

    Each decision sets BIT DECIDE after P2 rises, or after delays[n]. flips toggle BIT at the
    given instants, and the cycles in unresolved (outputs high) or balanced (both at 0.68 V)
    leave BIT as it was.
    """
    delays = delays or {}
    rises = [p2_rise(n) for n in range(len(bits))]
    falls = [rise + PERIOD / 2 - 2 * GAP for rise in rises]

    # dense points around each edge, coarse ones between
    end = (len(bits) + 1) * PERIOD
    fine = [rise + np.arange(-100e-9, 400e-9, 0.5e-9) for rise in rises]
    fine += [at + np.arange(-5e-9, 5e-9, 0.5e-9) for at in flips]
    times = np.unique(np.concatenate([np.arange(0, end, 1e-6), *fine]))

    p2 = steps(times, [(at, VDD) for at in rises] + [(at, 0.0) for at in falls], 0.0)
    outp_events, outn_events, bit_events = [], [], []
    for n, (rise, fall, bit) in enumerate(zip(rises, falls, bits)):
        if n in unresolved:
            continue
        if n in balanced:
            outp_events += [(rise + DECIDE, 0.68), (fall, VDD)]
            outn_events += [(rise + DECIDE, 0.68), (fall, VDD)]
            continue
        # OUTP falls when INP is higher
        loser = outp_events if bit > 0 else outn_events
        loser += [(rise + DECIDE, 0.0), (fall, VDD)]
        bit_events.append((rise + delays.get(n, DECIDE), VDD if bit > 0 else 0.0))

    # toggle BIT at each flip
    level = VDD
    merged = []
    for at, kind in sorted([(at, "decision") for at, _ in bit_events] + [(at, "flip") for at in flips]):
        if kind == "flip":
            level = 0.0 if level > 0 else VDD
        else:
            level = dict(bit_events)[at]
        merged.append((at, level))
    bit = steps(times, merged, VDD)
    outp = steps(times, outp_events, VDD)
    outn = steps(times, outn_events, VDD)
    return times, bit, p2, outp, outn


BITS = [1, -1, -1, 1, -1, 1, 1, -1, 1, -1, -1, -1, 1, 1, -1, 1]


def test_clean_run_has_no_glitch():
    found = count_glitches(*synthetic(BITS), VDD)
    print(found.describe())
    assert (found.edges_outside, found.unresolved, found.windows) == (0, 0, len(BITS))
    assert found.count == 0
    assert math.isnan(found.first_edge_outside) and math.isnan(found.first_unresolved)


def test_flip_in_p1_counts_once():
    flip = p2_rise(6) - PERIOD / 4
    found = count_glitches(*synthetic(BITS, flips=[flip]), VDD)
    print(found.describe())
    assert (found.edges_outside, found.unresolved) == (1, 0)
    assert found.first_edge_outside == pytest.approx(flip + EDGE / 2, abs=1e-9)


def test_flip_in_the_gap_counts():
    flip = p2_rise(9) - 15e-9
    found = count_glitches(*synthetic(BITS, flips=[flip]), VDD)
    assert found.edges_outside == 1


def test_flips_in_p1_and_p2_count_each():
    flips = [p2_rise(3) - PERIOD / 4, p2_rise(11) + PERIOD / 4]
    found = count_glitches(*synthetic(BITS, flips=flips), VDD)
    assert found.edges_outside == 2
    assert found.first_edge_outside < p2_rise(4)


def test_outputs_held_high_count_as_unresolved():
    found = count_glitches(*synthetic(BITS, unresolved=[5]), VDD)
    print(found.describe())
    assert (found.edges_outside, found.unresolved) == (0, 1)
    assert found.first_unresolved == pytest.approx(p2_rise(5), abs=1e-9)


def test_balanced_outputs_count_as_unresolved():
    # both outputs below mid-supply is no decision either
    found = count_glitches(*synthetic(BITS, balanced=[2]), VDD)
    assert (found.edges_outside, found.unresolved) == (0, 1)


def test_first_of_two_unresolved_is_the_earlier():
    found = count_glitches(*synthetic(BITS, unresolved=[12], balanced=[4]), VDD)
    assert found.unresolved == 2
    assert found.first_unresolved == pytest.approx(p2_rise(4), abs=1e-9)


def test_edge_just_inside_the_window():
    found = count_glitches(*synthetic(BITS, delays={3: DECISION_WINDOW_S - 2e-9}), VDD)
    assert found.edges_outside == 0


def test_edge_just_outside_the_window():
    found = count_glitches(*synthetic(BITS, delays={3: DECISION_WINDOW_S + 2e-9}), VDD)
    assert found.edges_outside == 1
    assert found.first_edge_outside == pytest.approx(p2_rise(3) + DECISION_WINDOW_S + 2e-9 + EDGE / 2, abs=1e-10)


def test_window_length_matters():
    waves = synthetic(BITS, delays={3: 50e-9})
    assert count_glitches(*waves, VDD).edges_outside == 0
    assert count_glitches(*waves, VDD, window=20e-9).edges_outside == 1


def test_start_and_stop_limit_the_count():
    flips = [p2_rise(2) - PERIOD / 4, p2_rise(13) - PERIOD / 4]
    waves = synthetic(BITS, flips=flips, unresolved=[14])
    assert count_glitches(*waves, VDD).count == 3
    found = count_glitches(*waves, VDD, start=p2_rise(3) - 1e-6, stop=p2_rise(12))
    assert (found.edges_outside, found.unresolved) == (0, 0)
    assert found.windows == 9


def test_unequal_lengths_fail():
    times, bit, p2, outp, outn = synthetic(BITS)
    with pytest.raises(MeasurementError):
        count_glitches(times, bit[:-1], p2, outp, outn, VDD)


def test_value_not_finite_fails():
    times, bit, p2, outp, outn = synthetic(BITS)
    outn[100] = np.nan
    with pytest.raises(MeasurementError):
        count_glitches(times, bit, p2, outp, outn, VDD)


def test_time_going_backwards_fails():
    times, bit, p2, outp, outn = synthetic(BITS)
    times[50], times[51] = times[51], times[50]
    with pytest.raises(MeasurementError):
        count_glitches(times, bit, p2, outp, outn, VDD)


NAMES = ("v(bit)", "v(xdut.p2)", "v(xdut.xcmp.outp)", "v(xdut.xcmp.outn)")


def write_file(path, waves, names=NAMES):
    with open(path, "w") as stream:
        stream.write(" time " + " ".join(names) + "\n")
        np.savetxt(stream, np.column_stack(waves[:len(names) + 1]), fmt="%.12e")


def test_file_round_trip(tmp_path):
    path = tmp_path / "glitch.dat"
    write_file(path, synthetic(BITS, flips=[p2_rise(6) - PERIOD / 4], unresolved=[9]))
    found = glitches_in(path, VDD)
    print(found.describe())
    assert (found.edges_outside, found.unresolved, found.windows) == (1, 1, len(BITS))


def test_missing_column_fails(tmp_path):
    path = tmp_path / "glitch.dat"
    write_file(path, synthetic(BITS), names=NAMES[:3])
    with pytest.raises(MeasurementError, match="lacks outn"):
        read_glitch_data(path)


def test_empty_file_fails(tmp_path):
    path = tmp_path / "glitch.dat"
    path.write_text("")
    with pytest.raises(MeasurementError):
        read_glitch_data(path)


def test_header_alone_fails(tmp_path):
    path = tmp_path / "glitch.dat"
    path.write_text(" time " + " ".join(NAMES) + "\n")
    with pytest.raises(MeasurementError):
        read_glitch_data(path)


def test_garbled_line_fails(tmp_path):
    path = tmp_path / "glitch.dat"
    write_file(path, synthetic(BITS))
    lines = path.read_text().splitlines()
    lines[40] = lines[40][:30] + " x" + lines[40][30:]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError):
        read_glitch_data(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        read_glitch_data(tmp_path / "glitch.dat")
