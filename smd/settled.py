"""Settled fine loop: settling cycles, dither span, dwell-weighted error and the model's
run from the same preset codes."""

import argparse
import math
import sys
from dataclasses import dataclass, replace

import numpy as np

from smd import model
from smd.measure import MeasureError, crossings, read_wrdata, trace

HOLD = model.DIVIDE          # cycles the last dither code must be held to count as visited
MARGIN = model.DIVIDE        # one vote given to the transistor run past the model's own


class SettleError(ValueError):
    pass


@dataclass
class Settled:
    settled: bool
    first_change: int      # cycle of the first code change (the first vote's load)
    settle_cycles: int     # first change to the entry into the final span
    end_cycle: int         # cycle by which the span has reversed and both codes were held
    low: int               # final dither span, codes c NF + f
    high: int
    dwell_low: int
    dwell_high: int
    error_low: float       # mean error at each code of the span, ps
    error_high: float
    static_error: float    # dwell-weighted mean error over the span, ps
    code: float            # dwell-weighted mean code over the span
    start_code: int
    start_error: float     # error in the cycle before the first change, ps


def settle(code, error):
    """Settling of a run whose code and error are given per reference cycle (the error
    that the code of the same cycle produced).

    The final span is the last code and the code it last came from; they must differ by
    one step. The run settles at its entry into that span after the last cycle outside
    it, and it counts as settled once the code has changed inside the span twice (a
    reversal, so both codes were held) and held the code of that reversal HOLD cycles. The
    dwells, errors and mean code are taken over one dither period, from the entry to the
    reversal.
    """
    code = np.asarray(code, dtype=int)
    error = np.asarray(error, dtype=float)
    if code.size != error.size or code.size < 2:
        raise SettleError("code and error must have the same length, two cycles or more")
    changes = np.flatnonzero(np.diff(code) != 0) + 1
    if changes.size == 0:
        raise SettleError("the code never changed")
    first = int(changes[0])
    if not math.isfinite(error[first - 1]):
        raise SettleError(f"no error in cycle {first - 1}, before the first code change")

    last = code[-1]
    before = code[:changes[-1]][-1] if changes.size else last
    low, high = int(min(last, before)), int(max(last, before))
    outside = np.flatnonzero((code < low) | (code > high))
    entry = int(outside[-1]) + 1 if outside.size else 0
    entry = max(entry, first)
    inside_changes = changes[changes > entry]
    end = int(inside_changes[1]) + HOLD if inside_changes.size >= 2 else -1
    settled = high - low == 1 and end > 0 and code.size >= end

    # one dither period: from the entry to the reversal, so each code counts its own dwell
    window = slice(entry, int(inside_changes[1]) if inside_changes.size >= 2 else code.size)
    span_code, span_error = code[window], error[window]
    if np.any(~np.isfinite(span_error)):
        raise SettleError("a cycle inside the final span has no single output edge")
    dwell_low = int(np.count_nonzero(span_code == low))
    dwell_high = int(np.count_nonzero(span_code == high))
    error_low = float(span_error[span_code == low].mean()) if dwell_low else math.nan
    error_high = float(span_error[span_code == high].mean()) if dwell_high else math.nan
    return Settled(bool(settled), first, entry - first, end, low, high, dwell_low, dwell_high,
                   error_low, error_high, float(span_error.mean()), float(span_code.mean()),
                   int(code[first - 1]), float(error[first - 1]))


def trace_rows(path):
    """The lines of a loop trace (smd.loopcheck --trace), split into fields, header left out."""
    try:
        with open(path) as stream:
            header = stream.readline().split()
            rows = [line.split() for line in stream if line.strip()]
    except OSError as error:
        raise SettleError(f"{path}: {error.strerror}") from None
    if header[:4] != ["cycle", "error_ps", "coarse", "fine"]:
        raise SettleError(f"{path}: not a loop trace")
    return rows


def trace_codes(rows, nf, path):
    """Code c NF + f and error in ps per cycle from the rows of a loop trace."""
    try:
        error = np.array([float(row[1]) for row in rows])
        code = np.array([int(row[2]) * nf + int(row[3]) for row in rows])
    except (IndexError, ValueError):
        raise SettleError(f"{path}: garbled line in the trace") from None
    return code, error


def read_trace(path, nf):
    """Code c NF + f and error in ps per cycle from a loop trace (smd.loopcheck --trace)."""
    return trace_codes(trace_rows(path), nf, path)


def model_run(p, c, f, q_off, cycles):
    """The model from the deck's preset, as code and error per cycle, paired as in a
    transistor trace (the error of edge k + 1 with the code of pulse k)."""
    loop = model.preset_loop(p, c, f, q_off)
    loop.run(cycles + 1)
    return loop.code[:cycles], loop.error[1:cycles + 1]


def register_codes(p, c, f, q_off, code, limit=600):
    """(c, f) in the registers when the model's loop from the preset first meets code."""
    loop = model.preset_loop(p, c, f, q_off)
    loop.run(limit)
    hits = np.flatnonzero(loop.code == code)
    if hits.size == 0:
        raise SettleError(f"the model never meets code {code}")
    return int(loop.core.coarse[hits[0]]), int(loop.core.fine[hits[0]])


def model_votes(p, c, f, q_off, cycles):
    """(pd_late, qd_late, margin) on each ckdiv edge of the first cycles from the preset, the
    edges that the logic does not see included. The margin is the error plus offset, in ps,
    of the edge on which the vote falls; codes load three cycles after a vote, so that edge
    holds the same code as the pulse whose decision the vote takes. An edge that the logic
    does not see takes no vote, and its margin is infinite."""
    loop = model.preset_loop(p, c, f, q_off)
    edges = []
    for _ in range(cycles):
        if loop.core.is_ckdiv(loop.n):
            outputs = loop.core.outputs()
            edges.append((loop.n, bool(outputs.pd_late), bool(outputs.qd_late),
                          loop.held_edges > 0))
        loop.cycle()
    error = loop.error
    return [(late, quad_late, math.inf if held else float(error[max(n, 1)] + p.offset))
            for n, late, quad_late, held in edges]


def centred_trim(p, c, f, q_off):
    """p with the trim's flip midway between q_off - 1 and q_off at the codes (c, f), so that
    the model's trim dithers about the deck's preset as a settled trim would."""
    below = model.section_delay(p, *model.quadrature_code(c, f, p.nf, q_off - 1))
    at = model.section_delay(p, *model.quadrature_code(c, f, p.nf, q_off))
    return replace(p, trim_overhead=p.period - 2 * (below + at))


def split_vote(p, result, votes=(), margin=None):
    """Votes in the first half of a split run: those before the dither entry, whose last one
    loads the entry's code, cut short at the first vote that the model takes less than margin
    ps from the detector's flip. Near the flip the model and the transistors can decide
    differently, and the second half would then start from a state that the first half never
    reaches."""
    if p.ckdiv_phase != 0:
        raise SettleError("the split assumes the model's first ckdiv edge at cycle 0")
    entry = result.first_change + result.settle_cycles
    last = (entry - p.code_latency) // model.DIVIDE
    if last < 0:
        raise SettleError(f"dither entry at cycle {entry} comes before the first vote's load")
    split = last + 1
    margin = SPLIT_MARGIN if margin is None else margin
    for index, (_, _, distance) in enumerate(votes[:split]):
        if abs(distance) < margin:
            split = index
            break
    if split <= model.PRESET_HELD_EDGES:
        raise SettleError(f"the model's first vote lies within {margin} ps of the flip")
    return split


def model_cycles(p, c, f, q_off, limit=600):
    """Cycles of reference clock that the model needs to settle from the preset, with the
    transistor run's margin."""
    code, error = model_run(p, c, f, q_off, limit)
    for end in range(2 * HOLD, limit + 1, model.DIVIDE):
        try:
            result = settle(code[:end], error[:end])
        except SettleError:
            continue
        if result.settled:
            return end + MARGIN, result
    raise SettleError(f"the model does not settle within {limit} cycles")


# SPLIT RUN

STATE_FIELDS = 30     # a state line's fields before upd, which only counts the loads
OVERLAP = 2           # cycles after the split taken from the first half
FIRST_TAIL = OVERLAP + 4   # cycles the first half runs past its split edge: the overlap, the
                           # next cycle's edge that the trace pairs with it, and three to spare
SPLIT_MARGIN = 0.4    # ps from the detector's flip that a first-half vote of the model keeps

# Fields of the quadrature trim: q_code, lock (which waits for the trim), the trim's offset,
# search, history and cal_fail. The trim detector's votes near its flip are not given by the
# model, so these are compared and printed but not required to match.
TRIM_FIELDS = frozenset([3, 13] + list(range(20, 30)))
TRIM_OFFSET = 20


def read_state(path, line):
    """Fields of line (counted from 1) of a logic state trace, upd left out."""
    try:
        with open(path) as stream:
            lines = [text.split() for text in stream if text.strip()]
    except OSError as error:
        raise SettleError(f"{path}: {error.strerror}") from None
    if not 1 <= line <= len(lines):
        raise SettleError(f"{path}: no state line {line} ({len(lines)} lines)")
    fields = lines[line - 1]
    if len(fields) != STATE_FIELDS + 1 or not all(f.lstrip("-").isdigit() for f in fields):
        raise SettleError(f"{path}: state line {line} is garbled")
    return [int(f) for f in fields[:STATE_FIELDS]]


def rises(path, name, level):
    traces = read_wrdata(path)
    signal = trace(traces, name, path)
    edges = crossings(signal.time, signal.value, level, "rise")
    if edges.size == 0:
        raise SettleError(f"{path}: no rising edge of {name}")
    return edges


def second_lead(split):
    """Cycles of the first half before the second half's cycle 0. The second half starts
    with the state after vote split - 1 and the codes that vote loaded, and its logic does
    not see its first PRESET_HELD_EDGES ckdiv edges, so it starts that many edges before
    the first half's edge split, and its first vote is the model's vote split."""
    return model.DIVIDE * (split - model.PRESET_HELD_EDGES)


def halves(split, deck_cycles):
    """Reference cycles of the first and second half of a deck_cycles run split at split."""
    return model.DIVIDE * split + FIRST_TAIL, deck_cycles - second_lead(split)


def balanced_split(split, deck_cycles):
    """The split, not later than split, whose longer half is shortest: the halves run side by
    side, so the longer one sets the run's time. Any vote before split may take the split,
    since those votes all lie clear of the flip."""
    best = split
    for earlier in range(split, model.PRESET_HELD_EDGES, -1):
        if max(halves(earlier, deck_cycles)) < max(halves(best, deck_cycles)):
            best = earlier
    return best


def join(first, second, split, period, nf, ckdiv_first, ckdiv_second):
    """One trace from two halves of a run: the second started with the state after vote
    split - 1, second_lead(split) cycles after the first. Returns the joined code and error,
    the misalignment of the halves' ckdiv edges (s) and the largest error difference over
    the overlap (ps); the codes must agree over the overlap, which starts at the first
    half's edge split (the second half's first vote)."""
    lead = second_lead(split)
    held = model.PRESET_HELD_EDGES
    shift = model.DIVIDE * split
    if ckdiv_first.size <= split:
        raise SettleError(f"the first half has {ckdiv_first.size} ckdiv edges, not {split + 1}")
    if ckdiv_second.size <= held:
        raise SettleError(f"the second half has {ckdiv_second.size} ckdiv edges, not {held + 1}")
    misalignment = ckdiv_first[split] - (ckdiv_second[held] + lead * period)
    if abs(misalignment) > period / 8:
        raise SettleError(f"the halves' ckdiv edges are {misalignment * 1e12:.1f} ps apart")
    rows_1, rows_2 = trace_rows(first), trace_rows(second)
    code_1, error_1 = trace_codes(rows_1, nf, first)
    code_2, error_2 = trace_codes(rows_2, nf, second)
    cut = shift + OVERLAP
    start_2 = shift - lead
    if code_1.size < cut or code_2.size <= start_2 + OVERLAP:
        raise SettleError(f"the halves are too short to overlap at cycle {cut}")
    if not np.array_equal(code_1[shift:cut], code_2[start_2:start_2 + OVERLAP]):
        raise SettleError(f"the halves hold different codes over cycles {shift} to {cut - 1}")
    difference = float(np.max(np.abs(error_1[shift:cut] - error_2[start_2:start_2 + OVERLAP])))
    rows = rows_1[:cut] + rows_2[start_2 + OVERLAP:]
    rows = [[str(index)] + row[1:] for index, row in enumerate(rows)]
    tail = start_2 + OVERLAP
    return (np.concatenate([code_1[:cut], code_2[tail:]]),
            np.concatenate([error_1[:cut], error_2[tail:]]), misalignment, difference, rows)


def percent(model_value, transistor_value):
    if transistor_value == 0:
        raise SettleError("the transistor figure is zero, so no relative error exists")
    return 100.0 * abs(model_value - transistor_value) / abs(transistor_value)


def _figures(prefix, result):
    return [
        (f"{prefix}settled", int(result.settled)),
        (f"{prefix}settle_cycles", result.settle_cycles),
        (f"{prefix}first_code_change_cycle", result.first_change),
        (f"{prefix}dither_low", result.low),
        (f"{prefix}dither_high", result.high),
        (f"{prefix}dwell_low", result.dwell_low),
        (f"{prefix}dwell_high", result.dwell_high),
        (f"{prefix}error_low_ps", f"{result.error_low:.3f}"),
        (f"{prefix}error_high_ps", f"{result.error_high:.3f}"),
        (f"{prefix}static_phase_error_signed_ps", f"{result.static_error:.3f}"),
        (f"{prefix}final_code", f"{result.code:.3f}"),
        (f"{prefix}start_code", result.start_code),
        (f"{prefix}start_error_ps", f"{result.start_error:.3f}"),
        (f"{prefix}code_move_steps", f"{result.code - result.start_code:.3f}"),
    ]


def _joined(options, nf):
    """The two halves of a split run as one code and error per cycle, with the split's own
    figures. The first half must end in exactly the state that the second started from."""
    if options.split is None or not options.data or not options.states or options.vdd is None:
        raise SettleError("a split run needs --split, --data, --states and --vdd")
    ended = read_state(options.states[0], options.split)
    started = read_state(options.states[1], 1)
    differ = [index for index, (a, b) in enumerate(zip(ended, started))
              if a != b and index not in TRIM_FIELDS]
    if differ:
        raise SettleError(f"the first half ends in another state than the second starts from "
                          f"(fields {differ}: {[ended[i] for i in differ]} against "
                          f"{[started[i] for i in differ]})")
    trim_match = all(ended[i] == started[i] for i in TRIM_FIELDS)
    level = options.vdd / 2
    edges = [rises(path, "ckdiv", level) for path in options.data]
    code, error, misalignment, difference, rows = join(
        options.trace, options.second, options.split, options.period, nf, *edges)
    if options.joined:
        with open(options.joined, "w") as stream:
            stream.write("cycle error_ps coarse fine lock\n")
            for row in rows:
                stream.write(" ".join(row) + "\n")
    return code, error, [("split_state_fields", STATE_FIELDS - len(TRIM_FIELDS)),
                         ("split_trim_match", int(trim_match)),
                         ("split_trim_offset_end", ended[TRIM_OFFSET]),
                         ("split_trim_offset_start", started[TRIM_OFFSET]),
                         ("split_ckdiv_misalignment_ps", f"{misalignment * 1e12:.3f}"),
                         ("split_overlap_error_difference_ps", f"{difference:.3f}")]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m smd.settled")
    parser.add_argument("run", choices=["plan", "compare"])
    parser.add_argument("--params", required=True, help="model parameters, 'name = value' lines")
    parser.add_argument("--c", type=int, required=True)
    parser.add_argument("--f", type=int, required=True)
    parser.add_argument("--q-off", type=int, default=0)
    parser.add_argument("--trace", help="transistor loop trace, for compare")
    parser.add_argument("--votes", help="file for the model's votes (pd_late qd_late a line), for plan")
    parser.add_argument("--second", help="second half's trace; --trace is then the first half's")
    parser.add_argument("--split", type=int, help="votes in the first half")
    parser.add_argument("--data", nargs=2, help="both halves' wrdata files, for their ckdiv edges")
    parser.add_argument("--states", nargs=2,
                        help="first half's logic trace and the state line file the second started from")
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--period", type=float, default=250e-12)
    parser.add_argument("--joined", help="file for the joined trace")
    parser.add_argument("--deck-lead", type=int, default=0,
                        help="cycles that the deck runs before the model's cycle 0")
    options = parser.parse_args(argv)
    try:
        p = model.read_params(model.read_params_file(options.params))
        cycles, planned = model_cycles(p, options.c, options.f, options.q_off)
        figures = [("model_cycles", cycles)] + _figures("model_", planned)
        dither = {}
        for side in ("low", "high"):
            dither[side] = register_codes(p, options.c, options.f, options.q_off,
                                          getattr(planned, side))
            figures += [(f"model_dither_{side}_c", dither[side][0]),
                        (f"model_dither_{side}_f", dither[side][1])]
        votes = model_votes(centred_trim(p, *dither["low"], options.q_off), options.c,
                            options.f, options.q_off, cycles)
        deck_cycles = cycles + options.deck_lead
        split = balanced_split(split_vote(p, planned, votes), deck_cycles)
        first_cycles, second_cycles = halves(split, deck_cycles)
        figures += [("model_entry_vote", split_vote(p, planned)), ("model_split_vote", split),
                    ("model_deck_cycles", deck_cycles), ("model_second_lead", second_lead(split)),
                    ("model_first_half_cycles", first_cycles),
                    ("model_second_half_cycles", second_cycles),
                    ("model_split_margin_ps",
                     f"{min(abs(distance) for _, _, distance in votes[:split]):.3f}")]
        if options.votes:
            with open(options.votes, "w") as stream:
                for late, quad_late, _ in votes:
                    stream.write(f"{int(late)} {int(quad_late)}\n")
        if options.run == "compare":
            if not options.trace:
                raise SettleError("compare needs --trace")
            if options.second:
                code, error, split_figures = _joined(options, p.nf)
                figures += split_figures
            else:
                code, error = read_trace(options.trace, p.nf)
            transistor = settle(code, error)
            figures += _figures("", transistor)
            figures.append(("static_phase_error_ps", f"{abs(transistor.static_error):.3f}"))
            if transistor.settled:
                move = transistor.code - transistor.start_code
                model_move = planned.code - planned.start_code
                figures += [
                    ("model_settle_error_pct",
                     f"{percent(planned.settle_cycles, transistor.settle_cycles):.2f}"),
                    ("model_code_error_pct", f"{percent(model_move, move):.2f}"),
                ]
    except (SettleError, model.ModelError, MeasureError) as error:
        print(f"smd.settled: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
