#!/usr/bin/env python3
import argparse
import re
import sys
from pathlib import Path

SUBCKT = re.compile(r"^\.subckt\s+(\S+)", re.I)


def read_subckts(paths):
    """{name: body lines} of every subcircuit in the files, continuation lines joined."""
    subckts = {}
    for path in paths:
        name = None
        lines = []
        for raw in Path(path).read_text().splitlines():
            line = raw.split("$")[0].rstrip()
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
                continue
            lines.append(line)
        for line in lines:
            found = SUBCKT.match(line)
            if found:
                name = found.group(1).lower()
                subckts[name] = []
            elif line.lower().startswith(".ends"):
                name = None
            elif name and line and not line.startswith("*"):
                subckts[name].append(line)
    return subckts


def devices(subckts, name, memo=None):
    """Transistors in one instance of subcircuit name, counted through its instances."""
    memo = {} if memo is None else memo
    if name in memo:
        return memo[name]
    if name not in subckts:
        raise ValueError(f"no subcircuit {name}")
    count = 0
    for line in subckts[name]:
        kind = line[0].lower()
        if kind == "n":
            count += 1
        elif kind == "x":
            tokens = [token for token in line.split() if "=" not in token]
            count += devices(subckts, tokens[-1].lower(), memo)
    memo[name] = count
    return count


def main(argv=None):
    parser = argparse.ArgumentParser(description="Transistors of a subcircuit, all levels down.")
    parser.add_argument("files", nargs="+", type=Path)
    parser.add_argument("--top", default="smd_core")
    options = parser.parse_args(argv)
    try:
        print(f"{options.top}_devices = {devices(read_subckts(options.files), options.top.lower())}")
    except (OSError, ValueError) as error:
        print(f"device_count: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
