import json
import shutil
from pathlib import Path

import pytest

from essaline import flowbench
from essaline.spice import BenchError

CASES = Path(__file__).parent / "cases"


# A short record of ctrl in the shape the logic bench writes: a bus, a
# reversed range, a parameter, a gate pin, an unknown start and a $dumpoff.
LOCKED_RECORD = """$date
	a short record of ctrl for the flow bench's tests
$end
$timescale 1ps $end
$scope module tb $end
$var wire 1 ! refi $end
$scope module dut $end
$var parameter 4 P LIMIT [3:0] $end
$var wire 1 ! refi $end
$var wire 3 # count [2:0] $end
$var wire 2 % order [0:1] $end
$var reg 1 & flag $end
$scope module gate $end
$var wire 1 ' GCLK $end
$upscope $end
$upscope $end
$upscope $end
$enddefinitions $end
$comment parameter values $end
$dumpall
b1010 P
$end
#1000
$dumpvars
0!
b0 #
b10 %
x&
0'
$end
#6000
1!
b1 #
1'
#11000
0!
0'
#16000
1!
b10 #
b01 %
1&
#21000
0!
$dumpoff
x!
bx #
$end
#26000
1!
"""


@pytest.fixture
def locked_record(tmp_path):
    path = tmp_path / "locked_record.vcd"
    path.write_text(LOCKED_RECORD)
    return path


def test_route_counts_are_the_last_ones():
    figures = flowbench.route_figures(CASES / "flow_route.log")
    assert figures == {"route_violations": 4, "antenna_violations": 1}


def test_route_log_without_a_count_fails(tmp_path):
    with pytest.raises(BenchError, match="violation count"):
        flowbench.route_figures(CASES / "flow_route_no_count.log")
    with pytest.raises(BenchError, match="can't be read"):
        flowbench.route_figures(tmp_path / "5_2_route.log")


def test_corner_slack_and_power():
    figures = flowbench.corner_figures(CASES / "flow_corner.rpt")
    assert figures["setup_slack_slow_ns"] == pytest.approx(-0.38)
    assert figures["hold_slack_slow_ns"] == pytest.approx(0.22)
    assert figures["setup_slack_fast_ns"] == pytest.approx(1.07)
    assert figures["hold_slack_fast_ns"] == pytest.approx(0.07)
    assert figures["power_rtl_mw"] == pytest.approx(0.25)
    assert figures["power_default_mw"] == pytest.approx(1.34)
    assert figures["power_default_max_mw"] == pytest.approx(1.60)


def test_rtl_locked_state_figures():
    figures = flowbench.corner_figures(CASES / "flow_corner.rpt")
    assert figures["annotated_rtl_pct"] == pytest.approx(100 * 41 / 3205)
    assert figures["annotated_rtl_pins_pct"] == pytest.approx(100 * 1178 / 3205)
    # the gate-level report gives these
    assert "power_mw" not in figures and "flops" not in figures


@pytest.mark.parametrize("name", ["flow_locked_power.rpt", "flow_locked_power_swapped.rpt"])
def test_gate_level_locked_state_figures(name):
    figures = flowbench.locked_power_figures(CASES / name)
    assert figures["power_mw"] == pytest.approx(0.34116)
    assert figures["annotated_pct"] == pytest.approx(100 * 3947 / 3948)
    # 2.0e8 twice, 1.99951e8 and 1.8e8 reach 90 % of two edges at 100 MHz;
    # 1.79e8, 2.5e7 and 0 do not
    assert figures["flops_every_cycle"] == 4
    assert figures["flops"] == 7
    assert figures["clock_gates"] == 3


def test_gate_level_report_missing_or_garbled_fails(tmp_path):
    text = (CASES / "flow_locked_power.rpt").read_text()
    parts = ["Corner:" + part for part in text.split("Corner:")[1:]]
    for index, kind in enumerate(("annotation", "locked-power", "clock-pins", "clock-gates")):
        report = tmp_path / f"no_{kind}.rpt"
        report.write_text("".join(parts[:index] + parts[index + 1:]))
        with pytest.raises(BenchError, match=f"locked-state power report has no typical {kind} section"):
            flowbench.locked_power_figures(report)
    report = tmp_path / "garbled.rpt"
    report.write_text(text.replace("3.4116e-04 100.0%", "3.41l6e-04 100.0%"))
    with pytest.raises(BenchError, match="gate-level locked-state power: '3.41l6e-04'"):
        flowbench.locked_power_figures(report)
    report.write_text(text.replace("vcd          3947", "vcd          3947 pins"))
    with pytest.raises(BenchError, match="gate-level annotation: can't read"):
        flowbench.locked_power_figures(report)
    report.write_text(text + parts[1])
    with pytest.raises(BenchError, match="two typical locked-power sections"):
        flowbench.locked_power_figures(report)
    with pytest.raises(BenchError, match="locked-state power report can't be read"):
        flowbench.locked_power_figures(tmp_path / "none.rpt")


def test_corners_in_the_other_order():
    # the same report with the sections reversed and the slow corner's power the higher
    figures = flowbench.corner_figures(CASES / "flow_corner_swapped.rpt")
    assert figures["setup_slack_slow_ns"] == pytest.approx(-0.38)
    assert figures["hold_slack_fast_ns"] == pytest.approx(0.07)
    assert figures["power_rtl_mw"] == pytest.approx(0.25)
    assert figures["power_default_mw"] == pytest.approx(1.34)
    assert figures["power_default_max_mw"] == pytest.approx(2.30)
    assert figures["annotated_rtl_pct"] == pytest.approx(100 * 41 / 3205)
    assert figures["annotated_rtl_pins_pct"] == pytest.approx(100 * 1178 / 3205)


def test_locked_sections_missing_or_garbled_fail(tmp_path):
    text = (CASES / "flow_corner.rpt").read_text()
    head, tail = text.split("Corner: typical rtl-annotation")
    for kind in ("rtl-annotation", "annotation", "locked-power"):
        lines = ("Corner: typical rtl-annotation" + tail).splitlines(keepends=True)
        kept, skipping = [], False
        for line in lines:
            if line.startswith("Corner: "):
                skipping = line.split()[2].rstrip(",") == kind
            if not skipping:
                kept.append(line)
        report = tmp_path / f"no_{kind}.rpt"
        report.write_text(head + "".join(kept))
        with pytest.raises(BenchError, match=f"no typical {kind} section"):
            flowbench.corner_figures(report)
    report = tmp_path / "no_vcd.rpt"
    report.write_text(head + "No locked-state VCD: CTRL_LOCKED_VCD is not set.\n")
    with pytest.raises(BenchError, match="no typical [a-z-]+ section"):
        flowbench.corner_figures(report)
    report = tmp_path / "unknown.rpt"
    report.write_text(text.replace("typical clock-gates", "typical clock-trees"))
    with pytest.raises(BenchError, match="heading it does not know"):
        flowbench.corner_figures(report)


def test_annotation_and_clock_pins_read_strictly():
    assert flowbench.annotated_share(["vcd  10", "input 5", "unannotated 35"], "t") == pytest.approx(20)
    assert flowbench.annotated_share(["unannotated 35"], "t") == 0
    with pytest.raises(BenchError, match="no unannotated count"):
        flowbench.annotated_share(["vcd  10"], "t")
    with pytest.raises(BenchError, match="can't read"):
        flowbench.annotated_share(["vcd  10 pins", "unannotated 35"], "t")
    with pytest.raises(BenchError, match="not a count"):
        flowbench.annotated_share(["vcd  1.5", "unannotated 35"], "t")
    with pytest.raises(BenchError, match="no flip-flop"):
        flowbench.clock_pin_densities([""], "t")
    with pytest.raises(BenchError, match="not a number"):
        flowbench.clock_pin_densities(["2.0e8x 0.5 clock a/CLK"], "t")
    with pytest.raises(BenchError, match="can't read"):
        flowbench.clock_pin_densities(["2.0e8 0.5 clock"], "t")
    with pytest.raises(BenchError, match="listed twice"):
        flowbench.clock_pin_densities(["2e8 0.5 clock a/CLK", "1e8 0.5 vcd a/CLK"], "t")
    with pytest.raises(BenchError, match="not an activity"):
        flowbench.clock_pin_densities(["2e8 1.5 clock a/CLK"], "t")


def split(tmp_path, text, scope=("tb", "dut")):
    source = tmp_path / "in.vcd"
    source.write_text(text)
    return flowbench.split_vcd(source, tmp_path / "bits.vcd", scope)


def test_vcd_split_into_named_bits(tmp_path, locked_record):
    target = tmp_path / "bits.vcd"
    record = flowbench.split_vcd(locked_record, target, ("tb", "dut"))
    # the record ends at $dumpoff, 20 ns after its first time
    assert record == {"bits": 8, "seconds": pytest.approx(20e-9)}
    lines = target.read_text().splitlines()
    names = {line.split()[3]: line.split()[4] for line in lines if line.startswith("$var")}
    assert sorted(names.values()) == ["count[0]", "count[1]", "count[2]", "flag", "gate/GCLK",
                                      "order[0]", "order[1]", "refi"]
    code = {name: bit for bit, name in names.items()}
    start = lines.index("#1000")
    # order is declared [0:1], so its first value 10 sets order[0]
    assert f"1{code['order[0]']}" in lines[start:lines.index("#6000")]
    assert f"0{code['order[1]']}" in lines[start:lines.index("#6000")]
    # count goes 0, 1, 2: bit 0 rises at 6 ns and falls at 16 ns, bit 1 rises at 16 ns
    at_16 = lines[lines.index("#16000"):lines.index("#21000")]
    assert f"0{code['count[0]']}" in at_16 and f"1{code['count[1]']}" in at_16
    assert f"0{code['count[2]']}" not in at_16
    assert lines[-2:] == ["#21000", f"0{code['refi']}"]
    assert all("x" not in line for line in lines[lines.index("#21000"):])


def test_bit_names_of_plain_and_escaped_identifiers():
    assert flowbench.bit_names("!", ["count", "[2:0]"]) == ["count[2]", "count[1]", "count[0]"]
    assert flowbench.bit_names("!", ["order[0:1]"]) == ["order[0]", "order[1]"]
    assert flowbench.bit_names("!", ["refi"]) == ["refi"]
    # Icarus keeps the backslash, and the brackets belong to the name
    assert flowbench.bit_names("!", ["\\fb_gray[5]"]) == ["fb_gray[5]"]
    assert flowbench.bit_names("!", ["\\reset_pipe[0]$_DFF_PN0_"]) == ["reset_pipe[0]$_DFF_PN0_"]
    assert flowbench.bit_names("!", ["\\a[1]", "[0:1]"]) == ["a[1][0]", "a[1][1]"]
    for words in ([], ["\\"], ["a]b"], ["count", "[x]"], ["count", "[2:0"], ["[2:0]"]):
        with pytest.raises(BenchError, match="can't be read"):
            flowbench.bit_names("!", words)


# The gate-level record as Icarus writes it: escaped names with their
# backslash and a comment after the header, over the trace's 20.48 us.
ICARUS_RECORD = """$date
	Tue Dec 22 03:15:05 2026
$end
$version
	Icarus Verilog
$end
$timescale
	1ps
$end
$scope module ctrl $end
$var wire 1 ! fb $end
$var wire 4 % reg_addr [3:0] $end
$var wire 1 * \\window_block[6] $end
$var wire 1 + \\fb_gray[5] $end
$upscope $end
$enddefinitions $end
$comment Show the parameter values. $end
$dumpall
$end
#0
$dumpvars
0!
b1 %
0*
1+
$end
#5000
1!
0+
#10240000
b10 %
1*
#20480000
"""


def test_icarus_record_split_into_net_names(tmp_path):
    record = split(tmp_path, ICARUS_RECORD, ("ctrl",))
    assert record == {"bits": 7, "seconds": pytest.approx(20.48e-6)}
    flowbench.check_length(record, "t")
    lines = (tmp_path / "bits.vcd").read_text().splitlines()
    names = {line.split()[4]: line.split()[3] for line in lines if line.startswith("$var")}
    assert sorted(names) == ["fb", "fb_gray[5]", "reg_addr[0]", "reg_addr[1]", "reg_addr[2]",
                             "reg_addr[3]", "window_block[6]"]
    assert not any("\\" in line or "comment" in line for line in lines)
    at_5 = lines[lines.index("#5000"):lines.index("#10240000")]
    assert sorted(at_5) == sorted(["#5000", f"1{names['fb']}", f"0{names['fb_gray[5]']}"])
    at_10 = lines[lines.index("#10240000"):]
    assert f"1{names['reg_addr[1]']}" in at_10 and f"0{names['reg_addr[0]']}" in at_10
    assert f"1{names['window_block[6]']}" in at_10


def test_escaped_scope_is_found(tmp_path):
    text = ICARUS_RECORD.replace("$scope module ctrl", "$scope module \\ctrl")
    assert split(tmp_path, text, ("ctrl",))["bits"] == 7


def test_record_length_is_the_trace(tmp_path):
    flowbench.check_length({"seconds": 2048 * 10e-9}, "t")
    # a timescale read in ns where it is ps, or half the trace
    for seconds in (2048 * 10e-6, 1024 * 10e-9, 0.0):
        with pytest.raises(BenchError, match="t lasts"):
            flowbench.check_length({"seconds": seconds}, "t")


def test_vcd_identifiers_are_distinct():
    codes = [flowbench.vcd_id(number) for number in range(20000)]
    assert len(set(codes)) == len(codes)
    assert codes[0] == "!" and codes[93] == "~" and codes[94] == "!!"


def test_vcd_that_cant_be_read_fails(tmp_path):
    good = LOCKED_RECORD
    with pytest.raises(BenchError, match="can't be read"):
        flowbench.split_vcd(tmp_path / "none.vcd", tmp_path / "bits.vcd", ("tb", "dut"))
    with pytest.raises(BenchError, match="no scope tb.ctrl"):
        split(tmp_path, good, ("tb", "ctrl"))
    with pytest.raises(BenchError, match="no \\$enddefinitions"):
        split(tmp_path, good.split("$enddefinitions")[0])
    with pytest.raises(BenchError, match="no timescale"):
        split(tmp_path, good.replace("$timescale 1ps $end", ""))
    with pytest.raises(BenchError, match="value b2 can't be read"):
        split(tmp_path, good.replace("b1 #", "b2 #"))
    with pytest.raises(BenchError, match="word it can't read"):
        split(tmp_path, good.replace("1&", "&1"))
    with pytest.raises(BenchError, match="later whole time"):
        split(tmp_path, good.replace("#16000", "#5000"))
    with pytest.raises(BenchError, match="restarts"):
        split(tmp_path, good.replace("#26000", "#26000\n$dumpon"))
    with pytest.raises(BenchError, match="no length"):
        split(tmp_path, good.split("#6000")[0])
    with pytest.raises(BenchError, match="first time gives no value to 1 bits"):
        split(tmp_path, good.replace("x&\n", ""))


def test_locked_state_vcd_from_the_logic_bench(tmp_path, monkeypatch, locked_record):
    from essaline import logicbench

    def made(folder):
        return shutil.copy(locked_record, Path(folder) / "locked.vcd")

    monkeypatch.setattr(logicbench, "VCD_SCOPE", "tb/dut", raising=False)
    monkeypatch.setattr(logicbench, "locked_vcd", made, raising=False)
    record = flowbench.locked_state_vcd(tmp_path)
    assert record["scope"] == "tb/dut"
    assert record["bits"] == 8
    assert record["bits_vcd"].read_text().count("$var") == 8


def test_missing_vcd_maker_fails(tmp_path, monkeypatch, locked_record):
    from essaline import logicbench

    def broken(folder):
        raise BenchError("Verilator failed")

    monkeypatch.setattr(logicbench, "VCD_SCOPE", "tb/dut", raising=False)
    monkeypatch.setattr(logicbench, "locked_vcd", broken, raising=False)
    with pytest.raises(BenchError, match="locked-state VCD can't be made: Verilator failed"):
        flowbench.locked_state_vcd(tmp_path)
    monkeypatch.setattr(logicbench, "locked_vcd", lambda folder: tmp_path / "none.vcd", raising=False)
    with pytest.raises(BenchError, match="can't be read"):
        flowbench.locked_state_vcd(tmp_path)
    monkeypatch.setattr(logicbench, "locked_vcd", lambda folder: locked_record)
    monkeypatch.setattr(logicbench, "VCD_SCOPE", "ctrl")
    with pytest.raises(BenchError, match="no scope ctrl"):
        flowbench.locked_state_vcd(tmp_path)


def test_worst_slack_in_either_order():
    table = ["Group   Slack", "-------", "a   0.50", "b   -0.25"]
    assert flowbench.worst_slack(table, "t") == -0.25
    assert flowbench.worst_slack(table[:2] + table[:1:-1], "t") == -0.25


def test_garbled_or_missing_corner_report_fails(tmp_path):
    with pytest.raises(BenchError, match="fast hold slack"):
        flowbench.corner_figures(CASES / "flow_corner_garbled.rpt")
    with pytest.raises(BenchError, match="no fast hold section"):
        flowbench.corner_figures(CASES / "flow_corner_no_hold.rpt")
    with pytest.raises(BenchError, match="can't be read"):
        flowbench.corner_figures(tmp_path / "6_corner.rpt")
    with pytest.raises(BenchError, match="No paths found"):
        flowbench.worst_slack(["No paths found."], "t")
    with pytest.raises(BenchError, match="no path group"):
        flowbench.worst_slack(["Group   Slack", "-------"], "t")
    with pytest.raises(BenchError, match="no single Total line"):
        flowbench.total_power_w(["Group  Internal  Switching  Leakage  Total"], "t")



def test_size_leaves_out_taps_and_fill():
    figures = flowbench.size_figures(CASES / "flow_metrics.json")
    assert figures["cell_count"] == 914 - 265
    assert figures["area_um2"] == pytest.approx(7249.45 - 331.568)
    assert figures["core_area_um2"] == pytest.approx(19590)


def test_garbled_or_missing_metrics_fail(tmp_path):
    with pytest.raises(BenchError, match="not a number"):
        flowbench.size_figures(CASES / "flow_metrics_garbled.json")
    broken = tmp_path / "6_report.json"
    broken.write_text('{"finish__design__instance__count": 914,')
    with pytest.raises(BenchError, match="not JSON"):
        flowbench.size_figures(broken)
    with pytest.raises(BenchError, match="can't be read"):
        flowbench.size_figures(tmp_path / "none.json")


def test_whole_run_read_from_its_folders(tmp_path, monkeypatch):
    logs = tmp_path / "logs" / flowbench.STAGE_PATH
    reports = tmp_path / "reports" / flowbench.STAGE_PATH
    logs.mkdir(parents=True)
    reports.mkdir(parents=True)
    shutil.copy(CASES / "flow_route.log", logs / "5_2_route.log")
    shutil.copy(CASES / "flow_metrics.json", logs / "6_report.json")
    with pytest.raises(BenchError, match="corner report"):
        flowbench.read_run(tmp_path)
    shutil.copy(CASES / "flow_corner.rpt", reports / "6_corner.rpt")
    with pytest.raises(BenchError, match="locked-state power report"):
        flowbench.read_run(tmp_path)
    shutil.copy(CASES / "flow_locked_power.rpt", reports / flowbench.LOCKED_REPORT)
    with pytest.raises(BenchError, match="results .* can't be read"):
        flowbench.read_run(tmp_path)
    (tmp_path / flowbench.GATE_FOLDER).mkdir()
    shutil.copy(CASES / "logic_locked_trace.json", tmp_path / flowbench.GATE_FOLDER / "results.json")
    with pytest.raises(BenchError, match="routed netlist can't be read"):
        flowbench.read_run(tmp_path)
    results = tmp_path / "results" / flowbench.STAGE_PATH
    results.mkdir(parents=True)
    (results / "6_final.v").write_text(ROUTED)
    (tmp_path / flowbench.LEAKAGE_VIEW).write_text(LEAKAGE_LIBERTY)
    monkeypatch.setattr(flowbench, "LIBERTY_DIR", tmp_path)
    figures = flowbench.read_run(tmp_path)
    assert figures["routed_leakage_ff_100c_ua"] == pytest.approx(0.005)
    assert figures["routed_leakage_cells"] == 3
    assert figures["route_violations"] == 4
    assert figures["setup_slack_slow_ns"] == pytest.approx(-0.38)
    assert figures["power_mw"] == pytest.approx(0.34116)
    assert figures["power_rtl_mw"] == pytest.approx(0.25)
    assert figures["flops_every_cycle"] == 4
    assert figures["gate_monitor_count"] == 1024
    assert figures["cell_count"] == 649
    # the budget's figure is printed beside the RTL's
    names = list(figures)
    assert names.index("power_mw") == names.index("power_rtl_mw") + 1


LEAKAGE_LIBERTY = """library ("test") {
    leakage_power_unit : "1nW";
    nom_voltage : 2.0;
    cell ("sky130_fd_sc_hd__inv_1") {
        cell_leakage_power : 2.0;
    }
    cell ("sky130_fd_sc_hd__dfrtp_1") {
        cell_leakage_power : 4.0;
    }
}
"""

ROUTED = """module ctrl(refi, lock);
  input refi;
  output lock;
  sky130_fd_sc_hd__inv_1 _1_ (.A(refi), .Y(_0_));
  sky130_fd_sc_hd__dfrtp_1 _2_ (.CLK(refi), .D(_0_), .Q(lock), .RESET_B(refi));
  sky130_fd_sc_hd__dfrtp_1 _3_ (.CLK(refi), .D(_0_), .Q(x), .RESET_B(refi));
  sky130_fd_sc_hd__fill_2 FILLER_0 ();
  sky130_fd_sc_hd__tapvpwrvgnd_1 TAP_1 ();
endmodule
"""


def test_routed_leakage_counts_every_cell_but_fill_and_taps(tmp_path):
    (tmp_path / "view.lib").write_text(LEAKAGE_LIBERTY)
    (tmp_path / "6_final.v").write_text(ROUTED)
    current, cells = flowbench.routed_leakage(tmp_path / "6_final.v", tmp_path / "view.lib")
    # (2 + 4 + 4) nW at 2 V
    assert current == pytest.approx(5e-9, rel=1e-9)
    assert cells == 3


def test_routed_leakage_of_an_unknown_cell_or_a_missing_file_fails(tmp_path):
    (tmp_path / "view.lib").write_text(LEAKAGE_LIBERTY)
    (tmp_path / "6_final.v").write_text(ROUTED.replace("dfrtp_1 _3_", "dlclkp_1 _3_"))
    with pytest.raises(BenchError, match="gives no leakage for sky130_fd_sc_hd__dlclkp_1"):
        flowbench.routed_leakage(tmp_path / "6_final.v", tmp_path / "view.lib")
    (tmp_path / "6_final.v").write_text(ROUTED.replace("endmodule", ""))
    with pytest.raises(BenchError, match="no endmodule"):
        flowbench.routed_leakage(tmp_path / "6_final.v", tmp_path / "view.lib")
    with pytest.raises(BenchError, match="can't be read"):
        flowbench.routed_leakage(tmp_path / "none.v", tmp_path / "view.lib")
    (tmp_path / "6_final.v").write_text(ROUTED)
    with pytest.raises(BenchError, match="Liberty view can't be read"):
        flowbench.routed_leakage(tmp_path / "6_final.v", tmp_path / "none.lib")


def test_failed_gate_level_run_fails_the_bench(tmp_path):
    results = json.loads((CASES / "logic_locked_trace.json").read_text())
    results[0]["passed"] = False
    results[0]["checks"][1]["passed"] = False
    (tmp_path / "results.json").write_text(json.dumps(results))
    with pytest.raises(BenchError, match="a whole window in lock read 1,024"):
        flowbench.gate_run_figures(tmp_path)
    (tmp_path / "results.json").write_text((CASES / "logic_locked_trace.json").read_text())
    assert flowbench.gate_run_figures(tmp_path) == {"gate_lock_us": 2.8, "gate_monitor_count": 1024,
                                                   "gate_mode_cases": 3, "gate_mode_failures": 0}


def test_gate_level_mode_cases_that_fail_or_are_missing_count(tmp_path, capsys):
    results = json.loads((CASES / "logic_locked_trace.json").read_text())
    results[1]["passed"] = False
    results[1]["checks"][0]["passed"] = False
    (tmp_path / "results.json").write_text(json.dumps(results))
    assert flowbench.gate_run_figures(tmp_path)["gate_mode_failures"] == 1
    assert "gate-level case ss_reference_loss: FAIL" in capsys.readouterr().out
    (tmp_path / "results.json").write_text(json.dumps(results[:1]))
    figures = flowbench.gate_run_figures(tmp_path)
    assert figures["gate_mode_cases"] == 3 and figures["gate_mode_failures"] == 3


def test_figures_print_without_exponents():
    assert flowbench.describe("route_violations", 0) == "route_violations = 0"
    assert flowbench.describe("setup_slack_slow_ns", -0.3804) == "setup_slack_slow_ns = -0.380"
    assert flowbench.describe("core_area_um2", 28010.6) == "core_area_um2 = 28011"


@pytest.fixture
def gate_work(tmp_path, monkeypatch):
    """A run folder whose gate-level simulation gives ICARUS_RECORD."""
    from essaline import logicbench

    def simulated(netlist, folder):
        Path(folder).mkdir(parents=True, exist_ok=True)
        target = Path(folder) / "ctrl_gate_locked.vcd"
        target.write_text(ICARUS_RECORD)
        return target

    monkeypatch.setattr(logicbench, "gate_locked_vcd", simulated)
    return tmp_path


def fake_openroad(flow_home, script):
    binary = flow_home.parent / "tools" / "install" / "OpenROAD" / "bin" / "openroad"
    binary.parent.mkdir(parents=True)
    binary.write_text("#!/bin/sh\n" + script)
    binary.chmod(0o755)


def test_power_step_runs_openroad_on_the_bits(gate_work, monkeypatch):
    flow_home = gate_work / "orfs" / "flow"
    fake_openroad(flow_home, 'grep -c "^\\$var" "$CTRL_GATE_BITS" > "$CTRL_LOCKED_POWER"\n')
    monkeypatch.setenv("FLOW_HOME", str(flow_home))
    record = flowbench.gate_level_power(gate_work)
    assert record["bits"] == 7
    report = gate_work / "reports" / flowbench.STAGE_PATH / flowbench.LOCKED_REPORT
    assert report.read_text() == "7\n"


def test_power_step_that_can_not_run_fails(gate_work, monkeypatch):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    with pytest.raises(BenchError, match="FLOW_HOME is not set"):
        flowbench.gate_level_power(gate_work)
    flow_home = gate_work / "orfs" / "flow"
    monkeypatch.setenv("FLOW_HOME", str(flow_home))
    with pytest.raises(BenchError, match="OpenROAD .* is missing"):
        flowbench.gate_level_power(gate_work)
    fake_openroad(flow_home, 'echo "Error: read_vcd failed"\nexit 1\n')
    with pytest.raises(BenchError, match="(?s)power step failed \\(exit 1\\).*read_vcd failed"):
        flowbench.gate_level_power(gate_work)


def test_gate_level_record_of_the_wrong_length_fails(gate_work, monkeypatch):
    from essaline import logicbench

    def short(netlist, folder):
        Path(folder).mkdir(parents=True, exist_ok=True)
        target = Path(folder) / "short.vcd"
        target.write_text(ICARUS_RECORD.replace("#20480000", "#10240001"))
        return target

    monkeypatch.setattr(logicbench, "gate_locked_vcd", short)
    with pytest.raises(BenchError, match="gate-level locked-state VCD lasts 10.240 us"):
        flowbench.gate_level_power(gate_work)


def test_gate_level_simulation_without_a_netlist_fails(tmp_path):
    with pytest.raises(BenchError, match="can't be simulated: the netlist .*6_final.v is missing"):
        flowbench.gate_level_power(tmp_path)
