#!/usr/bin/env python3
import argparse
import json
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TB = ROOT / "tb"
RTL = ROOT / "rtl" / "smd_ctrl.sv"
CASES = ("cold_lock_low_end", "cold_lock_high_end", "acquisition_10ps", "acquisition_overshoot",
         "acquisition_carry", "tracking_lock_noiseless", "standby_exit", "drift_ramp",
         "loss_of_lock_period_step", "time_out_before_lock", "calibration_fails",
         "quadrature_disabled", "registers", "c_ovf_during_pass", "c_ovf_every_pass",
         "bad_register_writes", "nf_beyond_decode", "override_cleared_in_standby_low",
         "override_cleared_in_standby_high", "standby_register_sequence",
         "standby_override_sequence", "standby_held")


class BenchError(Exception):
    pass


def run_cases(folder, cases, sources, runner=None, build_args=(), plusargs=()):
    """The cocotb cases on Icarus around smd_ctrl built from sources; one JSON line per case
    that ran to its end."""
    sys.path[:0] = [str(ROOT), str(TB)]
    from cocotb_tools.runner import get_runner

    results = folder / "cases.jsonl"
    results.unlink(missing_ok=True)
    (folder / "results.xml").unlink(missing_ok=True)
    runner = runner or get_runner("icarus")
    try:
        runner.build(sources=list(sources), hdl_toplevel="smd_ctrl", build_dir=folder / "build",
                     always=True, timescale=("1ps", "1ps"), build_args=list(build_args),
                     log_file=folder / "build.log")
    except (SystemExit, Exception) as error:
        raise BenchError(f"compile of smd_ctrl failed ({error}); see {folder / 'build.log'}")
    try:
        runner.test(test_module="logic_cases", hdl_toplevel="smd_ctrl", build_dir=folder / "build",
                    test_dir=folder, testcase=list(cases), results_xml=str(folder / "results.xml"),
                    plusargs=list(plusargs), extra_env={"LOGIC_RESULTS": str(results)},
                    log_file=folder / "cases.log")
    except (SystemExit, Exception) as error:
        # a failing case is listed below; only a simulator that did not run is an error here
        if not (folder / "results.xml").exists():
            raise BenchError(f"the cocotb run did not complete ({error}); see {folder / 'cases.log'}")

    return read_results(results)


def read_results(results):
    finished = {}
    if results.exists():
        for number, line in enumerate(results.read_text().splitlines(), 1):
            try:
                record = json.loads(line)
                finished[record["case"]] = record
            except (ValueError, KeyError, TypeError):
                raise BenchError(f"{results} line {number} is garbled") from None
    return finished


def run_reset(folder, rtl):
    """tb/reset_tb.sv in Icarus: the count of outputs unknown after reset."""
    vvp = folder / "reset_tb.vvp"
    command = ["iverilog", "-g2012", "-o", str(vvp), "-s", "reset_tb", str(rtl),
               str(TB / "reset_tb.sv")]
    compiled = subprocess.run(command, capture_output=True, text=True)
    if compiled.returncode:
        raise BenchError(f"reset test compile failed: {compiled.stderr.strip()}")
    run = subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True)
    (folder / "reset_tb.log").write_text(run.stdout + run.stderr)
    found = re.search(r"^reset_unknown_outputs = (\d+)\s*$", run.stdout, re.M)
    if run.returncode or not found:
        raise BenchError("reset test printed no reset_unknown_outputs; see "
                         f"{folder / 'reset_tb.log'}")
    return int(found.group(1))


def summary(finished, cases, folder):
    """One line per case and the count of cases missed; a case that did not run to its
    end is a miss."""
    lines = []
    failures = 0
    for case in cases:
        record = finished.get(case)
        if record is None:
            failures += 1
            lines.append(f"# MISS {case}: did not run to its end (see {folder / 'cases.log'})")
            continue
        if record["misses"]:
            failures += 1
            lines.append(f"# MISS {case}: " + "; ".join(record["misses"]))
        else:
            lines.append(f"# pass {case}: {record['checks']} checks")
        lines += [f"#   {case}: {note}" for note in record.get("notes", [])]
    return lines, failures


def main(argv=None):
    parser = argparse.ArgumentParser(description="Logic bench: smd_ctrl around the model's core.")
    parser.add_argument("--dir", type=Path,
                        default=Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")))
    parser.add_argument("--case", action="append", choices=CASES,
                        help="run only this case (repeatable)")
    parser.add_argument("--rtl", type=Path, default=RTL, help="smd_ctrl source to test")
    options = parser.parse_args(argv)
    folder = options.dir.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    cases = options.case or CASES

    try:
        rtl = options.rtl.resolve()
        if not rtl.is_file():
            raise BenchError(f"no RTL source at {rtl}")
        finished = run_cases(folder, cases, [rtl])
        unknown = run_reset(folder, rtl)
    except BenchError as error:
        print(f"logic_bench: error: {error}", file=sys.stderr)
        return 1

    lines, failures = summary(finished, cases, folder)
    for line in lines:
        print(line)
    print("# figures from the RTL in Icarus around the phase-domain model's core (model), "
          "typical-corner plant, noiseless")
    print(f"failures = {failures}")
    print(f"cases = {len(finished)}")
    print(f"reset_unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
