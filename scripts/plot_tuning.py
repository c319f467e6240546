"""Tuning curves: mirror line delay against the entry code and fine stage delay against the
fine code, at tt, ss and ff.

Generated doc/tuning.png from the values that `make tuning` leaves in build/tuning
(benches/lines.sp and benches/fine.sp run by tcl/runbench.tcl at each corner, schematic).
"""

import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ("tt", "ss", "ff")
COARSE_CODES = (0, 1, 10, 20, 31)
FINE_CODES = range(17)
VALUE = re.compile(r"^(\w+) = (\S+)$")


def read_values(path):
    values = {}
    for line in Path(path).read_text().splitlines():
        match = VALUE.match(line.strip())
        if match:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError as error:
                raise ValueError(f"{path}: {line!r} is no number") from error
    return values


def need(values, name, path):
    if name not in values:
        raise ValueError(f"{path}: no {name}")
    return values[name]


def curves(folder, corner):
    """Mirror delay (ps) at COARSE_CODES and fine stage delay above code 0 (ps) at FINE_CODES."""
    lines = folder / f"lines-{corner}.txt"
    fine = folder / f"fine-{corner}.txt"
    lines_values = read_values(lines)
    fine_values = read_values(fine)
    mirror = [need(lines_values, f"mirror_k{code}_ps", lines) for code in COARSE_CODES]
    delays = [need(fine_values, f"d{code}", fine) * 1e12 for code in FINE_CODES]
    return mirror, [delay - delays[0] for delay in delays]


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--dir", default="build/tuning")
    parser.add_argument("--run", required=True, help="the run named under the plot")
    parser.add_argument("--out", default="doc/tuning.png")
    options = parser.parse_args(argv)
    folder = Path(options.dir)
    try:
        data = {corner: curves(folder, corner) for corner in CORNERS}
    except (OSError, ValueError) as error:
        print(f"plot_tuning: {error}", file=sys.stderr)
        return 1

    figure, (coarse_axes, fine_axes) = plt.subplots(1, 2, figsize=(8, 3.4))
    for corner in CORNERS:
        mirror, fine = data[corner]
        coarse_axes.plot(COARSE_CODES, mirror, "o-", label=corner)
        fine_axes.plot(list(FINE_CODES), fine, "o-", markersize=3, label=corner)
    coarse_axes.set_xlabel("mirror entry code c")
    coarse_axes.set_ylabel("p0 to mirror output (ps)")
    coarse_axes.set_title("coarse")
    fine_axes.set_xlabel("fine code f")
    fine_axes.set_ylabel("fine stage delay above f = 0 (ps)")
    fine_axes.set_title("fine")
    for axes in (coarse_axes, fine_axes):
        axes.grid(True, alpha=0.3)
        axes.legend()
    figure.text(0.01, 0.01, f"schematic, {options.run}", fontsize=7)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(options.out, dpi=90)
    print(f"wrote {options.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
