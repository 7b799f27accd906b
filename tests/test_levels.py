"""DC level fit tests."""

import numpy as np
import pytest

from diewake.levels import LSB_V, FitError, fit_levels, ideal_codes, level_inputs


def test_level_inputs_span_full_scale():
    inputs = level_inputs()
    assert inputs.size == 12
    assert inputs[0] == pytest.approx(-11 / 12)
    assert inputs[-1] == pytest.approx(11 / 12)


def test_ideal_code_of_zero_and_one_lsb():
    assert ideal_codes(0.0) == pytest.approx(511.5)
    assert ideal_codes(LSB_V) - ideal_codes(0.0) == pytest.approx(1.0)


def test_known_line_with_one_bent_code():
    inputs = level_inputs()
    codes = np.round(0.97 * ideal_codes(inputs) + 10)
    codes[5] += 3
    gain, offset, worst = fit_levels(inputs, codes)

    # the bent code pulls the line by 3/12 and stands 3 * 11/12 from it
    assert gain == pytest.approx(0.97, abs=0.002)
    assert worst == pytest.approx(3 * 11 / 12, abs=0.6)
    assert offset == pytest.approx(10 - 0.03 * 511.5 + 3 / 12, abs=0.6)


def test_halved_and_inverted_gain_are_seen():
    inputs = level_inputs()
    halved = np.round(0.5 * ideal_codes(inputs) + 256)
    inverted = np.round(1023 - ideal_codes(inputs))
    assert fit_levels(inputs, halved)[0] == pytest.approx(0.5, abs=0.002)
    assert fit_levels(inputs, inverted)[0] == pytest.approx(-1.0, abs=0.002)


def test_stuck_code_has_zero_gain():
    inputs = level_inputs()
    assert fit_levels(inputs, np.full(12, 512))[0] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize(
    "inputs, codes",
    [
        (level_inputs(), np.arange(11)),
        (np.array([0.1, 0.2]), np.array([3, 4])),
        (np.zeros(12), np.arange(12)),
        (level_inputs(), np.append(np.arange(11.0), np.nan)),
    ],
)
def test_bad_input_fails(inputs, codes):
    with pytest.raises(FitError):
        fit_levels(inputs, codes)
