import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT / "tb")]

import logic_bench  # noqa: E402
import logic_cases  # noqa: E402
import settle  # noqa: E402
import settle_bench  # noqa: E402
from harness import plant, signed7  # noqa: E402


# MEASUREMENTS OF THE CASES

def test_settled_from():
    # final span of the last four codes is 7 to 8; the 4 at index 2 is the last outside it
    assert logic_cases.settled_from([5, 9, 4, 7, 8, 7, 8], 4) == 3
    assert logic_cases.settled_from([7, 8, 7, 8, 4, 7, 8, 7, 8], 4) == 5
    assert logic_cases.settled_from([7, 8, 7, 8], 4) == 0


def test_crossing_and_path_are_inverse():
    p = plant()
    for c, f in ((9, 0.5), (9, 15.5), (10, 9.25)):
        assert logic_cases.crossing(plant(d_fix=logic_cases.path_for(p, c, f)), c) == \
            pytest.approx(f)
    # tt figures: (250 - 1.5 - 129.7 - 9 * 11.97) / 1.161 = 9.535
    assert logic_cases.crossing(p, 9) == pytest.approx(9.535, abs=1e-3)


def test_codes_past_lock_sign_and_size():
    p = plant()
    for error in (10.0, -10.0, 6.0):
        c, f = logic_cases.codes_past_lock(p, error)
        e = p.d_fix + c * p.unit + f * p.fine_step - p.period + p.offset
        assert abs(e - error) <= p.fine_step / 2
        assert 2 <= f <= 14


def test_signed7():
    assert [signed7(value) for value in (0, 63, 64, 127, 0x7D)] == [0, 63, -64, -1, -3]


def test_pass_requests_and_takes():
    class Records:
        records = [{"edge": 0, "state": 0, "meas_req": 1}, {"edge": 1, "state": 1, "meas_req": 0},
                   {"edge": 2, "state": 0, "meas_req": 0}, {"edge": 3, "state": 1, "meas_req": 1},
                   {"edge": 4, "state": 2, "meas_req": 0}, {"edge": 5, "state": 2, "meas_req": 0}]
    assert logic_cases.pass_requests(Records()) == ([0, 3], [4])
    assert logic_cases.pass_requests(Records(), 4) == ([], [])


def test_every_listed_case_exists():
    assert "c_ovf_every_pass" in logic_bench.CASES
    assert [case for case in logic_bench.CASES if not hasattr(logic_cases, case)] == []


def test_preset_codes():
    # c = floor((250 - 135.09) / 11.97) = 9, f = round((260 - 129.7 - 107.73) / 1.161) = 19,
    # carried to (10, 9); 10 ps early gives round(2.21) = 2
    p = plant(offset=0.0)
    assert settle.preset_codes(p, 10.0) == (10, 9)
    assert settle.preset_codes(p, -10.0) == (9, 2)
    with pytest.raises(ValueError, match="no pulse"):
        settle.preset_codes(plant(d_rep=-300.0), 10.0)


# SUMMARY AND FAILURES OF THE RUNNER

def test_summary_counts_misses_and_unfinished_cases(tmp_path):
    finished = {"registers": {"case": "registers", "checks": 5, "misses": [], "notes": []},
                "drift_ramp": {"case": "drift_ramp", "checks": 9, "misses": ["no pass"],
                               "notes": ["a note"]}}
    lines, failures = logic_bench.summary(finished, ["registers", "drift_ramp", "standby_exit"],
                                          tmp_path)
    assert failures == 2
    assert lines[0] == "# pass registers: 5 checks"
    assert lines[1] == "# MISS drift_ramp: no pass"
    assert lines[2] == "#   drift_ramp: a note"
    assert lines[3].startswith("# MISS standby_exit: did not run to its end")


def test_garbled_results_fail(tmp_path):
    results = tmp_path / "cases.jsonl"
    results.write_text(json.dumps({"case": "registers", "misses": []}) + "\n{not json\n")
    with pytest.raises(logic_bench.BenchError, match="line 2 is garbled"):
        logic_bench.read_results(results)
    results.write_text(json.dumps({"misses": []}) + "\n")
    with pytest.raises(logic_bench.BenchError, match="line 1 is garbled"):
        logic_bench.read_results(results)
    assert logic_bench.read_results(tmp_path / "none.jsonl") == {}


def test_reset_test_runs(tmp_path):
    assert logic_bench.run_reset(tmp_path, logic_bench.RTL) == 0


def test_missing_or_broken_rtl_fails(tmp_path, capsys):
    assert logic_bench.main(["--dir", str(tmp_path / "a"), "--rtl", str(tmp_path / "none.sv")]) == 1
    assert "no RTL source" in capsys.readouterr().err
    broken = tmp_path / "smd_ctrl.sv"
    broken.write_text("module smd_ctrl (input logic ckdiv; endmodule\n")
    assert logic_bench.main(["--dir", str(tmp_path / "b"), "--rtl", str(broken),
                             "--case", "registers"]) == 1
    assert "compile" in capsys.readouterr().err


def test_reset_test_fails_on_a_broken_source(tmp_path):
    broken = tmp_path / "smd_ctrl.sv"
    broken.write_text("module smd_ctrl; endmodule\n")
    with pytest.raises(logic_bench.BenchError, match="reset test compile failed"):
        logic_bench.run_reset(tmp_path, broken)


def test_settling_run_without_a_pulse_fails(tmp_path, capsys):
    arguments = ["-T", "250", "-u", "11.97", "-s", "1.161", "-dfix", "129.7", "-drep", "400",
                 "-nf", "10", "-dir", str(tmp_path)]
    assert settle_bench.main(arguments) == 1
    assert "settle_bench: error" in capsys.readouterr().err


def test_settling_run_figures(tmp_path, capsys):
    arguments = ["-T", "250", "-u", "11.97", "-s", "1.161", "-dfix", "129.7", "-drep", "135.09",
                 "-nf", "10", "-dir", str(tmp_path)]
    assert settle_bench.main(arguments) == 0
    out = capsys.readouterr().out
    assert "preset_c = 10" in out and "preset_f = 9" in out
    assert "lock_held = 1" in out and "protocol_errors = 0" in out
    assert "code_move_steps = -9" in out
