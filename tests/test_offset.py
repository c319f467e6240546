"""Known-answer cases for the detector offset measurement."""

import numpy as np
import pytest

from smd import offset
from smd.measure import MeasureError

PS = 1e-12
VDD = 0.7
PERIOD = 250 * PS
STEP = 0.25 * PS


def wave(t, rises, falls, ramp):
    """Levels with linear edges of full-swing time ramp, crossing mid-swing at the given times."""
    corners = [(0.0, 0.0)]
    for edge, high in sorted([(r, 1) for r in rises] + [(f, 0) for f in falls]):
        corners.append((edge - ramp / 2, 0.0 if high else VDD))
        corners.append((edge + ramp / 2, VDD if high else 0.0))
    corners.append((t[-1] + 1.0, corners[-1][1]))
    return np.interp(t, [c[0] for c in corners], [c[1] for c in corners])


def write_run(path, errors, flip, rx_reference=11 * PS, rx_feedback=9 * PS, cut=False):
    """A sliding run: tree-end error errors[k] at reference edge k, late when the error at the
    detector pins (ckfb less ck_r) is above flip."""
    count = len(errors)
    t = np.arange(0.0, (count + 1.5) * PERIOD, STEP)
    reference = PERIOD / 2 + PERIOD * np.arange(count)
    tree_end = reference + np.asarray(errors)
    ck_r = reference + rx_reference
    ck_fb = tree_end + rx_feedback
    late = (ck_fb - ck_r) > flip
    # late changes 20 ps after each ck_r edge and holds over the falling edge
    changes = np.flatnonzero(np.diff(np.concatenate([[False], late])))
    late_rises = [ck_r[k] + 20 * PS for k in changes if late[k]]
    late_falls = [ck_r[k] + 20 * PS for k in changes if not late[k]]
    columns = {
        "v(ckin)": wave(t, reference, reference + PERIOD / 2, 12 * PS),
        "v(fbin)": wave(t, tree_end, tree_end + PERIOD / 2, 3 * PS),
        "v(ckr)": wave(t, ck_r, ck_r + PERIOD / 2, 5 * PS),
        "v(ckfb)": wave(t, ck_fb, ck_fb + PERIOD / 2, 5 * PS),
        "v(late)": wave(t, late_rises, late_falls, 4 * PS),
    }
    with open(path, "w") as stream:
        stream.write(" ".join(f"time {name}" for name in columns) + "\n")
        rows = len(t) // 2 if cut else len(t)
        for index in range(rows):
            stream.write(" ".join(f"{t[index]:.12e} {columns[name][index]:.6e}"
                                  for name in columns) + "\n")
        if cut:
            stream.write(f"{t[rows]:.12e} 0.1")
    return path


# FLIP

def test_flip_between_last_early_and_first_late():
    errors = np.arange(-3.0, 3.01, 0.5) * PS
    flip = offset.Flip(errors, errors > 1.2 * PS)
    assert flip.at == pytest.approx(1.25 * PS)
    assert flip.resolution == pytest.approx(0.25 * PS)
    assert flip.reversals == 1


def test_flip_does_not_depend_on_the_order_of_cycles():
    errors = np.arange(-3.0, 3.01, 0.5) * PS
    late = errors > -1.7 * PS
    for order in (slice(None), slice(None, None, -1)):
        flip = offset.Flip(errors[order], late[order])
        assert flip.at == pytest.approx(-1.75 * PS)
        assert flip.resolution == pytest.approx(0.25 * PS)


def test_a_reversed_decision_widens_the_flip():
    errors = np.arange(0.0, 2.01, 0.25) * PS
    late = errors > 1.1 * PS
    late[3] = True              # 0.75 ps decided late
    flip = offset.Flip(errors, late)
    assert flip.reversals == 3
    assert flip.at == pytest.approx(0.875 * PS)
    assert flip.resolution == pytest.approx(0.125 * PS)


def test_no_flip_in_the_sweep_fails():
    errors = np.arange(-3.0, 3.01, 0.5) * PS
    with pytest.raises(MeasureError, match="every decision is early"):
        offset.Flip(errors, np.zeros(errors.size, dtype=bool))
    with pytest.raises(MeasureError, match="every decision is late"):
        offset.Flip(errors, np.ones(errors.size, dtype=bool))


def test_decisions_of_the_wrong_sense_fail():
    errors = np.arange(-3.0, 3.01, 0.5) * PS
    with pytest.raises(MeasureError, match="wrong way"):
        offset.Flip(errors, errors < 0.2 * PS)


# WAVEFORMS

def test_offset_from_a_sliding_run(tmp_path):
    # late where ckfb - ck_r > -0.3 ps, i.e. tree-end error > 1.7 ps with the receivers 2 ps apart
    errors = np.arange(-2.0, 4.01, 0.5) * PS
    path = write_run(tmp_path / "offset.dat", errors, -0.3 * PS)
    values = dict(offset.figures(offset.analyse(path, VDD, PERIOD, 0.0), path))
    assert values["offset_ps"] == pytest.approx(1.75, abs=0.01)
    assert values["offset_resolution_ps"] == pytest.approx(0.25, abs=0.01)
    assert values["pin_offset_ps"] == pytest.approx(-0.25, abs=0.01)
    assert values["rx_reference_ps"] == pytest.approx(11.0, abs=0.01)
    assert values["rx_feedback_ps"] == pytest.approx(9.0, abs=0.01)
    assert values["reversals"] == 1
    assert values["late_cycles"] == 4


def test_an_early_feedback_receiver_moves_the_offset_the_other_way(tmp_path):
    errors = np.arange(-4.0, 2.01, 0.5) * PS
    path = write_run(tmp_path / "offset.dat", errors, -0.3 * PS, rx_reference=9 * PS,
                     rx_feedback=11 * PS)
    values = dict(offset.figures(offset.analyse(path, VDD, PERIOD, 0.0), path))
    assert values["offset_ps"] == pytest.approx(-2.25, abs=0.01)
    assert values["pin_offset_ps"] == pytest.approx(-0.25, abs=0.01)


def test_rise_times_of_known_ramps(tmp_path):
    errors = np.arange(-2.0, 2.01, 0.5) * PS
    path = write_run(tmp_path / "offset.dat", errors, 0.0)
    values = dict(offset.figures(offset.analyse(path, VDD, PERIOD, 0.0), path, need_flip=False))
    # 20 to 80 % of a linear full-swing ramp is 0.6 of it
    assert values["ckin_rise_ps"] == pytest.approx(7.2, abs=0.05)
    assert values["fbin_rise_ps"] == pytest.approx(1.8, abs=0.05)


def test_probe_needs_no_flip(tmp_path):
    errors = np.full(6, -40.0) * PS
    path = write_run(tmp_path / "offset.dat", errors, 0.0)
    result = offset.analyse(path, VDD, PERIOD, 0.0)
    values = dict(offset.figures(result, path, need_flip=False))
    assert values["error_min_ps"] == pytest.approx(-40.0, abs=0.01)
    with pytest.raises(MeasureError, match="outside the sweep"):
        offset.figures(result, path)


def test_truncated_run_fails(tmp_path):
    errors = np.arange(-2.0, 2.01, 0.5) * PS
    path = write_run(tmp_path / "offset.dat", errors, 0.0, cut=True)
    assert offset.main([str(path), "--vdd", "0.7", "--period", "250e-12"]) == 1


def test_missing_file_and_missing_vector_fail(tmp_path):
    assert offset.main([str(tmp_path / "none.dat"), "--vdd", "0.7", "--period", "250e-12"]) == 1
    errors = np.arange(-2.0, 2.01, 0.5) * PS
    path = write_run(tmp_path / "offset.dat", errors, 0.0)
    assert offset.main([str(path), "--vdd", "0.7", "--period", "250e-12",
                        "--names", "v(ckin) v(fbin) v(ckr) v(ckfb) v(lat)"]) == 1
