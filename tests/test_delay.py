import math

import numpy as np
import pytest

from akesil import delay, lane

VDD = 1.2
RAMP = 20e-12
STOP = 8e-9
CLOCK_EDGES = [0.3e-9, 0.8e-9, 1.3e-9, 1.8e-9]   # rise, fall, rise, fall


def wave(edges, start_high=False):
    """Time and value with linear ramps whose mid-level crossings sit exactly at edges."""
    level = VDD if start_high else 0.0
    time, value = [0.0], [level]
    for edge in edges:
        time += [edge - RAMP / 2, edge + RAMP / 2]
        value += [level, VDD - level]
        level = VDD - level
    time.append(STOP)
    value.append(level)
    return np.array(time), np.array(value)


def on_grid(time, value, grid):
    return np.interp(grid, time, value)


def run_waves(rise, fall, skew=(0.0, 0.0), pulses=2):
    """clk, out, outb and supply on one grid: out rises rise[k] after the clock's k-th
    rise and falls fall[k] after its k-th fall; outb falls skew[0] after each out rise and
    rises skew[1] after each out fall."""
    grid = np.arange(0.0, STOP, 1e-12)
    clock_edges = CLOCK_EDGES[:2 * pulses]
    out_edges, outb_edges = [], []
    for k in range(pulses):
        up = clock_edges[2 * k] + rise[k]
        down = clock_edges[2 * k + 1] + fall[k]
        out_edges += [up, down]
        outb_edges += [up + skew[0], down + skew[1]]
    clock = on_grid(*wave(clock_edges), grid)
    out = on_grid(*wave(out_edges), grid)
    outb = on_grid(*wave(outb_edges, start_high=True), grid)
    return grid, clock, out, outb, np.full_like(grid, VDD)


def runs_from(rise, fall, first_rise=None):
    """edge_delays-shaped results: rise[code] and fall[code] at the last pulse."""
    runs = {}
    for code in delay.CODES:
        first = (first_rise or {}).get(code, rise[code])
        runs[code] = {"rise": np.array([first, rise[code]]),
                      "fall": np.array([fall[code], fall[code]]),
                      "skew": np.array([1e-12, -2e-12])}
    return runs


def linear(d0, weights, extra63=0.0):
    """Delays of the measured codes when the given bit weights add, plus extra63 at 63."""
    result = {code: d0 + sum(w for bit, w in enumerate(weights) if (code >> bit) & 1)
              for code in delay.CODES}
    result[63] += extra63
    return result


UNIT = 25e-12
BINARY = [UNIT * (1 << bit) for bit in range(6)]


# EDGES OF ONE RUN

def test_edge_delays_known_answer_both_edges():
    time, clock, out, outb, supply = run_waves(rise=[3.1e-9, 3.05e-9], fall=[3.0e-9, 3.02e-9],
                                               skew=(7e-12, -4e-12))
    found = delay.edge_delays(time, clock, out, outb, supply)
    assert found["rise"] == pytest.approx([3.1e-9, 3.05e-9], abs=1e-13)
    assert found["fall"] == pytest.approx([3.0e-9, 3.02e-9], abs=1e-13)
    assert sorted(found["skew"]) == pytest.approx([-4e-12, -4e-12, 7e-12, 7e-12], abs=1e-13)


def test_edge_delays_pairs_by_count_so_a_lost_pulse_fails():
    time, clock, out, outb, supply = run_waves(rise=[3.1e-9, 3.05e-9], fall=[3.0e-9, 3.02e-9])
    lost = np.where(time < 3.9e-9, 0.0, out)          # the first output pulse never comes
    with pytest.raises(ValueError, match="edge"):
        delay.edge_delays(time, clock, lost, outb, supply)


def test_edge_delays_run_cut_short_fails():
    time, clock, out, outb, supply = run_waves(rise=[3.1e-9, 3.05e-9], fall=[3.0e-9, 3.02e-9])
    keep = time < 4.5e-9                                # before the second output fall
    with pytest.raises(ValueError, match="edge"):
        delay.edge_delays(time[keep], clock[keep], out[keep], outb[keep], supply[keep])


def test_edge_delays_extra_pulse_fails():
    time, clock, out, outb, supply = run_waves(rise=[3.1e-9, 3.05e-9], fall=[3.0e-9, 3.02e-9])
    glitch = out.copy()
    glitch[(time > 6e-9) & (time < 6.1e-9)] = VDD
    with pytest.raises(ValueError, match="edge"):
        delay.edge_delays(time, clock, glitch, outb, supply)


def test_edge_delays_inverted_output_fails():
    time, clock, out, outb, supply = run_waves(rise=[3.1e-9, 3.05e-9], fall=[3.0e-9, 3.02e-9])
    with pytest.raises(ValueError):
        delay.edge_delays(time, clock, outb, out, supply)


def test_edge_delays_needs_a_steady_supply():
    time, clock, out, outb, supply = run_waves(rise=[3.1e-9, 3.05e-9], fall=[3.0e-9, 3.02e-9])
    with pytest.raises(ValueError, match="supply"):
        delay.edge_delays(time, clock, out, outb, supply * np.linspace(1.0, 0.9, time.size))
    supply[10] = math.nan
    with pytest.raises(ValueError, match="supply"):
        delay.edge_delays(time, clock, out, outb, supply)


# FIGURES

def test_carry_steps_of_binary_weights_are_the_unit():
    steps, weights = delay.carry_steps(linear(3e-9, BINARY))
    assert weights == pytest.approx(BINARY, abs=1e-15)
    assert steps == pytest.approx([UNIT] * 6, abs=1e-15)


def test_carry_steps_known_answer():
    # bit 3 is 10 ps heavy and bit 0 2 ps light: the carry into bit 3 grows by 12 ps,
    # those into bits 4 and 5 shrink by 8 ps and those into bits 1 and 2 grow by 2 ps
    weights = list(BINARY)
    weights[3] += 10e-12
    weights[0] -= 2e-12
    steps, _ = delay.carry_steps(linear(3e-9, weights))
    assert steps == pytest.approx([23e-12, 27e-12, 27e-12, 37e-12, 17e-12, 17e-12], abs=1e-15)


@pytest.mark.parametrize("heavy", ["rise", "fall"])
def test_figures_take_the_worse_edge_in_either_order(heavy):
    heavy_weights = list(BINARY)
    heavy_weights[5] += 6e-12                  # carry into bit 5 is 31 ps on this edge
    light_weights = list(BINARY)
    light_weights[5] -= 4e-12                  # and 21 ps on the other
    short = linear(3.0e-9, heavy_weights, extra63=-40e-12)
    long = linear(3.1e-9, light_weights, extra63=10e-12)
    rise, fall = (short, long) if heavy == "rise" else (long, short)
    found = delay.figures(runs_from(rise, fall))
    assert found["step"] == pytest.approx(31e-12, abs=1e-15)
    assert found["step_min"] == pytest.approx(21e-12, abs=1e-15)
    # ranges: 63 units + 6 - 40 ps and 63 units - 4 + 10 ps; the smaller one counts
    assert found["range"] == pytest.approx(63 * UNIT + 6e-12 - 40e-12, abs=1e-15)
    assert found["nonlinearity"] == pytest.approx(-40e-12, abs=1e-15)
    assert found["delay0"] == pytest.approx(3.05e-9, abs=1e-15)
    assert found["weight5"] == pytest.approx(32 * UNIT + 1e-12, abs=1e-15)
    assert found["weight2"] == pytest.approx(4 * UNIT, abs=1e-15)
    assert found["duty_error"] == pytest.approx(100e-12 + 40e-12, abs=1e-15)


def test_figures_scale_with_the_delays():
    base = delay.figures(runs_from(linear(3e-9, BINARY), linear(3e-9, BINARY)))
    doubled = [2 * w for w in BINARY]
    twice = delay.figures(runs_from(linear(3e-9, doubled), linear(3e-9, doubled)))
    assert twice["step"] == pytest.approx(2 * base["step"], rel=1e-9)
    assert twice["range"] == pytest.approx(2 * base["range"], rel=1e-9)
    assert base["range"] == pytest.approx(63 * UNIT, abs=1e-15)


def test_figures_pattern_is_the_first_pulse_against_the_last_at_code_32():
    delays = linear(3e-9, BINARY)
    found = delay.figures(runs_from(delays, delays, first_rise={32: delays[32] + 12e-12,
                                                                63: delays[63] + 90e-12}))
    assert found["pattern"] == pytest.approx(12e-12, abs=1e-15)
    assert found["outb_skew"] == pytest.approx(2e-12, abs=1e-15)


def test_figures_need_every_code():
    runs = runs_from(linear(3e-9, BINARY), linear(3e-9, BINARY))
    del runs[16]
    with pytest.raises(ValueError, match="16"):
        delay.figures(runs)


def write_run(folder, rise, fall, skip=()):
    for code in delay.CODES:
        if code in skip:
            continue
        time, clock, out, outb, supply = run_waves(rise=[rise[code]] * 2, fall=[fall[code]] * 2)
        columns = []
        for values in (clock, out, outb, supply):
            columns += [time, values]
        np.savetxt(folder / f"delay_code_{code}.txt", np.column_stack(columns), fmt="%.9e")


def test_read_run_and_figures_known_answer(tmp_path):
    weights = list(BINARY)
    weights[1] += 3e-12
    rise = linear(3.0e-9, weights)
    fall = linear(3.02e-9, BINARY)
    write_run(tmp_path, rise, fall)
    found = delay.figures(delay.read_run(tmp_path))
    assert found["step"] == pytest.approx(UNIT + 3e-12, abs=0.05e-12)
    assert found["step_min"] == pytest.approx(UNIT - 3e-12, abs=0.05e-12)
    assert found["range"] == pytest.approx(63 * UNIT, abs=0.05e-12)
    assert found["delay0"] == pytest.approx(3.01e-9, abs=0.05e-12)
    assert found["weight1"] == pytest.approx(2 * UNIT + 1.5e-12, abs=0.05e-12)


def test_read_run_missing_code_fails(tmp_path):
    delays = linear(3e-9, BINARY)
    write_run(tmp_path, delays, delays, skip=(8,))
    with pytest.raises(FileNotFoundError):
        delay.read_run(tmp_path)


def test_read_run_garbled_file_fails(tmp_path):
    delays = linear(3e-9, BINARY)
    write_run(tmp_path, delays, delays)
    path = tmp_path / "delay_code_4.txt"
    lines = path.read_text().splitlines()
    lines[5] = "0.0 1.2 transient interrupted"
    path.write_text("\n".join(lines))
    with pytest.raises(ValueError):
        delay.read_run(tmp_path)


def test_read_run_of_chosen_codes_known_answer(tmp_path):
    rise = linear(3.0e-9, BINARY)
    fall = linear(3.02e-9, BINARY)
    write_run(tmp_path, rise, fall, skip=(1, 2))
    runs = delay.read_run(tmp_path, [4, 8])
    assert sorted(runs) == [4, 8]
    assert runs[8]["rise"][-1] - runs[4]["rise"][-1] == pytest.approx(4 * UNIT, abs=0.05e-12)
    with pytest.raises(FileNotFoundError):
        delay.read_run(tmp_path, [1])


# TABLE OF EVERY CODE

def test_table_from_bit_weights_known_answer():
    weights = [24e-12, 51e-12, 99e-12, 201e-12, 400e-12, 803e-12]
    table = delay.table(3e-9, weights)
    assert len(table) == 64
    assert table[0] == pytest.approx(3e-9)
    assert table[1] == pytest.approx(3e-9 + 24e-12)
    assert table[37] == pytest.approx(3e-9 + 24e-12 + 99e-12 + 803e-12)
    assert table[63] == pytest.approx(3e-9 + sum(weights))
    assert table[32] - table[31] == pytest.approx(803e-12 - 775e-12)


def test_table_wrong_length_fails():
    with pytest.raises(ValueError, match="weights"):
        delay.table(3e-9, BINARY[:5])
    with pytest.raises(ValueError, match="weights"):
        delay.table(3e-9, BINARY + [UNIT])


def test_table_not_a_number_fails():
    with pytest.raises(ValueError):
        delay.table(math.nan, BINARY)
    with pytest.raises(ValueError):
        delay.table(3e-9, BINARY[:5] + [math.inf])


def test_table_from_figures_needs_every_figure():
    found = {"delay0": 3e-9, **{f"weight{bit}": BINARY[bit] for bit in range(6)}}
    assert delay.table_from_figures(found)[5] == pytest.approx(3e-9 + 5 * UNIT)
    del found["weight3"]
    with pytest.raises(ValueError, match="weight3"):
        delay.table_from_figures(found)
    with pytest.raises(ValueError, match="delay0"):
        delay.table_from_figures({f"weight{bit}": BINARY[bit] for bit in range(6)})


def test_neighbour_steps_known_answer():
    delays = {22: 700e-12, 23: 720e-12, 24: 755e-12, 25: 772e-12}
    steps = delay.neighbour_steps(delays)
    assert list(steps) == [22, 23, 24]
    assert steps[23] == pytest.approx(35e-12)
    assert steps[22] == pytest.approx(20e-12)


def test_neighbour_steps_largest_in_either_order():
    low_first = delay.neighbour_steps({0: 0.0, 1: 40e-12, 2: 50e-12})
    high_first = delay.neighbour_steps({0: 0.0, 1: 10e-12, 2: 50e-12})
    assert max(low_first, key=low_first.get) == 0
    assert max(high_first, key=high_first.get) == 1
    assert max(low_first.values()) == pytest.approx(40e-12)
    assert max(high_first.values()) == pytest.approx(40e-12)


def test_neighbour_steps_keep_the_sign_of_a_falling_delay():
    steps = delay.neighbour_steps({7: 300e-12, 8: 290e-12})
    assert steps[7] == pytest.approx(-10e-12)


def test_neighbour_steps_without_neighbours_fail():
    with pytest.raises(ValueError):
        delay.neighbour_steps({3: 1e-10, 5: 2e-10})
    with pytest.raises(ValueError):
        delay.neighbour_steps({})


def test_neighbour_steps_not_a_number_fails():
    with pytest.raises(ValueError):
        delay.neighbour_steps({3: 1e-10, 4: float("nan")})
