"""Coherent spectrum of a code record."""

import numpy as np

BITS = 10
CODES = 2**BITS
MINIMUM_RECORD = 64


class SpectrumError(ValueError):
    pass


def check_record(codes, cycles):
    """The record as floats, refused where it is missing, short, garbled or not coherent."""
    if codes is None:
        raise SpectrumError("no code record")
    try:
        record = np.asarray(codes, dtype=float)
    except (TypeError, ValueError) as error:
        raise SpectrumError(f"the code record is garbled ({error})") from error
    if record.ndim != 1:
        raise SpectrumError(f"the code record has {record.ndim} dimensions, one is needed")
    if record.size < MINIMUM_RECORD:
        raise SpectrumError(f"the code record holds {record.size} codes, at least {MINIMUM_RECORD} are needed")
    if not np.all(np.isfinite(record)):
        raise SpectrumError("the code record holds a value that is not a finite number")
    if np.any((record < 0) | (record > CODES - 1)) or np.any(record != np.round(record)):
        raise SpectrumError(f"the code record holds a value that is not a code from 0 to {CODES - 1}")
    if int(cycles) != cycles or not 0 < cycles < record.size / 2:
        raise SpectrumError(f"{cycles} periods in {record.size} codes is not a coherent record")
    if np.gcd(int(cycles), record.size) != 1:
        raise SpectrumError(f"{cycles} periods in {record.size} codes repeat the same codes, the period count must be prime to the length")
    if np.ptp(record) == 0:
        raise SpectrumError("every code of the record is the same")
    return record


def sine_fit(codes, cycles):
    """Least-squares sine of a coherent record: amplitude (codes), phase (rad) and mean code."""
    record = check_record(codes, cycles)
    phase = 2 * np.pi * cycles * np.arange(record.size) / record.size
    basis = np.column_stack((np.sin(phase), np.cos(phase), np.ones_like(phase)))
    (a, b, mean), *_ = np.linalg.lstsq(basis, record, rcond=None)
    return float(np.hypot(a, b)), float(np.arctan2(b, a)), float(mean)


def measure(codes, cycles):
    """SNDR, SFDR and ENOB of a coherent record with no window.

    Every bin but DC and the tone counts as noise and distortion. The noise is also returned as
    the RMS of the record's error in codes.
    """
    record = check_record(codes, cycles)
    count = record.size

    # one-sided power spectrum
    power = np.abs(np.fft.rfft(record - np.mean(record))) ** 2 / count**2
    power[1:(count + 1) // 2] *= 2

    # split tone from the rest
    carrier = float(power[cycles])
    rest = np.delete(power, [0, cycles])
    noise = float(np.sum(rest))
    spur = float(np.max(rest))
    if carrier <= 1e-12 * noise:
        raise SpectrumError(f"the record holds no tone at bin {cycles}")
    if noise <= 0:
        raise SpectrumError("the record holds no noise or distortion, so its SNDR is unbounded")

    sndr = 10 * np.log10(carrier / noise)
    return {
        "sndr_db": float(sndr),
        "sfdr_db": float(10 * np.log10(carrier / spur)),
        "enob": float((sndr - 1.76) / 6.02),
        "amplitude_codes": float(np.sqrt(2 * carrier)),
        "noise_rms_codes": float(np.sqrt(noise)),
    }


def spectrum_db(codes, cycles):
    """One-sided spectrum in dB relative to the tone, for plots."""
    record = check_record(codes, cycles)
    power = np.abs(np.fft.rfft(record - np.mean(record))) ** 2
    power[0] = np.finfo(float).tiny
    return 10 * np.log10(np.maximum(power, np.finfo(float).tiny) / power[cycles])
