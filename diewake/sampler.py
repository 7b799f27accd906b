"""Sampler bench figures."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from .levels import LSB_V, level_inputs
from .terminals import NetlistError, cell_devices, instance_nets, read_named_table, worst_pair
from .waveform import WaveformError, falling_edges, rising_edges

RECORD = "sampler.txt"
LEVELS_RECORD = "front_end_levels.txt"
INPUT_TOLERANCE_V = 0.005
SWITCH_CELL = Path("cells/bootstrap_switch.spice")
SWITCHES = {
    "xsample_p": ["vinp", "topp", "samp", "track_p", "vdda", "0"],
    "xsample_n": ["vinn", "topn", "samp", "track_n", "vdda", "0"],
}
BOOSTED_NODES = ("gate", "cp", "cn", "ctl")
HOLD_DELAY = 40e-9
SETTLE_TIME = 200e-9
SAMPLES = 32
HARMONICS = 7
COHERENCE_TOLERANCE = 1e-3
TURN_ON_WINDOW = 1e-9
PLATES = {"xsample_p": "topp", "xsample_n": "topn"}


def say(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def signal(vectors, name):
    if name not in vectors:
        raise WaveformError(f"node {name} was not recorded")
    return vectors[name]


def sine_frequency(time, source):
    """Frequency of a sine from its upward zero crossings."""
    crossings = rising_edges(time, source - np.mean(source), 0.0)
    if crossings.size < 3:
        raise WaveformError(f"the source crosses zero upwards {crossings.size} times, at least 3 are needed")
    return (crossings.size - 1) / (crossings[-1] - crossings[0])


def sine_fit(time, values, frequency):
    """Least-squares sine of known frequency: amplitude, phase (rad) and offset."""
    omega = 2 * np.pi * frequency
    basis = np.column_stack((np.sin(omega * time), np.cos(omega * time), np.ones_like(time)))
    (a, b, offset), *_ = np.linalg.lstsq(basis, values, rcond=None)
    return float(np.hypot(a, b)), float(np.arctan2(b, a)), float(offset)


def folded_bin(harmonic, cycles, count):
    """Bin of a harmonic in the spectrum of count samples that hold cycles periods."""
    index = (harmonic * cycles) % count
    return min(index, count - index)


def record_cycles(frequency, sample_period, count):
    """Whole periods of the tone in the record, checked for a coherent record with distinct harmonic bins."""
    cycles = frequency * sample_period * count
    whole = int(round(cycles))
    if abs(cycles - whole) > COHERENCE_TOLERANCE:
        raise WaveformError(f"the record holds {cycles:.5f} periods of the tone, not a whole number")
    bins = [folded_bin(harmonic, whole, count) for harmonic in range(1, HARMONICS + 1)]
    if 0 in bins or len(set(bins)) != len(bins):
        raise WaveformError(f"{whole} periods in {count} samples fold harmonics 1 to {HARMONICS} onto bins {bins}")
    return whole


def spectrum_figures(held, cycles):
    """SNDR, third harmonic and largest spur of a coherent record of held samples, in dB."""
    count = held.size
    power = np.abs(np.fft.rfft(held - np.mean(held))) ** 2
    power[1:(count + 1) // 2] *= 2
    signal_bin = folded_bin(1, cycles, count)
    carrier = power[signal_bin]
    rest = np.delete(power, [0, signal_bin])
    if carrier <= 0:
        raise WaveformError("the record holds no tone")
    third = power[folded_bin(3, cycles, count)]
    floor = max(float(np.sum(rest)), np.finfo(float).tiny)
    largest = max(float(np.max(rest)), np.finfo(float).tiny)
    return {
        "sndr_db": 10 * np.log10(carrier / floor),
        "hd3_dbc": 10 * np.log10(max(third, np.finfo(float).tiny) / carrier),
        "spur_dbc": 10 * np.log10(largest / carrier),
    }


def lag(time, leading, lagging, slope, instants):
    """Delay of one node behind another at the instants, by least squares on the source slope."""
    gap = np.interp(instants, time, leading) - np.interp(instants, time, lagging)
    rate = np.interp(instants, time, slope)
    return float(np.sum(gap * rate) / np.sum(rate**2))


def sample_instants(time, vectors, logic_high):
    """The first SAMPLES falls of samp after the settling start, evenly spaced."""
    instants = falling_edges(time, signal(vectors, "samp"), logic_high / 2)
    instants = instants[(instants >= time[0] + SETTLE_TIME) & (instants + HOLD_DELAY <= time[-1])]
    if instants.size < SAMPLES:
        raise WaveformError(f"{instants.size} samples, {SAMPLES} are needed")
    instants = instants[:SAMPLES]
    spacing = np.diff(instants)
    if np.ptp(spacing) > 1e-3 * np.mean(spacing):
        raise WaveformError(f"samples are spaced from {spacing.min() * 1e9:.3f} to {spacing.max() * 1e9:.3f} ns")
    return instants, float(np.mean(spacing))


def reset_end_difference(time, vectors, logic_high, instants):
    """Largest top-plate difference where cal opens before each of the sampled track windows."""
    openings = falling_edges(time, signal(vectors, "cal"), logic_high / 2)
    top = signal(vectors, "topp") - signal(vectors, "topn")
    worst = 0.0
    for instant in instants:
        earlier = openings[openings < instant]
        if earlier.size == 0 or instant - earlier[-1] > 10e-9:
            raise WaveformError(f"no reset phase ends within 10 ns before the sample at {instant * 1e9:.2f} ns")
        worst = max(worst, abs(float(np.interp(earlier[-1], time, top))))
    return worst


def sampler_figures(time, vectors, logic_high):
    """Spectrum, sampling delay, gain, offset, lags and reset residue of the sampled sine."""
    source = signal(vectors, "srcp") - signal(vectors, "srcn")
    top = signal(vectors, "topp") - signal(vectors, "topn")
    instants, sample_period = sample_instants(time, vectors, logic_high)
    print(f"sampler: {instants.size} samples from {instants[0] * 1e9:.2f} to {instants[-1] * 1e9:.2f} ns", flush=True)

    # find the tone at the source and check that the record is coherent
    cycles = record_cycles(sine_frequency(time, source), sample_period, SAMPLES)
    frequency = cycles / (sample_period * SAMPLES)
    source_amplitude, source_phase, source_offset = sine_fit(time, source, frequency)
    print(f"sampler: sine at {frequency / 1e6:.5f} MHz, {cycles} periods in the record, {source_amplitude:.4f} V at the source", flush=True)

    # judge the held samples
    held = np.interp(instants + HOLD_DELAY, time, top)
    amplitude, phase, offset = sine_fit(instants, held, frequency)
    spectrum_result = spectrum_figures(held, cycles)

    # judge tracking at each sampling instant
    omega = 2 * np.pi * frequency
    ideal = source_amplitude * np.sin(omega * instants + source_phase)
    tracking = np.interp(instants, time, top) - ideal - source_offset
    slope = np.gradient(signal(vectors, "srcp"), time)
    period = 1 / frequency
    delay = ((phase - source_phase) / omega + period / 2) % period - period / 2

    return {
        "tracking_error_mv": float(np.max(np.abs(tracking))) * 1e3,
        "sampling_delay_ps": delay * 1e12,
        "sampler_gain": amplitude / source_amplitude,
        "sampler_offset_mv": abs(offset) * 1e3,
        "sampler_sndr_db": spectrum_result["sndr_db"],
        "sampler_hd3_dbc": spectrum_result["hd3_dbc"],
        "sampler_spur_dbc": spectrum_result["spur_dbc"],
        "top_lag_ps": lag(time, signal(vectors, "vinp"), signal(vectors, "topp"), slope, instants) * 1e12,
        "group_lag_ps": lag(time, signal(vectors, "vinp"), signal(vectors, "botp3"), slope, instants) * 1e12,
        "reset_difference_mv": reset_end_difference(time, vectors, logic_high, instants) * 1e3,
    }


def front_end_bend(time, vectors, logic_high):
    """Held top-plate difference against the DC input at each level, and its bend from a straight line.

    The bend is the worst distance of a held value from the fitted line, referred to the input
    through the fitted gain, in LSB of the 10-bit full scale.
    """
    schedule = level_inputs()
    instants = falling_edges(time, signal(vectors, "samp"), logic_high / 2)
    instants = instants[instants + HOLD_DELAY <= time[-1]]
    if instants.size < schedule.size:
        raise WaveformError(f"{instants.size} samples, the schedule has {schedule.size} levels")
    instants = instants[-schedule.size:]

    # check the schedule against the pins
    inputs = np.interp(instants, time, signal(vectors, "vinp") - signal(vectors, "vinn"))
    for planned, seen, instant in zip(schedule, inputs, instants):
        if abs(planned - seen) > INPUT_TOLERANCE_V:
            raise WaveformError(f"input at {instant * 1e9:.2f} ns is {seen:.4f} V, the schedule says {planned:.4f} V")

    # fit the held values
    held = np.interp(instants + HOLD_DELAY, time, signal(vectors, "topp") - signal(vectors, "topn"))
    gain, intercept = np.polyfit(inputs, held, 1)
    if gain <= 0:
        raise WaveformError(f"the held values fall as the input rises (gain {gain:.4f})")
    residual = (held - (gain * inputs + intercept)) / gain / LSB_V
    for seen, value, error in zip(inputs, held, residual):
        print(f"levels: {seen:+.5f} V held as {value:+.6f} V, {error:+.3f} LSB from the line", flush=True)
    return {
        "front_end_bend_lsb": float(np.max(np.abs(residual))),
        "front_end_gain": float(gain),
        "front_end_offset_mv": abs(float(intercept)) * 1e3,
    }


def switch_stress(time, vectors, vdd, cell_text):
    """Worst terminal pair over vdd of the sampling switches, and of their devices on the boosted nodes."""
    ports, devices = cell_devices(cell_text, "bootstrap_switch")
    boosted_devices = [(name, nodes) for name, nodes in devices if set(nodes) & set(BOOSTED_NODES)]
    if not boosted_devices:
        raise NetlistError(f"no device of bootstrap_switch touches {', '.join(BOOSTED_NODES)}")

    ratios = []
    for group, label in ((devices, "worst pair"), (boosted_devices, "worst boosted pair")):
        nets = []
        for instance, port_nets in SWITCHES.items():
            nets += instance_nets(ports, group, instance, port_nets)
        ratio, device, first, second, moment = worst_pair(time, vectors, nets, vdd)
        print(f"sampler: {label} {device} {first} to {second} at {moment * 1e9:.3f} ns, {ratio * vdd:.4f} V", flush=True)
        ratios.append(ratio)
    return tuple(ratios)


def turn_on_gate_to_plate(time, vectors, vdd):
    """Worst voltage from a switch's gate to its top plate within TURN_ON_WINDOW after samp rises, over vdd.

    This is the stress that the reset phase guards against as the boosted gate rises onto a plate that
    still holds the previous sample. Returns (ratio, switch, time of the worst point).
    """
    starts = rising_edges(time, signal(vectors, "samp"), vdd / 2)
    if starts.size == 0:
        raise WaveformError("samp never rises")
    window = np.zeros(time.size, dtype=bool)
    for start in starts:
        window |= (time >= start) & (time <= start + TURN_ON_WINDOW)

    best = (-1.0, None, None)
    for switch, plate in PLATES.items():
        across = np.abs(signal(vectors, f"{switch}.gate") - signal(vectors, plate))
        across = np.where(window, across, -1.0)
        index = int(np.argmax(across))
        if across[index] > best[0]:
            best = (float(across[index]), switch, float(time[index]))
    return (best[0] / vdd,) + best[1:]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", nargs="?", choices=["sampler", "levels"], default="sampler")
    arguments = parser.parse_args(argv)

    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
        if arguments.bench == "levels":
            time, vectors = read_named_table(folder / LEVELS_RECORD)
            print(f"levels: read {time.size} points of {len(vectors)} nodes", flush=True)
            for name, value in front_end_bend(time, vectors, vdd).items():
                say(name, value)
            return 0

        time, vectors = read_named_table(folder / RECORD)
        print(f"sampler: read {time.size} points of {len(vectors)} nodes", flush=True)
        for name, value in sampler_figures(time, vectors, vdd).items():
            say(name, value)
        overall, boosted = switch_stress(time, vectors, vdd, SWITCH_CELL.read_text())
        say("max_terminal_ratio", overall)
        say("boosted_terminal_ratio", boosted)

        # judge the gate against the plate as each switch turns on
        ratio, switch, moment = turn_on_gate_to_plate(time, vectors, vdd)
        print(f"sampler: worst turn-on {switch} gate to plate at {moment * 1e9:.3f} ns, {ratio * vdd:.4f} V", flush=True)
        say("turn_on_gate_ratio", ratio)
    except (WaveformError, NetlistError, KeyError, ValueError, OSError) as error:
        print(f"sampler: error: {error}", file=sys.stderr, flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
