"""Measure pass of the line bench: the code the edge detector loaded against the pulse's position."""

import argparse
import math
import sys


from smd.measure import MeasureError, crossings, read_wrdata, trace

TAPS = 32
BITS = 5


def _rise(traces, name, level, path):
    signal = trace(traces, name, path)
    return crossings(signal.time, signal.value, level, "rise")


def _fall(traces, name, level, path):
    signal = trace(traces, name, path)
    return crossings(signal.time, signal.value, level, "fall")


def sample_time(traces, level, path):
    """Sampling edge of the last measure pass.

    samp rises after the sck edge that samples the taps, and edet loads c on the first
    falling edge of ck_r inside samp, so the sampling edge is the last sck edge before it.
    """
    samp_rise = _rise(traces, "samp", level, path)
    if samp_rise.size == 0:
        raise MeasureError(f"{path}: samp never rose")
    ckr_fall = _fall(traces, "ckr", level, path)
    load = ckr_fall[ckr_fall > samp_rise[-1]]
    if load.size == 0:
        raise MeasureError(f"{path}: no falling edge of ck_r after samp rose")
    sck = _rise(traces, "sck", level, path)
    before = sck[sck < load[0]]
    if before.size == 0:
        raise MeasureError(f"{path}: no sck edge before the load edge")
    return before[-1], load[0]


def front_position(traces, level, path, decision=0.0):
    """Units travelled by the front of the pulse at the sampling edge plus decision (s),
    counted in taps.

    Tap j is reached at its first rising edge after the last pass started; between two
    taps the position is interpolated in time.
    """
    if not math.isfinite(decision) or decision < 0:
        raise MeasureError(f"{path}: decision delay {decision} s is not a finite delay >= 0")
    t_edge, _ = sample_time(traces, level, path)
    t_sample = t_edge + decision
    pass_rise = _rise(traces, "pass", level, path)
    pass_rise = pass_rise[pass_rise < t_edge]
    if pass_rise.size == 0:
        raise MeasureError(f"{path}: no pass before the sampling edge")
    start = pass_rise[-1]
    reached = []
    for j in range(TAPS):
        edges = _rise(traces, f"t{j}", level, path)
        reached.append(edges[edges > start])
    last = -1
    for j in range(TAPS):
        if reached[j].size and reached[j][0] <= t_sample:
            last = j
        else:
            break
    if last < 0:
        return -1.0, t_sample
    if last == TAPS - 1 or reached[last + 1].size == 0:
        return float(last), t_sample
    t_here = reached[last][0]
    t_next = reached[last + 1][0]
    return last + (t_sample - t_here) / (t_next - t_here), t_sample


def decision_window(traces, level, path, code):
    """Delays after the sampling edge (s) at which the floor of the front is code.

    The samplers load code c when they decide after tap c is reached and before tap c + 1
    is; a delay outside this window would have given another code. The upper end is
    infinite when tap c + 1 is never reached.
    """
    if not 0 <= code < TAPS:
        raise MeasureError(f"{path}: code {code} is outside the line")
    t_edge, _ = sample_time(traces, level, path)
    pass_rise = _rise(traces, "pass", level, path)
    pass_rise = pass_rise[pass_rise < t_edge]
    if pass_rise.size == 0:
        raise MeasureError(f"{path}: no pass before the sampling edge")
    start = pass_rise[-1]

    def reached(tap):
        edges = _rise(traces, f"t{tap}", level, path)
        edges = edges[edges > start]
        return edges[0] if edges.size else math.inf

    low = reached(code)
    if not math.isfinite(low):
        raise MeasureError(f"{path}: tap {code} of the loaded code was never reached")
    high = reached(code + 1) if code + 1 < TAPS else math.inf
    return low - t_edge, high - t_edge


def loaded_code(traces, level, path):
    """c and ovf at the end of the run, read from the register outputs."""
    code = 0
    for bit in range(BITS):
        signal = trace(traces, f"c{bit}", path)
        if signal.value[-1] >= level:
            code |= 1 << bit
    ovf = int(trace(traces, "ovf", path).value[-1] >= level)
    return code, ovf


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m smd.linecode")
    parser.add_argument("file")
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--names", required=True)
    parser.add_argument("--decision-ps", type=float, default=None,
                        help="also give the front at this delay after the sampling edge")
    options = parser.parse_args(argv)
    level = options.vdd / 2
    try:
        traces = read_wrdata(options.file, options.names)
        position, t_sample = front_position(traces, level, options.file)
        code, ovf = loaded_code(traces, level, options.file)
        window = None if ovf else decision_window(traces, level, options.file, code)
        if options.decision_ps is not None:
            decided, _ = front_position(traces, level, options.file, options.decision_ps * 1e-12)
    except (MeasureError, ValueError) as error:
        print(f"smd.linecode: {error}", file=sys.stderr)
        return 1
    print(f"c_loaded = {code}")
    print(f"ovf_loaded = {ovf}")
    print(f"front_position = {position:.3f}")
    print(f"front_floor = {math.floor(position)}")
    print(f"sample_time_ps = {t_sample * 1e12:.2f}")
    if window is not None:
        print(f"decision_after_ps = {window[0] * 1e12:.2f}")
        print(f"decision_before_ps = {window[1] * 1e12:.2f}")
    if options.decision_ps is not None:
        print(f"decision_ps = {options.decision_ps:.2f}")
        print(f"front_position_decision = {decided:.3f}")
        print(f"front_floor_decision = {math.floor(decided)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
