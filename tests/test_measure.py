import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from smd import measure
from smd.measure import MeasureError

CASES = Path(__file__).parent / "cases"
PS = 1e-12
VDD = 0.7


def clock(rise, fall, ramp=8 * PS, end=None, step=1 * PS):
    """Piecewise-linear clock whose mid-swing crossings are exactly at rise and fall."""
    corners = []
    for time in rise:
        corners += [(time - ramp / 2, 0.0), (time + ramp / 2, VDD)]
    for time in fall:
        corners += [(time - ramp / 2, VDD), (time + ramp / 2, 0.0)]
    corners.sort()
    if end is None:
        end = corners[-1][0] + 20 * PS
    t = np.arange(0.0, end, step)
    start = VDD if corners[0][1] == VDD else 0.0
    v = np.interp(t, [0.0] + [c[0] for c in corners], [start] + [c[1] for c in corners])
    return t, v


# CROSSINGS

def test_crossings_interpolate_between_samples():
    t = np.array([0.0, 10.0, 20.0, 30.0]) * PS
    v = np.array([0.0, 0.2, 0.6, 0.7])
    assert measure.crossings(t, v, 0.35, "rise") == pytest.approx([13.75 * PS], abs=1e-18)
    assert measure.crossings(t, v, 0.35, "fall").size == 0


def test_crossings_tell_rise_from_fall():
    t, v = clock([20.3 * PS, 120.3 * PS], [70.7 * PS])
    assert measure.crossings(t, v, VDD / 2, "rise") == pytest.approx([20.3 * PS, 120.3 * PS], abs=1e-18)
    assert measure.crossings(t, v, VDD / 2, "fall") == pytest.approx([70.7 * PS], abs=1e-18)


def test_crossings_level_moves_the_edge():
    # 0.7 V in 8 ps: 0.175 V is 2 ps before mid-swing on a rise and 2 ps after it on a fall
    t, v = clock([50 * PS], [150 * PS])
    assert measure.crossings(t, v, 0.175, "rise") == pytest.approx([48 * PS], abs=1e-18)
    assert measure.crossings(t, v, 0.175, "fall") == pytest.approx([152 * PS], abs=1e-18)


def test_touching_the_level_is_no_edge():
    t = np.arange(5) * PS
    v = np.array([0.7, 0.5, 0.35, 0.5, 0.7])
    assert measure.crossings(t, v, 0.35, "fall").size == 0
    assert measure.crossings(t, v, 0.35, "rise").size == 0


def test_crossings_reject_bad_input():
    t = np.arange(4) * PS
    with pytest.raises(ValueError):
        measure.crossings(t, np.zeros(3), 0.35)
    with pytest.raises(ValueError):
        measure.crossings(t, np.zeros(4), 0.35, "up")
    with pytest.raises(ValueError):
        measure.crossings(t[::-1], np.zeros(4), 0.35)


# DELAYS AND SKEW

def test_delay_pairs_each_edge_with_the_next():
    start = np.array([0.0, 250.0, 500.0]) * PS
    end = np.array([-10.0, 25.0, 275.0, 525.0]) * PS
    assert measure.delays(start, end) == pytest.approx([25 * PS] * 3, abs=1e-18)
    # the other way round it is the rest of the period
    assert measure.delays(end, start) == pytest.approx([10 * PS, 225 * PS, 225 * PS], abs=1e-18)


def test_delay_drops_edges_without_a_later_edge():
    start = np.array([0.0, 100.0, 200.0]) * PS
    end = np.array([30.0, 130.0]) * PS
    assert measure.delays(start, end) == pytest.approx([30 * PS, 30 * PS], abs=1e-18)


def test_delay_at_the_same_instant_is_zero():
    edges = np.array([0.0, 100.0]) * PS
    assert measure.delays(edges, edges) == pytest.approx([0.0, 0.0])


def test_skew_sign():
    reference = np.arange(5) * 250 * PS
    late = reference + 3 * PS
    early = reference - 4 * PS
    assert measure.skews(reference, late) == pytest.approx([3 * PS] * 5, abs=1e-18)
    assert measure.skews(reference, early) == pytest.approx([-4 * PS] * 5, abs=1e-18)


# PERIOD AND DUTY

def test_duty_of_a_thirty_percent_clock():
    rise = np.arange(4) * 250 * PS + 40 * PS
    t, v = clock(rise, rise + 75 * PS)
    rises = measure.crossings(t, v, VDD / 2, "rise")
    falls = measure.crossings(t, v, VDD / 2, "fall")
    period, duty = measure.duty_cycles(rises, falls)
    assert period == pytest.approx([250 * PS] * 3, abs=1e-18)
    assert duty == pytest.approx([0.30] * 3, abs=1e-9)
    # edges swapped give the low time instead
    _, low = measure.duty_cycles(falls, rises)
    assert low == pytest.approx([0.70] * 3, abs=1e-9)


def test_duty_needs_a_fall_in_every_cycle():
    rise = np.array([0.0, 100.0, 200.0]) * PS
    with pytest.raises(ValueError, match="no falling edge"):
        measure.duty_cycles(rise, np.array([50.0]) * PS)


def test_period_needs_two_edges():
    with pytest.raises(ValueError):
        measure.periods([1 * PS])


# QUADRATURE

def test_quad_error_per_cycle():
    T = 250 * PS
    rise = np.arange(4) * T
    offsets = np.array([2.0, -5.0, 4.0, 1.0]) * PS
    result = measure.quad_error(rise, rise + T / 4 + offsets, T, rise + T / 2 + offsets / 2)
    assert result.quarter == pytest.approx(offsets, abs=1e-18)
    assert result.half == pytest.approx(offsets / 2, abs=1e-18)
    assert result.worst_quarter == pytest.approx(-5 * PS, abs=1e-18)
    assert result.worst_half == pytest.approx(-2.5 * PS, abs=1e-18)


def test_quad_error_worst_in_both_orders():
    T = 250 * PS
    rise = np.arange(3) * T
    for offsets in ([1.0, 6.0, -3.0], [-3.0, 6.0, 1.0], [6.0, 1.0, -3.0], [-6.0, 1.0, 3.0],
                    [3.0, 1.0, -6.0]):
        offsets = np.array(offsets) * PS
        result = measure.quad_error(rise, rise + T / 4 + offsets, T)
        expected = offsets[np.argmax(np.abs(offsets))]
        assert result.worst_quarter == pytest.approx(expected, abs=1e-18)
        assert result.half is None


def test_quad_error_measures_the_period_itself():
    T = 300 * PS
    rise = np.arange(6) * T
    result = measure.quad_error(rise, rise + 80 * PS)
    assert result.period == pytest.approx(T, abs=1e-18)
    assert result.worst_quarter == pytest.approx(5 * PS, abs=1e-18)


def test_late_quadrature_is_positive():
    T = 250 * PS
    rise = np.arange(3) * T
    assert measure.quad_error(rise, rise + T / 4 + 2 * PS, T).worst_quarter > 0
    assert measure.quad_error(rise, rise + T / 4 - 2 * PS, T).worst_quarter < 0


# WORST

@pytest.mark.parametrize("values, expected", [
    ([1.0, -3.0, 2.0], -3.0),
    ([2.0, -3.0, 1.0], -3.0),
    ([-1.0, 3.0, -2.0], 3.0),
    ([-2.0, 3.0, -1.0], 3.0),
    ([0.5, 0.2], 0.5),
    ([0.2, 0.5], 0.5),
    ([-0.5, -0.2], -0.5),
    ([-0.2, -0.5], -0.5),
])
def test_worst_keeps_sign_whatever_the_order(values, expected):
    assert measure.worst(values) == expected


def test_worst_tie_does_not_depend_on_order():
    assert measure.worst([3.0, -3.0]) == 3.0
    assert measure.worst([-3.0, 3.0]) == 3.0


def test_worst_rejects_nothing_and_nan():
    with pytest.raises(ValueError):
        measure.worst([])
    with pytest.raises(ValueError):
        measure.worst([1.0, float("nan")])


# NGSPICE FILES

def test_three_wrdata_layouts_read_alike():
    pairs = measure.read_wrdata(CASES / "pulses.txt", ["v(a)", "v(b)"])
    single = measure.read_wrdata(CASES / "pulses_single.txt", "v(a) v(b)")
    named = measure.read_wrdata(CASES / "pulses_names.txt")
    for traces in (single, named):
        for name in ("a", "b"):
            assert np.array_equal(traces[name].time, pairs[name].time)
            assert np.array_equal(traces[name].value, pairs[name].value)
    assert pairs["a"].time.size == 380


def test_known_delay_duty_and_quadrature_from_ngspice():
    traces = measure.read_wrdata(CASES / "pulses_names.txt")
    a = measure.trace(traces, "v(a)")
    b = measure.trace(traces, "B")
    a_rise = measure.crossings(a.time, a.value, 0.35, "rise")
    a_fall = measure.crossings(a.time, a.value, 0.35, "fall")
    b_rise = measure.crossings(b.time, b.value, 0.35, "rise")
    b_fall = measure.crossings(b.time, b.value, 0.35, "fall")
    assert a_rise == pytest.approx([15 * PS, 115 * PS, 215 * PS], abs=1e-16)
    assert measure.delays(a_rise, b_rise) == pytest.approx([28 * PS] * 3, abs=1e-16)
    assert measure.duty_cycles(a_rise, a_fall)[1] == pytest.approx([0.50, 0.50], abs=1e-6)
    assert measure.duty_cycles(b_rise, b_fall)[1] == pytest.approx([0.46, 0.46], abs=1e-6)
    result = measure.quad_error(a_rise, b_rise, main_fall=a_fall)
    assert result.worst_quarter == pytest.approx(3 * PS, abs=1e-16)
    assert result.worst_half == pytest.approx(0.0, abs=1e-16)


def test_unknown_vector_is_named():
    traces = measure.read_wrdata(CASES / "pulses_names.txt")
    with pytest.raises(MeasureError, match="no vector 'ckq'"):
        measure.trace(traces, "ckq")


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice not installed")
def test_installed_ngspice_writes_the_committed_layout(tmp_path):
    shutil.copy(CASES / "pulses.cir", tmp_path)
    subprocess.run(["ngspice", "-b", "pulses.cir"], cwd=tmp_path, check=True,
                   capture_output=True, timeout=120)
    for name in ("pulses.txt", "pulses_single.txt", "pulses_names.txt"):
        fresh = measure.read_wrdata(tmp_path / name, None if "names" in name else "v(a) v(b)")
        kept = measure.read_wrdata(CASES / name, None if "names" in name else "v(a) v(b)")
        for vector in ("a", "b"):
            assert np.array_equal(fresh[vector].value, kept[vector].value)


# BROKEN FILES

def broken(tmp_path, edit, source="pulses.txt"):
    lines = (CASES / source).read_text().splitlines()
    lines = edit(lines)
    path = tmp_path / "broken.txt"
    path.write_text("\n".join(lines) + ("\n" if lines else ""))
    return path


def test_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="nothere.txt: no such file"):
        measure.read_wrdata(tmp_path / "nothere.txt", "v(a)")


def test_empty_file(tmp_path):
    path = broken(tmp_path, lambda lines: [])
    with pytest.raises(MeasureError, match="broken.txt: empty"):
        measure.read_wrdata(path, "v(a) v(b)")


def test_header_without_rows(tmp_path):
    path = broken(tmp_path, lambda lines: lines[:1], "pulses_names.txt")
    with pytest.raises(MeasureError, match="header only"):
        measure.read_wrdata(path)


def test_short_last_row(tmp_path):
    path = broken(tmp_path, lambda lines: lines[:100] + [" ".join(lines[100].split()[:3])])
    with pytest.raises(MeasureError, match=r"broken.txt line 101: 3 columns, expected 4"):
        measure.read_wrdata(path, "v(a) v(b)")


def test_number_cut_in_half(tmp_path):
    path = broken(tmp_path, lambda lines: lines[:50] + [lines[50].rstrip()[:-3]])
    with pytest.raises(MeasureError, match=r"broken.txt line 51 column 4: '.*' is not a number"):
        measure.read_wrdata(path, "v(a) v(b)")


def test_row_cut_without_line_end(tmp_path):
    # "7.00000000e-01" cut to "7.0000" still reads as a number, so the missing line end must tell
    path = tmp_path / "cut.txt"
    text = (CASES / "pulses.txt").read_text()
    path.write_text(text[:text.rindex("e", 0, len(text) - 20)])
    with pytest.raises(MeasureError, match=r"cut.txt line 380: last row has no line end"):
        measure.read_wrdata(path, "v(a) v(b)")


def test_garbled_entry(tmp_path):
    def garble(lines):
        fields = lines[20].split()
        fields[1] = "0.3x5e-01"
        return lines[:20] + [" ".join(fields)] + lines[21:]
    path = broken(tmp_path, garble)
    with pytest.raises(MeasureError, match=r"line 21 column 2: '0.3x5e-01' is not a number"):
        measure.read_wrdata(path, "v(a) v(b)")


def test_nan_entry(tmp_path):
    def spoil(lines):
        fields = lines[7].split()
        fields[3] = "nan"
        return lines[:7] + [" ".join(fields)] + lines[8:]
    path = broken(tmp_path, spoil)
    with pytest.raises(MeasureError, match="line 8 column 4: 'nan' is not a finite number"):
        measure.read_wrdata(path, "v(a) v(b)")


def test_time_must_increase(tmp_path):
    path = broken(tmp_path, lambda lines: lines[:30] + [lines[28]] + lines[31:])
    with pytest.raises(MeasureError, match=r"broken.txt line 31: time .* does not increase"):
        measure.read_wrdata(path, "v(a) v(b)")


def test_blank_line_inside_data(tmp_path):
    path = broken(tmp_path, lambda lines: lines[:40] + [""] + lines[40:])
    with pytest.raises(MeasureError, match="line 41: blank line"):
        measure.read_wrdata(path, "v(a) v(b)")


def test_wrong_number_of_names():
    with pytest.raises(MeasureError, match="4 columns hold 2 vectors in pairs"):
        measure.read_wrdata(CASES / "pulses.txt", "v(a) v(b) v(c)")
    with pytest.raises(MeasureError, match="line 1: 4 columns, expected 2"):
        measure.read_wrdata(CASES / "pulses.txt", "v(a)")


def test_single_time_column_with_three_vectors(tmp_path):
    # every column is 0 in the first row, which must not look like pairs
    path = tmp_path / "three.txt"
    path.write_text(" 0 0 0 0 \n 1e-12 0.1 0.2 0.3 \n 2e-12 0.2 0.4 0.6 \n")
    traces = measure.read_wrdata(path, "v(x) v(y) v(z)")
    assert traces["z"].value == pytest.approx([0.0, 0.3, 0.6])
    assert traces["x"].time == pytest.approx([0.0, 1e-12, 2e-12])


def test_names_must_match_header():
    with pytest.raises(MeasureError, match="do not match"):
        measure.read_wrdata(CASES / "pulses_names.txt", "v(b) v(a)")


def test_no_names_and_no_header():
    with pytest.raises(MeasureError, match="no header line"):
        measure.read_wrdata(CASES / "pulses.txt")


# COMMAND LINE

def figures(text):
    values = {}
    for line in text.splitlines():
        name, value = line.split(" = ")
        values[name] = float(value)
    return values


def test_command_delay(capsys):
    code = measure.main(["delay", str(CASES / "pulses.txt"), "--names", "v(a),v(b)",
                         "--from", "a", "--to", "b", "--level", "0.35"])
    assert code == 0
    values = figures(capsys.readouterr().out)
    assert values["delay_ps"] == pytest.approx(28, abs=1e-4)
    assert values["delay_count"] == 3


def test_command_delay_fall_to_rise(capsys):
    assert measure.main(["delay", str(CASES / "pulses_names.txt"), "--from", "a", "--to", "b",
                         "--edge", "fall", "--to-edge", "rise"]) == 0
    # a falls at 65 ps, b rises at 143 ps
    assert figures(capsys.readouterr().out)["delay_ps"] == pytest.approx(78, abs=1e-4)


def test_command_after_skips_early_edges(capsys):
    assert measure.main(["delay", str(CASES / "pulses_names.txt"), "--from", "a", "--to", "b",
                         "--after", "100p"]) == 0
    assert figures(capsys.readouterr().out)["delay_count"] == 2


def test_command_duty_and_quad(capsys):
    assert measure.main(["duty", str(CASES / "pulses_names.txt"), "--clock", "b"]) == 0
    values = figures(capsys.readouterr().out)
    assert values["duty_pct"] == pytest.approx(46, abs=1e-4)
    assert values["duty_error_pct"] == pytest.approx(-4, abs=1e-4)
    assert values["period_ps"] == pytest.approx(100, abs=1e-4)
    assert measure.main(["quad", str(CASES / "pulses_names.txt"), "--main", "a",
                         "--quad", "b", "--period", "100p"]) == 0
    values = figures(capsys.readouterr().out)
    assert values["quad_error_ps"] == pytest.approx(3, abs=1e-4)
    assert values["half_error_ps"] == pytest.approx(0, abs=1e-4)


def test_command_skew_sign(capsys):
    assert measure.main(["skew", str(CASES / "pulses_names.txt"), "--ref", "a", "--to", "b"]) == 0
    assert figures(capsys.readouterr().out)["skew_ps"] == pytest.approx(28, abs=1e-4)
    assert measure.main(["skew", str(CASES / "pulses_names.txt"), "--ref", "b", "--to", "a"]) == 0
    assert figures(capsys.readouterr().out)["skew_ps"] == pytest.approx(-28, abs=1e-4)


@pytest.mark.parametrize("arguments, message", [
    (["delay", "nothere.txt", "--from", "a", "--to", "b"], "no such file"),
    (["delay", str(CASES / "pulses_names.txt"), "--from", "a", "--to", "ckq"], "no vector 'ckq'"),
    (["delay", str(CASES / "pulses_names.txt"), "--from", "a", "--to", "b", "--level", "0.9"],
     "no rise edge of a"),
    (["delay", str(CASES / "pulses_names.txt"), "--from", "a"], "required"),
    (["quad", str(CASES / "pulses_names.txt"), "--main", "a", "--quad", "b", "--after", "1n"],
     "no rise edge"),
])
def test_command_errors_exit_nonzero_with_one_line(capsys, arguments, message):
    assert measure.main(arguments) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert len(captured.err.strip().splitlines()) == 1
    assert message in captured.err


def test_command_runs_as_a_module():
    root = Path(__file__).parent.parent
    done = subprocess.run(["python3", "-m", "smd.measure", "duty", str(CASES / "pulses.txt"),
                           "--names", "v(a) v(b)", "--clock", "a"],
                          cwd=root, capture_output=True, text=True, timeout=60)
    assert done.returncode == 0
    assert "duty_pct = 50" in done.stdout
    done = subprocess.run(["python3", "-m", "smd.measure", "duty", str(CASES / "pulses.txt"),
                           "--clock", "a"], cwd=root, capture_output=True, text=True, timeout=60)
    assert done.returncode != 0
    assert "pulses.txt" in done.stderr and len(done.stderr.strip().splitlines()) == 1


def test_spice_numbers():
    assert measure.spice_number("2n") == pytest.approx(2e-9)
    assert measure.spice_number("500p") == pytest.approx(5e-10)
    assert measure.spice_number("1e-9") == pytest.approx(1e-9)
    assert measure.spice_number("0.35") == pytest.approx(0.35)
