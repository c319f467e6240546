from dataclasses import replace

import numpy as np
import pytest

from smd import model
from smd.model import Core, Logic, LogicOutputs, Loop, ModelError, Params, Search, Window

# c = floor((250 - 100 + 10) / 14) = 11 and e(f) = 85.8 + 11 * 14 + 1.4 f - 250 = 1.4 f - 10.2,
# zero between f = 7 and f = 8. The quadrature section at c = 11, NF = 10 is 4q = 251.6 ps at
# q_off = 0 (code (2, 9)) and 247.3 ps at q_off = -1 (code (2, 8)).
QUIET = Params(period=250.0, unit=14.0, fine_step=1.4, nf=10, d_fix=85.8, d_rep=100.0,
               d_samp=10.0, offset=0.0, noise=0.0, q_fixed=31.7, q_unit=10.7, q_step=1.09,
               trim_overhead=0.0, q_off_start=0, exit_latency=3, request_latency=3,
               code_latency=3, ckdiv_phase=0)


def changes(loop):
    """(cycle, c, f) wherever the codes met by p0(n) change."""
    coarse, fine = loop.core.coarse, loop.core.fine
    return [(n, coarse[n], fine[n]) for n in range(1, loop.n)
            if (coarse[n], fine[n]) != (coarse[n - 1], fine[n - 1])]


def edges(loop, cycles):
    """Run the loop and keep (edge, logic state, c, f, q_off, lock) at every ckdiv edge."""
    rows = []
    for _ in range(cycles):
        n = loop.n
        loop.cycle()
        if loop.core.is_ckdiv(n):
            logic = loop.logic
            rows.append((n, logic.state, logic.coarse, logic.fine, logic.q_off, logic.lock))
    return rows


# EQUATIONS

def test_wrap():
    assert model.wrap(260.0, 250.0) == pytest.approx(10.0)
    assert model.wrap(-130.0, 250.0) == pytest.approx(120.0)
    assert model.wrap(-3.0, 250.0) == pytest.approx(-3.0)
    assert model.wrap(125.0, 250.0) == pytest.approx(-125.0)


def test_measure_code():
    assert model.measure_code(250.0, 14.0, 100.0, 10.0) == 11
    assert model.measure_code(250.0, 7.0, 100.0, 10.0) == 22
    assert model.measure_code(333.3, 14.0, 100.0, 10.0) == 17
    assert model.measure_code(250.0, 4.0, 100.0, 10.0) is None
    assert model.measure_code(80.0, 14.0, 100.0, 10.0) is None


def test_fine_step_carries_and_wraps_by_nf():
    assert model.fine_step(5, 7, 1, 11) == (5, 8, False)
    assert model.fine_step(5, 7, -1, 11) == (5, 6, False)
    assert model.fine_step(5, 16, 1, 11) == (6, 6, True)
    assert model.fine_step(5, 0, -1, 11) == (4, 10, True)
    assert model.fine_step(31, 16, 1, 11) == (31, 16, False)
    assert model.fine_step(0, 0, -1, 11) == (0, 0, False)


def test_carry_inside_a_step_of_four():
    # f = 15 up by 4 gives c + 1 and f = 19 - NF
    assert model.fine_step(5, 15, 4, 11) == (6, 8, True)
    assert model.fine_step(5, 15, 4, 10) == (6, 9, True)
    assert model.fine_step(5, 1, -4, 10) == (4, 7, True)
    assert model.fine_step(5, 13, 2, 10) == (5, 15, False)
    assert model.fine_step(31, 15, 4, 10) == (31, 16, False)
    assert model.fine_step(0, 2, -4, 10) == (0, 0, False)


def test_carry_moves_the_delay_by_the_step_only():
    u, s, NF = 14.3, 1.3, 11
    for c, f, step in ((5, 16, 1), (5, 0, -1), (5, 15, 4), (5, 2, -4), (5, 16, 2)):
        c2, f2, carry = model.fine_step(c, f, step, NF)
        assert carry
        assert (c2 * u + f2 * s) - (c * u + f * s) == pytest.approx(step * s, abs=0.1)


def test_quadrature_code():
    assert model.quadrature_code(11, 8, 10, 0) == (2, 9)         # floor(118 / 4) = 29
    assert model.quadrature_code(11, 8, 10, -1) == (2, 8)
    assert model.quadrature_code(11, 8, 11, 3) == (3, 2)         # floor(129 / 4) + 3 = 35
    assert model.quadrature_code(11, 8, 10, -40) == (0, 0)
    assert model.quadrature_code(31, 16, 10, 63) == (14, 4)       # 81 + 63 = 144
    assert model.quadrature_code(31, 16, 4, 63) == (15, 3)        # 35 + 63 past 16 NF - 1
    assert model.section_delay(QUIET, 2, 9) == pytest.approx(62.91)
    assert model.section_delay(QUIET, 2, 15) == model.section_delay(QUIET, 2, 10)   # no load past 10


def test_thermometer_count():
    assert model.thermometer_count(0) == 0
    assert model.thermometer_count(0b111) == 3
    assert model.thermometer_count(0xFFFF) == 16
    assert model.thermometer_count(model.thermometer(11)) == 11
    for bad in (0b101, 0b110, 1 << 16, -1, None):
        assert model.thermometer_count(bad) is None


# SEARCH AND WINDOW

def test_search_steps_four_two_one_then_tracks():
    search = Search()
    assert [search.vote(late) for late in (True, True, False, False, True)] == [-4, -4, 2, 2, -1]
    assert not search.tracking
    assert search.vote(False) == 1          # third reversal: one step, then tracking
    assert search.tracking
    assert [search.vote(late) for late in (True, True, True)] == [0, 0, -1]


def test_tracking_steps_by_majority_of_three():
    search = Search()
    search.reversals = 3
    assert [search.vote(late) for late in (True, False, True)] == [0, 0, -1]
    assert [search.vote(late) for late in (False, False, True)] == [0, 0, 1]
    assert [search.vote(late) for late in (False, True, True)] == [0, 0, -1]


def test_window_needs_six_steps_within_three():
    window = Window()
    for f in (8, 7, 6, 5, 4):
        window.record(f)
    assert not window.settled       # five steps
    window.record(3)
    assert not window.settled       # 8 ... 3 spans five
    window.record(4)
    assert not window.settled       # 7 6 5 4 3 4 spans four
    window.record(5)
    assert window.settled           # 6 5 4 3 4 5


def test_carry_in_window_blocks_settling():
    window = Window()
    window.record(6, True)
    for f in (7, 6, 7, 6, 7):
        window.record(f)
    assert not window.settled
    window.record(6)
    assert window.settled


# CORE

def drive(core, cycles, outputs=None, at=0):
    """Run the core, applying outputs on the ckdiv edge of cycle at."""
    seen = {}
    for _ in range(cycles):
        if core.is_ckdiv(core.n):
            seen[core.n] = core.outputs()
            if core.n == at and outputs is not None:
                core.apply(outputs)
        core.cycle()
    return seen


def test_core_pass_timing():
    # request on edge 0: pass cycle 3, pass_done low from edge 3 to 5, codes from p0(5)
    core = Core(QUIET, reset=False)
    core.apply(LogicOutputs(meas_req=True, run_req=True))
    done = []
    for _ in range(12):
        done.append(core.pass_done)
        core.cycle()
    assert done[:9] == [True, True, True, False, False, False, True, True, True]
    assert core.passes == 1 and not core.c_ovf
    assert core.coarse[4] == 0 and core.coarse[5] == 11
    assert core.fine[5] == 8
    assert np.isnan(core.error[1]) and core.error[2] == pytest.approx(-250.0 + 85.8 + 11.2 + 250.0)
    assert core.error[6] == pytest.approx(1.0)


def test_pass_leaves_the_quadrature_registers():
    # a logic load of q_code (2, 5) reaches p0(5), the pulse that first has the pass's codes
    core = Core(QUIET, q_code=0x12, reset=False)
    core.apply(LogicOutputs(meas_req=True, run_req=True))
    core.cycle()
    core.cycle()
    core.apply(LogicOutputs(meas_req=True, run_req=True, upd=True, f_th=model.thermometer(3),
                            q_code=0x25))
    for _ in range(6):
        core.cycle()
    assert (core.q_units, core.q_steps) == (2, 5)
    assert (core.c, core.f) == (11, 8)


def test_core_overflow_keeps_c_and_centres_f():
    core = Core(replace(QUIET, d_rep=-300.0), c=4, f=2, reset=False)
    core.apply(LogicOutputs(meas_req=True, run_req=True))
    for _ in range(8):
        core.cycle()
    assert core.c_ovf and core.overflows == 1
    assert (core.c, core.f, core.c_code) == (4, 8, 4)


def test_core_c_register_follows_logic_loads():
    # c_code is edet's own register: a load with c_ld shows, one without leaves it
    core = Core(QUIET, c=11, f=8, reset=False)
    core.apply(LogicOutputs(run_req=True))
    drive(core, 8)
    core.apply(LogicOutputs(run_req=True, upd=True, c_ld=True, c_set=12,
                            f_th=model.thermometer(2)))
    drive(core, 8)
    assert (core.c, core.c_code) == (12, 12)
    core.apply(LogicOutputs(run_req=True, upd=False, c_ld=False, c_set=5,
                            f_th=model.thermometer(3)))
    drive(core, 8)
    assert (core.c, core.c_code, core.f) == (12, 12, 3)


def test_core_code_load_three_cycles_after_upd():
    core = Core(QUIET, c=11, f=8, reset=False)
    core.apply(LogicOutputs(run_req=True))
    drive(core, 8)
    core.apply(LogicOutputs(run_req=True, upd=True, f_th=model.thermometer(5), c_set=11))
    drive(core, 8)
    assert core.fine[10] == 8 and core.fine[11] == 5


def test_core_counts_malformed_loads():
    core = Core(QUIET, c=11, f=8, reset=False)
    core.apply(LogicOutputs(run_req=True, upd=True, f_th=0b1011))
    drive(core, 8)
    assert core.bad_loads == 1 and core.fine[7] == 8


def test_vote_is_the_detector_result_of_the_edge_before_ckdiv():
    # f = 7 is early by 0.4 ps; the load of f = 8 at edge 8 reaches p0(11), edge 12
    core = Core(QUIET, c=11, f=7, reset=False)
    core.apply(LogicOutputs(run_req=True, f_th=model.thermometer(7)))
    seen = drive(core, 8)
    core.apply(LogicOutputs(run_req=True, upd=True, f_th=model.thermometer(8), c_set=11))
    seen.update(drive(core, 17))
    assert not seen[8].pd_late and seen[16].pd_late
    assert core.error[11] == pytest.approx(-0.4) and core.error[12] == pytest.approx(1.0)


def test_core_trim_detector():
    for q_code, late in ((2 << 4 | 9, True), (2 << 4 | 8, False)):
        core = Core(QUIET, c=11, f=8, q_code=q_code, reset=False)
        core.apply(LogicOutputs(run_req=True, q_trim=True))
        seen = drive(core, 17)
        assert seen[16].qd_late == late
    core = Core(replace(QUIET, trim_overhead=5.0), c=11, f=8, q_code=2 << 4 | 8, reset=False)
    core.apply(LogicOutputs(run_req=True, q_trim=True))
    assert drive(core, 17)[16].qd_late
    core = Core(QUIET, c=11, f=8, q_code=0, reset=False)
    core.apply(LogicOutputs(run_req=True, q_trim=False))
    assert drive(core, 17)[16].qd_late


def test_core_standby_stops_pulses_and_exit_starts_a_pass():
    core = Core(QUIET, c=11, f=3, reset=False)
    core.apply(LogicOutputs(run_req=True, f_th=model.thermometer(3)))
    core.cycle()
    core.stby = True                    # rose just after edge 0
    for _ in range(19):
        core.cycle()
    assert not np.isnan(core.error[3]) and np.isnan(core.error[4])
    assert core.stby_sync and core.passes == 0
    assert (core.c, core.f) == (11, 3)
    core.stby = False                   # fell just after edge 19
    for _ in range(10):
        core.cycle()
    assert core.passes == 1
    assert np.isnan(core.error[22]) and not np.isnan(core.error[23])   # pass cycle 22
    assert core.fine[23] == 3 and core.fine[24] == 8


# LOGIC AND REGISTERS

def test_register_reset_values():
    logic = Logic(QUIET)
    assert [logic.read(address) for address in range(16)] == \
        [1, 0, 8, 0, 10, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0]


def test_register_write_and_read_back():
    logic = Logic(QUIET)
    for address, data, back in ((model.OVR_C, 0x0013, 19), (model.OVR_F, 16, 16),
                                (model.OVR_Q, 0x0041, 0x41), (model.NF_REG, 11, 11),
                                (model.CTRL, 0x0005, 5)):
        logic.write(address, data)
        assert logic.read(address) == back
    assert logic.ovr_q == -63
    logic.write(model.CTRL, 0x0002)
    assert logic.read(model.CTRL) == 0


def test_bad_register_writes_are_refused():
    logic = Logic(QUIET)
    before = [logic.read(address) for address in range(8)]
    for address, data in ((model.NF_REG, 0), (model.NF_REG, 17), (model.NF_REG, 12),
                          (model.NF_REG, 16), (model.OVR_F, 17), (9, 0xFFFF), (15, 1),
                          (model.CODES, 0x3FF), (model.QCODE, 0x7FFF)):
        logic.write(address, data)
    assert [logic.read(address) for address in range(8)] == before
    assert logic.read(9) == 0


def test_status_overflow_seen_and_clear():
    # the first pass finds no pulse, so the logic repeats it and marks STATUS bit 6
    loop = Loop(QUIET)
    loop.core.d_rep = -300.0
    loop.run(16)
    loop.core.d_rep = QUIET.d_rep
    rows = edges(loop, 33)
    # request at 8, c_ovf taken at 16 and read at 24 (back to start), request at 32, the
    # port of 32 skipped at 40, c taken at 48
    assert loop.core.passes == 2
    assert [row[1] for row in rows] == [model.MEASURE, model.START, model.MEASURE,
                                         model.MEASURE, model.ACQUIRE]
    assert loop.core.pass_cycle == 35
    assert loop.logic.read(model.STATUS) >> 6 & 1
    loop.logic.write(model.STATUS, 1 << 6)
    assert not loop.logic.read(model.STATUS) >> 6 & 1


def test_second_empty_pass_is_taken():
    # every pass finds no pulse and the flip lies at f = 5.5 of c = 0: c_ovf read at 24
    # starts the repeat at 32, the second c_ovf read at 48 is taken with the kept c = 0 and
    # f = 8, and the fine loop walks down 8 4 6 5 to the lock point without a third pass
    p = replace(QUIET, d_rep=-300.0, d_fix=250.0 - 5.5 * 1.4)
    loop = Loop(p)
    rows = edges(loop, 400)
    assert [row[1:4] for row in rows[:8]] == [
        (model.START, 0, 0), (model.MEASURE, 0, 0), (model.MEASURE, 0, 0),
        (model.START, 0, 0), (model.MEASURE, 0, 0), (model.MEASURE, 0, 0),
        (model.ACQUIRE, 0, 8), (model.ACQUIRE, 0, 4)]
    assert loop.core.passes == loop.core.overflows == 2
    assert loop.logic.lock and {f for f in loop.core.fine[-48:]} == {5, 6}
    assert loop.logic.read(model.STATUS) >> 6 & 1


def test_second_empty_pass_keeps_the_live_c():
    # the pass gave c = 11 and a carry moved it to 12 (flip at f = 20.5 of c = 11); two empty
    # passes then keep edet's c = 12, not the code of the last good pass
    loop = Loop(replace(QUIET, d_fix=67.3))
    loop.run_to_lock(400)
    loop.run(8 - loop.n % 8)
    assert loop.logic.coarse == 12 and loop.core.c_code == 12
    loop.core.d_rep = -300.0
    loop.write(loop.n, model.CTRL, model.CTRL_Q_EN | model.CTRL_MEASURE)
    rows = edges(loop, 56)
    assert [row[1] for row in rows] == [model.MEASURE, model.MEASURE, model.START,
                                         model.MEASURE, model.MEASURE, model.ACQUIRE,
                                         model.ACQUIRE]
    assert (rows[5][2], rows[5][3]) == (12, 8)
    assert loop.core.overflows == 2 and loop.core.passes == 3


def test_time_out_after_empty_passes_repeats_once():
    # the flip moves up by 0.16 ps a cycle, faster than tracking: the time-out starts one
    # empty pass and its repeat, and the second is taken, so the loop never hangs in passes
    loop = Loop(replace(QUIET, d_rep=-300.0, d_fix=250.0 - 5.5 * 1.4))
    requests = []
    for _ in range(8 * 200):
        n = loop.n
        loop.core.d_fix -= 0.16
        loop.cycle()
        if loop.core.is_ckdiv(n) and loop.logic.out.meas_req:
            requests.append(n // 8)
    assert requests[:4] == [1, 4, 166, 169]
    assert loop.core.passes == loop.core.overflows == len(requests)
    assert loop.logic.state in (model.ACQUIRE, model.TRACK)


def test_lock_point_below_the_codes_cycles_without_hanging():
    # every pass empty and the flip below (0, 0): f runs to its end, the fine loop locks
    # there, six steps at the end lose lock, and the two passes repeat every 18 edges
    loop = Loop(replace(QUIET, d_rep=-300.0, d_fix=270.0))
    rows = edges(loop, 8 * 200)
    starts = [row[0] // 8 for i, row in enumerate(rows)
              if row[1] == model.MEASURE and rows[i - 1][1] == model.ACQUIRE]
    assert starts[:4] == [19, 37, 55, 73]
    assert loop.core.passes == loop.core.overflows
    assert {(row[2], row[3]) for row in rows if row[1] == model.ACQUIRE} == {(0, 8), (0, 4), (0, 0)}


def test_logic_sequence_from_reset():
    rows = edges(Loop(QUIET), 146)
    # the port registers fill at 0, request at 8, its own port skipped at 16, c taken at 24,
    # votes from 32: 4 6 8 7, the third reversal at 64 steps to 8 and starts tracking,
    # tracking steps at 88 (7) and 112 (8), where the last six codes (6 8 7 8 7 8) span two
    # steps
    assert [row[:4] for row in rows[:10]] == [
        (0, model.START, 0, 0), (8, model.MEASURE, 0, 0), (16, model.MEASURE, 0, 0),
        (24, model.ACQUIRE, 11, 8), (32, model.ACQUIRE, 11, 4), (40, model.ACQUIRE, 11, 6),
        (48, model.ACQUIRE, 11, 8), (56, model.ACQUIRE, 11, 7), (64, model.TRACK, 11, 8),
        (72, model.TRACK, 11, 8)]
    assert [row[3] for row in rows[10:17]] == [8, 7, 7, 7, 8, 8, 8]
    assert [row[0] for row in rows if row[5]][0] == 112


def test_calibration_failure_blocks_lock():
    # q_fixed 100 ps: 4q > T at every code, so q_off runs down to -64 and stays there. A
    # q_off held at its end makes no steps, so the trim never settles and lock is not
    # reported, while the fine code dithers at its lock point.
    loop = Loop(replace(QUIET, q_fixed=100.0))
    rows = edges(loop, 400)
    assert loop.logic.cal_fail and loop.logic.q_off == model.Q_OFF_MIN
    assert [row[4] for row in rows[4:8]] == [-4, -8, -12, -16]
    assert not any(row[5] for row in rows)
    assert loop.logic.fine_window.settled and not loop.logic.trim_done
    assert {row[3] for row in rows[-12:]} == {7, 8}


def test_quadrature_clock_off_still_trims():
    loop = Loop(QUIET)
    loop.write(0, model.CTRL, 0)
    assert loop.run_to_lock(400) == 112
    assert not loop.logic.out.q_en and loop.logic.out.q_trim


def test_loss_of_lock_only_after_lock():
    loop = Loop(QUIET)
    loop.run_to_lock(400)
    loop.run(8 - loop.n % 8)
    passes = loop.core.passes
    loop.core.d_fix += 30.0      # 21 steps late: tracking steps down until lock is lost
    rows = edges(loop, 24 * 8)
    lost = [row for row in rows if not row[5]][0]
    assert lost[1] == model.MEASURE
    held = [row[3] for row in rows if row[0] < lost[0]]
    assert min(held) == held[-1] and held.count(held[-1]) <= 3
    assert loop.core.passes == passes + 1


def test_acquisition_steps_never_lose_lock():
    # lock from far away: acquisition makes five steps down in a row and no pass follows
    loop = Loop(replace(QUIET, d_fix=85.8 + 20 * 1.4 - 14.0 * 3))
    loop.run(400)
    assert loop.core.passes == 1


def test_time_out_before_lock_starts_a_new_pass():
    # typical-corner figures, the delays drifting by 0.12 ps a cycle, more than tracking
    # follows (a step of 1.161 ps in 24 cycles): the fine code never settles, c is taken at
    # edge 24 and the 160th vote after it, at edge 1304, asks for a new pass
    loop = Loop(replace(QUIET, period=250.0, unit=11.97, fine_step=1.161, d_fix=129.7,
                        d_rep=135.09, d_samp=0.0, offset=1.5))
    asked = None
    while loop.n < 1400 and asked is None:
        loop.core.d_fix += 0.12
        loop.core.d_rep += 0.12
        loop.cycle()
        if loop.core.is_ckdiv(loop.n - 1) and loop.logic.out.meas_req and loop.n > 9:
            asked = loop.n - 1
    assert asked == 24 + 160 * 8
    assert not any(loop.locked)


def test_calibration_failure_keeps_the_fine_loop():
    # with the trim at its end the fine loop's own lock holds off the time-out
    loop = Loop(replace(QUIET, q_fixed=100.0))
    loop.run(2000)
    assert loop.core.passes == 1 and loop.logic.fine_locked and not loop.logic.lock


def test_standby_holds_codes_and_clears_lock():
    loop = Loop(QUIET)
    loop.run_to_lock(400)
    loop.run(8 - loop.n % 8)
    c, f, q_off = loop.logic.coarse, loop.logic.fine, loop.logic.q_off
    loop.core.stby = True
    rows = edges(loop, 80)
    assert all(row[1] == model.STANDBY and not row[5] for row in rows[2:])
    assert all((row[2], row[3]) == (c, f) for row in rows)
    loop.core.stby = False
    rows = edges(loop, 32)
    assert loop.logic.q_off == q_off
    assert [row[1] for row in rows] == [model.STANDBY, model.STANDBY, model.MEASURE,
                                         model.ACQUIRE]
    assert (rows[3][2], rows[3][3]) == (11, 8)


def test_override_loads_codes_and_releases_into_acquisition():
    loop = Loop(QUIET)
    loop.run_to_lock(400)
    loop.run(8 - loop.n % 8)
    n = loop.n
    loop.write(n, model.OVR_C, 11)
    loop.write(n, model.OVR_F, 15)
    loop.write(n, model.OVR_Q, 0x7E)          # -2
    loop.write(n, model.CTRL, model.CTRL_Q_EN | model.CTRL_OVERRIDE)
    rows = edges(loop, 24)
    assert rows[1][1:6] == (model.OVERRIDE, 11, 15, -2, False)
    assert loop.core.fine[n + 8 + 3] == 15
    loop.write(loop.n, model.CTRL, model.CTRL_Q_EN)
    passes = loop.core.passes
    rows = edges(loop, 24)
    assert rows[1][1] == model.ACQUIRE and rows[2][3] == 11     # 15 - 4 on the first vote
    assert loop.core.passes == passes



def test_override_reads_trim_not_done_across_standby():
    loop = Loop(QUIET)
    loop.run_to_lock(400)
    loop.run(8 - loop.n % 8)
    assert loop.logic.trim_done
    loop.write(loop.n, model.CTRL, model.CTRL_Q_EN | model.CTRL_OVERRIDE)
    rows = edges(loop, 16)
    assert rows[1][1] == model.OVERRIDE and not loop.logic.trim_done
    loop.core.stby = True
    rows = edges(loop, 24)
    assert rows[-1][1] == model.STANDBY and not loop.logic.trim_done
    assert loop.logic.read(model.STATUS) & 3 == 0


def test_override_cleared_in_standby_restarts_the_trim():
    loop = Loop(QUIET)
    loop.run_to_lock(400)
    loop.run(8 - loop.n % 8)
    loop.write(loop.n, model.OVR_Q, 0x41)          # -63
    loop.write(loop.n, model.CTRL, model.CTRL_Q_EN | model.CTRL_OVERRIDE)
    edges(loop, 24)
    loop.core.stby = True
    edges(loop, 24)
    loop.write(loop.n, model.CTRL, model.CTRL_Q_EN)
    edges(loop, 8)
    logic = loop.logic
    assert logic.state == model.STANDBY and logic.q_off == -63
    assert not logic.trim_done and logic.trim_search.reversals == 0 and not logic.trim_search.votes
    loop.core.stby = False
    rows = edges(loop, 400)
    moves = [after[4] - before[4] for before, after in zip(rows, rows[1:]) if after[4] != before[4]]
    assert moves[:4] == [4, 4, 4, 4]
    assert not logic.cal_fail and logic.lock

def test_forced_pass():
    loop = Loop(QUIET)
    loop.run_to_lock(400)
    loop.run(8 - loop.n % 8)
    loop.write(loop.n, model.CTRL, model.CTRL_Q_EN | model.CTRL_MEASURE)
    rows = edges(loop, 24)
    assert rows[0][1] == model.MEASURE and not rows[0][5]
    assert loop.core.passes == 2


# RUNS

def test_cold_lock():
    result = model.cold_lock(QUIET)
    assert (result.cycles, result.passes) == (112, 1)
    assert model.cold_lock(replace(QUIET, ckdiv_phase=3)).cycles == 115


def test_acquisition_carries_into_c():
    # e(f) = 1.4 (f - 20.5) at c = 11: 8 12 16 then a carry to (12, 10), lock at (12, 10/11)
    loop = Loop(replace(QUIET, d_fix=67.3))
    loop.run(400)
    steps = changes(loop)
    assert (35, 11, 12) in steps and (43, 11, 16) in steps and (51, 12, 10) in steps
    assert loop.logic.carries == 1
    assert {int(f) for f in loop.core.fine[300:400]} == {10, 11}


def test_lock_settles_on_the_detector_offset():
    for offset, sign in ((3.0, -1), (-3.0, 1)):
        loop = Loop(replace(QUIET, offset=offset))
        loop.run(600)
        mean = np.nanmean(loop.error[400:600])
        assert np.sign(mean) == sign
        assert abs(mean + offset) < 1.4


def test_entry_plant_puts_lock_at_entry_f():
    # c = 11 and the flip at f = 7.29; entry at f = 8 needs the flip at 8.5, 1.7 ps later
    entry, c = model.entry_plant(QUIET, 8)
    assert c == 11
    assert entry.d_fix == pytest.approx(84.1) and entry.d_rep == pytest.approx(98.3)
    assert model.entry_plant(QUIET, 0)[0].d_fix == pytest.approx(95.3)
    assert model.entry_plant(QUIET, 16)[0].d_fix == pytest.approx(74.3)
    with pytest.raises(ModelError, match="no pulse"):
        model.entry_plant(replace(QUIET, d_rep=-300.0), 8)


def test_relock_with_two_units_of_drift():
    # entry at f = 8 (d_fix 84.1, d_rep 98.3), drifted by 28 ps: c = floor((250 - 126.3
    # + 10) / 14) = 9 and e = 112.1 + 126 + 11.2 - 250 = -0.7 ps. Entry (11, 8) stays in
    # the registers up to p0(4): e = 27.3 ps at edges 4 and 5.
    result = model.relock(QUIET, 2.0)
    assert result.error8 == pytest.approx(-0.7 / 14)
    assert result.loop.error[5] == pytest.approx(27.3)
    assert result.loop.error[6] == pytest.approx(-0.7)
    assert np.isnan(result.loop.error[3])
    assert abs(result.error350) <= 1.0


def test_relock_negative_drift_errs_early():
    result = model.relock(QUIET, -2.0)
    assert result.loop.error[5] == pytest.approx(-28.7)
    # c = floor((250 - 70.3 + 10) / 14) = 13, e = 56.1 + 182 + 11.2 - 250
    assert result.error8 == pytest.approx(-0.7 / 14)


def test_relock_too_late_misses_cycle_8():
    result = model.relock(replace(QUIET, exit_latency=6), 2.0)
    assert result.error8 == pytest.approx(27.3 / 14)
    with pytest.raises(ModelError, match="no output edge at reference cycle 8"):
        model.relock(replace(QUIET, exit_latency=8), 2.0)


def test_relock_entry_f():
    # 1.5 units of drift: entry f = 0 gives c = 9, e = 116.3 + 126 + 11.2 - 250 = 3.5 ps;
    # entry f = 16 gives c = 10, e = 95.3 + 140 + 11.2 - 250 = -3.5 ps
    assert model.relock(QUIET, 1.5, 0).error8 == pytest.approx(3.5 / 14)
    assert model.relock(QUIET, 1.5, 16).error8 == pytest.approx(-3.5 / 14)


def test_relock_with_an_empty_exit_pass():
    # slow-corner figures at 4 GHz: c = floor((250 - 189.112) / 17.239) = 3. Entry at f = 0
    # and 2.5 units of drift put the replica 1.98 ps past the period, so the exit pass and
    # its repeat find no pulse; the second is taken at (3, 8), e = 52.63 ps = 3.05 units at
    # cycle 8, and the fine loop carries down to the flip at f = 5.87 of c = 0
    slow = replace(QUIET, unit=17.239, fine_step=1.6237, nf=11, d_fix=175.05, d_rep=189.112,
                   d_samp=0.0, offset=2.647)
    result = model.relock(slow, 2.5, 0)
    core = result.loop.core
    assert core.passes == core.overflows == 2
    assert result.error8 == pytest.approx(52.629 / 17.239, abs=1e-3)
    assert (core.coarse[350], set(core.fine[300:400])) == (0, {5, 6})
    assert abs(result.error350) <= 2.0
    assert any(result.loop.locked[:330])


def test_relock_sweep_picks_the_worst():
    worst8, worst350 = model.relock_sweep(QUIET, drifts=[0.0, 0.5])
    single = [abs(model.relock(replace(QUIET, ckdiv_phase=phase), drift, f).error8)
              for drift in (0.0, 0.5) for f in (0, 8, 16) for phase in range(8)]
    assert worst8 == pytest.approx(max(single))
    assert worst8 > min(single)
    assert model.relock_sweep(QUIET, drifts=[0.5, 0.0]) == (worst8, worst350)


def test_small_step_tracks_without_a_pass():
    # +4.2 ps is three steps: the dither moves from 7/8 to 4/5
    result = model.step_response(QUIET, 4.2, cycles=600)
    loop = result.loop
    assert result.passes == 0
    assert set(loop.core.fine[loop.n - 144:loop.n]) == {4, 5}
    assert result.move == pytest.approx(-3.0)


def test_step_sign():
    assert model.step_response(QUIET, -4.2, cycles=600).move == pytest.approx(3.0)


def test_settle_cycles():
    code = np.array([9, 9, 12, 11, 10, 8, 9, 8, 9, 8, 9])
    assert model.settle_cycles(code, 1, 11, 4) == 4
    assert model.settle_cycles(code, 6, 11, 4) == 0


# NOISE AND PARAMETERS

def test_noise_is_seeded():
    noisy = replace(QUIET, noise=1.0, offset=0.5)
    first = model.step_response(noisy, 10.0, cycles=400)
    second = model.step_response(noisy, 10.0, cycles=400)
    assert (first.settle, first.move) == (second.settle, second.move)
    assert np.array_equal(first.loop.code, second.loop.code)


def held_errors(p, cycles):
    """Tree-end errors of a core running at fixed codes, no logic."""
    core = Core(p, c=11, f=7, reset=False)
    core.run = core.run_next = True
    core.inputs = LogicOutputs(run_req=True)
    for _ in range(cycles):
        core.cycle()
    return np.array(core.error[1:])


def test_line_noise_moves_the_output_edge_by_its_rms():
    quiet = held_errors(QUIET, 2000)
    assert np.ptp(quiet) == 0
    noisy = held_errors(replace(QUIET, line_noise=0.8), 2000)
    assert np.std(noisy - quiet) == pytest.approx(0.8, rel=0.06)
    assert np.mean(noisy - quiet) == pytest.approx(0.0, abs=0.06)
    assert np.array_equal(noisy, held_errors(replace(QUIET, line_noise=0.8), 2000))
    assert not np.array_equal(noisy, held_errors(replace(QUIET, line_noise=0.8, seed=2), 2000))


def test_line_noise_off_keeps_the_detector_draws():
    noisy = replace(QUIET, noise=1.0, offset=0.5)
    first = model.step_response(noisy, 10.0, cycles=400)
    second = model.step_response(replace(noisy, line_noise=0.0), 10.0, cycles=400)
    assert np.array_equal(first.loop.code, second.loop.code)
    moved = model.step_response(replace(noisy, line_noise=0.5), 10.0, cycles=400)
    assert not np.array_equal(first.loop.error, moved.loop.error)


def test_command_says_when_line_noise_is_on(capsys):
    assert model.main(["cold", "--set", "line_noise=0.25"]) == 0
    out = capsys.readouterr().out
    assert "0.25 ps rms of output edge jitter, seed 1" in out
    assert "noiseless" not in out


def test_bad_parameters():
    for bad in (dict(unit=0.0), dict(nf=17), dict(nf=12), dict(q_step=0.0), dict(q_off_start=64),
                dict(line_noise=-0.1), dict(exit_latency=1), dict(code_latency=8),
                dict(ckdiv_phase=8)):
        with pytest.raises(ModelError):
            Params(**bad)
    with pytest.raises(ModelError, match="unknown parameter 'unitt'"):
        model.read_params([("unitt", "14")])
    with pytest.raises(ModelError, match="is not a number"):
        model.read_params([("unit", "fast")])
    with pytest.raises(ModelError, match="not a whole number"):
        model.read_params([("nf", "10.5")])
    assert model.read_params([("nf", "10.0"), ("unit", "13.5")]) == Params(nf=10, unit=13.5)


def test_no_lock_is_an_error():
    with pytest.raises(ModelError, match="no lock within 50 cycles"):
        model.cold_lock(QUIET, limit=50)


# COMMAND LINE

def test_command_prints_figures(tmp_path, capsys):
    params = tmp_path / "tt.txt"
    params.write_text("# typical corner\nunit = 14.0\nfine_step = 1.4\nnf = 10\nd_fix = 85.8\n"
                      "offset = 0\nnoise = 0\nq_fixed = 31.7\nq_unit = 10.7\nq_step = 1.09\n")
    assert model.main(["cold", "--params", str(params)]) == 0
    out = capsys.readouterr().out
    assert "cold_lock_cycles = 112" in out
    assert "# noiseless model" in out
    assert model.main(["relock", "--params", str(params), "--drift", "2"]) == 0
    out = capsys.readouterr().out
    assert "relock_error_cycle8_units = 0.05" in out
    assert "relock_error_cycle350_steps = " in out


def test_command_says_when_noise_is_on(capsys):
    assert model.main(["cold", "--set", "noise=0.3"]) == 0
    assert "0.3 ps rms of detector noise, seed 1" in capsys.readouterr().out


def test_command_errors_are_one_line(tmp_path, capsys):
    for arguments in (["--set", "unitt=3"], ["--set", "nf=nan"], ["--set", "d_fix=inf"],
                      ["--params", str(tmp_path / "none.txt")], ["sideways"], ["--set", "unit"]):
        assert model.main(arguments) == 1
        captured = capsys.readouterr()
        assert captured.out == ""
        assert len(captured.err.strip().splitlines()) == 1


def test_vote_capture_cycles():
    # rtm latches the main decision in cycle n - 3 and the trim decision in cycle n - 2 of
    # edge n. The main decision of p0(k) is ready in cycle k + 1 and its trim decision in
    # cycle k + 2, so both votes at edge 16 come from p0(12). f = 7 (early) and q_off 8
    # (trim early) until a load of f = 8 and q_off 9 (both late) reaches the pulses.
    for first, pd_seen, qd_seen in ((3, True, True), (4, True, True), (5, False, False)):
        core = Core(QUIET, c=11, f=7, q_code=2 << 4 | 8, reset=False)
        core.apply(LogicOutputs(run_req=True, q_trim=True, f_th=model.thermometer(7)))
        seen = drive(core, 8)
        core.loads.append((8 + first, None, 8, 2 << 4 | 9))
        seen.update(drive(core, 9))
        assert (seen[16].pd_late, seen[16].qd_late) == (pd_seen, qd_seen)
