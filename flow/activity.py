#!/usr/bin/env python3
import argparse
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT / "tb")]
from logic_bench import BenchError, run_cases, summary  # noqa: E402

# The two logic bench cases whose windows give the power figures
CASES = {"tracking_lock_noiseless": "track", "standby_held": "standby"}

# ASAP7's behavioural models come for the RVT cells only; the LVT cells have the same logic.
MODEL_FILES = ("asap7sc7p5t_AO_RVT_TT_201020.v", "asap7sc7p5t_INVBUF_RVT_TT_201020.v",
               "asap7sc7p5t_OA_RVT_TT_201020.v", "asap7sc7p5t_SEQ_RVT_TT_220101.v",
               "asap7sc7p5t_SIMPLE_RVT_TT_201020.v", "empty.v")

DUMP = """module activity_dump;
    string path;
    initial begin
        if (!$value$plusargs("dumpfile=%s", path))
            $fatal(1, "no +dumpfile");
        $dumpfile(path);
        $dumpvars(2, smd_ctrl);
    end
endmodule
"""


def cell_models(stdcell, folder):
    """The kit's RVT models renamed to the LVT cells the netlist uses."""
    folder.mkdir(parents=True, exist_ok=True)
    models = []
    for name in MODEL_FILES:
        source = stdcell / name
        if not source.is_file():
            raise BenchError(f"no cell model {source}")
        text = re.sub(r"_ASAP7_75t_R\b", "_ASAP7_75t_L", source.read_text())
        target = folder / name.replace("_RVT_", "_LVT_")
        target.write_text(text)
        models.append(target)
    return models


def icarus_with_vcd():
    """cocotb's Icarus runner, less the -none that it gives vvp when it dumps nothing of
    its own, so that the $dumpfile of activity_dump writes a VCD."""
    from cocotb_tools.runner import Icarus

    class IcarusVcd(Icarus):
        def _test_command(self):
            return [[arg for arg in command if arg != "-none"]
                    for command in super()._test_command()]

    return IcarusVcd()


# VCD WINDOW

def cut(source, target, start, end):
    """Copy the header, every value as it stands at start, and the changes after start up to
    end, closed by a time stamp at end."""
    values = {}
    header = []
    with open(source) as stream:
        for line in stream:
            header.append(line)
            if line.startswith("$enddefinitions"):
                break
        else:
            raise BenchError(f"{source} has no $enddefinitions")

        with open(target, "w") as out:
            out.writelines(header)
            time = written = 0
            opened = False
            for line in stream:
                line = line.strip()
                if not line or line.startswith("$"):
                    continue
                if line.startswith("#"):
                    time = int(line[1:])
                    if time > start and not opened:
                        if not values:
                            raise BenchError(f"{source} holds no values before {start} ps")
                        out.write(f"#{start}\n$dumpvars\n")
                        out.writelines(f"{value}\n" for value in values.values())
                        out.write("$end\n")
                        opened = True
                    if time > end:
                        break
                    if opened:
                        out.write(line + "\n")
                        written = time
                    continue
                code = line.split()[1] if line[0] in "br" else line[1:]
                values[code] = line
                if opened:
                    out.write(line + "\n")
            if not opened or time < end:
                raise BenchError(f"{source} ends at {time} ps, before the window "
                                 f"{start} to {end} ps")
            if written < end:
                out.write(f"#{end}\n")


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Switching activity of the routed smd_ctrl under the logic bench's cases.")
    parser.add_argument("--netlist", type=Path, required=True)
    parser.add_argument("--dir", type=Path, required=True)
    parser.add_argument("--stdcell", type=Path,
                        default=Path(os.environ.get("FLOW_HOME", "/nonexistent"))
                        / "platforms" / "asap7" / "verilog" / "stdcell")
    options = parser.parse_args(argv)
    folder = options.dir.resolve()
    folder.mkdir(parents=True, exist_ok=True)

    try:
        if not options.netlist.is_file():
            raise BenchError(f"no netlist {options.netlist}")
        models = cell_models(options.stdcell, folder / "cells")
        dump = folder / "activity_dump.sv"
        dump.write_text(DUMP)
        vcd = folder / "cases.vcd"
        finished = run_cases(folder, CASES, [options.netlist.resolve(), *models, dump],
                             runner=icarus_with_vcd(), build_args=["-s", "activity_dump"],
                             plusargs=[f"+dumpfile={vcd}"])
        lines, failures = summary(finished, CASES, folder)
        for line in lines:
            print(line)
        if failures:
            raise BenchError(f"{failures} of the cases failed on the routed netlist")
        for case, window in CASES.items():
            bounds = finished[case].get("windows", {}).get(window)
            if not bounds:
                raise BenchError(f"case {case} marked no {window} window")
            start, end = (int(round(time)) for time in bounds)
            cut(vcd, folder / f"{window}.vcd", start, end)
            print(f"window {window} = {start} {end}")
    except BenchError as error:
        print(f"activity: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
