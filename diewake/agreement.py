"""Model agreement bench."""

import os
import re
import sys
import time
from pathlib import Path

import numpy as np

from . import codes as code_reader
from .model import ModelError, convert, measure_parameters
from .model_runs import BlockRunError, Runner, say
from .timing import sampling_instants
from .waveform import WaveformError, falling_edges, read_wrdata

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "agreement.sp"
RECORD = "agreement.txt"
SAMPLES = 16
INCLUDE = re.compile(r"^\.include\s+(\S+)\s*$", re.IGNORECASE | re.MULTILINE)
PARAMETER = re.compile(r"\b(amplitude|frequency|phase)=([-+]?[\d.]+(?:[eE][-+]?\d+)?)")


class AgreementError(ValueError):
    pass


def progress(text):
    print(f"agreement: {text}", flush=True)


def inline(path, root):
    """A deck file with $ROOT replaced and every .include under $ROOT written out in place.

    ngspice expands environment variables in .include paths but not in the d_cosim model's
    file name, so the whole-circuit harness is written out here.
    """
    text = Path(path).read_text().replace("$ROOT", str(root))

    def expand(match):
        included = Path(match.group(1))
        if str(included).startswith(str(root)):
            return inline(included, root)
        return match.group(0)

    return INCLUDE.sub(expand, text)


def stimulus(deck_text):
    """Amplitude, frequency and phase of the deck's differential sine."""
    found = {}
    for name, value in PARAMETER.findall(deck_text):
        if name in found:
            raise AgreementError(f"the deck sets {name} twice")
        found[name] = float(value)
    missing = {"amplitude", "frequency", "phase"} - set(found)
    if missing:
        raise AgreementError(f"the deck sets no {', '.join(sorted(missing))}")
    return found["amplitude"], found["frequency"], np.radians(found["phase"])


def rms_difference(model_codes, circuit_codes):
    """RMS difference of two code records of equal length, in LSB."""
    model_codes = np.asarray(model_codes, dtype=float)
    circuit_codes = np.asarray(circuit_codes, dtype=float)
    if model_codes.ndim != 1 or model_codes.size == 0:
        raise AgreementError("the model's record is empty")
    if model_codes.shape != circuit_codes.shape:
        raise AgreementError(f"{model_codes.size} model codes against {circuit_codes.size} from the circuit")
    if not (np.all(np.isfinite(model_codes)) and np.all(np.isfinite(circuit_codes))):
        raise AgreementError("a code is not a finite number")
    return float(np.sqrt(np.mean((model_codes - circuit_codes) ** 2)))


def circuit_codes(runner, vdd):
    """The whole circuit's first 16 codes and their sampling instants."""
    body = inline(DECK, ROOT)
    folder = runner.folder / "circuit"
    folder.mkdir(parents=True, exist_ok=True)
    template = folder / "agreement.sp"
    template.write_text(body)
    runner.run("circuit", template, [])

    names = ["valid"] + code_reader.code_names() + ["samp", "vinp", "vinn"]
    time_points, vectors = read_wrdata(folder / RECORD, names)
    code_times, codes = code_reader.read_codes(time_points, vectors, vdd)
    if codes.size < SAMPLES:
        raise AgreementError(f"the circuit gave {codes.size} codes, the record needs {SAMPLES}")
    instants = sampling_instants(code_times[:SAMPLES], falling_edges(time_points, vectors["samp"], vdd / 2))
    return instants, codes[:SAMPLES], body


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

        # block runs for the model
        progress(f"block runs at {corner}, {vdd} V, {temperature} C")
        parameters, figures = measure_parameters(folder, header, netlist, vdd, temperature, reference)
        for name, value in figures.items():
            say(name, value)

        # whole circuit
        progress("whole circuit, 16 samples of a sine at 3/16 of the sample rate, trim preset")
        runner = Runner(folder, header, netlist)
        instants, circuit, body = circuit_codes(runner, vdd)
        amplitude, frequency, phase = stimulus(body)

        # model with every random term off
        def source(t):
            return amplitude * np.sin(2 * np.pi * frequency * t + phase)

        model = convert(source, instants, parameters, noise=False)
        for index, (instant, left, right) in enumerate(zip(instants, circuit, model)):
            progress(f"sample {index} at {instant * 1e9:.2f} ns, circuit {left}, model {right}")

        # report
        say("rms_code_difference_lsb", rms_difference(model, circuit))
        say("worst_code_difference_lsb", float(np.max(np.abs(model - circuit))))
        say("sampling_delay_ps", parameters.sampling_delay_s * 1e12)
        say("sampler_gain", parameters.sampler_polynomial[1])
        say("sampler_offset_mv", parameters.sampler_polynomial[0] * 1e3)
        say("comparator_offset_used_mv", parameters.comparator_offset_v * 1e3)
        say("end_kick_used_mv", parameters.end_kick_v * 1e3)
        say("attenuation", figures["attenuation"])
        say("input_lsb_mv", parameters.input_lsb_v() * 1e3)
        say("bench_seconds", time.monotonic() - started)
    except (AgreementError, BlockRunError, WaveformError, ModelError, KeyError, ValueError, OSError) as error:
        print(f"agreement: error: {error}", file=sys.stderr, flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
