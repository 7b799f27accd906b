"""Sampler figure tests on synthetic records."""

import numpy as np
import pytest

from diewake import sampler
from diewake.waveform import WaveformError

HIGH = 1.2
FREQUENCY = 31 / 64 * 10e6
AMPLITUDE = 1.0
STEP = 20e-12
FIRST = 17.7e-9
COUNT = 16


def source(time):
    return AMPLITUDE * np.sin(2 * np.pi * FREQUENCY * time + 0.3)


def record(gain=0.9, delay=120e-12, offset=2e-3, top_lag=60e-12, group_lag=20e-12, distortion=0.0, count=COUNT):
    """Pins, top plates, a group bottom plate and samp of a sampler that tracks and holds."""
    time = np.arange(0, FIRST + count * 100e-9 + 45e-9, STEP)
    instants = FIRST + 100e-9 * np.arange(count)
    samp = np.zeros_like(time)
    top = source(time - top_lag)
    for instant in instants:
        window = (time >= instant - 7.7e-9) & (time < instant + 1e-9)
        samp[window] = HIGH * np.clip((instant - time[window]) / 100e-12 + 0.5, 0, 1)
        hold = (time >= instant + 0.5e-9) & (time < instant + 90e-9)
        value = gain * source(instant + delay) + offset
        value += distortion * np.sin(3 * 2 * np.pi * FREQUENCY * instant)
        top[hold] = value
    vectors = {
        "srcp": 0.6 + source(time) / 2,
        "srcn": 0.6 - source(time) / 2,
        "vinp": 0.6 + source(time) / 2,
        "topp": 0.6 + top / 2,
        "topn": 0.6 - top / 2,
        "botp3": 0.6 + source(time - group_lag) / 2,
        "samp": samp,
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
    instants = instants[instants >= sampler.SETTLE_TIME]
    expected = np.max(np.abs(source(instants - 60e-12) - source(instants))) * 1e3
    assert figures["tracking_error_mv"] == pytest.approx(expected, rel=0.02)
    assert figures["sampler_sndr_db"] > 90


@pytest.mark.parametrize("delay", [-150e-12, 300e-12])
def test_delay_sign(delay):
    time, vectors, _ = record(delay=delay)
    assert sampler.sampler_figures(time, vectors, HIGH)["sampling_delay_ps"] == pytest.approx(delay * 1e12, abs=2)


def test_residual_of_a_third_harmonic():
    # 64 samples after the settling start at 31/64 of the sample rate cover the cycle evenly
    time, vectors, _ = record(distortion=1e-3, count=67)
    figures = sampler.sampler_figures(time, vectors, HIGH)
    residual = 1 / np.sqrt(2) * np.sqrt(64 / 61)
    assert figures["sampler_residual_mv"] == pytest.approx(residual, rel=0.01)
    assert figures["sampler_sndr_db"] == pytest.approx(20 * np.log10(0.9 / np.sqrt(2) / residual * 1e3), abs=0.1)


def test_too_few_samples_fail():
    time, vectors, _ = record()
    short = time < FIRST + 4 * 100e-9
    with pytest.raises(WaveformError, match="samples"):
        sampler.sampler_figures(time[short], {name: wave[short] for name, wave in vectors.items()}, HIGH)


def test_missing_node_fails():
    time, vectors, _ = record()
    del vectors["botp3"]
    with pytest.raises(WaveformError, match="botp3"):
        sampler.sampler_figures(time, vectors, HIGH)


SWITCH_CELL = """* Switch
.subckt bootstrap_switch vin top samp vdda vss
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
