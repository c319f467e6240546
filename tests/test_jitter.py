"""Known-answer cases for the random jitter estimate."""

import math

import numpy as np
import pytest

from smd import jitter
from smd.measure import MeasureError, Trace

PS = 1e-12
VDD = 0.7
PERIOD = 250 * PS


def ramp_wave(t, edges, ramp):
    """Full-swing linear edges of length ramp, crossing mid-swing at (time, rising)."""
    level = 0.0 if edges[0][1] else VDD
    corners = [(0.0, level)]
    for at, rising in edges:
        corners.append((at - ramp / 2, 0.0 if rising else VDD))
        corners.append((at + ramp / 2, VDD if rising else 0.0))
    corners.append((t[-1] + 1.0, corners[-1][1]))
    return np.interp(t, [c[0] for c in corners], [c[1] for c in corners])


def write_wrdata(path, t, columns, cut=False):
    with open(path, "w") as stream:
        for i, time in enumerate(t):
            stream.write(" ".join(f"{time:.12e} {column[i]:.9e}" for column in columns) + "\n")
    if cut:
        text = path.read_text()
        path.write_text(text[:len(text) // 2].rstrip("\n"))


# EDGES

def test_follow_takes_each_node_after_the_one_before():
    t = np.arange(0, 200 * PS, 0.1 * PS)
    a = ramp_wave(t, [(20 * PS, True), (120 * PS, False)], 10 * PS)
    b = ramp_wave(t, [(10 * PS, True), (35 * PS, False), (150 * PS, True)], 20 * PS)
    traces = {"a": Trace(t, a), "b": Trace(t, b)}
    edges = jitter.follow(traces, ["a", "b"], VDD, 5 * PS)
    (mid_a, low_a, high_a, rise_a), (mid_b, low_b, high_b, rise_b) = edges
    assert mid_a == pytest.approx(20 * PS, abs=1e-16) and rise_a
    assert (low_a, high_a) == (pytest.approx(16 * PS, abs=1e-16), pytest.approx(24 * PS, abs=1e-16))
    # b's own earlier rise at 10 ps comes before a's edge, so its fall at 35 ps is taken
    assert mid_b == pytest.approx(35 * PS, abs=1e-16) and not rise_b
    assert (low_b, high_b) == (pytest.approx(27 * PS, abs=1e-16), pytest.approx(43 * PS, abs=1e-16))


def test_follow_fails_on_a_node_without_edge():
    t = np.arange(0, 100 * PS, 0.1 * PS)
    traces = {"a": Trace(t, ramp_wave(t, [(20 * PS, True)], 10 * PS)),
              "b": Trace(t, np.full_like(t, VDD))}
    with pytest.raises(MeasureError, match="b has no edge"):
        jitter.follow(traces, ["a", "b"], VDD, 0.0)


def test_edge_that_stops_short_of_the_rail_fails():
    t = np.arange(0, 100 * PS, 0.1 * PS)
    v = 0.6 * ramp_wave(t, [(50 * PS, True)], 10 * PS)
    with pytest.raises(MeasureError, match="10 to 90"):
        jitter.edge_window(t, v, VDD, 50 * PS, True)


def test_bias_instants_split_the_window():
    instants, share = jitter.bias_instants(10 * PS, 19 * PS, 3)
    assert share == pytest.approx(3 * PS)
    assert instants == pytest.approx(np.array([11.5, 14.5, 17.5]) * PS)


@pytest.mark.parametrize("order", [1, -1])
def test_settled_takes_the_largest_change_either_way(order):
    changes = np.array([0.2, -0.01]) * PS
    rises = np.cumsum(np.concatenate([[0.0], PERIOD + changes[::order]]))
    assert jitter.settled(rises, PERIOD) == pytest.approx(0.2 * PS)


# KICKS

def test_twin_shift_is_kicked_less_quiet():
    quiet = 100 * PS + PERIOD * np.arange(5)
    kicked = quiet + np.array([0, 0.3, -0.2, 0, 0]) * PS
    shifts = jitter.twin_shifts(kicked, quiet, quiet[1:4] + 1 * PS, PERIOD)
    assert shifts == pytest.approx(np.array([0.3, -0.2, 0]) * PS, abs=1e-18)


def test_twin_shift_fails_on_a_missing_edge():
    quiet = 100 * PS + PERIOD * np.arange(5)
    with pytest.raises(MeasureError, match="0 tree-end edges"):
        jitter.twin_shifts(np.delete(quiet, 2), quiet, quiet[1:4], PERIOD)


@pytest.mark.parametrize("before, after", [(1.5e-15, 0.2e-15), (0.2e-15, -1.5e-15)])
def test_quiet_edges_give_the_larger_difference(tmp_path, capsys, before, after):
    t = np.arange(0, 7 * PERIOD, 0.5 * PS)
    quiet_edges = [e for k in range(6) for e in ((PERIOD * (k + 0.5), True), (PERIOD * (k + 1), False))]
    offsets = [before, 0.1 * PS, 0.25 * PS, after]
    kicked_edges = []
    for at, rising in quiet_edges:
        k = int(at / PERIOD - 0.5) if rising else None
        shift = offsets[k - 1] if rising and 1 <= k <= 4 else 0.0
        kicked_edges.append((at + shift, rising))
    path = tmp_path / "kicks.dat"
    write_wrdata(path, t, [ramp_wave(t, kicked_edges, 10 * PS), ramp_wave(t, quiet_edges, 10 * PS)])
    code = jitter.main(["shifts", str(path), "--names", "v(fbina) v(fbinb)",
                        "--pair", "v(fbina) v(fbinb)", "--vdd", str(VDD), "--period", str(PERIOD),
                        "--first", str(2.5 * PERIOD), "--count", "2"])
    out = capsys.readouterr().out
    assert code == 0, out
    values = dict(line.split(" = ") for line in out.strip().splitlines())
    assert float(values["quiet_shift_max"]) == pytest.approx(1.5e-15, rel=0.02)
    assert float(values["shift_0"]) == pytest.approx(0.1 * PS, rel=0.01)
    assert float(values["shift_1"]) == pytest.approx(0.25 * PS, rel=0.01)
    # both test shifts are late, so a rising kicked node is the wrong way
    arguments = ["shifts", str(path), "--names", "v(fbina) v(fbinb)", "--pair", "v(fbina) v(fbinb)",
                 "--vdd", str(VDD), "--period", str(PERIOD), "--first", str(2.5 * PERIOD),
                 "--count", "2"]
    assert jitter.main(arguments + ["--rising", "0 0"]) == 0
    assert jitter.main(arguments + ["--rising", "0 1"]) == 1
    assert "kicks 1 moved the tree end the wrong way" in capsys.readouterr().err


def test_wrong_way_flags_a_rising_node_made_late_and_a_falling_one_made_early():
    shifts = np.array([-0.1, 0.2, 0.3, -0.4]) * PS
    assert jitter.wrong_way(shifts, [True, False, True, False]) == [2, 3]
    assert jitter.wrong_way(shifts, [True, False, False, False]) == [3]


# NOISE

def grid(low=1e5, high=1e14, per_decade=40):
    return np.logspace(math.log10(low), math.log10(high), int(per_decade * math.log10(high / low)) + 1)


def test_white_flicker_fit_recovers_both_parts():
    f = grid(1e6, 1e12, 10)
    white, flicker = jitter.white_flicker(f, 4e-24 + 3e-17 / f)
    assert white == pytest.approx(4e-24, rel=1e-6)
    assert flicker == pytest.approx(3e-17, rel=1e-6)


def test_white_noise_gives_half_the_density_times_the_window():
    f = grid()
    share, white, sensitivity = 3 * PS, 1e-23, 20e3      # 20 ps/fC
    one = jitter.node_variance(f, [np.full(f.size, white)], [0.0], share, sensitivity, 1e6, 1e14)
    assert one == pytest.approx(sensitivity ** 2 * white * share / 2, rel=0.01)
    # three parts of the window add in power, as one window three times as long
    three = jitter.node_variance(f, np.full((3, f.size), white), [0.0, share, 2 * share],
                                 share, sensitivity, 1e6, 1e14)
    assert three == pytest.approx(3 * one, rel=0.01)


def test_flicker_noise_adds_in_amplitude_over_the_window():
    f = grid()
    share, flicker, sensitivity = 3 * PS, 1e-16, 20e3
    psds = np.vstack([flicker / f] * 3)
    variance = jitter.node_variance(f, psds, [0.0, share, 2 * share], share, sensitivity, 1e6, 1e9)
    expected = sensitivity ** 2 * (3 * share) ** 2 * flicker * math.log(1e9 / 1e6)
    assert variance == pytest.approx(expected, rel=0.002)


def test_sensitivity_of_each_part_weights_its_own_noise():
    f = grid()
    share, white = 3 * PS, 1e-23
    psds = np.full((2, f.size), white)
    variance = jitter.node_variance(f, psds, [0.0, share], share, [1e4, 3e4], 1e6, 1e14)
    assert variance == pytest.approx((1e4 ** 2 + 3e4 ** 2) * white * share / 2, rel=0.01)


def test_node_jitter_counts_copies_and_splits_flicker():
    f = grid(1e6, 1e13, 10)
    psd = 2e-24 + 1e-17 / f
    total, flicker = jitter.node_jitter(f, np.vstack([psd] * 3), [0.0, 3 * PS, 6 * PS],
                                        3 * PS, 5e3, 1e6, 1e13, count=3)
    one_total, one_flicker = jitter.node_jitter(f, np.vstack([psd] * 3), [0.0, 3 * PS, 6 * PS],
                                                3 * PS, 5e3, 1e6, 1e13)
    assert total == pytest.approx(3 * one_total) and flicker == pytest.approx(3 * one_flicker)
    assert 0 < flicker < total


def test_negative_density_fails():
    f = grid(1e6, 1e13, 10)
    with pytest.raises(MeasureError, match="negative"):
        jitter.node_variance(f, [np.full(f.size, -1e-24)], [0.0], PS, 1e3, 1e6, 1e13)


# FILES

def write_case(tmp_path, white=1e-23, rows=None):
    f = grid(1e6, 1e13, 10)
    stages = tmp_path / "stages.txt"
    stages.write_text(rows or "# label group count share, instant and sensitivity a point\n"
                      "a one 1 3e-12 0 2e4 3e-12 2e4\n"
                      "b two 2 3e-12 0 -1e4 3e-12 -1e4\n")
    spectra = tmp_path / "spectra.dat"
    amplitude = math.sqrt(white)
    write_wrdata(spectra, f, [np.full(f.size, amplitude)] * 4)
    return stages, spectra


def test_combine_sums_nodes_in_power(tmp_path, capsys):
    stages, spectra = write_case(tmp_path)
    data = tmp_path / "by_stage.txt"
    assert jitter.main(["combine", str(stages), str(spectra), "--high", "1e13",
                        "--data", str(data)]) == 0
    values = dict(line.split(" = ") for line in capsys.readouterr().out.strip().splitlines())
    # white noise over two parts of 3 ps: a gives 2e4^2 * 1e-23 * 6e-12 / 2, b twice 1e4^2 ...
    a = 2e4 ** 2 * 1e-23 * 6e-12 / 2
    b = 2 * 1e4 ** 2 * 1e-23 * 6e-12 / 2
    assert float(values["random_jitter_ps"]) == pytest.approx(math.sqrt(a + b) * 1e12, rel=0.02)
    assert float(values["jitter_one_ps"]) == pytest.approx(math.sqrt(a) * 1e12, rel=0.02)
    assert float(values["jitter_two_ps"]) == pytest.approx(math.sqrt(b) * 1e12, rel=0.02)
    assert len(data.read_text().splitlines()) == 3


def test_combine_fails_on_a_missing_spectrum_file(tmp_path, capsys):
    stages, spectra = write_case(tmp_path)
    spectra.unlink()
    assert jitter.main(["combine", str(stages), str(spectra), "--high", "1e13"]) == 1
    assert "no such file" in capsys.readouterr().err


def test_combine_fails_on_a_cut_spectrum_file(tmp_path, capsys):
    stages, spectra = write_case(tmp_path)
    text = spectra.read_text()
    spectra.write_text(text[:len(text) // 2])
    assert jitter.main(["combine", str(stages), str(spectra), "--high", "1e13"]) == 1
    assert "smd.jitter: error" in capsys.readouterr().err


def test_combine_fails_on_a_garbled_stage_table(tmp_path, capsys):
    stages, spectra = write_case(tmp_path, rows="a one 1 3e-12 0 2e4 three 2e4\n")
    assert jitter.main(["combine", str(stages), str(spectra), "--high", "1e13"]) == 1
    assert "not a number" in capsys.readouterr().err


def test_combine_fails_when_spectra_and_bias_points_differ(tmp_path, capsys):
    stages, spectra = write_case(tmp_path, rows="a one 1 3e-12 0 2e4 3e-12 2e4 6e-12 2e4\n")
    assert jitter.main(["combine", str(stages), str(spectra), "--high", "1e13"]) == 1
    assert "smd.jitter: error" in capsys.readouterr().err
