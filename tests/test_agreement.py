"""Model agreement bench."""

import numpy as np
import pytest

from diewake.agreement import DECK, ROOT, AgreementError, inline, rms_difference, stimulus


def test_rms_difference_known_answer():
    assert rms_difference([500, 510, 520, 530], [500, 510, 520, 532]) == pytest.approx(1.0)
    assert rms_difference([100, 200], [100, 200]) == 0.0


def test_rms_difference_is_not_halved_or_doubled():
    model = np.arange(16) * 40
    circuit = model + np.array([1, -1] * 8)
    assert rms_difference(model, circuit) == pytest.approx(1.0)
    assert rms_difference(circuit, model) == pytest.approx(1.0)


@pytest.mark.parametrize(
    "model, circuit, message",
    [
        ([], [], "empty"),
        ([1, 2, 3], [1, 2], "3 model codes against 2"),
        ([1, np.nan], [1, 2], "not a finite number"),
    ],
)
def test_rms_difference_rejects_bad_records(model, circuit, message):
    with pytest.raises(AgreementError, match=message):
        rms_difference(model, circuit)


def test_stimulus_of_the_deck():
    amplitude, frequency, phase = stimulus(DECK.read_text())
    assert amplitude == pytest.approx(10 ** (-1 / 20), rel=1e-5)
    assert frequency == pytest.approx(3 / 16 * 10e6)
    assert phase == pytest.approx(np.radians(-164.076))


@pytest.mark.parametrize(
    "text, message",
    [
        (".param amplitude=0.9 frequency=1e6\n", "no phase"),
        (".param amplitude=0.9 frequency=1e6 phase=0 amplitude=0.8\n", "amplitude twice"),
    ],
)
def test_stimulus_rejects_bad_decks(text, message):
    with pytest.raises(AgreementError, match=message):
        stimulus(text)


def test_inline_writes_out_the_harness():
    text = inline(DECK, ROOT)
    assert "$ROOT" not in text
    assert "d_cosim" in text
    assert ".subckt sar_adc" in text
