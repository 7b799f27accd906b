"""DC level fit."""

import numpy as np

FULL_SCALE_V = 2.0
CODES = 1024
LSB_V = FULL_SCALE_V / CODES


class FitError(ValueError):
    pass


def level_inputs(count=12):
    """The specification's DC levels, (2i - 11)/12 V for i = 0 to 11."""
    return np.array([(2 * index - (count - 1)) / count for index in range(count)])


def ideal_codes(inputs_v):
    """Code that an ideal 10-bit converter gives, on a continuous scale: 511.5 at 0 V."""
    return np.asarray(inputs_v) / LSB_V + (CODES - 1) / 2


def fit_levels(inputs_v, codes):
    """Straight-line fit of measured codes against ideal codes.

    Returns the gain (output codes per ideal code), the offset of the line at 0 V in codes,
    and the worst distance of a code from the line in LSB.
    """
    inputs_v = np.asarray(inputs_v, dtype=float)
    codes = np.asarray(codes, dtype=float)
    if inputs_v.shape != codes.shape:
        raise FitError(f"{inputs_v.size} inputs against {codes.size} codes")
    if inputs_v.size < 3:
        raise FitError(f"a fit needs at least three levels, got {inputs_v.size}")
    if np.ptp(inputs_v) == 0:
        raise FitError("all levels are equal")
    if not np.all(np.isfinite(codes)):
        raise FitError("a code is not a finite number")

    ideal = ideal_codes(inputs_v)
    gain, intercept = np.polyfit(ideal, codes, 1)
    residual = codes - (gain * ideal + intercept)
    offset = gain * ideal_codes(0.0) + intercept - ideal_codes(0.0)
    return float(gain), float(offset), float(np.max(np.abs(residual)))
