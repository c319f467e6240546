#!/usr/bin/env python3
import argparse
import json
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TB = ROOT / "tb"
RTL = ROOT / "rtl" / "smd_ctrl.sv"
REQUIRED = ("preset_c", "preset_f", "start_error_ps", "lock_held", "final_c", "final_f",
            "ref_cycles", "protocol_errors")


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Behavioural settling run: smd_ctrl in Icarus around the model's core "
                    "fitted to one corner, started about step ps past lock by override.")
    for name, help_text in (("T", "period, ps"), ("u", "coarse unit, ps"), ("s", "fine step, ps"),
                            ("dfix", "output path at c = f = 0, ps")):
        parser.add_argument(f"-{name}", type=float, required=True, help=help_text)
    parser.add_argument("-drep", type=float, required=True,
                        help="replica less the sampling-clock delay, ps")
    parser.add_argument("-dsamp", type=float, default=0.0, help="sampling-clock delay, ps")
    parser.add_argument("-nf", type=int, default=11, help="NF register")
    parser.add_argument("-offset", type=float, default=0.0, help="detector offset, ps")
    parser.add_argument("-step", type=float, default=10.0, help="start this far past lock, ps")
    parser.add_argument("-qfixed", type=float, help="quadrature section at code 0, ps")
    parser.add_argument("-qunit", type=float, help="quadrature section per unit, ps")
    parser.add_argument("-qstep", type=float, help="quadrature section per step, ps")
    parser.add_argument("-max", type=int, default=2000, help="reference cycles allowed to lock")
    parser.add_argument("-dir", type=Path, default=ROOT / "build" / "settle")
    options = parser.parse_args(argv)

    fit = {"period": options.T, "unit": options.u, "fine_step": options.s, "d_fix": options.dfix,
           "d_rep": options.drep, "d_samp": options.dsamp, "nf": options.nf,
           "offset": options.offset, "noise": 0.0, "step": options.step,
           "max_cycles": options.max}
    quadrature = (options.qfixed, options.qunit, options.qstep)
    if any(value is not None for value in quadrature):
        if None in quadrature:
            parser.error("-qfixed, -qunit and -qstep go together")
        fit.update(q_fixed=options.qfixed, q_unit=options.qunit, q_step=options.qstep)

    folder = options.dir.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    results = folder / "settle.json"
    results.unlink(missing_ok=True)

    sys.path[:0] = [str(ROOT), str(TB)]
    from cocotb_tools.runner import get_runner
    runner = get_runner("icarus")
    try:
        runner.build(sources=[RTL], hdl_toplevel="smd_ctrl", build_dir=folder / "build",
                     always=True, timescale=("1ps", "1ps"), log_file=folder / "build.log")
        runner.test(test_module="settle", hdl_toplevel="smd_ctrl", build_dir=folder / "build",
                    test_dir=folder, results_xml=str(folder / "results.xml"),
                    extra_env={"SETTLE_FIT": json.dumps(fit), "SETTLE_RESULTS": str(results)},
                    log_file=folder / "settle.log")
    except (SystemExit, Exception) as error:
        if not results.exists():
            print(f"settle_bench: error: the settling run did not complete ({error}); "
                  f"see {folder}", file=sys.stderr)
            return 1
    if not results.exists():
        print(f"settle_bench: error: the settling run wrote no figures; see {folder}",
              file=sys.stderr)
        return 1
    figures = json.loads(results.read_text())
    missing = [name for name in REQUIRED if name not in figures]
    if missing:
        print(f"settle_bench: error: no {', '.join(missing)} from the settling run", file=sys.stderr)
        return 1

    print("# behavioural settling run: smd_ctrl (RTL, Icarus) around the phase-domain model's "
          "core fitted to this corner, noiseless")
    if None in quadrature:
        print("# quadrature section not fitted: the typical-corner estimate of the plant file")
    mismatch = figures.pop("first_mismatch", None)
    if mismatch:
        print(f"# first disagreement with the model's logic: {mismatch}")
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
