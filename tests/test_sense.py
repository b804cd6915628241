import numpy as np
import pytest

from akesil import measure, ngspice, sense

UI = sense.UI
VDD = 1.2
START = sense.START
STEP = 2e-12


def grid(bits, tail=sense.TAIL):
    return np.arange(0.0, START + len(bits) * UI + tail, STEP)


def nrz(time, bits, delay):
    index = np.floor((time - START - delay) / UI).astype(int)
    level = np.where(index < 0, bits[0], np.asarray(bits)[np.clip(index, 0, len(bits) - 1)])
    return VDD * level.astype(float)


def doublet(time, edges, directions, lead, trail_share=0.45, delay=120e-12, width=30e-12):
    """Leading lobe of the edge's sign and a trailing lobe of the other, after each edge."""
    value = np.zeros_like(time)
    for edge, direction in zip(edges, directions):
        lobe = lead[edge] if isinstance(lead, dict) else lead
        value += direction * lobe * np.exp(-0.5 * ((time - edge - delay) / width) ** 2)
        value -= direction * trail_share * lobe * np.exp(-0.5 * ((time - edge - delay - 90e-12) / width) ** 2)
    return value


# COIL PAIR

def test_coil_pair_scales_the_facing_coupling_alone():
    text = sense.coil_pair(0.5)
    assert ".subckt coil_pair_sense" in text and ".ends coil_pair_sense" in text
    couplings = [line.split() for line in text.splitlines() if line.startswith("K")]
    assert len(couplings) == 1
    original = [line.split() for line in sense.coil_pair(1.0).splitlines() if line.startswith("K")][0]
    assert float(couplings[0][3]) == pytest.approx(0.5 * float(original[3]), rel=1e-5)
    assert [line for line in text.splitlines() if not line.startswith("K") and ".subckt" not in line
            and ".ends" not in line] == [line for line in sense.coil_pair(1.0).splitlines()
                                         if not line.startswith("K") and ".subckt" not in line and ".ends" not in line]


@pytest.mark.parametrize("scale", [0.0, -1.0, 40.0])
def test_coil_pair_rejects_no_coupling(scale):
    with pytest.raises(sense.SenseError):
        sense.coil_pair(scale)


# LEADING LOBES

def test_leading_lobes_known_peaks_and_signs():
    bits = [0, 1, 0, 0, 1, 1, 0, 1]
    time = grid(bits)
    data = nrz(time, bits, 0.0)
    edges, directions = measure.crossings(time, data, VDD / 2)
    lead = {edge: value for edge, value in zip(edges, [0.040, 0.035, 0.050, 0.030, 0.045])}
    vdiff = doublet(time, edges, directions, lead)
    lobes = sense.leading_lobes(time, data, vdiff, VDD)
    assert lobes == pytest.approx([0.040, 0.035, 0.050, 0.030, 0.045], abs=4e-4)


def test_leading_lobes_inverted_channel_reads_negative():
    bits = [0, 1, 0, 1]
    time = grid(bits)
    data = nrz(time, bits, 0.0)
    edges, directions = measure.crossings(time, data, VDD / 2)
    lobes = sense.leading_lobes(time, data, -doublet(time, edges, directions, 0.04), VDD)
    assert lobes == pytest.approx([-0.04] * 3, abs=4e-4)


def test_leading_lobes_no_edge_raises():
    bits = [0] * 6
    time = grid(bits)
    with pytest.raises(sense.SenseError):
        sense.leading_lobes(time, nrz(time, bits, 0.0), np.zeros_like(time), VDD)


# BIT COMPARISON

def pattern():
    return sense.stream()


def test_compare_clean_output_with_latency():
    bits = pattern()
    time = grid(bits, tail=3e-9)
    for delay, latency in ((0.3 * UI, 0), (1.4 * UI, 1), (2.2 * UI, 2)):
        found = sense.compare_bits(bits, 8, time, nrz(time, bits, delay), VDD, START, 4)
        assert found == {"errors": 0, "bits": 127, "latency": latency}


def test_compare_counts_flipped_bits():
    bits = pattern()
    wrong = list(bits)
    for index in (20, 21, 90):
        wrong[index] ^= 1
    time = grid(bits)
    found = sense.compare_bits(bits, 8, time, nrz(time, wrong, 0.6 * UI), VDD, START, 3)
    assert found["errors"] == 3 and found["bits"] == 127


def test_compare_inverted_output_is_all_errors():
    bits = pattern()
    time = grid(bits)
    found = sense.compare_bits(bits, 8, time, VDD - nrz(time, bits, 0.6 * UI), VDD, START, 0)
    assert found["errors"] == 127


@pytest.mark.parametrize("level", [0.0, VDD])
def test_compare_stuck_output_is_all_errors(level):
    bits = pattern()
    time = grid(bits)
    found = sense.compare_bits(bits, 8, time, np.full_like(time, level), VDD, START, 3)
    assert found == {"errors": 127, "bits": 127, "latency": None}


def test_compare_stopped_output_counts_the_rest():
    bits = pattern()
    time = grid(bits)
    output = nrz(time, bits, 0.6 * UI)
    output[time > START + 60 * UI] = output[time <= START + 60 * UI][-1]
    found = sense.compare_bits(bits, 8, time, output, VDD, START, 3)
    assert found["bits"] == 127
    assert found["errors"] >= 25


def test_compare_run_cut_short_counts_missing_bits():
    bits = pattern()
    time = grid(bits, tail=0.0)
    time = time[time < START + (len(bits) - 10) * UI]
    found = sense.compare_bits(bits, 8, time, nrz(time, bits, 0.3 * UI), VDD, START, 2)
    assert found["bits"] == 127
    assert found["errors"] >= 10


def test_sample_phase_known_delay():
    bits = pattern()
    time = grid(bits)
    assert sense.sample_phase(time, nrz(time, bits, 0.3 * UI), VDD, START) == pytest.approx(0.3 * UI, abs=3e-12)
    assert sense.sample_phase(time, nrz(time, bits, 1.7 * UI), VDD, START) == pytest.approx(0.7 * UI, abs=3e-12)
    assert sense.sample_phase(time, np.zeros_like(time), VDD, START) is None


# SUPPLY CURRENT

def test_mean_current_known_answer():
    time = np.linspace(0, 10e-9, 1001)
    current = 1.5e-3 + 1e-3 * (time > 5e-9)
    assert sense.mean_current_ma(time, current, 0.0, 10e-9) == pytest.approx(2.0, rel=1e-3)
    assert sense.mean_current_ma(time, current, 6e-9, 10e-9) == pytest.approx(2.5, rel=1e-6)
    with pytest.raises(ValueError):
        sense.mean_current_ma(time, current, 0.0, 11e-9)


def test_evaluate_known_run():
    bits = pattern()
    time = grid(bits)
    data = nrz(time, bits, 0.0)
    edges, directions = measure.crossings(time, data, VDD / 2)
    waves = {"v(d)": data, "v(inp)": 0.5 * doublet(time, edges, directions, 0.038), "v(inn)": np.zeros_like(time),
             "v(nrz)": VDD - nrz(time, bits, 1.3 * UI), "i(vafe)": np.full_like(time, -1.5e-3)}
    found = sense.evaluate(time, waves, bits, VDD)
    assert found["pulse_mv"] == pytest.approx(19.0, abs=0.1)
    assert found["errors"] > 30 and found["inverted_errors"] == 0
    assert found["bits"] == 127
    assert found["afe_ma"] == pytest.approx(1.5)


def test_evaluate_missing_probe_raises():
    bits = pattern()
    time = grid(bits)
    with pytest.raises(KeyError):
        sense.evaluate(time, {"v(d)": nrz(time, bits, 0.0)}, bits, VDD)


# SEARCH

def test_recovered_range_longest_clean_stretch():
    runs = {0.026: 5, 0.032: 0, 0.040: 0, 0.052: 0, 0.073: 3, 0.088: 0}
    assert sense.recovered_range(runs) == (0.032, 0.052)
    assert sense.recovered_range({0.040: 0, 0.026: 0, 0.032: 1}) == (0.040, 0.040)
    assert sense.recovered_range({0.030: 2, 0.040: 1}) is None


def test_recovered_range_gap_breaks_the_stretch():
    assert sense.recovered_range({0.030: 0, 0.036: 0, 0.040: 4, 0.052: 0}) == (0.030, 0.036)
    assert sense.recovered_range({0.030: 0, 0.036: 2, 0.040: 0, 0.052: 0}) == (0.040, 0.052)


def test_ladder_walks_out_from_the_level_and_stops_at_failures():
    visited = []

    def passes(level):
        visited.append(level)
        return 0.030 <= level <= 0.060

    results = sense.ladder_plan(passes)
    assert visited == [0.040, 0.052, 0.073, 0.032]
    assert results == {0.040: True, 0.052: True, 0.073: False, 0.032: True}
    visited.clear()
    sense.ladder_plan(lambda level: visited.append(level) or 0.035 <= level <= 0.045)
    assert visited == [0.040, 0.052, 0.032]


def test_ladder_failing_level_searches_upward_then_downward():
    visited = []
    sense.ladder_plan(lambda level: visited.append(level) or 0.045 <= level <= 0.080)
    assert visited == [0.040, 0.052, 0.073]
    visited.clear()
    sense.ladder_plan(lambda level: visited.append(level) or level <= 0.034)
    assert visited == [0.040, 0.052, 0.073, 0.032]
    visited.clear()
    sense.ladder_plan(lambda level: visited.append(level) or 0.060 <= level <= 0.080)
    assert visited == [0.040, 0.052, 0.073]


def test_ladder_holds_every_row_level():
    assert {0.032, 0.040, 0.073} <= set(sense.LADDER)
    assert list(sense.LADDER) == sorted(sense.LADDER)


# LOAD

def wire_load(node, prefix):
    return f"Cw_{prefix} {node} 0 1f"


def double_inverter(node, prefix):
    return "\n".join([
        f"XM{prefix}p {prefix}_a0 {node} vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1",
        f"XM{prefix}n {prefix}_a0 {node} 0 0 sg13_lv_nmos w=1u l=0.13u ng=1",
        f"Cw_{prefix}_a0 {prefix}_a0 0 2f",
    ])


# The bench's load, and two that must fail the comparison: a wire alone and the input
# inverter at twice its width
LOADS = {
    "head": lambda node, prefix: sense.delay_head(node, "vdd", prefix),
    "wire": wire_load,
    "double": double_inverter,
}


def load_deck(loads):
    """The front end's output stage driving the whole rx_delay at code 32, and a copy of the
    stage for each stand-in; a 0 V source in front of each load reads its charge."""
    header, cells = ngspice.context("tt")
    lines = ["sense bench load against the whole delay cell", header, cells,
             "Vdd vdd 0 {vdd}",
             "Vqb qb 0 PWL(0 {vdd} 1n {vdd} 1.03n 0 3n 0 3.03n {vdd})",
             "Vc5 c5 0 {vdd}", "Vc0 c0 0 0",
             "Xdelay in_cell c5 c0 c0 c0 c0 c0 out_cell outb_cell vdd 0 rx_delay",
             "Cw_out out_cell 0 10f", "Cw_outb outb_cell 0 10f"]
    for name in ["cell"] + list(loads):
        lines += [f"XM{name}p nrz_{name} qb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1",
                  f"XM{name}n nrz_{name} qb 0 0 sg13_lv_nmos w=1u l=0.13u ng=1",
                  f"Vm_{name} nrz_{name} in_{name} 0"]
        if name != "cell":
            lines.append(loads[name](f"in_{name}", f"load_{name}"))
        lines += [f".meas tran charge_rise_{name} integ i(vm_{name}) from=1n to=2.5n",
                  f".meas tran charge_fall_{name} integ i(vm_{name}) from=3n to=4.5n",
                  f".meas tran edge_rise_{name} trig v(nrz_{name}) val={{0.2*vdd}} rise=1 "
                  f"targ v(nrz_{name}) val={{0.8*vdd}} rise=1",
                  f".meas tran edge_fall_{name} trig v(nrz_{name}) val={{0.8*vdd}} fall=1 "
                  f"targ v(nrz_{name}) val={{0.2*vdd}} fall=1"]
    lines += [".option rshunt=1e12", ".tran 2p 5n 0 5p", ".end"]
    return "\n".join(lines)


def ratios(found, name):
    return {figure: found[f"{figure}_{name}"] / found[f"{figure}_cell"]
            for figure in ("charge_rise", "charge_fall", "edge_rise", "edge_fall")}


@pytest.fixture(scope="module")
def load_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("load")
    return ngspice.figures(ngspice.run(load_deck(LOADS), folder, "load"))


def test_delay_head_loads_the_front_end_as_the_whole_delay_cell(load_run):
    found = ratios(load_run, "head")
    assert found == {name: pytest.approx(1.0, abs=0.1) for name in found}
    assert load_run["charge_rise_cell"] == pytest.approx(-load_run["charge_fall_cell"], rel=0.1)
    assert 1e-15 < load_run["charge_rise_cell"] < 10e-15


@pytest.mark.parametrize("wrong", ["wire", "double"])
def test_load_comparison_fails_a_wrong_load(load_run, wrong):
    found = ratios(load_run, wrong)
    assert any(abs(ratio - 1.0) > 0.1 for ratio in found.values())


def test_load_comparison_fails_a_missing_figure(load_run):
    with pytest.raises(KeyError):
        ratios({name: value for name, value in load_run.items() if name != "edge_fall_head"}, "head")


def test_delay_head_is_the_cells_own_head():
    assert sense.head_differences(ngspice.cells_netlist(["rx_delay"])) == ([], [])


CELL = ngspice.cells_netlist(["rx_delay"])


@pytest.mark.parametrize("old, new", [
    ("XMs1p d1 a0 vdd vdd sg13_lv_pmos w=3u", "XMs1p d1 a0 vdd vdd sg13_lv_pmos w=6u"),
    ("XMv1b5 cb5 n1 cb5 vss", "XMv1b5 cb4 n1 cb4 vss"),
    ("XR1 d1 n1 vss rppd w=0.5u l=4u", "XR1 d1 n1 vss rppd w=0.5u l=2u"),
    ("XMinn a0 in vss vss sg13_lv_nmos", "XMinn a0 in vss vss sg13_lv_pmos"),
    ("XMs2n d2 n1 vss vss", "XMs2n d3 n1 vss vss"),
    ("Cw_n1 n1 vss 1f", "Cw_n1 n1 vss 2f"),
])
def test_delay_head_comparison_catches_a_changed_device(old, new):
    assert CELL.count(old) == 1
    in_cell, in_copy = sense.head_differences(CELL.replace(old, new))
    assert len(in_cell) == 1 and len(in_copy) == 1


def test_delay_head_comparison_catches_an_added_or_missing_device():
    added = CELL.replace("Cw_n1 n1 vss 1f", "Cw_n1 n1 vss 1f\nXMv1b3 cb3 n1 cb3 vss sg13_lv_nmos w=1u l=0.5u")
    assert [len(found) for found in sense.head_differences(added)] == [1, 0]
    missing = CELL.replace("Cw_a0 a0 vss 1f", "")
    assert [len(found) for found in sense.head_differences(missing)] == [0, 1]


def test_delay_head_comparison_ignores_names_comments_and_continuations():
    text = CELL.replace("XMs1p d1 a0 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ; strong against the resistor",
                        "XMfirst d1 a0 vdd vdd\n+ sg13_lv_pmos W=3.0U l=130n")
    assert sense.head_differences(text) == ([], [])


def test_delay_head_comparison_holds_the_code():
    in_cell, in_copy = sense.head_differences(CELL, code=16)
    assert len(in_cell) == 2 and len(in_copy) == 2


def test_delay_head_comparison_garbled_cell_raises():
    with pytest.raises(sense.SenseError, match="no subcircuit"):
        sense.head_differences(CELL.replace("rx_delay", "rx_other"))
    with pytest.raises(sense.SenseError, match="cannot read"):
        sense.head_differences(CELL.replace("Cw_n1 n1 vss 1f", "Cw_n1 n1 vss"))
    with pytest.raises(sense.SenseError, match="no SPICE number"):
        sense.head_differences(CELL.replace("XR1 d1 n1 vss rppd w=0.5u", "XR1 d1 n1 vss rppd w=x0.5u"))


@pytest.mark.parametrize("text, value", [("1.595u", 1.595e-6), ("1f", 1e-15), ("2.2k", 2.2e3), ("1Meg", 1e6),
                                         ("0.13U", 0.13e-6), ("130n", 130e-9), ("3", 3.0), ("1e-15", 1e-15)])
def test_spice_value_known_answer(text, value):
    assert sense.spice_value(text) == pytest.approx(value, rel=1e-12)


# AIMING

def stub_bench(per_scale):
    bench = sense.Bench.__new__(sense.Bench)
    bench.per_scale, bench.runs = dict(per_scale), []
    calls = []

    def run(scale, step):
        calls.append((scale, step))
        return {"pulse_mv": 1.0, "errors": 0}

    bench.run = run
    return bench, calls


def test_at_level_aims_with_its_own_step_once_known():
    bench, calls = stub_bench({sense.MAX_STEP: 50.0})
    bench.at_level(0.040, 1.0, sense.SEARCH_STEP)
    bench.per_scale[sense.SEARCH_STEP] = 40.0
    bench.at_level(0.032, 1.0, sense.SEARCH_STEP)
    bench.at_level(0.040, 0.5)
    assert calls == [(pytest.approx(0.8), sense.SEARCH_STEP), (pytest.approx(0.8), sense.SEARCH_STEP),
                     (pytest.approx(0.4), sense.MAX_STEP)]
    assert len(bench.runs) == 3


def test_at_level_without_calibration_raises():
    bench, _ = stub_bench({})
    with pytest.raises(KeyError):
        bench.at_level(0.040, 1.0)
