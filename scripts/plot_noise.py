"""Random jitter estimate by path stage and node at one corner.

Generated doc/noise_ss.png from the table that bench noise leaves in its run folder
(noise/noise_by_stage.txt), for example after `tclsh tcl/smd_bench.tcl noise -corner ss`.
"""

import argparse
import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def read_table(path):
    rows = []
    lines = Path(path).read_text().splitlines()
    if not lines or lines[0].split()[:3] != ["label", "group", "count"]:
        raise ValueError(f"{path}: not a noise-by-stage table")
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if len(fields) != 6:
            raise ValueError(f"{path} line {number}: expected six fields")
        rows.append(dict(label=fields[0], group=fields[1], count=int(fields[2]),
                         jitter=float(fields[4]), flicker=float(fields[5])))
    if not rows:
        raise ValueError(f"{path}: no rows")
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="ss")
    parser.add_argument("--table", default=None)
    parser.add_argument("--out", default=None)
    options = parser.parse_args(argv)
    table = Path(options.table or f"build/bench/noise-{options.corner}/noise/noise_by_stage.txt")
    if not table.is_file():
        print(f"plot_noise: {table} is missing; run bench noise at {options.corner} first",
              file=sys.stderr)
        return 1
    try:
        rows = read_table(table)
    except ValueError as error:
        print(f"plot_noise: {error}", file=sys.stderr)
        return 1
    out = Path(options.out or f"doc/noise_{options.corner}.png")

    groups = []
    for row in rows:
        if row["group"] not in groups:
            groups.append(row["group"])
    colours = dict(zip(groups, plt.rcParams["axes.prop_cycle"].by_key()["color"]))
    totals = {group: math.sqrt(sum(r["jitter"] ** 2 for r in rows if r["group"] == group))
              for group in groups}
    total = math.sqrt(sum(r["jitter"] ** 2 for r in rows))

    figure, (left, right) = plt.subplots(1, 2, figsize=(8.0, 5.0), dpi=100,
                                         gridspec_kw=dict(width_ratios=[2.2, 1]))
    labels = [f"{r['label']} x{r['count']}" if r["count"] > 1 else r["label"] for r in rows]
    positions = range(len(rows))
    left.barh(positions, [r["jitter"] for r in rows],
              color=[colours[r["group"]] for r in rows])
    left.barh(positions, [r["flicker"] for r in rows], color="black", height=0.3,
              label="flicker part")
    left.set_yticks(list(positions), labels, fontsize=7)
    left.invert_yaxis()
    left.set_xlabel("jitter (ps rms)")
    left.set_title("by node, rising tree-end edge", fontsize=9)
    left.legend(fontsize=7, loc="lower right")

    right.bar(range(len(groups)), [totals[g] for g in groups],
              color=[colours[g] for g in groups])
    right.set_xticks(range(len(groups)), groups, rotation=45, ha="right", fontsize=8)
    right.set_ylabel("jitter (ps rms)")
    right.set_title(f"by stage, total {total:.2f} ps", fontsize=9)

    figure.suptitle(f"Random jitter estimate at {options.corner}, ckin to tree end, "
                    "1 MHz to 2 GHz (kick sensitivities and .noise)", fontsize=9)
    figure.tight_layout()
    figure.savefig(out)
    print(f"wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
