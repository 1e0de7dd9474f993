"""The power-down bench: Liberty view choice, leakage sum, cell count, the nodes set with .ic, and the pd port on every instance."""

import re

import pytest

from essaline import powerdown
from essaline.powerdown import LeakageError
from essaline.spice import BenchError

VIEWS = [
    "sky130_fd_sc_hd__ff_100C_1v65.lib",
    "sky130_fd_sc_hd__ff_100C_1v95.lib",
    "sky130_fd_sc_hd__ff_n40C_1v76.lib",
    "sky130_fd_sc_hd__ff_n40C_1v95.lib",
    "sky130_fd_sc_hd__ff_n40C_1v95_ccsnoise.lib",
    "sky130_fd_sc_hd__ss_100C_1v40.lib",
    "sky130_fd_sc_hd__ss_100C_1v60.lib",
    "sky130_fd_sc_hd__ss_n40C_1v60.lib",
    "sky130_fd_sc_hd__ss_n40C_1v76.lib",
    "sky130_fd_sc_hd__tt_025C_1v80.lib",
    "sky130_fd_sc_hd__tt_100C_1v80.lib",
]


def liberty(unit="1nW", voltage="1.8", first="1.8", second="3.6"):
    return f"""library ("test") {{
    leakage_power_unit : "{unit}";
    nom_voltage : {voltage};
    default_cell_leakage_power : 0.0;
    cell ("sky130_fd_sc_hd__inv_1") {{
        area : 3.75;
        cell_leakage_power : {first};
        leakage_power () {{
            value : 9.0;
            when : "A";
        }}
    }}
    cell ("sky130_fd_sc_hd__dfrtp_1") {{
        area : 25.0;
        cell_leakage_power : {second};
    }}
    cell ("sky130_fd_sc_hd__tapvpwrvgnd_1") {{
        area : 1.25;
    }}
}}
"""


NETLIST = """module ctrl(refi, fb, lock);
  input refi;
  input fb;
  output lock;
  wire _0_;
  sky130_fd_sc_hd__inv_1 _1_ (
    .A(refi),
    .Y(_0_)
  );
  sky130_fd_sc_hd__dfrtp_1 _2_ (
    .CLK(refi),
    .D(_0_),
    .Q(lock),
    .RESET_B(fb)
  );
  \\sky130_fd_sc_hd__inv_1  _3_ (
    .A(fb),
    .Y(_4_)
  );
  sky130_fd_sc_hd__inv_1 _5_ (
    .A(fb),
    .Y(_6_)
  );
  assign _7_ = _0_;
endmodule
"""


@pytest.mark.parametrize("process, vdd, temperature, view, direction", [
    ("tt", 1.80, -40, "sky130_fd_sc_hd__tt_025C_1v80.lib", "high"),
    ("tt", 1.80, 105, "sky130_fd_sc_hd__tt_100C_1v80.lib", "low"),
    ("ss", 1.71, -40, "sky130_fd_sc_hd__ss_n40C_1v76.lib", "high"),
    ("ss", 1.71, 105, "sky130_fd_sc_hd__ss_100C_1v60.lib", "low"),
    ("ff", 1.89, -40, "sky130_fd_sc_hd__ff_n40C_1v95.lib", "high"),
    ("ff", 1.89, 105, "sky130_fd_sc_hd__ff_100C_1v95.lib", "either way"),
])
def test_view_nearest_in_temperature_then_supply(process, vdd, temperature, view, direction):
    for names in (VIEWS, VIEWS[::-1]):
        name, view_temperature, view_vdd = powerdown.choose_view(process, vdd, temperature, names)
        assert name == view
        assert powerdown.error_direction(vdd, temperature, view_vdd, view_temperature) == direction


def test_view_conditions_read_from_the_name():
    assert powerdown.view_conditions("sky130_fd_sc_hd__ss_n40C_1v76.lib") == ("ss", -40, pytest.approx(1.76))
    assert powerdown.view_conditions("sky130_fd_sc_hd__ff_n40C_1v95_ccsnoise.lib") is None


def test_no_view_for_the_process_fails():
    with pytest.raises(LeakageError):
        powerdown.choose_view("sf", 1.8, 27, VIEWS)


def test_leakage_sum_known_answer(tmp_path):
    path = tmp_path / "view.lib"
    path.write_text(liberty())
    counts = powerdown.count_cells(NETLIST)
    assert counts == {"sky130_fd_sc_hd__inv_1": 3, "sky130_fd_sc_hd__dfrtp_1": 1}
    total, shares = powerdown.leakage_current(counts, powerdown.read_liberty(path))
    # 3 x 1.8 nW + 3.6 nW at 1.8 V
    assert total == pytest.approx(5e-9, rel=1e-9)
    assert shares["sky130_fd_sc_hd__dfrtp_1"] == pytest.approx(2e-9, rel=1e-9)


def test_leakage_follows_unit_and_voltage(tmp_path):
    counts = {"sky130_fd_sc_hd__inv_1": 1, "sky130_fd_sc_hd__dfrtp_1": 1}
    path = tmp_path / "view.lib"
    path.write_text(liberty(unit="1pW", voltage="0.9"))
    total, _ = powerdown.leakage_current(counts, powerdown.read_liberty(path))
    assert total == pytest.approx(6e-12, rel=1e-9)


@pytest.mark.parametrize("text", [
    liberty(first="abc"),
    liberty(first="-1.0"),
    liberty().replace('leakage_power_unit : "1nW";', ""),
    liberty().replace("nom_voltage : 1.8;", ""),
    liberty(voltage="0"),
    'library ("empty") { leakage_power_unit : "1nW"; nom_voltage : 1.8; }',
])
def test_garbled_liberty_fails(tmp_path, text):
    path = tmp_path / "view.lib"
    path.write_text(text)
    with pytest.raises(LeakageError):
        powerdown.leakage_current({"sky130_fd_sc_hd__inv_1": 1}, powerdown.read_liberty(path))


def test_cell_without_leakage_fails(tmp_path):
    path = tmp_path / "view.lib"
    path.write_text(liberty())
    with pytest.raises(LeakageError):
        powerdown.leakage_current({"sky130_fd_sc_hd__tapvpwrvgnd_1": 1}, powerdown.read_liberty(path))
    with pytest.raises(LeakageError):
        powerdown.leakage_current({"sky130_fd_sc_hd__nand2_1": 1}, powerdown.read_liberty(path))


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(LeakageError):
        powerdown.read_liberty(tmp_path / "no_such.lib")


@pytest.mark.parametrize("text", [
    NETLIST.replace("sky130_fd_sc_hd__dfrtp_1 _2_", "\\$_DFF_PN0_ _2_"),
    NETLIST.replace("endmodule\n", ""),
    NETLIST + NETLIST.replace("module ctrl", "module other"),
    "module ctrl(a);\n  input a;\nendmodule\n",
    "",
])
def test_garbled_netlist_fails(text):
    with pytest.raises(LeakageError):
        powerdown.count_cells(text)


def test_synthesis_of_a_missing_source_fails(tmp_path):
    with pytest.raises(LeakageError):
        powerdown.synthesise(tmp_path, rtl=tmp_path / "no_such.sv")


def test_bench_without_its_environment_fails(monkeypatch):
    for name in ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert powerdown.main([]) != 0


STEPPED = """Note: Starting dynamic gmin stepping
Warning: Dynamic gmin stepping failed
Note: Starting true gmin stepping
Note: True gmin stepping completed
pd_supply_0 = 1.5E-06
"""


def test_operating_point_that_fell_back_is_not_converged():
    assert powerdown.converged(STEPPED)
    assert not powerdown.converged(STEPPED + "Warning: source stepping failed\n")


def test_failed_measure_is_caught_but_not_a_stepping_note():
    assert not powerdown.measure_failed(STEPPED)
    assert powerdown.measure_failed(STEPPED + " meas tran up_1 failed!\n")


ROOT = powerdown.ROOT
PD_CELLS = ("phbuf", "pfd", "startup", "essaline_control", "essaline_clock", "essaline", "lock_logic")


def port_counts():
    counts = {}
    for path in [*ROOT.glob("cells/*.sp"), ROOT / "benches" / "lock_logic.sp"]:
        for found in re.finditer(r"^\.subckt\s+(\S+)\s+(.*)$", path.read_text(), re.MULTILINE | re.IGNORECASE):
            counts[found.group(1)] = len(found.group(2).split())
    return counts


def test_every_instance_of_the_power_down_cells_has_their_ports():
    ports = port_counts()
    assert set(PD_CELLS) <= set(ports)
    checked = 0
    for path in [*ROOT.glob("cells/*.sp"), *ROOT.glob("benches/*.sp"), ROOT / "benches" / "logic" / "cosim_load.sp"]:
        text = re.sub(r"\n\+", " ", path.read_text())
        for line in text.splitlines():
            if not line[:1].lower() == "x":
                continue
            nodes = [word for word in line.split("$")[0].split()[1:] if "=" not in word]
            if nodes and nodes[-1] in PD_CELLS:
                assert len(nodes) - 1 == ports[nodes[-1]], f"{path.name}: {line}"
                checked += 1
    assert checked >= 50


LIBRARY = """.subckt inner a b vdd vss
xn b a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
cw_k k vss 1f
.ends inner
.subckt outer in out vdd vss
xi in mid vdd vss inner
xj mid out vdd vss inner
.ends outer
"""
DECK_IC = """title
xtop pin pout vdd 0 outer
.ic v(xtop.xi.k)=0 v(xtop.mid)={vdd}
.ic v(pout)=0
"""


def test_ic_nodes_that_exist_pass():
    assert powerdown.unknown_ic_nodes(DECK_IC, LIBRARY) == []


@pytest.mark.parametrize("wrong", ["xtop.xi.kk", "xtop.xq.k", "xtop.xi.k.x", "pmid", "xtop.xi"])
def test_ic_node_that_does_not_exist_is_named(wrong):
    deck = DECK_IC + f".ic v({wrong})=0\n"
    assert powerdown.unknown_ic_nodes(deck, LIBRARY) == [wrong]


def test_deck_without_ic_or_with_a_nameless_subckt_fails():
    with pytest.raises(BenchError):
        powerdown.unknown_ic_nodes("title\nxtop pin pout vdd 0 outer\n", LIBRARY)
    with pytest.raises(BenchError):
        powerdown.unknown_ic_nodes(DECK_IC, ".subckt\n.ends\n")


def test_power_down_deck_sets_only_nodes_that_exist(tmp_path):
    powerdown.check_ic()
    with pytest.raises(BenchError):
        powerdown.check_ic(tmp_path / "powerdown.sp")


class FakeCorner:
    vdd = 1.8

    def __init__(self, log):
        self.log = log

    def run(self, name, deck):
        return self.log


def power_down_log(supplies, up=None, qb=None):
    """A log of the power-down control section with the given supply currents, keyed by state."""
    lines = ["pd_vctrl = 0.001"] + [f"pd_ph{k} = 0.0001" for k in range(8)] + [f"pd_a{k} = 1.79" for k in range(8)]
    for (held, kept), supply in supplies.items():
        lines += [f"pd_supply_{held}{kept} = {supply:g}",
                  f"pd_up_{held}{kept} = {(up or {}).get((held, kept), 1.8 * held):g}",
                  f"pd_qb_{held}{kept} = {(qb or {}).get((held, kept), 1.8 * kept):g}"]
    lines += ["ref_supply = 1e-05", "Total analysis time (seconds) = 5.5", "Accepted timepoints = 900"]
    return "\n".join(lines) + "\n"


def test_states_known_answer_in_both_orders():
    supplies = {(0, 0): 1e-6, (0, 1): 3e-6, (1, 0): 2e-6, (1, 1): 0.5e-6}
    for order in (supplies, dict(reversed(list(supplies.items())))):
        currents, state, cpu = powerdown.analog_run(FakeCorner(power_down_log(order)))
        assert currents["reset"] == pytest.approx(3e-6)
        assert currents["held"] == pytest.approx(2e-6)
        assert currents["qb_low"] == pytest.approx(2e-6)
        assert currents["qb_high"] == pytest.approx(3e-6)
        assert state["gmin"] == powerdown.GMINS[0]
        assert cpu == pytest.approx(5.5)


SUPPLIES = {(0, 0): 1e-6, (0, 1): 1e-6, (1, 0): 1e-6, (1, 1): 1e-6}


@pytest.mark.parametrize("log", [
    power_down_log(SUPPLIES, up={(1, 0): 0.0}),
    power_down_log(SUPPLIES, up={(0, 1): 1.8}),
    power_down_log(SUPPLIES, qb={(0, 1): 0.0}),
    power_down_log(SUPPLIES, qb={(1, 0): 1.8}),
    power_down_log({key: value for key, value in SUPPLIES.items() if key != (1, 1)}),
    power_down_log(SUPPLIES).replace("pd_supply_01 = 1e-06", "pd_supply_01 = nan0"),
    power_down_log(SUPPLIES) + " meas tran qb_11 failed!\n",
])
def test_state_not_held_or_missing_fails(log):
    with pytest.raises(BenchError):
        powerdown.analog_run(FakeCorner(log))
