"""Code reader tests."""

import numpy as np
import pytest

from diewake.codes import code_names, read_codes
from diewake.waveform import WaveformError

HIGH = 1.2


def logic_record(words, garble=None):
    """Bit waveforms that carry each word for 10 ns with valid high in its middle 5 ns."""
    time = np.arange(0, 10e-9 * len(words) + 1e-12, 0.5e-9)
    vectors = {name: np.zeros_like(time) for name in code_names()}
    vectors["valid"] = np.zeros_like(time)
    for index, word in enumerate(words):
        inside = (time >= index * 10e-9) & (time < (index + 1) * 10e-9)
        pulse = (time >= index * 10e-9 + 2.5e-9) & (time < index * 10e-9 + 7.5e-9)
        vectors["valid"][pulse] = HIGH
        for bit, name in enumerate(code_names()):
            vectors[name][inside] = HIGH * ((word >> bit) & 1)
    if garble:
        vectors[garble][:] = HIGH / 2
    return time, vectors


def test_words_are_read_lsb_first():
    time, vectors = logic_record([1, 512, 1023, 300])
    times, codes = read_codes(time, vectors, HIGH)
    assert list(codes) == [1, 512, 1023, 300]
    assert times[1] == pytest.approx(15e-9, abs=0.5e-9)


def test_a_bit_between_levels_fails():
    time, vectors = logic_record([5, 6], garble="code3")
    with pytest.raises(WaveformError, match="code3"):
        read_codes(time, vectors, HIGH)


def test_a_missing_bit_fails():
    time, vectors = logic_record([5])
    del vectors["code9"]
    with pytest.raises(WaveformError, match="code9"):
        read_codes(time, vectors, HIGH)
