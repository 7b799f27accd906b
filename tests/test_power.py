"""Supply power and timing tests."""

import numpy as np
import pytest

from diewake.power import supply_current, supply_power
from diewake.timing import sampling_instants
from diewake.waveform import WaveformError


def test_delivered_power_is_positive():
    time = np.linspace(0, 100e-9, 101)
    current = np.full_like(time, -50e-6)
    assert supply_power(time, np.full_like(time, 1.2), current, 10e-9, 90e-9) == pytest.approx(60e-6)
    assert supply_current(time, current, 10e-9, 90e-9) == pytest.approx(50e-6)


def test_power_follows_the_window():
    time = np.linspace(0, 100e-9, 101)
    current = np.where(time < 50e-9, -10e-6, -30e-6)
    assert supply_current(time, current, 60e-9, 100e-9) == pytest.approx(30e-6)
    assert supply_current(time, current, 0.0, 40e-9) == pytest.approx(10e-6)


def test_each_code_finds_its_own_sampling_instant():
    period = 1 / 130e6
    falls = np.array([10e-9, 30e-9, 130e-9])
    codes = np.array([30e-9 + 11.5 * period, 130e-9 + 11.5 * period])
    assert list(sampling_instants(codes, falls)) == pytest.approx([30e-9, 130e-9])


def test_a_code_without_a_sampling_instant_fails():
    with pytest.raises(WaveformError):
        sampling_instants(np.array([50e-9]), np.array([10e-9]))
