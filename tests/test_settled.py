import math

import numpy as np
import pytest

from smd import model
from smd.settled import HOLD, SettleError, model_cycles, percent, read_trace, settle


def _run(codes_and_holds, error_of):
    code = []
    for value, hold in codes_and_holds:
        code += [value] * hold
    code = np.array(code)
    return code, np.array([error_of(value) for value in code])


def error_of(value):
    # 1.2 ps a step, the flip between 98 and 99
    return (value - 98.5) * 1.2


def test_settles_at_entry_into_span_and_weights_dwell():
    code, error = _run([(108, 4), (104, 8), (100, 8), (97, 8), (99, 8), (98, 8), (99, 8)],
                       error_of)
    result = settle(code, error)
    assert result.settled
    assert result.first_change == 4
    assert (result.low, result.high) == (98, 99)
    assert result.settle_cycles == 28 - 4
    assert result.dwell_low == result.dwell_high == 8
    assert result.static_error == pytest.approx(0.0, abs=1e-9)
    assert result.code == pytest.approx(98.5)
    assert result.start_code == 108
    assert result.start_error == pytest.approx(error_of(108))


def test_unequal_dwell_moves_the_mean_both_ways():
    code, error = _run([(104, 4), (100, 8), (99, 16), (98, 8), (99, 8)], error_of)
    high_heavy = settle(code, error)
    code, error = _run([(92, 4), (96, 8), (98, 16), (99, 8), (98, 8)], error_of)
    low_heavy = settle(code, error)
    assert high_heavy.static_error == pytest.approx((16 * 0.6 - 8 * 0.6) / 24)
    assert low_heavy.static_error == pytest.approx((8 * 0.6 - 16 * 0.6) / 24)


def test_not_settled_without_reversal_or_hold():
    code, error = _run([(108, 4), (104, 8), (100, 8), (99, 8), (98, 8)], error_of)
    assert not settle(code, error).settled
    code, error = _run([(104, 4), (99, 8), (98, 8), (99, HOLD - 1)], error_of)
    assert not settle(code, error).settled
    code, error = _run([(104, 4), (100, 8), (98, 8), (100, 8), (98, 8)], error_of)
    assert not settle(code, error).settled


def test_missing_edge_and_still_code_fail():
    code, error = _run([(104, 4), (100, 8), (99, 8), (98, 8), (99, 8)], error_of)
    error[20] = np.nan
    with pytest.raises(SettleError):
        settle(code, error)
    with pytest.raises(SettleError):
        settle([100] * 20, [0.0] * 20)


def test_percent_is_relative_to_the_transistor_figure():
    assert percent(44, 40) == pytest.approx(10.0)
    assert percent(40, 44) == pytest.approx(100 * 4 / 44)
    assert percent(-9.5, -10.0) == pytest.approx(5.0)
    with pytest.raises(SettleError):
        percent(3, 0)


def test_model_settles_from_a_late_start():
    p = model.Params(period=250, unit=11.96, fine_step=1.159, nf=10, d_fix=131.2, offset=0.0)
    cycles, result = model_cycles(p, 10, 8, 0)
    assert result.settled
    assert result.start_error > 8
    assert result.code < result.start_code - 7
    assert abs(result.static_error) < p.fine_step
    assert cycles > result.end_cycle


def test_trace_reading(tmp_path):
    good = tmp_path / "trace.txt"
    good.write_text("cycle error_ps coarse fine lock\n0 9.5 10 8 0\n1 4.8 10 4 0\n")
    code, error = read_trace(good, 10)
    assert list(code) == [108, 104]
    assert list(error) == [9.5, 4.8]
    bad = tmp_path / "bad.txt"
    bad.write_text("cycle error_ps coarse fine lock\n0 9.5 ten 8 0\n")
    with pytest.raises(SettleError):
        read_trace(bad, 10)
    with pytest.raises(SettleError):
        read_trace(tmp_path / "missing.txt", 10)
    other = tmp_path / "other.txt"
    other.write_text("time value\n0 1\n")
    with pytest.raises(SettleError):
        read_trace(other, 10)


# SPLIT RUN

from smd.settled import (FIRST_TAIL, OVERLAP, STATE_FIELDS, balanced_split,  # noqa: E402
                         halves, join, model_votes, read_state, second_lead, split_vote)


def _params():
    return model.Params(period=250, unit=11.96, fine_step=1.159, nf=10, d_fix=131.2, offset=0.0)


def test_split_vote_loads_the_dither_entry():
    p = _params()
    cycles, result = model_cycles(p, 10, 8, 0)
    split = split_vote(p, result)
    entry = result.first_change + result.settle_cycles
    last_load = (split - 1) * model.DIVIDE + p.code_latency
    assert last_load <= entry < last_load + model.DIVIDE
    votes = model_votes(p, 10, 8, 0, cycles)
    assert len(votes) == cycles // model.DIVIDE
    held = model.PRESET_HELD_EDGES
    # the logic does not see the first edge, which takes no vote
    assert all(distance == math.inf for _, _, distance in votes[:held])
    assert result.first_change == held * model.DIVIDE + p.code_latency
    assert votes[held][0] is True         # started late, so the first vote is late
    assert votes[held][2] == pytest.approx(result.start_error, abs=0.01)
    assert any(not late for late, _, _ in votes[:split])
    assert all((distance > 0) == late for late, _, distance in votes[held:])


def test_preset_loop_holds_its_first_edge():
    p = _params()
    loop = model.preset_loop(p, 10, 8, 0)
    loop.run(model.DIVIDE * model.PRESET_HELD_EDGES + p.code_latency)
    assert set(loop.code) == {108}        # no code moves before the first seen edge's load
    loop.run(1)
    assert loop.code[-1] != 108
    with pytest.raises(model.ModelError):
        held = model.preset_loop(p, 10, 8, 0)
        held.write(0, model.CTRL, 0)
        held.run(1)


def test_split_stops_short_of_a_vote_near_the_flip():
    p = _params()
    cycles, result = model_cycles(p, 10, 8, 0)
    entry = split_vote(p, result)
    far = [(True, True, 9.0)] * entry
    assert split_vote(p, result, far) == entry
    for place, distance in ((3, 0.3), (2, -0.35)):
        near = list(far)
        near[place] = (distance > 0, True, distance)
        assert split_vote(p, result, near) == place
        assert split_vote(p, result, near, margin=0.2) == entry
        assert split_vote(p, result, near, margin=1.0) == place
    with pytest.raises(SettleError):
        split_vote(p, result, [(True, True, 0.2)] + far[1:])
    with pytest.raises(SettleError):      # the first vote is on the first edge the logic sees
        split_vote(p, result, far[:1] + [(True, True, 0.2)] + far[2:])


def test_balanced_split_shortens_the_longer_half_and_never_passes_the_entry():
    deck = 92
    assert halves(7, deck) == (7 * model.DIVIDE + FIRST_TAIL, deck - second_lead(7))
    best = balanced_split(7, deck)
    assert best <= 7
    assert max(halves(best, deck)) == min(max(halves(s, deck)) for s in range(2, 8))
    # a split already early stays where it is, and the first vote is never cut off
    assert balanced_split(2, deck) == 2
    assert balanced_split(7, 20) > model.PRESET_HELD_EDGES


def _state_file(path, lines):
    path.write_text("".join(" ".join(str(v) for v in line) + "\n" for line in lines))
    return path


def test_state_lines_read_and_fail(tmp_path):
    line = list(range(STATE_FIELDS)) + [1]
    line[20] = -7
    good = _state_file(tmp_path / "good.txt", [line, line[:-1] + [0]])
    assert read_state(good, 2) == line[:STATE_FIELDS]
    with pytest.raises(SettleError):
        read_state(good, 3)
    short = _state_file(tmp_path / "short.txt", [line[:-2]])
    with pytest.raises(SettleError):
        read_state(short, 1)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(" ".join(["x"] * (STATE_FIELDS + 1)) + "\n")
    with pytest.raises(SettleError):
        read_state(garbled, 1)
    with pytest.raises(SettleError):
        read_state(tmp_path / "missing.txt", 1)


def _trace(path, rows):
    path.write_text("cycle error_ps coarse fine lock\n"
                    + "".join(f"{i} {e} {c} {f} 0\n" for i, (e, c, f) in enumerate(rows)))
    return path


def test_join_takes_the_first_half_to_the_overlap_and_then_the_second(tmp_path):
    period, split = 250e-12, 2
    shift = model.DIVIDE * split
    lead = second_lead(split)
    assert lead == model.DIVIDE * (split - model.PRESET_HELD_EDGES)
    first_rows = [(5.0 - 0.1 * i, 10, 8 - i // 8) for i in range(shift + model.DIVIDE)]
    # the second half's cycles before the first half's edge split are left out of the join
    second_rows = ([(9.9, 10, 6)] * (shift - lead) + [(3.45, 10, 6)] * OVERLAP
                   + [(-0.5, 10, 5)] * 10)
    first = _trace(tmp_path / "a.txt", first_rows)
    second = _trace(tmp_path / "b.txt", second_rows)
    edges_first = np.array([1e-9 + k * 8 * period for k in range(3)])
    held = model.PRESET_HELD_EDGES
    edges_second = np.array([edges_first[split] + 0.2e-12 - lead * period
                             + (k - held) * model.DIVIDE * period for k in range(held + 1)])
    code, error, misalignment, difference, rows = join(first, second, split, period, 10,
                                                       edges_first, edges_second)
    assert code.size == shift + OVERLAP + 10
    assert list(code[:3]) == [108, 108, 108]
    assert code[-1] == 105 and error[-1] == -0.5
    assert 9.9 not in error
    assert misalignment == pytest.approx(-0.2e-12)
    assert difference == pytest.approx(abs(first_rows[shift + 1][0] - 3.45))
    assert [int(row[0]) for row in rows] == list(range(code.size))

    # a code that differs over the overlap, or edges a cycle apart, must fail
    other = _trace(tmp_path / "c.txt", [(9.9, 10, 6)] * (shift - lead) + [(3.45, 10, 7)] * OVERLAP
                   + [(-0.5, 10, 5)] * 10)
    with pytest.raises(SettleError):
        join(first, other, split, period, 10, edges_first, edges_second)
    with pytest.raises(SettleError):
        join(first, second, split, period, 10, edges_first, edges_second + period)
    with pytest.raises(SettleError):
        join(first, second, 3, period, 10, edges_first, edges_second)


# TIME STEP OF THE BENCH DECKS

import subprocess  # noqa: E402
from pathlib import Path  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]


def _tcl(command):
    script = f"source {ROOT / 'tcl' / 'smd_bench.tcl'}\n" \
             f"if {{[catch {{{command}}} result]}} {{ puts ERROR:$result }} else {{ puts $result }}\n"
    return subprocess.run(["tclsh"], input=script, capture_output=True, text=True,
                          check=True).stdout.strip()


def test_step_sets_both_fields_of_the_one_tran_line():
    assert _tcl('sim::with_step [list t ".tran 1p {tstop} 0 1p uic"] 2p deck') \
        == "t {.tran 2p {tstop} 0 2p uic}"
    assert _tcl('sim::with_step [list ".tran 1p 3n"] 2p deck').startswith("ERROR:")
    assert _tcl('sim::with_step [list ".tran 1p 3n 0 1p" ".tran 1p 3n 0 1p"] 2p deck') \
        .startswith("ERROR:")
    assert _tcl('sim::with_step [list ".tran 1p 3n 0 1p"] 2 deck').startswith("ERROR:")


def test_a_set_up_without_a_step_keeps_the_decks_own():
    assert _tcl("bench::step_of {dir x}") == ""
    assert _tcl("bench::step_of {dir x step 2p}") == "2p"
    assert _tcl("bench::loop_step {dir x}") == "tmax 1p tolerances {}"
    assert _tcl("bench::loop_step {dir x step 2p}") == "tmax 2p tolerances {}"
