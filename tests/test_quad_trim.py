import subprocess
import tempfile
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "tcl" / "quad_trim.tcl"


def tcl(body):
    """Run Tcl with the trim procedures loaded and return stdout, or raise with stderr."""
    with tempfile.NamedTemporaryFile("w", suffix=".tcl", delete=False) as script:
        script.write(f"source {{{SCRIPT}}}\n{body}\n")
    try:
        result = subprocess.run(["tclsh", script.name], capture_output=True, text=True)
    finally:
        Path(script.name).unlink()
    if result.returncode != 0:
        raise RuntimeError(result.stderr.strip())
    return result.stdout.strip()


# A noiseless detector: late whenever the code is above the threshold.
ORACLE = """
set calls 0
proc oracle {threshold n count} {
    incr ::calls
    set v [expr {$n > $threshold ? 1 : 0}]
    return [lrepeat $count $v]
}
"""


def search(threshold, start, nf=11):
    out = tcl(ORACLE + f"""
set found [quadtrim::search [list oracle {threshold}] {start} {nf}]
puts "[dict get $found held] [dict get $found other] [llength [dict get $found history]] $calls"
""")
    held, other, votes, calls = map(int, out.split())
    return held, other, votes, calls


# STEP RULE

def test_search_from_the_threshold_follows_the_step_rule():
    # k early, up 4; k+4 late (1st reversal), down 2; k+2 late, down 2; k early (2nd), up 1;
    # k+1 late (3rd), down 1 and track; k early confirms the dither.
    held, other, votes, _ = search(40, 40)
    assert (held, other, votes) == (40, 41, 6)


@pytest.mark.parametrize("start", [10, 80])
def test_search_reaches_the_dither_from_either_side(start):
    held, other, _, _ = search(40, start)
    assert {held, other} == {40, 41}


def test_search_history_records_codes_and_votes_in_order():
    out = tcl(ORACLE + """
set found [quadtrim::search [list oracle 40] 40 11]
puts [join [lmap entry [dict get $found history] {lindex $entry 0}] ,]
puts [join [lmap entry [dict get $found history] {lindex $entry 1}] ,]
""")
    codes, votes = out.splitlines()
    assert codes == "40,44,42,40,41,40"
    assert votes == "0,1,1,0,1,0"


def test_tracking_takes_the_majority_of_three_votes():
    out = tcl("""
proc noisy {n count} {
    if {$count == 3} { return [expr {$n > 40 ? {1 0 1} : {0 1 0}}] }
    return [expr {$n > 40 ? 1 : 0}]
}
set found [quadtrim::search noisy 40 11]
puts "[dict get $found held] [dict get $found other]"
""")
    assert out == "40 41"


def test_search_at_the_end_of_the_range_fails():
    with pytest.raises(RuntimeError, match="cal_fail"):
        search(-5, 2)
    with pytest.raises(RuntimeError, match="cal_fail"):
        search(500, 170)


def test_garbled_vote_fails():
    with pytest.raises(RuntimeError, match="neither 0 nor 1"):
        tcl("proc bad {n count} { return [lrepeat $count x] }\nquadtrim::search bad 40 11")
    with pytest.raises(RuntimeError, match="votes wanted"):
        tcl("proc short {n count} { return {} }\nquadtrim::search short 40 11")


# CODES AND FIGURES

FIGURES = "set figures [dict create q_fixed_ps 48.0 q_unit_ps 15.0 q_step_ps 1.5]"


def test_code_carries_units_by_nf():
    assert tcl("puts [quadtrim::split_code 25 11]") == "2 3"
    assert tcl("puts [quadtrim::split_code 25 10]") == "2 5"


def test_nearest_code_to_a_known_delay():
    # 48 + 2 * 15 + 3 * 1.5 = 82.5 ps at code (2, 3) = 25 with NF = 11
    assert tcl(FIGURES + "\nputs [quadtrim::nearest_code $figures 82.6 11]") == "25"


def test_overhead_is_period_less_four_midway_sections():
    assert float(tcl("puts [quadtrim::overhead 250.0 54.0 56.0]")) == pytest.approx(30.0)
    assert float(tcl("puts [quadtrim::overhead 250.0 56.0 54.0]")) == pytest.approx(30.0)


def test_margins_keep_the_worse_frequency_in_both_orders():
    # overhead 30 ps: target 55 ps at 4 GHz, 75.83 ps at 3 GHz; longest code 48 + 225 + 15
    for order in ("{3.0e9 4.0e9}", "{4.0e9 3.0e9}"):
        low, high = map(float, tcl(FIGURES + f"\nputs [quadtrim::margins $figures 30.0 11 {order}]").split())
        assert low == pytest.approx((55.0 - 48.0) / 1.5)
        assert high == pytest.approx((288.0 - 75.8333333) / 1.5)


def test_margins_fail_on_a_step_that_is_not_positive():
    with pytest.raises(RuntimeError, match="not positive"):
        tcl("quadtrim::margins [dict create q_fixed_ps 48 q_unit_ps 15 q_step_ps 0] 30 11 {4e9}")


def test_worst_keeps_sign_in_both_orders():
    assert float(tcl("puts [quadtrim::worst {1.0 -3.0 2.0}]")) == -3.0
    assert float(tcl("puts [quadtrim::worst {-3.0 1.0 2.0}]")) == -3.0
    assert float(tcl("puts [quadtrim::worst {49.0 52.5} 50.0]")) == 52.5
    assert float(tcl("puts [quadtrim::worst {52.5 49.0} 50.0]")) == 52.5
    with pytest.raises(RuntimeError, match="no values"):
        tcl("quadtrim::worst {}")


def test_missing_or_garbled_run_value_fails():
    with pytest.raises(RuntimeError, match="no value 'q_ps'"):
        tcl("quadtrim::need [dict create] q_ps run")
    with pytest.raises(RuntimeError, match="is 'nan'"):
        tcl("quadtrim::need [dict create q_ps nan] q_ps run")


def test_analysis_time_of_an_unfinished_run_fails(tmp_path):
    log = tmp_path / "quadtrim.log"
    sim = ROOT / "tcl" / "sim.tcl"
    log.write_text("Doing analysis at TEMP = 25\n")
    with pytest.raises(RuntimeError, match="did not finish"):
        tcl(f"source {{{sim}}}\nsim::analysis_time {{{log}}}")
    log.write_text("Total analysis time (seconds) = 41.5\n")
    with pytest.raises(RuntimeError, match="did not finish"):
        tcl(f"source {{{sim}}}\nsim::analysis_time {{{log}}}")
    log.write_text("Total analysis time (seconds) = 41.5\nngspice cpu seconds: user 30.25 system 1.5\n")
    assert float(tcl(f"source {{{sim}}}\nputs [sim::analysis_time {{{log}}}]")) == 31.75


def test_trim_runs_each_code_once_for_the_votes_it_needs():
    out = tcl("""
set calls {}
proc quadtrim::run {setup freq n nf name params} {
    lappend ::calls "$n:[dict get $params votes]"
    set values [dict create cpu_s 1.0 q_ps [expr {50 + 0.1 * $n}] quad_err_ps 0.1 half_err_ps 0.2 \\
        duty_pct 50.1 x_lead_ps 0.3 period_ps 250.0]
    for {set i 1} {$i <= [dict get $params votes]} {incr i} { dict set values vote$i [expr {$n > 40}] }
    return $values
}
# the prediction lands on code 40: (250 - 30) / 4 = 55 = 15 + 40 * 1
set found [quadtrim::trim {} 4e9 100 [dict create q_fixed_ps 15 q_unit_ps 100 q_step_ps 1 overhead_code0_ps 30]]
puts "[dict get $found start] [dict get $found held] [dict get $found other]"
puts [join $calls ,]
""")
    first, calls = out.splitlines()
    assert first == "40 40 41"
    assert calls == "40:1,44:1,42:1,41:1,40:3"


FLIP_RUNS = """
set calls {}
proc quadtrim::run {setup freq n nf name params} {
    lappend ::calls $n
    set values [dict create cpu_s 2.0 q_ps [expr {50 + 0.1 * $n}] quad_err_ps 0.1 half_err_ps 0.2 \\
        duty_pct 50.1 x_lead_ps 0.3 period_ps 250.0 vote1 [expr {$n > FLIP}]]
    return $values
}
"""
SECTION = "[dict create q_fixed_ps 15 q_unit_ps 100 q_step_ps 1 overhead_code0_ps 30]"


@pytest.mark.parametrize("flip, calls, codes", [(43, "40,41,42,43,44", "43 44"),
                                                (37, "40,39,38,37", "38 37")])
def test_flip_overhead_steps_by_one_to_the_reversal_from_either_side(flip, calls, codes):
    # the prediction lands on code 40; the vote is late above the flip code
    out = tcl(FLIP_RUNS.replace("FLIP", str(flip)) + f"""
set found [quadtrim::flip_overhead {{}} 4e9 100 {SECTION}]
puts "[dict get $found start] [dict get $found codes] [dict get $found runs] [dict get $found cpu_s]"
puts [dict get $found overhead_ps]
puts [join $calls ,]
""")
    first, overhead, made = out.splitlines()
    low, high = map(int, codes.split())
    assert first.split() == ["40", str(low), str(high), str(len(calls.split(","))), f"{2.0 * len(calls.split(',')):.1f}"]
    assert float(overhead) == pytest.approx(250.0 - 2 * (100 + 0.1 * (low + high)))
    assert made == calls


def test_flip_overhead_without_a_reversal_fails():
    with pytest.raises(RuntimeError, match="did not reverse within 3 codes"):
        tcl(FLIP_RUNS.replace("FLIP", "60") + f"quadtrim::flip_overhead {{}} 4e9 100 {SECTION} 3")
