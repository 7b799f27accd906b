"""Model SNDR bench."""

import os
import sys
import time
from dataclasses import replace
from pathlib import Path

import numpy as np

from . import spectrum
from .levels import FitError, fit_levels, level_inputs
from .model import ModelError, convert, measure_parameters, quantiser_parameters
from .model_runs import BlockRunError, progress, say
from .waveform import WaveformError

RECORD = 4096
CYCLES = 2007
AMPLITUDE_DBFS = -1.0
FULL_SCALE_V = 1.0
PHASE = 0.3
SEED = 1
CODES_FILE = "model_codes.txt"
SNDR_LIMIT_DB = 54.0

# input-referred budget of each term, mV rms (architecture, "Budgets")
BUDGET_MV = {
    "quantisation": 0.58,
    "comparator_noise": 0.43,
    "capacitor_mismatch": 0.3,
    "reference_settling": 0.43,
    "sampling_distortion": 0.3,
    "ktc": 0.1,
}


def sine_record(parameters, noise=True, seed=SEED):
    """Codes of the coherent test sine and its period count."""
    amplitude = FULL_SCALE_V * 10 ** (AMPLITUDE_DBFS / 20)
    frequency = CYCLES / RECORD * parameters.sample_rate
    times = np.arange(RECORD) / parameters.sample_rate

    def source(t):
        return amplitude * np.sin(2 * np.pi * frequency * t + PHASE)

    return convert(source, times, parameters, noise=noise, seed=seed)


def term_parameters(parameters):
    """The quantiser alone, then the quantiser with one error term each."""
    base = quantiser_parameters(parameters)
    return {
        "quantisation": base,
        "comparator_noise": replace(base, comparator_noise_v=parameters.comparator_noise_v),
        "capacitor_mismatch": replace(
            base,
            weights_positive=parameters.weights_positive,
            weights_negative=parameters.weights_negative,
            areas_um2=parameters.areas_um2,
            parasitic_units=parameters.parasitic_units,
        ),
        "reference_settling": replace(base, settling_fraction=parameters.settling_fraction),
        "sampling_distortion": replace(base, sampler_polynomial=parameters.sampler_polynomial),
        "ktc": replace(base, ktc_noise_v=parameters.ktc_noise_v),
    }


def budget_shares(parameters):
    """Input-referred RMS of each term in mV, from the noise and distortion it adds to the quantiser."""
    lsb_mv = parameters.input_lsb_v() * 1e3
    shares = {}
    quantiser_rms = None
    for term, term_set in term_parameters(parameters).items():
        rms = spectrum.measure(sine_record(term_set), CYCLES)["noise_rms_codes"]
        if term == "quantisation":
            quantiser_rms = rms
            shares[term] = rms * lsb_mv
        else:
            shares[term] = np.sqrt(max(rms**2 - quantiser_rms**2, 0.0)) * lsb_mv
    return shares


def furthest_over_budget(shares):
    """The term whose share stands furthest above its budget, and by how much in mV rms."""
    term = max(shares, key=lambda name: shares[name] - BUDGET_MV[name])
    return term, shares[term] - BUDGET_MV[term]


def dc_levels(parameters):
    """Straight-line fit of the model's codes for the DC levels, noise off."""
    inputs = level_inputs()
    codes = np.array([convert(lambda t, level=level: np.full_like(t, level), np.zeros(1), parameters, noise=False)[0] for level in inputs])
    gain, _, worst = fit_levels(inputs, codes)
    return gain, worst


def main():
    started = time.monotonic()
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        temperature = float(os.environ["SIGNOFF_TEMP"])
        reference = float(os.environ.get("SIGNOFF_VREF", "1.0"))
        corner = os.environ.get("SIGNOFF_CORNER", "unknown")
        progress(f"block runs at {corner}, {vdd} V, {temperature} C")

        # parameters from the block runs
        parameters, figures = measure_parameters(folder, header, netlist, vdd, temperature, reference)
        for name, value in figures.items():
            say(name, value)
        say("latch_asymmetry_mv", parameters.latch_asymmetry_v * 1e3)
        say("comparator_offset_residue_mv", (parameters.trim_step_v / 2 + parameters.latch_asymmetry_v) * 1e3)
        say("input_lsb_mv", parameters.input_lsb_v() * 1e3)
        progress(
            f"comparator noise {figures['comparator_noise_estimate_mv']:.3f} mV rms is an estimate from .noise of the "
            f"input pair at its integration-phase operating point, weighed by a {figures['integration_ps']:.0f} ps "
            f"integration window, with the input pair {100 * figures['input_pair_noise_share']:.1f} % of the noise run's total"
        )

        # the record
        progress(f"converting {RECORD} samples of {CYCLES}/{RECORD} of the sample rate at {AMPLITUDE_DBFS} dBFS")
        codes = sine_record(parameters)
        np.savetxt(folder / CODES_FILE, codes, fmt="%d", header=f"cycles {CYCLES}")
        result = spectrum.measure(codes, CYCLES)
        say("sndr_db", result["sndr_db"])
        say("sfdr_db", result["sfdr_db"])
        say("enob", result["enob"])
        say("amplitude_codes", result["amplitude_codes"])

        # DC levels of the model
        gain, worst = dc_levels(parameters)
        say("dc_gain", gain)
        say("dc_fit_error_lsb", worst)

        # budget terms
        progress("input-referred share of each budget term, model runs with one term at a time")
        shares = budget_shares(parameters)
        for term, share in shares.items():
            say(f"{term}_mv", share)
            verdict = "within" if share <= BUDGET_MV[term] else "over"
            progress(f"{term}: {share:.3f} mV rms, {verdict} its {BUDGET_MV[term]} mV budget")
        total = float(np.sqrt(sum(share**2 for share in shares.values())))
        say("budget_total_mv", total)
        if result["sndr_db"] < SNDR_LIMIT_DB:
            worst_term, excess = furthest_over_budget(shares)
            progress(
                f"the specification's {SNDR_LIMIT_DB} dB is out of reach on this model. The term furthest over its "
                f"budget is {worst_term}, by {excess:.3f} mV rms"
            )
        say("bench_seconds", time.monotonic() - started)
    except (BlockRunError, WaveformError, spectrum.SpectrumError, ModelError, FitError, np.linalg.LinAlgError, KeyError, ValueError, OSError) as error:
        print(f"model: error: {error}", file=sys.stderr, flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
