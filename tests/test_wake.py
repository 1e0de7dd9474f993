"""The wake bench's measures: lowest node, time below a level, the ring's swing, the phases and the drivers' sequence."""

import numpy as np
import pytest

from essaline import powerdown, wake
from essaline.spice import BenchError

VDD = 1.8
STEP = 0.1e-9


def record(dip_node=None, dip=-0.3, dip_at=100e-9, dip_width=10e-9, vring_low=0.1, phase_early=None):
    """Waves of a clean wake: the ring starts at 60 ns with 1 V of swing, vring settles to 1.1 V."""
    time = np.arange(0, wake.RELEASE + wake.AFTER, STEP)
    running = time > 60e-9
    waves = {}
    for k, node in enumerate(wake.RING):
        ring = 0.5 + 0.5 * np.sin(2 * np.pi * 600e6 * time - k * np.pi / 4)
        waves[node] = np.where(running, ring, 0.18)
    waves[wake.VRING] = np.where(running, 1.1, 0.18)
    waves[wake.VRING][(time > 40e-9) & (time < 45e-9)] = vring_low
    if dip_node is not None:
        inside = np.abs(time - dip_at) <= dip_width / 2
        waves[dip_node] = np.where(inside, dip, waves[dip_node])
    for k, node in enumerate(wake.PHASES):
        phase = np.where(np.sin(2 * np.pi * 600e6 * time - k * np.pi / 4) > 0, VDD, 0.0)
        waves[node] = np.where(time > wake.RELEASE + 2e-9, phase, 0.0)
    if phase_early is not None:
        waves[phase_early] = np.where((time > 150e-9) & (time < 151e-9), VDD, waves[phase_early])
    waves["pd"] = np.where(time < wake.WAKE + 0.2e-9, VDD, 0.0)
    waves["preset"] = np.where(time < wake.WAKE + 0.2e-9, 0.0, VDD)
    waves["pdph"] = np.where(time < wake.RELEASE + 1e-9, VDD, 0.0)
    # refi rests low until the first reference edge after the write, at 15 ns
    waves["refi"] = np.where((time > 15e-9) & ((time - 15e-9) % 10e-9 < 5e-9), VDD, 0.0)
    waves[wake.VCTRL] = np.where(time > wake.WAKE, 0.9, 0.0)
    return time, waves


def cycle_record(push=0.0):
    """Waves of a whole cycle: a wake, power-down from the running ring, and a second wake.

    push raises every ring node by that much for 2 ns after the entry.
    """
    shift = wake.SLEEP + wake.DOWN - wake.WAKE
    time = np.arange(0, wake.RELEASE + shift + wake.AFTER, STEP)
    first, _ = record()
    later = time - shift
    awake = (time < wake.SLEEP) | (time >= wake.SLEEP + wake.DOWN)
    local = np.where(time < wake.SLEEP, time, later)
    running = awake & (local > 60e-9)
    waves = {}
    for k, node in enumerate(wake.RING):
        ring = 0.5 + 0.5 * np.sin(2 * np.pi * 600e6 * time - k * np.pi / 4)
        waves[node] = np.where(running, ring, 0.18)
        waves[node][(time >= wake.SLEEP) & (time < wake.SLEEP + 2e-9)] += push
    waves[wake.VRING] = np.where(running, 1.1, 0.18)
    for k, node in enumerate(wake.PHASES):
        phase = np.where(np.sin(2 * np.pi * 600e6 * time - k * np.pi / 4) > 0, VDD, 0.0)
        waves[node] = np.where(awake & (local > wake.RELEASE + 2e-9), phase, 0.0)
    waves["pd"] = np.where(awake & (local > wake.WAKE + 0.2e-9), 0.0, VDD)
    waves["preset"] = VDD - waves["pd"]
    waves["pdph"] = np.where(awake & (local > wake.RELEASE + 1e-9), 0.0, VDD)
    # refi restarts 5 ns before each wake, after the write and before pd falls
    waves["refi"] = np.where(awake & (local > 14.9e-9) & ((time - 15e-9) % 10e-9 < 5e-9), VDD, 0.0)
    waves[wake.VCTRL] = np.where(awake & (local > wake.WAKE), 0.9,
                                 np.where(time >= wake.SLEEP, 0.9 * np.exp(-(time - wake.SLEEP) / 100e-9), 0.0))
    return time, waves


def test_lowest_node_and_its_time():
    time, waves = record("xpll.p5", dip=-0.3, dip_at=100e-9)
    result = wake.figures(time, waves, VDD)
    assert result["lowest_v"] == pytest.approx(-0.3)
    assert result["ring_lowest_node"] == "xpll.p5"
    assert result["ring_lowest_ns"] == pytest.approx(95, abs=0.2)
    assert result["vring_lowest_v"] == pytest.approx(0.1)


def test_lowest_is_the_worst_of_ring_and_vring_in_both_orders():
    time, waves = record("xpll.p2", dip=-0.1, vring_low=-0.25)
    assert wake.figures(time, waves, VDD)["lowest_v"] == pytest.approx(-0.25)
    time, waves = record("xpll.p2", dip=-0.25, vring_low=-0.1)
    assert wake.figures(time, waves, VDD)["lowest_v"] == pytest.approx(-0.25)
    time, waves = record("xpll.p6", dip=-0.4)
    waves["xpll.p1"] = np.minimum(waves["xpll.p1"], -0.2)
    assert wake.figures(time, waves, VDD)["ring_lowest_node"] == "xpll.p6"


def test_time_below_a_level():
    time, waves = record("xpll.p3", dip=-0.3, dip_width=10e-9)
    assert wake.figures(time, waves, VDD)["below_ns"] == pytest.approx(10, abs=0.2)
    time, waves = record("xpll.p3", dip=-0.1, dip_width=10e-9)
    assert wake.figures(time, waves, VDD)["below_ns"] == 0


def test_ring_swing_and_vring_at_the_release():
    time, waves = record()
    result = wake.figures(time, waves, VDD)
    assert result["ring_swing_release_v"] == pytest.approx(1.0, abs=0.01)
    assert result["vring_release_v"] == pytest.approx(1.1)
    waves["xpll.p7"] = 0.5 + 0.25 * (waves["xpll.p7"] - 0.5)
    assert wake.figures(time, waves, VDD)["ring_swing_release_v"] == pytest.approx(0.25, abs=0.01)


def test_phases_before_and_after_the_release():
    time, waves = record()
    result = wake.figures(time, waves, VDD)
    assert result["phase_rose_before_release"] == 0
    assert result["phase_swing_after_v"] == pytest.approx(VDD)
    assert result["phase_start_ns"] == pytest.approx(2.0, abs=0.15)
    time, waves = record(phase_early="ph3")
    result = wake.figures(time, waves, VDD)
    assert result["phase_rose_before_release"] == 1
    assert result["phase_before_release_v"] == pytest.approx(VDD)


def test_ring_start_after_the_wake():
    time, waves = record()
    # p0 and p4 are in antiphase from 60 ns, and p0 - p4 rises through 0.5 V
    # a twelfth of a cycle later
    assert wake.figures(time, waves, VDD)["ring_start_ns"] == pytest.approx(60 - wake.WAKE * 1e9, abs=0.5)
    for node in ("xpll.p0", "xpll.p4"):
        waves[node] = np.full_like(time, 0.18)
    with pytest.raises(BenchError, match="ring does not start"):
        wake.figures(time, waves, VDD)


def test_refi_pulses():
    time, waves = record()
    result = wake.figures(time, waves, VDD)
    assert result["refi_rises_before_write"] == 0
    assert result["refi_shortest_pulse_ns"] == pytest.approx(5.0, abs=0.15)
    # a pulse before the write and a 1 ns runt after it
    waves["refi"][(time > 3e-9) & (time < 6e-9)] = VDD
    waves["refi"][(time > 52e-9) & (time < 53e-9)] = VDD
    result = wake.figures(time, waves, VDD)
    assert result["refi_rises_before_write"] == 1
    assert result["refi_shortest_pulse_ns"] == pytest.approx(1.0, abs=0.15)
    waves["refi"] = np.zeros_like(time)
    with pytest.raises(BenchError, match="refi has no whole pulse"):
        wake.figures(time, waves, VDD)


def test_whole_cycle():
    time, waves = cycle_record()
    result = wake.cycle_figures(time, waves, VDD)
    assert result["lowest_v"] == pytest.approx(0.0, abs=1e-6)
    assert result["entry_lowest_v"] == pytest.approx(0.18)
    assert result["entry_refi_rises"] == 0
    assert result["entry_phases_low_ns"] < 1
    # 0.9 V decaying for 499 ns with a time constant of 100 ns
    assert result["entry_vctrl_at_wake_mv"] == pytest.approx(900 * np.exp(-4.99), rel=0.02)
    assert result["second_ring_start_ns"] == pytest.approx(result["ring_start_ns"], abs=0.5)
    assert result["second_phase_start_ns"] == pytest.approx(2.0, abs=0.15)
    assert result["second_refi_rises_before_write"] == 0


def test_entry_that_pushes_the_ring_over_vring_or_keeps_a_phase_high():
    time, waves = cycle_record(push=0.8)
    entry = wake.entry_figures(time, waves, VDD, wake.SLEEP, wake.SLEEP + wake.DOWN,
                                 wake.SLEEP + wake.DOWN - (wake.WAKE - wake.WRITE))
    # the stopped ring's nodes at 0.18 V plus 0.8 V, against vring at 0.18 V
    assert entry["ring_over_vring_v"] == pytest.approx(0.8, abs=0.01)
    assert entry["ring_highest_v"] == pytest.approx(0.98, abs=0.01)
    late = (time > wake.SLEEP + 40e-9) & (time < wake.SLEEP + 41e-9)
    waves["ph5"][late] = VDD
    waves["refi"][(time > wake.SLEEP + 100e-9) & (time < wake.SLEEP + 105e-9)] = VDD
    entry = wake.entry_figures(time, waves, VDD, wake.SLEEP, wake.SLEEP + wake.DOWN,
                                 wake.SLEEP + wake.DOWN - (wake.WAKE - wake.WRITE))
    assert entry["phases_low_ns"] == pytest.approx(41, abs=0.2)
    assert entry["refi_rises"] == 1


def test_ring_held_apart_before_the_wake_starts_when_it_swings():
    time, waves = record()
    before = time < 60e-9
    waves["xpll.p0"][before] = 1.0
    waves["xpll.p4"][before] = 0.2
    assert wake.figures(time, waves, VDD)["ring_start_ns"] == pytest.approx(60 - wake.WAKE * 1e9, abs=0.5)


def test_phases_that_never_start_fail():
    time, waves = record()
    for node in wake.PHASES:
        waves[node] = np.zeros_like(time)
    with pytest.raises(BenchError, match="no phase rises"):
        wake.figures(time, waves, VDD)


def test_a_sequence_other_than_the_decks_fails():
    time, waves = record()
    waves["pdph"] = np.where(time < 100e-9, VDD, 0.0)
    with pytest.raises(BenchError, match="pdph is high until the release"):
        wake.figures(time, waves, VDD)
    time, waves = record()
    waves["pd"] = np.full_like(time, VDD)
    with pytest.raises(BenchError, match="pd is low after the wake"):
        wake.figures(time, waves, VDD)


def write(path, time, waves):
    columns = []
    for node in wake.NODES:
        columns += [time, waves[node]]
    np.savetxt(path, np.column_stack(columns))


def test_record_reads_back(tmp_path):
    time, waves = record("xpll.p0", dip=-0.3)
    write(tmp_path / "wake.txt", time, waves)
    read_time, read_waves = wake.read_record(tmp_path / "wake.txt")
    assert wake.figures(read_time, read_waves, VDD)["lowest_v"] == pytest.approx(-0.3)


def test_missing_or_garbled_record_fails(tmp_path):
    with pytest.raises(BenchError, match="can't be read"):
        wake.read_record(tmp_path / "wake.txt")
    (tmp_path / "wake.txt").write_text("1 2 3\n")
    with pytest.raises(BenchError, match="garbled"):
        wake.read_record(tmp_path / "wake.txt")
    time, waves = record()
    waves["xpll.p4"][500] = np.nan
    write(tmp_path / "wake.txt", time, waves)
    with pytest.raises(BenchError, match="garbled"):
        wake.read_record(tmp_path / "wake.txt")
    (tmp_path / "wake.txt").write_text("0 x\n")
    with pytest.raises(BenchError, match="can't be read"):
        wake.read_record(tmp_path / "wake.txt")


def test_every_node_the_wake_deck_sets_exists():
    powerdown.check_ic(wake.DECK)
