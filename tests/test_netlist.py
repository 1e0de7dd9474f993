import pytest

from essaline.netlist import merge_devices, merge_parallel
from essaline.spice import BenchError

NMOS = "sky130_fd_pr__nfet_01v8_lvt"
PMOS = "sky130_fd_pr__pfet_01v8_lvt"


def fields(line):
    parts = line.split()
    return parts[:6], dict(part.split("=") for part in parts[6:])


def test_parallel_fingers_become_one_device_with_the_junctions_kept():
    lines = [
        f"X0 a g b vss {NMOS} ad=0.5 pd=3 as=0.3 ps=2 w=3 l=0.15",
        f"X1 a g b vss {NMOS} ad=0.9 pd=5 as=0.7 ps=4 w=3 l=0.15",
        "Cw0 a vss 1e-15",
    ]
    merged, before, after = merge_devices(lines)
    assert (before, after) == (2, 1)
    assert merged[1] == "Cw0 a vss 1e-15"
    nets, parameters = fields(merged[0])
    assert nets == ["X0", "a", "g", "b", "vss", NMOS]
    assert parameters["m"] == "2" and parameters["mult"] == "2"
    # mean of each figure, so m times it is the group's total
    assert float(parameters["ad"]) == pytest.approx(0.7)
    assert float(parameters["as"]) == pytest.approx(0.5)
    assert float(parameters["pd"]) == pytest.approx(4)
    assert float(parameters["ps"]) == pytest.approx(3)


def test_a_device_turned_round_swaps_its_junctions():
    lines = [
        f"X0 a g b vss {NMOS} ad=1 pd=10 as=0 ps=0 w=3 l=0.15",
        f"X1 b g a vss {NMOS} ad=1 pd=10 as=0 ps=0 w=3 l=0.15",
    ]
    merged, before, after = merge_devices(lines)
    assert after == 1
    _, parameters = fields(merged[0])
    # X0's drain junction sits on a, X1's on b: each net keeps one
    assert float(parameters["ad"]) == pytest.approx(0.5)
    assert float(parameters["as"]) == pytest.approx(0.5)
    assert float(parameters["pd"]) == pytest.approx(5)
    assert float(parameters["ps"]) == pytest.approx(5)


@pytest.mark.parametrize("other", [
    f"X1 a g c vss {NMOS} ad=0.5 pd=3 as=0.5 ps=3 w=3 l=0.15",
    f"X1 a h b vss {NMOS} ad=0.5 pd=3 as=0.5 ps=3 w=3 l=0.15",
    f"X1 a g b vdd {NMOS} ad=0.5 pd=3 as=0.5 ps=3 w=3 l=0.15",
    f"X1 a g b vss {NMOS} ad=0.5 pd=3 as=0.5 ps=3 w=3 l=0.35",
    f"X1 a g b vss {NMOS} ad=0.5 pd=3 as=0.5 ps=3 w=4 l=0.15",
    f"X1 a g b vss {PMOS} ad=0.5 pd=3 as=0.5 ps=3 w=3 l=0.15",
    f"X1 a g b vss {NMOS} ad=0.5 pd=3 as=0.5 ps=3 w=3 l=0.15 m=2",
])
def test_devices_that_differ_stay_apart(other):
    lines = [f"X0 a g b vss {NMOS} ad=0.5 pd=3 as=0.5 ps=3 w=3 l=0.15", other]
    merged, before, after = merge_devices(lines)
    assert (before, after) == (2, 2)
    assert len(merged) == 2


def test_only_the_named_subcircuit_is_merged():
    netlist = "\n".join([
        ".subckt vco a g b vss",
        f"X0 a g b vss {NMOS} ad=0.5 pd=3 as=0.5 ps=3 w=3 l=0.15",
        f"X1 b g a vss {NMOS} ad=0.5 pd=3 as=0.5 ps=3 w=3 l=0.15",
        f"X2 a g b vss {NMOS} ad=0.5 pd=3 as=0.5 ps=3 w=3 l=0.15",
        ".ends vco",
        ".subckt phbuf a g b vss",
        f"xm1 a g b vss {NMOS} w=3 l=0.15 ad=0.5 as=0.5 pd=3 ps=3",
        f"xm2 a g b vss {NMOS} w=3 l=0.15 ad=0.5 as=0.5 pd=3 ps=3",
        ".ends phbuf",
        "",
    ])
    merged, counts = merge_parallel(netlist)
    assert counts == {"vco": (3, 1)}
    assert "m=3 mult=3" in merged
    assert merged.count("xm") == 2
    assert merged.endswith(".ends phbuf\n")


def test_continuation_lines_are_read():
    lines = [f"X0 a g b vss {NMOS} ad=0.5 pd=3", "+ as=0.5 ps=3 w=3 l=0.15",
             f"X1 a g b vss {NMOS} ad=0.5 pd=3 as=0.5 ps=3 w=3 l=0.15"]
    _, before, after = merge_devices(lines)
    assert (before, after) == (2, 1)


def test_a_garbled_parameter_fails():
    with pytest.raises(BenchError):
        merge_devices([f"X0 a g b vss {NMOS} ad=0.5 pd w=3 l=0.15"])
    with pytest.raises(BenchError):
        merge_devices([f"X0 a g b vss {NMOS} ad=half w=3 l=0.15"])


def test_an_open_subcircuit_fails():
    with pytest.raises(BenchError):
        merge_parallel(f".subckt vco a g b vss\nX0 a g b vss {NMOS} w=3 l=0.15\n")
