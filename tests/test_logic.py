"""Logic bench runner tests."""

import sys

import pytest

from diewake.logic import LogicError, read_figure, run_bench

BENCH_LINES = [
    "sequencer bench: seed 20240611, offset sigma 2.70 mV\n",
    "trim search towards 31, noise off: found 31, expected 31\n",
    "FAIL at 7698000 ps: towards 16, noise on: trim_out 17, the votes given select 16\n",
    "failures = 3\n",
    "benches/logic/sequencer_bench.sv:438: $finish called at 250983268 (1ps)\n",
]


def test_known_count():
    assert read_figure(BENCH_LINES, "failures") == 3
    assert read_figure(["unknown_outputs = 0"], "unknown_outputs") == 0


def test_missing_figure_fails():
    lines = [line for line in BENCH_LINES if not line.startswith("failures")]
    with pytest.raises(LogicError, match="printed no 'failures = N' line"):
        read_figure(lines, "failures")


@pytest.mark.parametrize("value", ["x", "-1", "2.5", "", "3 4", "nan"])
def test_garbled_figure_fails(value):
    with pytest.raises(LogicError, match="not a count"):
        read_figure([f"failures = {value}"], "failures")


def test_repeated_or_foreign_figure_fails():
    with pytest.raises(LogicError, match="2 'failures' lines"):
        read_figure(["failures = 0", "failures = 1"], "failures")
    with pytest.raises(LogicError, match="only a 'failures = N' line"):
        read_figure(["failures = 0", "unknown_outputs = 0"], "failures")


def test_failed_run_fails(tmp_path):
    with pytest.raises(LogicError, match="exit code 2"):
        run_bench([sys.executable, "-c", "print('failures = 0'); raise SystemExit(2)"], tmp_path)

