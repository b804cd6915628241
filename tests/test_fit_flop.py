import numpy as np
import pytest

from model import fit_flop, fitting


def ideal_flop_waves(path, centre, clock_to_q=150e-12, vdd=1.2, ramp=10e-12):
    """window.txt of a flop that samples d exactly centre after each rising clock edge."""
    toggles, stop = fit_flop.window_plan()
    time = np.arange(0.0, stop, 1e-12)
    edges = fit_flop.WINDOW_FIRST_EDGE + fit_flop.WINDOW_PERIOD * np.arange(
        int(round((stop - fit_flop.WINDOW_FIRST_EDGE) / fit_flop.WINDOW_PERIOD)) + 1)

    def levels(changes, start):
        value = np.full_like(time, start)
        for moment, level in changes:
            value = np.where(time >= moment + ramp / 2, level, value)
            inside = (time > moment - ramp / 2) & (time < moment + ramp / 2)
            value[inside] = (level * (time[inside] - moment + ramp / 2) / ramp
                             + (1 - level) * (moment + ramp / 2 - time[inside]) / ramp)
        return vdd * value

    data_changes = [(moment, int(rising)) for moment, rising, _ in toggles]
    clock_changes = []
    for edge in edges:
        clock_changes += [(edge, 1), (edge + fit_flop.WINDOW_PERIOD / 2, 0)]
    d = levels(data_changes, 0)
    state, q_changes = 0, []
    for edge in edges:
        sampled = int(np.interp(edge + centre, time, d) > vdd / 2)
        if sampled != state:
            q_changes.append((edge + clock_to_q, sampled))
            state = sampled
    ck = levels(clock_changes, 0)
    q = levels(q_changes, 0)
    rows = np.column_stack([time, ck, time, d, time, q])
    np.savetxt(path / "window.txt", rows[::2])


@pytest.mark.parametrize("centre", [-12e-12, 16e-12])
def test_fit_window_finds_a_known_sampling_instant(tmp_path, centre):
    ideal_flop_waves(tmp_path, centre)
    found = fit_flop.fit_window(tmp_path, 1.2)
    assert found["window_centre_ps"] == pytest.approx(1e12 * centre, abs=1e12 * fit_flop.WINDOW_STEP)
    assert found["clk_q_ps"] == pytest.approx(150.0, abs=3.0)


def test_fit_window_rejects_a_missing_or_short_run(tmp_path):
    with pytest.raises((OSError, ValueError)):
        fit_flop.fit_window(tmp_path, 1.2)
    ideal_flop_waves(tmp_path, 0.0)
    lines = (tmp_path / "window.txt").read_text().splitlines()
    (tmp_path / "window.txt").write_text("\n".join(lines[: len(lines) // 2]) + "\n")
    with pytest.raises(fitting.CharacterisationError):
        fit_flop.fit_window(tmp_path, 1.2)
