"""Known-answer cases for the forced-carry measurement."""

import numpy as np
import pytest

from smd import carrycheck

PS = 1e-12
VDD = 0.7
PERIOD = 250 * PS
STEP = 1.2 * PS
UNIT = 12 * PS
NF = 10
CYCLES = 16
CARRY = 10          # first pulse through the new codes
VOTE = 7            # ckdiv edge of the vote
WIDTH = 30 * PS
SAMPLE = 1 * PS

NAMES = (["v(ckin)", "v(fbin)", "v(ckdiv)", "v(upd)", "v(cld)", "v(pd_late)"]
         + [f"v(c{bit})" for bit in range(5)]
         + [f"v(xcore.l{bit})" for bit in range(16)]
         + ["v(xcore.p0)", "v(xcore.pm)", "v(xcore.ldt)", "v(xcore.xfr.wt)", "v(xcore.xed.gck)"])


def wave(t, changes, start=0.0, ramp=4 * PS):
    """Level 0 or 1 (times VDD) from start, switching at the given (time, level) pairs."""
    corners = [(0.0, start)]
    level = start
    for time, new in sorted(changes):
        corners.append((time - ramp / 2, level))
        corners.append((time + ramp / 2, new))
        level = new
    corners.append((t[-1] + 1.0, level))
    return VDD * np.interp(t, [c[0] for c in corners], [c[1] for c in corners])


def pulses(t, rises, width=WIDTH):
    return wave(t, [(r, 1) for r in rises] + [(r + width, 0) for r in rises])


def write_run(path, early_fine=False, drop=None, steps=None, extra_load=False, cut=False,
              without=None):
    """A run preset at (11, 0) whose first vote borrows: pulse CARRY and later carry (10, 6).

    early_fine loads f one pulse ahead of c; drop removes one pulse's pm and tree-end edge;
    steps delays the tree end from the given pulses on by the given times.
    """
    steps = steps or {}
    t = np.arange(0.0, (CYCLES + 2) * PERIOD, SAMPLE)
    reference = PERIOD / 2 + PERIOD * np.arange(CYCLES + 1)
    p0 = reference + 32 * PS
    fine_load = CARRY - 1 if early_fine else CARRY
    coarse = np.where(np.arange(p0.size) >= CARRY, 10, 11)
    fine = np.where(np.arange(p0.size) >= fine_load, 6, 0)
    pm = p0 + 30 * PS + coarse * UNIT + fine * STEP
    tree = pm + 67 * PS + np.array([sum(v for j, v in steps.items() if j <= k)
                                    for k in range(p0.size)])
    keep = np.ones(p0.size, dtype=bool)
    if drop is not None:
        keep[drop] = False

    ckdiv = reference[VOTE] + 51 * PS
    toggle = ckdiv + 65 * PS
    ldt = reference[CARRY - 1] + 30 * PS
    c_change = reference[CARRY - 1] + 145 * PS
    f_change = pm[fine_load - 1] + WIDTH + 30 * PS
    columns = {
        "v(ckin)": wave(t, [(r, 1) for r in reference] + [(r + PERIOD / 2, 0) for r in reference]),
        "v(fbin)": pulses(t, tree[keep], PERIOD / 2),
        "v(ckdiv)": wave(t, [(ckdiv, 1), (ckdiv + 4 * PERIOD, 0)]),
        "v(upd)": wave(t, [(toggle, 1)]),
        "v(cld)": wave(t, [(toggle, 1)]),
        "v(pd_late)": wave(t, [], start=1),
    }
    # 11 to 10 clears bit 0
    for bit in range(5):
        start = (11 >> bit) & 1
        changes = [(c_change, 0)] if bit == 0 else []
        columns[f"v(c{bit})"] = wave(t, changes, start=start)
    for bit in range(16):
        changes = [(f_change, 1)] if bit < 6 else []
        columns[f"v(xcore.l{bit})"] = wave(t, changes)
    columns["v(xcore.p0)"] = pulses(t, p0)
    columns["v(xcore.pm)"] = pulses(t, pm[keep])
    columns["v(xcore.ldt)"] = wave(t, [(ldt, 1)])
    loads = [f_change - 5 * PS] + ([f_change + 60 * PS] if extra_load else [])
    columns["v(xcore.xfr.wt)"] = pulses(t, loads, 10 * PS)
    columns["v(xcore.xed.gck)"] = VDD - pulses(t, [c_change - 10 * PS], 20 * PS)

    names = [name for name in NAMES if name != without]
    with open(path, "w") as stream:
        stream.write(" ".join(f"time {name}" for name in names) + "\n")
        rows = len(t) // 2 if cut else len(t)
        for index in range(rows):
            stream.write(" ".join(f"{t[index]:.12e} {columns[name][index]:.6e}"
                                  for name in names) + "\n")
        if cut:
            stream.write(f"{t[rows]:.12e} 0.1")
    return path, names


def figures(path, names, capsys):
    code = carrycheck.main([str(path), "--names", " ".join(names), "--vdd", str(VDD),
                            "--period", str(PERIOD), "--nf", str(NF), "--step", str(STEP),
                            "--unit", str(UNIT), "--settle-after", str(4 * PERIOD)])
    out = capsys.readouterr().out
    assert code == 0
    values = {}
    for line in out.splitlines():
        name, value = line.split(" = ")
        values[name] = float(value)
    return values


# CLEAN BORROW

def test_clean_borrow(tmp_path, capsys):
    values = figures(*write_run(tmp_path / "run.dat"), capsys)
    assert values["carries"] == 1
    assert (values["carry_from_c"], values["carry_from_f"]) == (11, 0)
    assert (values["carry_to_c"], values["carry_to_f"]) == (10, 6)
    assert values["carry_c_pulse_ns"] == values["carry_f_pulse_ns"]
    assert values["carry_c_pulse_ns"] == pytest.approx((125 + CARRY * 250 + 32) / 1000, abs=1e-3)
    assert values["mixed_pulses"] == 0
    assert values["lost_pm"] == values["extra_pm"] == values["lost_tree"] == 0
    assert values["miscounts"] == 0
    # the step of four fine steps is commanded, and nothing beyond it
    assert values["period_commanded_worst_ps"] == pytest.approx(-4 * STEP / PS, abs=0.01)
    assert values["period_deviation_worst_ps"] == pytest.approx(-4 * STEP / PS, abs=0.05)
    assert abs(values["period_excess_worst_ps"]) < 0.05
    assert abs(values["period_off_step_worst_ps"]) < 0.05
    assert values["one_load_per_toggle"] == 1
    assert values["upd_toggles"] == values["f_loads"] == values["c_loads"] == 1


def test_margins_known(tmp_path, capsys):
    values = figures(*write_run(tmp_path / "run.dat"), capsys)
    # c changes 145 ps after the reference edge, p0 falls 62 ps after it and rises 32 ps
    # after the next one
    assert values["c_margin_after_p0_ps"] == pytest.approx(83, abs=0.1)
    assert values["c_margin_before_p0_ps"] == pytest.approx(137, abs=0.1)
    assert values["f_margin_after_pm_ps"] == pytest.approx(30, abs=0.1)
    pm_next = 32 + 30 + 10 * 12 + 6 * 1.2 + 250
    pm_last_fall = 32 + 30 + 11 * 12 + 30
    assert values["f_margin_before_pm_ps"] == pytest.approx(pm_next - pm_last_fall - 30, abs=0.1)


def test_ckdiv_distance_and_preset_error(tmp_path, capsys):
    values = figures(*write_run(tmp_path / "run.dat"), capsys)
    pm_fall = 32 + 30 + 11 * 12 + 30 - 250
    assert values["carry_ckdiv_to_pm_fall_ps"] == pytest.approx(51 - pm_fall, abs=0.1)
    assert values["error_preset_ps"] == pytest.approx(32 + 30 + 11 * 12 + 67 - 250, abs=0.1)


# FAULTS

def test_fine_loaded_one_pulse_early_is_mixed(tmp_path, capsys):
    values = figures(*write_run(tmp_path / "run.dat", early_fine=True), capsys)
    assert values["mixed_pulses"] == 1
    assert values["carry_f_pulse_ns"] < values["carry_c_pulse_ns"]
    # the pulses carried +6 and then -10 steps, where the logic commanded -4 on the second
    assert values["period_carried_worst_ps"] == pytest.approx(-UNIT / PS, abs=0.01)
    assert values["period_commanded_worst_ps"] == pytest.approx(-4 * STEP / PS, abs=0.01)
    assert abs(values["period_off_step_worst_ps"]) == pytest.approx(6 * STEP / PS, abs=0.05)
    assert values["period_off_step_steps"] == pytest.approx(6, abs=0.05)


def test_lost_pulse(tmp_path, capsys):
    values = figures(*write_run(tmp_path / "run.dat", drop=12), capsys)
    assert values["lost_pm"] == 1
    assert values["lost_tree"] == 1
    assert values["miscounts"] == 1


@pytest.mark.parametrize("first, second", [(2.0, -3.5), (-3.5, 2.0)])
def test_worst_period_excess_either_order(tmp_path, capsys, first, second):
    steps = {6: first * PS, 13: second * PS}
    values = figures(*write_run(tmp_path / "run.dat", steps=steps), capsys)
    assert values["period_excess_worst_ps"] == pytest.approx(-3.5, abs=0.05)
    assert values["period_off_step_worst_ps"] == pytest.approx(-3.5, abs=0.05)
    assert values["period_off_step_steps"] == pytest.approx(3.5 / 1.2, abs=0.05)


def test_second_load_on_one_toggle(tmp_path, capsys):
    values = figures(*write_run(tmp_path / "run.dat", extra_load=True), capsys)
    assert values["f_loads"] == 2
    assert values["one_load_per_toggle"] == 0


@pytest.mark.parametrize("first, second", [(40.0, 25.0), (25.0, 40.0)])
def test_least_margin_either_order(first, second):
    rise = np.array([0.0, 100.0, 200.0])
    fall = rise + 30.0
    changes = np.array([30.0 + first, 130.0 + second])
    after, before = carrycheck.load_margins(changes, rise, fall)
    assert carrycheck.least(after) == 25.0
    assert carrycheck.least(before) == min(100.0 - 30.0 - first, 100.0 - 30.0 - second)


def test_change_inside_pulse_is_negative():
    rise = np.array([0.0, 100.0])
    after, _ = carrycheck.load_margins(np.array([20.0]), rise, rise + 30.0)
    assert after[0] == pytest.approx(-10.0)


# BAD INPUT

def test_missing_vector_fails(tmp_path, capsys):
    path, names = write_run(tmp_path / "run.dat", without="v(xcore.xfr.wt)")
    code = carrycheck.main([str(path), "--names", " ".join(names), "--vdd", str(VDD),
                            "--period", str(PERIOD), "--nf", str(NF), "--step", str(STEP),
                            "--unit", str(UNIT)])
    assert code == 1
    assert "xcore.xfr.wt" in capsys.readouterr().err


def test_truncated_file_fails(tmp_path, capsys):
    path, names = write_run(tmp_path / "run.dat", cut=True)
    code = carrycheck.main([str(path), "--names", " ".join(names), "--vdd", str(VDD),
                            "--period", str(PERIOD), "--nf", str(NF), "--step", str(STEP),
                            "--unit", str(UNIT)])
    assert code == 1


def test_missing_file_fails(tmp_path, capsys):
    code = carrycheck.main([str(tmp_path / "none.dat"), "--names", " ".join(NAMES), "--vdd",
                            str(VDD), "--period", str(PERIOD), "--nf", str(NF), "--step",
                            str(STEP), "--unit", str(UNIT)])
    assert code == 1
