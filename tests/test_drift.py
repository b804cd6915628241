import json

import numpy as np
import pytest

from akesil import corners, drift, lane, measure

UI = drift.UI
VDD = 1.2


@pytest.fixture(autouse=True)
def kit(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/opt/pdk")


@pytest.fixture
def characterise():
    return drift.characteriser()


# SUPPLY AND TEMPERATURE ENDS

def test_conditions_read_from_the_header():
    assert drift.conditions(corners.header("ss_hot")) == (1.14, 125.0)
    assert drift.conditions(corners.header("ss_cold_hv")) == (1.26, -40.0)


@pytest.mark.parametrize("garbled", [
    "* x\n.temp 125\n",
    "* x\n.param vdd=1.14\n",
    "* x\n.param vdd=1.14\n.param vdd=1.26\n.temp 125\n",
    "* x\n.param vdd=high\n.temp 125\n",
    "* x\n.param vdd=1.14\n.temp nan\n",
    "",
])
def test_conditions_refuse_a_garbled_header(garbled):
    with pytest.raises(drift.DriftError):
        drift.conditions(garbled)


def test_end_of_names_both_ends_and_refuses_the_rest():
    assert drift.end_of(corners.header("ss_hot")) == "hot"
    assert drift.end_of(corners.header("ss_cold_hv")) == "cold"
    assert drift.end_of(corners.header("ff_hot_lv")) == "hot"
    for name in ("tt", "ss_cold", "ff_hot"):
        with pytest.raises(drift.DriftError, match="neither end"):
            drift.end_of(corners.header(name))


def test_at_end_keeps_models_and_passives():
    moved = drift.at_end(corners.header("ss_hot"), "cold")
    assert moved.splitlines()[1:] == corners.header("ss_cold_hv").splitlines()[1:]
    assert moved.splitlines()[0] == "* ss_hot moved to 1.26 V and -40 C"
    back = drift.at_end(moved, "hot")
    assert back.splitlines()[1:] == corners.header("ss_hot").splitlines()[1:]


def test_at_end_refuses_a_header_without_supply():
    with pytest.raises(drift.DriftError):
        drift.at_end("* x\n.temp 25\n", "cold")


# SAMPLING EDGE

def nrz(bits, step=1e-12):
    time = np.arange(0, len(bits) * UI, step)
    index = np.minimum((time // UI).astype(int), len(bits) - 1)
    return time, VDD * np.asarray(bits, dtype=float)[index]


def sampled_margin(offset):
    """Margins of a half-rate rising clock placed offset after the middle of each bit."""
    time, data = nrz(measure.prbs7(60))
    clock = VDD * (((time - UI / 2 - offset) % (2 * UI)) < UI)
    return measure.margins(time, data, time, clock, VDD / 2, UI, edges="rising")


def test_edge_drift_known_move():
    trained = sampled_margin(0.0)
    later = sampled_margin(60e-12)
    assert drift.edge_position_ui(trained) == pytest.approx(0.0, abs=0.01)
    assert drift.edge_drift_ps(trained, later) == pytest.approx(60.0, abs=2.0)


def test_edge_drift_sign_follows_the_order():
    early = sampled_margin(-40e-12)
    late = sampled_margin(70e-12)
    assert drift.edge_drift_ps(early, late) == pytest.approx(110.0, abs=2.0)
    assert drift.edge_drift_ps(late, early) == pytest.approx(-110.0, abs=2.0)


def test_edge_drift_holds_while_the_eye_narrows():
    trained = {"setup_ui": 0.40, "hold_ui": 0.30}
    narrowed = {"setup_ui": 0.45, "hold_ui": 0.05}
    assert drift.edge_drift_ps(trained, narrowed) == pytest.approx(0.5 * (0.05 + 0.25) * 500.0)


@pytest.mark.parametrize("garbled", [
    {"setup_ui": 0.3},
    {"hold_ui": 0.3},
    {"setup_ui": float("nan"), "hold_ui": 0.3},
    {"setup_ui": 0.3, "hold_ui": -0.1},
    {"setup_ui": "wide", "hold_ui": 0.3},
    None,
])
def test_edge_drift_refuses_garbled_margins(garbled):
    with pytest.raises(drift.DriftError):
        drift.edge_drift_ps({"setup_ui": 0.3, "hold_ui": 0.3}, garbled)


# UNMATCHED DELAY

WEIGHTS_PS = [20.0, 40.0, 80.0, 160.0, 320.0, 640.0]
CODES = {"trim_data": 33, "trim_clock": 2, "delay_data": 32, "delay_clock": 19}


def delays(scale=1.0, base=2500.0):
    return {"base_ps": base, "weights_ps": [scale * weight for weight in WEIGHTS_PS]}


def test_unmatched_delay_known_answer():
    # code 19 is bits 4, 1 and 0, code 32 is bit 5, and the base cancels
    assert drift.unmatched_delay_ps(delays(), CODES) == pytest.approx(320 + 40 + 20 - 640)
    assert drift.unmatched_delay_ps(delays(base=3000.0), CODES) == pytest.approx(-260.0)


def test_delay_drift_sign_follows_the_order():
    slow = delays(scale=1.3, base=3200.0)
    fast = delays()
    assert drift.delay_drift_ps(slow, fast, CODES) == pytest.approx(0.3 * 260.0)
    assert drift.delay_drift_ps(fast, slow, CODES) == pytest.approx(-0.3 * 260.0)


@pytest.mark.parametrize("garbled, codes", [
    ({"base_ps": 2500.0}, CODES),
    ({"base_ps": 2500.0, "weights_ps": WEIGHTS_PS[:5]}, CODES),
    ({"base_ps": float("nan"), "weights_ps": WEIGHTS_PS}, CODES),
    (delays(), {"delay_data": 32}),
    (delays(), dict(CODES, delay_clock=64)),
    (None, CODES),
])
def test_unmatched_delay_refuses_garbled_tables(garbled, codes):
    with pytest.raises(drift.DriftError):
        drift.unmatched_delay_ps(garbled, codes)


# TRAINED RECORD

def trained_record(**changes):
    record = {"trained": True, "trim_dat": 33, "trim_clk": 2, "delay_dat": 32, "delay_clk": 19,
              "train_clocks": 3852.0, "margin_setup_ui": 0.49, "margin_hold_ui": 0.46, "ber_log10": -20.0}
    record.update(changes)
    return record


def test_read_trained_refuses_failed_missing_or_garbled(tmp_path):
    path = tmp_path / "trained.json"
    path.write_text(json.dumps(trained_record()))
    assert drift.read_trained(path, "here")["delay_clk"] == 19
    path.write_text(json.dumps(trained_record(trained=False)))
    with pytest.raises(drift.DriftError, match="found no codes"):
        drift.read_trained(path, "here")
    record = trained_record()
    del record["delay_clk"]
    path.write_text(json.dumps(record))
    with pytest.raises(drift.DriftError, match="delay_clk"):
        drift.read_trained(path, "here")
    path.write_text("{trained")
    with pytest.raises(drift.DriftError):
        drift.read_trained(path, "here")
    with pytest.raises(drift.DriftError):
        drift.read_trained(tmp_path / "none.json", "here")


# BENCH

def lane_result(setup, hold, errors=0):
    return {"errors": errors, "bits": 280, "setup_ui": setup, "hold_ui": hold, "energy_pj": 13.0}


def trained(*args):
    return trained_record(), {"delay": delays(scale=1.3, base=3200.0)}


def delay_figures(header, cells, folder):
    """Figures in s as the delay bench gives them, for the fast table."""
    found = {"delay0": 2500e-12}
    found.update({f"weight{bit}": weight * 1e-12 for bit, weight in enumerate(WEIGHTS_PS)})
    return found


@pytest.fixture
def delay_bench(monkeypatch):
    monkeypatch.setattr(drift.delay, "run", delay_figures)


def test_figures_train_at_one_end_and_run_at_the_other(monkeypatch, tmp_path, delay_bench):
    trained_at = []
    lanes = []

    def train(header, cells, name, folder):
        trained_at.append(drift.conditions(header))
        return trained()

    def run(folder, total_bits, codes, context):
        lanes.append((drift.conditions(context[0]), codes))
        return lane_result(0.30, 0.32, errors=3) if len(lanes) == 1 else lane_result(0.40, 0.26)

    monkeypatch.setattr(drift, "train", train)
    monkeypatch.setattr(lane, "figures", run)
    result = drift.figures(corners.header("ss_hot"), "cells", "cold", tmp_path, reference=True, label="ss")
    assert trained_at == [(1.26, -40.0)]
    assert [where for where, _ in lanes] == [(1.14, 125.0), (1.26, -40.0)]
    assert lanes[0][1] == {"trim_data": 33, "trim_clock": 2, "delay_data": 32, "delay_clock": 19}
    assert result["errors"] == 3 and result["bits"] == 280
    assert result["setup_ui"] == 0.30 and result["hold_ui"] == 0.32
    assert result["reference_errors"] == 0
    assert result["edge_drift_ps"] == pytest.approx(-0.5 * (0.02 + 0.14) * 500.0)
    assert result["unmatched_delay_ps"] == pytest.approx(-260.0)
    assert result["delay_drift_ps"] == pytest.approx(0.3 * 260.0)


def test_figures_without_reference_run_the_lane_once(monkeypatch, tmp_path, delay_bench):
    runs = []
    monkeypatch.setattr(drift, "train", trained)
    monkeypatch.setattr(lane, "figures", lambda **kwargs: runs.append(kwargs) or lane_result(0.3, 0.3))
    result = drift.figures(corners.header("ss_cold_hv"), "cells", "hot", tmp_path)
    assert len(runs) == 1 and "edge_drift_ps" not in result


def test_figures_refuse_training_at_the_run_end(monkeypatch, tmp_path):
    monkeypatch.setattr(drift, "train", lambda *args: pytest.fail("trained"))
    with pytest.raises(drift.DriftError, match="other"):
        drift.figures(corners.header("ss_hot"), "cells", "hot", tmp_path)


def signoff_corner(monkeypatch, tmp_path, name):
    header = tmp_path / "header.spice"
    header.write_text(corners.header(name))
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setenv("SIGNOFF_PROCESS", "ss")


def test_main_fails_loudly_where_characterisation_stops(monkeypatch, tmp_path, capsys, characterise):
    signoff_corner(monkeypatch, tmp_path, "ss_hot")
    seen = []

    def stops(header, cells, folder, name):
        seen.append(drift.conditions(header))
        raise characterise.CharacterisationError("the front end output made 0 edges in the replay run")

    monkeypatch.setattr(characterise, "characterise", stops)
    assert drift.main([]) == 1
    assert seen == [(1.26, -40.0)]
    error = capsys.readouterr().err
    assert "cannot be characterised at the training end (ss at 1.26 V and -40 C)" in error
    assert "0 edges" in error


def test_main_fails_at_a_corner_at_neither_end(monkeypatch, tmp_path, capsys):
    signoff_corner(monkeypatch, tmp_path, "tt")
    monkeypatch.setattr(drift, "train", lambda *args: pytest.fail("trained"))
    assert drift.main([]) == 1
    assert "neither end" in capsys.readouterr().err


def test_main_prints_the_figures(monkeypatch, tmp_path, capsys, delay_bench):
    signoff_corner(monkeypatch, tmp_path, "ss_hot")
    monkeypatch.setattr(drift, "train", trained)
    monkeypatch.setattr(lane, "figures", lambda **kwargs: lane_result(0.21, 0.33))
    assert drift.main([]) == 0
    printed = capsys.readouterr().out.splitlines()
    assert "errors = 0" in printed and "bits = 280" in printed
    assert "setup_ui = 0.21" in printed and "hold_ui = 0.33" in printed
    assert "delay_drift_ps = 78" in printed


def test_main_design_run_moves_both_ends_of_the_process(monkeypatch, tmp_path, delay_bench):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    trained_at = []
    ran_at = []
    monkeypatch.setattr(drift, "train",
                        lambda header, *args: trained_at.append(drift.conditions(header)) or trained())
    monkeypatch.setattr(lane, "figures",
                        lambda **kwargs: ran_at.append(kwargs["context"][0]) or lane_result(0.3, 0.3))
    monkeypatch.setattr(drift.ngspice, "cells_netlist", lambda: "* cells\n")
    assert drift.main(["--process", "tt", "--train", "hot", "--out", str(tmp_path)]) == 0
    assert trained_at == [(1.14, 125.0)]
    assert drift.conditions(ran_at[0]) == (1.26, -40.0)
    assert "mos_tt" in ran_at[0] and "res_typ" in ran_at[0]


def test_delays_ps_from_the_delay_bench():
    found = delay_figures(None, None, None)
    table = drift.delays_ps(found)
    assert table["base_ps"] == pytest.approx(2500.0)
    assert table["weights_ps"] == pytest.approx(WEIGHTS_PS)
    del found["weight5"]
    with pytest.raises(drift.DriftError, match="weight5"):
        drift.delays_ps(found)
