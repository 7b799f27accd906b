"""Block runs for the model's parameters."""

import re
import subprocess
import time
from pathlib import Path

import numpy as np

from . import sampler
from .model import NOMINAL_WEIGHTS, SAMPLE_RATE, Parameters, ktc_noise
from .terminals import logical_lines, read_named_table
from .waveform import WaveformError, falling_edges

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
MODEL_CELLS = ("comparator", "cdac_array", "bootstrap_switch", "cal_switch", "dac_driver", "dac_driver_track")
FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
SIZE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)$")
SCALES = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}

# Run the sampler deck over 16 samples at 7/16 of the sample rate in place of its 32 at 15/32, which
# halves its time and still keeps the first seven harmonics in bins of their own.
SAMPLER_SAMPLES = 16
SAMPLER_CYCLES = 7
SAMPLER_EDITS = {
    ".param frequency=4.6875meg": f".param frequency={SAMPLER_CYCLES / SAMPLER_SAMPLES * SAMPLE_RATE:.6g}",
    "tran 4n 3360n": "tran 4n 1800n",
}

# Stop the settling deck once its last figure is read, at 163.85 ns, which saves a fifth of its time
# Bound its step at 50 ps in place of 20 ps, which gave the same settling error at tt and halved its time.
SETTLING_EDITS = {"tran 20p 200n": "tran 50p 164n"}

# Weigh the input-referred noise density by the integration window from this frequency up, and
# take slower noise as offset drift, which the model does not hold.
NOISE_LOWEST_HZ = 1e6


class BlockRunError(RuntimeError):
    pass


def say(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def progress(text):
    print(f"model: {text}", flush=True)


def number(text):
    """A SPICE number with an optional scale letter and unit, such as 7.70524u."""
    match = SIZE.match(text.strip())
    if not match:
        raise BlockRunError(f"'{text}' is not a number")
    suffix = match.group(2).lower()
    scale = 1e6 if suffix.startswith("meg") else SCALES.get(suffix[:1])
    if scale is None:
        raise BlockRunError(f"'{text}' has an unknown scale")
    return float(match.group(1)) * scale


def subcircuit(text, name):
    """Ports and body lines of one subcircuit of a netlist."""
    ports, body = None, []
    for line in logical_lines(text):
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == name:
            ports = [word.lower() for word in words[2:] if "=" not in word]
        elif words[0].lower() == ".ends" and ports is not None:
            return ports, body
        elif ports is not None:
            body.append(line)
    raise BlockRunError(f"the netlist holds no subcircuit {name}")


def instance_parameters(words):
    return {key.lower(): value for key, value in (word.split("=", 1) for word in words if "=" in word)}


def dac_geometry(netlist_text):
    """Width and length in um of each weight of cdac_array, by its bottom-plate port b0 to b9."""
    ports, body = subcircuit(netlist_text, "cdac_array")
    sizes = {}
    for line in body:
        words = line.split()
        if "cap_cmim" not in (word.lower() for word in words):
            continue
        nodes = [word.lower() for word in words[1:3]]
        if nodes[0] != ports[0] or nodes[1] not in ports[1:11]:
            raise BlockRunError(f"cdac_array: {words[0]} does not join the top plate to a bottom plate")
        index = ports.index(nodes[1]) - 1
        if index in sizes:
            raise BlockRunError(f"cdac_array: bottom plate {nodes[1]} has two weights")
        values = instance_parameters(words)
        if values.get("mm_ok") != "1":
            raise BlockRunError(f"cdac_array: {words[0]} has no mm_ok=1, so the kit draws no mismatch for it")
        sizes[index] = (number(values["w"]) * 1e6, number(values["l"]) * 1e6)
    if sorted(sizes) != list(range(NOMINAL_WEIGHTS.size)):
        raise BlockRunError(f"cdac_array: weights on bottom plates {sorted(sizes)}, ten are needed")
    return np.array([sizes[index] for index in range(NOMINAL_WEIGHTS.size)])


def attenuation_group(top_level_text):
    """Indices of the weights whose drivers track vin, from the instances of dac_driver_track in sar_adc."""
    _, body = subcircuit(top_level_text, "sar_adc")
    group = set()
    for line in body:
        words = [word.lower() for word in line.split()]
        if "dac_driver_track" in words:
            match = re.fullmatch(r"bot[pn](\d+)", words[1])
            if not match:
                raise BlockRunError(f"sar_adc: {words[0]} drives {words[1]}, not a bottom plate")
            group.add(int(match.group(1)))
    if not group:
        raise BlockRunError("sar_adc holds no dac_driver_track, so the attenuation group is unknown")
    return tuple(sorted(group))


def input_stage(netlist_text):
    """The comparator's input pair and tail device as a subcircuit of their own."""
    _, body = subcircuit(netlist_text, "comparator")
    pair, tail = [], []
    for line in body:
        words = line.split()
        if not words[0].lower().startswith("x") or len(words) < 6:
            continue
        nodes = [word.lower() for word in words[1:5]]
        if nodes[1] in ("inp", "inn"):
            pair.append(line)
        elif nodes[1] == "evaluate" and "tail" in (nodes[0], nodes[2]) and "nmos" in words[5].lower():
            tail.append(line)
    allowed = {"dip", "din", "inp", "inn", "tail", "evaluate", "vss"}
    for line in pair + tail:
        if not set(word.lower() for word in line.split()[1:5]) <= allowed:
            raise BlockRunError(f"comparator: input device '{line}' reaches a node outside the input stage")
    if not pair or not tail:
        raise BlockRunError(f"comparator: {len(pair)} input devices and {len(tail)} tail devices found")
    lines = [".subckt input_stage dip din inp inn tail evaluate vss"] + pair + tail + [".ends input_stage"]
    return "\n".join(lines) + "\n", [line.split()[0].lower() for line in pair], [line.split()[0].lower() for line in tail]


class Runner:
    """Writes decks that include the corner's header and netlist, and runs ngspice on them one at a time."""

    def __init__(self, folder, header, netlist):
        self.folder = Path(folder)
        self.header = Path(header)
        self.netlist = Path(netlist)
        self.seconds = {}

    def deck(self, name, template, edits=None, extra=""):
        """Write a run deck from a bench deck, with its title line replaced and its edits checked."""
        text = template.read_text()
        for old, new in (edits or {}).items():
            if old not in text:
                raise BlockRunError(f"{template.name} no longer holds '{old}'")
            text = text.replace(old, new)
        body = text.split("\n", 1)[1]
        folder = self.folder / name
        folder.mkdir(parents=True, exist_ok=True)
        deck = folder / "run.sp"
        deck.write_text(f"* {name} block run for the model\n.include {self.header}\n.include {self.netlist}\n{extra}{body}")
        return deck

    def run(self, name, template, expected, edits=None, extra=""):
        """Run one deck and return the figures it printed; every expected figure must be there."""
        deck = self.deck(name, template, edits, extra)
        progress(f"{name}: running {template.name}")
        start = time.monotonic()
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, capture_output=True, text=True)
        self.seconds[name] = time.monotonic() - start
        (deck.parent / "run.log").write_text(result.stdout + result.stderr)
        if result.returncode != 0:
            raise BlockRunError(f"{name}: ngspice stopped with code {result.returncode}, see {deck.parent / 'run.log'}")
        figures = {}
        for line in result.stdout.splitlines():
            match = FIGURE.match(line)
            if match:
                figures[match.group(1).lower()] = float(match.group(2))
        missing = [figure for figure in expected if figure not in figures]
        if missing:
            raise BlockRunError(f"{name}: no figure {', '.join(missing)} in {deck.parent / 'run.log'}")
        progress(f"{name}: done in {self.seconds[name]:.0f} s")
        return figures, deck.parent


def weight_capacitances(runner):
    """Each weight of cdac_array in fF as the simulator sees it, from a ramp on the top plate."""
    figures, _ = runner.run("weights", BENCHES / "model_weights.sp", [f"weight{index}_ff" for index in range(10)])
    return np.array([figures[f"weight{index}_ff"] for index in range(10)])


def sampler_parameters(runner, vdd):
    """Sampling delay and the held top-plate difference as a cubic in the input."""
    _, folder = runner.run("sampler", BENCHES / "sampler.sp", [], edits=SAMPLER_EDITS)
    time_points, vectors = read_named_table(folder / sampler.RECORD)
    source = vectors["srcp"] - vectors["srcn"]
    top = vectors["topp"] - vectors["topn"]

    # take evenly spaced sampling instants after the settling time
    instants = falling_edges(time_points, vectors["samp"], vdd / 2)
    instants = instants[(instants >= time_points[0] + sampler.SETTLE_TIME) & (instants + sampler.HOLD_DELAY <= time_points[-1])]
    if instants.size < SAMPLER_SAMPLES:
        raise WaveformError(f"sampler: {instants.size} samples, {SAMPLER_SAMPLES} are needed")
    instants = instants[:SAMPLER_SAMPLES]
    period = float(np.mean(np.diff(instants)))

    # fit the source and the held values
    cycles = sampler.record_cycles(sampler.sine_frequency(time_points, source), period, SAMPLER_SAMPLES)
    frequency = cycles / (period * SAMPLER_SAMPLES)
    amplitude, phase, offset = sampler.sine_fit(time_points, source, frequency)
    held = np.interp(instants + sampler.HOLD_DELAY, time_points, top)
    _, held_phase, _ = sampler.sine_fit(instants, held, frequency)
    omega = 2 * np.pi * frequency
    delay = ((held_phase - phase) / omega + 0.5 / frequency) % (1 / frequency) - 0.5 / frequency

    # fit the held values as a cubic in the input at the delayed instant
    inputs = amplitude * np.sin(omega * (instants + delay) + phase) + offset
    polynomial = np.polynomial.polynomial.polyfit(inputs, held, 3)
    figures = sampler.spectrum_figures(held, cycles)
    return delay, tuple(float(value) for value in polynomial), figures


def integration_window(runner):
    """Integration time and the integrating nodes' mean level over it, from a short transient."""
    figures, _ = runner.run("integration", BENCHES / "model_integration.sp", ["integration_ps", "drain_level"])
    return figures["integration_ps"] * 1e-12, figures["drain_level"]


def comparator_noise(runner, netlist_text, integration_s, drain_level):
    """Input-referred noise of the input pair at the integration-phase operating point, an estimate."""
    text, pair, tail = input_stage(netlist_text)
    folder = runner.folder / "noise"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "input_stage.spice").write_text(text)
    figures, folder = runner.run(
        "noise", BENCHES / "model_noise.sp", ["inoise_total"],
        extra=f".param drain_level={drain_level:.6g}\n.include input_stage.spice\n",
    )

    # check the solver and that every input device makes noise
    if "Using SPARSE" not in (folder / "run.log").read_text():
        raise BlockRunError("noise: the noise run did not use the sparse solver, and KLU breaks noise analysis")
    contributions = [figures.get(f"inoise_total_n.xstage.{device}.nsg13_lv_nmos", 0.0) for device in pair]
    total = figures["inoise_total"]
    if not all(value > 0 for value in contributions) or not total > 0:
        raise BlockRunError(f"noise: an input device makes no noise in the noise run ({dict(zip(pair, contributions))})")
    share = sum(contributions) / total

    # weigh the density by the integration window
    table = np.loadtxt(folder / "noise.txt", ndmin=2)
    if table.shape[0] < 10 or not np.all(np.isfinite(table)):
        raise BlockRunError("noise: the density record is short or holds a number that is not finite")
    frequency, density = table[:, 0], table[:, 1]
    keep = frequency >= NOISE_LOWEST_HZ
    weight = np.sinc(frequency[keep] * integration_s) ** 2
    variance = float(np.trapezoid(density[keep] * weight, frequency[keep]))
    white = float(np.sqrt(np.interp(1 / (2 * integration_s), frequency, density)))
    return np.sqrt(variance), white, share


def measure_parameters(folder, header, netlist, vdd, temperature_c, reference_v, top_level="cells/sar_adc.spice"):
    """Model parameters from block runs at one corner, and every figure that went into them."""
    netlist_text = Path(netlist).read_text()
    runner = Runner(folder, header, netlist)
    figures = {}

    # weights and their areas
    geometry = dac_geometry(netlist_text)
    areas = geometry[:, 0] * geometry[:, 1]
    group = attenuation_group(Path(top_level).read_text())
    capacitances = weight_capacitances(runner)
    unit_ff = float(capacitances[-1])
    weights = capacitances / unit_ff
    for index, value in enumerate(weights):
        figures[f"weight{index}_units"] = float(value)
    figures["unit_ff"] = unit_ff

    # Rescale the parasitic bench's p, which takes the arrays as exactly 527 units, to the drawn sum
    parasitic, _ = runner.run("parasitic", BENCHES / "parasitic.sp", ["p_units"])
    parasitic_units = float(np.sum(weights)) * parasitic["p_units"] / float(np.sum(NOMINAL_WEIGHTS))
    figures["parasitic_units"] = parasitic_units
    figures["parasitic_ff"] = parasitic_units * unit_ff

    # sampler
    delay, polynomial, spectrum = sampler_parameters(runner, vdd)
    figures["sampling_delay_ps"] = delay * 1e12
    for power, value in enumerate(polynomial):
        figures[f"sampler_c{power}"] = value
    figures["sampler_sndr_db"] = spectrum["sndr_db"]

    # DAC and reference settling
    settling, _ = runner.run("dac_settling", BENCHES / "dac_settling.sp", ["msb_settle_error_units"], edits=SETTLING_EDITS)
    settling_fraction = settling["msb_settle_error_units"] / float(NOMINAL_WEIGHTS[0])
    figures["msb_settle_error_units"] = settling["msb_settle_error_units"]
    figures["settling_fraction"] = settling_fraction

    # Run the comparator bench with gear integration at reltol 1e-4, as its own configuration does
    comparator, _ = runner.run(
        "comparator", BENCHES / "comparator.sp", ["step_mv", "offset_mv", "offset_signed_mv", "decision_ns"],
        extra=".option method=gear reltol=1e-4\n",
    )
    for name in ("step_mv", "offset_mv", "offset_signed_mv", "decision_ns"):
        figures[f"comparator_{name}"] = comparator[name]

    # Run the comparator on both arrays with one driver a side switched to either end, because the
    # paths of the plates to vref and vss move its threshold with the switched weights
    ends, _ = runner.run("ends", BENCHES / "model_ends.sp", ["end_kick_mv", "end_even_mv", "threshold_middle_mv", "end_step_share"])
    for name in ("end_kick_mv", "end_even_mv", "threshold_middle_mv", "end_step_share"):
        figures[f"ends_{name}"] = ends[name]

    # comparator noise, an estimate
    integration_s, drain_level = integration_window(runner)
    noise_v, white_density, pair_share = comparator_noise(runner, netlist_text, integration_s, drain_level)
    figures["integration_ps"] = integration_s * 1e12
    figures["integration_drain_level_v"] = drain_level
    figures["comparator_noise_density_nv"] = white_density * 1e9
    figures["comparator_noise_estimate_mv"] = noise_v * 1e3
    figures["input_pair_noise_share"] = pair_share

    total_f = (float(np.sum(weights)) + parasitic_units) * unit_ff * 1e-15
    parameters = Parameters(
        weights_positive=weights.copy(),
        weights_negative=weights.copy(),
        areas_um2=areas,
        group=group,
        parasitic_units=parasitic_units,
        reference_v=reference_v,
        sampling_delay_s=delay,
        sampler_polynomial=polynomial,
        ktc_noise_v=ktc_noise(total_f, temperature_c),
        comparator_noise_v=noise_v,
        trim_step_v=comparator["step_mv"] * 1e-3,
        comparator_offset_v=comparator["offset_signed_mv"] * 1e-3,
        end_kick_v=ends["end_kick_mv"] * 1e-3,
        settling_fraction=settling_fraction,
    )
    figures["ktc_noise_mv"] = parameters.ktc_noise_v * 1e3
    figures["attenuation"] = parameters.attenuation()
    figures["group_units"] = parameters.group_units(weights)
    figures.update({f"{name}_seconds": value for name, value in runner.seconds.items()})
    return parameters, figures
