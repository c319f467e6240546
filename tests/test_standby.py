from dataclasses import replace

import numpy as np
import pytest

from smd import model, standby
from smd.measure import MeasureError

T = 250e-12
VDD = 0.7
STEP = 1e-12
END = 24.25 * T
STANDBY_CURRENT = 50e-6     # A drawn steadily in standby
SPIKE_CHARGE = 5e-15        # C drawn at each falling reference edge
SPIKE_WIDTH = 20e-12


def _levels(time, edges, start=0.0):
    """0 V to VDD and back at the given times, 2 ps ramps."""
    value = np.full(time.size, start)
    level = start
    for at in edges:
        target = VDD - level
        ramp = np.clip((time - at) / 2e-12 + 0.5, 0.0, 1.0)
        value = np.where(time >= at - 1e-12, level + (target - level) * ramp, value)
        level = target
    return value


def _pulses(time, starts, width):
    return _levels(time, sorted([at for start in starts for at in (start, start + width)]))


def _bits(time, values, changes):
    """Vectors of a word, lowest bit first, taking values[i] from changes[i]."""
    count = max(value.bit_length() for value in values) + 1
    vectors = []
    for bit in range(max(count, 8)):
        edges, level = [], values[0] >> bit & 1
        for value, at in zip(values[1:], changes):
            if value >> bit & 1 != level:
                edges.append(at)
                level = value >> bit & 1
        vectors.append(_levels(time, edges, VDD * (values[0] >> bit & 1)))
    return vectors


def deck(path, exit_errors=(-0.3e-12, -0.3e-12, 9e-12, 9e-12, 9e-12), stby=(4.0, 16.0),
         drop=(), logic=(12.8 * T, 20.8 * T)):
    """A standby deck's traces as the core would give them: lock at (9, 10), stby from cycle 4
    to 16, the exit pass at edge 18 loading (10, 8)."""
    time = np.arange(0.0, END + STEP / 2, STEP)
    signals = {}
    signals["ckin"] = _pulses(time, [(k + 0.5) * T for k in range(25)], T / 2)
    signals["rstn"] = _levels(time, [2 * T])
    signals["stby"] = _levels(time, [at * T for at in stby])
    signals["stby_sync"] = _levels(time, [5.6 * T, 17.6 * T])
    signals["xcore.run"] = _levels(time, [3.1 * T, 6.1 * T, 18.1 * T])
    signals["ckdiv"] = _levels(time, [4.55 * T, 8.55 * T, 12.55 * T, 16.55 * T, 20.55 * T])
    signals["xcore.pass"] = _pulses(time, [18.18 * T], T)
    signals["xcore.samp"] = _pulses(time, [19.6 * T], T)
    running = [k for k in range(3, 6)] + [k for k in range(18, 23)]
    signals["xcore.pm"] = _pulses(time, [(k + 1.2) * T for k in running], 0.3 * T)
    signals["cko"] = _pulses(time, [(k + 1.3) * T for k in running], 0.4 * T)
    tree = [(k + 0.5) * T + 0.2e-12 for k in range(4, 7)]
    tree += [(k + 19.5) * T + error for k, error in enumerate(exit_errors)]
    signals["fbin"] = _pulses(time, tree, 0.4 * T)
    signals["lock"] = _levels(time, [2.3 * T, 12.9 * T])
    for bit, vector in enumerate(_bits(time, [3, model.STANDBY, 1], logic)[:3]):
        signals[f"st{bit}"] = vector

    # codes: the core loads the pass's between edges 19 and 20, the logic keeps its own
    load = 19.9 * T
    for bit, vector in enumerate(_bits(time, [9, 10], [load])[:5]):
        signals[f"c{bit}"] = vector
    for bit, vector in enumerate(_bits(time, [9], [])[:5]):
        signals[f"cs{bit}"] = vector
    for i in range(16):
        signals[f"xcore.l{i}"] = _levels(time, [load] if 8 <= i < 10 else [], VDD * (i < 10))
        signals[f"th{i}"] = np.full(time.size, VDD * (i < 10))
    for bit, vector in enumerate(_bits(time, [34], [])[:8]):
        signals[f"qc{bit}"] = vector
        signals[f"xcore.xql.xs1.xr.xb{bit}.qs"] = vector
        signals[f"xcore.xql.xs2.xr.xb{bit}.qs"] = vector

    # supply: 1 mA running, the standby current from cycle 7 to 18, a spike at each falling edge
    current = np.where((time > 7 * T) & (time < 18 * T), STANDBY_CURRENT, 1e-3)
    for k in range(24):
        current += np.where(np.abs(time - (k + 1) * T) < SPIKE_WIDTH / 2,
                            SPIKE_CHARGE / SPIKE_WIDTH, 0.0)
    signals["i(vddc)"] = -current

    for name in drop:
        del signals[name]
    names = list(signals)
    with open(path, "w") as stream:
        stream.write("time " + " ".join(f"v({name})" if not name.startswith("i(") else name
                                         for name in names) + "\n")
        data = np.column_stack([time] + [signals[name] for name in names])
        np.savetxt(stream, data, fmt="%.12g")
    return path


@pytest.fixture(scope="module")
def result(tmp_path_factory):
    path = deck(tmp_path_factory.mktemp("standby") / "standby.dat")
    return standby.analyse(path, VDD, T)


def test_power_over_whole_cycles(result):
    # whole cycles hold whole spikes, so the average is the steady current plus one charge a cycle
    expected = (STANDBY_CURRENT + SPIKE_CHARGE / T) * VDD * 1e3
    assert result["standby_power_mw"] == pytest.approx(expected, rel=2e-3)
    assert result["standby_power_first_half_mw"] == pytest.approx(expected, rel=2e-3)
    assert result["standby_power_second_half_mw"] == pytest.approx(expected, rel=2e-3)
    assert result["standby_window_cycles"] == 8
    assert result["standby_edges_fbin"] == result["standby_edges_cko"] == 0


def test_exit_latency_and_codes(result):
    assert result["exit_pass_edge"] == 3
    assert result["stby_exit_corrected_edge"] == 6
    assert result["stby_exit_corrected_cycles"] == pytest.approx(5.5 + 9e-12 / T, abs=2e-3)
    assert result["exit_corrected_error_ps"] == pytest.approx(9.0, abs=0.05)
    assert (result["exit_pass_c"], result["exit_pass_f"]) == (10, 8)
    assert result["codes_held"] == 1 and result["codes_match_logic"] == 1
    assert (result["held_c"], result["held_f"], result["held_q"]) == (9, 10, 34)
    assert result["lead"] == 4
    assert (result["model_rise"], result["model_fall"]) == (0, 12)
    assert (result["logic_state_start"], result["logic_lock_start"]) == (3, 1)
    assert (result["logic_state_standby"], result["logic_state_end"]) == (model.STANDBY, 1)


def test_late_correction_moves_the_edge(tmp_path):
    late = deck(tmp_path / "late.dat", exit_errors=(-0.3e-12, -0.3e-12, -0.3e-12, 9e-12, 9e-12))
    result = standby.analyse(late, VDD, T)
    assert result["stby_exit_corrected_edge"] == 7
    assert result["stby_exit_corrected_cycles"] == pytest.approx(6.5 + 9e-12 / T, abs=2e-3)


def test_model_takes_the_latest_exit_in_either_order(result):
    base = model.Params(period=250.0)
    c4 = model.measure_code(base.period, base.unit, base.d_rep, base.d_samp)
    c, f = standby.lock_codes(base, c4)
    runs = [replace(base, exit_latency=2), replace(base, exit_latency=3)]
    forward = standby.model_latency(runs, c, f, -7, result, T)
    backward = standby.model_latency(runs[::-1], c, f, -7, result, T)
    assert forward == backward
    assert forward["exit_latency"] == 3
    assert forward["edge"] == 6
    assert forward["pass_edge"] == 18
    early = standby.model_latency(runs[:1], c, f, -7, result, T)
    assert early["edge"] == 5
    assert forward["cycles"] - early["cycles"] == pytest.approx(1.0)


def test_state_line_reads_as_the_wrapper_reads_it():
    p = model.Params(nf=10)
    fields = standby.state_line(p, 9, 10, -7).split()
    assert len(fields) == 31
    assert fields[:3] == ["3", "9", "10"]
    assert int(fields[17]) == sum(10 << 5 * i for i in range(6))
    assert int(fields[26]) >> 35 == (-7) & 127


@pytest.mark.parametrize("change", [{"drop": ("stby",)}, {"drop": ("xcore.samp",)},
                                    {"stby": (4.0, 9.0, 12.0, 16.0)}, {"stby": (16.0, 4.0)},
                                    {"exit_errors": (-0.3e-12, -0.3e-12, -0.3e-12, -0.3e-12,
                                                     9e-12)},
                                    {"logic": (16.8 * T, 16.9 * T)}])
def test_missing_or_garbled_input_fails(tmp_path, change):
    path = deck(tmp_path / "bad.dat", **change)
    with pytest.raises(MeasureError):
        standby.analyse(path, VDD, T)


def test_truncated_file_fails(tmp_path):
    path = deck(tmp_path / "cut.dat")
    text = path.read_text()
    path.write_text(text[:len(text) // 2])
    with pytest.raises(MeasureError):
        standby.analyse(path, VDD, T)


def _raw(path, names, data):
    header = ["Title: standby", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {data.shape[0]}", "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    with open(path, "wb") as stream:
        stream.write(("\n".join(header) + "\nBinary:\n").encode("ascii"))
        stream.write(data.astype("<f8").tobytes())
    return path


def test_activity_counts_core_crossings(tmp_path):
    time = np.arange(0.0, 2e-9, 1e-12)
    clock = _pulses(time, [(k + 0.5) * T for k in range(8)], T / 2)
    still = np.full(time.size, VDD)
    drift = VDD / 2 - 0.02 + 0.04 * time / time[-1]
    step = np.where(time > 1.5e-9, VDD, 0.0)
    names = ["time", "v(xcore.xrtm.ck)", "v(xcore.xml.t3)", "v(ckin)", "v(xcore.xrtm.n1#body)",
             "v(xcore.xql.s)", "v(xcore.xrtm.q2)"]
    path = _raw(tmp_path / "a.raw", names,
                np.column_stack([time, clock, still, clock, clock, drift, step]))
    toggling = standby.activity(path, VDD, 1e-9, 2e-9)
    assert toggling == {"xcore.xrtm.ck": 8, "xcore.xrtm.q2": 1}
    assert standby.groups(toggling) == {"xcore.xrtm": 2}
    with pytest.raises(MeasureError):
        standby.activity(_raw(tmp_path / "b.raw", names, np.zeros((3, 6))), VDD, 0, 1)


def test_first_corrected_edge_rule():
    from smd.loopcheck import first_corrected, last_before_change
    errors = np.array([np.nan, 1.1, 0.7, -1.7, -1.6, -1.7, -6.0])
    coarse = np.array([9, 9, 9, 9, 9, 9, 9])
    fine = np.array([10, 10, 8, 8, 8, 8, 4])
    last = last_before_change(coarse, fine, 2)
    assert last == 5
    assert first_corrected(errors, last, 1.0) == 3
    assert first_corrected(errors, last, 2.5) == 2
    errors[last] = np.nan
    with pytest.raises(MeasureError):
        first_corrected(errors, last, 1.0)
