"""Block simulations that give the model its parameters"""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from .measure import MeasurementError, falling_edges, read_parameters, read_waveforms

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"
SETTLE_BEFORE_S = 200e-9
SKIP_TRANSFERS = 1              # the first transfer after HOLD falls carries the T-switch's charge
GAIN_DEGREE = 3
MACRO_RESOLUTION_MV = 0.5


def header_path():
    """The corner's model header, or, after a deck's run, the lines that signoff put above its netlist.

    A deck bench's post script finds no header file of its own, so the header is taken from the top
    of the run's deck, which holds the same corner, temperature and mismatch seed.
    """
    header = os.environ.get("SIGNOFF_HEADER")
    if header and Path(header).is_file():
        return header
    folder = os.environ.get("SIGNOFF_DIR")
    deck = Path(folder or ".") / "run.sp"
    if not folder or not deck.is_file():
        raise MeasurementError("neither SIGNOFF_HEADER nor a run deck in SIGNOFF_DIR gives the corner's header")
    lines = deck.read_text(errors="replace").splitlines()
    ends = [k for k, line in enumerate(lines) if line.strip().lower() == ".include cells.spice"]
    if len(ends) != 1 or not any(line.startswith(".temp") for line in lines[:ends[0]]):
        raise MeasurementError(f"{deck} has no header of models and temperature above one include of cells.spice")
    header = Path(folder) / "model_header.spice"
    header.write_text("\n".join(lines[1:ends[0]]) + "\n")
    return str(header)


def assemble(deck, folder, values=None):
    """Write a model deck into folder with the sign-off header and netlist, and parameters replaced."""
    header, netlist = header_path(), os.environ.get("SIGNOFF_NETLIST")
    if not netlist or not Path(netlist).is_file():
        raise MeasurementError("SIGNOFF_NETLIST must name the run's netlist")
    lines = (DECKS / deck).read_text().splitlines()
    for name, value in (values or {}).items():
        pattern = re.compile(rf"^\.param {name}=\S+")
        hits = [k for k, line in enumerate(lines) if pattern.match(line)]
        if len(hits) != 1:
            raise MeasurementError(f"{deck} has {len(hits)} lines that set {name}, not one")
        lines[hits[0]] = pattern.sub(f".param {name}={value}", lines[hits[0]])
    lines = [line.replace("{root}", str(ROOT)) for line in lines]
    text = [lines[0], f".include {header}", f".include {netlist}", *lines[1:]]
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / deck
    path.write_text("\n".join(text) + "\n")
    return path


def simulate(deck, folder, values=None, timeout_s=1800):
    """Run one model deck in its own folder and return the folder, or fail with the log's tail."""
    path = assemble(deck, folder, values)
    log = folder / "run.log"
    print(f"blocks: simulating {path}", file=sys.stderr)
    try:
        with open(log, "w") as stream:
            result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=stream, stderr=subprocess.STDOUT, timeout=timeout_s)
    except subprocess.TimeoutExpired as error:
        raise MeasurementError(f"{deck} ran longer than {timeout_s} s") from error
    text = log.read_text(errors="replace")
    errors = [line for line in text.splitlines() if re.match(r"\s*(error|fatal)", line, re.IGNORECASE) or re.search(r"\bmeas\b.*\bfailed", line)]
    if result.returncode != 0 or errors:
        tail = "\n".join((errors or text.splitlines())[-10:])
        raise MeasurementError(f"{deck} failed (exit {result.returncode}):\n{tail}")
    return folder


def differential(waves, positive, negative, instants):
    return np.interp(instants, waves["time"], waves[positive]) - np.interp(instants, waves["time"], waves[negative])


def fit(columns, target, names):
    """Least-squares coefficients of target against the columns, refusing a rank-deficient set."""
    matrix = np.column_stack(columns)
    if np.linalg.matrix_rank(matrix) < matrix.shape[1]:
        raise MeasurementError(f"the transfers can't separate {', '.join(names)}")
    coefficients, *_ = np.linalg.lstsq(matrix, target, rcond=None)
    return coefficients


def transfers(waves, supply_v, clock_s, release_s):
    """Charge-transfer ratios, droop and OTA gain from one run of the transfer deck.

    Every voltage is differential. q = x - s is the voltage across an integrating capacitor,
    x its output and s its summing node. I1 takes Cs1 (input and DAC level) and Cfb (x2) in P2,
    I2 takes Cs2 (x1) in P1. The sampling capacitors keep the ratio sum times the summing node's
    final voltage, which is taken out before the fit so that the finite gain is counted once, in
    the model.
    """
    for name in ("p1", "p2", "p1e", "p2e", "inp", "inn", "vrefp", "vrefn", "x1p", "x1n", "sum1p", "sum1n", "x2p", "x2n", "sum2p", "sum2n"):
        if name not in waves:
            raise MeasurementError(f"the transfer run lacks {name}")
    threshold = supply_v / 2
    times = waves["time"]
    ends1 = falling_edges(times, waves["p1"], threshold) - SETTLE_BEFORE_S
    ends2 = falling_edges(times, waves["p2"], threshold) - SETTLE_BEFORE_S
    samples1 = falling_edges(times, waves["p1e"], threshold)
    samples2 = falling_edges(times, waves["p2e"], threshold)

    # pair each P2 with the P1 before it, from the release of HOLD on
    pairs = []
    for end2 in ends2:
        before = ends1[ends1 < end2]
        after = ends1[ends1 > end2]
        if len(before) and len(after) and end2 - before[-1] < clock_s and before[-1] > release_s:
            pairs.append((before[-1], end2, after[0]))
    pairs = pairs[SKIP_TRANSFERS:]
    if len(pairs) < 10:
        raise MeasurementError(f"only {len(pairs)} whole cycles after HOLD fell, 10 needed")
    end1, end2, next1 = (np.array(column) for column in zip(*pairs))
    sample1 = np.array([samples1[samples1 < t][-1] for t in end2])
    sample2 = np.array([samples2[samples2 < t][-1] for t in next1])

    def across(instants, number):
        output = differential(waves, f"x{number}p", f"x{number}n", instants)
        summing = differential(waves, f"sum{number}p", f"sum{number}n", instants)
        return output, summing, output - summing

    # I1 transfers in P2
    _, _, held1 = across(end1, 1)
    x1_after, sum1_after, q1_after = across(end2, 1)
    u = differential(waves, "inp", "inn", sample1)
    x2_sampled = differential(waves, "x2p", "x2n", sample1)
    vref = differential(waves, "vrefp", "vrefn", (end1 + end2) / 2)
    ratio_sum = 2.25
    for _ in range(3):
        moved1 = q1_after - held1 - ratio_sum * sum1_after
        a, minus_c, offset1 = fit([u + vref, x2_sampled, np.ones_like(u)], moved1, ("a", "c", "offset"))
        ratio_sum = a - minus_c
    residual1 = moved1 - (a * (u + vref) + minus_c * x2_sampled + offset1)

    # I2 transfers in P1
    _, _, held2 = across(end2, 2)
    x2_after, sum2_after, q2_after = across(next1, 2)
    x1_sampled = differential(waves, "x1p", "x1n", sample2)
    ratio_sum = 1.0
    for _ in range(3):
        moved2 = q2_after - held2 - ratio_sum * sum2_after
        b, offset2 = fit([x1_sampled, np.ones_like(x1_sampled)], moved2, ("b", "offset"))
        ratio_sum = b
    residual2 = moved2 - (b * x1_sampled + offset2)

    # holding: I1 from the end of P2 to the end of P1, I2 from the end of P1 to the end of P2
    if np.any(np.abs(end1[1:] - next1[:-1]) > clock_s / 100):
        raise MeasurementError("the transfer cycles are not consecutive")
    droop1 = float(np.mean(held1[1:] - q1_after[:-1]))
    droop2 = float(np.mean(held2[1:] - q2_after[:-1]))

    # each OTA's summing node against its output, in units of VREF
    mean_vref = float(np.mean(vref))

    def gain(output, summing):
        volts = np.polyfit(output, -summing, GAIN_DEGREE)
        powers = np.arange(GAIN_DEGREE, -1, -1)
        return [float(k) for k in volts * mean_vref ** (powers - 1)]

    return {
        "vref": mean_vref,
        "a": float(a), "b": float(b), "c": float(-minus_c),
        "offset1": float(offset1) / mean_vref, "offset2": float(offset2) / mean_vref,
        "droop1": droop1 / mean_vref, "droop2": droop2 / mean_vref,
        "gain1": gain(x1_after, sum1_after), "gain2": gain(x2_after, sum2_after),
        "swing1_v": [float(x1_after.min()), float(x1_after.max())],
        "swing2_v": [float(x2_after.min()), float(x2_after.max())],
        "residual1_v": float(np.std(residual1)), "residual2_v": float(np.std(residual2)),
        "transfers": len(pairs),
    }


def read_noise(path):
    """Frequency, input-referred and output noise densities from one wrdata file of the noise deck."""
    with open(path) as stream:
        names = stream.readline().split()
        data = np.loadtxt(stream, ndmin=2)
    if names != ["frequency", "inoise_spectrum", "onoise_spectrum"] or data.shape[1] != 3:
        raise MeasurementError(f"{path} does not hold frequency, inoise_spectrum and onoise_spectrum")
    frequency, referred, output = data.T
    if len(frequency) < 20 or np.any(np.diff(frequency) <= 0) or np.any(referred <= 0) or np.any(output <= 0):
        raise MeasurementError(f"{path} is not a rising frequency sweep of positive densities")
    return frequency, referred, output


def sampled_noise(frequency, referred, output, clock_hz, feedback):
    """rms noise at the summing node left by each transfer, and the figures behind it.

    Sampling folds the wideband floor into every cycle: the variance is the floor times the noise
    bandwidth of the closed integrator, (pi/2) feedback f_unity, plus the density at f0 across
    half the clock, which keeps the flicker noise in the band.
    """
    gain = output / referred
    if gain[0] < 10 or gain[-1] > 1:
        raise MeasurementError(f"the OTA's gain runs from {gain[0]:.3g} to {gain[-1]:.3g}, so it never crosses unity in the sweep")
    crossing = np.nonzero(gain < 1)[0][0]
    unity_hz = float(np.exp(np.interp(0.0, -np.log(gain[crossing - 1:crossing + 1]), np.log(frequency[crossing - 1:crossing + 1]))))
    centre = clock_hz / 4
    density = float(np.exp(np.interp(np.log(centre), np.log(frequency), np.log(referred))))
    floor = float(np.min(referred[(frequency > 10 * centre) & (frequency < unity_hz)]))
    bandwidth = np.pi / 2 * feedback * unity_hz
    rms = float(np.sqrt(floor ** 2 * bandwidth + density ** 2 * clock_hz / 2))
    return rms, {"density_f0": density, "floor": floor, "unity_hz": unity_hz, "bandwidth_hz": bandwidth}


def thresholds(log):
    """Comparator threshold in volts for each dither code, after a 0 and after a 1."""
    names = [f"threshold_after{previous}_code{code}" for code in range(4) for previous in (0, 1)]
    printed = read_parameters(log, names + ["searches_at_edge"])
    # a search that never turned stays at an edge of its window
    if printed["searches_at_edge"] != 0:
        raise MeasurementError(f"{printed['searches_at_edge']:g} threshold searches ended at an edge of their windows")
    return [[printed[f"threshold_after0_code{code}"] / 1e3, printed[f"threshold_after1_code{code}"] / 1e3] for code in range(4)]


def macro_threshold(log):
    """Code 3's threshold after a 0 in volts, from one run of the in-macro threshold deck."""
    names = ["macro_threshold_mv", "macro_threshold_gap_mv"]
    try:
        printed = read_parameters(log, names)
    except ValueError as error:
        raise MeasurementError(f"{log} prints a threshold that is not a number: {error}") from error
    if not all(np.isfinite(printed[name]) for name in names):
        raise MeasurementError(f"{log} prints a threshold that is not finite")

    # the bracket between the last 0 and the first 1 sets the resolution
    gap_mv = printed["macro_threshold_gap_mv"]
    if not 0 <= gap_mv <= MACRO_RESOLUTION_MV:
        raise MeasurementError(f"the decisions bracket the threshold within {gap_mv:g} mV, not {MACRO_RESOLUTION_MV:g} mV")
    return printed["macro_threshold_mv"] / 1e3


def macro_threshold_run(folder, expected_v):
    """Run the in-macro deck with its window centred on the expected threshold, and read it."""
    run = simulate("macro_threshold.sp", folder, {"centre": f"{expected_v * 1e3:.6g}m"})
    return macro_threshold(run / "run.log")
