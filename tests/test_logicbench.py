import json
import random
import re
from pathlib import Path

import pytest

from essaline import logicbench
from essaline.spice import BenchError

CASES = Path(__file__).parent / "cases"
SS = CASES / "logic_ss.json"


@pytest.fixture
def ss():
    return logicbench.load_parameters(SS)


def test_divider_ratio_follows_the_divider():
    assert [logicbench.divider_ratio(code) for code in range(4, 9)] == [4, 5, 6, 7, 8]
    assert logicbench.divider_ratio(0b1011) == 8
    assert logicbench.divider_ratio(0b0011) == 7


def test_trial_count_at_the_preset(ss):
    # band 7 at 0.855 V is 590 + 0.55 * 120 = 656 MHz, 82 MHz after the divider
    assert logicbench.trial_count(ss, 7, 8) == pytest.approx(26.24, abs=0.01)
    assert logicbench.trial_count(ss, 7, 4) == pytest.approx(52.48, abs=0.02)
    assert logicbench.trial_count(ss, 0, 8) < logicbench.trial_count(ss, 1, 8)


def test_code7_count(ss):
    params = logicbench.with_code7_count(ss, 26)
    assert logicbench.trial_count(params, 7, 8) == pytest.approx(26.0, abs=1e-6)
    assert ss["tuning"]["7"][5] == 590e6


def test_out_of_reach_caps_the_top_band(ss):
    for shortfall in (0.02, 0.05):
        params = logicbench.out_of_reach(ss, shortfall)
        top = logicbench.band_frequency(params, 7, 1.2)
        assert top == pytest.approx(800e6 * (1 - shortfall))
        assert max(params["tuning"]["7"]) == pytest.approx(top)
        assert logicbench.band_frequency(params, 7, 1.5) == pytest.approx(top)
        assert logicbench.band_frequency(params, 7, 1.0) < top


def test_parameters_missing_or_garbled(tmp_path, ss):
    with pytest.raises(BenchError):
        logicbench.load_parameters(tmp_path / "none.json")
    with pytest.raises(BenchError):
        logicbench.load_parameters(CASES / "logic_results_garbled.json")
    del ss["tuning"]
    path = tmp_path / "short.json"
    path.write_text(json.dumps(ss))
    with pytest.raises(BenchError):
        logicbench.load_parameters(path)


def test_results_follow_the_expected_order():
    for expected in (["forced_0.97", "ff_cold_n4"], ["ff_cold_n4", "forced_0.97"]):
        results = logicbench.read_results(CASES / "logic_results.json", expected)
        assert [r["name"] for r in results] == expected
        assert {r["name"]: r["passed"] for r in results} == {"forced_0.97": True,
                                                             "ff_cold_n4": False}


def test_a_case_without_a_result_fails():
    results = logicbench.read_results(CASES / "logic_results.json",
                                      ["forced_0.97", "ss_reference_loss"])
    assert results[0]["passed"]
    assert not results[1]["passed"]
    assert results[1]["error"] == "the case did not run"


def test_results_missing_or_garbled(tmp_path):
    for path in (tmp_path / "none.json", CASES / "logic_results_garbled.json",
                 CASES / "logic_results_no_verdict.json"):
        with pytest.raises(BenchError):
            logicbench.read_results(path, ["forced_0.97"])


def test_unknown_outputs_line():
    assert logicbench.parse_unknown_outputs("x\nunknown_outputs = 3\n") == 3
    assert logicbench.parse_unknown_outputs("unknown_outputs = 0\n") == 0
    for log in ("", "unknown_outputs = \n", "unknown_outputs = 1\nunknown_outputs = 0\n"):
        with pytest.raises(BenchError):
            logicbench.parse_unknown_outputs(log)


def test_reset_test_without_icarus_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(logicbench.shutil, "which", lambda tool: None)
    with pytest.raises(BenchError):
        logicbench.reset_test(tmp_path)


def test_reset_test_that_does_not_compile_fails(tmp_path, monkeypatch):
    if logicbench.shutil.which("iverilog") is None:
        pytest.fail("iverilog is not on PATH")
    monkeypatch.setattr(logicbench, "RESET_BENCH", CASES / "logic_broken_tb.sv")
    with pytest.raises(BenchError):
        logicbench.reset_test(tmp_path)


def test_reset_test_passes_on_the_rtl(tmp_path):
    assert logicbench.reset_test(tmp_path) == 0


def output_ports():
    """ctrl's output ports and their widths, in the order of the port list."""
    ports = re.findall(r"^\s*output\s+logic\s*(?:\[(\d+):0\])?\s*(\w+)",
                       logicbench.RTL.read_text(), re.MULTILINE)
    return [(name, int(high or 0) + 1) for high, name in ports]


def test_reset_test_watches_every_output():
    text = logicbench.RESET_BENCH.read_text()
    watched = re.search(r"assign outputs = \{([^}]*)\};", text).group(1)
    width = int(re.search(r"logic \[(\d+):0\] outputs;", text).group(1)) + 1
    ports = output_ports()
    assert "refon" in dict(ports)
    assert sorted(name.strip() for name in watched.split(",")) == sorted(dict(ports))
    assert width == sum(dict(ports).values())


def cosim_bits():
    """The bits of ctrl_cosim's dout from the top down, buses split into their bits."""
    text = (logicbench.ROOT / "rtl" / "ctrl_cosim.sv").read_text()
    width = int(re.search(r"output\s+logic\s*\[(\d+):0\]\s*dout", text).group(1)) + 1
    names = [name.strip() for name in re.search(r"assign dout = \{([^}]*)\};", text).group(1).split(",")]
    widths = dict(output_ports())
    bits = [f"{name}{bit}" if widths[name] > 1 else name
            for name in names for bit in reversed(range(widths[name]))]
    assert len(bits) == width
    return bits


def test_cosim_decks_take_the_outputs_in_the_wrapper_order():
    bits = cosim_bits()
    assert bits[:6] == ["lock", "en", "preset", "pd", "pdph", "refon"]

    deck = re.sub(r"\n\+", " ", (logicbench.ROOT / "benches" / "lock_logic.sp").read_text())
    ports = re.search(r"^\.subckt lock_logic (.*)$", deck, re.MULTILINE).group(1).split()
    assert ports == ["rst_n", "refi", "fb", "q", *bits, "vdd", "vss"]
    driven = re.search(r"^adut \[[^]]*\]\s*\[([^]]*)\] lock_ctrl", deck, re.MULTILINE).group(1)
    assert driven.split() == [f"~{bit}_d" for bit in bits]
    for bit in bits:
        assert re.search(rf"^x{bit} {bit}b {bit} vdd vss lock_driver$", deck, re.MULTILINE), bit

    load = (logicbench.BENCH_DIR / "cosim_load.sp").read_text()
    driven = re.search(r"^adut \[[^]]*\]\s*\[([^]]*)\] ctrl", load, re.MULTILINE).group(1)
    names = [name.removeprefix("d_") for name in driven.split()]
    assert [re.sub(r"^b(\d)$", r"band\1", name) for name in names] == bits


def test_case_lists(tmp_path):
    forced = logicbench.forced_cases()
    assert len(forced) == 16
    ratios = sorted(case["ratio"] for case in forced if case["kind"] == "forced")
    assert ratios[0] == 0.5 and ratios[-1] == 2.0
    assert sum(case.get("expect") == "hold" for case in forced) == 5

    loop = logicbench.loop_cases("ss", SS, tmp_path)
    assert len(loop) == 15
    assert sorted(case["n"] for case in loop if case["kind"] == "cold" and "code7_count" not in case) \
        == [4, 5, 6, 7, 8]
    short = [case for case in loop if case["kind"] == "reach"]
    assert len(short) == 2
    for case in short:
        params = logicbench.load_parameters(case["params"])
        assert logicbench.band_frequency(params, 7, 1.2) < 800e6
    kinds = {case["name"]: case["kind"] for case in loop}
    assert kinds["ss_monitor_in_lock"] == "lock_monitor"
    assert kinds["ss_power_down"] == "power_down"
    assert kinds["ss_release"] == "release"
    routes = {case["name"]: case.get("route") for case in loop if case["kind"] == "power_down"}
    assert routes == {"ss_power_down": None, "ss_power_down_reset": "reset"}


def test_run_without_verilator_fails(tmp_path, monkeypatch):
    import cocotb_tools.runner as runner_module
    monkeypatch.setattr(runner_module.shutil, "which", lambda tool: None)
    with pytest.raises(BenchError):
        logicbench.run_cases(logicbench.forced_cases()[:1], tmp_path)


@pytest.fixture
def no_simulator(monkeypatch):
    def broken(*args):
        raise BenchError("no simulator")

    monkeypatch.setattr(logicbench, "reset_test", broken)
    monkeypatch.setattr(logicbench, "run_cases", broken)


def test_bench_that_can_not_run_exits_non_zero(tmp_path, no_simulator, capsys):
    assert logicbench.main(["--folder", str(tmp_path), "--only", "forced"]) == 1
    out = capsys.readouterr().out
    assert "cases = 15" in out and "failures = 15" in out
    assert "unknown_outputs" not in out
    assert "monitor_failures" not in out


def test_monitor_cases_that_can_not_run_count_as_failed(tmp_path, no_simulator, capsys):
    assert logicbench.main(["--folder", str(tmp_path), "--only", "monitor"]) == 1
    out = capsys.readouterr().out
    # the closed-loop monitor cases count with the other cases
    assert "cases = 12" in out and "failures = 2" in out and "monitor_failures = 10" in out


def test_monitor_case_list():
    cases = {case["name"]: case for case in logicbench.monitor_cases()}
    assert len(cases) == 10
    assert len({case["seed"] for case in cases.values()}) == 10
    hold = cases.pop("monitor_disabled_holds")
    assert hold["kind"] == "monitor_hold" and hold["ratio"] == 0.99 and hold["windows"] == 3
    assert all(case["kind"] == "monitor" for case in cases.values())
    flagged = sorted(case["ratio"] for case in cases.values() if case["flag"])
    assert flagged == [0.0, 0.99, 1.01, 2.5]
    passed = sorted(case["ratio"] for case in cases.values() if not case["flag"] and case["ratio"] != 1)
    assert passed == [0.995, 1.005]
    assert cases["monitor_early_100ps"]["lead_ps"] == 100 and cases["monitor_early_100ps"]["early"]
    assert cases["monitor_late_100ps"]["lead_ps"] == -100
    assert cases["monitor_late_100ps"]["early"] is False
    assert abs(100 - logicbench.SAMPLER_OFFSET_PS) > logicbench.SAMPLER_RANDOM_PS


def test_expected_count():
    assert logicbench.expected_count(1.0) == 1024
    assert logicbench.expected_count(0.99) == pytest.approx(1013.76)
    assert logicbench.expected_count(1.01) == pytest.approx(1034.24)
    assert logicbench.expected_count(2.5) == 2047
    assert logicbench.expected_count(0.0) == 0


def test_monitor_failures_counted_apart():
    names = ["monitor_slow_1pct", "monitor_fast_1pct", "monitor_early_100ps",
             "monitor_late_100ps"]
    for expected in (["forced_0.97"] + names, names[::-1] + ["forced_0.97"]):
        results = logicbench.read_results(CASES / "logic_monitor_results.json", expected)
        # a passed verdict without its count, or with the count as text, fails
        assert logicbench.tally(results, names) == (1, 3)
    results = logicbench.read_results(CASES / "logic_monitor_results.json", names[:2])
    assert logicbench.tally(results, names[:1]) == (1, 0)
    assert logicbench.tally(results, []) == (1, None)


def test_missing_monitor_result_fails():
    names = ["monitor_slow_1pct", "monitor_no_clock"]
    results = logicbench.read_results(CASES / "logic_monitor_results.json", names)
    assert logicbench.tally(results, names) == (0, 1)
    with pytest.raises(BenchError):
        logicbench.tally(results[:1], names)


def test_sampler_decision_follows_the_lead():
    generator = random.Random(1)

    def decide(lead_ps, offset_ps=8.9, random_ps=6.0):
        # fb rises lead_ps before the reference edge at 100 ns
        return logicbench.sampler_decision(100_000, 100_000 - lead_ps, 10_000, offset_ps,
                                           random_ps, generator)

    assert decide(100) == (1, False)
    assert decide(-100) == (0, False)
    assert decide(15) == (1, False) and decide(2) == (0, False)
    assert decide(100, offset_ps=120) == (0, False)
    assert decide(-100, offset_ps=-120) == (1, False)

    # fb falls half a period after it rises, so a lead near 5 ns is a late edge
    assert decide(4_990) == (1, False) and decide(5_020) == (0, False)
    assert decide(5_009)[1] and decide(9)[1] and not decide(16)[1]
    draws = [decide(9)[0] for _ in range(400)]
    assert 150 < sum(draws) < 250


def test_logic_parameters_carry_the_pull_down():
    from essaline.model import LoopParameters
    for path in logicbench.PARAMETERS.values():
        params = LoopParameters.from_json(path)
        assert params.pulldown_r == 2e3
        assert "pull-down" in params.source


def test_every_simulator_reads_the_clock_gate():
    assert [path.name for path in logicbench.SOURCES] == ["clock_gate.sv", "ctrl.sv"]


def test_edge_decision_follows_the_divided_edges():
    generator = random.Random(1)

    def decide(changes, offset_ps=8.9, random_ps=6.0):
        return logicbench.edge_decision(100_000, changes, offset_ps, random_ps, generator)

    # fb rose 100 ps before the reference edge, or rises 100 ps after it
    assert decide([(90_000, 1), (95_000, 0), (99_900, 1)]) == (1, False)
    assert decide([(95_000, 1), (99_900, 0), (100_100, 1)]) == (0, False)
    assert decide([(95_000, 0), (100_100, 1)]) == (0, False)
    assert decide([]) == (0, False)

    # the offset sits on the early side: a 2 ps lead reads late, 15 ps early
    assert decide([(99_998, 1)]) == (0, False)
    assert decide([(99_985, 1)]) == (1, False)
    assert decide([(100_010, 1)]) == (0, False)
    assert decide([(100_010, 1)], offset_ps=-20) == (1, False)
    assert decide([(99_991, 1)])[1] and decide([(99_991, 0)])[1]
    draws = [decide([(99_991, 1)])[0] for _ in range(400)]
    assert 150 < sum(draws) < 250


def test_edge_decision_garbled_changes_fail():
    generator = random.Random(1)
    for changes in ([(99_000, 1), (98_000, 0)], [(99_000, 2)], [(99_000, None)]):
        with pytest.raises(ValueError):
            logicbench.edge_decision(100_000, changes, 8.9, 6.0, generator)


VCD = """$date today $end
$timescale 1ps $end
$scope module TOP $end
 $scope module ctrl $end
  $var wire 1 ! refi $end
  $var wire 3 " band [2:0] $end
  $var wire 1 # lock $end
 $upscope $end
$upscope $end
$enddefinitions $end
#0
$dumpvars
0!
b000 "
0#
$end
#100
1!
b111 "
#200
0!
1#
#300
1!
#400
0!
b101 "
#500
1!
"""


def test_cut_vcd_known_answer(tmp_path):
    source = tmp_path / "dump.vcd"
    source.write_text(VCD)
    target = logicbench.cut_vcd(source, tmp_path / "cut.vcd", 200, 400)
    text = target.read_text()
    header, body = text.split("$enddefinitions $end\n")
    assert header == VCD.split("$enddefinitions $end\n")[0]
    assert body.split() == ["#0", "$dumpvars", "0!", "b111", '"', "1#", "$end",
                            "#100", "1!", "#200"]


def test_cut_vcd_from_the_first_time(tmp_path):
    source = tmp_path / "dump.vcd"
    source.write_text(VCD)
    body = logicbench.cut_vcd(source, tmp_path / "cut.vcd", 0, 500).read_text()
    body = body.split("$enddefinitions $end\n")[1].split()
    assert body[:7] == ["#0", "$dumpvars", "0!", "b000", '"', "0#", "$end"]
    assert body[-3:] == ["b101", '"', "#500"]


@pytest.mark.parametrize("change, start, end", [
    (("$enddefinitions $end", "$enddefinitions"), 200, 400),
    (("$enddefinitions $end", ""), 200, 400),
    (("1#\n", "1$\n"), 200, 400),
    (("#300", "#3x0"), 200, 400),
    (("#300", "#150"), 200, 400),
    (("b101 \"", "b101"), 200, 600),
    (("0#\n$end", "$end"), 150, 400),
    (("#400\n", "#400\n$dumpoff\n"), 200, 450),
    (("", ""), 200, 600),
    (("", ""), 400, 400),
    (("", ""), 200.5, 400),
])
def test_cut_vcd_garbled_or_short_fails(tmp_path, change, start, end):
    source = tmp_path / "dump.vcd"
    source.write_text(VCD.replace(*change) if change[0] else VCD)
    with pytest.raises(BenchError):
        logicbench.cut_vcd(source, tmp_path / "cut.vcd", start, end)
    with pytest.raises(BenchError):
        logicbench.cut_vcd(tmp_path / "none.vcd", tmp_path / "cut.vcd", 0, 100)


def test_locked_vcd_without_lock_fails(tmp_path, monkeypatch):
    failed = {"name": "locked_trace", "passed": False, "figures": {}, "error": None,
              "checks": [{"check": "lock declared", "passed": False}]}
    monkeypatch.setattr(logicbench, "run_cases", lambda cases, folder, waves: [failed])
    with pytest.raises(BenchError, match="lock declared"):
        logicbench.locked_vcd(tmp_path)


def test_locked_vcd_without_verilator_fails(tmp_path, monkeypatch):
    import cocotb_tools.runner as runner_module
    monkeypatch.setattr(runner_module.shutil, "which", lambda tool: None)
    with pytest.raises(BenchError):
        logicbench.locked_vcd(tmp_path)


def icarus_shaped(text):
    """The same record with the comment Icarus writes after the header, and one in the header."""
    text = text.replace("$enddefinitions $end\n",
                        "$enddefinitions $end\n$comment Show the parameter values. $end\n")
    return text.replace("$timescale", "$comment no $var and no $enddefinitions here $end\n$timescale")


def test_cut_vcd_skips_comments(tmp_path):
    source = tmp_path / "dump.vcd"
    source.write_text(icarus_shaped(VCD))
    body = logicbench.cut_vcd(source, tmp_path / "cut.vcd", 200, 400).read_text()
    body = body.split("$enddefinitions $end\n")[1]
    assert body.split() == ["#0", "$dumpvars", "0!", "b111", '"', "1#", "$end",
                            "#100", "1!", "#200"]
    # a comment among the changes is dropped too
    source.write_text(VCD.replace("#300\n", "#300\n$comment a note $end\n"))
    body = logicbench.cut_vcd(source, tmp_path / "cut.vcd", 200, 400).read_text()
    assert "note" not in body and body.split()[-3:] == ["#100", "1!", "#200"]


def test_cut_vcd_comment_without_end_fails(tmp_path):
    source = tmp_path / "dump.vcd"
    source.write_text(VCD.replace("#500\n", "$comment Show the parameter values.\n#500\n"))
    with pytest.raises(BenchError, match="comment without \\$end"):
        logicbench.cut_vcd(source, tmp_path / "cut.vcd", 200, 500)
    source.write_text(VCD.replace("$enddefinitions $end", "$comment $enddefinitions"))
    with pytest.raises(BenchError, match="no \\$enddefinitions"):
        logicbench.cut_vcd(source, tmp_path / "cut.vcd", 200, 400)


def test_vcd_command_swaps_the_dumper():
    command = ["vvp", "-m", "cocotbvpi_icarus", "sim.vvp", "+vcd=dump.vcd", "-none"]
    assert logicbench.vcd_command(command) == command[:-1] + ["-vcd"]
    for broken in (command[:-1], command[:-1] + ["-fst"], command + ["-none"]):
        with pytest.raises(BenchError, match="-none"):
            logicbench.vcd_command(broken)


LOCKED_TRACE = CASES / "logic_locked_trace.json"


def test_locked_trace_figures():
    result = logicbench.read_results(LOCKED_TRACE, ["locked_trace"])[0]
    figures = logicbench.checked_trace(result, "t")
    assert figures["count"] == 1024
    assert figures["trace_end_ps"] - figures["trace_start_ps"] == 2048 * logicbench.PERIOD_PS


def test_failed_or_partial_locked_trace_fails():
    result = logicbench.read_results(LOCKED_TRACE, ["locked_trace"])[0]
    failed = json.loads(json.dumps(result))
    failed["passed"] = False
    failed["checks"][2]["passed"] = False
    with pytest.raises(BenchError, match="gate run failed: lock held and no restart"):
        logicbench.checked_trace(failed, "gate")
    for key in ("trace_start_ps", "count"):
        partial = json.loads(json.dumps(result))
        del partial["figures"][key]
        with pytest.raises(BenchError, match=f"gave no {key}"):
            logicbench.checked_trace(partial, "gate")
    partial["figures"]["count"] = "1024"
    with pytest.raises(BenchError, match="gave no count"):
        logicbench.checked_trace(partial, "gate")


def test_locked_trace_read_from_its_folder(tmp_path):
    with pytest.raises(BenchError, match="can't be read"):
        logicbench.read_locked_trace(tmp_path, "gate")
    (tmp_path / "results.json").write_text("[]")
    with pytest.raises(BenchError, match="the case did not run"):
        logicbench.read_locked_trace(tmp_path, "gate")
    (tmp_path / "results.json").write_text(LOCKED_TRACE.read_text())
    assert logicbench.read_locked_trace(tmp_path, "gate")["lock_us"] == 2.8


def test_cell_models_missing_fail(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(BenchError, match="PDK_ROOT is not set"):
        logicbench.cell_models()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(BenchError, match="primitives.v.*are missing"):
        logicbench.cell_models()


class BuiltRunner:
    def __init__(self):
        self.built = {}

    def build(self, **arguments):
        self.built = arguments


def test_gate_level_run(tmp_path, monkeypatch):
    netlist = tmp_path / "6_final.v"
    with pytest.raises(BenchError, match="netlist .* is missing"):
        logicbench.gate_locked_vcd(netlist, tmp_path / "gate")
    netlist.write_text("module ctrl; endmodule\n")

    runner = BuiltRunner()
    monkeypatch.setattr(logicbench, "_gate_runner", lambda: runner)
    monkeypatch.setattr(logicbench, "cell_models", lambda: [tmp_path / "cells.v"])
    passed = logicbench.read_results(LOCKED_TRACE, ["locked_trace"])[0]
    passed["figures"].update(trace_start_ps=200, trace_end_ps=400)

    def run(runner, cases, folder, plusargs):
        assert [case["kind"] for case in cases] == ["locked_trace", "loss", "power_down", "power_down"]
        assert [case["name"] for case in cases[1:]] == list(logicbench.GATE_MODE_CASES)
        dump = plusargs[0].removeprefix("+vcd=")
        Path(dump).write_text(icarus_shaped(VCD))
        return [passed]

    monkeypatch.setattr(logicbench, "_run_built", run)
    cut = logicbench.gate_locked_vcd(netlist, tmp_path / "gate")
    assert cut.name == logicbench.GATE_VCD_NAME
    assert cut.read_text().split("$enddefinitions $end\n")[1].split()[-1] == "#200"
    assert runner.built["defines"] == {"FUNCTIONAL": 1, "UNIT_DELAY": "#1"}
    assert runner.built["build_args"] == ["-s", "gate_dump"]
    assert runner.built["sources"][-2:] == [netlist.resolve(), logicbench.GATE_DUMP]

    passed["passed"] = False
    passed["checks"][0]["passed"] = False
    with pytest.raises(BenchError, match="locked before the monitor is enabled"):
        logicbench.gate_locked_vcd(netlist, tmp_path / "gate")


def test_gate_dump_writes_the_top_level_nets():
    text = logicbench.GATE_DUMP.read_text()
    assert "module gate_dump" in text and "$dumpvars(1, ctrl)" in text


def run_gray_bench(tmp_path, rtl):
    if logicbench.shutil.which("iverilog") is None:
        pytest.fail("iverilog is not on PATH")
    image = tmp_path / "gray.vvp"
    compiled = logicbench.subprocess.run(
        ["iverilog", "-g2012", "-o", str(image), str(logicbench.BENCH_DIR / "gray_tb.sv"),
         str(rtl), str(logicbench.ROOT / "rtl" / "clock_gate.sv")], capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stderr
    run = logicbench.subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True,
                                    timeout=120)
    figures = dict(line.split(" = ") for line in run.stdout.splitlines() if " = " in line)
    return {key: int(value) for key, value in figures.items()}


def test_divided_edge_count_steps_once_an_edge_and_recovers(tmp_path):
    figures = run_gray_bench(tmp_path, logicbench.RTL)
    assert figures == {"steps": 599, "bad_steps": 0, "wide_steps": 0}


def test_gray_bench_sees_a_low_bit_that_does_not_recover(tmp_path):
    # the lowest bit as a free toggle keeps a flipped bit for good
    source = logicbench.RTL.read_text()
    line = "else        gray_low <= !high_parity;"
    assert source.count(line) == 1
    free = tmp_path / "ctrl_free.sv"
    free.write_text(source.replace(line, "else        gray_low <= !gray_low;"))
    figures = run_gray_bench(tmp_path, free)
    assert figures["steps"] == 599 and figures["bad_steps"] > 100
