import hashlib
import sys

import pytest

from akesil import logic

TABLE = "." * 20 + "#7" + "." * 22 + "3" + "." * 19


def case_output(name="bringup", passes=3, fails=0, unknown=0, clocks=3832, extra=""):
    lines = [f"CHECK {name} known_in_reset PASS 0 unknown", f"RESET unknown_outputs {unknown}"]
    lines += [f"CHECK {name} pass{index} PASS detail" for index in range(passes - 1)]
    lines += [f"CHECK {name} fail{index} FAIL detail" for index in range(fails)]
    if clocks is not None:
        lines.append(f"TRAIN {name} clocks {clocks}")
    lines.append(f"TABLE {name} {TABLE}")
    if extra:
        lines.append(extra)
    lines.append(f"CASE {name} checks {passes + fails} failed {fails}")
    lines.append("benches/logic/tb_logic.sv:330: $finish called at 33153250000 (1fs)")
    return "\n".join(lines)


# ONE CASE

def test_clean_case():
    result = logic.parse_case(case_output(), "bringup")
    assert result == {"failures": 0, "checks": 3, "unknown_outputs": 0, "train_clocks": 3832}


def test_trim_line_read():
    text = case_output(extra="TRIM bringup trim_data 34 residual -0.60 mV")
    assert logic.parse_case(text, "bringup")["failures"] == 0


def test_failed_checks_are_counted():
    result = logic.parse_case(case_output(fails=2), "bringup")
    assert result["failures"] == 2
    assert result["checks"] == 5


def test_unknown_outputs_read():
    assert logic.parse_case(case_output(unknown=7), "bringup")["unknown_outputs"] == 7


def test_assertion_counts_as_failure():
    text = case_output(extra="ERROR: rtl/sequencer.sv:230: ASSERT sequencer: state 3 ran past its time-out")
    assert logic.parse_case(text, "bringup")["failures"] == 1


def test_missing_case_line_fails():
    text = "\n".join(line for line in case_output().splitlines() if not line.startswith("CASE"))
    with pytest.raises(logic.BenchError, match="did not report"):
        logic.parse_case(text, "bringup")


def test_missing_reset_line_fails():
    text = "\n".join(line for line in case_output().splitlines() if not line.startswith("RESET"))
    with pytest.raises(logic.BenchError, match="reset"):
        logic.parse_case(text, "bringup")


def test_garbled_lines_fail():
    for garbled in ["CHECK bringup centre MAYBE", "CASE bringup checks three failed 0",
                    "RESET unknown_outputs x", "TABLE bringup ..", "TRAIN bringup clocks",
                    "TRIM bringup trim_data 34", "TRIM bringup trim_data 34 residual 1,6 mV"]:
        with pytest.raises(logic.BenchError):
            logic.parse_case(case_output(extra=garbled), "bringup")


def test_case_line_must_agree_with_checks():
    text = case_output(fails=1).replace("failed 1", "failed 0")
    with pytest.raises(logic.BenchError, match="reports"):
        logic.parse_case(text, "bringup")


def test_check_of_another_case_fails():
    with pytest.raises(logic.BenchError):
        logic.parse_case(case_output(name="eye_end"), "bringup")


def test_empty_output_fails():
    with pytest.raises(logic.BenchError):
        logic.parse_case("", "bringup")


# ALL CASES

def test_combine_sums_failures_and_takes_worst_reset():
    results = {
        "bringup": logic.parse_case(case_output(fails=1), "bringup"),
        "early_tx": logic.parse_case(case_output("early_tx", fails=2, unknown=3, clocks=None), "early_tx"),
    }
    assert logic.combine(results) == {"failures": 3, "cases": 2, "unknown_outputs": 3, "train_clocks": 3832}
    results = {"early_tx": results["early_tx"], "bringup": results["bringup"]}
    assert logic.combine(results)["unknown_outputs"] == 3


def test_combine_without_cases_fails():
    with pytest.raises(logic.BenchError):
        logic.combine({})


# SYNTHESIS

STAT = """
Printing statistics.

=== rx_top ===

       22 ports
     1763 3.27E+04 cells
       23  292.118   sg13g2_a21o_1
      393 1.93E+04   sg13g2_dfrbpq_1
       %s
"""


def test_synthesis_cells_read():
    result = logic.synthesis_figures(STAT % "11   59.875   sg13g2_inv_1")
    assert result == {"cells": 1763, "latches": 0, "errors": 0}


def test_synthesis_latch_counted():
    assert logic.synthesis_figures(STAT % "2   61.68   sg13g2_dlhq_1")["latches"] == 2
    assert logic.synthesis_figures(STAT % "1   $_DLATCH_P_")["latches"] == 1


def test_synthesis_unmapped_cell_is_an_error():
    assert logic.synthesis_figures(STAT % "1   $_DFF_N_")["errors"] == 1


def test_synthesis_error_counted():
    assert logic.synthesis_figures("ERROR: syntax\n" + STAT % "")["errors"] == 1


def test_synthesis_log_without_statistics_fails():
    with pytest.raises(logic.BenchError):
        logic.synthesis_figures("ERROR: read_slang failed\n")


# PARAMETER SET AND CELLS

CELLS = ".subckt rx_afe inp inn out vdd vss\n.ends\n"


def parameter_text(cells=CELLS):
    digest = hashlib.sha256(cells.encode()).hexdigest()
    return f"// Corner tt, from the schematic.\n// Cells sha256 {digest}\n`define AFE_NOISE_MV 0.15\n"


def test_matching_digest_accepted():
    logic.check_parameters(parameter_text(), CELLS)


def test_changed_cells_refused_with_the_command():
    with pytest.raises(logic.BenchError, match="characterise.py --corner tt --out tests/cases/model_params_tt.svh"):
        logic.check_parameters(parameter_text(), CELLS.replace("out", "outb"))


def test_missing_digest_refused():
    text = "\n".join(line for line in parameter_text().splitlines() if "sha256" not in line)
    with pytest.raises(logic.BenchError, match="no digest"):
        logic.check_parameters(text, CELLS)


def test_garbled_digest_refused():
    with pytest.raises(logic.BenchError):
        logic.check_parameters(parameter_text().replace("sha256 ", "sha256 zz"), CELLS)


def test_written_digest_read_back(tmp_path):
    sys.path.insert(0, str(logic.ROOT / "model"))
    import characterise
    params = {
        "corner": "tt",
        "driver": dict.fromkeys(["peak_ma", "damping", "natural_grad_s", "edge_ps", "delay_ps"], 1.0),
        "channel": dict.fromkeys(["mutual_ph", "natural_grad_s", "damping", "neighbour_ratio", "xtalk_mv",
                                  "model_peak_mv"], 1.0),
        "afe": dict.fromkeys(["offset_mv", "trim_step_sign0_mv", "trim_step_sign1_mv", "set_mv", "reset_mv",
                              "tau_ps", "charge_mv_ps", "blank_set_ps", "blank_reset_ps", "hold_ps",
                              "delay_rise_ps", "delay_fall_ps", "noise_mv"], 1.0),
        "delay": {"base_ps": 1.0, "weights_ps": [1.0] * 6, "duty_ps": 1.0, "outb_fall_ps": 1.0,
                  "outb_rise_ps": 1.0},
        "flop": dict.fromkeys(["centre_ps", "window_ps", "clk_q_ps"], 1.0),
    }
    text = characterise.svh_text(params, "test", CELLS)
    logic.check_parameters(text, CELLS)
    with pytest.raises(logic.BenchError, match="other cells"):
        logic.check_parameters(text, CELLS + "* changed\n")


def test_offset_range_lies_beyond_the_trim_range():
    assert logic.CASES["offset_range"]["TRIP_DAT"] > 31.5


def test_committed_parameters_match_the_cells():
    logic.check_parameters((logic.ROOT / logic.MODEL_PARAMETERS).read_text(), logic.ngspice.cells_netlist())


# SOURCES

def test_sources_hold_the_harness_and_the_bench():
    files = {path.relative_to(logic.ROOT).as_posix() for path in logic.sources()}
    assert {logic.HARNESS, logic.BENCH} <= files


def test_missing_harness_fails(monkeypatch):
    monkeypatch.setattr(logic, "HARNESS", "benches/common/missing.sv")
    with pytest.raises(logic.BenchError, match="missing"):
        logic.sources()


# TOOLS

def test_missing_tool_exits_non_zero(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(logic.shutil, "which", lambda tool: None if tool == "yosys" else "/usr/bin/" + tool)
    assert logic.main(["--out", str(tmp_path)]) != 0
    assert "yosys" in capsys.readouterr().err
