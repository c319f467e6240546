#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."

: "${FLOW_HOME:?FLOW_HOME must name the ORFS flow folder}"
root=build/drc
cores=3
designs=("$@")
[ ${#designs[@]} -gt 0 ] || designs=(gcd smd_ctrl)

config_of() {
    case $1 in
        smd_ctrl) echo flow/config.mk ;;
        gcd) echo "$FLOW_HOME/designs/asap7/gcd/config.mk" ;;
        *) echo "drc: unknown design $1" >&2; return 1 ;;
    esac
}

# ORFS STEP
orfs() {
    local design=$1 target=$2 config wall user system
    local work=$root/$design
    config=$(config_of "$design")
    if ! /usr/bin/time -o "$work/$target.time" -f "%e %U %S" \
            make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$config" WORK_HOME="$work" \
            NUM_CORES="$cores" "$target" > "$work/$target.log" 2>&1; then
        tail -n 40 "$work/$target.log" >&2
        echo "drc: $target of $design failed, see $work/$target.log" >&2
        exit 1
    fi
    read -r wall user system < "$work/$target.time"
    awk -v step="$design $target" -v wall="$wall" -v user="$user" -v sys="$system" \
        'BEGIN { printf "drc: %s took %.0f s wall, %.0f s CPU\n", step, wall, user + sys }' >&2
}

# FLOWS
# Each work folder is emptied first because the ORFS targets do not depend on the configuration.
for design in "${designs[@]}"; do
    config_of "$design" > /dev/null
    work=$root/$design
    rm -rf "$work"
    mkdir -p "$work"
    orfs "$design" finish
    gds=$work/results/asap7/$design/base/6_final.gds
    [ -s "$gds" ] || { echo "drc: $gds is missing" >&2; exit 1; }
    orfs "$design" drc
done

# COUNTS BY RULE
python3 - "$root/gcd/reports/asap7/gcd/base/6_drc.lyrdb" \
    "$root/smd_ctrl/reports/asap7/smd_ctrl/base/6_drc.lyrdb" <<'EOF'
import collections
import sys
import xml.etree.ElementTree as ET


def count(path):
    try:
        root = ET.parse(path).getroot()
    except (OSError, ET.ParseError) as error:
        sys.exit(f"drc: cannot read {path}: {error}")
    items = root.find("items")
    if root.tag != "report-database" or items is None:
        sys.exit(f"drc: {path} is not a KLayout report database")
    if not root.findall("categories/category"):
        sys.exit(f"drc: {path} lists no rules, so the deck did not run through")
    counts = collections.Counter()
    for item in items.findall("item"):
        name = (item.findtext("category") or "").strip()
        # Names that are not plain words are written in quotes.
        if len(name) >= 2 and name[0] == name[-1] and name[0] in "'\"":
            name = name[1:-1].strip()
        # Where the deck leaves out the comma between a rule's name and its description,
        # the two run together into the name, so the rule is cut back to its own name.
        name = name.split(" : ")[0]
        half = len(name) // 2
        if name and name[:half] == name[half:]:
            name = name[:half]
        counts[name or "unnamed"] += 1
    return counts


gcd, block = (count(path) for path in sys.argv[1:3])
rules = sorted(set(gcd) | set(block), key=lambda rule: (rule == "unnamed", rule))
width = max([len(rule) for rule in rules] + [len("total")])
print(f"{'rule':<{width}}  {'gcd':>5}  {'smd_ctrl':>8}")
for rule in rules:
    print(f"{rule:<{width}}  {gcd[rule]:>5}  {block[rule]:>8}")
print(f"{'total':<{width}}  {sum(gcd.values()):>5}  {sum(block.values()):>8}")
EOF
