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


def test_decision_delay_is_zero_when_the_code_is_the_floor():
    assert float(tcl("bench::decision_delay 11.959 9.421 9")) == pytest.approx(0.0, abs=1e-3)


def test_decision_delay_reaches_the_next_tap_when_the_code_is_one_above():
    # ss at 4 GHz: front 3.825 units of 17.239 ps, code 4, so the front needs 3.02 ps more
    assert float(tcl("bench::decision_delay 17.239 3.825 4")) == pytest.approx(3.017, abs=0.002)
    assert float(tcl("bench::decision_delay 8.617 16.542 17")) == pytest.approx(3.947, abs=0.002)


def test_decision_delay_gives_the_code_back_as_the_model_floors_it():
    for u, position, code in ((17.239, 3.825, 4), (8.617, 16.542, 17), (11.959, 9.421, 9)):
        delay = float(tcl(f"bench::decision_delay {u} {position} {code}"))
        d_rep = 250.0 - position * u
        assert int((250.0 - d_rep + delay) // u) == code


def test_decision_delay_fits_every_pass():
    # ss line runs: 3.7 GHz one above its floor needs 8.05 ps, 3.5 GHz allows up to 9.7 ps
    passes = "8.230 8 5.439 5 4.534 5 3.348 3"
    assert float(tcl(f"bench::decision_delay 17.275 {passes}")) == pytest.approx(8.051, abs=0.002)
    # the same passes in the other order give the same delay
    passes = "3.348 3 4.534 5 5.439 5 8.230 8"
    assert float(tcl(f"bench::decision_delay 17.275 {passes}")) == pytest.approx(8.051, abs=0.002)


def test_decision_delay_fails_when_no_delay_fits_every_pass():
    assert tcl("bench::decision_delay 17.275 4.1 5 5.8 5").startswith("ERROR:decision delay: no single delay")


def test_decision_delay_of_a_code_off_by_more_than_one_fails():
    assert tcl("bench::decision_delay 17.239 3.825 5").startswith("ERROR")
    assert tcl("bench::decision_delay 17.239 3.825 2").startswith("ERROR")
    assert tcl("bench::decision_delay 17.239 {} 4").startswith("ERROR")
