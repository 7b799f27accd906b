"""Output codes from bridged logic waveforms."""

import numpy as np

from .waveform import WaveformError, falling_edges, rising_edges, value_at

BITS = 10


def code_names():
    return [f"code{bit}" for bit in range(BITS)]


def read_codes(time, vectors, logic_high):
    """Codes and their times, one for each valid pulse, read in the middle of the pulse.

    vectors holds 'valid' and 'code0' to 'code9' as voltages between 0 and logic_high.
    """
    missing = [name for name in ["valid"] + code_names() if name not in vectors]
    if missing:
        raise WaveformError(f"missing vectors: {', '.join(missing)}")

    threshold = logic_high / 2
    starts = rising_edges(time, vectors["valid"], threshold)
    stops = falling_edges(time, vectors["valid"], threshold)

    times, codes = [], []
    for start in starts:
        later = stops[stops > start]
        if later.size == 0:
            break
        middle = (start + later[0]) / 2

        # assemble the word from its bits
        code = 0
        for bit, name in enumerate(code_names()):
            level = value_at(time, vectors[name], middle)
            if abs(level - threshold) < 0.25 * logic_high:
                raise WaveformError(f"{name} is at {level:.3f} V at {middle * 1e9:.2f} ns, neither 0 nor 1")
            code |= int(level > threshold) << bit

        times.append(middle)
        codes.append(code)
    return np.array(times), np.array(codes, dtype=int)
