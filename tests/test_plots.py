"""Datasheet plot tests."""

import numpy as np
import pytest

from diewake import post
from diewake.codes import code_names
from diewake.levels import ideal_codes
from diewake.plots import ValuesError, levels_plot, read_trim_values, spectrum_plot, trim_plot
from diewake.spectrum import SpectrumError
from diewake.waveform import WaveformError
from test_post import conversion_record, write_record

NAMES = ["valid"] + code_names() + ["samp", "vinp", "vinn"]


def test_levels_plot_is_written(tmp_path, capsys):
    inputs = list(post.LEVEL_INPUTS) + post.RANGE_INPUTS
    words = [int(round(0.97 * ideal_codes(v) + 3)) for v in post.LEVEL_INPUTS] + [1008, 15, 1023, 0]
    time, vectors = conversion_record(inputs, words)
    write_record(tmp_path / "levels.txt", NAMES, time, vectors)
    levels_plot(tmp_path / "levels.txt", 1.2, "test", tmp_path / "levels.png")
    assert (tmp_path / "levels.png").stat().st_size > 1000
    assert "gain 0.97" in capsys.readouterr().out


def test_levels_plot_needs_every_conversion(tmp_path):
    inputs = list(post.LEVEL_INPUTS)
    time, vectors = conversion_record(inputs, [500] * len(inputs))
    write_record(tmp_path / "levels.txt", NAMES, time, vectors)
    with pytest.raises(WaveformError):
        levels_plot(tmp_path / "levels.txt", 1.2, "test", tmp_path / "levels.png")


def test_spectrum_plot_is_written(tmp_path, capsys):
    codes = np.clip(np.floor(512 + 456 * np.sin(2 * np.pi * 2007 * np.arange(4096) / 4096 + 0.3)), 0, 1023)
    np.savetxt(tmp_path / "model_codes.txt", codes, fmt="%d", header="cycles 2007")
    spectrum_plot(tmp_path / "model_codes.txt", "test", tmp_path / "spectrum.png")
    assert (tmp_path / "spectrum.png").stat().st_size > 1000
    assert "SNDR 60.87 dB" in capsys.readouterr().out


def test_spectrum_plot_needs_the_period_count(tmp_path):
    np.savetxt(tmp_path / "model_codes.txt", np.arange(4096) % 1024, fmt="%d")
    with pytest.raises(SpectrumError):
        spectrum_plot(tmp_path / "model_codes.txt", "test", tmp_path / "spectrum.png")


def write_values(path, rows):
    lines = ["row,where,value,unit,netlist"] + [f"{row},{where},{value},mV,schematic" for row, where, value in rows]
    path.write_text("\n".join(lines) + "\n")


def test_trim_plot_pairs_each_sample(tmp_path, capsys):
    write_values(tmp_path / "values.csv", [
        ("trim_residual", "tt sample 2", 0.0625),
        ("offset_before_trim", "tt sample 1", 2.75),
        ("trim_residual", "tt sample 1", 0.1875),
        ("offset_before_trim", "tt sample 2", 6.5),
        ("trim_step", "tt", 0.9),
    ])
    samples = read_trim_values(tmp_path / "values.csv")
    assert samples["tt"].tolist() == [[2.75, 0.1875], [6.5, 0.0625]]
    trim_plot(tmp_path / "values.csv", "test", tmp_path / "trim.png")
    assert (tmp_path / "trim.png").stat().st_size > 1000
    assert "before up to 6.50 mV, after up to 0.188 mV" in capsys.readouterr().out


@pytest.mark.parametrize(
    "rows, message",
    [
        ([("trim_step", "tt", 0.9)], "no mismatch samples"),
        ([("trim_residual", "tt sample 1", 0.1)], "lacks one of the two"),
        ([("trim_residual", "tt sample 1", "x"), ("offset_before_trim", "tt sample 1", 1)], "not a number"),
    ],
)
def test_trim_plot_rejects_bad_tables(tmp_path, rows, message):
    write_values(tmp_path / "values.csv", rows)
    with pytest.raises(ValuesError, match=message):
        read_trim_values(tmp_path / "values.csv")


def test_trim_plot_needs_a_table(tmp_path):
    with pytest.raises(ValuesError, match="cannot read"):
        read_trim_values(tmp_path / "missing.csv")
