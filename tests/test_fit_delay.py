import numpy as np
import pytest

from model import fit_delay, fitting

WEIGHTS = (20e-12, 40e-12, 80e-12, 160e-12, 320e-12, 640e-12)


def delay_runs(rise=2.41e-9, fall=2.40e-9, outb_fall=-11e-12, outb_rise=-17e-12, weights=WEIGHTS):
    """Edges of the delay bench as akesil.delay pairs them, two pulses a code; each code
    adds its bits' weights to both edges, and the first pulse comes 5 ps late."""
    runs = {}
    for code in fit_delay.CODES:
        added = sum(weight for bit, weight in enumerate(weights) if (code >> bit) & 1)
        runs[code] = {"rise": np.array([rise + added + 5e-12, rise + added]),
                      "fall": np.array([fall + added, fall + added]),
                      "skew": np.array([outb_fall, outb_fall, outb_rise, outb_rise])}
    return runs


def test_delay_params_of_known_weights():
    found = fit_delay.delay_params(delay_runs())
    assert found["base_ps"] == pytest.approx(2405.0)
    assert found["weights_ps"] == pytest.approx([20, 40, 80, 160, 320, 640])
    assert found["step_ps"] == pytest.approx(20.0)


def test_delay_params_reject_a_missing_code_or_a_negative_weight():
    runs = delay_runs()
    del runs[8]
    with pytest.raises(fitting.CharacterisationError):
        fit_delay.delay_params(runs)
    with pytest.raises(fitting.CharacterisationError):
        fit_delay.delay_params(delay_runs(weights=(20e-12, -40e-12, 80e-12, 160e-12, 320e-12, 640e-12)))


def test_deck_runs_code_0_first_and_each_bit_but_not_code_63():
    text = fit_delay.deck("* header", "* cells")
    sweeps = [line for line in text.splitlines() if line.startswith("foreach code")]
    assert sweeps == ["foreach code 0 1 2 4 8 16 32"]


def test_deck_refuses_a_bench_without_its_code_sweep(monkeypatch, tmp_path):
    changed = tmp_path / "delay.sp"
    changed.write_text(fit_delay.delay.DECK.read_text().replace("foreach code", "foreach value"))
    monkeypatch.setattr(fit_delay.delay, "DECK", changed)
    with pytest.raises(fitting.CharacterisationError):
        fit_delay.deck("* header", "* cells")


@pytest.mark.parametrize("rise, fall", [(2.41e-9, 2.40e-9), (2.40e-9, 2.41e-9)])
def test_edge_params_of_known_edges(rise, fall):
    found = fit_delay.edge_params(delay_runs(rise, fall))
    assert found["duty_ps"] == pytest.approx(1e12 * (rise - fall))
    assert found["outb_fall_ps"] == pytest.approx(-11.0)
    assert found["outb_rise_ps"] == pytest.approx(-17.0)


def test_edge_params_take_the_median_over_codes():
    runs = delay_runs()
    runs[32]["rise"] = np.array([2.5e-9, 2.5e-9])
    assert fit_delay.edge_params(runs)["duty_ps"] == pytest.approx(10.0)


def test_edge_params_reject_missing_unpaired_or_absurd_edges():
    with pytest.raises(fitting.CharacterisationError):
        fit_delay.edge_params({})
    runs = delay_runs()
    runs[1]["skew"] = runs[1]["skew"][:2]
    with pytest.raises(fitting.CharacterisationError):
        fit_delay.edge_params(runs)
    with pytest.raises(fitting.CharacterisationError):
        fit_delay.edge_params(delay_runs(outb_rise=500e-12))
