"""Whole-circuit figure tests on synthetic records."""

import numpy as np
import pytest

from diewake import post
from diewake.codes import code_names
from diewake.levels import ideal_codes
from diewake.waveform import WaveformError

HIGH = 1.2
PERIOD = 1 / 130e6
STEP = 0.1e-9


def conversion_record(inputs, words, first_sample=250e-9):
    """samp, pins, valid and code bits of a run that samples inputs and returns words."""
    stop = first_sample + (len(words) + 1) * 100e-9
    time = np.arange(0, stop, STEP)
    vectors = {name: np.zeros_like(time) for name in ["valid", "samp", "vinp", "vinn"] + code_names()}
    vectors["vinp"][:] = 0.6
    vectors["vinn"][:] = 0.6
    for index, (level, word) in enumerate(zip(inputs, words)):
        sample = first_sample + index * 100e-9
        held = (time >= sample - 60e-9) & (time < sample + 40e-9)
        vectors["vinp"][held] = 0.6 + level / 2
        vectors["vinn"][held] = 0.6 - level / 2
        vectors["samp"][(time >= sample - PERIOD) & (time < sample)] = HIGH
        out = sample + 11.5 * PERIOD
        vectors["valid"][(time >= out) & (time < out + PERIOD)] = HIGH
        for bit, name in enumerate(code_names()):
            vectors[name][(time >= out - 1e-9) & (time < out + 2 * PERIOD)] = HIGH * ((word >> bit) & 1)
    return time, vectors


def write_record(path, names, time, vectors):
    columns = []
    for name in names:
        columns += [time, vectors[name]]
    np.savetxt(path, np.column_stack(columns))


def levels_output(tmp_path, capsys, range_words):
    inputs = list(post.LEVEL_INPUTS) + post.RANGE_INPUTS
    words = [int(round(0.98 * ideal_codes(v) + 4)) for v in post.LEVEL_INPUTS] + range_words
    time, vectors = conversion_record(inputs, words)
    write_record(tmp_path / "levels.txt", ["valid"] + code_names() + ["samp", "vinp", "vinn"], time, vectors)
    post.levels(tmp_path, HIGH)
    return dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)


def test_levels_known_answer(tmp_path, capsys):
    figures = levels_output(tmp_path, capsys, [1010, 14, 1023, 0])
    assert float(figures["gain"]) == pytest.approx(0.98, abs=0.003)
    assert float(figures["fit_error_lsb"]) < 0.6
    assert float(figures["full_scale_margin_codes"]) == 13
    assert float(figures["overrange_error_codes"]) == 0


@pytest.mark.parametrize("words, margin", [([1010, 20, 1023, 0], 13), ([1000, 14, 1023, 0], 14)])
def test_full_scale_margin_takes_the_nearer_clip(tmp_path, capsys, words, margin):
    assert float(levels_output(tmp_path, capsys, words)["full_scale_margin_codes"]) == margin


def test_a_wrapped_overrange_code_is_seen(tmp_path, capsys):
    assert float(levels_output(tmp_path, capsys, [1010, 14, 3, 0])["overrange_error_codes"]) == 1020


def test_levels_off_schedule_fail(tmp_path):
    inputs = list(post.LEVEL_INPUTS[::-1]) + post.RANGE_INPUTS
    time, vectors = conversion_record(inputs, [500] * len(inputs))
    write_record(tmp_path / "levels.txt", ["valid"] + code_names() + ["samp", "vinp", "vinn"], time, vectors)
    with pytest.raises(WaveformError, match="schedule"):
        post.levels(tmp_path, HIGH)


def powerdown_record(tmp_path, first_ua, second_ua, log="Initial Transient Solution\n"):
    time = np.arange(0, 1.2e-6, 1e-9)
    enable = np.where((time < 100e-9) | ((time > 500e-9) & (time < 700e-9)), HIGH, 0.0)
    current = np.where(time < 600e-9, -first_ua * 1e-6, -second_ua * 1e-6)
    np.savetxt(tmp_path / "powerdown.txt", np.column_stack([time, enable, time, current, time, 0 * time]))
    (tmp_path / "run.log").write_text(log)


@pytest.mark.parametrize("first, second", [(0.5, 3.0), (3.0, 0.5)])
def test_powerdown_reports_the_larger_entry(tmp_path, capsys, first, second):
    powerdown_record(tmp_path, first, second)
    post.powerdown(tmp_path, HIGH)
    out = capsys.readouterr().out
    assert "supply_ua = 3" in out
    assert "op_failed = 0" in out


def test_powerdown_reports_a_failed_operating_point(tmp_path, capsys):
    powerdown_record(tmp_path, 1.0, 1.0, log="Warning: Transient op failed\n")
    post.powerdown(tmp_path, HIGH)
    assert "op_failed = 1" in capsys.readouterr().out


def test_powerdown_without_a_log_fails(tmp_path):
    powerdown_record(tmp_path, 1.0, 1.0)
    (tmp_path / "run.log").unlink()
    with pytest.raises(WaveformError, match="run.log"):
        post.powerdown(tmp_path, HIGH)


def wakeup_record(tmp_path, searched, preset):
    time = np.arange(0, 2e-6, STEP)
    vectors = {name: np.zeros_like(time) for name in ["valid", "enable"] + code_names()}
    vectors["enable"][((time > 20e-9) & (time < 950e-9)) | (time > 1000e-9)] = HIGH
    for start, words in ((760e-9, searched), (1340e-9, preset)):
        for index, word in enumerate(words):
            out = start + index * 100e-9
            vectors["valid"][(time >= out) & (time < out + PERIOD)] = HIGH
            for bit, name in enumerate(code_names()):
                vectors[name][(time >= out - 1e-9) & (time < out + 2 * PERIOD)] = HIGH * ((word >> bit) & 1)
    write_record(tmp_path / "wakeup.txt", ["valid"] + code_names() + ["enable"], time, vectors)


def test_wakeup_known_answer(tmp_path, capsys):
    wakeup_record(tmp_path, [880, 881], [881, 881])
    post.wakeup(tmp_path, HIGH)
    out = capsys.readouterr().out
    first = float(out.split("first_code_us = ")[1].split()[0])
    assert first == pytest.approx(0.740 + PERIOD / 2 * 1e6, abs=0.002)


@pytest.mark.parametrize("searched, preset", [([880, 881], [905, 905]), ([850, 881], [881, 881])])
def test_wakeup_rejects_a_disagreeing_first_code(tmp_path, searched, preset):
    wakeup_record(tmp_path, searched, preset)
    with pytest.raises(WaveformError):
        post.wakeup(tmp_path, HIGH)
