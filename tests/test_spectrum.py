"""Coherent spectrum tests."""

import numpy as np
import pytest

from diewake.spectrum import SpectrumError, measure, sine_fit, spectrum_db

COUNT = 4096
CYCLES = 2007
AMPLITUDE = 512 * 10 ** (-1 / 20)


def quantised(amplitude=AMPLITUDE, noise_lsb=0.0, harmonics=(), phase=0.3, seed=3):
    """A 10-bit quantiser's codes for a coherent sine, with optional white noise and harmonics."""
    angle = 2 * np.pi * CYCLES * np.arange(COUNT) / COUNT + phase
    signal = amplitude * np.sin(angle)
    for order, level_dbc in harmonics:
        signal += amplitude * 10 ** (level_dbc / 20) * np.sin(order * angle)
    signal += noise_lsb * np.random.default_rng(seed).standard_normal(COUNT)
    return np.clip(np.floor(512 + signal), 0, 1023)


def test_ideal_quantiser_at_minus_one_dbfs():
    # signal power over the quantiser's 1/12 LSB^2
    expected = 10 * np.log10((AMPLITUDE**2 / 2) / (1 / 12))
    result = measure(quantised(), CYCLES)
    assert expected == pytest.approx(60.97, abs=0.01)
    assert result["sndr_db"] == pytest.approx(expected, abs=0.3)
    assert result["enob"] == pytest.approx((expected - 1.76) / 6.02, abs=0.05)
    assert result["amplitude_codes"] == pytest.approx(AMPLITUDE, abs=0.3)
    assert result["noise_rms_codes"] == pytest.approx(np.sqrt(1 / 12), rel=0.05)


def test_known_white_noise():
    # one LSB of white noise adds 1 LSB^2 to the quantiser's 1/12
    expected = 10 * np.log10((AMPLITUDE**2 / 2) / (1 / 12 + 1.0))
    result = measure(quantised(noise_lsb=1.0), CYCLES)
    assert expected == pytest.approx(49.83, abs=0.01)
    assert result["sndr_db"] == pytest.approx(expected, abs=0.3)


def test_half_amplitude_costs_six_db():
    full = measure(quantised(), CYCLES)
    half = measure(quantised(amplitude=AMPLITUDE / 2), CYCLES)
    assert full["sndr_db"] - half["sndr_db"] == pytest.approx(6.02, abs=0.4)
    assert half["amplitude_codes"] == pytest.approx(AMPLITUDE / 2, abs=0.3)


@pytest.mark.parametrize("second, third", [(-50.0, -60.0), (-60.0, -50.0)])
def test_largest_spur_sets_sfdr_in_either_order(second, third):
    result = measure(quantised(harmonics=((2, second), (3, third))), CYCLES)
    assert result["sfdr_db"] == pytest.approx(50.0, abs=0.3)

    # the two spurs and the quantiser add as powers
    noise = 10 ** (-5.0) + 10 ** (-6.0) + (1 / 12) / (AMPLITUDE**2 / 2)
    assert result["sndr_db"] == pytest.approx(-10 * np.log10(noise), abs=0.3)


def test_sine_fit_phase_sign_and_mean():
    amplitude, phase, mean = sine_fit(quantised(phase=0.3), CYCLES)
    assert amplitude == pytest.approx(AMPLITUDE, abs=0.3)
    assert phase == pytest.approx(0.3, abs=0.01)
    assert mean == pytest.approx(511.5, abs=0.1)
    assert sine_fit(quantised(phase=-0.3), CYCLES)[1] == pytest.approx(-0.3, abs=0.01)


def test_spectrum_peaks_at_the_tone():
    levels = spectrum_db(quantised(), CYCLES)
    assert levels.size == COUNT // 2 + 1
    assert int(np.argmax(levels)) == CYCLES
    assert levels[CYCLES] == pytest.approx(0.0)


@pytest.mark.parametrize(
    "codes, cycles",
    [
        (None, CYCLES),
        (np.arange(10), 3),
        (["a"] * COUNT, CYCLES),
        (np.append(quantised()[:-1], np.nan), CYCLES),
        (np.append(quantised()[:-1], 3.5), CYCLES),
        (np.append(quantised()[:-1], 2000), CYCLES),
        (np.append(quantised()[:-1], -1), CYCLES),
        (quantised().reshape(2, -1), CYCLES),
        (np.full(COUNT, 512), CYCLES),
        (quantised(), 2006),
        (quantised(), 0),
        (quantised(), COUNT),
    ],
)
def test_missing_short_or_garbled_record_fails(codes, cycles):
    with pytest.raises(SpectrumError):
        measure(codes, cycles)


def test_record_without_the_tone_fails():
    codes = np.full(64, 511.0)
    codes[::2] += 1
    with pytest.raises(SpectrumError):
        measure(codes, 5)
