"""Datasheet plot tests."""

import numpy as np
import pytest

from diewake import post
from diewake.codes import code_names
from diewake.levels import ideal_codes
from diewake.plots import levels_plot, spectrum_plot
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
