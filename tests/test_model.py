"""Converter model tests."""

from dataclasses import replace

import numpy as np
import pytest

from diewake import model_bench, model_runs
from diewake.model import (
    NOMINAL_WEIGHTS,
    ModelError,
    Parameters,
    convert,
    draw_weights,
    ideal_parameters,
    ktc_noise,
)
from diewake.spectrum import measure

COUNT = 4096
CYCLES = 2007
AMPLITUDE = 10 ** (-1 / 20)


def sine(parameters, noise=False, seed=1):
    times = np.arange(COUNT) / parameters.sample_rate
    frequency = CYCLES / COUNT * parameters.sample_rate
    return convert(lambda t: AMPLITUDE * np.sin(2 * np.pi * frequency * t + 0.3), times, parameters, noise=noise, seed=seed)


def ideal_codes(volts):
    return np.clip(np.floor(np.asarray(volts) * 512) + 512, 0, 1023).astype(int)


def drawn_parameters(**changes):
    """A converter like the drawn one: p of 21 units, the 42 and 4 weights tracking vin, 1 V reference."""
    weights = NOMINAL_WEIGHTS.astype(float)
    values = dict(
        weights_positive=weights.copy(),
        weights_negative=weights.copy(),
        areas_um2=np.full(10, np.inf),
        group=(3, 7),
        parasitic_units=21.0,
        reference_v=1.0,
        sampler_polynomial=(0.0, 502 / 548, 0.0, 0.0),
    )
    values.update(changes)
    return Parameters(**values)


def test_ideal_model_is_the_ideal_quantiser():
    levels = np.linspace(-1.1, 1.1, 301) + 0.37 / 512
    codes = np.array([convert(lambda t, v=v: np.full_like(t, v), np.zeros(1), ideal_parameters(), noise=False)[0] for v in levels])
    assert np.array_equal(codes, ideal_codes(levels))


def test_ideal_model_sine_matches_quantiser_with_noise_switch_either_way():
    parameters = ideal_parameters()
    times = np.arange(COUNT) / parameters.sample_rate
    expected = ideal_codes(AMPLITUDE * np.sin(2 * np.pi * CYCLES / COUNT * parameters.sample_rate * times + 0.3))
    assert np.array_equal(sine(parameters, noise=False), expected)
    assert np.array_equal(sine(parameters, noise=True), expected)

    # an ideal 10-bit quantiser gives about 61 dB at -1 dBFS
    assert measure(expected, CYCLES)["sndr_db"] == pytest.approx(60.97, abs=0.3)


def test_attenuation_and_sign_of_a_known_input():
    parameters = drawn_parameters()
    assert parameters.attenuation() == pytest.approx(502 / 548)

    # 0.5 V lands 0.5 * 502 = 251 codes above 512, and -0.5 V as far below
    assert convert(lambda t: np.full_like(t, 0.5 + 1e-4), np.zeros(1), parameters, noise=False)[0] == 763
    assert convert(lambda t: np.full_like(t, -0.5 + 1e-4), np.zeros(1), parameters, noise=False)[0] == 261


def test_systematic_offset_acts_with_noise_off():
    parameters = drawn_parameters()
    lsb = parameters.reference_v / parameters.total_units(parameters.weights_positive)
    level = lambda t: np.full_like(t, 0.5 + 1e-4)
    plain = convert(level, np.zeros(1), parameters, noise=False)[0]

    # A comparator that turns 2 LSB above zero at its input gives a code 2 lower, and 2 LSB below a code 2 higher
    assert convert(level, np.zeros(1), replace(parameters, comparator_offset_v=2 * lsb), noise=False)[0] == plain - 2
    assert convert(level, np.zeros(1), replace(parameters, comparator_offset_v=-2 * lsb), noise=False)[0] == plain + 2


def test_end_kick_widens_the_codes_in_proportion():
    parameters = drawn_parameters()
    lsb = parameters.reference_v / parameters.total_units(parameters.weights_positive)
    inputs = np.array([-0.8, -0.4, 0.4, 0.8]) + 1e-4
    times = np.zeros(inputs.size)
    plain = convert(lambda t: inputs, times, parameters, noise=False)

    # A threshold 4 LSB lower at the positive end raises a positive code by about 4 LSB times the
    # switched share, which is near the held input over the reference, and lowers a negative one
    share = 0.8 * parameters.attenuation() / parameters.reference_v
    for kick, expected in ((-4, 4 * share), (-8, 8 * share), (4, -4 * share)):
        shifted = convert(lambda t: inputs, times, replace(parameters, end_kick_v=kick * lsb), noise=False)
        moves = shifted - plain
        assert abs(moves[3] - expected) <= 1
        assert abs(moves[0] + expected) <= 1
        assert abs(moves[2] - expected / 2) <= 1


def test_sampling_delay_moves_the_input_forward():
    parameters = drawn_parameters(sampling_delay_s=1e-9)
    ramp = lambda t: (t > 0.5e-9) * 0.5
    assert convert(ramp, np.zeros(1), parameters, noise=False)[0] > 700
    assert convert(ramp, np.zeros(1), replace(parameters, sampling_delay_s=0.0), noise=False)[0] < 520


def test_comparator_noise_of_half_an_lsb():
    # half a top-plate LSB of comparator noise adds about 1/4 LSB^2 to the quantiser's 1/12
    parameters = replace(ideal_parameters(), comparator_noise_v=0.5 * ideal_parameters().reference_v / 527)
    expected = 10 * np.log10((512 * AMPLITUDE) ** 2 / 2 / (1 / 12 + 0.25))
    assert measure(sine(parameters, noise=True), CYCLES)["sndr_db"] == pytest.approx(expected, abs=0.5)
    assert np.array_equal(sine(parameters, noise=False), sine(ideal_parameters(), noise=False))


def test_ktc_of_one_picofarad():
    # 2 kT/C at 300.15 K on 1 pF is (91.0 uV)^2
    assert ktc_noise(1e-12, 27.0) == pytest.approx(91.04e-6, rel=1e-3)
    assert ktc_noise(4e-12, 27.0) == pytest.approx(45.52e-6, rel=1e-3)


def test_mismatch_sigma_follows_the_area():
    parameters = drawn_parameters(areas_um2=np.full(10, 4.0), weights_positive=np.full(10, 100.0), weights_negative=np.full(10, 100.0))
    generator = np.random.default_rng(5)
    draws = np.concatenate([draw_weights(parameters, generator)[0] for _ in range(2000)])
    # the kit's 1 % over the square root of 4 um^2
    assert np.std(draws / 100 - 1) == pytest.approx(0.005, rel=0.05)


def test_short_weight_costs_sndr():
    good = measure(sine(drawn_parameters()), CYCLES)["sndr_db"]
    weights = NOMINAL_WEIGHTS.astype(float)
    weights[3] = 31.0
    short = measure(sine(drawn_parameters(weights_positive=weights, weights_negative=weights)), CYCLES)["sndr_db"]
    assert good > 60
    assert short < 54


def test_settling_error_costs_sndr():
    good = measure(sine(drawn_parameters()), CYCLES)["sndr_db"]
    slow = measure(sine(drawn_parameters(settling_fraction=0.1)), CYCLES)["sndr_db"]
    assert slow < good - 3


def test_budget_shares_of_the_ideal_model():
    shares = model_bench.budget_shares(ideal_parameters())
    # one LSB of 1/512 V over the square root of 12
    assert shares["quantisation"] == pytest.approx(1e3 / 512 / np.sqrt(12), rel=0.05)
    assert all(shares[term] == pytest.approx(0.0, abs=1e-9) for term in shares if term != "quantisation")


@pytest.mark.parametrize(
    "change",
    [
        {"weights_positive": np.ones(9)},
        {"areas_um2": np.zeros(10)},
        {"reference_v": 0.0},
        {"sampler_polynomial": (0.0, -0.9, 0.0, 0.0)},
        {"settling_fraction": 1.0},
    ],
)
def test_bad_parameters_fail(change):
    with pytest.raises(ModelError):
        convert(lambda t: t, np.zeros(4), drawn_parameters(**change))


def test_bad_input_fails():
    with pytest.raises(ModelError):
        convert(np.zeros(4), np.zeros(4), drawn_parameters())
    with pytest.raises(ModelError):
        convert(lambda t: t, np.array([0.0, np.nan]), drawn_parameters())
    with pytest.raises(ModelError):
        convert(lambda t: t * np.nan, np.zeros(4), drawn_parameters())


ARRAY = """* array
.subckt cdac_array top b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 vss
xc0 top b0 cap_cmim w=18.02325u l=18.02325u mm_ok=1 ; 228 units
xc1 top b1 cap_cmim w=13.59633u l=13.59633u mm_ok=1
xc2 top b2 cap_cmim w=10.24504u l=10.24504u mm_ok=1
xc3 top b3 cap_cmim w=7.70524u
+ l=5.70524u mm_ok=1
xc4 top b4 cap_cmim w=5.81170u l=5.81170u mm_ok=1
xc5 top b5 cap_cmim w=4.42629u l=4.42629u mm_ok=1
xc6 top b6 cap_cmim w=3.33313u l=3.33313u mm_ok=1
xc7 top b7 cap_cmim w=2.34155u l=2.34155u mm_ok=1
xc8 top b8 cap_cmim w=1.64053u l=1.64053u mm_ok=1
xc9 top b9 cap_cmim w=1.145u l=1.145u mm_ok=1
cw_top top vss 20f
.ends cdac_array
"""


def test_dac_geometry_reads_each_weight():
    geometry = model_runs.dac_geometry(ARRAY)
    assert geometry.shape == (10, 2)
    assert geometry[3] == pytest.approx([7.70524, 5.70524])
    assert geometry[9] == pytest.approx([1.145, 1.145])


@pytest.mark.parametrize(
    "old, new",
    [
        ("xc9 top b9 cap_cmim w=1.145u l=1.145u mm_ok=1\n", ""),
        ("xc9 top b9 cap_cmim w=1.145u l=1.145u mm_ok=1", "xc9 top b9 cap_cmim w=1.145u l=1.145u"),
        ("xc9 top b9", "xc9 top b8"),
        ("xc9 top b9 cap_cmim w=1.145u", "xc9 top b9 cap_cmim w=1.1x45u"),
        (".subckt cdac_array", ".subckt other_array"),
    ],
)
def test_dac_geometry_refuses_a_broken_array(old, new):
    with pytest.raises(model_runs.BlockRunError):
        model_runs.dac_geometry(ARRAY.replace(old, new))


def test_attenuation_group_from_the_top_level():
    top = """.subckt sar_adc vinp vss
xdrive_p3 botp3 sw3 dnp3 track_p vinp vref vcm vss vdda dac_driver_track units=42
xdrive_p4 botp4 sw4 dnp4 vref vcm vss vdda dac_driver units=24
xdrive_n7 botn7 sw7 dnn7 track_n vinn vref vcm vss vdda dac_driver_track units=4
.ends sar_adc
"""
    assert model_runs.attenuation_group(top) == (3, 7)
    with pytest.raises(model_runs.BlockRunError):
        model_runs.attenuation_group(top.replace("dac_driver_track", "dac_driver"))


def test_input_stage_takes_the_pair_and_tail():
    comparator = """.subckt comparator inp inn clk_cmp en outp outn vdda vss
X23 dip inp tail vss sg13_lv_nmos w=1.6u l=1u
X40 tail inn din vss sg13_lv_nmos w=1.6u l=1u
X14 tail evaluate vss vss sg13_lv_nmos w=2u l=0.13u
X5 xp xn dip vss sg13_lv_nmos w=1.5u l=0.26u
.ends
"""
    text, pair, tail = model_runs.input_stage(comparator)
    assert pair == ["x23", "x40"] and tail == ["x14"]
    assert "X5" not in text
    with pytest.raises(model_runs.BlockRunError):
        model_runs.input_stage(comparator.replace("X23 dip inp tail", "X23 dip inp other"))


@pytest.mark.parametrize("text, value", [("7.70524u", 7.70524e-6), ("20f", 2e-14), ("1meg", 1e6), ("1.5", 1.5), ("-2e-3", -2e-3)])
def test_spice_numbers(text, value):
    assert model_runs.number(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["", "u", "1.2.3u", "3x"])
def test_bad_spice_numbers_fail(text):
    with pytest.raises(model_runs.BlockRunError):
        model_runs.number(text)


def test_missing_figure_stops_the_bench(tmp_path):
    (tmp_path / "header.spice").write_text("* no models\n")
    (tmp_path / "cells.spice").write_text("* no cells\n")
    template = tmp_path / "deck.sp"
    template.write_text("Empty deck\nr1 a 0 1k\nv1 a 0 1\n.control\nop\necho \"other = 1\"\n.endc\n.end\n")
    runner = model_runs.Runner(tmp_path / "runs", tmp_path / "header.spice", tmp_path / "cells.spice")
    assert runner.run("empty", template, ["other"])[0]["other"] == 1.0
    with pytest.raises(model_runs.BlockRunError):
        runner.run("empty", template, ["wanted"])
    with pytest.raises(model_runs.BlockRunError):
        runner.run("empty", template, ["other"], edits={"no such line": "x"})


def test_bench_without_its_environment_exits_non_zero(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert model_bench.main() == 1


@pytest.mark.parametrize("noise, mismatch, expected", [(0.53, 0.35, "comparator_noise"), (0.45, 0.45, "capacitor_mismatch")])
def test_furthest_over_budget_in_either_order(noise, mismatch, expected):
    shares = dict(model_bench.BUDGET_MV)
    shares["comparator_noise"] = noise
    shares["capacitor_mismatch"] = mismatch
    term, excess = model_bench.furthest_over_budget(shares)
    assert term == expected
    assert excess == pytest.approx(0.1 if expected == "comparator_noise" else 0.15)
