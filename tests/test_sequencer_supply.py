"""Sequencer supply bench tests."""

import re
from pathlib import Path

import numpy as np
import pytest

from diewake import sequencer_supply
from diewake.sequencer_supply import CLOCK_PERIOD, SEQUENCER_PINS, deck, main, measure
from diewake.waveform import WaveformError

ROOT = Path(__file__).resolve().parent.parent


def write_record(path, current, clock_runs=True, periods=12):
    time = np.linspace(0, periods * CLOCK_PERIOD, 24 * periods + 1)
    phase = (time / CLOCK_PERIOD) % 1.0
    clock = np.where(phase < 0.5, 0.0, 1.32) if clock_runs else np.zeros_like(time)
    columns = [time, clock, time, np.zeros_like(time), time, current(time)]
    np.savetxt(path, np.column_stack(columns))


def test_current_is_positive_and_taken_from_the_end(tmp_path):
    path = tmp_path / "supply.txt"
    start = 12 * CLOCK_PERIOD - sequencer_supply.MEASURED_PERIODS * CLOCK_PERIOD
    write_record(path, lambda time: np.where(time < start, -50e-6, -3.9e-6))
    assert measure(path, 1.32) == pytest.approx(3.9e-6, rel=1e-3)


def test_a_stopped_clock_fails(tmp_path):
    path = tmp_path / "supply.txt"
    write_record(path, lambda time: np.full_like(time, -1e-6), clock_runs=False)
    with pytest.raises(WaveformError, match="clk rose 0 times"):
        measure(path, 1.32)


def test_a_missing_or_garbled_record_fails(tmp_path):
    with pytest.raises(WaveformError):
        measure(tmp_path / "supply.txt", 1.32)
    (tmp_path / "supply.txt").write_text("0 1 2\nabc\n")
    with pytest.raises(WaveformError):
        measure(tmp_path / "supply.txt", 1.32)


def test_sequencer_pins_follow_the_rtl_ports():
    header = re.search(r"module sar_sequencer \((.*?)\);", (ROOT / "rtl" / "sar_sequencer.sv").read_text(), re.S)
    pins = []
    for port in header.group(1).split(","):
        width = re.search(r"\[(\d+):0\]", port)
        name = port.split()[-1]
        pins += [f"{name}{i}" for i in range(int(width.group(1)) + 1)] if width else [name]
    assert SEQUENCER_PINS == pins + ["vddd", "0"]


def test_deck_drives_every_input_through_a_resistor():
    text = deck("header.spice", "cells.spice", "stdcells.spice", "sequencer.spice", 1.32)
    for name in ["clk", "enable", "cmp", "cal_skip"] + [f"trim_in{i}" for i in range(6)]:
        assert re.search(rf"^r\w+ \w+ {name} \d+k?$", text, re.M), name
    assert "vddd_src vddd 0 1.32" in text
    assert "pulse(0 1.32 2n 100p 100p" in text


def test_missing_environment_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert main() == 1
    assert "SIGNOFF_HEADER is not set" in capsys.readouterr().err
