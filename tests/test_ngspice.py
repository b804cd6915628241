import pytest

from akesil import ngspice

CLEAN = """Circuit: divider
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
Note: Starting dynamic gmin stepping
Note: Dynamic gmin stepping completed
No. of Data Rows : 1
out = 6.000000e-01
"""


# OUTPUT LINES

def test_failures_clean_run_has_none():
    assert ngspice.failures(CLEAN) == []
    assert ngspice.failures("no error in the netlist\n") == []


@pytest.mark.parametrize("line", [
    "Warning: singular matrix:  check node n.xdut.xmp30b5.nsg13_lv_pmos#NOI",
    " Reference value :  4.86500e-09Warning: singular matrix:  check node x.n1",
    "Error: no such vector v(nout)",
    "doAnalyses: TRAN:  Timestep too small; time = 1.2e-09, timestep = 1.25e-21",
    "simulation interrupted",
    "Warning from checkvalid: vector nowhere is not available or has zero length.",
])
def test_failures_found_in_any_line(line):
    found = ngspice.failures(CLEAN + line + "\n")
    assert len(found) == 1
    assert len(found[0]) < 250


def test_figures_parse_names_and_values():
    found = ngspice.figures(CLEAN + "Step_PS = -1.5e+01\nnot a figure\n")
    assert found == {"out": 0.6, "step_ps": -15.0}


# RUNS

def test_run_returns_output_of_a_good_deck(tmp_path):
    deck = "\n".join(["divider", "v1 in 0 1.2", "r1 in out 1k", "r2 out 0 1k",
                      ".control", "op", "print v(out)", "let half = v(out)", "echo half = $&half",
                      ".endc", ".end"])
    output = ngspice.run(deck, tmp_path, "divider")
    assert ngspice.figures(output)["half"] == pytest.approx(0.6)
    assert (tmp_path / "divider.log").is_file()


@pytest.mark.parametrize("solver", ["", "option klu"])
def test_run_fails_on_a_node_held_only_by_a_capacitor(tmp_path, solver):
    deck = "\n".join(["floating node", "v1 in 0 1.2", "r1 in out 1k", "r2 out 0 1k", "c1 out float 1f",
                      ".control", solver, "op", "print v(out)", ".endc", ".end"])
    with pytest.raises(ngspice.SimulationError, match="singular"):
        ngspice.run(deck, tmp_path, "floating")


def test_run_fails_on_a_bad_deck(tmp_path):
    deck = "\n".join(["bad", "v1 in 0 1.2", "r1 in out 1k", ".control", "op", "print v(nowhere)",
                      ".endc", ".end"])
    with pytest.raises(ngspice.SimulationError):
        ngspice.run(deck, tmp_path, "bad")


# TRANSIENT CPU TIME

RUSAGE = "Total analysis time (seconds) = 40.5\nTransient analysis time = 36.25\n"


def test_transient_seconds_reads_the_transient_line():
    assert ngspice.transient_seconds(CLEAN + RUSAGE) == pytest.approx(36.25)


@pytest.mark.parametrize("output", [
    CLEAN,
    CLEAN + "Total analysis time (seconds) = 40.5\n",
    CLEAN + RUSAGE + RUSAGE,
    CLEAN + "Transient analysis time = fast\n",
    CLEAN + "Transient analysis time = nan\n",
    CLEAN + "Transient analysis time = 0\n",
])
def test_transient_seconds_fails_without_one_good_line(output):
    with pytest.raises(ngspice.SimulationError):
        ngspice.transient_seconds(output)


def test_transient_seconds_of_a_real_run(tmp_path):
    deck = "\n".join(["rc", "v1 in 0 pulse(0 1 0 10p 10p 1n 2n)", "r1 in out 1k", "c1 out 0 1p",
                      ".control", "tran 1p 20n", "rusage trantime", ".endc", ".end"])
    assert 0 < ngspice.transient_seconds(ngspice.run(deck, tmp_path, "rc")) < 60

