import math
import os
from dataclasses import replace

import cocotb
import numpy as np

from harness import Bench, plant, signed7
from smd import model
from smd.model import CTRL, CTRL_MEASURE, CTRL_OVERRIDE, CTRL_Q_EN, CODES, NF_REG, OVR_C, OVR_F, \
    OVR_Q, QCODE, STATUS

DITHER = 2 * model.TRACK_PERIOD       # reference cycles of one dither period
ENTRY_EDGES = 3                       # stby rising to STATUS reading standby, ckdiv edges
EXIT_PASS_EDGES = 4                   # stby falling to the exit pass taken, ckdiv edges
EXIT_LOCK_EDGES = 30                  # stby falling to lock, ckdiv edges
STANDBY_HELD_EDGES = 64               # ckdiv edges of the long standby


# HELPERS

def crossing(p, c):
    """Fine code at which the detector's decision flips, at coarse code c."""
    return (p.period - p.offset - p.d_fix - c * p.unit) / p.fine_step


def path_for(p, c, f):
    """d_fix that puts the detector's flip at fine code f of coarse code c."""
    return p.period - p.offset - c * p.unit - f * p.fine_step


def codes_past_lock(p, error):
    """(c, f) with the detector's input error nearest to error ps, f kept off the ends."""
    best = None
    for c in range(model.UNITS):
        for f in range(2, 15):
            e = p.d_fix + c * p.unit + f * p.fine_step - p.period + p.offset
            if best is None or abs(e - error) < abs(best[0] - error):
                best = (e, c, f)
    return best[1], best[2]


def settled_from(codes, window):
    """Index of the first code after which every code stays inside the span of the last
    window codes."""
    final = codes[-window:]
    outside = [i for i, code in enumerate(codes) if not min(final) <= code <= max(final)]
    return outside[-1] + 1 if outside else 0


async def start(bench, p, nf=None):
    """Reset, then write NF on the first edge."""
    await bench.reset(p)
    await bench.write(NF_REG, nf or p.nf)


async def override_start(bench, p, c, f, q_off=0, nf=None):
    """Reset and load (c, f, q_off) through the override registers, then release."""
    await start(bench, p, nf)
    await bench.write(OVR_C, c)
    await bench.write(OVR_F, f)
    await bench.write(OVR_Q, q_off & 127)
    await bench.write(CTRL, CTRL_Q_EN | CTRL_OVERRIDE)
    await bench.run_until(lambda record: record["state"] == model.OVERRIDE, 4)
    await bench.write(CTRL, CTRL_Q_EN)
    return bench.core.n


def fine_codes(bench, start_cycle):
    """c NF + f met by each pulse from start_cycle."""
    core = bench.core
    return [c * bench.p.nf + f for c, f in zip(core.coarse[start_cycle:], core.fine[start_cycle:])]


def carries(bench, first=0):
    """Carries seen in the RTL's codes (c moving by one with f wrapping)."""
    count = 0
    records = bench.records[first:]
    for before, after in zip(records, records[1:]):
        if after["coarse"] != before["coarse"] and before["state"] in (model.ACQUIRE, model.TRACK) \
                and after["state"] in (model.ACQUIRE, model.TRACK):
            count += 1
    return count


def mean_error(bench, cycles):
    errors = np.array(bench.core.error[-cycles:])
    return float(np.nanmean(errors))


async def lock_and_hold(bench, limit_edges, hold_edges):
    """Run to lock, then on; returns the edge of lock or None."""
    record = await bench.run_until(lambda record: record["lock"] == 1, limit_edges)
    locked = record["edge"] if record else None
    held = True
    for _ in range(hold_edges):
        held &= (await bench.edge())["lock"] == 1
    bench.check("lock held after it was declared", locked is not None and held)
    return locked


# COLD LOCK

async def cold_lock(dut, name, f_cross):
    bench = Bench(dut, name)
    p = plant()
    p = plant(d_fix=path_for(p, 9, f_cross))
    await start(bench, p)
    locked = await lock_and_hold(bench, 60, DITHER // 8 + 2)
    bench.check("lock within 400 reference cycles", locked is not None and locked * 8 <= 400,
                f"edge {locked}")
    bench.check("one measure pass", bench.core.passes == 1, f"{bench.core.passes}")
    low = math.floor(f_cross)
    final = {(c, f) for c, f in zip(bench.core.coarse[-DITHER:], bench.core.fine[-DITHER:])}
    bench.check("dithers on the two codes around the crossing", final == {(9, low), (9, low + 1)},
                f"{sorted(final)}")
    bench.check("no carry", carries(bench) == 0)
    bench.check("mean error within a step of the offset",
                abs(mean_error(bench, DITHER) + p.offset) <= p.fine_step,
                f"{mean_error(bench, DITHER):.2f} ps")
    bench.finish()


@cocotb.test()
async def cold_lock_low_end(dut):
    await cold_lock(dut, "cold_lock_low_end", 0.5)


@cocotb.test()
async def cold_lock_high_end(dut):
    await cold_lock(dut, "cold_lock_high_end", 15.5)


# ACQUISITION

async def acquisition(bench, p, error, window=DITHER):
    """Override start error ps past the detector's flip; returns the reference cycles from
    the first vote to the code staying in its final dither span."""
    c, f = codes_past_lock(p, error)
    released = await override_start(bench, p, c, f)
    passes = bench.core.passes
    await bench.run(30)
    codes = fine_codes(bench, released + 8)
    return settled_from(codes, window), bench.core.passes - passes


@cocotb.test()
async def acquisition_10ps(dut):
    bench = Bench(dut, "acquisition_10ps")
    for corner, unit, step in (("tt", plant().unit, plant().fine_step), ("ss", 17.28, 1.623),
                               ("ff", 8.68, 0.881)):
        base = plant(unit=unit, fine_step=step, nf=round(unit / step))
        p = replace(base, d_fix=path_for(base, 9, 8.5))
        cycles, passes = await acquisition(bench, p, 10.0)
        bench.check(f"{corner} step: 10 ps error in its dither span within 48 cycles",
                    cycles <= 48, f"{cycles} cycles")
        bench.check(f"{corner} step: no pass", passes == 0)
        bench.check(f"{corner} step: lock", any(record["lock"] for record in bench.records[-10:]))
        bench.note(f"{corner}: u {unit} ps, s {step} ps, NF {p.nf}, "
                   f"in its span after {cycles} cycles")
    bench.finish()


@cocotb.test()
async def acquisition_overshoot(dut):
    # +6 ps is 5.2 steps: the second step of 4 passes the crossing and the search turns back
    bench = Bench(dut, "acquisition_overshoot")
    p = plant()
    p = plant(d_fix=path_for(p, 9, 8.5))
    c, f = codes_past_lock(p, 6.0)
    released = await override_start(bench, p, c, f)
    first = len(bench.records)
    passes = bench.core.passes
    await bench.run(30)
    codes = fine_codes(bench, released + 8)
    final = codes[-DITHER:]
    bench.check("overshoots below the final span", min(codes) < min(final), f"{min(codes)}")
    bench.check("settles within 48 cycles", settled_from(codes, DITHER) <= 48,
                f"{settled_from(codes, DITHER)}")
    bench.check("no pass, no carry", bench.core.passes == passes and carries(bench, first) == 0)
    bench.finish()


@cocotb.test()
async def acquisition_carry(dut):
    # crossing at f = 19.5 of c = 9: the first step of 4 from f = 14 carries to (10, 8)
    bench = Bench(dut, "acquisition_carry")
    p = plant()
    p = plant(d_fix=path_for(p, 9, 19.5))
    released = await override_start(bench, p, 9, 14)
    first = len(bench.records)
    passes = bench.core.passes
    record = await bench.edge()
    record = await bench.edge()
    bench.check("carry inside the step of 4", (record["coarse"], record["fine"]) == (10, 18 - p.nf),
                f"({record['coarse']}, {record['fine']})")
    await bench.run(40)
    final = {(c, f) for c, f in zip(bench.core.coarse[-DITHER:], bench.core.fine[-DITHER:])}
    bench.check("locks at (10, 9/10)", final == {(10, 9), (10, 10)}, f"{sorted(final)}")
    bench.check("one carry", carries(bench, first) == 1, f"{carries(bench, first)}")
    bench.check("lock", bench.records[-1]["lock"] == 1)
    bench.check("no pass", bench.core.passes == passes and released > 0)
    bench.finish()


# TRACKING AND DRIFT

@cocotb.test()
async def tracking_lock_noiseless(dut):
    # noiseless decisions come in runs of three; lock must still be declared and held
    bench = Bench(dut, "tracking_lock_noiseless")
    p = plant()
    await start(bench, p)
    locked = await lock_and_hold(bench, 60, 25)
    bench.check("lock declared", locked is not None)
    if locked is not None:
        held = [record for record in bench.records if record["edge"] >= locked]
        bench.window("track", held[0], held[-1])
    records = bench.records[-24:]
    steps = [after["fine"] - before["fine"] for before, after in zip(records, records[1:])
             if after["fine"] != before["fine"]]
    bench.check("alternating single steps in lock", steps and all(abs(step) == 1 for step in steps)
                and all(a == -b for a, b in zip(steps, steps[1:])), f"{steps}")
    gaps = np.diff([record["edge"] for before, record in zip(records, records[1:])
                    if record["fine"] != before["fine"]])
    bench.check("one step every three votes", len(gaps) > 0 and set(gaps) == {3}, f"{gaps}")
    bench.finish()


@cocotb.test()
async def drift_ramp(dut):
    # 5 ps per 1000 cycles over 4000 cycles moves the lock point by 17 steps, through a carry
    bench = Bench(dut, "drift_ramp")
    p = plant()
    await start(bench, p)
    locked = await lock_and_hold(bench, 60, 0)
    first = len(bench.records)
    start_cycle = bench.core.n

    def ramp(core):
        core.d_fix += 0.005
        core.d_rep += 0.005
    for cycle in range(start_cycle, start_cycle + 4000):
        bench.plant_changes[cycle] = ramp
    held = True
    for _ in range(500):
        held &= (await bench.edge())["lock"] == 1
    errors = np.array(bench.core.error[start_cycle + 1:])
    worst = float(np.nanmax(np.abs(errors + p.offset))) / p.fine_step
    bench.check("locked before the ramp", locked is not None)
    bench.check("lock held through the ramp", held)
    bench.check("no pass", bench.core.passes == 1)
    bench.check("carried down once", carries(bench, first) == 1, f"{carries(bench, first)}")
    bench.check("error within 2.5 steps of the offset", worst <= 2.5, f"{worst:.2f} steps")
    bench.finish()


@cocotb.test()
async def loss_of_lock_period_step(dut):
    # the period falls from 250 to 230 ps: 17 steps late, so lock is lost after six
    # tracking steps down and a new pass measures c = floor((230 - 135.09) / 11.97) = 7
    bench = Bench(dut, "loss_of_lock_period_step")
    p = plant()
    await start(bench, p)
    await lock_and_hold(bench, 60, 0)
    step_edge = len(bench.records)

    def shorten(core):
        core.period = 230.0
    bench.plant_changes[bench.core.n] = shorten
    record = await bench.run_until(lambda record: record["lock"] == 0, 40)
    bench.check("lock lost", record is not None)
    if record is not None:
        tracked = bench.records[step_edge:record["edge"] + 1]
        downs = [after["fine"] - before["fine"] for before, after in zip(tracked, tracked[1:])
                 if after["fine"] != before["fine"]]
        bench.check("after six tracking steps down", len(downs) == 5 and all(d == -1 for d in downs),
                    f"{downs} before the edge that asks for a pass")
        bench.check("a new pass is asked for", record["meas_req"] == 1 and record["state"] == model.MEASURE)
    relocked = await bench.run_until(lambda record: record["lock"] == 1, 60)
    bench.check("relocks", relocked is not None)
    bench.check("one more pass", bench.core.passes == 2, f"{bench.core.passes}")
    bench.check("new coarse code 7", bench.records[-1]["coarse"] == 7, f"{bench.records[-1]['coarse']}")
    bench.finish()


@cocotb.test()
async def time_out_before_lock(dut):
    # the delays drift by 0.08 ps a cycle, faster than tracking follows (one step in 24
    # cycles), so the fine code never settles and the logic gives up 160 ckdiv after the pass
    bench = Bench(dut, "time_out_before_lock")
    p = plant()
    await start(bench, p)

    def ramp(core):
        core.d_fix += 0.08
        core.d_rep += 0.08
    for cycle in range(bench.core.n, bench.core.n + 8 * 180):
        bench.plant_changes[cycle] = ramp
    await bench.run(175)
    states = [record["state"] for record in bench.records]
    taken = states.index(model.ACQUIRE)
    again = [record["edge"] for record in bench.records[taken:] if record["meas_req"]]
    limit = again[0] if again else len(bench.records)
    bench.check("no lock before the time-out", not any(record["lock"] for record in bench.records[:limit]),
                f"lock at edges {bench.lock_edges()[:3]}")
    bench.check("tracking reached", model.TRACK in states)
    bench.check("new pass 160 ckdiv after the one taken", again and again[0] == taken + 160,
                f"asked at edge {again[0] if again else None}, c taken at edge {taken}")
    bench.check("second pass runs", bench.core.passes == 2, f"{bench.core.passes}")
    bench.finish()


# QUADRATURE TRIM

@cocotb.test()
async def calibration_fails(dut):
    # q_fixed 100 ps: 4q > T at every code. q_off runs to -64 and cal_fail is set; the fine
    # loop settles, and lock is reported only once the trim settles after the section is
    # made reachable again
    bench = Bench(dut, "calibration_fails")
    p = plant(q_fixed=100.0)
    await start(bench, p)
    await bench.run(60)
    last = bench.records[-1]
    bench.check("cal_fail set", last["cal_fail"] == 1)
    bench.check("q_off at -64", last["q_off"] == -64, f"{last['q_off']}")
    bench.check("no lock reported", not any(record["lock"] for record in bench.records))
    bench.check("trim not done", last["trim_done"] == 0)
    final = {f for f in bench.core.fine[-DITHER:]}
    low = math.floor(crossing(p, 9))
    bench.check("fine loop settled at the crossing", final == {low, low + 1}, f"{sorted(final)}")
    bench.check("no pass after the first", bench.core.passes == 1, f"{bench.core.passes}")
    status = await bench.read(STATUS)
    bench.check("STATUS shows cal_fail and no lock", status is not None and status & 7 == 4,
                f"{status}")

    def reachable(core):
        core.p = plant()
    bench.plant_changes[bench.core.n] = reachable
    record = await bench.run_until(lambda record: record["lock"] == 1, 260)
    bench.check("lock once the trim settles", record is not None)
    bench.check("cal_fail kept until reset", bench.records[-1]["cal_fail"] == 1)
    bench.finish()


@cocotb.test()
async def quadrature_disabled(dut):
    bench = Bench(dut, "quadrature_disabled")
    p = plant()
    await start(bench, p)
    await bench.write(CTRL, 0)
    locked = await lock_and_hold(bench, 60, 4)
    trimmed = [record["edge"] for record in bench.records if record["trim_done"]]
    bench.check("q_en low, q_trim high", bench.records[-1]["q_en"] == 0 and bench.records[-1]["q_trim"] == 1)
    bench.check("trim runs and settles", bool(trimmed))
    bench.check("lock no earlier than trim done", locked is not None and trimmed and locked >= trimmed[0])

    await start(bench, plant(q_fixed=100.0))
    await bench.write(CTRL, 0)
    await bench.run(60)
    bench.check("no lock while the trim fails", not any(record["lock"] for record in bench.records[-60:]))
    bench.finish()


# STANDBY

async def standby_run(bench, entry_f, drift, phase):
    """Lock with f near entry_f, stby for 30 cycles with the delays drifting by drift units,
    stby falling phase cycles after a ckdiv edge. Returns the errors at 8 and 350."""
    base = plant()
    p, c = model.entry_plant(base, entry_f)
    await override_start(bench, p, c, entry_f)
    locked = await bench.run_until(lambda record: record["lock"] == 1, 60)
    await bench.run(2)

    enter = bench.core.n + 3
    leave = (enter + 30) // 8 * 8 + 8 + phase + 1       # stby falls just after edge leave - 1
    bench.stby_schedule.update({enter: True, leave: False})

    def drifted(core):
        core.d_fix += drift * base.unit
        core.d_rep += drift * base.unit
    bench.plant_changes[enter + 10] = drifted
    passes = bench.core.passes
    while bench.core.n < leave + 352:
        await bench.edge()

    label = f"f {entry_f} drift {drift:+.1f} phase {phase}"
    # the logic takes stby_sync into its port register and acts on it one edge later
    inside = [record for previous, record in zip(bench.records, bench.records[1:])
              if previous["inputs"].stby_sync]
    outside = [record for record in bench.records if record["cycle"] >= leave]
    before = bench.records[bench.records.index(inside[0]) - 1] if inside else None
    bench.check(f"{label}: locked at entry", locked is not None and before["lock"] == 1)
    bench.check(f"{label}: standby holds codes, clears lock",
                inside and all(record["state"] == model.STANDBY and record["lock"] == 0
                               and (record["coarse"], record["fine"], record["upd"])
                               == (before["coarse"], before["fine"], before["upd"])
                               for record in inside))
    taken = [record for record in outside if record["state"] == model.ACQUIRE]
    measured = model.measure_code(bench.core.period, p.unit, bench.core.d_rep, p.d_samp)
    bench.check(f"{label}: one pass, c taken with f at the centre",
                bench.core.passes == passes + 1 and taken
                and (taken[0]["coarse"], taken[0]["fine"]) == (measured, 8))
    bench.check(f"{label}: q_off kept",
                taken and taken[0]["q_off"] == before["q_off"])
    bench.check(f"{label}: lock again", any(record["lock"] for record in outside))

    # edges counted from the first ckdiv edge after stby falls, which is edge 1
    relocked = next((record for record in outside if record["lock"]), None)
    lock_edges = None if relocked is None else (relocked["cycle"] - leave) // model.DIVIDE + 1
    bench.check(f"{label}: lock within {EXIT_LOCK_EDGES} ckdiv edges of stby falling",
                lock_edges is not None and lock_edges <= EXIT_LOCK_EDGES, f"{lock_edges}")
    edge = leave - 1
    return (bench.core.error[edge + 8] / base.unit, bench.core.error[edge + 350] / base.fine_step,
            lock_edges or 0)


@cocotb.test()
async def standby_exit(dut):
    bench = Bench(dut, "standby_exit")
    full = os.environ.get("LOGIC_QUICK") is None
    drifts = np.arange(-2.5, 2.51, 0.5) if full else (-2.5, 2.5)
    phases = range(8) if full else (0, 5)
    worst8 = worst350 = worst_flip = 0.0
    worst_lock = 0
    offset = plant().offset / plant().fine_step
    for entry_f in (0, 8, 16):
        for drift in drifts:
            for phase in phases:
                error8, error350, lock_edges = await standby_run(bench, entry_f, float(drift),
                                                                 phase)
                worst_lock = max(worst_lock, lock_edges)
                worst8 = max(worst8, abs(error8))
                worst350 = max(worst350, abs(error350))
                worst_flip = max(worst_flip, abs(error350 + offset))
    if full:
        model8, model350 = model.relock_sweep(plant())
        bench.check("worst errors equal the model's relock sweep",
                    math.isclose(worst8, model8, abs_tol=1e-9)
                    and math.isclose(worst350, model350, abs_tol=1e-9),
                    f"{worst8:.4f} and {worst350:.4f} against {model8:.4f} and {model350:.4f}")
    bench.check("error within one unit at cycle 8", worst8 <= 1.0, f"{worst8:.3f} units")
    bench.check("back in the dither around the detector's flip at cycle 350", worst_flip <= 1.0,
                f"{worst_flip:.3f} steps")
    bench.note(f"worst error at cycle 350 {worst350:.3f} fine steps, the detector offset of "
               f"{plant().offset} ps included; the specification's limit of 2 steps is judged "
               "on the model's relock run, not here")
    bench.note(f"lock at most {worst_lock} ckdiv edges after stby fell")
    bench.finish()


# REGISTERS

RESET_VALUES = {CTRL: 1, OVR_C: 0, OVR_F: 8, OVR_Q: 0, NF_REG: 11, STATUS: 0, CODES: 0, QCODE: 0}


@cocotb.test()
async def registers(dut):
    bench = Bench(dut, "registers")
    p = plant()
    await bench.reset(p)
    for address, value in RESET_VALUES.items():
        bench.check(f"reset value of register {address}", await bench.read(address) == value)
    for address in range(8, 16):
        bench.check(f"unmapped {address} reads zero", await bench.read(address) == 0)

    for address, data in ((NF_REG, 10), (OVR_C, 12), (OVR_F, 16), (OVR_Q, 0x7D)):
        await bench.write(address, data)
        bench.check(f"read-back of register {address}", await bench.read(address) == data)
    await bench.write(OVR_F, 5)

    # override start: codes reach the core, no vote moves them, release without a pass
    await bench.run(12)
    await bench.write(CTRL, CTRL_Q_EN | CTRL_OVERRIDE)
    bench.check("CTRL read-back", await bench.read(CTRL) == 5)
    await bench.run(4)
    record = bench.records[-1]
    bench.check("override state and codes", (record["state"], record["coarse"], record["fine"],
                                              record["q_off"]) == (model.OVERRIDE, 12, 5, -3))
    bench.check("override codes in the core", (bench.core.c, bench.core.f) == (12, 5))
    bench.check("q_code from OVR_Q", record["q_code"]
                == (lambda u, s: u << 4 | s)(*model.quadrature_code(12, 5, 10, -3)))
    bench.check("CODES shows the live codes", await bench.read(CODES) == 12 | 5 << 5)
    bench.check("QCODE shows q_code and q_off", await bench.read(QCODE)
                == record["q_code"] | (-3 & 127) << 8)
    passes = bench.core.passes
    await bench.write(CTRL, CTRL_Q_EN)
    await bench.run(2)
    bench.check("release starts acquisition", bench.records[-1]["state"] == model.ACQUIRE)
    bench.check("release needs no pass", bench.core.passes == passes)
    bench.check("acquisition moves from the override codes", bench.records[-1]["fine"] != 5)

    # forced pass: the bit reads zero, a pass runs and lock is cleared
    await lock_and_hold(bench, 60, 0)
    await bench.write(CTRL, CTRL_Q_EN | CTRL_MEASURE)
    bench.check("forced-pass bit reads zero", await bench.read(CTRL) == 1)
    bench.check("forced pass clears lock", bench.records[-1]["lock"] == 0)
    await bench.run(3)
    bench.check("forced pass runs", bench.core.passes == passes + 1, f"{bench.core.passes}")
    bench.check("STATUS state field", (await bench.read(STATUS)) >> 3 & 7 == bench.records[-1]["state"])
    bench.finish()


@cocotb.test()
async def c_ovf_during_pass(dut):
    # the first pass finds no pulse in the line (replica too long); the logic repeats it
    bench = Bench(dut, "c_ovf_during_pass")
    p = plant()
    await bench.reset(p)
    bench.core.d_rep = 400.0

    def restore(core):
        core.d_rep = p.d_rep
    bench.plant_changes[16] = restore
    await bench.write(NF_REG, p.nf)
    await bench.run(3)
    bench.check("c_ovf from the first pass", bench.core.overflows == 1)
    bench.check("STATUS bit 6 set", (await bench.read(STATUS)) >> 6 & 1 == 1)
    locked = await lock_and_hold(bench, 60, 2)
    bench.check("the pass is repeated", bench.core.passes == 2, f"{bench.core.passes}")
    bench.check("c of the second pass", bench.records[-1]["coarse"] == 9)
    bench.check("lock after the repeat", locked is not None)
    await bench.write(STATUS, 1 << 6)
    bench.check("STATUS bit 6 cleared by a write", (await bench.read(STATUS)) >> 6 & 1 == 0)
    bench.finish()


def pass_requests(bench, first=0):
    """Edges that raise meas_req, and edges that take a pass (MEASURE to ACQUIRE)."""
    records = bench.records[first:]
    requests = [record["edge"] for record in records if record["meas_req"]]
    taken = [after["edge"] for before, after in zip(records, records[1:])
             if before["state"] == model.MEASURE and after["state"] == model.ACQUIRE]
    return requests, taken


@cocotb.test()
async def c_ovf_every_pass(dut):
    # the replica is longer than the period, so every pass finds no pulse; the second empty
    # pass in a row is taken with the c that edet kept and the fine loop does the rest
    bench = Bench(dut, "c_ovf_every_pass")
    base = plant()

    # lock point at f = 5.5 of c = 0, within reach of the fine loop
    p = plant(d_rep=400.0, d_fix=path_for(base, 0, 5.5))
    await start(bench, p)
    locked = await lock_and_hold(bench, 60, DITHER // 8 + 2)
    requests, taken = pass_requests(bench)
    bench.check("reachable: lock through the fine loop", locked is not None, f"edge {locked}")
    bench.check("reachable: two passes, both empty",
                bench.core.passes == 2 and bench.core.overflows == 2,
                f"{bench.core.passes} passes, {bench.core.overflows} empty")
    bench.check("reachable: repeat asked three edges after the first request",
                requests == [1, 4], f"{requests}")
    first = bench.records[taken[0]] if taken else None
    bench.check("reachable: second empty pass taken at c = 0, f = 8",
                first is not None and (first["coarse"], first["fine"], first["c_ld"]) == (0, 8, 0),
                f"{first and (first['coarse'], first['fine'], first['c_ld'])}")
    final = {(c, f) for c, f in zip(bench.core.coarse[-DITHER:], bench.core.fine[-DITHER:])}
    bench.check("reachable: dithers on (0, 5) and (0, 6)", final == {(0, 5), (0, 6)},
                f"{sorted(final)}")
    bench.check("reachable: STATUS bit 6 set", (await bench.read(STATUS)) >> 6 & 1 == 1)
    if locked is not None:
        bench.note(f"reachable: lock at edge {locked} after two empty passes")

    # the flip moves up by 0.16 ps a cycle, faster than tracking follows, so the fine loop
    # times out; the time-out gets one empty pass and its repeat, and the repeat is taken
    p = plant(d_rep=400.0, d_fix=path_for(base, 0, 5.5))
    await start(bench, p)

    def ramp(core):
        core.d_fix -= 0.16
    for cycle in range(bench.core.n, bench.core.n + 8 * 175):
        bench.plant_changes[cycle] = ramp
    await bench.run(174)
    requests, taken = pass_requests(bench)
    timed_out = taken[0] + 160 if taken else -1
    bench.check("time-out: 160 edges after the take, then the repeat",
                requests == [1, 4, timed_out, timed_out + 3], f"requests {requests}, taken {taken}")
    bench.check("time-out: every pass empty", bench.core.passes == bench.core.overflows == 4,
                f"{bench.core.passes} passes, {bench.core.overflows} empty")
    again = bench.records[taken[1]] if len(taken) == 2 else None
    before = bench.records[taken[1] - 1] if len(taken) == 2 else None
    bench.check("time-out: repeat taken with c kept and f centred",
                again is not None and again["edge"] == timed_out + 5
                and (again["coarse"], again["fine"]) == (before["coarse"], 8)
                and again["coarse"] == again["inputs"].c_code,
                f"taken {taken}, {again and (again['coarse'], again['fine'])} after "
                f"{before and (before['coarse'], before['fine'])}")
    bench.check("time-out: no lock", not bench.lock_edges(), f"{bench.lock_edges()[:3]}")
    bench.note("time-out: passes asked at edges " + ", ".join(map(str, requests))
               + ", taken at " + ", ".join(map(str, taken)))

    # the flip lies below (0, 0): f stops at 0, the fine loop locks at the end, six steps
    # down there lose lock, and the two passes come round again
    p = plant(d_rep=400.0, d_fix=270.0)
    await start(bench, p)
    await bench.run(200)
    requests, taken = pass_requests(bench)
    pairs = zip(requests[::2], requests[1::2])
    bench.check("out of reach: one repeat per request, then a take",
                len(requests) >= 4 and len(taken) == len(requests) // 2
                and all(second == first + 3 for first, second in pairs),
                f"requests {requests[:8]}, taken {taken[:4]}")
    bench.check("out of reach: every pass empty, one per request",
                bench.core.passes == bench.core.overflows == len(requests),
                f"{bench.core.passes} passes, {bench.core.overflows} empty, "
                f"{len(requests)} requests")
    after_take = bench.records[taken[0]:] if taken else []
    outside = max((len(run) for run in "".join(
        "x" if record["state"] in (model.START, model.MEASURE) else " "
        for record in after_take).split()), default=0)
    bench.check("out of reach: at most five edges at a time in passes after the first take",
                taken and outside <= 5, f"{outside} edges")
    codes = {(record["coarse"], record["fine"]) for record in bench.records
             if record["state"] == model.ACQUIRE}
    bench.check("out of reach: f runs down to (0, 0)", codes == {(0, 8), (0, 4), (0, 0)},
                f"{sorted(codes)}")
    spacing = ", ".join(str(int(edges)) for edges in sorted(set(np.diff(taken))))
    share = sum(record["lock"] for record in bench.records) / len(bench.records)
    bench.note(f"out of reach: a take every {spacing} edges, lock reported on {share:.0%} "
               "of the edges, at (0, 0)")
    bench.finish()


@cocotb.test()
async def bad_register_writes(dut):
    bench = Bench(dut, "bad_register_writes")
    p = plant()
    await start(bench, p)
    before = {address: await bench.read(address) for address in (CTRL, OVR_C, OVR_F, OVR_Q, NF_REG)}
    for address, data in ((9, 0xFFFF), (15, 0x0004), (8, 0x0001), (NF_REG, 0), (NF_REG, 17),
                          (NF_REG, 12), (NF_REG, 16), (OVR_F, 17), (OVR_F, 0x0021)):
        await bench.write(address, data)
    after = {address: await bench.read(address) for address in before}
    bench.check("refused writes change nothing", after == before, f"{before} to {after}")
    for address in (8, 9, 15):
        bench.check(f"unmapped {address} reads zero", await bench.read(address) == 0)
    locked = await lock_and_hold(bench, 60, 2)
    bench.check("the loop locks as usual", locked is not None)
    bench.check("NF still 10", bench.model.nf == 10 and await bench.read(NF_REG) == 10)
    bench.finish()



@cocotb.test()
async def nf_beyond_decode(dut):
    # a quadrature section decodes step codes 0 to 10, so NF stops at 11
    bench = Bench(dut, "nf_beyond_decode")
    p = plant()
    await start(bench, p)
    await bench.write(NF_REG, model.SECTION_STEPS)
    bench.check("NF 11 taken", await bench.read(NF_REG) == model.SECTION_STEPS)
    for data in range(model.SECTION_STEPS + 1, 17):
        await bench.write(NF_REG, data)
        bench.check(f"NF {data} refused, 11 kept",
                    bench.model.nf == model.SECTION_STEPS
                    and await bench.read(NF_REG) == model.SECTION_STEPS)
    await bench.write(NF_REG, p.nf)
    for data in (12, 16):
        await bench.write(NF_REG, data)
        bench.check(f"NF {data} refused, {p.nf} kept",
                    bench.model.nf == p.nf and await bench.read(NF_REG) == p.nf)
    locked = await lock_and_hold(bench, 60, 4)
    bench.check("the loop locks", locked is not None)
    steps = {record["q_code"] & 15 for record in bench.records}
    bench.check("every quadrature step code within the decode",
                max(steps) < model.SECTION_STEPS, f"step codes {sorted(steps)}")
    bench.finish()

# OVERRIDE CLEARED IN STANDBY

async def override_cleared_in_standby(bench, q_off):
    """Lock, enter override at (9, 8, q_off) with two trim votes towards the near end of
    q_off kept, raise stby, clear the override bit in standby and let stby fall just after
    a ckdiv edge. Returns the records from the clear and the index of the edge that stby
    falls after."""
    p = plant()
    await start(bench, p)
    locked = await lock_and_hold(bench, 60, 2)
    bench.check("locked before override", locked is not None)
    await bench.write(OVR_C, 9)
    await bench.write(OVR_F, 8)
    await bench.write(OVR_Q, q_off & 127)

    # noiseless votes come in runs of three, so the write's edge takes the second of a run
    toward_end = [-1 if q_off < 0 else 1]
    await bench.run_until(lambda record: bench.model.trim_search.votes == toward_end, 12)
    await bench.write(CTRL, CTRL_Q_EN | CTRL_OVERRIDE)
    bench.check("two trim votes towards the end kept at override entry",
                bench.model.trim_search.votes == 2 * toward_end,
                f"{bench.model.trim_search.votes}")
    await bench.run_until(lambda record: record["state"] == model.OVERRIDE, 4)
    await bench.run(2)
    bench.check("override codes loaded", (bench.records[-1]["coarse"], bench.records[-1]["fine"],
                                          bench.records[-1]["q_off"]) == (9, 8, q_off))

    bench.stby_schedule[bench.core.n + 1] = True
    await bench.run_until(lambda record: record["state"] == model.STANDBY, 4)
    await bench.run(1)
    cleared = len(bench.records)
    await bench.write(CTRL, CTRL_Q_EN)
    status = await bench.read(STATUS)
    bench.check("STATUS reads trim not done once override is cleared",
                status is not None and status >> 1 & 1 == 0, f"{status}")
    await bench.run(2)

    bench.stby_schedule[bench.core.n + 1] = False
    fall = len(bench.records)
    await bench.run(60)
    return bench.records[cleared:], fall


def trim_moves(records):
    """q_off steps between consecutive records, zero steps left out."""
    return [after["q_off"] - before["q_off"] for before, after in zip(records, records[1:])
            if after["q_off"] != before["q_off"]]


async def override_cleared_checks(bench, q_off):
    records, fall = await override_cleared_in_standby(bench, q_off)
    after = bench.records[fall:]
    moves = trim_moves(after)
    toward = 4 if q_off < 0 else -4
    first_turn = next((i for i, move in enumerate(moves) if move * toward < 0), len(moves))
    bench.check("cal_fail stays clear", not any(record["cal_fail"] for record in bench.records),
                f"set at edge {next((r['edge'] for r in bench.records if r['cal_fail']), None)}")
    bench.check("trim moves after the exit start with steps of 4",
                first_turn > 0 and all(move == toward for move in moves[:first_turn]),
                f"{moves[:first_turn + 2]}")
    done = next((record["edge"] for record in records if record["trim_done"]), None)
    steps_before = len(trim_moves([record for record in after if done is None
                                   or record["edge"] <= done]))
    bench.check("trim_done reads 0 from the clear until the trim settles again",
                done is not None and done >= fall and steps_before >= model.WINDOW,
                f"trim_done again at edge {done}, {steps_before} trim steps after the exit, "
                f"stby fell after edge {fall}")
    locked = next((record["edge"] for record in after if record["lock"]), None)
    bench.check(f"lock within {EXIT_LOCK_EDGES} ckdiv edges of the exit",
                locked is not None and locked - fall <= EXIT_LOCK_EDGES,
                f"lock {None if locked is None else locked - fall} edges after the exit")
    bench.note(f"OVR_Q {q_off:+d}: lock {None if locked is None else locked - fall} edges after "
               f"stby fell, trim moves {moves[:first_turn + 3]}, trim done "
               f"{None if done is None else done - fall} edges after, cal_fail "
               f"{bench.records[-1]['cal_fail']}")
    bench.finish()


@cocotb.test()
async def override_cleared_in_standby_low(dut):
    await override_cleared_checks(Bench(dut, "override_cleared_in_standby_low"), -63)


@cocotb.test()
async def override_cleared_in_standby_high(dut):
    await override_cleared_checks(Bench(dut, "override_cleared_in_standby_high"), 63)


# STANDBY REGISTER SEQUENCE


def stby_after(bench, level, phase):
    """stby changes just after reference edge phase of the next ckdiv period, so that the
    next bench edge still sees the old level."""
    bench.stby_schedule[bench.core.n + phase + 1] = level


async def edges_until(bench, condition, limit):
    """Edges run until condition(record) holds, counted from the first; None at the limit."""
    for count in range(1, limit + 1):
        if condition(await bench.edge()):
            return count
    return None


async def status_fields(bench):
    status = await bench.read(STATUS)
    return {"lock": status & 1, "trim_done": status >> 1 & 1, "cal_fail": status >> 2 & 1,
            "state": status >> 3 & 7}


def core_codes(bench):
    core = bench.core
    return core.c, core.f, core.q_units << 4 | core.q_steps


async def enter_standby(bench, phase, label):
    """Raise stby and wait for STATUS to read standby; the STATUS, CODES and QCODE read
    there, or None."""
    stby_after(bench, True, phase)
    await bench.edge()
    entered = await edges_until(bench, lambda record: record["state"] == model.STANDBY,
                                ENTRY_EDGES)
    bench.check(f"{label}: STATUS reads standby within {ENTRY_EDGES} ckdiv edges of stby rising",
                entered is not None, f"phase {phase}")
    if entered is None:
        return None
    status = await status_fields(bench)
    bench.check(f"{label}: lock reads 0 in standby", status["lock"] == 0)
    return status, await bench.read(CODES), await bench.read(QCODE)


async def hold_standby(bench, kept, edges, label, writes=()):
    """Stay in standby for edges ckdiv edges, with the given register writes first, and check
    that the kept codes neither change nor load."""
    codes, qcode = kept[1], kept[2]
    upd = bench.records[-1]["upd"]
    core = core_codes(bench)
    passes = bench.core.passes
    for write in writes:
        await bench.write(*write)
    for _ in range(edges - len(writes)):
        await bench.edge()
    held = bench.records[-edges:]
    bench.check(f"{label}: state standby and lock 0 throughout",
                all(record["state"] == model.STANDBY and record["lock"] == 0 for record in held))
    bench.check(f"{label}: CODES and QCODE kept",
                (await bench.read(CODES), await bench.read(QCODE)) == (codes, qcode))
    bench.check(f"{label}: no code load and no pass in standby",
                all(record["upd"] == upd and record["meas_req"] == 0 for record in held)
                and bench.core.passes == passes)
    bench.check(f"{label}: the core's registers keep the codes", core_codes(bench) == core,
                f"{core_codes(bench)} against {core}")


async def leave_standby(bench, phase, label, state=model.ACQUIRE):
    """Lower stby and follow the exit through measure to state; returns the edges from stby
    falling to the pass taken, and the record of that edge."""
    stby_after(bench, False, phase)
    await bench.edge()
    left = await edges_until(bench, lambda record: record["state"] != model.STANDBY, 3)
    bench.check(f"{label}: measure within three ckdiv edges of stby falling",
                left is not None and bench.records[-1]["state"] == model.MEASURE,
                f"phase {phase}, {left}")
    taken = await edges_until(bench, lambda record: record["state"] != model.MEASURE, 2)
    record = bench.records[-1]
    total = (left or 0) + (taken or 0)
    bench.check(f"{label}: the exit pass is taken within {EXIT_PASS_EDGES} edges of stby falling",
                taken is not None and record["state"] == state and total <= EXIT_PASS_EDGES,
                f"phase {phase}, state {record['state']}, edge {total}")
    return total, record


@cocotb.test()
async def standby_register_sequence(dut):
    bench = Bench(dut, "standby_register_sequence")
    p = plant()
    worst_taken = worst_lock = 0
    for phase in range(model.DIVIDE):
        exit_phase = (phase + 3) % model.DIVIDE
        label = f"phase {phase}"
        await start(bench, p)
        await lock_and_hold(bench, 60, 2)
        before = await status_fields(bench)
        bench.check(f"{label}: lock and tracking before entry",
                    before["lock"] == 1 and before["state"] == model.TRACK, f"{before}")

        # entry
        kept = await enter_standby(bench, phase, label)
        if kept is None:
            continue
        q_off = signed7(kept[2] >> 8)

        # writes in standby: forced pass ignored, q_en and c_ovf seen as written
        await hold_standby(bench, kept, 6, label,
                           ((CTRL, CTRL_Q_EN | CTRL_MEASURE), (STATUS, model.STATUS_OVF_SEEN)))
        bench.check(f"{label}: CTRL reads q_en, forced-pass bit 0", await bench.read(CTRL) == 1)
        bench.check(f"{label}: STATUS bit 6 cleared", (await bench.read(STATUS)) >> 6 & 1 == 0)

        # exit
        fall = len(bench.records)
        taken, record = await leave_standby(bench, exit_phase, label)
        measured = model.measure_code(bench.core.period, p.unit, bench.core.d_rep, p.d_samp)
        bench.check(f"{label}: c of the exit pass, f at the centre, q_off kept",
                    (record["coarse"], record["fine"], record["q_off"]) == (measured, 8, q_off),
                    f"{(record['coarse'], record['fine'], record['q_off'])}")
        locked = await edges_until(bench, lambda record: record["lock"] == 1, EXIT_LOCK_EDGES)
        if locked is not None:
            locked += taken
        bench.check(f"{label}: lock within {EXIT_LOCK_EDGES} ckdiv edges of stby falling",
                    locked is not None and locked <= EXIT_LOCK_EDGES, f"{locked}")
        status = await status_fields(bench)
        bench.check(f"{label}: STATUS reads lock and trim done after the exit",
                    status["lock"] == 1 and status["trim_done"] == 1, f"{status}")
        worst_taken = max(worst_taken, taken)
        worst_lock = max(worst_lock, locked or 0)
    bench.note(f"q_en on: exit pass taken at most {worst_taken} edges, lock at most "
               f"{worst_lock} edges after stby fell")

    # quadrature clock off in standby, on again after lock
    await start(bench, p)
    await lock_and_hold(bench, 60, 2)
    kept = await enter_standby(bench, 5, "q_en off")
    if kept is not None:
        await hold_standby(bench, kept, 4, "q_en off", ((CTRL, 0),))
        bench.check("q_en off: CTRL reads 0, q_en low, q_trim high",
                    await bench.read(CTRL) == 0
                    and (bench.records[-1]["q_en"], bench.records[-1]["q_trim"]) == (0, 1))
        first = len(bench.records)
        taken, record = await leave_standby(bench, 2, "q_en off")
        locked = await edges_until(bench, lambda record: record["lock"] == 1,
                                   EXIT_LOCK_EDGES - taken)
        bench.check(f"q_en off: lock within {EXIT_LOCK_EDGES} ckdiv edges of stby falling",
                    locked is not None, f"{locked}")
        bench.check("q_en off: q_en stays low through the exit",
                    all(record["q_en"] == 0 for record in bench.records[first:]))
        await bench.write(CTRL, CTRL_Q_EN)
        bench.check("q_en on again on the edge of the write, lock kept",
                    (bench.records[-1]["q_en"], bench.records[-1]["lock"]) == (1, 1))
        bench.note(f"q_en off: lock {None if locked is None else locked + taken} edges after "
                   "stby fell")

    # entry while a forced pass runs: the pass is dropped, and the exit pass sets the codes
    # of the logic and the lines alike
    worst_lock = 0
    differed, empty = [], []
    for phase in range(model.DIVIDE):
        label = f"entry in a pass, phase {phase}"
        await start(bench, p)
        await lock_and_hold(bench, 60, 2)
        stby_after(bench, True, phase)
        await bench.write(CTRL, CTRL_Q_EN | CTRL_MEASURE)
        await bench.run_until(lambda record: record["state"] == model.STANDBY, ENTRY_EDGES)
        await bench.run(4)
        codes = await bench.read(CODES)
        if (codes & 31, codes >> 5) != core_codes(bench)[:2]:
            differed.append(phase)
        if (await bench.read(STATUS)) >> 6 & 1:
            empty.append(phase)
        taken, record = await leave_standby(bench, (phase + 5) % model.DIVIDE, label)
        bench.check(f"{label}: the lines hold the logic's codes after the exit pass",
                    core_codes(bench)[:2] == (record["coarse"], record["fine"]),
                    f"{core_codes(bench)} against {codes_of(record)}")
        locked = await edges_until(bench, lambda record: record["lock"] == 1,
                                   EXIT_LOCK_EDGES - taken)
        bench.check(f"{label}: lock within {EXIT_LOCK_EDGES} ckdiv edges of stby falling",
                    locked is not None)
        worst_lock = max(worst_lock, (locked or 0) + taken)
    bench.note(f"entry in a pass: lock at most {worst_lock} edges after stby fell; CODES "
               f"differed from the lines in standby at phases {differed}, STATUS bit 6 set "
               f"at phases {empty}")

    # NF written in standby takes effect with the exit pass
    await start(bench, p)
    await lock_and_hold(bench, 60, 2)
    kept = await enter_standby(bench, 1, "NF")
    if kept is not None:
        await hold_standby(bench, kept, 4, "NF", ((NF_REG, p.nf - 1),))
        bench.check("NF: reads the new value in standby", await bench.read(NF_REG) == p.nf - 1)
        taken, record = await leave_standby(bench, 6, "NF")
        q_off = signed7(kept[2] >> 8)
        units, steps = model.quadrature_code(record["coarse"], 8, p.nf - 1, q_off)
        bench.check("NF: the exit pass loads q_code of the new NF",
                    record["q_code"] == units << 4 | steps, f"{record['q_code']}")
        locked = await edges_until(bench, lambda record: record["lock"] == 1,
                                   EXIT_LOCK_EDGES - taken)
        bench.check(f"NF: lock within {EXIT_LOCK_EDGES} ckdiv edges of stby falling",
                    locked is not None, f"{locked}")
    bench.finish()


@cocotb.test()
async def standby_held(dut):
    # a long standby with nothing written: codes and lock state hold, then a plain exit
    bench = Bench(dut, "standby_held")
    p = plant()
    await start(bench, p)
    await lock_and_hold(bench, 60, 2)
    kept = await enter_standby(bench, 3, "held")
    if kept is not None:
        first = bench.records[-1]
        await hold_standby(bench, kept, STANDBY_HELD_EDGES, "held")
        taken, record = await leave_standby(bench, 6, "held")
        # the first edge of leave_standby is the last before stby falls
        last = bench.records[-1 - taken]
        bench.check("held: the window ends on the last edge of standby with stby high",
                    last["state"] == model.STANDBY and last["inputs"].stby_sync)
        bench.window("standby", first, last)
        locked = await edges_until(bench, lambda record: record["lock"] == 1,
                                   EXIT_LOCK_EDGES - taken)
        bench.check(f"held: lock within {EXIT_LOCK_EDGES} ckdiv edges of stby falling",
                    locked is not None, f"{locked}")
    bench.finish()


async def enter_override(bench, c, f, q_off):
    for address, data in ((OVR_C, c), (OVR_F, f), (OVR_Q, q_off & 127)):
        await bench.write(address, data)
    await bench.write(CTRL, CTRL_Q_EN | CTRL_OVERRIDE)


def codes_of(record):
    return record["coarse"], record["fine"], record["q_off"]


@cocotb.test()
async def standby_override_sequence(dut):
    bench = Bench(dut, "standby_override_sequence")
    p = plant()

    # override set before entry and held across standby, OVR_F rewritten there
    await start(bench, p)
    await lock_and_hold(bench, 60, 2)
    await enter_override(bench, 9, 12, 5)
    entered = await edges_until(bench, lambda record: record["state"] == model.OVERRIDE, 1)
    override_from = len(bench.records) - 1
    bench.check("held: override one edge after the write, its codes loaded",
                entered is not None and codes_of(bench.records[-1]) == (9, 12, 5),
                f"{codes_of(bench.records[-1])}")
    status = await status_fields(bench)
    bench.check("held: STATUS reads trim not done with q_off from OVR_Q",
                (status["state"], status["lock"], status["trim_done"]) == (model.OVERRIDE, 0, 0),
                f"{status}")
    kept = await enter_standby(bench, 4, "held")
    if kept is not None:
        bench.check("held: the override codes are kept", kept[1] == 9 | 12 << 5)
        bench.check("held: trim not done in standby", kept[0]["trim_done"] == 0, f"{kept[0]}")
        await hold_standby(bench, kept, 4, "held", ((OVR_F, 10),))
        bench.check("held: OVR_F and CTRL read as written",
                    await bench.read(OVR_F) == 10 and await bench.read(CTRL) == 5)
        taken, record = await leave_standby(bench, 0, "held", model.OVERRIDE)
        bench.check("held: the exit pass is followed by the override codes, c loaded",
                    codes_of(record) == (9, 10, 5) and record["c_ld"] == 1,
                    f"{codes_of(record)}, c_ld {record['c_ld']}")
        await bench.run(2)
        bench.check("held: the core holds the override codes", bench.core.c == 9
                    and bench.core.f == 10, f"{(bench.core.c, bench.core.f)}")
        status = await status_fields(bench)
        bench.check("held: STATUS reads override, no lock, trim not done",
                    (status["state"], status["lock"], status["trim_done"])
                    == (model.OVERRIDE, 0, 0), f"{status}")
        bench.check("held: lock and trim done 0 from the override entry on",
                    all(record["lock"] == 0 and record["trim_done"] == 0
                        for record in bench.records[override_from:]))
        await bench.write(CTRL, CTRL_Q_EN)
        released = await edges_until(bench, lambda record: record["state"] == model.ACQUIRE, 1)
        bench.check("held: release starts acquisition on the next edge, no pass",
                    released is not None and bench.records[-1]["meas_req"] == 0)
        locked = await edges_until(bench, lambda record: record["lock"] == 1, 60)
        bench.check("held: lock after the release", locked is not None)
        bench.note(f"held: lock {locked} edges after the release from (9, 10, +5)")

    # override set in standby: the codes stay until the exit pass, then the override's
    await start(bench, p)
    await lock_and_hold(bench, 60, 2)
    kept = await enter_standby(bench, 7, "set in standby")
    if kept is not None:
        await hold_standby(bench, kept, 6, "set in standby",
                           ((OVR_C, 8), (OVR_F, 3), (OVR_Q, -6 & 127),
                            (CTRL, CTRL_Q_EN | CTRL_OVERRIDE)))
        taken, record = await leave_standby(bench, 3, "set in standby", model.OVERRIDE)
        bench.check("set in standby: override codes after the exit pass",
                    codes_of(record) == (8, 3, -6), f"{codes_of(record)}")

    # override set and cleared in standby: the exit is a plain one
    await start(bench, p)
    await lock_and_hold(bench, 60, 2)
    kept = await enter_standby(bench, 2, "cleared in standby")
    if kept is not None:
        await hold_standby(bench, kept, 6, "cleared in standby",
                           ((OVR_C, 8), (OVR_F, 3), (CTRL, CTRL_Q_EN | CTRL_OVERRIDE),
                            (CTRL, CTRL_Q_EN)))
        status = await status_fields(bench)
        bench.check("cleared in standby: trim done reads 0 after the clear",
                    status["trim_done"] == 0, f"{status}")
        taken, record = await leave_standby(bench, 5, "cleared in standby")
        measured = model.measure_code(bench.core.period, p.unit, bench.core.d_rep, p.d_samp)
        bench.check("cleared in standby: c of the exit pass, f at the centre, q_off kept",
                    codes_of(record) == (measured, 8, signed7(kept[2] >> 8)),
                    f"{codes_of(record)}")
        locked = await edges_until(bench, lambda record: record["lock"] == 1,
                                   EXIT_LOCK_EDGES - taken)
        bench.check(f"cleared in standby: lock within {EXIT_LOCK_EDGES} ckdiv edges of stby "
                    "falling", locked is not None)
        bench.note(f"cleared in standby: lock {None if locked is None else locked + taken} "
                   "edges after stby fell")
    bench.finish()
