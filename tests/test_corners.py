import pytest

from akesil import corners, crossed, sim

MODELS = "/opt/pdk/ihp-sg13g2/libs.tech/ngspice/models"


@pytest.fixture(autouse=True)
def kit(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/opt/pdk")


def expected(name, mos, res, cap, temp, vdd):
    return "\n".join([
        f"* {name}",
        f".lib {MODELS}/cornerMOSlv.lib {mos}",
        f".lib {MODELS}/cornerRES.lib {res}",
        f".lib {MODELS}/cornerCAP.lib {cap}",
        f".temp {temp}",
        f".param vdd={vdd}",
        "",
    ])


# LOCKED CORNERS

def test_locked_names_unchanged():
    assert [corner["name"] for corner in corners.locked()] == ["tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold"]


@pytest.mark.parametrize("name, mos, res, cap, temp, vdd", [
    ("tt", "mos_tt", "res_typ", "cap_typ", 25, 1.2),
    ("ss_hot", "mos_ss", "res_wcs", "cap_wcs", 125, 1.14),
    ("ss_cold", "mos_ss", "res_wcs", "cap_wcs", -40, 1.14),
    ("ff_hot", "mos_ff", "res_bcs", "cap_bcs", 125, 1.26),
    ("ff_cold", "mos_ff", "res_bcs", "cap_bcs", -40, 1.26),
])
def test_locked_headers_unchanged(name, mos, res, cap, temp, vdd):
    assert corners.header(name) == expected(name, mos, res, cap, temp, vdd)


# CROSSINGS

@pytest.mark.parametrize("name, mos, res, cap, temp, vdd", [
    ("ss_cold_hv", "mos_ss", "res_wcs", "cap_wcs", -40, 1.26),
    ("ff_hot_lv", "mos_ff", "res_bcs", "cap_bcs", 125, 1.14),
    ("ss_hot_bcs", "mos_ss", "res_bcs", "cap_bcs", 125, 1.14),
    ("ss_cold_bcs", "mos_ss", "res_bcs", "cap_bcs", -40, 1.14),
    ("ff_hot_wcs", "mos_ff", "res_wcs", "cap_wcs", 125, 1.26),
    ("ff_cold_wcs", "mos_ff", "res_wcs", "cap_wcs", -40, 1.26),
])
def test_crossed_headers(name, mos, res, cap, temp, vdd):
    assert corners.header(name) == expected(name, mos, res, cap, temp, vdd)


def test_crossings_are_new_and_in_range():
    def key(corner):
        return (corner["process"], corner["vdd"], corner["temp"], corner.get("res"), corner.get("cap"))

    locked = corners.locked()
    assert not {c["name"] for c in locked} & {c["name"] for c in corners.crossed()}
    assert not {key(c) for c in locked} & {key(c) for c in corners.crossed()}
    for corner in corners.crossed():
        assert corner["vdd"] in (1.14, 1.26)
        assert corner["temp"] in (-40, 125)


def test_crossed_table_is_not_shared():
    corners.crossed()[0]["vdd"] = 9.9
    assert corners.find("ss_cold_hv")["vdd"] == 1.26


def test_unknown_corner_fails():
    with pytest.raises(KeyError):
        corners.header("tt_nominal")
    with pytest.raises(KeyError):
        corners.header("")


def test_sim_runs_a_crossing(tmp_path, capsys):
    deck = tmp_path / "divider.sp"
    deck.write_text("supply check\nV1 a 0 {vdd}\nR1 a 0 1k\n"
                    ".control\nop\nlet current_ua = -1e6*i(V1)\necho current_ua = $&current_ua\n.endc\n.end\n")
    assert sim.main([str(deck), "--corner", "ff_hot_lv", "--out", str(tmp_path / "run")]) == 0
    assert "current_ua = 1140" in capsys.readouterr().out
    with pytest.raises(KeyError):
        sim.main([str(deck), "--corner", "nokit_hot", "--out", str(tmp_path / "bad")])


# CROSSED RUNS

def test_deck_has_corner_and_only_its_cells():
    text = crossed.deck_text("flop_window", "ss_hot_bcs")
    assert corners.header("ss_hot_bcs") in text
    assert ".subckt rx_flop" in text
    assert ".subckt rx_afe" not in text
    assert "$ROOT" not in crossed.deck_text("ser", "ff_cold_wcs")


def test_cells_through_includes():
    assert crossed.cells_used(".include $ROOT/lane/tx_lane.spice\nxtx a b tx_lane\n") == [
        "clk_div2", "tx_driver", "tx_mux2"]
    assert crossed.cells_used("* rx_afe in a comment\nR1 a 0 1k\n") == []


def test_results_replace_and_fail(tmp_path):
    path = tmp_path / "results.csv"
    crossed.record(path, "ser", "ff_hot_lv", {"ser_errors": 0.0, "narrowest_ps": 470.5})
    crossed.record(path, "txdrv", "ss_cold_hv", {"coil_peak_ma": 15.2}, digest="0123abcd")
    crossed.record(path, "ser", "ff_hot_lv", error="ngspice failed in x: timestep too small")
    rows = crossed.read_results(path)
    assert [(row["bench"], row["corner"]) for row in rows] == [("txdrv", "ss_cold_hv"), ("ser", "ff_hot_lv")]
    assert rows[0]["value"] == "15.2" and rows[0]["deck"] == "0123abcd"
    assert rows[1]["status"].startswith("failed: ") and rows[1]["value"] == ""


def test_post_failure_raises(tmp_path):
    with pytest.raises(crossed.RunError):
        crossed.post("akesil.window", tmp_path)
