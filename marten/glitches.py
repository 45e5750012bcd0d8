"""Comparator glitch counts"""

import math
import warnings
from dataclasses import dataclass

import numpy as np

from .measure import MeasurementError, falling_edges, read_waveforms, rising_edges

# The comparator_decision row allows 50 ns at 1 mV of overdrive. Each decade less overdrive adds
# the regeneration time constant times ln 10, and that constant is below 50 ns / ln(1.8 V / 1 mV),
# about 7 ns, so even 1 uV decides within about 100 ns. The window is twice that, which leaves room
# for the kickback in the macro and still marks a change of state anywhere else in the phase.
DECISION_WINDOW_S = 200e-9

COLUMNS = ("bit", "p2", "outp", "outn")


@dataclass
class Glitches:
    """BIT edges outside the decision windows and windows without a decision, each with its first instant."""

    edges_outside: int
    first_edge_outside: float
    unresolved: int
    first_unresolved: float
    windows: int

    @property
    def count(self):
        return self.edges_outside + self.unresolved

    def describe(self):
        parts = [f"{self.edges_outside} BIT edges outside the decision windows"]
        if self.edges_outside:
            parts[-1] += f", first at {self.first_edge_outside:.9g} s"
        parts.append(f"{self.unresolved} of {self.windows} windows without a decision")
        if self.unresolved:
            parts[-1] += f", first after the P2 edge at {self.first_unresolved:.9g} s"
        return "; ".join(parts)


def count_glitches(time, bit, p2, outp, outn, supply_v, window=DECISION_WINDOW_S, start=None, stop=None):
    """Glitches of the comparator and SR latch at the simulator's own time points.

    A decision window opens where P2 rises through mid-supply and lasts window seconds. Every
    BIT edge must lie in one, and by the end of each, one StrongARM output must stand below
    mid-supply and the other above it. Only edges and windows within start to stop count.
    """
    time, bit, p2, outp, outn = (np.asarray(x, dtype=float) for x in (time, bit, p2, outp, outn))
    if time.ndim != 1 or len(time) < 2 or any(x.shape != time.shape for x in (bit, p2, outp, outn)):
        raise MeasurementError("the waveforms are empty or their columns differ in length")
    if not all(np.all(np.isfinite(x)) for x in (time, bit, p2, outp, outn)):
        raise MeasurementError("a waveform holds a value that is not finite")
    if np.any(np.diff(time) < 0):
        raise MeasurementError("the time column goes backwards")
    if not (supply_v > 0 and window > 0):
        raise MeasurementError(f"supply {supply_v} V and window {window} s must be positive")
    start = time[0] if start is None else start
    stop = time[-1] if stop is None else min(stop, time[-1])
    threshold = supply_v / 2

    # open a window at each rising edge of P2
    opens = rising_edges(time, p2, threshold)
    opens = opens[(opens >= start) & (opens + window <= stop)]

    # find the BIT edges that no window holds
    edges = np.sort(np.concatenate([rising_edges(time, bit, threshold), falling_edges(time, bit, threshold)]))
    edges = edges[(edges >= start) & (edges < stop)]
    latest = np.searchsorted(opens, edges, side="right") - 1
    inside = (latest >= 0) & (edges < opens[np.maximum(latest, 0)] + window) if len(opens) else np.zeros(len(edges), bool)
    outside = edges[~inside]

    # check that the outputs have split by the end of each window
    ends = opens + window
    low_p = np.interp(ends, time, outp) < threshold
    low_n = np.interp(ends, time, outn) < threshold
    unresolved = opens[low_p == low_n]

    return Glitches(
        edges_outside=len(outside),
        first_edge_outside=float(outside[0]) if len(outside) else math.nan,
        unresolved=len(unresolved),
        first_unresolved=float(unresolved[0]) if len(unresolved) else math.nan,
        windows=len(opens),
    )


def read_glitch_data(path):
    """time, bit, p2, outp and outn from the file that the deck wrote with wrdata at every time point."""
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore", UserWarning)
            waves = read_waveforms(path)
    except ValueError as error:
        raise MeasurementError(f"{path} can't be read: {error}") from None
    if missing := [name for name in COLUMNS if name not in waves]:
        raise MeasurementError(f"{path} lacks {', '.join(missing)}")
    if len(waves["time"]) < 2:
        raise MeasurementError(f"{path} holds fewer than two time points")
    return {name: waves[name] for name in ("time", *COLUMNS)}


def glitches_in(path, supply_v, start=None, stop=None, window=DECISION_WINDOW_S):
    """count_glitches on the file at path."""
    waves = read_glitch_data(path)
    return count_glitches(waves["time"], waves["bit"], waves["p2"], waves["outp"], waves["outn"], supply_v, window, start, stop)
