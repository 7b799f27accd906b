"""Sampler bench figures."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from .terminals import NetlistError, cell_devices, instance_nets, read_named_table, worst_pair
from .waveform import WaveformError, falling_edges, rising_edges

RECORD = "sampler.txt"
SWITCH_CELL = Path("cells/bootstrap_switch.spice")
SWITCHES = {
    "xsample_p": ["vinp", "topp", "samp", "vdda", "0"],
    "xsample_n": ["vinn", "topn", "samp", "vdda", "0"],
}
BOOSTED_NODES = ("gate", "cp", "cn", "ctl")
HOLD_DELAY = 40e-9
SETTLE_TIME = 300e-9
MINIMUM_SAMPLES = 8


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
    """Least-squares sine of known frequency: amplitude, phase (rad), offset and residual RMS."""
    omega = 2 * np.pi * frequency
    basis = np.column_stack((np.sin(omega * time), np.cos(omega * time), np.ones_like(time)))
    (a, b, offset), *_ = np.linalg.lstsq(basis, values, rcond=None)
    residual = values - basis @ np.array([a, b, offset])
    freedom = max(values.size - 3, 1)
    return float(np.hypot(a, b)), float(np.arctan2(b, a)), float(offset), float(np.sqrt(np.sum(residual**2) / freedom))


def lag(time, leading, lagging, slope, instants):
    """Delay of one node behind another at the instants, by least squares on the source slope."""
    gap = np.interp(instants, time, leading) - np.interp(instants, time, lagging)
    rate = np.interp(instants, time, slope)
    return float(np.sum(gap * rate) / np.sum(rate**2))


def sampler_figures(time, vectors, logic_high):
    """Tracking error, sampling delay, gain, offset, residual and lags of the sampled sine."""
    source = signal(vectors, "srcp") - signal(vectors, "srcn")
    top = signal(vectors, "topp") - signal(vectors, "topn")
    # skip the samples of the settling start, while vcm and the plates leave their operating point
    instants = falling_edges(time, signal(vectors, "samp"), logic_high / 2)
    instants = instants[(instants >= time[0] + SETTLE_TIME) & (instants + HOLD_DELAY <= time[-1])]
    if instants.size < MINIMUM_SAMPLES:
        raise WaveformError(f"{instants.size} samples, at least {MINIMUM_SAMPLES} are needed")
    print(f"sampler: {instants.size} samples from {instants[0] * 1e9:.2f} to {instants[-1] * 1e9:.2f} ns", flush=True)

    # fit the source on every point and the held values on the samples
    frequency = sine_frequency(time, source)
    source_amplitude, source_phase, source_offset, _ = sine_fit(time, source, frequency)
    held = np.interp(instants + HOLD_DELAY, time, top)
    amplitude, phase, offset, residual = sine_fit(instants, held, frequency)
    print(f"sampler: sine at {frequency / 1e6:.5f} MHz, {source_amplitude:.4f} V at the source", flush=True)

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
        "sampler_residual_mv": residual * 1e3,
        "sampler_sndr_db": 20 * np.log10(amplitude / np.sqrt(2) / residual) if residual > 0 else float("inf"),
        "top_lag_ps": lag(time, signal(vectors, "vinp"), signal(vectors, "topp"), slope, instants) * 1e12,
        "group_lag_ps": lag(time, signal(vectors, "vinp"), signal(vectors, "botp3"), slope, instants) * 1e12,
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


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.parse_args(argv)

    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
        time, vectors = read_named_table(folder / RECORD)
        print(f"sampler: read {time.size} points of {len(vectors)} nodes", flush=True)
        for name, value in sampler_figures(time, vectors, vdd).items():
            say(name, value)
        overall, boosted = switch_stress(time, vectors, vdd, SWITCH_CELL.read_text())
        say("max_terminal_ratio", overall)
        say("boosted_terminal_ratio", boosted)
    except (WaveformError, NetlistError, KeyError, ValueError, OSError) as error:
        print(f"sampler: error: {error}", file=sys.stderr, flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
