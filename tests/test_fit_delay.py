import pytest

from model import fit_delay, fitting


def delay_figures(weights=(20e-12, 40e-12, 80e-12, 160e-12, 320e-12, 640e-12)):
    found = {"delay0": 2.4e-9, "step": 21e-12, "range": 1.26e-9}
    found.update({f"weight{bit}": weight for bit, weight in enumerate(weights)})
    return found


def test_delay_params_of_known_weights():
    found = fit_delay.delay_params(delay_figures())
    assert found["base_ps"] == pytest.approx(2400.0)
    assert found["weights_ps"] == pytest.approx([20, 40, 80, 160, 320, 640])


def test_delay_params_reject_a_missing_or_negative_weight():
    found = delay_figures()
    del found["weight3"]
    with pytest.raises(ValueError):
        fit_delay.delay_params(found)
    with pytest.raises(fitting.CharacterisationError):
        fit_delay.delay_params(delay_figures((20e-12, -40e-12, 80e-12, 160e-12, 320e-12, 640e-12)))
