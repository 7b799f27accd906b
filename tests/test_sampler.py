"""Sampler figure tests on synthetic records."""

from pathlib import Path

import numpy as np
import pytest

from diewake import sampler
from diewake.terminals import logical_lines
from diewake.waveform import WaveformError

HIGH = 1.2
SAMPLE_PERIOD = 100e-9
FREQUENCY = 15 / 32 / SAMPLE_PERIOD
AMPLITUDE = 1.0
STEP = 20e-12
FIRST = 17.7e-9
COUNT = 35


def source(time, frequency=FREQUENCY):
    return AMPLITUDE * np.sin(2 * np.pi * frequency * time + 0.3)


def record(gain=0.9, delay=120e-12, offset=2e-3, top_lag=60e-12, group_lag=20e-12, third=0.0, third_phase=0.0,
           residue=0.05, count=COUNT, frequency=FREQUENCY):
    """Pins, top plates, a group bottom plate, cal and samp of a sampler that resets, tracks and holds."""
    time = np.arange(0, FIRST + count * SAMPLE_PERIOD + 45e-9, STEP)
    instants = FIRST + SAMPLE_PERIOD * np.arange(count)
    samp = np.zeros_like(time)
    cal = np.zeros_like(time)
    top = source(time - top_lag, frequency)
    for index, instant in enumerate(instants):
        window = (time >= instant - 7.7e-9) & (time < instant + 1e-9)
        samp[window] = HIGH * np.clip((instant - time[window]) / 100e-12 + 0.5, 0, 1)
        cal[(time >= instant - 11.6e-9) & (time < instant - 7.8e-9)] = HIGH
        hold = (time >= instant + 0.5e-9) & (time < instant + 90e-9)
        phase = 2 * np.pi * frequency * (instant + delay) + 0.3
        value = gain * (AMPLITUDE * np.sin(phase) + third * np.sin(3 * phase + third_phase)) + offset
        top[hold] = value
        # leave a residue that grows with the sample index where the next reset ends
        reset_end = (time >= instant + 90e-9) & (time < instant + 92.3e-9)
        top[reset_end] = residue * (index + 1) / count
    vectors = {
        "srcp": 0.6 + source(time, frequency) / 2,
        "srcn": 0.6 - source(time, frequency) / 2,
        "vinp": 0.6 + source(time, frequency) / 2,
        "topp": 0.6 + top / 2,
        "topn": 0.6 - top / 2,
        "botp3": 0.6 + source(time - group_lag, frequency) / 2,
        "samp": samp,
        "cal": cal,
    }
    return time, vectors, instants


def test_known_answer():
    time, vectors, instants = record()
    figures = sampler.sampler_figures(time, vectors, HIGH)
    assert figures["sampler_gain"] == pytest.approx(0.9, rel=1e-3)
    assert figures["sampling_delay_ps"] == pytest.approx(120, abs=2)
    assert figures["sampler_offset_mv"] == pytest.approx(2, abs=0.02)
    assert figures["top_lag_ps"] == pytest.approx(60, rel=0.03)
    assert figures["group_lag_ps"] == pytest.approx(20, rel=0.03)
    instants = instants[instants >= sampler.SETTLE_TIME][: sampler.SAMPLES]
    expected = np.max(np.abs(source(instants - 60e-12) - source(instants))) * 1e3
    assert figures["tracking_error_mv"] == pytest.approx(expected, rel=0.02)
    assert figures["sampler_sndr_db"] > 90


@pytest.mark.parametrize("third_phase", [0.0, np.pi / 2])
def test_planted_third_harmonic_reads_60_db(third_phase):
    # a sine fit to 16 samples at 31/64 of the rate read the 90 degree case as 69.3 dB
    time, vectors, _ = record(third=1e-3, third_phase=third_phase)
    figures = sampler.sampler_figures(time, vectors, HIGH)
    assert figures["sampler_sndr_db"] == pytest.approx(60.0, abs=0.05)
    assert figures["sampler_hd3_dbc"] == pytest.approx(-60.0, abs=0.05)
    assert figures["sampler_spur_dbc"] == pytest.approx(-60.0, abs=0.05)


def test_third_harmonic_level_scales():
    time, vectors, _ = record(third=2e-3, third_phase=1.0)
    assert sampler.sampler_figures(time, vectors, HIGH)["sampler_sndr_db"] == pytest.approx(53.98, abs=0.05)


@pytest.mark.parametrize("delay", [-150e-12, 300e-12])
def test_delay_sign(delay):
    time, vectors, _ = record(delay=delay)
    assert sampler.sampler_figures(time, vectors, HIGH)["sampling_delay_ps"] == pytest.approx(delay * 1e12, abs=2)


def test_reset_difference_takes_the_largest():
    time, vectors, instants = record(residue=0.05)
    figures = sampler.sampler_figures(time, vectors, HIGH)
    used = instants[instants >= sampler.SETTLE_TIME][: sampler.SAMPLES]
    # the residue left before the sample at index k comes from sample k - 1
    last = np.nonzero(instants == used[-1])[0][0]
    assert figures["reset_difference_mv"] == pytest.approx(50 * last / COUNT, rel=1e-3)


@pytest.mark.parametrize("values", [(0.03, -0.07), (-0.07, 0.03)])
def test_reset_difference_picks_the_larger_magnitude(values):
    time, vectors, _ = record(residue=0.0)
    top = vectors["topp"] - vectors["topn"]
    openings = sampler.falling_edges(time, vectors["cal"], HIGH / 2)
    for index, value in enumerate(values):
        near = np.abs(time - openings[5 + index]) < 50e-12
        top[near] = value
    vectors["topp"] = 0.6 + top / 2
    vectors["topn"] = 0.6 - top / 2
    assert sampler.sampler_figures(time, vectors, HIGH)["reset_difference_mv"] == pytest.approx(70, rel=1e-3)


def test_incoherent_record_fails():
    time, vectors, _ = record(frequency=FREQUENCY * 1.01)
    with pytest.raises(WaveformError, match="periods"):
        sampler.sampler_figures(time, vectors, HIGH)


def test_folded_harmonics_fail():
    with pytest.raises(WaveformError, match="fold"):
        sampler.record_cycles(16 / 32 / SAMPLE_PERIOD, SAMPLE_PERIOD, 32)
    with pytest.raises(WaveformError, match="fold"):
        sampler.record_cycles(8 / 32 / SAMPLE_PERIOD, SAMPLE_PERIOD, 32)
    assert sampler.record_cycles(FREQUENCY, SAMPLE_PERIOD, 32) == 15


def test_too_few_samples_fail():
    time, vectors, _ = record()
    short = time < FIRST + 20 * SAMPLE_PERIOD
    with pytest.raises(WaveformError, match="samples"):
        sampler.sampler_figures(time[short], {name: wave[short] for name, wave in vectors.items()}, HIGH)


@pytest.mark.parametrize("node", ["botp3", "cal"])
def test_missing_node_fails(node):
    time, vectors, _ = record()
    del vectors[node]
    with pytest.raises(WaveformError, match=node):
        sampler.sampler_figures(time, vectors, HIGH)


SWITCH_CELL = """* Switch
.subckt bootstrap_switch vin top samp track vdda vss
xbuffer sa samp vss vss sg13_lv_nmos w=0.3u l=0.13u
xswitch vin gate top vss sg13_lv_nmos w=1u l=0.13u
.ends
"""


def stress_vectors(gate_p, gate_n, buffer):
    time = np.linspace(0, 1e-9, 11)
    vectors = {name: np.full_like(time, 0.6) for name in ["vinp", "vinn", "topp", "topn", "samp", "vdda"]}
    vectors["xsample_p.gate"] = np.full_like(time, gate_p)
    vectors["xsample_n.gate"] = np.full_like(time, gate_n)
    vectors["xsample_p.sa"] = np.full_like(time, buffer)
    vectors["xsample_n.sa"] = np.zeros_like(time)
    return time, vectors


def test_switch_stress_reads_the_cell(capsys):
    time, vectors = stress_vectors(1.8, 0.9, 1.2)
    overall, boosted = sampler.switch_stress(time, vectors, 1.2, SWITCH_CELL)
    assert overall == pytest.approx(1.5)
    assert boosted == pytest.approx(1.5)
    assert "xsample_p.xswitch" in capsys.readouterr().out


def test_switch_stress_separates_the_boosted_devices():
    time, vectors = stress_vectors(0.9, 1.5, 1.56)
    overall, boosted = sampler.switch_stress(time, vectors, 1.2, SWITCH_CELL)
    assert overall == pytest.approx(1.3)
    assert boosted == pytest.approx(1.25)


def levels_record(gain=0.92, offset=1e-3, bow=0.0, shift=0.0):
    """Pins, top plates and samp of a front end held at the 12 DC levels after two warm-up samples."""
    levels = sampler.level_inputs()
    schedule = np.concatenate((levels[:1], levels[:1], levels))
    time = np.arange(0, FIRST + schedule.size * SAMPLE_PERIOD, 0.1e-9)
    samp = np.zeros_like(time)
    differential = np.full_like(time, schedule[0])
    top = np.zeros_like(time)
    for index, level in enumerate(schedule):
        instant = FIRST + index * SAMPLE_PERIOD
        samp[(time >= instant - 7.7e-9) & (time < instant)] = HIGH
        differential[time >= instant - 60e-9] = level + (shift if index == schedule.size - 1 else 0.0)
        top[time >= instant] = gain * level + offset + bow * level**2
    vectors = {
        "vinp": 0.6 + differential / 2,
        "vinn": 0.6 - differential / 2,
        "topp": 0.6 + top / 2,
        "topn": 0.6 - top / 2,
        "samp": samp,
    }
    return time, vectors


def test_front_end_bend_known_answer():
    # a bow b v^2 leaves b (v^2 - mean v^2) after the fit, largest at the outer levels
    levels = sampler.level_inputs()
    spread = np.max(np.abs(levels**2 - np.mean(levels**2)))
    bow = 1.5 * 0.92 * sampler.LSB_V / spread
    time, vectors = levels_record(bow=bow)
    figures = sampler.front_end_bend(time, vectors, HIGH)
    assert figures["front_end_bend_lsb"] == pytest.approx(1.5, rel=1e-3)
    assert figures["front_end_gain"] == pytest.approx(0.92, rel=1e-3)


def test_front_end_straight_line_has_no_bend():
    time, vectors = levels_record(offset=-3e-3)
    figures = sampler.front_end_bend(time, vectors, HIGH)
    assert figures["front_end_bend_lsb"] < 1e-6
    assert figures["front_end_offset_mv"] == pytest.approx(3, rel=1e-3)


def test_front_end_schedule_mismatch_fails():
    time, vectors = levels_record(shift=0.02)
    with pytest.raises(WaveformError, match="schedule"):
        sampler.front_end_bend(time, vectors, HIGH)


def test_front_end_inverted_gain_fails():
    time, vectors = levels_record(gain=-0.92)
    with pytest.raises(WaveformError, match="fall"):
        sampler.front_end_bend(time, vectors, HIGH)


def test_front_end_missing_node_fails():
    time, vectors = levels_record()
    del vectors["topn"]
    with pytest.raises(WaveformError, match="topn"):
        sampler.front_end_bend(time, vectors, HIGH)


ROOT = Path(__file__).resolve().parents[1]
SWITCH_NAMES = ("xref_switch", "xvss_switch", "xcm_switch_n", "xcm_switch_p")
WIDTH_NAMES = ("wref", "wvss", "wcm")


def subckt_lines(text, cell):
    """Logical lines of one subcircuit, comments removed."""
    lines, inside = [], False
    for line in logical_lines(text):
        words = line.lower().split()
        if words[0] == ".subckt" and words[1] == cell:
            inside = True
        elif words[0] == ".ends" and inside:
            return lines
        elif inside:
            lines.append(words)
    raise AssertionError(f"no subcircuit {cell}")


def switch_view(lines):
    """Width parameters, and each switch's drain, source, bulk, model and sizes."""
    settings = [" ".join(words[1:]).split("=", 1) for words in lines if words[0] == ".param"]
    widths = {name: value.replace(" ", "") for name, value in settings if name in WIDTH_NAMES}
    switches = {words[0]: [words[1]] + words[3:] for words in lines if words[0] in SWITCH_NAMES}
    return widths, switches


@pytest.mark.parametrize("bench", ["benches/sampler.sp", "benches/front_end_levels.sp"])
def test_bench_driver_loads_match_the_driver(bench):
    driver = switch_view(subckt_lines((ROOT / "cells/dac_driver.spice").read_text(), "dac_driver"))
    load = switch_view(subckt_lines((ROOT / bench).read_text(), "driver_at_vcm"))
    assert set(driver[0]) == set(WIDTH_NAMES) and set(driver[1]) == set(SWITCH_NAMES)
    assert load == driver, "the bench's driver_at_vcm no longer matches the switches of dac_driver"


def turn_on_vectors(gate_p, gate_n):
    """samp rising at 1 ns, each gate stepping to its level at 1.5 ns over plates at 0.6 V."""
    time = np.linspace(0, 4e-9, 401)
    samp = HIGH * np.clip((time - 1e-9) / 100e-12 + 0.5, 0, 1)
    step = time >= 1.5e-9
    vectors = {"samp": samp, "topp": np.full_like(time, 0.6), "topn": np.full_like(time, 0.6)}
    vectors["xsample_p.gate"] = np.where(step, gate_p, 0.0)
    vectors["xsample_n.gate"] = np.where(step, gate_n, 0.0)
    return time, vectors


@pytest.mark.parametrize("gate_p, gate_n, worst", [(1.8, 1.5, "xsample_p"), (1.5, 1.8, "xsample_n")])
def test_turn_on_picks_the_worse_switch(gate_p, gate_n, worst):
    time, vectors = turn_on_vectors(gate_p, gate_n)
    ratio, switch, moment = sampler.turn_on_gate_to_plate(time, vectors, HIGH)
    assert ratio == pytest.approx(1.0)
    assert switch == worst
    assert 1.5e-9 <= moment <= 2e-9


def test_turn_on_ignores_the_hold():
    time, vectors = turn_on_vectors(1.5, 1.5)
    vectors["topp"] = np.where(time > 3e-9, -0.6, 0.6)
    ratio, _, _ = sampler.turn_on_gate_to_plate(time, vectors, HIGH)
    assert ratio == pytest.approx(0.75)


def test_turn_on_needs_a_rising_samp():
    time, vectors = turn_on_vectors(1.5, 1.5)
    vectors["samp"] = np.zeros_like(time)
    with pytest.raises(WaveformError, match="never rises"):
        sampler.turn_on_gate_to_plate(time, vectors, HIGH)
    time, vectors = turn_on_vectors(1.5, 1.5)
    del vectors["xsample_n.gate"]
    with pytest.raises(WaveformError, match="xsample_n.gate"):
        sampler.turn_on_gate_to_plate(time, vectors, HIGH)
