import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT / "flow")]

import activity  # noqa: E402
from logic_bench import BenchError  # noqa: E402

VCD = """$timescale 1ps $end
$scope module smd_ctrl $end
$var wire 1 ! ckdiv $end
$var wire 3 " state [2:0] $end
$upscope $end
$enddefinitions $end
#0
$dumpvars
0!
b000 "
$end
#1000
1!
b010 "
#2000
0!
#3000
1!
b100 "
#4000
0!
#5000
1!
b011 "
#6000
0!
"""


def window(tmp_path, start, end):
    source = tmp_path / "cases.vcd"
    source.write_text(VCD)
    target = tmp_path / "window.vcd"
    activity.cut(source, target, start, end)
    return target.read_text().split("$enddefinitions $end\n")[1].split()


def test_window_starts_from_the_values_at_its_first_edge(tmp_path):
    # the changes at 1000 ps belong to the edge before the window; those at 5000 ps are in it
    assert window(tmp_path, 1000, 5000) == [
        "#1000", "$dumpvars", "1!", "b010", '"', "$end",
        "#2000", "0!", "#3000", "1!", "b100", '"', "#4000", "0!", "#5000", "1!", "b011", '"']


def test_window_closes_on_its_last_edge(tmp_path):
    assert window(tmp_path, 1000, 5500)[-1] == "#5500"


def test_window_past_the_dump_fails(tmp_path):
    with pytest.raises(BenchError):
        window(tmp_path, 1000, 9000)
