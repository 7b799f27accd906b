"""Whole-circuit stress tests."""

from pathlib import Path

import pytest

from diewake.stress import bench_nets, judged_devices, save_lines, subckt_ports, top_instances
from diewake.terminals import NetlistError

ROOT = Path(__file__).resolve().parents[1]

TOP = """* top
.subckt sar_adc a b vdda vss
xone a mid vdda vss inner
xtwo mid b vdda vss other units=3
.ends sar_adc
"""


def test_top_instances_and_ports():
    assert subckt_ports(TOP, "sar_adc") == ["a", "b", "vdda", "vss"]
    assert top_instances(TOP) == [("xone", ["a", "mid", "vdda", "vss"], "inner"), ("xtwo", ["mid", "b", "vdda", "vss"], "other")]


def test_bench_nets_follow_the_harness():
    harness = "xadc in out supply 0 sar_adc\n"
    assert bench_nets(harness, ["a", "b", "vdda", "vss"]) == {"a": "in", "b": "out", "vdda": "supply", "vss": "0"}
    with pytest.raises(NetlistError):
        bench_nets("xadc in out sar_adc\n", ["a", "b", "vdda", "vss"])


def test_save_lines_skip_ground_and_repeat_no_net():
    devices = [("x1", ["a", "b", "0", "0"]), ("x2", ["b", "c", "a", "0"])]
    lines = save_lines(devices).splitlines()
    assert lines[1] == ".save a b c"


def test_committed_save_list_is_current():
    devices = judged_devices(ROOT)
    committed = (ROOT / "benches" / "stress_nodes.inc").read_text()
    assert committed == save_lines(devices), "regenerate with: python3 -m diewake.stress nodes > benches/stress_nodes.inc"


def test_every_judged_block_is_present():
    names = {name.split(".")[1] for name, _ in judged_devices(ROOT)}
    assert {"xsample_p", "xsample_n", "xcal", "xcomparator"} <= names
    assert sum(name.startswith("xdrive_") for name in names) == 20
