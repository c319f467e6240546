"""Lock transient at one corner: phase error and code against reference cycle.

Reads the traces that `make loop-settled CORNER=C` leaves in build/bench/loop-settled-C
(the behavioural settling run, the settled transistor run and the model's parameters) and
writes doc/lock_C.png, with the phase-domain model run from the same preset codes.
"""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from smd import model  # noqa: E402
from smd.settled import model_run  # noqa: E402


def read_transistor(path):
    rows = np.genfromtxt(path, names=True)
    return rows["cycle"], rows["error_ps"], rows["coarse"], rows["fine"]


def read_figures(path):
    figures = {}
    for line in path.read_text().splitlines():
        if " = " in line and not line.startswith("#"):
            name, value = line.split(" = ", 1)
            figures[name.strip()] = value.strip()
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--build", default="build/bench")
    parser.add_argument("--params", help="model parameters (default: the run's settled_params.txt)")
    parser.add_argument("--c", type=int, required=True, help="preset coarse code of the run")
    parser.add_argument("--f", type=int, required=True, help="preset fine code of the run")
    parser.add_argument("--q-off", type=int, default=-7)
    parser.add_argument("--out", default=None)
    options = parser.parse_args(argv)
    folder = Path(options.build) / f"loop-settled-{options.corner}"
    transistor = folder / "loop-settled" / "loop_trace.txt"
    params = Path(options.params) if options.params else folder / "settled_params.txt"
    for path in (transistor, params):
        if not path.is_file():
            print(f"plot_lock: {path} is missing; run make loop-settled first", file=sys.stderr)
            return 1
    out = Path(options.out or f"doc/lock_{options.corner}.png")

    cycle, error, coarse, fine = read_transistor(transistor)
    p = model.read_params(model.read_params_file(params))
    code = coarse * p.nf + fine
    m_code, m_error = model_run(p, options.c, options.f, options.q_off, len(cycle) + 8)
    # both runs are drawn from their own first code change
    first = np.flatnonzero(np.diff(code) != 0)[0] + 1
    m_first = np.flatnonzero(np.diff(m_code) != 0)[0] + 1

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.2), dpi=100)
    top.plot(cycle - first, error, "o", ms=2.5, color="tab:red", label="transistors (schematic)")
    top.plot(np.arange(m_error.size) - m_first, m_error, color="tab:blue", lw=1,
             label="phase-domain model, same start")
    top.axhline(0, color="grey", lw=0.6)
    top.set_ylabel("phase error (ps)")
    top.legend(fontsize=7, loc="upper right")
    top.grid(alpha=0.3)
    bottom.step(cycle - first, code, where="post", color="tab:red", lw=1)
    bottom.step(np.arange(m_code.size) - m_first, m_code, where="post", color="tab:blue", lw=1)
    bottom.set_ylabel("code c NF + f")
    bottom.set_xlabel("reference cycle from the first code change")
    bottom.set_xlim(-6, cycle[-1] - first + 2)
    bottom.grid(alpha=0.3)
    figure.suptitle(f"Settled lock from codes 10 ps off lock, {options.corner}, 4 GHz "
                    f"(make loop-settled, {folder})", fontsize=8)
    figure.tight_layout()
    out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(out)
    print(f"wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
