"""Power-up run on transistors: passes, code loads and the codes held against the logic's."""

import argparse
import sys

import numpy as np

from smd.loopcheck import (bits_at, first_corrected, last_before_change, ones_at, phase_errors,
                           signal_edges)
from smd.measure import MeasureError, read_wrdata, trace

FINE_LOADS = 16
COARSE_BITS = 5
Q_BITS = 8
SECTIONS = ("xs1", "xs2")
CORRECTED = 1e-12     # s, spread allowed among the corrected edges


def _word(traces, names, time, level, path):
    """Integer of a group of bit vectors, lowest bit first, at one time."""
    return int(bits_at(traces, names, np.array([time]), level, path)[0])


def _ones(traces, names, time, level, path):
    return int(ones_at(traces, names, np.array([time]), level, path)[0])


def _toggles(traces, name, level, after, path):
    edges = np.concatenate([signal_edges(traces, name, level, "rise", path),
                            signal_edges(traces, name, level, "fall", path)])
    return np.sort(edges[edges > after])


def analyse(path, vdd, period):
    traces = read_wrdata(path)
    level = vdd / 2
    end = trace(traces, "ckin", path).time[-1]

    release = signal_edges(traces, "rstn", level, "rise", path)
    if release.size != 1:
        raise MeasureError(f"{path}: rstn rises {release.size} times, not once")
    release = release[0]
    reference = signal_edges(traces, "ckin", level, "rise", path)

    def cycle(time):
        """Reference cycle after reset release in which time falls."""
        return int(np.searchsorted(reference[reference > release], time))

    # passes anywhere in the run, the supply ramp included
    passes = signal_edges(traces, "xcore.pass", level, "rise", path)
    samp_ends = signal_edges(traces, "xcore.samp", level, "fall", path)
    result = {"reset_release_ns": release * 1e9, "passes": passes.size}
    if passes.size == 0 or samp_ends.size == 0:
        raise MeasureError(f"{path}: no measure pass ran to its end")
    first_pass = passes[0]
    samp_end = samp_ends[samp_ends > first_pass][0]
    result["pass_cycle"] = cycle(first_pass)
    settled = samp_end + period / 4
    result["pass_code"] = _word(traces, [f"c{bit}" for bit in range(COARSE_BITS)], settled, level,
                                path)
    result["pass_fine"] = _ones(traces, [f"xcore.l{i}" for i in range(FINE_LOADS)], settled, level,
                                path)

    # loads: every upd toggle of the logic must reach ldt
    upd = _toggles(traces, "upd", level, release, path)
    ldt = _toggles(traces, "xcore.ldt", level, 0.0, path)
    result["upd_toggles"] = upd.size
    result["ldt_toggles"] = ldt.size
    result["first_load_cycle"] = cycle(ldt[0]) if ldt.size else -1

    # first corrected tree-end edge, judged up to the first code change after the pass
    tree_end = signal_edges(traces, "fbin", level, "rise", path)
    cycles = reference[(reference > settled)]
    errors = phase_errors(cycles, tree_end, period)
    coarse = bits_at(traces, [f"c{bit}" for bit in range(COARSE_BITS)], cycles, level, path)
    fine = ones_at(traces, [f"xcore.l{i}" for i in range(FINE_LOADS)], cycles, level, path)
    last = last_before_change(coarse, fine)
    try:
        first = first_corrected(errors, last, CORRECTED)
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}") from None
    result["first_corrected_cycle"] = cycle(cycles[first])
    result["first_corrected_error_ps"] = errors[first] * 1e12
    result["pass_error_ps"] = errors[last] * 1e12
    result["edges_before_corrected"] = [round(error * 1e12, 2) for error in errors[:first]]

    # codes held at the end against the logic's pins
    at = end - period / 4
    result["core_c"] = _word(traces, [f"c{bit}" for bit in range(COARSE_BITS)], at, level, path)
    result["logic_c"] = _word(traces, [f"cs{bit}" for bit in range(COARSE_BITS)], at, level, path)
    result["core_f"] = _ones(traces, [f"xcore.l{i}" for i in range(FINE_LOADS)], at, level, path)
    result["logic_f"] = _ones(traces, [f"th{i}" for i in range(FINE_LOADS)], at, level, path)
    result["logic_q"] = _word(traces, [f"qc{bit}" for bit in range(Q_BITS)], at, level, path)
    for section in SECTIONS:
        names = [f"xcore.xql.{section}.xr.xb{bit}.qs" for bit in range(Q_BITS)]
        result[f"core_q_{section}"] = _word(traces, names, at, level, path)
    result["codes_agree"] = int(result["core_c"] == result["logic_c"]
                                and result["core_f"] == result["logic_f"]
                                and all(result[f"core_q_{section}"] == result["logic_q"]
                                        for section in SECTIONS))
    result["one_load_per_toggle"] = int(upd.size == ldt.size)
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m smd.powerup")
    parser.add_argument("file")
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--period", type=float, required=True, help="reference period, s")
    options = parser.parse_args(argv)
    try:
        result = analyse(options.file, options.vdd, options.period)
    except (MeasureError, ValueError, IndexError) as error:
        print(f"smd.powerup: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        if isinstance(value, list):
            print(f"# {name}: {' '.join(f'{item:.2f}' for item in value) or 'none'}")
        else:
            print(f"{name} = {value:.3f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
