"""Figures of the whole-circuit benches."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from . import codes as code_reader
from .levels import FitError, fit_levels, level_inputs
from .power import supply_current, supply_power
from .timing import CLOCK_HZ, sampling_instants
from .waveform import WaveformError, falling_edges, read_wrdata, rising_edges, value_at

LEVEL_INPUTS = level_inputs()
RANGE_INPUTS = [1.0, -1.0, 1.1, -1.1]
INPUT_TOLERANCE_V = 0.005


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise WaveformError("SIGNOFF_DIR is not set")
    return Path(folder)


def say(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def levels(folder, logic_high):
    """Fit of the 12 DC levels, then the four full-scale and over-range conversions."""
    names = ["valid"] + code_reader.code_names() + ["samp", "vinp", "vinn"]
    time, vectors = read_wrdata(folder / "levels.txt", names)
    code_times, codes = code_reader.read_codes(time, vectors, logic_high)
    print(f"levels: read {codes.size} codes", flush=True)

    # pair each code with its sampling instant
    schedule = np.concatenate((LEVEL_INPUTS, RANGE_INPUTS))
    if codes.size < schedule.size:
        raise WaveformError(f"{codes.size} codes, the schedule has {schedule.size} conversions")
    codes = codes[: schedule.size]
    instants = sampling_instants(code_times[: schedule.size], falling_edges(time, vectors["samp"], logic_high / 2))
    measured = np.array([value_at(time, vectors["vinp"] - vectors["vinn"], t) for t in instants])

    # check the schedule against the pins
    for planned, seen, t in zip(schedule, measured, instants):
        if abs(planned - seen) > INPUT_TOLERANCE_V:
            raise WaveformError(f"input at {t * 1e9:.2f} ns is {seen:.4f} V, the schedule says {planned:.4f} V")
    for planned, seen, code in zip(schedule, measured, codes):
        print(f"levels: {planned:+.4f} V (pins {seen:+.5f} V) -> code {code}", flush=True)

    # fit the levels
    count = LEVEL_INPUTS.size
    gain, offset, worst = fit_levels(measured[:count], codes[:count])
    say("fit_error_lsb", worst)
    say("gain", gain)
    say("offset_lsb", abs(offset))

    # judge full scale and over-range
    plus_full, minus_full, plus_over, minus_over = codes[count:count + 4]
    say("full_scale_margin_codes", min(1023 - plus_full, minus_full))
    say("overrange_error_codes", abs(1023 - plus_over) + abs(minus_over))


def wakeup(folder, logic_high):
    """Enable to the first code that agrees with the settled and the preset-trim codes."""
    names = ["valid"] + code_reader.code_names() + ["enable"]
    time, vectors = read_wrdata(folder / "wakeup.txt", names)
    code_times, codes = code_reader.read_codes(time, vectors, logic_high)
    enables = rising_edges(time, vectors["enable"], logic_high / 2)
    if enables.size != 2:
        raise WaveformError(f"expected two wake-ups, found {enables.size}")
    print(f"wakeup: {codes.size} codes, wake-ups at {enables[0] * 1e9:.1f} and {enables[1] * 1e9:.1f} ns", flush=True)

    # split the codes of the searched and the preset wake-up
    searched = code_times < enables[1]
    first_times, first_codes = code_times[searched], codes[searched]
    preset_codes = codes[~searched]
    if first_codes.size < 2 or preset_codes.size < 2:
        raise WaveformError(f"each wake-up needs two codes: {first_codes.size} and {preset_codes.size}")
    settled, reference = int(first_codes[-1]), int(preset_codes[-1])
    print(f"wakeup: searched codes {first_codes.tolist()}, preset-trim codes {preset_codes.tolist()}", flush=True)

    # judge the first code against the settled and the preset-trim codes
    first_time, first_code = float(first_times[0]), int(first_codes[0])
    for name, other in (("settled", settled), ("preset-trim", reference)):
        if abs(first_code - other) > 2:
            raise WaveformError(f"first code {first_code} differs from the {name} code {other} by more than 2 LSB")
    say("first_code_us", (first_time - enables[0]) * 1e6)
    say("first_code_error_lsb", max(abs(first_code - settled), abs(first_code - reference)))


def power(folder, vdd, vref):
    """Analog supply plus reference power over eight conversions after the wake-up."""
    names = ["valid", "i_vdda", "i_vref", "vref_pin"]
    time, vectors = read_wrdata(folder / "power.txt", names)
    starts = rising_edges(time, vectors["valid"], vdd / 2)
    if starts.size < 9:
        raise WaveformError(f"power needs nine valid pulses, found {starts.size}")
    start, stop = starts[0], starts[8]
    print(f"power: window {start * 1e9:.1f} to {stop * 1e9:.1f} ns, {(stop - start) * CLOCK_HZ:.1f} cycles", flush=True)

    analog = supply_power(time, np.full_like(time, vdd), vectors["i_vdda"], start, stop)
    reference = supply_power(time, vectors["vref_pin"], vectors["i_vref"], start, stop)
    say("vdda_uw", analog * 1e6)
    say("vref_uw", reference * 1e6)
    say("analog_uw", (analog + reference) * 1e6)


def powerdown(folder, vdd):
    """Supply current in power-down, entered with the clock running and with it stopped."""
    names = ["enable", "i_vdda", "i_vref"]
    time, vectors = read_wrdata(folder / "powerdown.txt", names)
    falls = falling_edges(time, vectors["enable"], vdd / 2)
    rises = rising_edges(time, vectors["enable"], vdd / 2)
    if falls.size != 2:
        raise WaveformError(f"expected two power-down entries, found {falls.size}")

    # average the last 200 ns of each power-down
    worst = 0.0
    for index, fall in enumerate(falls):
        later = rises[rises > fall]
        stop = later[0] if later.size else time[-1]
        if stop - fall < 250e-9:
            raise WaveformError(f"power-down {index + 1} lasts {(stop - fall) * 1e9:.0f} ns, under 250 ns")
        start = stop - 200e-9
        current = supply_current(time, vectors["i_vdda"] + vectors["i_vref"], start, stop)
        print(f"powerdown: entry {index + 1}, {start * 1e9:.0f} to {stop * 1e9:.0f} ns, {current * 1e6:.4f} uA", flush=True)
        worst = max(worst, abs(current))
    say("supply_ua", worst * 1e6)

    # report the operating point
    log = folder / "run.log"
    text = log.read_text(errors="replace") if log.exists() else ""
    if not text:
        raise WaveformError(f"{log} is missing or empty")
    failed = "op failed" in text.lower() or "gmin stepping failed" in text.lower()
    print(f"powerdown: operating point {'did not converge' if failed else 'converged'}", flush=True)
    say("op_failed", int(failed))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["levels", "wakeup", "power", "powerdown"])
    arguments = parser.parse_args(argv)

    try:
        folder = run_folder()
        vdd = float(os.environ["SIGNOFF_VDD"])
        vref = float(os.environ.get("SIGNOFF_VREF", "1.0"))
        if arguments.bench == "levels":
            levels(folder, vdd)
        elif arguments.bench == "wakeup":
            wakeup(folder, vdd)
        elif arguments.bench == "power":
            power(folder, vdd, vref)
        else:
            powerdown(folder, vdd)
    except (WaveformError, FitError, KeyError, ValueError) as error:
        print(f"{arguments.bench}: error: {error}", file=sys.stderr, flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
