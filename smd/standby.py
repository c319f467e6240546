"""Standby entry and exit on transistors: power in standby, codes held, and the exit's first
corrected tree-end edge against the model from the same start."""

import argparse
import math
import sys

import numpy as np

from smd import model
from smd.loopcheck import (bits_at, first_corrected, last_before_change, ones_at, phase_errors,
                           signal_edges)
from smd.measure import MeasureError, crossings, read_wrdata, trace

FINE_LOADS = 16
COARSE_BITS = 5
Q_BITS = 8
SECTIONS = ("xs1", "xs2")
CORRECTED = 1e-12     # s, spread allowed among the corrected edges, as in smd.powerup
LEAST_WINDOW = 4      # whole reference cycles of standby that the power is averaged over
EDGE_GUARD = 25e-12   # s either side of a crossing left out of the glitch reading
LINE_NETS = ("fbin", "xcore.pm", "cko")
WATCHED = ("ckdiv", "stby_sync", "xcore.run", "xcore.pass", "xcore.pm", "cko", "fbin")


# CODES

def coarse_names():
    return [f"c{bit}" for bit in range(COARSE_BITS)]


def fine_names():
    return [f"xcore.l{i}" for i in range(FINE_LOADS)]


def quadrature_names(section):
    return [f"xcore.xql.{section}.xr.xb{bit}.qs" for bit in range(Q_BITS)]


def q_code(p, c, f, q_off):
    units, steps = model.quadrature_code(c, f, p.nf, q_off)
    return units << 4 | steps


# START IN LOCK

def lock_codes(p, c):
    """One of the two dither codes around the detector's flip, at coarse code c or the one
    below it when the flip lies under f = 0 there. The one farther from the centre is taken,
    so that the exit pass's f = 8 moves the tree end by as much as the lock allows."""
    for coarse in (c, c - 1):
        flip = (p.period - p.offset - p.d_fix - coarse * p.unit) / p.fine_step
        dither = [f for f in (math.floor(flip), math.floor(flip) + 1) if 0 <= f <= model.LOADS]
        if dither and coarse >= 0:
            return coarse, max(dither, key=lambda f: (abs(f - model.CENTRE), f))
    raise MeasureError(f"the detector's flip lies outside the fine range at c = {c} and {c - 1}")


def state_line(p, c, f, q_off):
    """smd_ctrl_cosim state line of a loop tracking in lock at (c, f), the trim settled at
    q_off, no vote pending."""
    fine_history = sum(f << 5 * i for i in range(model.WINDOW))
    trim_history = sum((q_off & 127) << 7 * i for i in range(model.WINDOW))
    valid = (1 << model.WINDOW) - 1
    # fields in the order of the wrapper's write_state task
    fields = [model.TRACK, c, f, q_code(p, c, f, q_off), 0, 0, p.nf,
              3, 1, 0, 0, 0, 1, 1, 0, 0, 0, fine_history, 0, valid,
              q_off, 3, 1, 0, 0, 0, trim_history, 0, valid, 0, 0]
    return " ".join(str(field) for field in fields)


def locked_loop(p, c, f, q_off):
    """The model's loop as the state line starts the deck."""
    loop = model.preset_loop(p, c, f, q_off)
    logic = loop.logic
    logic.state = model.TRACK
    logic.fine_search.reversals = len(model.ACQUIRE_STEPS)
    for _ in range(model.WINDOW):
        logic.fine_window.record(f)
    logic.fine_locked = logic.lock = True
    return loop


# MODEL FROM THE SAME START

def model_exit(p, c, f, q_off, rise, fall, cycles):
    """stby set before cycle rise and cleared before cycle fall. Returns the pass cycle, the
    first corrected edge (both as reference edges of the model) and that edge's error in ps."""
    if not 0 <= rise < fall < cycles:
        raise MeasureError(f"stby cycles {rise} and {fall} do not lie in order inside {cycles}")
    loop = locked_loop(p, c, f, q_off)
    core = loop.core
    for k in range(cycles):
        if k == rise:
            core.stby = True
        if k == fall:
            core.stby = False
        loop.cycle()
    if core.passes != 1 or core.pass_cycle is None:
        raise MeasureError(f"the model ran {core.passes} passes, not the exit pass alone")
    start = core.pass_cycle
    errors = np.array(core.error[start:cycles])
    coarse = np.array(core.coarse[start:cycles])
    fine = np.array(core.fine[start:cycles])
    # the pass loads its codes for p0(P + 2), as smd.model's Core has it
    if errors.size < 4:
        raise MeasureError(f"the model's run ends {errors.size} edges after its exit pass")
    last = last_before_change(coarse, fine, 2)
    first = first_corrected(errors, last, CORRECTED * 1e12)
    return {"pass_edge": start, "corrected_edge": start + first,
            "corrected_error_ps": float(errors[first]), "corrected_edges": last - first + 1}


# TRANSISTOR RUN

def _one(edges, what, path):
    if edges.size != 1:
        raise MeasureError(f"{path}: {what} {edges.size} times, not once")
    return float(edges[0])


def _all_edges(traces, name, level, path):
    return np.sort(np.concatenate([signal_edges(traces, name, level, "rise", path),
                                   signal_edges(traces, name, level, "fall", path)]))


def glitch(traces, name, vdd, start, end, path):
    """Largest distance from its rail of a signal inside its levels between start and end,
    EDGE_GUARD either side of each crossing left out, in V."""
    signal = trace(traces, name, path)
    inside = (signal.time >= start) & (signal.time <= end)
    edges = _all_edges(traces, name, vdd / 2, path)
    for edge in edges:
        inside &= np.abs(signal.time - edge) > EDGE_GUARD
    values = signal.value[inside]
    if values.size == 0:
        return 0.0
    return float(np.max(np.where(values >= vdd / 2, vdd - values, values)))


def _average_power(traces, supply, start, end, vdd, path):
    current = trace(traces, supply, path)
    inside = (current.time >= start) & (current.time <= end)
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"{path}: no supply samples from {start * 1e9:.3f} to {end * 1e9:.3f} ns")
    mean = np.trapezoid(current.value[inside], current.time[inside]) / (end - start)
    return -mean * vdd * 1e3


def _codes_at(traces, times, level, path):
    codes = {"c": bits_at(traces, coarse_names(), times, level, path),
             "f": bits_at(traces, fine_names(), times, level, path)}
    for section in SECTIONS:
        codes[f"q_{section}"] = bits_at(traces, quadrature_names(section), times, level, path)
    return codes


def analyse(path, vdd, period, supply="i(vddc)"):
    traces = read_wrdata(path)
    level = vdd / 2
    end = trace(traces, "ckin", path).time[-1]
    reference = signal_edges(traces, "ckin", level, "rise", path)
    # the last edges may have no tree-end edge yet
    reference = reference[reference + period / 2 <= end]

    release = _one(signal_edges(traces, "rstn", level, "rise", path), "rstn rises", path)
    rise = _one(signal_edges(traces, "stby", level, "rise", path), "stby rises", path)
    fall = _one(signal_edges(traces, "stby", level, "fall", path), "stby falls", path)
    if not release < rise < fall:
        raise MeasureError(f"{path}: reset release, stby rise and stby fall are out of order")
    ckdiv = signal_edges(traces, "ckdiv", level, "rise", path)
    ckdiv = ckdiv[ckdiv > release]
    if ckdiv.size == 0:
        raise MeasureError(f"{path}: ckdiv never rises after reset release")
    # the model's first ckdiv edge, cycle 0, is the deck's first, which the logic does not see
    # in either; it is taken from this reference edge
    lead = int(np.searchsorted(reference, ckdiv[0])) - 1

    # ENTRY
    sync_rise = _one(signal_edges(traces, "stby_sync", level, "rise", path), "stby_sync rises", path)
    sync_fall = _one(signal_edges(traces, "stby_sync", level, "fall", path), "stby_sync falls", path)
    run_fall = _one(signal_edges(traces, "xcore.run", level, "fall", path), "run falls", path)
    # run falls from rtm's own synchroniser, while stby_sync reaches the logic through a flop that
    # can hold it one more cycle, so run may fall first
    if not (rise < sync_rise < fall < sync_fall and rise < run_fall < fall):
        raise MeasureError(f"{path}: stby, stby_sync and run do not follow each other")
    line_edges = np.concatenate([_all_edges(traces, name, level, path) for name in LINE_NETS])
    held = line_edges[(line_edges > rise) & (line_edges < fall)]
    if held.size == 0:
        raise MeasureError(f"{path}: no tree-end, pm or cko edge after stby rose")
    emptied = float(held.max())

    # POWER
    # Whole reference cycles from a quarter cycle after the lines' last edge to the stby edge
    edges = reference[(reference >= emptied + period / 4) & (reference < fall)]
    cycles = edges.size - 1
    if cycles < LEAST_WINDOW:
        raise MeasureError(f"{path}: {max(cycles, 0)} whole reference cycles of standby after "
                           f"the lines emptied, fewer than {LEAST_WINDOW}")
    half = cycles // 2
    result = {
        "stby_rise_ns": rise * 1e9,
        "stby_fall_ns": fall * 1e9,
        "stby_sync_rise_cycles": (sync_rise - rise) / period,
        "run_fall_cycles": (run_fall - rise) / period,
        "lines_empty_cycles": (emptied - rise) / period,
        "standby_window_cycles": cycles,
        "standby_power_mw": _average_power(traces, supply, edges[0], edges[-1], vdd, path),
        "standby_power_first_half_mw": _average_power(traces, supply, edges[0], edges[half],
                                                      vdd, path),
        "standby_power_second_half_mw": _average_power(traces, supply, edges[-1 - half],
                                                       edges[-1], vdd, path),
    }
    for name in LINE_NETS:
        toggles = _all_edges(traces, name, level, path)
        result[f"standby_edges_{name.split('.')[-1]}"] = int(np.count_nonzero(
            (toggles >= edges[0]) & (toggles <= edges[-1])))

    # LOGIC
    # in lock before stby rises, in standby before it falls, measuring at the end
    states = bits_at(traces, ["st0", "st1", "st2"], np.array([rise, fall, end]), level, path)
    lock = bits_at(traces, ["lock"], np.array([rise]), level, path)
    result["logic_state_start"] = int(states[0])
    result["logic_lock_start"] = int(lock[0])
    result["logic_state_standby"] = int(states[1])
    result["logic_state_end"] = int(states[2])
    if states[1] != model.STANDBY:
        raise MeasureError(f"{path}: the logic is in state {states[1]}, not standby, when stby "
                           "falls")

    # CODES HELD
    # At every reference edge from stby's rise to the exit pass, against the logic's pins
    passes = signal_edges(traces, "xcore.pass", level, "rise", path)
    if np.any((passes > rise) & (passes < fall)):
        raise MeasureError(f"{path}: a pass started in standby")
    exit_pass = _one(passes[passes > fall], "pass rises after stby falls", path)
    inside = reference[(reference > rise) & (reference < exit_pass)]
    codes = _codes_at(traces, inside, level, path)
    result["codes_held"] = int(all(np.all(values == values[0]) for values in codes.values()))
    logic_c = bits_at(traces, [f"cs{bit}" for bit in range(COARSE_BITS)], inside[:1], level, path)
    logic_f = bits_at(traces, [f"th{i}" for i in range(FINE_LOADS)], inside[:1], level, path)
    logic_q = bits_at(traces, [f"qc{bit}" for bit in range(Q_BITS)], inside[:1], level, path)
    result["held_c"] = int(codes["c"][0])
    result["held_f"] = int(ones_at(traces, fine_names(), inside[:1], level, path)[0])
    result["held_q"] = int(codes["q_xs1"][0])
    result["codes_match_logic"] = int(codes["c"][0] == logic_c[0] and codes["f"][0] == logic_f[0]
                                      and all(codes[f"q_{section}"][0] == logic_q[0]
                                              for section in SECTIONS))

    # EXIT
    samp_ends = signal_edges(traces, "xcore.samp", level, "fall", path)
    samp_ends = samp_ends[samp_ends > exit_pass]
    if samp_ends.size == 0:
        raise MeasureError(f"{path}: the exit pass's sample cycle does not end")
    settled = samp_ends[0] + period / 4
    pass_index = int(np.searchsorted(reference, exit_pass))
    after = reference[pass_index:]
    tree_end = signal_edges(traces, "fbin", level, "rise", path)
    errors = phase_errors(after, tree_end, period)
    coarse = bits_at(traces, coarse_names(), after, level, path)
    fine = ones_at(traces, fine_names(), after, level, path)
    start = int(np.searchsorted(after, settled))
    if start >= after.size:
        raise MeasureError(f"{path}: the run ends before the exit pass's codes are in")
    last = last_before_change(coarse, fine, start)
    try:
        first = first_corrected(errors, last, CORRECTED)
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}") from None
    if last == first:
        raise MeasureError(f"{path}: one corrected tree-end edge before the run or the codes "
                           "end, too few to show that the edges have settled")
    corrected = after[first] + errors[first]
    fall_index = int(np.searchsorted(reference, fall))
    result.update({
        "stby_to_pass_cycles": (exit_pass - fall) / period,
        "exit_pass_edge": pass_index - fall_index + 1,
        "stby_exit_corrected_edge": pass_index + first - fall_index + 1,
        "stby_exit_corrected_cycles": (corrected - fall) / period,
        "exit_corrected_error_ps": errors[first] * 1e12,
        "exit_corrected_edges": last - first + 1,
        "exit_edges_before_corrected": [round(error * 1e12, 2) for error in errors[:first]],
        "exit_pass_c": int(coarse[start]),
        "exit_pass_f": int(fine[start]),
    })

    # GLITCHES
    window = (rise - 2 * period, min(end, corrected + period))
    for name in WATCHED:
        result[f"glitch_mv_{name.split('.')[-1]}"] = glitch(traces, name, vdd, *window, path) * 1e3

    # MODEL ALIGNMENT
    result["lead"] = lead
    result["model_rise"] = int(np.searchsorted(reference, rise)) - lead
    result["model_fall"] = fall_index - lead
    result["model_cycles"] = reference.size - lead
    result["_reference"] = reference
    result["_window"] = (edges[0], edges[-1])
    return result


def model_latency(runs, c, f, q_off, result, period):
    """The model from the deck's start and stby edges with each parameter set given. Returns
    the latest first corrected edge: cycles from stby's fall, reference edges from it, its
    error in ps and the exit latency that gave it."""
    reference = result["_reference"]
    lead = result["lead"]
    fall = result["stby_fall_ns"] * 1e-9
    latest = None
    for p in runs:
        run = model_exit(p, c, f, q_off, result["model_rise"], result["model_fall"],
                         result["model_cycles"])
        edge = run["corrected_edge"] + lead
        if edge >= reference.size:
            raise MeasureError(f"the model corrects at reference edge {edge}, after the run")
        cycles = (reference[edge] + run["corrected_error_ps"] * 1e-12 - fall) / period
        found = {"cycles": cycles, "edge": edge - result["model_fall"] - lead + 1,
                 "error_ps": run["corrected_error_ps"], "exit_latency": p.exit_latency,
                 "pass_edge": run["pass_edge"] + lead}
        if latest is None or cycles > latest["cycles"]:
            latest = found
    if latest is None:
        raise MeasureError("no model parameters to compare the exit with")
    return latest


# ACTIVITY FROM A BINARY RAW FILE

def read_raw(path):
    """Vector names and values of an ngspice binary raw file of one real transient plot."""
    with open(path, "rb") as stream:
        header = {}
        names = []
        while True:
            line = stream.readline()
            if not line:
                raise MeasureError(f"{path}: no binary data")
            text = line.decode("ascii", "replace").rstrip("\n")
            if text == "Binary:":
                break
            if text.startswith("Variables:"):
                count = int(header["No. Variables"])
                for _ in range(count):
                    fields = stream.readline().decode("ascii", "replace").split()
                    names.append(fields[1])
                continue
            if ":" in text:
                key, value = text.split(":", 1)
                header[key.strip()] = value.strip()
        if "complex" in header.get("Flags", ""):
            raise MeasureError(f"{path}: complex data, not a transient")
        points = int(header["No. Points"])
        data = np.fromfile(stream, dtype="<f8", count=points * len(names))
    if data.size != points * len(names) or not names:
        raise MeasureError(f"{path}: {data.size} values, expected {points * len(names)}")
    return names, data.reshape(points, len(names))


def activity(path, vdd, start, end, prefix="xcore."):
    """Core nodes that switch between start and end: {name: crossings of half the supply}.

    A node switches when it crosses half the supply twice, or once with a swing of half the
    supply. Inner nodes of a stack that drift across it through leakage (at ss and 125 C)
    cross once by a few tens of mV and are left out.
    """
    names, data = read_raw(path)
    if names[0].lower() != "time":
        raise MeasureError(f"{path}: the first vector is {names[0]}, not time")
    time = data[:, 0]
    inside = (time >= start) & (time <= end)
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"{path}: no points from {start * 1e9:.3f} to {end * 1e9:.3f} ns")
    toggling = {}
    for index, name in enumerate(names[1:], 1):
        key = name.lower()
        if key.startswith("v(") and key.endswith(")"):
            key = key[2:-1]
        if not key.startswith(prefix) or "#" in key:
            continue
        values = data[inside, index]
        count = sum(crossings(time[inside], values, vdd / 2, edge).size for edge in ("rise", "fall"))
        if count >= 2 or (count and values.max() - values.min() >= vdd / 2):
            toggling[key] = count
    return toggling


def groups(toggling, depth=2):
    """Toggling nodes counted by their first depth levels of hierarchy."""
    counts = {}
    for name in toggling:
        parts = name.split(".")
        key = ".".join(parts[:depth]) if len(parts) > depth else name
        counts[key] = counts.get(key, 0) + 1
    return dict(sorted(counts.items()))


# COMMAND LINE

def _print(name, value):
    if isinstance(value, list):
        print(f"# {name}: {' '.join(f'{item:.2f}' for item in value) or 'none'}")
    elif isinstance(value, float):
        print(f"{name} = {value:.4f}")
    else:
        print(f"{name} = {value}")


def _plan(options):
    p = model.read_params(model.read_params_file(options.params))
    c, f = lock_codes(p, options.c)
    with open(options.state, "w") as stream:
        stream.write(state_line(p, c, f, options.q_off) + "\n")
    error = model.wrap(p.d_fix + c * p.unit + f * p.fine_step - p.period, p.period)
    exit_c = model.measure_code(p.period, p.unit, p.d_rep, p.d_samp)
    _print("lock_c", c)
    _print("lock_f", f)
    _print("lock_q", q_code(p, c, f, options.q_off))
    _print("model_lock_error_ps", error)
    _print("model_exit_c", -1 if exit_c is None else exit_c)


def _measure(options):
    result = analyse(options.file, options.vdd, options.period)
    for name, value in result.items():
        if not name.startswith("_"):
            _print(name, value)

    runs = [model.read_params(model.read_params_file(path)) for path in options.params]
    latest = model_latency(runs, options.c, options.f, options.q_off, result, options.period)
    print(f"# model: latest of exit latencies {' '.join(str(p.exit_latency) for p in runs)} is "
          f"{latest['exit_latency']}, exit pass at reference edge {latest['pass_edge']}")
    _print("model_stby_exit_corrected_cycles", latest["cycles"])
    _print("model_stby_exit_corrected_edge", latest["edge"])
    _print("model_exit_corrected_error_ps", latest["error_ps"])
    _print("stby_exit_corrected_difference_cycles",
           result["stby_exit_corrected_cycles"] - latest["cycles"])

    if options.raw:
        toggling = activity(options.raw, options.vdd, *result["_window"])
        _print("standby_toggling_nodes", len(toggling))
        if options.activity:
            with open(options.activity, "w") as stream:
                for group, count in groups(toggling).items():
                    stream.write(f"{group} {count}\n")


def _parser():
    parser = argparse.ArgumentParser(prog="python3 -m smd.standby")
    commands = parser.add_subparsers(dest="command", required=True)
    plan = commands.add_parser("plan", help="lock codes and the logic's state line for the deck")
    plan.add_argument("--params", required=True, help="model parameters of this corner")
    plan.add_argument("--c", type=int, required=True, help="coarse code of a fresh pass")
    plan.add_argument("--q-off", type=int, required=True)
    plan.add_argument("--state", required=True, help="state line file to write")
    measure = commands.add_parser("measure", help="the deck's figures and the model's")
    measure.add_argument("file")
    measure.add_argument("--vdd", type=float, required=True)
    measure.add_argument("--period", type=float, required=True, help="reference period, s")
    measure.add_argument("--params", nargs="+", required=True,
                         help="model parameters, one file for each exit latency")
    measure.add_argument("--c", type=int, required=True, help="coarse code at the start")
    measure.add_argument("--f", type=int, required=True, help="fine code at the start")
    measure.add_argument("--q-off", type=int, required=True)
    measure.add_argument("--raw", help="binary raw file of every vector, for the core's activity")
    measure.add_argument("--activity", help="file to list the core's toggling nodes in, by group")
    return parser


def main(argv=None):
    options = _parser().parse_args(argv)
    try:
        if options.command == "plan":
            _plan(options)
        else:
            _measure(options)
    except (MeasureError, model.ModelError, ValueError, IndexError, OSError) as error:
        print(f"smd.standby: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
