"""Terminal stress tests."""

import numpy as np
import pytest

from diewake.terminals import NetlistError, cell_devices, instance_nets, read_named_table, worst_pair
from diewake.waveform import WaveformError

CELL = """* Test cell
.subckt pair in out ctl vdda vss
* pass device
xpass in ctl out vss sg13_lv_nmos w=1u l=0.13u
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u ; comment
xcap out mid cap_cmim w=2u l=2u mm_ok=1
.ends pair
"""


def test_devices_and_ports_are_read():
    ports, devices = cell_devices(CELL, "pair")
    assert ports == ["in", "out", "ctl", "vdda", "vss"]
    assert devices == [("xpass", ["in", "ctl", "out", "vss"]), ("xcap", ["out", "mid"])]


def test_instance_nets_map_ports_and_inner_nodes():
    ports, devices = cell_devices(CELL, "pair")
    nets = instance_nets(ports, devices, "x1", ["a", "b", "c", "vdda", "0"])
    assert nets == [("x1.xpass", ["a", "c", "b", "0"]), ("x1.xcap", ["b", "x1.mid"])]


def test_unknown_device_and_missing_cell_fail():
    with pytest.raises(NetlistError, match="kit device"):
        cell_devices(".subckt pair a b\nxfoo a b other\n.ends\n", "pair")
    with pytest.raises(NetlistError, match="no subcircuit"):
        cell_devices(CELL, "absent")
    with pytest.raises(NetlistError, match="ports"):
        instance_nets(["a", "b"], [], "x1", ["n"])


def test_worst_pair_known_answer():
    time = np.linspace(0, 1e-9, 101)
    gate = np.where(time > 0.5e-9, 2.0, 0.0)
    source = np.full_like(time, 0.5)
    nets = [("m1", ["d", "g", "s", "0"])]
    vectors = {"d": source, "g": gate, "s": source}
    ratio, device, first, second, moment = worst_pair(time, vectors, nets, 1.0)
    assert ratio == pytest.approx(2.0)
    assert (device, first, second) == ("m1", "g", "0")
    assert moment > 0.5e-9

    # halve vdda and the ratio doubles
    assert worst_pair(time, vectors, nets, 0.5)[0] == pytest.approx(4.0)


@pytest.mark.parametrize("order", [[0, 1], [1, 0]])
def test_worst_pair_picks_the_larger_device_in_either_order(order):
    time = np.linspace(0, 1e-9, 11)
    vectors = {"a": np.full_like(time, 0.7), "b": np.full_like(time, -0.9)}
    devices = [("small", ["a", "0"]), ("large", ["b", "0"])]
    ratio, device, *_ = worst_pair(time, vectors, [devices[i] for i in order], 1.2)
    assert device == "large"
    assert ratio == pytest.approx(0.75)


def test_unrecorded_node_fails():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(WaveformError, match="not recorded"):
        worst_pair(time, {"a": time}, [("m1", ["a", "b"])], 1.2)


def test_named_table_round_trip(tmp_path):
    path = tmp_path / "t.txt"
    path.write_text(" time a x1.b\n 0 1 2\n 1e-9 3 4\n 2e-9 5 6\n")
    time, vectors = read_named_table(path)
    assert np.allclose(time, [0, 1e-9, 2e-9])
    assert np.allclose(vectors["x1.b"], [2, 4, 6])


@pytest.mark.parametrize(
    "text, message",
    [
        ("0 1 2\n1 2 3\n2 3 4\n", "name the columns"),
        ("time a\n0 1\n1e-9 x\n2e-9 2\n", "garbled"),
        ("time a\n0 1\n1e-9 nan\n2e-9 2\n", "finite"),
        ("time a b\n0 1\n1e-9 2\n2e-9 3\n", "columns"),
    ],
)
def test_garbled_tables_fail(tmp_path, text, message):
    path = tmp_path / "t.txt"
    path.write_text(text)
    with pytest.raises(WaveformError, match=message):
        read_named_table(path)


def test_missing_table_fails(tmp_path):
    with pytest.raises(WaveformError, match="cannot read"):
        read_named_table(tmp_path / "absent.txt")
