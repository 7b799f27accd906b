"""Datasheet plots."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from . import codes as code_reader
from . import spectrum
from .levels import fit_levels, ideal_codes
from .post import LEVEL_INPUTS, RANGE_INPUTS
from .timing import sampling_instants
from .waveform import WaveformError, falling_edges, read_wrdata, value_at


def levels_plot(record, logic_high, title, output):
    """Codes of the DC levels and full-scale inputs against the input, with the fit's residual."""
    names = ["valid"] + code_reader.code_names() + ["samp", "vinp", "vinn"]
    time, vectors = read_wrdata(record, names)
    code_times, codes = code_reader.read_codes(time, vectors, logic_high)

    # pair codes with the inputs at their sampling instants
    count = len(LEVEL_INPUTS) + len(RANGE_INPUTS)
    if codes.size < count:
        raise WaveformError(f"{codes.size} codes, the levels run has {count} conversions")
    instants = sampling_instants(code_times[:count], falling_edges(time, vectors["samp"], logic_high / 2))
    inputs = np.array([value_at(time, vectors["vinp"] - vectors["vinn"], t) for t in instants])
    codes = codes[:count]
    levels = len(LEVEL_INPUTS)
    gain, offset, worst = fit_levels(inputs[:levels], codes[:levels])
    line = gain * ideal_codes(inputs) + offset + (1 - gain) * ideal_codes(0.0)
    print(f"plots: gain {gain:.4f}, worst {worst:.3f} LSB", flush=True)

    # draw transfer and residual
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 5), sharex=True, gridspec_kw={"height_ratios": [2, 1]})
    upper.plot(inputs[:levels], codes[:levels], "o", label="DC levels")
    upper.plot(inputs[levels:], codes[levels:], "s", label="full scale and over-range")
    upper.plot(np.sort(inputs), np.sort(line), "-", linewidth=0.8, label=f"fit, gain {gain:.3f}")
    upper.set_ylabel("code")
    upper.legend(loc="upper left", fontsize=8)
    upper.set_title(title, fontsize=9)
    lower.axhline(0, color="grey", linewidth=0.5)
    lower.plot(inputs[:levels], codes[:levels] - line[:levels], "o")
    lower.set_ylabel("from fit (LSB)")
    lower.set_xlabel("differential input (V)")
    figure.tight_layout()
    figure.savefig(output, dpi=80)
    print(f"plots: wrote {output}", flush=True)


def read_code_record(record):
    """Codes of a model record and the period count named in its first line."""
    try:
        with open(record) as handle:
            words = handle.readline().split()
        codes = np.loadtxt(record, ndmin=1)
    except (OSError, ValueError) as error:
        raise spectrum.SpectrumError(f"{record}: cannot read the code record ({error})") from error
    if len(words) != 3 or words[:2] != ["#", "cycles"] or not words[2].isdigit():
        raise spectrum.SpectrumError(f"{record}: the first line does not give the period count")
    return codes, int(words[2])


def spectrum_plot(record, title, output):
    """Spectrum of a coherent code record in dB below the tone, with its figures."""
    codes, cycles = read_code_record(record)
    result = spectrum.measure(codes, cycles)
    levels = spectrum.spectrum_db(codes, cycles)
    print(f"plots: SNDR {result['sndr_db']:.2f} dB, SFDR {result['sfdr_db']:.2f} dB, ENOB {result['enob']:.2f}", flush=True)

    # draw the spectrum over the first Nyquist zone
    figure, axes = plt.subplots(figsize=(6, 3.5))
    frequency = np.arange(levels.size) / codes.size
    axes.plot(frequency[1:], levels[1:], linewidth=0.6)
    axes.set_ylim(-130, 5)
    axes.set_xlim(0, 0.5)
    axes.set_xlabel("frequency (share of the sample rate)")
    axes.set_ylabel("dB below the tone")
    axes.set_title(title, fontsize=9)
    axes.text(0.02, -125, f"SNDR {result['sndr_db']:.1f} dB, SFDR {result['sfdr_db']:.1f} dB, ENOB {result['enob']:.2f}", fontsize=8)
    figure.tight_layout()
    figure.savefig(output, dpi=80)
    print(f"plots: wrote {output}", flush=True)


class ValuesError(ValueError):
    pass


def read_trim_values(values):
    """Offset before trim and residual of every mismatch sample, by corner, from signoff's values.csv."""
    import csv

    try:
        with open(values, newline="") as handle:
            rows = list(csv.DictReader(handle))
    except (OSError, csv.Error) as error:
        raise ValuesError(f"{values}: cannot read the values table ({error})") from error
    if not rows or not {"row", "where", "value"} <= set(rows[0]):
        raise ValuesError(f"{values}: no table with the columns row, where and value")

    # pair the two rows of each sample
    samples = {}
    for row in rows:
        if row["row"] not in ("offset_before_trim", "trim_residual") or " sample " not in row["where"]:
            continue
        corner, _, number = row["where"].partition(" sample ")
        try:
            value = float(row["value"])
        except ValueError as error:
            raise ValuesError(f"{values}: {row['row']} at {row['where']} is not a number") from error
        samples.setdefault(corner, {}).setdefault(int(number), {})[row["row"]] = value
    if not samples:
        raise ValuesError(f"{values}: no mismatch samples of the trim rows")

    result = {}
    for corner, by_number in samples.items():
        pairs = [(entry.get("offset_before_trim"), entry.get("trim_residual")) for _, entry in sorted(by_number.items())]
        if any(before is None or after is None for before, after in pairs):
            raise ValuesError(f"{values}: a sample at {corner} lacks one of the two trim rows")
        result[corner] = np.array(pairs)
    return result


def trim_plot(values, title, output, limit_mv=1.95):
    """Offset before trim and residual after it, for every mismatch sample at each corner."""
    samples = read_trim_values(values)

    # draw one column of points per corner
    figure, axes = plt.subplots(figsize=(6, 3.5))
    for index, (corner, pairs) in enumerate(sorted(samples.items())):
        spread = index + np.linspace(-0.25, 0.25, len(pairs))
        axes.plot(spread, pairs[:, 0], "o", markersize=3, color="tab:grey", label="before trim" if index == 0 else None)
        axes.plot(spread, pairs[:, 1], "o", markersize=3, color="tab:blue", label="after trim" if index == 0 else None)
        print(f"plots: {corner}, {len(pairs)} samples, before up to {pairs[:, 0].max():.2f} mV, after up to {pairs[:, 1].max():.3f} mV", flush=True)
    axes.axhline(limit_mv, color="tab:red", linewidth=0.8, label=f"limit {limit_mv} mV")
    axes.set_xticks(range(len(samples)))
    axes.set_xticklabels(sorted(samples))
    axes.set_ylabel("comparator offset magnitude (mV)")
    axes.legend(fontsize=8)
    axes.set_title(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=80)
    print(f"plots: wrote {output}", flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", type=Path, help="levels.txt of a levels run, model_codes.txt of a model run, or values.csv of a sign-off run")
    parser.add_argument("output", type=Path)
    parser.add_argument("--vdd", type=float, default=1.2)
    parser.add_argument("--title", default="DC levels")
    parser.add_argument("--spectrum", action="store_true", help="draw the spectrum of a model code record")
    parser.add_argument("--trim", action="store_true", help="draw the trim rows of every mismatch sample from signoff's values.csv")
    arguments = parser.parse_args(argv)
    if arguments.trim:
        trim_plot(arguments.record, arguments.title, arguments.output)
    elif arguments.spectrum:
        spectrum_plot(arguments.record, arguments.title, arguments.output)
    else:
        levels_plot(arguments.record, arguments.vdd, arguments.title, arguments.output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
