import subprocess
import tempfile
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPTS = [ROOT / "tcl" / "sim.tcl", ROOT / "tcl" / "quad_trim.tcl", ROOT / "tcl" / "mismatch.tcl"]


def tcl(body):
    """Run Tcl with the mismatch procedures loaded and return stdout, or raise with stderr."""
    sources = "".join(f"source {{{path}}}\n" for path in SCRIPTS)
    with tempfile.NamedTemporaryFile("w", suffix=".tcl", delete=False) as script:
        script.write(sources + body + "\n")
    try:
        result = subprocess.run(["tclsh", script.name], capture_output=True, text=True)
    finally:
        Path(script.name).unlink()
    if result.returncode != 0:
        raise RuntimeError(result.stderr.strip())
    return result.stdout.strip()


def braced(text):
    return "{" + text + "}"


CELLS = """\
* leaf cells
.subckt inv a y vdd vss
Np y a vdd vdd pmos_lvt l=20n nfin=2   $ drives two inputs
Nn y a vss vss nmos_lvt l=20n nfin=2
Cy y vss {0.15f*kc}
.ends
.subckt gload in vdd vss
* one standard input
Np nd in vdd vdd pmos_lvt l=20n nfin=2
Nn nd in vss vss nmos_lvt l=20n nfin=2
.ends"""


def add_draws(text, sigma="0.02"):
    out = tcl(f"""
lassign [mismatch::add_draws {braced(text)} {sigma}] text count
puts $count
puts $text
""")
    count, _, text = out.partition("\n")
    return int(count), text


# NETLIST

def test_every_device_line_gets_its_own_draw_before_the_comment():
    count, text = add_draws(CELLS)
    lines = text.splitlines()
    assert count == 4
    assert lines[2] == ("Np y a vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,0.02,1)}"
                        " $ drives two inputs")
    assert lines[3] == "Nn y a vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,0.02,1)}"
    assert sum("agauss" in line for line in lines) == 4


def test_other_lines_are_kept_as_they_are():
    _, text = add_draws(CELLS)
    kept = [line for line in text.splitlines() if "agauss" not in line]
    assert kept == [line for line in CELLS.splitlines() if not line.startswith("N")]


def test_sigma_is_written_as_given():
    _, text = add_draws(CELLS, "0.04")
    assert "agauss(0,0.04,1)" in text and "0.02" not in text


@pytest.mark.parametrize("text, sigma", [
    ("* no devices\nCy y vss 1f", "0.02"),
    ("Np y a vdd vdd pmos_lvt l=20n nfin=2 delvtrand=0.01", "0.02"),
    ("Nx y a vdd vdd mymodel l=20n", "0.02"),
    (CELLS, "0"),
    (CELLS, "twenty"),
])
def test_netlist_without_devices_or_with_a_bad_line_or_sigma_fails(text, sigma):
    with pytest.raises(RuntimeError):
        add_draws(text, sigma)


def test_probe_cell_ports_and_devices_are_read_from_the_netlist(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(CELLS)
    out = tcl(f"puts [mismatch::cell_devices {path} gload]")
    assert out == "{in vdd vss} {np nn}"
    with pytest.raises(RuntimeError):
        tcl(f"mismatch::cell_devices {path} sload")


# SEED

def test_header_puts_the_seed_ahead_of_the_corner_header(tmp_path):
    path = tmp_path / "header.spice"
    tcl(f"mismatch::write_header /x/corner.spice 7 {path}")
    assert path.read_text().splitlines() == [".option seed=7", ".include /x/corner.spice"]


@pytest.mark.parametrize("seed", ["0", "-3", "1.5", "one"])
def test_seed_that_is_not_a_positive_integer_fails(tmp_path, seed):
    with pytest.raises(RuntimeError):
        tcl(f"mismatch::write_header /x/corner.spice {seed} {tmp_path / 'h.spice'}")


# DRAW CHECK

def test_repeated_distinct_draws_pass():
    assert tcl("puts [mismatch::compare_draws {0.018 -0.008} {0.018 -0.008}]") == "0.018 -0.008"


@pytest.mark.parametrize("first, second", [
    ("0.018 -0.008", "0.018 -0.009"),
    ("0.018 0", "0.018 0"),
    ("0.018 0.018", "0.018 0.018"),
    ("0.018 0.13", "0.018 0.13"),
    ("0.018", "0.018"),
    ("0.018 abc", "0.018 abc"),
])
def test_changed_zero_shared_wild_or_garbled_draws_fail(first, second):
    with pytest.raises(RuntimeError):
        tcl(f"mismatch::compare_draws {{{first}}} {{{second}}}")


# SUMMARY

def seed(quad, duty, span, offset, first):
    return (f"quad_error_ps {quad} duty_pct {duty} fine_span_units {span} loop_offset_ps {offset}"
            f" u_ps 11.9 cpu_s 100 trim_held_code 40 trim_dither_code 41 trim_runs 5"
            f" draw_first_v {first} draw_count 4")


def summary(results):
    body = " ".join(f"{name} {{{values}}}" for name, values in results)
    out = tcl(f"""
foreach {{name value source}} [mismatch::summary [dict create {body}] 0.02] {{ puts "$name $value" }}
""")
    return dict(line.split() for line in out.splitlines())


A = seed(-2.5, 52.0, 1.40, -0.8, 0.011)
B = seed(1.0, 47.5, 1.52, 1.2, -0.004)


@pytest.mark.parametrize("order", [[("1", A), ("2", B)], [("2", B), ("1", A)]])
def test_worst_of_each_figure_in_both_orders(order):
    figures = summary(order)
    assert figures["quad_error_mismatch_ps"] == "2.500"
    assert figures["quad_error_mismatch_signed_ps"] == "-2.500"
    assert figures["duty_mismatch_pct"] == "47.500"
    assert figures["fine_span_mismatch_units"] == "1.4000"
    assert figures["loop_offset_mismatch_ps"] == "1.200"
    assert figures["mismatch_cpu_s"] == "200.0"


def test_each_seed_is_printed():
    figures = summary([("1", A), ("2", B)])
    assert figures["mismatch_seed1_quad_error_ps"] == "2.500"
    assert figures["mismatch_seed2_quad_error_signed_ps"] == "1.000"
    assert figures["mismatch_seed2_duty_pct"] == "47.500"
    assert figures["mismatch_seed1_fine_span_units"] == "1.4000"
    assert figures["mismatch_seed1_loop_offset_ps"] == "-0.800"


@pytest.mark.parametrize("results", [
    [("1", A), ("2", B.replace("duty_pct 47.5", "duty_pct nan"))],
    [("1", A), ("2", B.replace("quad_error_ps 1.0 ", ""))],
    [("1", A), ("2", B.replace("loop_offset_ps 1.2", "loop_offset_ps early"))],
    [("1", A), ("2", B.replace("draw_first_v -0.004", "draw_first_v 0.011"))],
    [],
])
def test_missing_garbled_or_undrawn_seed_fails(results):
    with pytest.raises(RuntimeError):
        summary(results)


# WORKERS

def test_workers_side_by_side_are_parsed_per_key():
    out = tcl("""
set results [mismatch::run_workers [list 1-trim {sh -c "echo a = 1; echo '# note'"} \
    1-path {sh -c "sleep 0.2; echo a = 2"} 2-trim {sh -c "echo a = 3"}] 2]
dict for {key values} $results { puts "$key [dict get $values a]" }
""")
    assert out.splitlines() == ["1-trim 1", "1-path 2", "2-trim 3"]


def test_a_failed_worker_fails_the_run():
    with pytest.raises(RuntimeError, match="2-path"):
        tcl("""
mismatch::run_workers [list 1-path {sh -c "echo a = 1"} 2-path {sh -c "echo a = 2; exit 1"}] 2
""")


def merge(parts):
    body = " ".join(f"{key} {{{values}}}" for key, values in parts)
    return tcl(f"""
dict for {{seed values}} [mismatch::merge [dict create {body}]] {{
    puts "$seed [dict get $values cpu_s] [dict get $values draw_first_v] [join [lsort [dict keys $values]] ,]"
}}
""").splitlines()


def test_parts_of_a_seed_are_merged_and_their_cpu_added():
    out = merge([("1-trim", "quad_error_ps 0.9 cpu_s 300 draw_first_v 0.011 draw_count 4"),
                 ("1-path", "u_ps 11.9 cpu_s 200 draw_first_v 0.011 draw_count 4"),
                 ("2-trim", "quad_error_ps -1.0 cpu_s 310 draw_first_v -0.004 draw_count 4")])
    assert out == ["1 500 0.011 cpu_s,draw_count,draw_first_v,quad_error_ps,u_ps",
                   "2 310 -0.004 cpu_s,draw_count,draw_first_v,quad_error_ps"]


@pytest.mark.parametrize("parts", [
    [("1-trim", "cpu_s 300 draw_first_v 0.011"), ("1-path", "cpu_s 200 draw_first_v 0.012")],
    [("1-trim", "cpu_s 300 draw_first_v 0.011"), ("1-path", "cpu_s abc draw_first_v 0.011")],
    [("trim", "cpu_s 300 draw_first_v 0.011")],
])
def test_parts_that_drew_differently_or_are_garbled_fail(parts):
    with pytest.raises(RuntimeError):
        merge(parts)


# BENCH MODEL

def test_bench_skips_other_corners_and_says_so():
    out = tcl("""
namespace eval bench { variable figures {} }
mismatch::bench_figures [dict create corner ss]
""")
    assert out == "# mismatch seeds: not run at ss (the row quad_error_mismatch holds at tt only)"


def test_bench_at_tt_without_the_nominal_trim_fails():
    with pytest.raises(RuntimeError, match="trim_held_code"):
        tcl("""
namespace eval bench { variable figures {code_4g0 9 nf 10} }
mismatch::bench_figures [dict create corner tt]
""")


def test_bench_at_tt_passes_the_nominal_code_nf_and_held_code():
    out = tcl("""
namespace eval bench {
    variable figures {code_4g0 9 nf 10 trim_held_code 17}
    proc figure {name value source} { puts "$name = $value" }
}
proc mismatch::figures {setup code nf start} { return [list seen "$code $nf $start" here] }
mismatch::bench_figures [dict create corner tt]
""")
    assert out == "seen = 9 10 17"
