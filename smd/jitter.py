"""Random jitter of the output path, estimated from charge kicks and device noise spectra."""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

from smd.measure import MeasureError, crossings, read_wrdata, trace

SETTLE_TOLERANCE = 0.05e-12     # largest change of the path delay between probe periods, s
QUIET_TOLERANCE = 2e-15         # largest twin difference of an edge that took no kick, s
FIT_CEILING = 1e9               # white plus 1/f fit of a spectrum uses points up to here, Hz


# EDGES ALONG THE PATH

def _mid_edge(t, v, vdd, after):
    """First mid-swing crossing after a time, either way: (time, rising)."""
    rise = crossings(t, v, vdd / 2, "rise")
    fall = crossings(t, v, vdd / 2, "fall")
    rise, fall = rise[rise > after], fall[fall > after]
    if not rise.size and not fall.size:
        return None
    if not fall.size or (rise.size and rise[0] < fall[0]):
        return float(rise[0]), True
    return float(fall[0]), False


def edge_window(t, v, vdd, at, rising):
    """10 and 90 % crossings around the mid-swing crossing at a given time."""
    first, last = (0.1, 0.9) if rising else (0.9, 0.1)
    kind = "rise" if rising else "fall"
    starts = crossings(t, v, first * vdd, kind)
    ends = crossings(t, v, last * vdd, kind)
    starts, ends = starts[starts <= at], ends[ends >= at]
    if not starts.size or not ends.size:
        raise MeasureError(f"edge at {at * 1e12:.2f} ps does not swing from 10 to 90 %")
    return float(starts[-1]), float(ends[0])


def follow(traces, chain, vdd, start, path="data"):
    """Edge of every node in chain order, each the first mid-swing crossing after the
    previous node's. Returns a list of (mid, start, end, rising) in seconds."""
    edges = []
    after = start
    for name in chain:
        signal = trace(traces, name, path)
        found = _mid_edge(signal.time, signal.value, vdd, after)
        if found is None:
            raise MeasureError(f"{path}: {name} has no edge after {after * 1e12:.2f} ps")
        mid, rising = found
        low, high = edge_window(signal.time, signal.value, vdd, mid, rising)
        edges.append((mid, low, high, rising))
        after = mid
    return edges


def bias_instants(low, high, count):
    """Centres of count equal parts of an edge's window."""
    if not high > low or count < 1:
        raise ValueError("empty window or no bias point")
    share = (high - low) / count
    return low + share * (np.arange(count) + 0.5), share


def settled(rise_times, period):
    """Largest change of the period between consecutive rising edges."""
    rise_times = np.asarray(rise_times, dtype=float)
    if rise_times.size < 3:
        raise MeasureError("fewer than three rising edges to check the steady state")
    return float(np.abs(np.diff(rise_times) - period).max())


# KICKS

def twin_shifts(times_a, times_b, expected, period):
    """Kicked copy less quiet copy, for the rising edge nearest each expected time."""
    times_a = np.asarray(times_a, dtype=float)
    times_b = np.asarray(times_b, dtype=float)
    shifts = []
    for at in expected:
        pair = []
        for times in (times_a, times_b):
            near = times[np.abs(times - at) < period / 2]
            if near.size != 1:
                raise MeasureError(f"{near.size} tree-end edges within half a period of "
                                   f"{at * 1e12:.2f} ps, expected one")
            pair.append(near[0])
        shifts.append(pair[0] - pair[1])
    return np.array(shifts)


def wrong_way(shifts, rising):
    """Indices of kicks whose shift has the wrong sign. Charge into a node makes its rising
    edge early and its falling edge late, and the tree end follows."""
    return [index for index, (shift, up) in enumerate(zip(shifts, rising))
            if (shift > 0 and up) or (shift < 0 and not up)]


# NOISE

def white_flicker(freq, psd, ceiling=FIT_CEILING):
    """Least-squares fit of psd = white + flicker / f, in relative terms, on the points
    up to the ceiling. Returns (white, flicker)."""
    freq = np.asarray(freq, dtype=float)
    psd = np.asarray(psd, dtype=float)
    keep = freq <= ceiling
    if np.count_nonzero(keep) < 3:
        raise MeasureError("fewer than three spectrum points to fit white and 1/f noise")
    if not np.all(psd[keep] > 0):
        raise MeasureError("spectrum has a point that is not positive")
    f, s = freq[keep], psd[keep]
    matrix = np.column_stack([1 / s, 1 / (f * s)])
    (white, flicker), *_ = np.linalg.lstsq(matrix, np.ones_like(s), rcond=None)
    return max(float(white), 0.0), max(float(flicker), 0.0)


def _log_integral(freq, values):
    """Integral over f of values sampled on an increasing grid, trapezoids in ln f."""
    return float(np.trapezoid(values * freq, np.log(freq)))


def node_variance(freq, psds, instants, share, sensitivity, low, high):
    """Edge-time variance from one node's noise current.

    psds holds one one-sided spectrum (A^2/Hz) a bias point; bias point j holds during a
    part of the edge of length share centred on instants[j], with its own sensitivity
    (s/C) or one for all. A component at frequency f reaches the edge through every part
    with its own phase, so slow noise adds in amplitude over the parts and fast noise in
    power. Integrated from low to high.
    """
    freq = np.asarray(freq, dtype=float)
    psds = np.asarray(psds, dtype=float)
    if psds.ndim != 2 or psds.shape[1] != freq.size or psds.shape[0] != len(instants):
        raise ValueError("one spectrum a bias point, on the frequency grid")
    if np.any(np.diff(freq) <= 0) or freq[0] <= 0:
        raise ValueError("frequencies must be positive and increase")
    if np.any(psds < 0):
        raise MeasureError("negative noise density")
    keep = (freq >= low) & (freq <= high)
    if np.count_nonzero(keep) < 2:
        raise MeasureError(f"spectrum does not cover {low:g} to {high:g} Hz")
    f = freq[keep]
    sensitivity = np.broadcast_to(np.asarray(sensitivity, dtype=float), (len(instants),))
    window = share * np.sinc(f * share)
    phases = np.exp(-2j * np.pi * np.outer(np.asarray(instants, dtype=float), f))
    gain = np.sum(sensitivity[:, None] * np.sqrt(psds[:, keep]) * window * phases, axis=0)
    return _log_integral(f, np.abs(gain) ** 2)


def node_jitter(freq, psds, instants, share, sensitivity, low, high, count=1):
    """(total, flicker) variance of one node, count identical copies in power."""
    total = node_variance(freq, psds, instants, share, sensitivity, low, high)
    fits = [white_flicker(freq, psd) for psd in psds]
    flicker_only = np.array([flicker / np.asarray(freq, dtype=float) for _, flicker in fits])
    flicker = node_variance(freq, flicker_only, instants, share, sensitivity, low, high)
    return count * total, count * min(flicker, total)


# FILES

def read_stages(path):
    """Table of kicked nodes: label group count share, then instant and sensitivity of
    each bias point."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    stages = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        line = line.split("#")[0].strip()
        if not line:
            continue
        fields = line.split()
        if len(fields) < 6 or len(fields) % 2:
            raise MeasureError(f"{path} line {number}: expected label group count share "
                               f"and an instant and a sensitivity for each bias point")
        try:
            count = int(fields[2])
            numbers = [float(field) for field in fields[3:]]
        except ValueError:
            raise MeasureError(f"{path} line {number}: not a number") from None
        if count < 1 or not all(math.isfinite(value) for value in numbers) or numbers[0] <= 0:
            raise MeasureError(f"{path} line {number}: count, share, instant or sensitivity out of range")
        stages.append(dict(label=fields[0], group=fields[1], count=count, share=numbers[0],
                           instants=numbers[1::2], sensitivity=np.array(numbers[2::2])))
    if not stages:
        raise MeasureError(f"{path}: no stage")
    return stages


def read_spectra(path, columns):
    """Spectra of a wrdata file of .noise outputs (A/sqrt(Hz)) as PSDs (A^2/Hz)."""
    names = [f"s{index}" for index in range(columns)]
    traces = read_wrdata(path, names) if columns else {}
    freq = traces[names[0]].time if columns else None
    return freq, np.array([traces[name].value ** 2 for name in names])


def estimate(stages, freq, psds, low, high):
    """Per-node rows and totals in s rms."""
    rows = []
    position = 0
    for stage in stages:
        count = len(stage["instants"])
        block = psds[position:position + count]
        if block.shape[0] != count:
            raise MeasureError("fewer spectra than bias points in the stage table")
        position += count
        total, flicker = node_jitter(freq, block, stage["instants"], stage["share"],
                                     stage["sensitivity"], low, high, stage["count"])
        rows.append(dict(stage, variance=total, flicker=flicker))
    if position != psds.shape[0]:
        raise MeasureError(f"{psds.shape[0]} spectra for {position} bias points")
    return rows


# COMMAND LINE

def _names(text):
    return text.replace(",", " ").split()


def _run_edges(options):
    traces = read_wrdata(options.data, options.names)
    chain = _names(options.chain)
    edges = follow(traces, chain, options.vdd, options.start, options.data)
    out = trace(traces, chain[-1], options.data)
    rises = crossings(out.time, out.value, options.vdd / 2, "rise")
    change = settled(rises, options.period)
    if change > SETTLE_TOLERANCE:
        raise MeasureError(f"path delay still moves by {change * 1e12:.4f} ps a period")
    quiet = trace(traces, options.quiet, options.data)
    twin = crossings(quiet.time, quiet.value, options.vdd / 2, "rise")
    if twin.size != rises.size or np.abs(twin - rises).max() > QUIET_TOLERANCE:
        raise MeasureError("the two copies of the path disagree without kicks")
    print(f"settle_change = {change:.6g}")
    print(f"path_delay = {edges[-1][0] - options.start:.6g}")
    names = list(traces)
    for index, (mid, low, high, rising) in enumerate(edges):
        instants, share = bias_instants(low, high, options.biases)
        print(f"mid_{index} = {mid:.9g}")
        print(f"share_{index} = {share:.6g}")
        print(f"rising_{index} = {int(rising)}")
        for point, at in enumerate(instants):
            print(f"at_{index}_{point} = {at:.9g}")
            for column, name in enumerate(names):
                value = np.interp(at, traces[name].time, traces[name].value)
                print(f"v_{index}_{point}_{column} = {value:.6g}")


def _run_shifts(options):
    traces = read_wrdata(options.data, options.names)
    kicked, quiet = (trace(traces, name, options.data) for name in _names(options.pair))
    rise_a = crossings(kicked.time, kicked.value, options.vdd / 2, "rise")
    rise_b = crossings(quiet.time, quiet.value, options.vdd / 2, "rise")
    expected = options.first + options.period * np.arange(-1, options.count + 1)
    shifts = twin_shifts(rise_a, rise_b, expected, options.period)
    for name, value in (("before", shifts[0]), ("after", shifts[-1])):
        if abs(value) > QUIET_TOLERANCE:
            raise MeasureError(f"edge {name} the kicks moved by {value * 1e15:.3f} fs")
    if options.rising:
        rising = [bool(int(flag)) for flag in _names(options.rising)]
        if len(rising) != options.count:
            raise MeasureError(f"{len(rising)} edge directions for {options.count} kicks")
        wrong = wrong_way(shifts[1:-1], rising)
        if wrong:
            raise MeasureError(f"kicks {' '.join(map(str, wrong))} moved the tree end the wrong way")
    print(f"quiet_shift_max = {max(abs(shifts[0]), abs(shifts[-1])):.6g}")
    for index, value in enumerate(shifts[1:-1]):
        print(f"shift_{index} = {value:.6g}")


def _run_combine(options):
    stages = read_stages(options.stages)
    columns = sum(len(stage["instants"]) for stage in stages)
    freq, psds = read_spectra(options.spectra, columns)
    rows = estimate(stages, freq, psds, options.low, options.high)
    total = sum(row["variance"] for row in rows)
    flicker = sum(row["flicker"] for row in rows)
    groups = {}
    for row in rows:
        groups[row["group"]] = groups.get(row["group"], 0.0) + row["variance"]
    if options.data:
        with open(options.data, "w") as stream:
            stream.write("label group count sensitivity_ps_per_fc jitter_ps flicker_ps\n")
            for row in rows:
                stream.write(f"{row['label']} {row['group']} {row['count']} "
                             f"{np.mean(row['sensitivity']) * 1e-3:.6g} "
                             f"{math.sqrt(row['variance']) * 1e12:.6g} "
                             f"{math.sqrt(row['flicker']) * 1e12:.6g}\n")
    print(f"random_jitter_ps = {math.sqrt(total) * 1e12:.4f}")
    print(f"random_jitter_flicker_ps = {math.sqrt(flicker) * 1e12:.4f}")
    print(f"random_jitter_thermal_ps = {math.sqrt(total - flicker) * 1e12:.4f}")
    for group, variance in groups.items():
        print(f"jitter_{group}_ps = {math.sqrt(variance) * 1e12:.4f}")


class _Parser(argparse.ArgumentParser):
    def error(self, message):
        raise MeasureError(f"{self.prog}: {message}")


def _parser():
    parser = _Parser(prog="smd.jitter")
    commands = parser.add_subparsers(dest="command", required=True, parser_class=_Parser)

    edges = commands.add_parser("edges", help="edge of every node along the path, from a probe run")
    edges.add_argument("data")
    edges.add_argument("--names", required=True)
    edges.add_argument("--chain", required=True, help="nodes in path order, the tree end last")
    edges.add_argument("--quiet", required=True, help="tree end of the copy that takes no kick")
    edges.add_argument("--vdd", type=float, required=True)
    edges.add_argument("--period", type=float, required=True)
    edges.add_argument("--start", type=float, required=True, help="input edge that starts the chain")
    edges.add_argument("--biases", type=int, default=3)

    shifts = commands.add_parser("shifts", help="tree-end shift of each kicked edge")
    shifts.add_argument("data")
    shifts.add_argument("--names", required=True)
    shifts.add_argument("--pair", required=True, help="tree end of the kicked copy, then the quiet one")
    shifts.add_argument("--vdd", type=float, required=True)
    shifts.add_argument("--period", type=float, required=True)
    shifts.add_argument("--first", type=float, required=True, help="tree end of the first kicked edge")
    shifts.add_argument("--count", type=int, required=True)
    shifts.add_argument("--rising", help="1 or 0 a kick: direction of the kicked node's edge")

    combine = commands.add_parser("combine", help="jitter from sensitivities and spectra")
    combine.add_argument("stages")
    combine.add_argument("spectra")
    combine.add_argument("--low", type=float, default=1e6)
    combine.add_argument("--high", type=float, required=True)
    combine.add_argument("--data", help="per-node table for the plot")
    return parser


def main(argv=None):
    try:
        options = _parser().parse_args(argv)
        {"edges": _run_edges, "shifts": _run_shifts, "combine": _run_combine}[options.command](options)
    except (MeasureError, ValueError) as error:
        print(f"smd.jitter: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
