"""Known-answer cases for the Tcl steps that turn bench figures into model parameters."""

import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def tcl(command):
    """Result of one command after sourcing tcl/loop_model.tcl, or the Tcl error."""
    script = f"source {ROOT / 'tcl' / 'loop_model.tcl'}\n" \
             f"if {{[catch {{{command}}} result]}} {{ puts ERROR:$result }} else {{ puts $result }}\n"
    run = subprocess.run(["tclsh"], input=script, capture_output=True, text=True, check=True)
    return run.stdout.strip()


def test_pass_cycles_cover_half_a_cycle_either_side():
    assert tcl("bench::pass_cycles 1.776 2.539") == "2 3"
    assert tcl("bench::pass_cycles 2.0 2.0") == "2"
    assert tcl("bench::pass_cycles 0.6 0.6") == "1"
    assert tcl("bench::pass_cycles 3.6 5.1") == "4 5"


def test_pass_cycles_of_a_bad_range_fail():
    assert tcl("bench::pass_cycles 2.5 1.7").startswith("ERROR")
    assert tcl("bench::pass_cycles {} 2.5").startswith("ERROR")
    assert tcl("bench::pass_cycles 1.7 nan").startswith("ERROR")


def test_model_offset_turns_the_sign():
    assert tcl("bench::model_offset 1.701") == "-1.701"
    assert tcl("bench::model_offset -0.42") == "0.420"


def test_worst_of_takes_the_largest_in_either_order():
    first = "{relock_error_cycle8_units 0.27 relock_error_cycle350_steps 2.17}"
    second = "{relock_error_cycle8_units 0.41 relock_error_cycle350_steps 1.50}"
    for results in (f"[list {first} {second}]", f"[list {second} {first}]"):
        assert float(tcl(f"bench::worst_of {results} relock_error_cycle8_units")) == pytest.approx(0.41)
        assert float(tcl(f"bench::worst_of {results} relock_error_cycle350_steps")) == pytest.approx(2.17)


def test_worst_of_takes_magnitudes():
    results = "[list {offset -3.0} {offset 2.0}]"
    assert float(tcl(f"bench::worst_of {results} offset")) == pytest.approx(3.0)


def test_worst_of_a_missing_or_garbled_figure_fails():
    assert tcl("bench::worst_of [list {a 1.0} {b 2.0}] a").startswith("ERROR")
    assert tcl("bench::worst_of [list {a 1.0} {a x}] a").startswith("ERROR")
    assert tcl("bench::worst_of {} a").startswith("ERROR")


def test_offset_set_time_places_the_first_measured_error():
    # probe at 250 ps gave -46.46 ps; a sweep of 0.5 ps a cycle from -6 ps sets the latch 1 ps
    # earlier than the shift alone, since its first measured cycle is the third
    value = float(tcl("bench::offset_tset 250e-12 -46.46e-12 -6e-12 0.5e-12"))
    assert value == pytest.approx(289.46e-12, abs=1e-16)


def delay_and_misfit(arguments):
    """The decision delay and the misfit, in ps, for u and position and code pairs."""
    result = tcl(f"bench::decision_delay {arguments}")
    assert not result.startswith("ERROR"), result
    delay, misfit = result.split()
    return float(delay), float(misfit)


def test_decision_delay_is_zero_when_the_code_is_the_floor():
    assert delay_and_misfit("11.959 9.421 9") == pytest.approx((0.0, 0.0), abs=1e-3)


def test_decision_delay_reaches_the_next_tap_when_the_code_is_one_above():
    # ss at 4 GHz: front 3.825 units of 17.239 ps, code 4, so the front needs 3.02 ps more
    assert delay_and_misfit("17.239 3.825 4") == pytest.approx((3.017, 0.0), abs=0.002)
    assert delay_and_misfit("8.617 16.542 17") == pytest.approx((3.947, 0.0), abs=0.002)


def test_decision_delay_gives_the_code_back_as_the_model_floors_it():
    for u, position, code in ((17.239, 3.825, 4), (8.617, 16.542, 17), (11.959, 9.421, 9)):
        delay, _ = delay_and_misfit(f"{u} {position} {code}")
        d_rep = 250.0 - position * u
        assert int((250.0 - d_rep + delay) // u) == code


def test_decision_delay_fits_every_pass():
    # ss line runs: 3.7 GHz one above its floor needs 8.05 ps, 3.5 GHz allows up to 9.7 ps
    for passes in ("8.230 8 5.439 5 4.534 5 3.348 3", "3.348 3 4.534 5 5.439 5 8.230 8"):
        assert delay_and_misfit(f"17.275 {passes}") == pytest.approx((8.051, 0.0), abs=0.002)


def test_decision_delay_prints_the_misfit_and_takes_the_middle_when_no_delay_fits():
    # wire study at tt: 3.7 GHz needs at least 8.39 ps, 3.0 GHz allows at most 8.15 ps
    u = 10.0
    late, early = "7.161 8", "4.185 4"
    for passes in (f"{late} {early}", f"{early} {late}"):
        delay, misfit = delay_and_misfit(f"{u} {passes}")
        assert misfit == pytest.approx(8.39 - 8.15, abs=1e-3)
        assert delay == pytest.approx((8.39 + 8.15) / 2, abs=1e-3)


def test_decision_delay_misfit_is_the_gap_between_the_tightest_bounds():
    # bounds 0 to 9.0, 3.0 to 13.0 and 9.5 to 19.5 ps: the gap is 9.0 to 9.5 ps
    for passes in ("4.10 4 3.70 4 2.05 3", "2.05 3 4.10 4 3.70 4"):
        assert delay_and_misfit(f"10.0 {passes}") == pytest.approx((9.25, 0.5), abs=1e-3)


def test_decision_delay_of_garbled_input_fails():
    for arguments in ("17.239 3.825 5", "17.239 3.825 2", "17.239 {} 4", "17.239 3.825",
                      "17.239", "x 3.825 4", "17.239 nan 4", "0 3.825 4", "17.239 3.825 4 5.1"):
        assert tcl(f"bench::decision_delay {arguments}").startswith("ERROR:decision delay")
