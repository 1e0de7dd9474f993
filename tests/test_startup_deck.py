"""The start-up bench's measures, run on sources with known waveforms in place of the circuit."""

import re
import subprocess
from pathlib import Path

import pytest

DECK = Path(__file__).resolve().parent.parent / "benches" / "startup.sp"
LEVEL = 0.905

# Spikes between the count windows, which a shifted window would pick up.
# vctrl is also 50 mV low at 0.20 us, before the first window.
GAPS = [(0.60, 0.030), (1.00, -0.040)]


def control_block():
    text = DECK.read_text()
    found = re.search(r"^\.control\n.*?^\.endc\n", text, re.MULTILINE | re.DOTALL)
    assert found, "no .control block in the start-up deck"
    return found.group(0)


def pwl(points):
    return "pwl(" + " ".join(f"{t:.6g}u {v:.6g}" for t, v in sorted(points)) + ")"


def vctrl_points(windows):
    """vctrl at the level, with a gap spike and given excursions (time, volts off the level) in each window."""
    points = [(0.0, 0.0), (0.20, LEVEL - 0.050), (0.23, LEVEL)]
    for time, offset in GAPS:
        points += [(time - 0.03, LEVEL), (time, LEVEL + offset), (time + 0.03, LEVEL)]
    for time, offset in windows:
        points += [(time - 0.01, LEVEL), (time, LEVEL + offset), (time + 0.01, LEVEL)]
    # release: a dip of 15 mV, then 1.5 mV below the level
    points += [(1.361, LEVEL), (1.37, LEVEL - 0.015), (1.5, LEVEL - 0.0015), (2.0, LEVEL - 0.0015)]
    return points


def stand_in(windows, with_vz=True):
    vz = ["vz vz 0 pwl(0 0 1.3u 0.9046 2u 0.9046)", "rz vz vctrl 1g"] if with_vz else ["rz vctrl 0 1g"]
    lines = [
        "start-up bench measures on known waveforms",
        ".param vdd=1.8",
        "vdd vdd 0 {vdd}",
        "vdds vdds 0 {vdd}",
        "idds vdds 0 600u",
        f"vlevel level 0 {LEVEL}",
        f"vctrl vctrl 0 {pwl(vctrl_points(windows))}",
        ".subckt standin vctrl", *vz, ".ends standin",
        "xlpf vctrl standin",
        "vleaklo leaklo 0 0.7",
        "ileaklo 0 leaklo 2n",
        "vleakhi leakhi 0 1.2",
        "ileakhi leakhi 0 3n",
        "vsuplo suplo 0 {vdd}",
        "isuplo suplo 0 4n",
        "vsuphi suphi 0 {vdd}",
        "isuphi suphi 0 6n",
        control_block(),
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run(tmp_path, deck):
    (tmp_path / "deck.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True,
                            timeout=60)
    log = result.stdout + result.stderr
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)\s*$", log, re.MULTILINE)}, log


# excursions (time in us, volts off the level) and the sags they give, worst first and last
CASES = [
    ([(0.30, -0.003), (0.80, 0.002), (0.70, -0.0007), (1.20, -0.001), (1.30, 0.0005)], (3.0, 2.0, 1.0, 3.0)),
    ([(0.30, 0.001), (0.80, -0.002), (1.20, 0.004), (1.30, -0.0025)], (1.0, 2.0, 4.0, 4.0)),
]


@pytest.mark.parametrize("windows, sags", CASES)
def test_sag_per_window_and_worst(tmp_path, windows, sags):
    figures, log = run(tmp_path, stand_in(windows))
    found = tuple(figures.get(name) for name in ("sag1_mv", "sag2_mv", "sag3_mv", "sag_mv"))
    assert found == pytest.approx(sags, abs=1e-3), log


def test_level_release_and_currents(tmp_path):
    figures, log = run(tmp_path, stand_in([(0.30, -0.003)]))
    assert figures["preset_v"] == pytest.approx(LEVEL), log
    assert figures["preset_error_mv"] == pytest.approx(5.0, abs=1e-3)
    assert figures["release_c1_error_mv"] == pytest.approx(-0.4, abs=1e-3)
    assert figures["release_step_mv"] == pytest.approx(-1.5, abs=1e-3)
    assert figures["release_peak_mv"] == pytest.approx(15.0, abs=1e-3)
    assert figures["preset_supply_ua"] == pytest.approx(600.0, rel=1e-4)
    # into vctrl is positive
    assert figures["leak_0p70_na"] == pytest.approx(2.0, rel=1e-4)
    assert figures["leak_1p20_na"] == pytest.approx(-3.0, rel=1e-4)
    assert figures["released_supply_na"] == pytest.approx(5.0, rel=1e-4)


def test_missing_filter_node_gives_no_sag(tmp_path):
    figures, log = run(tmp_path, stand_in([(0.30, -0.003)], with_vz=False))
    assert "sag_mv" not in figures
    assert "error" in log.lower()
