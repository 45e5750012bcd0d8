"""Stress case figures"""

import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

from .glitches import count_glitches, read_glitch_data
from .measure import (MeasurementError, amplitude_error_db, dac_mismatches, falling_edges, read_parameters, read_run,
                      read_waveforms, rising_edges, sample, tone_amplitude)

RECORD_CYCLES = 224
READY_EDGE = 32
WANTED = ("tone_hz", "tone_vpk", "vref", "supply_v", "record_from_s")

# limits that every case must meet
AMPLITUDE_LIMIT_DB = 0.3


def ready_edges(times, clock_edges, ready, releases, presses, threshold):
    """For each release of PD, the rising CLK edges up to READY, with READY's rising instant (None where it never rose)."""
    rises = rising_edges(times, ready, threshold)
    found = []
    for release in releases:
        later = presses[presses > release]
        until = later[0] if len(later) else times[-1]
        if sample(times, ready, [release], threshold)[0] > 0:
            raise MeasurementError(f"READY is high at the release of PD at {release:.9g} s")
        risen = rises[(rises > release) & (rises < until)]
        if not len(risen):
            found.append((0, None))
            continue
        counted = clock_edges[(clock_edges > release) & (clock_edges <= risen[0])]
        # READY off a clock edge counts as no edge
        on_edge = len(counted) and risen[0] - counted[-1] < 1e-6
        found.append((len(counted) if on_edge else 0, risen[0]))
    return found


def cycle_decisions(times, waves, clock_edges, clock_falls, first, last, threshold):
    """Decisions and DAC levels of the whole cycles that start at the edges from first up to last."""
    starts = clock_edges[(clock_edges >= first) & (clock_edges < last)]
    ends = clock_edges[np.searchsorted(clock_edges, starts, side="right").clip(max=len(clock_edges) - 1)]
    whole = (ends > starts) & (ends <= last)
    starts, ends = starts[whole], ends[whole]
    if not len(starts):
        return starts, np.array([]), np.array([])
    period = float(np.median(np.diff(clock_edges)))

    # take decisions just before the next rising edge and DAC levels in mid P2
    falls = clock_falls[np.searchsorted(clock_falls, starts).clip(max=len(clock_falls) - 1)]
    if np.any((falls <= starts) | (falls >= ends)):
        raise MeasurementError("a clock cycle has no falling edge between its rising edges")
    bits = sample(times, waves["bit"], ends - period / 100, threshold)
    dac = sample(times, waves["dp"], (falls + ends) / 2, threshold)
    return starts, bits, dac


def figures(folder):
    """Figures of one stress run: READY, DAC check, glitches and the tone amplitude after the event."""
    parameters = read_parameters(folder / "run.log", WANTED)
    waves = read_waveforms(folder / "events.dat")
    for name in ("clk", "dp", "ready", "pd"):
        if name not in waves:
            raise MeasurementError(f"events.dat lacks {name}")
    glitch_waves = read_glitch_data(folder / "glitch.dat")
    times, threshold = waves["time"], parameters["supply_v"] / 2
    waves["bit"] = np.interp(times, glitch_waves["time"], glitch_waves["bit"])

    # find clock edges and PD events
    clock_edges = rising_edges(times, waves["clk"], threshold)
    clock_falls = falling_edges(times, waves["clk"], threshold)
    presses = rising_edges(times, waves["pd"], threshold)
    releases = falling_edges(times, waves["pd"], threshold)
    if not len(releases) or len(clock_edges) < RECORD_CYCLES:
        raise MeasurementError(f"{len(releases)} releases of PD and {len(clock_edges)} rising clock edges in the run")

    # check READY after each release
    readies = ready_edges(times, clock_edges, waves["ready"], releases, presses, threshold)

    # check every cycle while READY is high
    checked = dac_total = 0
    first_mismatch = math.nan
    edges_outside = unresolved = windows = 0
    first_outside = first_unresolved = math.nan
    for release, (_, risen) in zip(releases, readies):
        if risen is None:
            continue
        later = presses[presses > risen]
        until = later[0] if len(later) else times[-1]
        first = clock_edges[clock_edges <= risen][-1]
        starts, bits, dac = cycle_decisions(times, waves, clock_edges, clock_falls, first, until, threshold)
        checked += len(bits)
        if len(bits) >= 2:
            misses = dac_mismatches(bits, dac)
            dac_total += len(misses)
            if misses and math.isnan(first_mismatch):
                first_mismatch = starts[misses[0]]
        found = count_glitches(*(glitch_waves[name] for name in ("time", "bit", "p2", "outp", "outn")), parameters["supply_v"],
                               start=risen, stop=until)
        edges_outside += found.edges_outside
        unresolved += found.unresolved
        windows += found.windows
        if found.edges_outside and math.isnan(first_outside):
            first_outside = found.first_edge_outside
        if found.unresolved and math.isnan(first_unresolved):
            first_unresolved = found.first_unresolved

    # measure the tone after the event and its settling
    record = clock_edges[clock_edges >= parameters["record_from_s"]][:RECORD_CYCLES + 1]
    if len(record) < RECORD_CYCLES + 1:
        raise MeasurementError(f"only {len(record) - 1} whole cycles after {parameters['record_from_s']:g} s, {RECORD_CYCLES} needed")
    period = float(np.median(np.diff(record)))
    bits = sample(times, waves["bit"], record[1:] - period / 100, threshold)
    amplitude, _ = tone_amplitude(bits, 1 / period, parameters["tone_hz"])
    expected = 2 * parameters["tone_vpk"] / parameters["vref"]

    return {
        "amp_error_db": amplitude_error_db(amplitude, expected),
        "tone_amplitude": amplitude,
        "ready_edges": [count for count, _ in readies],
        "checked_cycles": checked,
        "dac_mismatches": dac_total,
        "first_mismatch_s": first_mismatch,
        "bit_glitches": edges_outside + unresolved,
        "edges_outside": edges_outside,
        "first_edge_outside_s": first_outside,
        "unresolved_windows": unresolved,
        "first_unresolved_s": first_unresolved,
        "decision_windows": windows,
        "transient_cpu_s": transient_cpu(folder / "run.log"),
    }


def transient_cpu(log):
    """ngspice's CPU time of the transient analysis, from rusage trantime."""
    match = re.search(r"(?m)^Transient analysis time\s*=\s*(\S+)", log.read_text(errors="replace"))
    if not match:
        raise MeasurementError(f"{log} has no transient analysis time")
    return float(match[1])


def verdict(found):
    """The checks that a case fails, in words."""
    failures = []
    if not found["amp_error_db"] <= AMPLITUDE_LIMIT_DB:
        failures.append(f"tone {found['amp_error_db']:.3g} dB off")
    if any(count != READY_EDGE for count in found["ready_edges"]):
        failures.append("READY not on the 32nd edge")
    if found["dac_mismatches"]:
        failures.append(f"{found['dac_mismatches']} DAC mismatches")
    if found["bit_glitches"]:
        failures.append(f"{found['bit_glitches']} glitches")
    return failures


CASES = {
    ("pd_pulse", "tt"): "PD high for 20 us across rising CLK edge 65",
    ("clock_stop", "tt"): "CLK held low for 5 ms (20 cycles) after edge 64",
    ("burst", "tt"): "+2 dBFS for 16 tone periods (63.7 cycles) from edge 64",
    ("steady", "cm_high"): "input common mode 100 mV above VCM",
    ("steady", "cm_low"): "input common mode 100 mV below VCM",
    ("steady", "ss_cold_1v98"): "-6 dBFS tone at ss, -40 C, 1.98 V, high R and C",
    ("steady", "ss_passives_low"): "-6 dBFS tone at ss, -40 C, 1.62 V, low R and C",
}


def report(root, run):
    """runs/stress.md from the run folders under root, one row a case, failures included."""
    folders = {(path.parent.parent.name, path.parent.name): path.parent for path in sorted(Path(root).glob("*/spec/*/*/run.log"))}
    rows, notes, failed = [], [], 0
    for key in [*CASES, *sorted(set(folders) - set(CASES))]:
        bench, corner = key
        case = CASES.get(key, f"{bench} (not a listed case)")
        if key not in folders:
            rows.append(f"| {case} | {corner} | | | | | | | | no run |")
            failed += 1
            continue
        print(f"stress: reading {folders[key]}", file=sys.stderr)
        try:
            found = figures(folders[key])
        except (MeasurementError, OSError, ValueError) as error:
            rows.append(f"| {case} | {corner} | | | | | | | | failed: {error} |")
            failed += 1
            continue
        failures = verdict(found)
        failed += bool(failures)
        ready = ", ".join(str(count) for count in found["ready_edges"])
        rows.append(f"| {case} | {corner} | {found['amp_error_db']:.3f} | {ready} | {found['checked_cycles']} | {found['dac_mismatches']} "
                    f"| {found['edges_outside']} | {found['unresolved_windows']} | {found['transient_cpu_s'] / 60:.1f} "
                    f"| {'; '.join(failures) if failures else 'pass'} |")
        for name, words in (("first_mismatch_s", "first DAC mismatch in the cycle from"), ("first_edge_outside_s", "first BIT edge outside a window at"),
                            ("first_unresolved_s", "first unresolved window from")):
            if not math.isnan(found[name]):
                notes.append(f"- {case}: {words} {found[name] * 1e3:.6f} ms.")

    lines = [
        f"Generated by {run} (python3 -m marten.stress --report). Do not edit.",
        "",
        "# Stress cases",
        "",
        "Each case runs the whole macro as the tone bench does (sources, impedances, loads and ngspice options), with",
        "one event added, at one corner. A case passes when the tone read over 224 cycles after the event and its",
        f"settling is within {AMPLITUDE_LIMIT_DB} dB of the input, READY rises on the {READY_EDGE}nd rising CLK edge after every",
        "release of PD, and every cycle while READY is high passes the DAC check and has no comparator glitch. A",
        "glitch is a BIT edge outside the 200 ns after a rising edge of P2, or such a window in which the StrongARM's",
        "outputs did not split. CPU time is ngspice's transient analysis time on a machine that other runs may share.",
        "",
        "| Case | Corner | Tone error (dB) | READY edge | Cycles checked | DAC mismatches | Edges outside | Unresolved | CPU (min) | Result |",
        "|---|---|---|---|---|---|---|---|---|---|",
        *rows,
    ]
    if notes:
        lines += ["", *notes]
    lines += ["", f"{len(rows) - failed} of {len(rows)} cases pass."]
    print("\n".join(lines))
    return 1 if failed else 0


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv[:1] == ["--report"]:
        parser = argparse.ArgumentParser(description="runs/stress.md from the stress run folders")
        parser.add_argument("--report", required=True, help="folder that holds one signoff sim output folder per group of cases")
        parser.add_argument("--run", default="make stress", help="the command that made the runs")
        arguments = parser.parse_args(argv)
        return report(arguments.report, arguments.run)
    found = read_run("stress", "figures of one stress case run", figures, argv)
    if found is None:
        return 1
    for name in ("amp_error_db", "tone_amplitude", "checked_cycles", "dac_mismatches", "bit_glitches", "edges_outside",
                 "unresolved_windows", "decision_windows", "transient_cpu_s"):
        print(f"{name} = {found[name]:.6g}")
    for count in found["ready_edges"]:
        print(f"ready_edges = {count}")
    for name in ("first_mismatch_s", "first_edge_outside_s", "first_unresolved_s"):
        if not math.isnan(found[name]):
            print(f"stress: {name.removesuffix('_s').replace('_', ' ')} at {found[name]:.9g} s", file=sys.stderr)
    for failure in verdict(found):
        print(f"stress: {failure}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
