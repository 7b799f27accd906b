"""Conversion timing."""

import numpy as np

from .waveform import WaveformError

CLOCK_HZ = 130e6
CYCLES_PER_CONVERSION = 13
SAMPLE_TO_CODE_CYCLES = 11.5


def sampling_instants(code_times, samp_falls):
    """Sampling instant of each code: the last fall of samp at least 11 clock cycles before it.

    The code of a sample leaves the sequencer 11.5 cycles after samp falls, so the gap tells
    a conversion's own sampling instant from the wake-up's sample-and-short.
    """
    earliest_gap = 11 / CLOCK_HZ
    instants = []
    for code_time in code_times:
        candidates = samp_falls[samp_falls <= code_time - earliest_gap]
        if candidates.size == 0:
            raise WaveformError(f"no sampling instant before the code at {code_time * 1e9:.2f} ns")
        instants.append(candidates[-1])
    return np.array(instants)

