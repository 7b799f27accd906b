"""Datasheet plots."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from . import codes as code_reader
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


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", type=Path, help="levels.txt of a levels run")
    parser.add_argument("output", type=Path)
    parser.add_argument("--vdd", type=float, default=1.2)
    parser.add_argument("--title", default="DC levels")
    arguments = parser.parse_args(argv)
    levels_plot(arguments.record, arguments.vdd, arguments.title, arguments.output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
