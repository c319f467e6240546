import argparse
import math
import re
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np


class MeasureError(ValueError):
    pass


class Trace(NamedTuple):
    time: np.ndarray
    value: np.ndarray


class QuadResult(NamedTuple):
    quarter: np.ndarray       # qp - T/4 per cycle
    half: np.ndarray | None   # hp - T/2 per cycle
    period: float
    worst_quarter: float
    worst_half: float | None


# READING WRDATA FILES

def _key(name):
    name = name.strip().lower()
    match = re.fullmatch(r"v\((.*)\)", name)
    return match.group(1) if match else name


def _number(text, path, line_number, column):
    try:
        value = float(text)
    except ValueError:
        raise MeasureError(f"{path} line {line_number} column {column}: "
                           f"'{text}' is not a number") from None
    if not math.isfinite(value):
        raise MeasureError(f"{path} line {line_number} column {column}: "
                           f"'{text}' is not a finite number")
    return value


def _parse_fast(lines, width):
    """All rows as an array, or None when anything is wrong (the checked parser then says what)."""
    try:
        data = np.loadtxt(lines, dtype=float, ndmin=2, comments=None)
    except ValueError:
        return None
    if data.shape != (len(lines), width) or not np.all(np.isfinite(data)):
        return None
    return data


def _parse_checked(lines, first, width, path):
    rows = []
    for index in range(first, len(lines)):
        line_number = index + 1
        fields = lines[index].split()
        if len(fields) != width:
            what = "blank line" if not fields else f"{len(fields)} columns"
            raise MeasureError(f"{path} line {line_number}: {what}, expected {width} "
                               f"(truncated or corrupt file)")
        rows.append([_number(text, path, line_number, column + 1)
                     for column, text in enumerate(fields)])
    return np.array(rows)


def _split_names(names):
    if isinstance(names, str):
        names = names.replace(",", " ").split()
    return [name for name in names if name]


def read_wrdata(path, names=None):
    """Read an ngspice wrdata file into {name: Trace}.

    Pairs of columns (time value time value ...) are the default layout, and a
    single time column (wr_singlescale) is also accepted. names lists the
    vectors in the order they were written. It can be left out when the file
    has a header line (wr_vecnames). Vectors are found by name with or without
    v(), in any case.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    with open(path, encoding="ascii", errors="replace") as stream:
        text = stream.read()
    lines = text.split("\n")
    while lines and not lines[-1].strip():
        lines.pop()
    if not lines:
        raise MeasureError(f"{path}: empty file, no data rows")
    # ngspice ends every row with a newline, so a missing one means the last row was cut
    if not text.rstrip(" \t").endswith("\n"):
        raise MeasureError(f"{path} line {len(lines)}: last row has no line end (truncated file)")

    first = 0
    header = None
    tokens = lines[0].split()
    if tokens and tokens[0].lower() == "time":
        header = [token for token in tokens if token.lower() != "time"]
        first = 1
        single = len(tokens) == len(header) + 1 and len(header) > 1
        if names is not None:
            given = _split_names(names)
            if [_key(name) for name in given] != [_key(name) for name in header]:
                raise MeasureError(f"{path} line 1: header names {' '.join(header)} "
                                   f"do not match the given names {' '.join(given)}")
    if names is None and header is None:
        raise MeasureError(f"{path}: no vector names given and no header line (wr_vecnames)")
    names = _split_names(names) if names is not None else header
    if not names:
        raise MeasureError(f"{path}: no vector names")
    count = len(names)
    if header is None:
        width = len(lines[0].split())
        if width == 2 * count:
            single = False
        elif width == count + 1:
            single = True
        else:
            raise MeasureError(f"{path} line 1: {width} columns, expected {2 * count} "
                               f"(or {count + 1} with one time column) for {count} vectors")
    width = count + 1 if single else 2 * count
    if len(lines) <= first:
        raise MeasureError(f"{path}: header only, no data rows")

    data = _parse_fast(lines[first:], width)
    if data is None:
        data = _parse_checked(lines, first, width, path)

    # Four columns are either two pairs or one time column and three vectors. Only the pair
    # layout repeats the time column, so names that do not fit it are caught here.
    if single and header is None and count > 1 and width % 2 == 0 and all(
            np.array_equal(data[:, column], data[:, 0]) for column in range(2, width, 2)):
        raise MeasureError(f"{path}: {width} columns hold {width // 2} vectors in pairs, "
                           f"but {count} names were given")

    time_columns = [0] if single else list(range(0, width, 2))
    time = data[:, 0]
    for column in time_columns:
        scale = data[:, column]
        bad = np.flatnonzero(np.diff(scale) <= 0)
        if bad.size:
            row = bad[0] + 1
            raise MeasureError(f"{path} line {first + row + 1}: time {scale[row]:.9g} does not "
                               f"increase (previous {scale[row - 1]:.9g})")
        if column and not np.array_equal(scale, time):
            row = int(np.flatnonzero(scale != time)[0])
            raise MeasureError(f"{path} line {first + row + 1}: time columns disagree")

    traces = {}
    for position, name in enumerate(names):
        column = position + 1 if single else 2 * position + 1
        traces[_key(name)] = Trace(time.copy(), data[:, column].copy())
    return traces


def trace(traces, name, path="data"):
    key = _key(name)
    if key not in traces:
        raise MeasureError(f"{path}: no vector '{name}' (have {', '.join(traces)})")
    return traces[key]


# EDGES

def crossings(t, v, level, edge="rise"):
    """Times at which v crosses level, linearly interpolated between samples.

    A sample exactly at level counts as above it, so a dip that only touches
    the level gives no edge.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise ValueError("t and v must be one-dimensional and of equal length")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("t and v must be finite")
    if np.any(np.diff(t) <= 0):
        raise ValueError("t must increase")
    above = v >= level
    if edge == "rise":
        index = np.flatnonzero(~above[:-1] & above[1:])
    elif edge == "fall":
        index = np.flatnonzero(above[:-1] & ~above[1:])
    else:
        raise ValueError(f"edge must be 'rise' or 'fall', not {edge!r}")
    t0, t1 = t[index], t[index + 1]
    v0, v1 = v[index], v[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def _edges(edges, what="edges"):
    edges = np.asarray(edges, dtype=float).ravel()
    if np.any(np.diff(edges) <= 0):
        raise ValueError(f"{what} must be in increasing time order")
    return edges


def delays(from_edges, to_edges):
    """Delay from each edge to the next edge (at or after it) of the other signal.

    Edges with no later edge of the other signal are dropped.
    """
    start = _edges(from_edges, "from_edges")
    end = _edges(to_edges, "to_edges")
    index = np.searchsorted(end, start, side="left")
    keep = index < end.size
    return end[index[keep]] - start[keep]


def skews(reference_edges, edges):
    """Signed offset of the nearest edge to each reference edge (positive when late)."""
    reference = _edges(reference_edges, "reference_edges")
    edges = _edges(edges)
    if edges.size == 0:
        return np.empty(0)
    index = np.searchsorted(edges, reference)
    before = edges[np.clip(index - 1, 0, edges.size - 1)] - reference
    after = edges[np.clip(index, 0, edges.size - 1)] - reference
    return np.where(np.abs(before) < np.abs(after), before, after)


def periods(rise_edges):
    rise = _edges(rise_edges, "rise_edges")
    if rise.size < 2:
        raise ValueError("a period needs at least two rising edges")
    return np.diff(rise)


def duty_cycles(rise_edges, fall_edges):
    """Period and duty (0 to 1) of every whole cycle from one rising edge to the next."""
    rise = _edges(rise_edges, "rise_edges")
    fall = _edges(fall_edges, "fall_edges")
    period = periods(rise)
    next_fall = np.append(fall, np.inf)[np.searchsorted(fall, rise[:-1])]
    missing = next_fall >= rise[1:]
    if np.any(missing):
        at = rise[:-1][missing][0]
        raise ValueError(f"no falling edge in the cycle starting at {at:.9g}")
    return period, (next_fall - rise[:-1]) / period


def quad_error(main_rise, quad_rise, period=None, main_fall=None):
    """Quadrature error qp - T/4 and half-period error hp - T/2 per main cycle.

    qp is the delay from each main rising edge to the next quadrature rising
    edge, hp the delay to the next main falling edge. T is the mean main period
    unless given.
    """
    main_rise = _edges(main_rise, "main_rise")
    if period is None:
        period = float(np.mean(periods(main_rise)))
    if not period > 0:
        raise ValueError("period must be positive")
    quarter = delays(main_rise, quad_rise) - period / 4
    if quarter.size == 0:
        raise ValueError("no quadrature edge follows a main edge")
    half = None
    worst_half = None
    if main_fall is not None:
        half = delays(main_rise, main_fall) - period / 2
        if half.size == 0:
            raise ValueError("no main falling edge follows a main rising edge")
        worst_half = worst(half)
    return QuadResult(quarter, half, period, worst(quarter), worst_half)


def worst(values):
    """The value of largest magnitude, sign kept.

    A tie between +x and -x returns +x, so the answer never depends on order.
    """
    values = np.asarray(values, dtype=float).ravel()
    if values.size == 0:
        raise ValueError("worst of no values")
    if not np.all(np.isfinite(values)):
        raise ValueError("worst of a value that is not finite")
    magnitude = np.abs(values)
    return float(values[magnitude == magnitude.max()].max())


# COMMAND LINE

_SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def spice_number(text):
    """A number with an optional SPICE scale suffix (2n, 500p, 1e-9)."""
    match = re.fullmatch(r"\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([fpnum]?)[a-zA-Z]*\s*",
                         text)
    if not match:
        raise argparse.ArgumentTypeError(f"'{text}' is not a number")
    return float(match.group(1)) * _SUFFIX.get(match.group(2), 1.0)


def _level(waveform, level, name, path):
    if level is not None:
        return level
    low, high = float(waveform.value.min()), float(waveform.value.max())
    if high - low < 1e-3:
        raise MeasureError(f"{path}: {name} does not switch ({low:.4g} to {high:.4g} V)")
    return (low + high) / 2


def _signal_edges(traces, name, edge, options):
    waveform = trace(traces, name, options.file)
    level = _level(waveform, options.level, name, options.file)
    edges = crossings(waveform.time, waveform.value, level, edge)
    edges = edges[edges >= options.after]
    if edges.size == 0:
        raise MeasureError(f"{options.file}: no {edge} edge of {name} at {level:.4g} V"
                           f" after {options.after:.4g} s")
    return edges


def _need(values, what, path):
    if len(values) == 0:
        raise MeasureError(f"{path}: no {what}")
    return values


def _run_delay(traces, options):
    start = _signal_edges(traces, options.source, options.edge, options)
    end = _signal_edges(traces, options.target, options.to_edge or options.edge, options)
    delay = _need(delays(start, end), f"{options.target} edge after an edge of {options.source}",
                  options.file) / 1e-12
    return [("delay_ps", delay.mean()), ("delay_min_ps", delay.min()),
            ("delay_max_ps", delay.max()), ("delay_count", delay.size)]


def _run_skew(traces, options):
    reference = _signal_edges(traces, options.source, options.edge, options)
    edges = _signal_edges(traces, options.target, options.to_edge or options.edge, options)
    skew = skews(reference, edges) / 1e-12
    return [("skew_ps", skew.mean()), ("skew_worst_ps", worst(skew)), ("skew_count", skew.size)]


def _run_duty(traces, options):
    rise = _signal_edges(traces, options.clock, "rise", options)
    fall = _signal_edges(traces, options.clock, "fall", options)
    if rise.size < 2:
        raise MeasureError(f"{options.file}: {options.clock} has fewer than two rising edges")
    period, duty = duty_cycles(rise, fall)
    percent = 100 * duty
    return [("period_ps", period.mean() / 1e-12), ("duty_pct", percent.mean()),
            ("duty_min_pct", percent.min()), ("duty_max_pct", percent.max()),
            ("duty_error_pct", worst(percent - 50)), ("duty_count", percent.size)]


def _run_quad(traces, options):
    main_rise = _signal_edges(traces, options.main, "rise", options)
    main_fall = _signal_edges(traces, options.main, "fall", options)
    quad_rise = _signal_edges(traces, options.quad, "rise", options)
    if options.period is None and main_rise.size < 2:
        raise MeasureError(f"{options.file}: {options.main} has fewer than two rising edges")
    result = quad_error(main_rise, quad_rise, options.period, main_fall)
    return [("period_ps", result.period / 1e-12),
            ("quad_error_ps", result.worst_quarter / 1e-12),
            ("half_error_ps", result.worst_half / 1e-12),
            ("quad_count", result.quarter.size)]


def _format(value):
    if isinstance(value, (int, np.integer)):
        return str(int(value))
    # drop float noise below 1e-6 of the printed unit, and never print -0
    return f"{round(float(value), 6) + 0.0:.6g}"


class _Parser(argparse.ArgumentParser):
    def error(self, message):
        raise MeasureError(f"{self.prog}: {message}")


def _parser():
    parser = _Parser(prog="smd.measure",
                     description="Edge delay, skew, duty and quadrature error from ngspice wrdata "
                                 "files. Figures print as 'name = value' in ps or %.")
    commands = parser.add_subparsers(dest="command", required=True, parser_class=_Parser)

    def common(command):
        command.add_argument("file", help="wrdata output")
        command.add_argument("--names", help="vector names in file order, comma or space "
                             "separated (default: the file's header line)")
        command.add_argument("--level", type=spice_number,
                             help="threshold in V (default: mid-swing of each signal)")
        command.add_argument("--after", type=spice_number, default=0.0,
                             help="ignore edges before this time, e.g. 2n")

    delay = commands.add_parser("delay", help="delay from each edge to the next edge of another")
    common(delay)
    delay.add_argument("--from", dest="source", required=True)
    delay.add_argument("--to", dest="target", required=True)
    delay.add_argument("--edge", choices=["rise", "fall"], default="rise")
    delay.add_argument("--to-edge", choices=["rise", "fall"],
                       help="edge of the --to signal (default: same as --edge)")

    skew = commands.add_parser("skew", help="signed offset of the nearest edge of another")
    common(skew)
    skew.add_argument("--ref", dest="source", required=True)
    skew.add_argument("--to", dest="target", required=True)
    skew.add_argument("--edge", choices=["rise", "fall"], default="rise")
    skew.add_argument("--to-edge", choices=["rise", "fall"])

    duty = commands.add_parser("duty", help="period and duty of a clock")
    common(duty)
    duty.add_argument("--clock", required=True)

    quad = commands.add_parser("quad", help="quadrature and half-period error of a clock pair")
    common(quad)
    quad.add_argument("--main", required=True)
    quad.add_argument("--quad", required=True)
    quad.add_argument("--period", type=spice_number,
                      help="reference period (default: mean period of --main)")
    return parser


def main(argv=None):
    try:
        options = _parser().parse_args(argv)
        traces = read_wrdata(options.file, options.names)
        run = {"delay": _run_delay, "skew": _run_skew, "duty": _run_duty,
               "quad": _run_quad}[options.command]
        figures = run(traces, options)
    except (MeasureError, ValueError) as error:
        print(f"smd.measure: error: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {_format(value)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
