import json
from pathlib import Path

import numpy as np
import pytest

from akesil import lane, measure, ngspice

UI = lane.UI
VDD = 1.2


def nrz(bits, start=0.0, step=1e-12, edge=20e-12):
    time = np.arange(start, start + len(bits) * UI, step)
    index = np.minimum(((time - start) // UI).astype(int), len(bits) - 1)
    value = VDD * np.asarray(bits, dtype=float)[index]
    return time, value


def clock(time, offset, period=2 * UI):
    return VDD * (((time - offset) % period) < period / 2)


# CODES

def test_code_bits_msb_first():
    assert lane.code_bits(32) == [1, 0, 0, 0, 0, 0]
    assert lane.code_bits(5) == [0, 0, 0, 1, 0, 1]
    with pytest.raises(ValueError):
        lane.code_bits(64)
    with pytest.raises(ValueError):
        lane.code_bits(-1)


def test_trim_code_sign_is_top_bit():
    assert lane.trim_code(1, 3) == 35
    assert lane.trim_code(0, 31) == 31


# RECEIVED WORDS

def test_received_bits_oldest_first():
    words = [[1, 0, 0, 0, 0, 0, 0, 0], [0, 1, 1, 0, 0, 0, 0, 1], [1, 1, 1, 1, 0, 0, 0, 0]]
    step = 10e-12
    time = np.arange(0, 4 * lane.WORD, step)
    waves = {"v(ck250r)": VDD * ((time % lane.WORD) < lane.WORD / 2)}
    for index in range(8):
        column = np.zeros_like(time)
        for number, word in enumerate(words):
            # a word is presented shortly after the capture edge that starts word period number + 1
            late = (time >= (number + 1) * lane.WORD + 100e-12)
            column[late] = VDD * word[index]
        waves[f"v(w{index})"] = column
    bits = lane.received_bits(time, waves, VDD, start=0.5 * lane.WORD)
    assert bits[:24] == words[0] + words[1] + words[2]


def test_word_changes_send_p0_first():
    bits = list(range(16))
    changes = lane.word_changes([bit % 2 for bit in bits], first_edge=1e-9, launch=2e-9)
    assert changes[0][0] == (pytest.approx(3e-9), 0)
    assert changes[1][0] == (pytest.approx(3e-9), 1)
    assert changes[0][1] == (pytest.approx(3e-9 + lane.WORD), 0)


def test_pwl_logic_has_real_edges():
    text = lane.pwl_logic(0, [(1e-9, 1), (2e-9, 1), (3e-9, 0)])
    points = text.split()
    assert points[:2] == ["0", "0"]
    times = [float(point) for point in points[0::2]]
    assert times == sorted(times)
    assert any(abs(later - earlier - lane.EDGE) < 1e-15 for earlier, later in zip(times, times[1:]))


# PRBS COMPARISON WITH A HELD TAIL

def test_compare_prbs_ignores_held_tail_and_counts_planted_errors():
    bits = measure.prbs7(320)
    latency = 21
    received = bits[latency:] + bits[-8:] * 3
    assert lane.compare_prbs(bits, received) == {"errors": 0, "bits": 320 - latency, "latency": latency}
    planted = list(received)
    for index in (0, 150, 298):
        planted[index] ^= 1
    assert lane.compare_prbs(bits, planted)["errors"] == 3


def test_compare_prbs_late_short_stream_counts_missing_bits():
    bits = measure.prbs7(320)
    result = lane.compare_prbs(bits, bits[100:])
    assert result["bits"] == 320 - result["latency"] >= 254
    assert result["errors"] >= result["bits"] - 220
    assert result["errors"] > 100


def test_compare_prbs_stopped_stream_counts_every_missing_bit():
    bits = measure.prbs7(320)
    received = bits[21:21 + 120]
    assert lane.compare_prbs(bits, received) == {"errors": 320 - 21 - 120, "bits": 299, "latency": 21}
    received[60] ^= 1
    assert lane.compare_prbs(bits, received)["errors"] == 320 - 21 - 120 + 1
    longer = measure.prbs7(480)
    assert lane.compare_prbs(longer, longer[21:21 + 300]) == {"errors": 480 - 21 - 300, "bits": 459, "latency": 21}


def test_compare_prbs_without_words_or_bits_fails():
    bits = measure.prbs7(320)
    with pytest.raises(ValueError):
        lane.compare_prbs(bits, [])
    with pytest.raises(ValueError):
        lane.compare_prbs(bits[:200], bits[10:200])
    with pytest.raises(ValueError):
        lane.compare_prbs(bits, [0, 1, 2] * 100)


def test_compare_prbs_dead_lane_never_passes():
    bits = measure.prbs7(320)
    try:
        errors = lane.compare_prbs(bits, [0] * 300)["errors"]
    except ValueError:
        return
    assert errors > 100


# STOPPED RECOVERED CLOCK

def deserialiser_waves(stream, clocked_words, step=10e-12):
    """Words of stream on w0 to w7, each 100 ps after its capture edge, with ck250r
    stopping low after clocked_words rising edges."""
    words = [stream[8 * k:8 * k + 8] for k in range(len(stream) // 8)]
    time = np.arange(0, (len(words) + 2) * lane.WORD, step)
    running = time < (clocked_words + 0.75) * lane.WORD
    waves = {"v(ck250r)": VDD * (((time % lane.WORD) < lane.WORD / 2) & running)}
    for index in range(8):
        column = np.zeros_like(time)
        for number, word in enumerate(words):
            column[time >= (number + 1) * lane.WORD + 100e-12] = VDD * word[index]
        waves[f"v(w{index})"] = column
    return time, waves


def test_stopped_recovered_clock_reads_as_errors():
    bits = measure.prbs7(320)
    latency = 16
    stream = bits[latency:] + bits[-8:] * 3
    start = 0.5 * lane.WORD

    time, waves = deserialiser_waves(stream, clocked_words=len(stream) // 8)
    received = lane.received_bits(time, waves, VDD, start)
    assert len(received) == len(stream)
    assert lane.compare_prbs(bits, received) == {"errors": 0, "bits": 320 - latency, "latency": latency}

    time, waves = deserialiser_waves(stream, clocked_words=20)
    received = lane.received_bits(time, waves, VDD, start)
    assert received == stream[:160]
    assert lane.compare_prbs(bits, received) == {"errors": 320 - latency - 160, "bits": 320 - latency,
                                                 "latency": latency}


# PREAMBLE

def preamble_case(count=280):
    return list(lane.PREAMBLE), measure.prbs7(count)


@pytest.mark.parametrize("inside", [0, 1, 5, 7, 8])
def test_after_preamble_drops_exactly_the_preamble_bits(inside):
    preamble, bits = preamble_case()
    received = preamble[inside:] + bits + bits[-8:] * 2
    kept = lane.after_preamble(preamble, bits, received)
    assert kept[:len(bits)] == bits
    assert lane.compare_prbs(bits, kept) == {"errors": 0, "bits": len(bits), "latency": 0}


def test_after_preamble_keeps_a_stream_that_starts_past_it():
    preamble, bits = preamble_case()
    received = bits[21:] + bits[-8:] * 3
    assert lane.after_preamble(preamble, bits, received) == received
    assert lane.compare_prbs(bits, received)["latency"] == 21


def test_after_preamble_one_bit_off_is_caught():
    preamble, bits = preamble_case()
    received = preamble[3:] + bits
    kept = lane.after_preamble(preamble, bits, received)
    assert len(kept) == len(received) - 5
    one_short = received[4:]
    assert lane.compare_prbs(bits, one_short)["errors"] > 50
    one_over = received[6:]
    assert lane.compare_prbs(bits, one_over)["bits"] == len(bits) - 1


def test_after_preamble_counts_errors_in_the_prbs():
    preamble, bits = preamble_case()
    received = preamble[6:] + bits
    received[2 + 100] ^= 1
    assert lane.compare_prbs(bits, lane.after_preamble(preamble, bits, received))["errors"] == 1


@pytest.mark.parametrize("early", [[0], [1], [1, 1, 0], [0, 1, 0, 1, 0, 1, 0, 1]])
def test_after_preamble_drops_bits_framed_before_it(early):
    preamble, bits = preamble_case()
    received = early + preamble + bits + bits[-8:]
    kept = lane.after_preamble(preamble, bits, received)
    assert kept[:len(bits)] == bits
    assert lane.compare_prbs(bits, kept) == {"errors": 0, "bits": len(bits), "latency": 0}


def test_after_preamble_early_bits_keep_the_errors():
    preamble, bits = preamble_case()
    received = [1] + preamble + bits
    received[1 + len(preamble) + 40] ^= 1
    received[1 + len(preamble) + 90] ^= 1
    assert lane.compare_prbs(bits, lane.after_preamble(preamble, bits, received))["errors"] == 2


def test_after_preamble_early_bits_need_the_whole_preamble():
    preamble, bits = preamble_case()
    with pytest.raises(ValueError):
        lane.after_preamble(preamble, bits, [1, 1] + preamble[:5] + [1, 1, 1] + bits)


def test_after_preamble_missing_fails():
    preamble, bits = preamble_case()
    with pytest.raises(ValueError):
        lane.after_preamble(preamble, bits, [1, 1, 1] + bits)
    with pytest.raises(ValueError):
        lane.after_preamble((), bits, bits)
    with pytest.raises(ValueError):
        lane.after_preamble(preamble, bits, [])


# STAND-IN SWAP

CELLS = "\n".join([".subckt rx_flop d ck q qb vdd vss", "XM1 q d vss vss sg13_lv_nmos w=1u l=0.13u",
                   ".ends rx_flop", ".subckt rx_dff d ck q vdd vss", "XM2 q d vss vss sg13_lv_nmos w=1u l=0.13u",
                   ".ends rx_dff", ""])


def test_swap_cells_replaces_a_cell():
    swapped = lane.swap_cells(CELLS, ["rx_flop"])
    assert swapped.lower().count(".subckt rx_flop ") == 1
    assert "XM1 " not in swapped
    assert "XM2 " in swapped
    assert (lane.ROOT / "benches/standins/rx_flop.spice").read_text() in swapped


def test_swap_cells_adds_a_missing_cell():
    without = CELLS.split(".subckt rx_dff")[0]
    assert "rx_dff" not in without
    swapped = lane.swap_cells(without, ["rx_delay", "rx_flop"])
    assert swapped.lower().count(".subckt rx_delay ") == 1
    assert swapped.lower().count(".subckt rx_flop ") == 1


def test_swap_cells_without_a_stand_in_fails():
    with pytest.raises(ValueError):
        lane.swap_cells(CELLS, ["rx_dff"])
    with pytest.raises(ValueError):
        lane.swap_cells(CELLS, ["nocell"])


# CLOCK-PHASE RUN

def clock_loads(text, clock, prefix, subckt=None):
    """Instances clocked by clock, by cell, and the wire on clock, at the top level of a
    netlist or inside one of its subcircuits."""
    cells, wire, inside = {}, None, None
    for line in text.splitlines():
        fields = line.split(";")[0].split()
        if not fields:
            continue
        if fields[0].lower() == ".subckt":
            inside = fields[1]
        if fields[0].lower() == ".ends":
            inside = None
        if inside != subckt:
            continue
        if fields[0].lower().startswith("x") and fields[-1] in ("rx_dff", "rx_flop", "clk_div2"):
            pins = {"rx_dff": 2, "rx_flop": 2, "clk_div2": 1}[fields[-1]]
            if fields[pins] == clock:
                cells[fields[-1]] = cells.get(fields[-1], 0) + 1
        if fields[0].lower() == f"cw_{prefix}" and fields[1] == clock:
            wire = fields[3]
    return cells, wire


def test_transient_decks_power_up_from_zero():
    codes = {"trim_data": 0, "trim_clock": 0, "delay_data": 32, "delay_clock": 32}
    decks = [lane.lane_deck("* header", "", codes, measure.prbs7(16), 6e-9, 0.0, 12e-9, lane.PROBES),
             lane.tx_phase_deck("* header", "")]
    for deck in decks:
        assert "Vrx vdd_rx 0 PWL(0 0 1.0e-09 {vdd})" in deck or "Vtx vdd_tx 0 PWL(0 0 1.0e-09 {vdd})" in deck
        assert " 0 {vdd}\n" not in deck.replace("_src 0 {vdd}", "")


def test_logic_source_holds_its_last_level(tmp_path):
    source = lane.logic_source("d", "d", 0, [(1e-9, 1), (2e-9, 0), (3e-9, 1)])
    assert source.startswith("Bd d 0 V=pwl(time, 0, 0, ")
    assert source.endswith(", 1, {vdd})")
    deck = "\n".join(["logic source", ".param vdd=1.2", source, "r1 d 0 1k", ".tran 10p 6n",
                      ".control", "run"] +
                     [f"meas tran v{index} find v(d) at={time}" for index, time in
                      enumerate(["0.5n", "1.5n", "2.5n", "3.5n", "5.9n"])] +
                     ["let held = v4", "echo held = $&held", ".endc", ".end"])
    found = ngspice.figures(ngspice.run(deck, tmp_path, "logic"))
    assert [round(found[f"v{index}"], 3) for index in range(5)] == [0, 1.2, 0, 1.2, 1.2]


def test_source_input_drives_the_node_through_its_impedance():
    lines = lane.source_input("p3", "p3", 0, [(1e-9, 1)]).splitlines()
    assert lines[0].startswith("Bp3 p3_src 0 V=pwl(time, ")
    assert lines[1] == f"Rp3 p3_src p3 {lane.SOURCE_OHMS}"
    assert len(lines) == 2


def test_lane_deck_asks_for_its_transient_time():
    codes = {"trim_data": 0, "trim_clock": 0, "delay_data": 32, "delay_clock": 32}
    deck = lane.lane_deck("* header", "", codes, measure.prbs7(16), 6e-9, 0.0, 12e-9, lane.PROBES)
    assert "\nrun\nrusage trantime\n" in deck


def test_cpu_per_ns_is_transient_time_over_simulated_time():
    output = "Transient analysis time = 36.0\n"
    assert lane.cpu_per_ns(output, 12e-9) == pytest.approx(3.0)
    assert lane.cpu_per_ns(output, 24e-9) == pytest.approx(1.5)


def test_cpu_per_ns_fails_without_the_time_or_a_span():
    with pytest.raises(ngspice.SimulationError):
        lane.cpu_per_ns("Total analysis time (seconds) = 36.0\n", 12e-9)
    with pytest.raises(ValueError):
        lane.cpu_per_ns("Transient analysis time = 36.0\n", 0)


def test_saved_keeps_probes_and_source_currents():
    assert lane.saved(["v(xlane.dat)", "i(vtx)", "v(w0)"]) == ".save v(xlane.dat) vtx#branch v(w0)"


# RETIMING MARGIN

def margin_case(even_at, odd_at):
    """PRBS7 data with ckr rising at even_at and ckrb rising at odd_at into each bit pair, in UI."""
    time, data = nrz(measure.prbs7(200))
    return time, data, clock(time, even_at * UI), clock(time, (1 + odd_at) * UI)


@pytest.mark.parametrize("even_at, odd_at", [(0.5, 0.3), (0.3, 0.5), (0.6, 0.45), (0.45, 0.6)])
def test_retiming_margin_takes_each_flop_on_its_own_clock(even_at, odd_at):
    found = lane.retiming_margin(*margin_case(even_at, odd_at), VDD)
    assert found["setup_ui"] == pytest.approx(min(even_at, odd_at), abs=0.02)
    assert found["hold_ui"] == pytest.approx(1 - max(even_at, odd_at), abs=0.02)


def test_retiming_margin_needs_both_clocks():
    time, data, ckr, _ = margin_case(0.5, 0.5)
    with pytest.raises(ValueError):
        lane.retiming_margin(time, data, ckr, np.zeros_like(time), VDD)


# CODES FROM THE MODEL

def fake_model(monkeypatch, record):
    from akesil import model

    def figures(corner, folder):
        Path(folder).mkdir(parents=True, exist_ok=True)
        (Path(folder) / "trained.json").write_text(json.dumps(record))
        return dict(record)
    monkeypatch.setattr(model, "figures", figures)


def test_trained_codes_come_from_the_model_run(monkeypatch, tmp_path):
    record = {"trained": True, "trim_dat": 35, "trim_clk": 2, "delay_clk": 19, "delay_dat": 32,
              "train_clocks": 3843.0, "margin_setup_ui": 0.44, "margin_hold_ui": 0.42, "pulse_mv": 50.3}
    fake_model(monkeypatch, record)
    found = lane.trained_codes("tt", tmp_path / "model")
    assert (found["trim_dat"], found["trim_clk"], found["delay_clk"]) == (35, 2, 19)


def test_failed_training_leaves_the_lane_without_codes(monkeypatch, tmp_path):
    fake_model(monkeypatch, {"trained": False, "trim_dat": 0, "trim_clk": 0, "delay_clk": 0, "delay_dat": 32})
    with pytest.raises(lane.LaneError, match="no codes"):
        lane.trained_codes("ff_cold", tmp_path / "model")


def test_ratio_is_model_over_transistors():
    assert lane.ratio(50.3, 49.3, "pulse_mv") == pytest.approx(1.0203, abs=1e-4)
    assert lane.ratio(0.42, 0.21, "margin") == pytest.approx(2.0)
    assert lane.ratio(0.21, 0.42, "margin") == pytest.approx(0.5)


@pytest.mark.parametrize("transistors", [0.0, -0.1, float("nan")])
def test_ratio_without_a_transistor_figure_fails(transistors):
    with pytest.raises(lane.LaneError):
        lane.ratio(0.4, transistors, "margin")
