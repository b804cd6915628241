import pytest

from design.rx_afe.route_e import chain_study, whole


# SIZES

def test_rppd_length_matches_the_project_resistors():
    assert chain_study.rppd_length(5000) == pytest.approx(9.4, abs=0.1)
    assert chain_study.rppd_length(2200) == pytest.approx(4.0, abs=0.1)
    assert chain_study.rppd_length(6000) > chain_study.rppd_length(3000)
    with pytest.raises(ValueError):
        chain_study.rppd_length(100)


def test_cmim_side_matches_the_project_capacitors():
    assert chain_study.cmim_side(51e-15) == pytest.approx(5.8, abs=0.1)
    assert chain_study.cmim_side(28e-15) == pytest.approx(4.3, abs=0.1)
    with pytest.raises(ValueError):
        chain_study.cmim_side(0.0)


# STAGES

def test_parse_stage_of_both_kinds():
    flat = chain_study.parse_stage("flat:2:4:3")
    assert flat == {"kind": "flat", "width": 2.0, "units": 4, "load": 3000.0}
    peak = chain_study.parse_stage("peak:2:4:3:6:40")
    assert peak["degeneration"] == pytest.approx(6000.0)
    assert peak["bypass"] == pytest.approx(40e-15)


@pytest.mark.parametrize("text", ["flat:2:4", "peak:2:4:3", "ramp:2:4:3", "flat:0:4:3", "flat:2:0:3", "flat:2:x:3"])
def test_parse_stage_refuses_garbled_stages(text):
    with pytest.raises(ValueError):
        chain_study.parse_stage(text)


def test_stage_lines_chain_the_outputs():
    lines, outputs = chain_study.chain([chain_study.parse_stage("flat:2:4:3"),
                                        chain_study.parse_stage("peak:2:4:3:6:40")], 12.0, 4.0)
    assert outputs == [("s1n", "s1m"), ("s2n", "s2m")]
    assert any(line.startswith("XMs2a s2m s1n ") for line in lines)
    assert any(line.startswith("XCs2s s2s s2r cap_cmim") for line in lines)


# WHOLE FRONT END

def test_cells_with_puts_the_candidate_in_place(tmp_path):
    cell = tmp_path / "candidate.spice"
    cell.write_text(".subckt rx_afe inp inn itrimp itrimn hyst_en out outb vdd vss\n.ends rx_afe\n")
    text = whole.cells_with(cell)
    assert cell.read_text() in text
    assert (whole.ROOT / "cells/rx_afe.spice").read_text() not in text


# CAPTURE TRIP

def test_trip_finds_the_first_rise():
    from design.rx_afe.route_e import capture_dc
    difference = [-0.02, -0.01, 0.0, 0.01, 0.02]
    assert capture_dc.trip(difference, [0.0, 0.1, 0.5, 1.0, 1.1], 1.2) == pytest.approx(0.002, abs=1e-4)
    with pytest.raises(ValueError):
        capture_dc.trip(difference, [1.1, 1.0, 0.5, 0.1, 0.0], 1.2)


def test_capture_part_needs_every_device():
    from design.rx_afe.route_e import capture_dc
    with pytest.raises(ValueError):
        capture_dc.capture_part("XRdb vdd db vss rppd w=0.5u l=22.7u\n")


# RAMP DECK

def test_ramp_deck_ramps_the_supply():
    from design.rx_afe.route_e import ramp
    text = ramp.deck("* header\n", "* cells\n")
    assert "Vafe vdd_afe 0 pwl(0 0 1.0e-09 {vdd})" in text
    assert "Vafe vdd_afe 0 {vdd}" not in text


def test_ramp_thresholds_skip_the_power_up(tmp_path):
    import numpy as np
    from design.rx_afe.route_e import ramp
    time = np.arange(0, 100e-9, 0.1e-9)
    vin = np.interp(time, [0, 50e-9, 100e-9], [-0.04, 0.04, -0.04])
    out = np.where(time < 2e-9, 1.2, 0.0)
    out[(time > 30e-9) & (time < 70e-9)] = 1.2
    columns = np.column_stack([time, vin, time, out])
    np.savetxt(tmp_path / "ramp.txt", columns)
    figures = ramp.thresholds(tmp_path, 1.2)
    assert figures["up_mv"] == pytest.approx(1e3 * np.interp(30e-9, time, vin), abs=0.2)
    assert figures["down_mv"] == pytest.approx(1e3 * np.interp(70e-9, time, vin), abs=0.2)
    np.savetxt(tmp_path / "ramp.txt", np.column_stack([time, vin, time, np.where(time < 2e-9, 1.2, 0.0)]))
    with pytest.raises(ValueError):
        ramp.thresholds(tmp_path, 1.2)
