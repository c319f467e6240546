"""Known-answer cases for the line-bench and loop-run measurements."""

from pathlib import Path

import numpy as np
import pytest

from smd import linecode, loopcheck
from smd.measure import MeasureError

PS = 1e-12
VDD = 0.7
STEP = 0.5 * PS


def edges_to_wave(t, rises, falls, ramp=6 * PS, start=0.0):
    """Levels with linear edges whose mid-swing crossings are exactly at the given times."""
    corners = [(0.0, start)]
    for time in sorted([(r, 1) for r in rises] + [(f, 0) for f in falls]):
        edge, high = time
        corners.append((edge - ramp / 2, 0.0 if high else VDD))
        corners.append((edge + ramp / 2, VDD if high else 0.0))
    corners.append((t[-1] + 1.0, corners[-1][1]))
    return np.interp(t, [c[0] for c in corners], [c[1] for c in corners])


def write_wrdata(path, t, columns):
    """ngspice wrdata layout with wr_vecnames: a header, then time and value pairs."""
    names = list(columns)
    with open(path, "w") as stream:
        stream.write(" ".join(f"time {name}" for name in names) + "\n")
        for index, time in enumerate(t):
            stream.write(" ".join(f"{time:.12e} {columns[name][index]:.6e}" for name in names) + "\n")
    return " ".join(names)


# LINE BENCH

def line_case(tmp_path, code_bits, front_taps, unit=14 * PS):
    """One measure pass: pass at 100 ps, sck at 500 ps and 750 ps, samp from 540 to 790 ps,
    ck_r falling at 625 ps; the front reaches tap j at 400 ps + j unit."""
    t = np.arange(0.0, 1000 * PS, STEP)
    columns = {
        "v(ckr)": edges_to_wave(t, [250 * PS, 500 * PS, 750 * PS], [375 * PS, 625 * PS, 875 * PS]),
        "v(sck)": edges_to_wave(t, [500 * PS, 750 * PS], [530 * PS, 780 * PS]),
        "v(samp)": edges_to_wave(t, [540 * PS], [790 * PS]),
        "v(pass)": edges_to_wave(t, [100 * PS], [350 * PS]),
        "v(ovf)": np.zeros_like(t),
    }
    for bit in range(5):
        high = (code_bits >> bit) & 1
        columns[f"v(c{bit})"] = edges_to_wave(t, [650 * PS] if high else [], [])
    for tap in range(32):
        rise = 400 * PS + tap * unit
        columns[f"v(t{tap})"] = edges_to_wave(t, [rise] if tap < front_taps else [], [])
    names = write_wrdata(tmp_path / "linecode.dat", t, columns)
    return tmp_path / "linecode.dat", names


def test_front_position_interpolates_between_taps(tmp_path):
    # taps reached at 400 + 14 j ps; the sampling edge at 500 ps lies 100 ps in: 7.142857 units
    path, names = line_case(tmp_path, 7, 32)
    traces = linecode.read_wrdata(path, names)
    position, sample = linecode.front_position(traces, VDD / 2, path)
    assert sample == pytest.approx(500 * PS, abs=0.05 * PS)
    assert position == pytest.approx(100 / 14, abs=0.01)


def test_unit_size_scales_the_position(tmp_path):
    # a factor of two in the unit halves the position
    path, names = line_case(tmp_path, 3, 32, unit=28 * PS)
    traces = linecode.read_wrdata(path, names)
    position, _ = linecode.front_position(traces, VDD / 2, path)
    assert position == pytest.approx(100 / 28, abs=0.01)


def test_loaded_code_reads_bits_lowest_first(tmp_path):
    path, names = line_case(tmp_path, 0b10010, 32)
    traces = linecode.read_wrdata(path, names)
    assert linecode.loaded_code(traces, VDD / 2, path) == (18, 0)


def test_sampling_edge_is_the_one_before_the_load(tmp_path):
    # edet loads on the first ck_r fall after samp rises (625 ps); the sck edge before it
    # (500 ps) sampled the taps, and the one at 750 ps inside samp did not
    path, names = line_case(tmp_path, 7, 32)
    traces = linecode.read_wrdata(path, names)
    sample, load = linecode.sample_time(traces, VDD / 2, path)
    assert load == pytest.approx(625 * PS, abs=0.05 * PS)
    assert sample == pytest.approx(500 * PS, abs=0.05 * PS)


def test_line_command_prints_code_and_floor(tmp_path, capsys):
    path, names = line_case(tmp_path, 7, 32)
    assert linecode.main([str(path), "--vdd", str(VDD), "--names", names]) == 0
    out = capsys.readouterr().out
    assert "c_loaded = 7" in out
    assert "front_floor = 7" in out


def test_decision_delay_moves_the_front_by_delay_over_unit(tmp_path):
    # 7 ps after the 500 ps edge is half a 14 ps unit further, and a quarter of a 28 ps unit
    for unit, shift in ((14 * PS, 0.5), (28 * PS, 0.25)):
        path, names = line_case(tmp_path, 7, 32, unit=unit)
        traces = linecode.read_wrdata(path, names)
        at_edge, edge = linecode.front_position(traces, VDD / 2, path)
        later, instant = linecode.front_position(traces, VDD / 2, path, decision=7 * PS)
        assert instant - edge == pytest.approx(7 * PS, abs=0.01 * PS)
        assert later - at_edge == pytest.approx(shift, abs=0.005)


def test_decision_delay_must_be_a_delay(tmp_path):
    path, names = line_case(tmp_path, 7, 32)
    traces = linecode.read_wrdata(path, names)
    for bad in (-1 * PS, float("nan")):
        with pytest.raises(MeasureError):
            linecode.front_position(traces, VDD / 2, path, decision=bad)


def test_line_command_gives_the_floor_at_the_decision_instant(tmp_path, capsys):
    # 100 ps into the line is 7.14 units; 5 ps later it is 7.50, 13 ps later 8.07
    path, names = line_case(tmp_path, 8, 32)
    assert linecode.main([str(path), "--vdd", str(VDD), "--names", names,
                          "--decision-ps", "13"]) == 0
    out = capsys.readouterr().out
    assert "front_floor = 7" in out
    assert "front_floor_decision = 8" in out
    assert "front_position_decision = 8.071" in out
    assert linecode.main([str(path), "--vdd", str(VDD), "--names", names,
                          "--decision-ps", "5"]) == 0
    assert "front_floor_decision = 7" in capsys.readouterr().out


def test_line_command_fails_on_a_negative_decision_delay(tmp_path, capsys):
    path, names = line_case(tmp_path, 7, 32)
    assert linecode.main([str(path), "--vdd", str(VDD), "--names", names,
                          "--decision-ps", "-2"]) == 1
    assert "decision delay" in capsys.readouterr().err


def test_decision_window_lies_between_the_code_tap_and_the_next(tmp_path):
    # sck at 500 ps, taps at 400 + 14 j ps: code 7 needs a decision from -2 ps to 12 ps after
    # sck, code 8 from 12 ps to 26 ps, and a 28 ps unit doubles the window
    path, names = line_case(tmp_path, 7, 32)
    traces = linecode.read_wrdata(path, names)
    low, high = linecode.decision_window(traces, VDD / 2, path, 7)
    assert (low / PS, high / PS) == pytest.approx((-2.0, 12.0), abs=0.05)
    low, high = linecode.decision_window(traces, VDD / 2, path, 8)
    assert (low / PS, high / PS) == pytest.approx((12.0, 26.0), abs=0.05)
    path, names = line_case(tmp_path, 3, 32, unit=28 * PS)
    traces = linecode.read_wrdata(path, names)
    low, high = linecode.decision_window(traces, VDD / 2, path, 3)
    assert (low / PS, high / PS) == pytest.approx((-16.0, 12.0), abs=0.05)


def test_decision_window_is_open_above_the_last_tap_reached(tmp_path):
    # only taps 0 to 7 are reached, so code 7 fits any later decision
    path, names = line_case(tmp_path, 7, 8)
    traces = linecode.read_wrdata(path, names)
    low, high = linecode.decision_window(traces, VDD / 2, path, 7)
    assert low / PS == pytest.approx(-2.0, abs=0.05)
    assert high == float("inf")


def test_decision_window_fails_for_a_tap_never_reached(tmp_path):
    path, names = line_case(tmp_path, 12, 8)
    traces = linecode.read_wrdata(path, names)
    with pytest.raises(MeasureError):
        linecode.decision_window(traces, VDD / 2, path, 12)
    with pytest.raises(MeasureError):
        linecode.decision_window(traces, VDD / 2, path, 32)


def test_line_command_prints_the_decision_window(tmp_path, capsys):
    path, names = line_case(tmp_path, 8, 32)
    assert linecode.main([str(path), "--vdd", str(VDD), "--names", names]) == 0
    out = capsys.readouterr().out
    assert "decision_after_ps = 12.00" in out
    assert "decision_before_ps = 26.00" in out


def test_line_command_fails_on_a_missing_file(tmp_path, capsys):
    assert linecode.main([str(tmp_path / "none.dat"), "--vdd", "0.7", "--names", "v(ckr)"]) == 1
    assert "no such file" in capsys.readouterr().err


def test_line_command_fails_on_a_truncated_file(tmp_path, capsys):
    path, names = line_case(tmp_path, 7, 32)
    text = path.read_text()
    path.write_text(text[: len(text) // 2])
    assert linecode.main([str(path), "--vdd", str(VDD), "--names", names]) == 1
    assert "smd.linecode" in capsys.readouterr().err


# LOOP RUN

def loop_case(tmp_path, errors_ps, fine_codes, coarse=6, lock_from=None, current=-0.5e-3,
              drop=None):
    """Reference edges every 250 ps from 125 ps; tree-end edges errors_ps later."""
    period = 250 * PS
    cycles = len(errors_ps)
    t = np.arange(0.0, (cycles + 1) * period, STEP)
    reference = [125 * PS + k * period for k in range(cycles)]
    tree = [r + e * PS for k, (r, e) in enumerate(zip(reference, errors_ps)) if k != drop]
    columns = {
        "v(ckin)": edges_to_wave(t, reference, [r + period / 2 for r in reference]),
        "v(fbin)": edges_to_wave(t, tree, [r + period / 2 for r in tree]),
        "i(vddc)": np.full_like(t, current),
    }
    lock = np.zeros_like(t)
    if lock_from is not None:
        lock = edges_to_wave(t, [reference[lock_from] - 50 * PS], [])
    columns["v(lock)"] = lock
    for bit in range(5):
        columns[f"v(cs{bit})"] = np.full_like(t, VDD if (coarse >> bit) & 1 else 0.0)
    for index in range(16):
        level = np.zeros_like(t)
        for k, code in enumerate(fine_codes):
            start = reference[k] - 60 * PS
            level[t >= start] = VDD if index < code else 0.0
        columns[f"v(th{index})"] = level
    names = write_wrdata(tmp_path / "loop.dat", t, columns)
    return tmp_path / "loop.dat", names


def run_loop(path, names, dither=4):
    return loopcheck.analyse(path, names, VDD, 250 * PS, 10, 0.0, dither)


def test_late_tree_end_gives_a_positive_error(tmp_path):
    path, names = loop_case(tmp_path, [12.0, 11.0, 10.0, 9.0, 9.0, 9.0], [12, 11, 10, 9, 9, 9])
    result = run_loop(path, names)
    assert result["errors"][:5] * 1e12 == pytest.approx([12.0, 11.0, 10.0, 9.0, 9.0], abs=0.05)
    assert result["miscounts"] == 0


def test_early_tree_end_gives_a_negative_error(tmp_path):
    path, names = loop_case(tmp_path, [-7.0] * 6, [3] * 6)
    result = run_loop(path, names)
    assert result["errors"][0] * 1e12 == pytest.approx(-7.0, abs=0.05)


def test_code_counts_fine_ones_and_coarse_bits(tmp_path):
    path, names = loop_case(tmp_path, [5.0] * 6, [13, 12, 11, 11, 11, 11], coarse=6)
    result = run_loop(path, names)
    assert list(result["code"][:4]) == [73, 72, 71, 71]


def test_a_lost_tree_end_edge_is_a_miscount(tmp_path):
    path, names = loop_case(tmp_path, [5.0] * 8, [8] * 8, drop=4)
    result = run_loop(path, names)
    assert result["miscounts"] == 1
    assert np.isnan(result["errors"][4])


def test_power_is_current_times_supply(tmp_path):
    # 0.5 mA drawn from 0.7 V is 0.35 mW; a factor of two in either would show
    path, names = loop_case(tmp_path, [1.0] * 8, [8] * 8, current=-0.5e-3)
    result = run_loop(path, names)
    assert result["power_mw"] == pytest.approx(0.35, rel=1e-3)


def test_lock_held_needs_lock_to_the_end_over_a_dither_period(tmp_path):
    path, names = loop_case(tmp_path, [1.0] * 10, [8] * 10, lock_from=3)
    assert run_loop(path, names, dither=4)["lock_held"] == 1
    assert run_loop(path, names, dither=9)["lock_held"] == 0


def test_static_error_is_the_mean_over_the_last_dither_period(tmp_path):
    path, names = loop_case(tmp_path, [9.0, 9.0, 1.0, -1.0, 1.0, -1.0, 1.0], [8] * 7)
    result = run_loop(path, names, dither=4)
    # the analysed cycles drop the last reference edge, so the window is cycles 2 to 5
    assert result["static_error"] * 1e12 == pytest.approx(0.0, abs=0.05)


def test_loop_fails_on_a_garbled_file(tmp_path):
    path, names = loop_case(tmp_path, [1.0] * 4, [8] * 4)
    lines = path.read_text().splitlines()
    lines[5] = lines[5].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        run_loop(path, names)


def loop_command(path, names, capsys):
    code = loopcheck.main([str(path), "--names", names, "--vdd", str(VDD), "--period", "250e-12",
                           "--nf", "10", "--dither", "2"])
    out = capsys.readouterr()
    values = dict(line.split(" = ") for line in out.out.splitlines() if " = " in line)
    return code, values, out.err


def test_start_error_is_read_just_before_the_first_code_change(tmp_path, capsys):
    # a power-up error in cycle 0, the preset error of 11 ps, then one step down
    path, names = loop_case(tmp_path, [-30.0, 11.0, 11.0, 11.0, 10.0, 10.0, 10.0], [9, 9, 9, 9, 8, 8, 8])
    code, values, _ = loop_command(path, names, capsys)
    assert code == 0
    assert float(values["error_start_ps"]) == pytest.approx(11.0, abs=0.05)
    assert int(values["code_move_steps"]) == -1
    assert int(values["first_code_change_cycle"]) == 4


def test_start_error_fails_when_the_cycle_before_the_first_change_is_missing(tmp_path, capsys):
    path, names = loop_case(tmp_path, [11.0] * 7, [9, 9, 9, 9, 8, 8, 8], drop=3)
    code, _, err = loop_command(path, names, capsys)
    assert code == 1
    assert "before the first code change" in err
