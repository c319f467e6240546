"""Forced-carry run on transistors: the codes each pulse carried, output periods and loads."""

import argparse
import sys

import numpy as np

from smd.loopcheck import phase_errors
from smd.measure import MeasureError, crossings, read_wrdata, trace

THERMOMETER = 16
COARSE_BITS = 5


class Signals:
    """Vectors of one run, read at mid-swing."""

    def __init__(self, path, names, vdd, settle_after):
        self.path = path
        self.level = vdd / 2
        self.start = settle_after
        self.traces = read_wrdata(path, names)

    def trace(self, name):
        return trace(self.traces, name, self.path)

    def edges(self, name, edge="rise", everywhere=False):
        signal = self.trace(name)
        times = crossings(signal.time, signal.value, self.level, edge)
        return times if everywhere else times[times > self.start]

    def toggles(self, name):
        return np.sort(np.concatenate([self.edges(name, "rise"), self.edges(name, "fall")]))

    def high(self, name, times):
        signal = self.trace(name)
        return np.interp(times, signal.time, signal.value) >= self.level

    def coarse(self, times):
        value = np.zeros(len(times), dtype=int)
        for bit in range(COARSE_BITS):
            value |= self.high(f"c{bit}", times).astype(int) << bit
        return value

    def fine(self, times):
        count = np.zeros(len(times), dtype=int)
        for bit in range(THERMOMETER):
            count += self.high(f"xcore.l{bit}", times).astype(int)
        return count

    def bit_changes(self, names):
        return np.sort(np.concatenate([self.toggles(name) for name in names]))

    @property
    def end(self):
        return self.trace("ckin").time[-1]


# PULSES

def edges_per_cycle(edges, reference, period):
    """Edges of a signal in each reference cycle, the cycle placed around the signal's own
    mean phase so that an edge near the reference edge is never split between two cycles."""
    edges = np.asarray(edges, dtype=float)
    counts = np.zeros(reference.size, dtype=int)
    if edges.size == 0:
        return counts
    angle = 2 * np.pi * (edges - reference[0]) / period
    phase = np.angle(np.mean(np.exp(1j * angle))) * period / (2 * np.pi)
    for index, edge in enumerate(reference):
        centre = edge + phase
        counts[index] = np.count_nonzero((edges >= centre - period / 2) & (edges < centre + period / 2))
    return counts


def lost_and_extra(counts):
    return int(np.count_nonzero(counts == 0)), int(np.sum(np.clip(counts - 1, 0, None)))


def pm_owners(p0_rise, pm_rise, coarse_at_pm, unit):
    """Index of the p0 pulse that each pm edge belongs to.

    A pulse spends at least c units in the mirror line and less than c units and a period,
    so a pm edge belongs to the last p0 edge at least c units before it. -1 where none is.
    """
    lead = pm_rise - coarse_at_pm * unit
    return np.searchsorted(p0_rise, lead, side="right") - 1


def change_pulses(values):
    """Positions at which a per-pulse value differs from the pulse before."""
    values = np.asarray(values)
    return np.flatnonzero(values[1:] != values[:-1]) + 1


def load_margins(changes, pulse_rise, pulse_fall):
    """For each group of code bit changes, the time from the previous pulse's trailing edge to
    the first change and from the last change to the next pulse's leading edge.

    Changes are grouped by the pulse they precede. A change while a pulse is in flight gives a
    negative margin. Groups with no earlier pulse measure only the second margin.
    """
    after, before = [], []
    changes = np.asarray(changes, dtype=float)
    if changes.size == 0:
        return np.empty(0), np.empty(0)
    following = np.searchsorted(pulse_rise, changes, side="right")
    for index in np.unique(following):
        group = changes[following == index]
        if index < pulse_rise.size:
            before.append(pulse_rise[index] - group.max())
        if index > 0:
            falls = pulse_fall[pulse_fall > pulse_rise[index - 1]]
            if falls.size:
                after.append(group.min() - falls[0])
    return np.array(after), np.array(before)


def least(values):
    values = np.asarray(values, dtype=float)
    return float(values.min()) if values.size else float("nan")


def worst_magnitude(values):
    """The value of greatest magnitude, with its sign."""
    values = np.asarray(values, dtype=float)
    values = values[~np.isnan(values)]
    if values.size == 0:
        return float("nan")
    return float(values[np.argmax(np.abs(values))])


def nearest_offset(times, edges):
    """Signed time from the nearest edge to each time (positive when the time is later)."""
    edges = np.asarray(edges, dtype=float)
    if edges.size == 0:
        return np.full(len(times), np.nan)
    index = np.searchsorted(edges, times)
    before = edges[np.clip(index - 1, 0, edges.size - 1)]
    after = edges[np.clip(index, 0, edges.size - 1)]
    return np.where(np.abs(times - before) <= np.abs(times - after), times - before, times - after)


# LOADS

def loads_per_toggle(toggles, loads, end, settle):
    """Loads between each toggle and the next (or the end of the run), the loads before the
    first toggle, and whether the last toggle had time (settle) to reach its register."""
    toggles = np.asarray(toggles, dtype=float)
    loads = np.asarray(loads, dtype=float)
    bounds = np.append(toggles, np.inf)
    counts = np.array([np.count_nonzero((loads >= bounds[i]) & (loads < bounds[i + 1]))
                       for i in range(toggles.size)], dtype=int)
    early = int(np.count_nonzero(loads < toggles[0])) if toggles.size else int(loads.size)
    settled = np.ones(toggles.size, dtype=bool)
    if toggles.size:
        settled[-1] = end - toggles[-1] >= settle
    return counts, early, settled


# ANALYSIS

def analyse(path, names, vdd, period, nf, step, unit, settle_after):
    run = Signals(path, names, vdd, settle_after)

    reference = run.edges("ckin")
    if reference.size < 3:
        raise MeasureError(f"{path}: fewer than three reference edges after "
                           f"{settle_after * 1e12:.0f} ps")
    # the last reference edge may have no tree-end edge yet, but its pulse has left the mirror
    last = reference[-1]
    reference = reference[:-1]
    p0_rise = run.edges("xcore.p0", "rise", everywhere=True)
    p0_fall = run.edges("xcore.p0", "fall", everywhere=True)
    pm_rise = run.edges("xcore.pm", "rise", everywhere=True)
    pm_fall = run.edges("xcore.pm", "fall", everywhere=True)
    tree = run.edges("fbin", "rise", everywhere=True)
    if min(p0_rise.size, pm_rise.size, tree.size) == 0:
        raise MeasureError(f"{path}: no pulse at p0, pm or the tree end")

    # lost or extra pulses, each signal around its own phase in the cycle
    faults = {}
    for label, edges in (("p0", p0_rise), ("pm", pm_rise), ("tree", tree)):
        faults[label] = lost_and_extra(edges_per_cycle(edges[edges > settle_after], reference, period))
    errors = phase_errors(reference, tree, period)

    # codes each pulse carried: c when it entered the mirror, f when it left the fine stage
    pulses = p0_rise[(p0_rise > settle_after) & (p0_rise < last)]
    first = np.searchsorted(p0_rise, pulses[0])
    coarse = run.coarse(pulses)
    owners = pm_owners(p0_rise, pm_rise, run.coarse(pm_rise), unit)
    fine = np.full(pulses.size, -1)
    for index in range(pulses.size):
        own = np.flatnonzero(owners == first + index)
        if own.size == 1:
            fine[index] = run.fine(pm_rise[own])[0]
    known = fine >= 0
    if np.count_nonzero(known) < 2:
        raise MeasureError(f"{path}: fewer than two pulses with one pm edge each")
    pulses, coarse, fine = pulses[known], coarse[known], fine[known]
    code = coarse * nf + fine
    c_changes = change_pulses(coarse)
    f_changes = change_pulses(fine)
    mixed = int(np.count_nonzero(~np.isin(c_changes, f_changes)))

    # register loads while each line is empty
    c_names = [f"c{bit}" for bit in range(COARSE_BITS)]
    f_names = [f"xcore.l{bit}" for bit in range(THERMOMETER)]
    c_after, c_before = load_margins(run.bit_changes(c_names), p0_rise, p0_fall)
    f_after, f_before = load_margins(run.bit_changes(f_names), pm_rise, pm_fall)

    # the logic's step of each load, placed on the first pulse with the new c, or with the new f
    # where c is kept
    steps = np.zeros(code.size)
    positions = sorted(set(c_changes) | set(f_changes))
    clusters = []
    for position in positions:
        if clusters and position == clusters[-1][-1] + 1:
            clusters[-1].append(position)
        else:
            clusters.append([position])
    for cluster in clusters:
        carried = [position for position in cluster if position in c_changes]
        at = carried[0] if carried else cluster[0]
        steps[at] = code[cluster[-1]] - code[cluster[0] - 1]

    # output periods against the step of the codes each pulse carried, and the logic's step
    tree_window = tree[(tree > reference[0] - period / 2) & (tree < last + period / 2)]
    deviation = np.diff(tree_window) - period
    pm_index = np.searchsorted(pm_rise, tree_window, side="right") - 1
    pulse_of_pm = owners[np.clip(pm_index, 0, None)]
    pulse_position = {int(np.searchsorted(p0_rise, pulse)): position
                      for position, pulse in enumerate(pulses)}
    carried = np.full(deviation.size, np.nan)
    commanded = np.full(deviation.size, np.nan)
    for index in range(deviation.size):
        now = pulse_position.get(int(pulse_of_pm[index + 1]))
        before = pulse_position.get(int(pulse_of_pm[index]))
        if now is not None and before is not None:
            carried[index] = (code[now] - code[before]) * step
            commanded[index] = steps[now] * step
    excess = deviation - carried
    off_step = deviation - commanded

    # logic toggles and register loads
    toggles = run.toggles("upd")
    c_load = run.high("cld", toggles + 20e-12)
    ldt = run.toggles("xcore.ldt")
    f_loads = run.edges("xcore.xfr.wt", "rise")
    c_loads = run.edges("xcore.xed.gck", "fall")
    f_counts, f_early, settled = loads_per_toggle(toggles, f_loads, run.end, 4 * period)
    c_counts, c_early, _ = loads_per_toggle(toggles, c_loads, run.end, 4 * period)
    expected_c = c_load.astype(int)
    load_ok = (f_early == 0 and c_early == 0 and ldt.size == toggles.size
               and bool(np.all((f_counts == 1)[settled]))
               and bool(np.all((c_counts == expected_c)[settled])))

    # where the carry was voted: the ckdiv edge before the toggle that loaded the new c
    ckdiv = run.edges("ckdiv")
    carry = {}
    if c_changes.size:
        carry_pulse = pulses[c_changes[0]]
        toggle = toggles[toggles < carry_pulse]
        if toggle.size:
            voted = ckdiv[ckdiv < toggle[-1]]
            if voted.size:
                carry["ckdiv"] = nearest_offset(voted[-1:], pm_fall)[0]
            synced = ldt[(ldt > toggle[-1]) & (ldt < carry_pulse)]
            if synced.size:
                carry["ldt"] = nearest_offset(synced[-1:], pm_fall)[0]
            carry["upd"] = nearest_offset(toggle[-1:], pm_fall)[0]
    ckdiv_offsets = nearest_offset(ckdiv, pm_fall)

    # error at the preset codes, from the last tree-end edge of a pulse before the first load
    changed = np.union1d(c_changes, f_changes)
    before = reference < pulses[changed[0]] if changed.size else np.ones(reference.size, bool)
    preset_errors = errors[before & ~np.isnan(errors)]
    error_preset = preset_errors[-1] if preset_errors.size else np.nan

    events = sorted(
        [(time, "upd") for time in toggles] + [(time, "ldt") for time in ldt]
        + [(time, "ckdiv_rise") for time in ckdiv]
        + [(time, "c_strobe") for time in c_loads] + [(time, "f_strobe") for time in f_loads]
        + [(time, "c_bit") for time in run.bit_changes(c_names)]
        + [(time, "l_bit") for time in run.bit_changes(f_names)])

    return {
        "events": events,
        "pm_fall": pm_fall,
        "cycles": reference.size,
        "reference": reference,
        "errors": errors,
        "error_preset": error_preset,
        "pulses": pulses,
        "coarse": coarse,
        "fine": fine,
        "code": code,
        "c_changes": c_changes,
        "f_changes": f_changes,
        "mixed": mixed,
        "faults": faults,
        "c_margin_after": least(c_after),
        "c_margin_before": least(c_before),
        "f_margin_after": least(f_after),
        "f_margin_before": least(f_before),
        "deviation": deviation,
        "commanded": commanded,
        "carried": carried,
        "excess": excess,
        "off_step": off_step,
        "toggles": toggles,
        "c_load": c_load,
        "ldt_toggles": ldt.size,
        "f_counts": f_counts,
        "c_counts": c_counts,
        "f_early": f_early,
        "c_early": c_early,
        "settled": settled,
        "load_ok": load_ok,
        "carry": carry,
        "ckdiv_offsets": ckdiv_offsets,
    }


def _ps(value):
    return "nan" if np.isnan(value) else f"{value * 1e12:.2f}"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m smd.carrycheck")
    parser.add_argument("file")
    parser.add_argument("--names", required=True)
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--period", type=float, required=True, help="reference period, s")
    parser.add_argument("--nf", type=int, required=True)
    parser.add_argument("--step", type=float, required=True, help="fine step, s")
    parser.add_argument("--unit", type=float, required=True, help="coarse unit, s")
    parser.add_argument("--settle-after", type=float, default=0.0, help="ignore edges before this time, s")
    parser.add_argument("--trace", help="write one line a pulse to this file")
    options = parser.parse_args(argv)
    if options.nf < 1 or options.step <= 0 or options.unit <= 0 or options.period <= 0:
        print("smd.carrycheck: nf, step, unit and period must be positive", file=sys.stderr)
        return 1
    try:
        result = analyse(options.file, options.names, options.vdd, options.period, options.nf,
                         options.step, options.unit, options.settle_after)
    except (MeasureError, ValueError) as error:
        print(f"smd.carrycheck: {error}", file=sys.stderr)
        return 1

    code = result["code"]
    c_changes = result["c_changes"]
    print(f"cycles = {result['cycles']}")
    print(f"pulses = {code.size}")
    print(f"carries = {c_changes.size}")
    print(f"code_loads = {np.union1d(c_changes, result['f_changes']).size}")
    if c_changes.size:
        at = c_changes[0]
        print(f"carry_from_c = {result['coarse'][at - 1]}")
        print(f"carry_from_f = {result['fine'][at - 1]}")
        print(f"carry_to_c = {result['coarse'][at]}")
        print(f"carry_to_f = {result['fine'][at]}")
        f_changes = result["f_changes"]
        print(f"carry_c_pulse_ns = {result['pulses'][at] * 1e9:.4f}")
        if f_changes.size:
            nearest = f_changes[np.argmin(np.abs(f_changes - at))]
            print(f"carry_f_pulse_ns = {result['pulses'][nearest] * 1e9:.4f}")
    print(f"error_preset_ps = {_ps(result['error_preset'])}")
    print(f"mixed_pulses = {result['mixed']}")
    for label in ("p0", "pm", "tree"):
        lost, extra = result["faults"][label]
        print(f"lost_{label} = {lost}")
        print(f"extra_{label} = {extra}")
    print(f"miscounts = {int(np.count_nonzero(np.isnan(result['errors'])))}")
    print(f"c_margin_after_p0_ps = {_ps(result['c_margin_after'])}")
    print(f"c_margin_before_p0_ps = {_ps(result['c_margin_before'])}")
    print(f"f_margin_after_pm_ps = {_ps(result['f_margin_after'])}")
    print(f"f_margin_before_pm_ps = {_ps(result['f_margin_before'])}")
    print(f"period_deviation_worst_ps = {_ps(worst_magnitude(result['deviation']))}")
    print(f"period_commanded_worst_ps = {_ps(worst_magnitude(result['commanded']))}")
    print(f"period_carried_worst_ps = {_ps(worst_magnitude(result['carried']))}")
    print(f"period_excess_worst_ps = {_ps(worst_magnitude(result['excess']))}")
    off_step = worst_magnitude(result["off_step"])
    print(f"period_off_step_worst_ps = {_ps(off_step)}")
    print(f"period_off_step_steps = {abs(off_step) / options.step:.3f}")
    print(f"upd_toggles = {result['toggles'].size}")
    print(f"upd_toggles_with_c_ld = {int(np.count_nonzero(result['c_load']))}")
    print(f"ldt_toggles = {result['ldt_toggles']}")
    print(f"f_loads = {int(result['f_counts'].sum()) + result['f_early']}")
    print(f"c_loads = {int(result['c_counts'].sum()) + result['c_early']}")
    print(f"pending_toggles = {int(np.count_nonzero(~result['settled']))}")
    print(f"one_load_per_toggle = {int(result['load_ok'])}")
    for key in ("ckdiv", "ldt", "upd"):
        if key in result["carry"]:
            print(f"carry_{key}_to_pm_fall_ps = {_ps(result['carry'][key])}")
    print(f"ckdiv_to_pm_fall_least_ps = {_ps(least(np.abs(result['ckdiv_offsets'])))}")
    if options.trace:
        with open(options.trace, "w") as stream:
            stream.write("p0_ns coarse fine code\n")
            for index in range(code.size):
                stream.write(f"{result['pulses'][index] * 1e9:.4f} {result['coarse'][index]} "
                             f"{result['fine'][index]} {code[index]}\n")
            stream.write("event time_ns pm_fall_before_ps pm_fall_after_ps\n")
            pm_fall = result["pm_fall"]
            for time, name in result["events"]:
                earlier = pm_fall[pm_fall <= time]
                later = pm_fall[pm_fall > time]
                since = _ps(time - earlier[-1]) if earlier.size else "nan"
                until = _ps(later[0] - time) if later.size else "nan"
                stream.write(f"{name} {time * 1e9:.4f} {since} {until}\n")
            stream.write("tree_period_deviation_ps carried_ps commanded_ps\n")
            for index in range(result["deviation"].size):
                stream.write(f"{_ps(result['deviation'][index])} {_ps(result['carried'][index])} "
                             f"{_ps(result['commanded'][index])}\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
