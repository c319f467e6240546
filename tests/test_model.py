from dataclasses import replace

import numpy as np
import pytest

from smd import model
from smd.model import FineControl, LockDetect, Loop, ModelError, Params

# u = NF s exactly, and the replica centres a fresh pass: c = floor((250 - 90) / 14) = 11 and
# e(f) = 85.8 + 11 * 14 + 1.4 f - 250 = 1.4 f - 10.2, zero between f = 7 and f = 8
QUIET = Params(period=250.0, unit=14.0, fine_step=1.4, nf=10, d_fix=85.8, d_rep=100.0,
               d_samp=10.0, offset=0.0, noise=0.0, exit_latency=5, request_latency=3,
               code_latency=3, ckdiv_phase=0)


def changes(loop):
    """(cycle, c, f) wherever the codes of p0(n) change."""
    return [(n, int(loop.coarse[n]), int(loop.fine[n])) for n in range(1, loop.n)
            if (loop.coarse[n], loop.fine[n]) != (loop.coarse[n - 1], loop.fine[n - 1])]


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


def test_ring_carries_and_wraps_by_nf():
    assert model.ring_step(5, 7, 1, 11) == (5, 8, False)
    assert model.ring_step(5, 7, -1, 11) == (5, 6, False)
    assert model.ring_step(5, 16, 1, 11) == (6, 6, True)
    assert model.ring_step(5, 0, -1, 11) == (4, 10, True)
    assert model.ring_step(31, 16, 1, 11) == (31, 16, False)
    assert model.ring_step(0, 0, -1, 11) == (0, 0, False)


def test_carry_moves_the_delay_by_one_step():
    u, s, NF = 14.3, 1.3, 11
    for c, f, direction in ((5, 16, 1), (5, 0, -1)):
        c2, f2, carry = model.ring_step(c, f, direction, NF)
        assert carry
        assert (c2 * u + f2 * s) - (c * u + f * s) == pytest.approx(direction * s)


# CONTROLLER AND LOCK DETECTOR

def test_acquisition_steps_every_vote_until_reversal():
    control = FineControl()
    assert [control.vote(late) for late in (True, True, True)] == [-1, -1, -1]
    assert not control.tracking
    assert control.vote(False) == 1
    assert control.tracking


def test_tracking_steps_by_majority_of_three():
    control = FineControl()
    control.vote(True)
    control.vote(False)
    assert [control.vote(late) for late in (True, False, True)] == [0, 0, -1]
    assert [control.vote(late) for late in (False, False, True)] == [0, 0, 1]
    assert [control.vote(late) for late in (False, True, True)] == [0, 0, -1]


def test_lock_needs_six_decisions_within_three_steps():
    lock = LockDetect()
    for f in (8, 7, 6, 5, 4):
        lock.record(f, False, -1, False)
    assert not lock.locked      # five decisions
    lock.record(3, False, -1, False)
    assert not lock.locked
    lock.record(4, False, 1, False)
    assert not lock.locked      # 7 6 5 4 3 4 spans four steps
    lock.record(5, False, 1, False)
    assert lock.locked          # 6 5 4 3 4 5


def test_carry_in_window_blocks_lock():
    lock = LockDetect()
    lock.record(6, True, 1, False)
    for f in (7, 6, 7, 6, 7):
        lock.record(f, False, 1, False)
    assert not lock.locked
    lock.record(6, False, -1, False)
    assert lock.locked


def test_loss_after_six_tracking_decisions_in_one_direction():
    lock = LockDetect()
    for _ in range(5):
        lock.record(8, False, -1, True)
    assert not lock.lost
    lock.record(8, False, 1, True)
    assert not lock.lost
    for _ in range(5):
        lock.record(8, False, 1, True)
    assert lock.lost


def test_acquisition_decisions_never_lose_lock():
    lock = LockDetect()
    for _ in range(8):
        lock.record(8, False, -1, False)
    assert not lock.lost


# COLD LOCK

def test_cold_lock_eight_steps_from_lock():
    # d_fix 95.3 makes e(f) = 1.4 (f - 0.5): a pass leaves f = 8, 8 steps above lock.
    # Request on ckdiv edge 0, pass at 3, codes from p0(5). The logic takes c_code on edge 16
    # and votes from 24. Votes late at 24 ... 80 take f to 0, the early vote at 88 is the
    # reversal (f = 1), and tracking steps at 112 (f = 0). Decisions since the pass are
    # 7 6 5 4 3 2 1 0 1 0, and the last six first span three steps at 112.
    p = replace(QUIET, d_fix=95.3)
    assert model.cold_lock(p).cycles == 112
    assert model.cold_lock(replace(p, ckdiv_phase=3)).cycles == 115


def test_cold_lock_codes():
    # Decisions 7 8 7 8 7 8 at 24, 32, 56, 80, 104, 128, each loaded 3 cycles later
    loop = Loop(QUIET, 200)
    loop.run(200)
    assert changes(loop)[:6] == [(5, 11, 8), (27, 11, 7), (35, 11, 8), (59, 11, 7),
                                 (83, 11, 8), (107, 11, 7)]
    assert loop.first_lock() == 128
    assert loop.passes == 1 and loop.carries == 0


def test_vote_is_the_detector_result_of_the_edge_before_ckdiv():
    loop = Loop(QUIET, 40)
    loop.run(24)
    loop.late[23], loop.late[24] = True, False
    loop.cycle()
    assert loop.logic_f == 7


def test_stale_votes_are_skipped():
    # with codes taking 7 cycles, the vote 8 cycles after a step still sees the old code
    loop = Loop(replace(QUIET, d_fix=95.3, code_latency=7), 80)
    loop.run(80)
    assert changes(loop)[:4] == [(5, 11, 8), (31, 11, 7), (47, 11, 6), (63, 11, 5)]


def test_acquisition_carries_into_c():
    # e(f) = 1.4 (f - 20.5) at c = 11: up through f = 16, carry to (12, 7), lock at (12, 10/11)
    loop = Loop(replace(QUIET, d_fix=67.3), 400)
    loop.run(400)
    steps = changes(loop)
    assert (83, 11, 16) in steps and (91, 12, 7) in steps
    assert loop.carries == 1
    assert loop.first_lock() == 152
    assert {int(f) for f in loop.fine[300:400]} == {10, 11}


def test_lock_settles_on_the_detector_offset():
    for offset, sign in ((3.0, -1), (-3.0, 1)):
        loop = Loop(replace(QUIET, offset=offset), 600)
        loop.run(600)
        mean = np.nanmean(loop.error[400:600])
        assert np.sign(mean) == sign
        assert abs(mean + offset) < 1.4


# RELOCK

def test_relock_with_two_units_of_drift():
    # drifted: c = floor((250 - 128 + 10) / 14) = 9, e = 113.8 + 126 + 11.2 - 250 = 1.0 ps.
    # Entry (11, 8) is still in the registers for p0(5) and p0(6): e = 29 ps at edges 6 and 7.
    result = model.relock(QUIET, 2.0)
    assert result.error8 == pytest.approx(1.0 / 14)
    assert result.loop.error[7] == pytest.approx(29.0)
    assert np.isnan(result.loop.error[5])
    assert abs(result.error350) <= 1.0


def test_relock_negative_drift_errs_early():
    result = model.relock(QUIET, -2.0)
    assert result.loop.error[7] == pytest.approx(-27.0)
    # c = floor(160 / 14 + 2) = 13, e = 57.8 + 182 + 11.2 - 250
    assert result.error8 == pytest.approx(1.0 / 14)


def test_relock_too_late_misses_cycle_8():
    result = model.relock(replace(QUIET, exit_latency=6), 2.0)
    assert result.error8 == pytest.approx(29.0 / 14)
    with pytest.raises(ModelError, match="no output edge at reference cycle 8"):
        model.relock(replace(QUIET, exit_latency=8), 2.0)


def test_relock_entry_f_does_not_matter_after_the_pass():
    for entry_f in (0, 8, 16):
        assert model.relock(QUIET, 1.5, entry_f).error8 == pytest.approx(
            model.relock(QUIET, 1.5, 8).error8)


def test_relock_sweep_picks_the_worst():
    worst8, worst350 = model.relock_sweep(QUIET, drifts=[0.0, 0.5])
    single = [abs(model.relock(replace(QUIET, ckdiv_phase=phase), drift, f).error8)
              for drift in (0.0, 0.5) for f in (0, 8, 16) for phase in range(8)]
    assert worst8 == pytest.approx(max(single))
    assert worst8 == pytest.approx(model.relock_sweep(QUIET, drifts=[0.5, 0.0])[0])


# STEP RESPONSE

def test_small_step_tracks_without_a_pass():
    # +4.2 ps is three steps: the dither moves from 7/8 to 4/5
    result = model.step_response(QUIET, 4.2, cycles=600)
    loop = result.loop
    assert result.passes == 0
    assert {int(f) for f in loop.fine[loop.n - 144:loop.n]} == {4, 5}
    assert result.move == pytest.approx(-3.0)
    assert result.settle == 74


def test_step_sign():
    assert model.step_response(QUIET, -4.2, cycles=600).move == pytest.approx(3.0)


def test_ten_picosecond_step_loses_lock_once():
    # six tracking steps down, then a pass that still sees the whole step, then acquisition
    result = model.step_response(QUIET, 10.0, cycles=600)
    assert result.passes == 1
    assert result.move == pytest.approx(-7.0)
    assert result.settle == 218


# NOISE AND PARAMETERS

def test_noise_is_seeded():
    noisy = replace(QUIET, noise=1.0, offset=0.5)
    first = model.step_response(noisy, 10.0, cycles=400)
    second = model.step_response(noisy, 10.0, cycles=400)
    assert (first.settle, first.move) == (second.settle, second.move)
    assert np.array_equal(first.loop.code[:first.loop.n], second.loop.code[:second.loop.n])


def test_bad_parameters():
    with pytest.raises(ModelError):
        Params(unit=0.0)
    with pytest.raises(ModelError):
        Params(nf=17)
    with pytest.raises(ModelError, match="unknown parameter 'unitt'"):
        model.read_params([("unitt", "14")])
    with pytest.raises(ModelError, match="is not a number"):
        model.read_params([("unit", "fast")])
    with pytest.raises(ModelError, match="not a whole number"):
        model.read_params([("nf", "10.5")])
    assert model.read_params([("nf", "10.0"), ("unit", "13.5")]) == Params(nf=10, unit=13.5)


def test_no_lock_is_an_error():
    # f = 8 against a lock 100 ps away: the loop is still searching at the limit
    with pytest.raises(ModelError, match="no lock within 50 cycles"):
        model.cold_lock(replace(QUIET, d_fix=-14.2), limit=50)


# COMMAND LINE

def test_command_prints_figures(tmp_path, capsys):
    params = tmp_path / "tt.txt"
    params.write_text("# typical corner\nunit = 14.0\nfine_step = 1.4\nnf = 10\nd_fix = 95.3\n"
                      "offset = 0\nnoise = 0\n")
    assert model.main(["cold", "--params", str(params)]) == 0
    assert "cold_lock_cycles = 112" in capsys.readouterr().out
    assert model.main(["relock", "--params", str(params), "--set", "d_fix=85.8",
                       "--drift", "2"]) == 0
    out = capsys.readouterr().out
    assert "relock_error_cycle8_units = 0.0714286" in out
    assert "relock_error_cycle350_steps = " in out


def test_command_errors_are_one_line(tmp_path, capsys):
    for arguments in (["--set", "unitt=3"], ["--set", "nf=nan"], ["--set", "d_fix=inf"], ["--params", str(tmp_path / "none.txt")],
                      ["sideways"], ["--set", "unit"]):
        assert model.main(arguments) == 1
        captured = capsys.readouterr()
        assert captured.out == ""
        assert len(captured.err.strip().splitlines()) == 1
