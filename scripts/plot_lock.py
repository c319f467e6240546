"""Lock transient at one corner: phase error and fine code against reference cycle.

Reads the traces that `tclsh tcl/smd_bench.tcl loop -corner CORNER` leaves in
build/bench/loop-CORNER and writes doc/lock_CORNER.png. Where `make loop-full` has left
a whole-lock run in build/bench/loop-full-CORNER, that run is drawn too.
"""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def read_settle(path):
    rows = np.loadtxt(path, ndmin=2)
    return rows[:, 0], rows[:, 1], rows[:, 3], rows[:, 4]


def read_transistor(path):
    rows = np.genfromtxt(path, names=True)
    return rows["cycle"], rows["error_ps"], rows["fine"]


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--build", default="build/bench")
    parser.add_argument("--out", default=None)
    options = parser.parse_args(argv)
    folder = Path(options.build) / f"loop-{options.corner}"
    settle = folder / "settle" / "settle_trace.txt"
    transistor = folder / "loop-transistor" / "loop_trace.txt"
    for path in (settle, transistor):
        if not path.is_file():
            print(f"plot_lock: {path} is missing; run the loop bench first", file=sys.stderr)
            return 1
    out = Path(options.out or f"doc/lock_{options.corner}.png")

    cycle, error, fine, lock = read_settle(settle)
    t_cycle, t_error, t_fine = read_transistor(transistor)
    # the transistor run's cycles are counted from its first analysed reference edge
    t_cycle = t_cycle - t_cycle[~np.isnan(t_error)][0] if np.any(~np.isnan(t_error)) else t_cycle

    full = Path(options.build) / f"loop-full-{options.corner}" / "loop-full" / "loop_trace.txt"
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.2), dpi=100)
    top.plot(cycle, error, color="tab:blue", lw=1, label="settling run (logic, behavioural core)")
    if full.is_file():
        f_cycle, f_error, f_fine = read_transistor(full)
        f_cycle = f_cycle - f_cycle[~np.isnan(f_error)][0]
        top.plot(f_cycle, f_error, color="tab:green", lw=1,
                 label="whole-lock transistor run (schematic)")
        bottom.step(f_cycle, f_fine, where="post", color="tab:green", lw=1)
    top.plot(t_cycle, t_error, "o", ms=3, color="tab:red", label="transistor run (schematic)")
    locked = np.flatnonzero(lock > 0)
    if locked.size:
        top.axvline(cycle[locked[0]], color="grey", ls="--", lw=0.8)
        top.text(cycle[locked[0]], top.get_ylim()[1] * 0.85, " lock", color="grey", fontsize=8)
    top.set_ylabel("phase error (ps)")
    top.legend(fontsize=7, loc="upper right")
    top.grid(alpha=0.3)
    bottom.step(cycle, fine, where="post", color="tab:blue", lw=1)
    bottom.plot(t_cycle, t_fine, "o", ms=3, color="tab:red")
    bottom.set_ylabel("fine code f")
    bottom.set_xlabel("reference cycle")
    bottom.grid(alpha=0.3)
    figure.suptitle(f"Lock from codes 10 ps off lock, {options.corner}, 4 GHz "
                    f"(make loop, {folder}; make loop-full)", fontsize=8)
    figure.tight_layout()
    out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(out)
    print(f"wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
