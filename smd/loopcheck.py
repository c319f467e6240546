"""Closed-loop run on transistors: phase error by cycle, codes, lock and supply power."""

import argparse
import sys

import numpy as np

from smd.measure import MeasureError, crossings, read_wrdata, trace

THERMOMETER = 16
COARSE_BITS = 5


def signal_edges(traces, name, level, edge, path):
    signal = trace(traces, name, path)
    return crossings(signal.time, signal.value, level, edge)


def bits_at(traces, names, times, level, path):
    """Integer value of a group of bit vectors (lowest bit first) at each time."""
    values = np.zeros(len(times), dtype=int)
    for bit, name in enumerate(names):
        signal = trace(traces, name, path)
        high = np.interp(times, signal.time, signal.value) >= level
        values |= high.astype(int) << bit
    return values


def ones_at(traces, names, times, level, path):
    count = np.zeros(len(times), dtype=int)
    for name in names:
        signal = trace(traces, name, path)
        count += (np.interp(times, signal.time, signal.value) >= level).astype(int)
    return count


def phase_errors(reference, tree_end, period):
    """Tree-end edge minus the reference edge it is aligned to, one per reference cycle.

    A reference edge with no tree-end edge within half a period, or with two, is a
    miscount and gives nan.
    """
    errors = np.full(reference.size, np.nan)
    for index, edge in enumerate(reference):
        near = tree_end[np.abs(tree_end - edge) < period / 2]
        if near.size == 1:
            errors[index] = near[0] - edge
    return errors


def last_before_change(coarse, fine, start=0):
    """Index of the last cycle before the codes first differ from those at start."""
    coarse, fine = np.asarray(coarse), np.asarray(fine)
    changed = np.flatnonzero((coarse[start:] != coarse[start]) | (fine[start:] != fine[start]))
    return start + (changed[0] if changed.size else coarse.size - start) - 1


def first_corrected(errors, last, tolerance):
    """Index of the first corrected tree-end edge, judged by the edge at last.

    From the first corrected edge on, every edge up to last lies within tolerance of the
    edge at last. Pulses that were in the lines while a pass loaded its codes come out
    before it.
    """
    if last < 0 or last >= len(errors) or np.isnan(errors[last]):
        raise MeasureError("no single tree-end edge before the first code change")
    first = last
    while first > 0 and abs(errors[first - 1] - errors[last]) <= tolerance:
        first -= 1
    return first


def _miscounts(errors):
    """Cycles without exactly one tree-end edge, counted from the first cycle that has one."""
    valid = np.flatnonzero(~np.isnan(errors))
    if valid.size == 0:
        return errors.size
    return int(np.count_nonzero(np.isnan(errors[valid[0]:])))


def analyse(path, names, vdd, period, nf, settle_after, dither_cycles, supply="i(vddc)",
            fine_prefix="th", coarse_prefix="cs"):
    level = vdd / 2
    traces = read_wrdata(path, names)
    reference = signal_edges(traces, "ckin", level, "rise", path)
    tree_end = signal_edges(traces, "fbin", level, "rise", path)
    reference = reference[reference > settle_after]
    if reference.size < 2:
        raise MeasureError(f"{path}: fewer than two reference edges after {settle_after * 1e12:.0f} ps")
    # the last reference edge may have no tree-end edge yet
    reference = reference[:-1]
    errors = phase_errors(reference, tree_end, period)
    fine = ones_at(traces, [f"{fine_prefix}{i}" for i in range(THERMOMETER)], reference, level, path)
    coarse = bits_at(traces, [f"{coarse_prefix}{i}" for i in range(COARSE_BITS)], reference, level, path)
    code = coarse * nf + fine

    lock = trace(traces, "lock", path)
    lock_at = np.interp(reference, lock.time, lock.value) >= level
    rises = np.flatnonzero(lock_at[1:] & ~lock_at[:-1]) + 1
    first_lock = int(rises[0]) if (rises.size or lock_at[0]) else -1
    if lock_at[0]:
        first_lock = 0
    held = first_lock >= 0 and bool(np.all(lock_at[first_lock:])) \
        and reference.size - first_lock >= dither_cycles

    window = slice(max(0, reference.size - dither_cycles), reference.size)
    supply_current = trace(traces, supply, path)
    start, end = reference[window][0], reference[window][-1]
    inside = (supply_current.time >= start) & (supply_current.time <= end)
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"{path}: no supply samples in the last window")
    current = np.trapezoid(supply_current.value[inside], supply_current.time[inside]) / (end - start)

    return {
        "cycles": reference.size,
        "errors": errors,
        "code": code,
        "fine": fine,
        "coarse": coarse,
        "lock": lock_at,
        "first_lock": first_lock,
        "lock_held": int(held),
        "miscounts": _miscounts(errors),
        "static_error": float(np.nanmean(errors[window])),
        "power_mw": float(-current * vdd * 1e3),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m smd.loopcheck")
    parser.add_argument("file")
    parser.add_argument("--names", required=True)
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--period", type=float, required=True, help="reference period, s")
    parser.add_argument("--nf", type=int, required=True)
    parser.add_argument("--settle-after", type=float, default=0.0, help="ignore edges before this time, s")
    parser.add_argument("--dither", type=int, default=48, help="reference cycles in a dither period")
    parser.add_argument("--trace", help="write cycle, error, c, f and lock to this file")
    parser.add_argument("--fine", default="th", help="prefix of the 16 fine code vectors")
    parser.add_argument("--coarse", default="cs", help="prefix of the 5 coarse code vectors")
    options = parser.parse_args(argv)
    try:
        result = analyse(options.file, options.names, options.vdd, options.period, options.nf,
                         options.settle_after, options.dither, fine_prefix=options.fine,
                         coarse_prefix=options.coarse)
    except (MeasureError, ValueError) as error:
        print(f"smd.loopcheck: {error}", file=sys.stderr)
        return 1
    errors = result["errors"]
    code = result["code"]
    valid = np.flatnonzero(~np.isnan(errors))
    if valid.size == 0:
        print("smd.loopcheck: no cycle with exactly one tree-end edge", file=sys.stderr)
        return 1
    last = valid[-1]
    moves = np.flatnonzero(np.diff(code) != 0)
    # the error at the preset codes is read in the last cycle before the logic's first code
    # change, when the loop has run on the presets for several cycles
    if moves.size == 0:
        first = valid[0]
    elif np.isnan(errors[moves[0]]):
        print(f"smd.loopcheck: cycle {moves[0]} before the first code change has no single "
              "tree-end edge", file=sys.stderr)
        return 1
    else:
        first = moves[0]
    print(f"cycles = {result['cycles']}")
    print(f"miscounts = {result['miscounts']}")
    print(f"error_start_ps = {errors[first] * 1e12:.3f}")
    print(f"error_end_ps = {errors[last] * 1e12:.3f}")
    print(f"code_start = {code[first]}")
    print(f"code_end = {code[last]}")
    print(f"code_move_steps = {code[last] - code[first]}")
    print(f"first_code_change_cycle = {moves[0] + 1 if moves.size else -1}")
    print(f"first_lock_cycle = {result['first_lock']}")
    print(f"lock_held = {result['lock_held']}")
    print(f"static_phase_error_ps = {result['static_error'] * 1e12:.3f}")
    print(f"power_mw = {result['power_mw']:.4f}")
    if options.trace:
        with open(options.trace, "w") as stream:
            stream.write("cycle error_ps coarse fine lock\n")
            for index in range(result["cycles"]):
                stream.write(f"{index} {errors[index] * 1e12:.3f} {result['coarse'][index]} "
                             f"{result['fine'][index]} {int(result['lock'][index])}\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
