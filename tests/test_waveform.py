"""Waveform reader tests."""

import numpy as np
import pytest

from diewake.waveform import WaveformError, average, falling_edges, read_wrdata, rising_edges, value_at


def write_table(path, time, *signals):
    columns = []
    for signal in signals:
        columns += [time, signal]
    np.savetxt(path, np.column_stack(columns))


def test_read_two_vectors(tmp_path):
    time = np.linspace(0, 1e-9, 11)
    write_table(tmp_path / "w.txt", time, 2 * time, -time)
    read_time, vectors = read_wrdata(tmp_path / "w.txt", ["a", "b"])
    assert np.allclose(read_time, time)
    assert np.allclose(vectors["a"], 2 * time)
    assert np.allclose(vectors["b"], -time)


def test_wrong_column_count_fails(tmp_path):
    time = np.linspace(0, 1e-9, 11)
    write_table(tmp_path / "w.txt", time, time)
    with pytest.raises(WaveformError, match="columns"):
        read_wrdata(tmp_path / "w.txt", ["a", "b"])


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(WaveformError):
        read_wrdata(tmp_path / "absent.txt", ["a"])
    (tmp_path / "g.txt").write_text("0 1\n1e-9 x\n")
    with pytest.raises(WaveformError):
        read_wrdata(tmp_path / "g.txt", ["a"])
    (tmp_path / "n.txt").write_text("0 1\n1e-9 nan\n")
    with pytest.raises(WaveformError, match="finite"):
        read_wrdata(tmp_path / "n.txt", ["a"])


def test_edges_of_a_known_pulse():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    signal = np.array([0.0, 1.0, 1.0, 0.0, 0.0])
    assert rising_edges(time, signal, 0.5) == pytest.approx([0.5])
    assert falling_edges(time, signal, 0.5) == pytest.approx([2.5])


def test_average_of_a_ramp():
    time = np.array([0.0, 0.3, 1.0, 2.0])
    signal = 4 * time
    assert average(time, signal, 0.0, 2.0) == pytest.approx(4.0)
    assert average(time, signal, 1.0, 2.0) == pytest.approx(6.0)


def test_instants_outside_the_record_fail():
    time = np.array([0.0, 1.0])
    with pytest.raises(WaveformError):
        value_at(time, time, 2.0)
    with pytest.raises(WaveformError):
        average(time, time, 0.5, 1.5)
