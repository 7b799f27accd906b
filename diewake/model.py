"""Behavioural converter model."""

from dataclasses import dataclass, replace

import numpy as np

NOMINAL_WEIGHTS = np.array([228, 130, 74, 42, 24, 14, 8, 4, 2, 1])
DECISIONS = 11
CODES = 1024
BOLTZMANN = 1.380649e-23
SAMPLE_RATE = 10e6

# The kit's cap_cmim mismatch model (subcircuit cap_cmim in capacitors_mod_mismatch.lib) scales each
# instance by 1 + g/sqrt(w l), with w and l in um and g drawn with a sigma of 0.01 um.
MISMATCH_COEFFICIENT_UM = 0.01

# The budget's latch and kickback asymmetry, which no block run here measures
LATCH_ASYMMETRY_V = 0.3e-3


class ModelError(ValueError):
    pass


@dataclass
class Parameters:
    """Everything the model needs, in volts, seconds and units of the 1-unit weight.

    The comparator's noise is an estimate from .noise of its input pair, because ngspice has no
    periodic noise analysis. end_kick_v is the move of the comparator's threshold with every weight
    switched as for a positive input, the positive side on vss and the negative side on vref. It
    scales with the signed share of the weights switched so far.
    """

    weights_positive: np.ndarray
    weights_negative: np.ndarray
    areas_um2: np.ndarray
    group: tuple
    parasitic_units: float
    reference_v: float = 1.0
    sampling_delay_s: float = 0.0
    sampler_polynomial: tuple = (0.0, 1.0, 0.0, 0.0)
    ktc_noise_v: float = 0.0
    comparator_noise_v: float = 0.0
    trim_step_v: float = 0.0
    comparator_offset_v: float = 0.0
    end_kick_v: float = 0.0
    latch_asymmetry_v: float = LATCH_ASYMMETRY_V
    settling_fraction: float = 0.0
    sample_rate: float = SAMPLE_RATE

    def total_units(self, weights):
        return float(np.sum(weights)) + self.parasitic_units

    def group_units(self, weights):
        return float(np.sum(np.asarray(weights)[list(self.group)]))

    def attenuation(self, weights=None):
        """Gain (527 + p - a)/(527 + p) from the input to the top plates, on the drawn weights."""
        weights = self.weights_positive if weights is None else weights
        total = self.total_units(weights)
        return (total - self.group_units(weights)) / total

    def input_lsb_v(self):
        """One code referred to the input through the sampler's gain."""
        top_lsb = self.reference_v / self.total_units(self.weights_positive)
        return top_lsb / self.sampler_polynomial[1]


def ktc_noise(capacitance_f, temperature_c):
    """Differential kT/C noise held on two top plates of the given capacitance each."""
    return float(np.sqrt(2 * BOLTZMANN * (temperature_c + 273.15) / capacitance_f))


def ideal_parameters():
    """A converter whose codes are an ideal 10-bit quantiser of a 2 V differential full scale."""
    weights = NOMINAL_WEIGHTS.astype(float)
    return Parameters(
        weights_positive=weights.copy(),
        weights_negative=weights.copy(),
        areas_um2=np.full(weights.size, np.inf),
        group=(),
        parasitic_units=0.0,
        reference_v=float(np.sum(weights)) / 512,
        latch_asymmetry_v=0.0,
    )


def quantiser_parameters(parameters):
    """The same scale with nominal weights, a linear sampler and no error term, for the quantisation share."""
    weights = NOMINAL_WEIGHTS.astype(float)
    total = parameters.total_units(parameters.weights_positive)
    return replace(
        parameters,
        weights_positive=weights.copy(),
        weights_negative=weights.copy(),
        areas_um2=np.full(weights.size, np.inf),
        parasitic_units=total - float(np.sum(weights)),
        sampler_polynomial=(0.0, parameters.sampler_polynomial[1], 0.0, 0.0),
        ktc_noise_v=0.0,
        comparator_noise_v=0.0,
        trim_step_v=0.0,
        end_kick_v=0.0,
        latch_asymmetry_v=0.0,
        settling_fraction=0.0,
    )


def draw_weights(parameters, generator):
    """Both sides' weights with the kit's cap_cmim mismatch drawn."""
    sigma = MISMATCH_COEFFICIENT_UM / np.sqrt(parameters.areas_um2)
    positive = parameters.weights_positive * (1 + sigma * generator.standard_normal(sigma.size))
    negative = parameters.weights_negative * (1 + sigma * generator.standard_normal(sigma.size))
    return positive, negative


def check_parameters(parameters):
    for name in ("weights_positive", "weights_negative", "areas_um2"):
        values = np.asarray(getattr(parameters, name), dtype=float)
        if values.shape != NOMINAL_WEIGHTS.shape or not np.all(values > 0):
            raise ModelError(f"{name} must be ten positive numbers, got {values}")
    if not parameters.reference_v > 0:
        raise ModelError(f"reference of {parameters.reference_v} V")
    if not parameters.sampler_polynomial[1] > 0:
        raise ModelError(f"sampler gain of {parameters.sampler_polynomial[1]}")
    if not 0 <= parameters.settling_fraction < 1:
        raise ModelError(f"settling fraction of {parameters.settling_fraction}")


def convert(differential_input_volts, sample_times, parameters, noise=True, seed=1):
    """Codes of the converter for an input given as a function of time in seconds.

    With noise off, every random term is off: capacitor mismatch, the comparator's offset residue,
    its noise and kT/C. The comparator then keeps its systematic offset at the preset trim code
    (comparator_offset_v, the input at which it turns), as a run with the trim preset and no
    mismatch does. The seed draws the die (mismatch and residue) and then the noise.
    """
    if not callable(differential_input_volts):
        raise ModelError("the input must be a function of time, so that the sampling delay can act")
    check_parameters(parameters)
    times = np.asarray(sample_times, dtype=float)
    if times.ndim != 1 or times.size == 0 or not np.all(np.isfinite(times)):
        raise ModelError("sample times must be a non-empty list of finite numbers")
    generator = np.random.default_rng(seed)

    # Draw the comparator's offset residue as uniform within half a trim step of zero, where the trim
    # search ends, and add the budget's latch and kickback asymmetry, which no block run measures.
    if noise:
        positive, negative = draw_weights(parameters, generator)
        residue = generator.uniform(-0.5, 0.5) * parameters.trim_step_v + parameters.latch_asymmetry_v
    else:
        positive = np.asarray(parameters.weights_positive, dtype=float)
        negative = np.asarray(parameters.weights_negative, dtype=float)
        residue = -parameters.comparator_offset_v

    # sample onto the top plates
    inputs = np.asarray(differential_input_volts(times + parameters.sampling_delay_s), dtype=float)
    if inputs.shape != times.shape or not np.all(np.isfinite(inputs)):
        raise ModelError("the input function gave no finite value at every sample time")
    mismatch_gain = (parameters.attenuation(positive) + parameters.attenuation(negative)) / (
        2 * parameters.attenuation()
    )
    held = mismatch_gain * np.polynomial.polynomial.polyval(inputs, parameters.sampler_polynomial)
    if noise:
        held = held + parameters.ktc_noise_v * generator.standard_normal(times.size)

    # step of each weight pair at the top plates
    half_reference = parameters.reference_v / 2
    steps = half_reference * (positive / parameters.total_units(positive) + negative / parameters.total_units(negative))

    # share of each weight in the switched configuration
    shares = positive / float(np.sum(positive))

    # successive approximation with incomplete settling of the earlier steps
    signs = np.zeros((DECISIONS - 1, times.size))
    decision = np.zeros(times.size, dtype=bool)
    for k in range(DECISIONS):
        seen = held.copy()
        for j in range(k):
            unsettled = parameters.settling_fraction ** (1 + 2 * (k - 1 - j))
            seen -= signs[j] * steps[j] * (1 - unsettled)
        if noise:
            seen += parameters.comparator_noise_v * generator.standard_normal(times.size)

        # move the threshold with the weights switched so far
        kick = parameters.end_kick_v * (shares[:k] @ signs[:k])
        decision = seen + residue - kick > 0
        if k < DECISIONS - 1:
            signs[k] = np.where(decision, 1.0, -1.0)

    # decode with the nominal weights
    threshold = NOMINAL_WEIGHTS @ signs
    codes = 512 + threshold + decision.astype(int) - 1
    return np.clip(np.round(codes), 0, CODES - 1).astype(int)


def measure_parameters(folder, header, netlist, vdd, temperature_c, reference_v):
    """Parameters from block runs at one corner, with every figure that went into them."""
    # Import here, because the block runs need this module's parameters
    from . import model_runs

    return model_runs.measure_parameters(folder, header, netlist, vdd, temperature_c, reference_v)
