"""Main detector's decision against the tree-end error, from a run with a sliding tree end."""

import argparse
import sys

import numpy as np

from smd.loopcheck import phase_errors
from smd.measure import MeasureError, crossings, read_wrdata, trace

NAMES = "v(ckin) v(fbin) v(ckr) v(ckfb) v(late)"


class Flip:
    """Interval of error in which the decision turns from early to late."""

    def __init__(self, errors, late):
        errors = np.asarray(errors, dtype=float)
        late = np.asarray(late, dtype=bool)
        if errors.shape != late.shape:
            raise ValueError("errors and decisions differ in length")
        keep = np.isfinite(errors)
        errors, late = errors[keep], late[keep]
        if not late.any() or late.all():
            which = "late" if late.all() else "early"
            span = f"{errors.min() * 1e12:.2f} to {errors.max() * 1e12:.2f} ps" if errors.size else "no cycle"
            raise MeasureError(f"every decision is {which} over {span}: the flip is outside the sweep")
        if errors[late].mean() < errors[~late].mean():
            raise MeasureError("decisions run the wrong way: late below early in error")
        self.highest_early = float(errors[~late].max())
        self.lowest_late = float(errors[late].min())
        self.at = (self.highest_early + self.lowest_late) / 2
        self.resolution = abs(self.highest_early - self.lowest_late) / 2
        order = np.argsort(errors, kind="stable")
        self.reversals = int(np.count_nonzero(np.diff(late[order].astype(int))))


def _following(edges, after, within):
    """For each time in after, the first edge at or after it and within the window, else nan."""
    index = np.searchsorted(edges, after)
    found = np.full(after.size, np.nan)
    inside = index < edges.size
    found[inside] = edges[index[inside]]
    found[found - after > within] = np.nan
    return found


def rise_times(signal, vdd, after):
    """20 to 80 % rise time of every rising edge after the given time."""
    low = crossings(signal.time, signal.value, 0.2 * vdd, "rise")
    high = crossings(signal.time, signal.value, 0.8 * vdd, "rise")
    low = low[low > after]
    if low.size == 0:
        raise MeasureError("no rising edge to time")
    ends = _following(high, low, np.inf)
    rises = ends - low
    # a rise that has not reached 80 % before the next edge starts is no clean edge
    starts_next = np.append(low[1:], np.inf)
    rises[~(ends < starts_next)] = np.nan
    return rises


def analyse(path, vdd, period, after, names=NAMES):
    level = vdd / 2
    traces = read_wrdata(path, names)

    def edges(name, edge="rise"):
        signal = trace(traces, name, path)
        return crossings(signal.time, signal.value, level, edge)

    reference = edges("ckin")
    reference = reference[reference > after]
    if reference.size < 2:
        raise MeasureError(f"{path}: fewer than two reference edges after {after * 1e12:.0f} ps")
    # the last reference edge may have no tree-end edge or decision yet
    reference = reference[:-1]
    tree_end = edges("fbin")
    errors = phase_errors(reference, tree_end, period)

    ck_r = _following(edges("ckr"), reference, period / 2)
    capture = _following(edges("ckr", "fall"), ck_r, period)
    feedback = reference + errors
    ck_fb = _following(edges("ckfb"), feedback, period / 2)
    if np.isnan(ck_r).any() or np.isnan(capture).any():
        raise MeasureError(f"{path}: a reference edge without its ck_r edge or ck_r fall")
    if np.isnan(errors).all():
        raise MeasureError(f"{path}: no cycle with exactly one tree-end edge")

    # decision as rtm takes it, at the falling edge of ck_r after the detector's clock edge
    late_trace = trace(traces, "late", path)
    late = np.interp(capture, late_trace.time, late_trace.value) >= level

    return {
        "errors": errors,
        "late": late,
        "pin_errors": ck_fb - ck_r,
        "rx_reference": ck_r - reference,
        "rx_feedback": ck_fb - feedback,
        "rise": {name: rise_times(trace(traces, name, path), vdd, after)
                 for name in ("ckin", "fbin", "ckr", "ckfb")},
    }


def _mean(values, what, path):
    values = np.asarray(values, dtype=float)
    values = values[np.isfinite(values)]
    if values.size == 0:
        raise MeasureError(f"{path}: no {what}")
    return float(values.mean())


def figures(result, path, need_flip=True):
    errors = result["errors"]
    valid = np.isfinite(errors)
    out = [
        ("cycles", int(np.count_nonzero(valid))),
        ("error_min_ps", float(errors[valid].min()) * 1e12),
        ("error_max_ps", float(errors[valid].max()) * 1e12),
        ("late_cycles", int(np.count_nonzero(result["late"][valid]))),
        ("rx_reference_ps", _mean(result["rx_reference"], "reference receiver delay", path) * 1e12),
        ("rx_feedback_ps", _mean(result["rx_feedback"], "feedback receiver delay", path) * 1e12),
    ]
    for name, rises in result["rise"].items():
        out.append((f"{name}_rise_ps", _mean(rises, f"clean rising edge of {name}", path) * 1e12))
    if need_flip:
        flip = Flip(errors, result["late"])
        pins = Flip(result["pin_errors"], result["late"])
        out += [("offset_ps", flip.at * 1e12), ("offset_resolution_ps", flip.resolution * 1e12),
                ("reversals", flip.reversals), ("pin_offset_ps", pins.at * 1e12),
                ("pin_offset_resolution_ps", pins.resolution * 1e12)]
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m smd.offset")
    parser.add_argument("file")
    parser.add_argument("--names", default=NAMES)
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--period", type=float, required=True, help="reference period, s")
    parser.add_argument("--after", type=float, default=0.0, help="ignore edges before this time, s")
    parser.add_argument("--probe", action="store_true",
                        help="errors and edges only, no decision flip required")
    options = parser.parse_args(argv)
    try:
        result = analyse(options.file, options.vdd, options.period, options.after, options.names)
        values = figures(result, options.file, need_flip=not options.probe)
    except (MeasureError, ValueError) as error:
        print(f"smd.offset: {error}", file=sys.stderr)
        return 1
    for name, value in values:
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
