import numpy as np
import pytest

from akesil import corners, ngspice, offset

MV = 1e-3


def receiver(untrimmed, step, half=0.5, shift=0.0, band=10 * MV):
    """A receiver whose trip point moves down by step for each code. During the search the
    DAC adds half steps against its sign bit, which is low at code zero. With hysteresis on
    its thresholds lie band / 2 either side of the trip point moved by shift."""
    def trip(code):
        return untrimmed - code * step

    def decide(code):
        return 0.0 > trip(code) + (half if code >= 0 else -half) * step

    def thresholds(code, around):
        assert around == pytest.approx(trip(code))
        centre = trip(code) + shift
        return centre + band / 2, centre - band / 2

    return decide, trip, thresholds


def swept(trip, band=0.0, swapped=False):
    """A latch's crossings on DC sweeps: it sets at trip + band / 2 on a rising input and
    resets at trip - band / 2 on a falling one, or the other way round when swapped."""
    calls = []

    def crossing(start, stop, step, direction):
        calls.append((start, stop, step, direction))
        upward = stop > start
        if ((direction == "rise") == upward) == swapped:
            return None
        edge = trip + band / 2 if upward else trip - band / 2
        low, high = sorted((start, stop))
        return edge if low <= edge <= high else None

    return crossing, calls


def measured(trip, band=0.0):
    return offset.swept_trip(swept(trip, band)[0])


# TRIM CODES

def test_code_bits_sign_then_magnitude_from_the_top():
    assert offset.code_bits(5) == [0, 0, 0, 1, 0, 1]
    assert offset.code_bits(-5) == [1, 0, 0, 1, 0, 1]
    assert offset.code_bits(-31) == [1, 1, 1, 1, 1, 1]
    assert offset.code_bits(16) == [0, 1, 0, 0, 0, 0]
    for bad in (32, -32, 1.5, True):
        with pytest.raises(ValueError):
            offset.code_bits(bad)


# TRIP POINT

@pytest.mark.parametrize("trip", [3.7 * MV, -12.34 * MV, 0.0, 150 * MV, -290 * MV])
@pytest.mark.parametrize("band", [0.0, 0.5 * MV])
def test_swept_trip_is_the_centre_of_the_band(trip, band):
    assert measured(trip, band) == pytest.approx(trip, abs=1e-12)


def test_swept_trip_reads_the_edges_from_outside_the_band():
    crossing, calls = swept(-12.34 * MV, 0.5 * MV)
    offset.swept_trip(crossing)
    (rise_start, rise_stop, rise_step, rising), (fall_start, fall_stop, fall_step, falling) = calls[-2:]
    assert (rising, falling) == ("rise", "fall")
    assert rise_start < (-12.34 - 0.25) * MV and rise_stop > -12.09 * MV and rise_step == offset.RESOLUTION
    assert fall_start > -12.09 * MV and fall_stop < (-12.34 - 0.25) * MV and fall_step == -offset.RESOLUTION
    assert all(abs(step) <= offset.LOCATE_STEP * 1.001 for _, _, step, _ in calls[-3:])


def test_swept_trip_widens_until_the_output_changes():
    crossing, calls = swept(-150 * MV)
    offset.swept_trip(crossing)
    spans = [stop for start, stop, _, direction in calls if start == -stop]
    assert spans == [offset.FIRST_SPAN, 4 * offset.FIRST_SPAN, offset.WIDEST_SPAN]


def test_swept_trip_sign_swap_raises():
    with pytest.raises(offset.OffsetError, match="swapped"):
        offset.swept_trip(swept(2 * MV, swapped=True)[0])


def test_swept_trip_stuck_output_raises():
    with pytest.raises(offset.OffsetError, match="does not change"):
        offset.swept_trip(lambda start, stop, step, direction: None)


def test_swept_trip_band_wider_than_its_window_raises():
    with pytest.raises(offset.OffsetError, match="wider"):
        measured(3 * MV, 0.9 * MV)


@pytest.mark.parametrize("rising, falling, centre", [(1.2 * MV, 0.8 * MV, 1.0 * MV), (-0.5 * MV, -0.5 * MV, -0.5 * MV),
                                                     (-2.0 * MV, -2.5 * MV, -2.25 * MV)])
def test_band_centre_known_answer(rising, falling, centre):
    assert offset.band_centre(rising, falling) == pytest.approx(centre)


@pytest.mark.parametrize("rising, falling", [(0.8 * MV, 1.2 * MV), (1.0 * MV, 0.2 * MV), (float("nan"), 0.0),
                                             (None, 0.0), (0.0, float("inf"))])
def test_band_centre_swapped_wide_or_garbled_raises(rising, falling):
    with pytest.raises(offset.OffsetError):
        offset.band_centre(rising, falling)


# THRESHOLDS ON A RAMP

def test_ramp_points_known_answer():
    pulse, top, stop = offset.ramp_points(2 * MV, 10 * MV)
    assert pulse == pytest.approx([-8 * MV, 12 * MV, 5e-9, 20e-9, 20e-9, 5e-9, 1.0])
    assert top == pytest.approx(27.5e-9) and stop == pytest.approx(55e-9)


@pytest.mark.parametrize("span", [0.0, -1 * MV])
def test_ramp_points_without_a_span_raise(span):
    with pytest.raises(ValueError):
        offset.ramp_points(0.0, span)


def latch_on_ramp(set_at, reset_at, span=20 * MV, start_high=False, swap=False, chatter=False):
    """A hysteresis latch on the bench's ramp around zero, as the output pair."""
    pulse, top, stop = offset.ramp_points(0.0, span)
    time = np.linspace(0.0, stop, 2201)
    low, high, delay, rise, fall, width, _ = pulse
    vin = np.interp(time, [0, delay, delay + rise, delay + rise + width, stop - delay, stop],
                    [low, low, high, high, low, low])
    state, pair = start_high, []
    for index, value in enumerate(vin):
        state = value > set_at or (state and value > reset_at)
        if swap:
            state = not state
        if chatter and abs(value - set_at - 2 * MV) < 0.05 * MV and time[index] < top:
            state = False
        pair.append(1.2 if state else -1.2)
    return time, vin, np.array(pair), top


@pytest.mark.parametrize("set_at, reset_at", [(3 * MV, -2 * MV), (-4 * MV, -9 * MV), (1 * MV, 1 * MV)])
def test_ramp_thresholds_known_answer(set_at, reset_at):
    time, vin, pair, top = latch_on_ramp(set_at, reset_at)
    found = offset.ramp_thresholds(time, vin, pair, top, 1.2)
    assert found == pytest.approx((set_at, reset_at), abs=0.02 * MV)


@pytest.mark.parametrize("set_at, reset_at, start_high", [(25 * MV, 0.0, False), (0.0, -25 * MV, False),
                                                          (25 * MV, -25 * MV, True)])
def test_ramp_thresholds_band_not_crossed_is_none(set_at, reset_at, start_high):
    time, vin, pair, top = latch_on_ramp(set_at, reset_at, start_high=start_high)
    assert offset.ramp_thresholds(time, vin, pair, top, 1.2) is None


def test_ramp_thresholds_latch_against_the_slope_or_chattering_raises():
    time, vin, pair, top = latch_on_ramp(3 * MV, -2 * MV, chatter=True)
    with pytest.raises(offset.OffsetError, match="changes state"):
        offset.ramp_thresholds(time, vin, pair, top, 1.2)
    time, vin, pair, top = latch_on_ramp(3 * MV, -2 * MV)
    pair[(time > top) & (vin < -10 * MV) & (vin > -11 * MV)] = 1.2
    with pytest.raises(offset.OffsetError, match="changes state"):
        offset.ramp_thresholds(time, vin, pair, top, 1.2)


def test_ramp_thresholds_garbled_input_raises():
    time, vin, pair, top = latch_on_ramp(3 * MV, -2 * MV)
    with pytest.raises(ValueError):
        offset.ramp_thresholds(time, vin[:-1], pair, top, 1.2)
    vin = vin.copy()
    vin[40] = float("nan")
    with pytest.raises(ValueError):
        offset.ramp_thresholds(time, vin, pair, top, 1.2)
    with pytest.raises(offset.OffsetError, match="outside"):
        offset.ramp_thresholds(time, np.nan_to_num(vin), pair, 2 * time[-1], 1.2)


@pytest.mark.parametrize("set_at, reset_at, centre", [(5 * MV, -3 * MV, 1 * MV), (-2 * MV, -8 * MV, -5 * MV),
                                                      (4 * MV, 4 * MV, 4 * MV)])
def test_threshold_centre_known_answer(set_at, reset_at, centre):
    assert offset.threshold_centre(set_at, reset_at) == pytest.approx(centre)


@pytest.mark.parametrize("set_at, reset_at", [(-3 * MV, 5 * MV), (float("nan"), 0.0), (None, 0.0), (0.0, float("-inf"))])
def test_threshold_centre_swapped_or_garbled_raises(set_at, reset_at):
    with pytest.raises(offset.OffsetError):
        offset.threshold_centre(set_at, reset_at)


# SUCCESSIVE APPROXIMATION

def test_sar_decisions_in_order():
    decide, _, _ = receiver(7.3 * MV, 2.5 * MV)
    code, decisions = offset.successive_approximation(decide)
    assert code == 3
    assert decisions == [(0, False), (16, True), (8, True), (4, True), (2, False), (3, False)]


def test_sar_negative_offset_sets_sign():
    decide, _, _ = receiver(-7.3 * MV, 2.5 * MV)
    code, decisions = offset.successive_approximation(decide)
    assert decisions[0] == (0, True)
    assert code == -3
    assert [trial for trial, _ in decisions[1:]] == [-16, -8, -4, -2, -3]


def test_sar_without_half_step_stops_a_step_short():
    decide, _, _ = receiver(7.3 * MV, 2.5 * MV, half=0.0)
    assert offset.successive_approximation(decide)[0] == 2


@pytest.mark.parametrize("untrimmed, step, code", [
    (7.3, 2.5, 3), (5.5, 2.5, 2), (-7.3, 2.5, -3), (-5.5, 2.5, -2), (6.6, 2.5, 3), (-6.1, 2.5, -2),
    (0.4, 2.8, 0), (-0.4, 2.8, 0), (1.6, 2.8, 1), (-1.6, 2.8, -1), (62.0, 2.0, 31), (-60.9, 2.0, -30)])
def test_calibrate_ends_on_the_nearest_code(untrimmed, step, code):
    result = offset.calibrate(*receiver(untrimmed * MV, step * MV))
    assert result["code"] == code
    assert abs(result["trip"]) <= step * MV / 2 + offset.RESOLUTION
    assert result["trimmed"] == pytest.approx(result["trip"], abs=1e-12)
    assert result["untrimmed"] == pytest.approx(untrimmed * MV, abs=offset.RESOLUTION)
    assert result["step"] == pytest.approx(step * MV, abs=offset.RESOLUTION)


@pytest.mark.parametrize("half, code", [(0.4, 2), (0.6, 3)])
def test_calibrate_follows_the_half_step_it_is_given(half, code):
    assert offset.calibrate(*receiver(6.25 * MV, 2.5 * MV, half))["code"] == code


def test_calibrate_full_scale_keeps_the_residue():
    result = offset.calibrate(*receiver(100 * MV, 2.5 * MV))
    assert result["code"] == 31
    assert result["trimmed"] == pytest.approx(22.5 * MV, abs=offset.RESOLUTION)


def test_calibrate_dac_of_the_wrong_sign_is_caught():
    result = offset.calibrate(*receiver(0.4 * MV, -2.5 * MV, half=0.0))
    assert result["code"] == 31
    assert result["step"] == pytest.approx(-2.5 * MV, abs=offset.RESOLUTION)
    assert result["trimmed"] == pytest.approx(77.9 * MV, abs=offset.RESOLUTION)
    assert any("full scale" in note for note in result["notes"])
    assert any("does not move" in note for note in result["notes"])


def test_calibrate_dead_dac_keeps_the_offset():
    result = offset.calibrate(*receiver(-8.4 * MV, 0.0))
    assert result["code"] == -31
    assert result["trimmed"] == pytest.approx(-8.4 * MV, abs=offset.RESOLUTION)
    assert result["step"] == pytest.approx(0.0, abs=offset.RESOLUTION)
    assert result["notes"]


def test_calibrate_working_dac_has_no_notes():
    assert offset.calibrate(*receiver(7.3 * MV, 2.5 * MV))["notes"] == []


@pytest.mark.parametrize("shift, untrimmed, trimmed", [(6.0, 13.3, 5.8), (-6.0, 1.3, -6.2), (0.0, 7.3, -0.2)])
def test_calibrate_reads_the_offset_at_the_thresholds_centre(shift, untrimmed, trimmed):
    result = offset.calibrate(*receiver(7.3 * MV, 2.5 * MV, shift=shift * MV, band=20 * MV))
    assert result["code"] == 3
    assert result["trip"] == pytest.approx(-0.2 * MV)
    assert result["untrimmed_trip"] == pytest.approx(7.3 * MV)
    assert result["untrimmed"] == pytest.approx(untrimmed * MV)
    assert result["trimmed"] == pytest.approx(trimmed * MV)
    assert (result["set"], result["reset"]) == pytest.approx(((trimmed + 10) * MV, (trimmed - 10) * MV))


def test_calibrate_thresholds_swapped_raise():
    decide, trip, _ = receiver(7.3 * MV, 2.5 * MV)
    with pytest.raises(offset.OffsetError, match="above"):
        offset.calibrate(decide, trip, lambda code, around: (around - 3 * MV, around + 3 * MV))


def found(trip, centre, step=3.0, code=3):
    return {"untrimmed": 9 * MV, "untrimmed_trip": 8 * MV, "trimmed": centre * MV, "trip": trip * MV,
            "set": (centre + 5) * MV, "reset": (centre - 5) * MV, "code": code, "step": step * MV}


@pytest.mark.parametrize("trip, half_steps", [(1.2, 0.4), (-1.2, 0.4), (2.4, 0.8), (-3.3, 1.1)])
def test_report_trip_in_steps_and_the_centre_as_offset(trip, half_steps):
    figures = offset.report(found(trip, 2 * trip))
    assert figures["half_steps"] == pytest.approx(half_steps)
    assert figures["step_mv"] == pytest.approx(3.0)
    assert figures["trip_mv"] == pytest.approx(trip)
    assert figures["trimmed_mv"] == pytest.approx(2 * trip)
    assert figures["trip_to_centre_mv"] == pytest.approx(trip)
    assert (figures["set_mv"], figures["reset_mv"]) == pytest.approx((2 * trip + 5, 2 * trip - 5))
    assert (figures["untrimmed_mv"], figures["untrimmed_trip_mv"]) == pytest.approx((9.0, 8.0))


@pytest.mark.parametrize("step", [0.0, -2.5])
def test_report_step_of_the_wrong_sign_has_no_half_steps(step):
    figures = offset.report(found(1.0, 1.5, step=step, code=31))
    assert "half_steps" not in figures and figures["trimmed_mv"] == pytest.approx(1.5)


def test_report_missing_figure_raises():
    incomplete = found(1.0, 1.0)
    del incomplete["trip"]
    with pytest.raises(KeyError):
        offset.report(incomplete)


@pytest.mark.parametrize("untrimmed, half_steps", [(7.3, 0.08), (6.1, 0.44), (-6.1, 0.44), (-1.1, 0.44)])
def test_calibrated_receiver_in_steps_within_half(untrimmed, half_steps):
    figures = offset.report(offset.calibrate(*receiver(untrimmed * MV, 2.5 * MV, shift=3 * MV)))
    assert figures["half_steps"] == pytest.approx(half_steps, abs=0.01)


def test_dac_step_from_either_side():
    assert offset.dac_step({2: 1.0 * MV, 4: -4.0 * MV}) == pytest.approx(2.5 * MV)
    assert offset.dac_step({4: -4.0 * MV, 2: 1.0 * MV}) == pytest.approx(2.5 * MV)
    assert offset.dac_step({30: 2.0 * MV, 31: -0.5 * MV}) == pytest.approx(2.5 * MV)
    assert offset.dac_step({-1: 1.0 * MV, 1: 4.0 * MV}) == pytest.approx(-1.5 * MV)
    with pytest.raises(ValueError):
        offset.dac_step({2: 1.0 * MV})
    with pytest.raises(ValueError):
        offset.dac_step({2: 1.0 * MV, 7: 0.0})


# OUTPUT PARSING

def test_probe_value_reads_one_number():
    assert offset.probe_value(["ngspice 5 -> print probe", "probe = 1.199e+00"]) == pytest.approx(1.199)


@pytest.mark.parametrize("lines", [[], ["probe = abc"], ["probe = 1.0", "probe = 2.0"], ["prob = 1.0"],
                                   ["probe = nan"]])
def test_probe_value_missing_or_garbled_raises(lines):
    with pytest.raises(ngspice.SimulationError):
        offset.probe_value(lines)


class FakeSession:
    def __init__(self, out, outb):
        self.values = {"v(out)": out, "v(outb)": outb}

    def command(self, *lines):
        return []

    def op(self, probe):
        return self.values[probe]

    def value(self, probe):
        return self.values[probe]


def test_receiver_reads_the_output_pair():
    assert offset.Receiver(FakeSession(1.2, 0.0), 1.2).high(0, 0.0) is True
    assert offset.Receiver(FakeSession(0.0, 1.2), 1.2).high(0, 0.0) is False


class PairSession(FakeSession):
    """A sweep that crosses at 1 mV and ends with the pair at the given values."""

    def __init__(self, ends):
        super().__init__(1.2, 0.0)
        self.ends = ends

    def crossing(self, source, start, stop, step, direction):
        return 1e-3

    def value(self, probe):
        return self.ends[0] if probe == "pair[0]" else self.ends[1]


def test_receiver_sweep_with_the_pair_at_the_rails():
    assert offset.Receiver(PairSession((-1.2, 1.1)), 1.2).crossing(-5e-3, 5e-3, 1e-5, "rise") == 1e-3


@pytest.mark.parametrize("ends", [(-1.2, 0.3), (0.0, 1.2), (-0.5, 0.5)])
def test_receiver_sweep_off_the_rails_raises(ends):
    with pytest.raises(offset.OffsetError, match="rails"):
        offset.Receiver(PairSession(ends), 1.2).crossing(-5e-3, 5e-3, 1e-5, "rise")


@pytest.mark.parametrize("out, outb", [(0.6, 0.6), (1.2, 1.2), (0.0, 0.0), (0.9, 0.3)])
def test_receiver_output_off_the_rails_raises(out, outb):
    with pytest.raises(offset.OffsetError, match="rail"):
        offset.Receiver(FakeSession(out, outb), 1.2).high(3, 1e-3)


class ModelSession:
    """A receiver whose trip point moves down by step for each code, driven by the bench's
    alters. The DAC's half step moves it against the sign bit while vhalf is low. With
    vhyst high its latch sets band / 2 above the trip point moved by shift and resets as far
    below it, and a ramp reads it."""

    def __init__(self, untrimmed, step, vdd=1.2, shift=0.0, band=10 * MV):
        self.untrimmed, self.step, self.vdd, self.shift, self.band = untrimmed, step, vdd, shift, band
        self.levels, self.vin, self.ops, self.searching, self.hysteresis = {}, 0.0, 0, None, False
        self.spans = []

    def command(self, *lines):
        for line in lines:
            name, value = line.replace("alter ", "").split(" dc=")
            if name == "vin":
                self.vin = float(value)
            elif name == "vhalf":
                self.searching = float(value) < self.vdd / 2
            elif name == "vhyst":
                self.hysteresis = float(value) > self.vdd / 2
            else:
                self.levels[int(name[len("vcode"):])] = float(value) > self.vdd / 2
        return []

    def code(self):
        magnitude = sum(1 << bit for bit in range(5) if self.levels.get(bit))
        return -magnitude if self.levels.get(5) else magnitude

    def op(self, probe):
        self.ops += 1
        return self.value(probe)

    def trip(self):
        if self.searching is None:
            raise AssertionError("the DAC's hyst_en was never set")
        assert not self.hysteresis
        half = 0.0 if not self.searching else (-0.5 if self.levels.get(5) else 0.5) * self.step
        return self.untrimmed - self.code() * self.step + half

    def value(self, probe):
        if probe.startswith("pair["):
            end = self.sweep[0] if probe == "pair[0]" else self.sweep[1]
            return self.vdd if end > self.trip() else -self.vdd
        high = self.vin > self.trip()
        return self.vdd * (high if probe == "v(out)" else not high)

    def crossing(self, source, start, stop, step, direction):
        assert source == "vin"
        self.ops += 1
        self.sweep = (start, stop)
        return swept(self.trip())[0](start, stop, step, direction)

    def ramp(self, source, pulse, stop, step, expressions):
        assert source == "vramp" and self.hysteresis and self.searching is False
        assert self.vin == 0.0
        self.ops += 1
        low, high, delay, rise, fall, width, _ = pulse
        self.spans.append(round((high - low) / 2, 9))
        time = np.arange(0.0, stop, step)
        vin = np.interp(time, [0, delay, delay + rise, delay + rise + width, delay + rise + width + fall, stop],
                        [low, low, high, high, low, low])
        self.searching, self.hysteresis = False, False
        centre = self.trip() + self.shift
        self.hysteresis = True
        state, pair = vin[0] > centre, []
        for value in vin:
            state = value > centre + self.band / 2 or (state and value > centre - self.band / 2)
            pair.append(self.vdd if state else -self.vdd)
        return time, vin, np.array(pair)


@pytest.mark.parametrize("untrimmed, step, code", [(7.3, 2.5, 3), (-7.3, 2.5, -3), (1.6, 2.8, 1), (-1.3, 2.8, 0),
                                                   (-60.9, 2.0, -30), (62.0, 2.0, 31)])
def test_receiver_searches_with_the_half_step_and_reads_without(untrimmed, step, code):
    whole = offset.Receiver(ModelSession(untrimmed * MV, step * MV, shift=2 * MV), 1.2).calibrate()
    session = ModelSession(untrimmed * MV, step * MV)
    trimmed = offset.Receiver(session, 1.2).trim()
    assert trimmed["code"] == whole["code"] == code
    assert session.searching is False
    assert trimmed["trip"] == pytest.approx(whole["trip"], abs=1e-12)
    assert trimmed["trip"] == pytest.approx(untrimmed * MV - code * step * MV, abs=offset.RESOLUTION)
    assert whole["trimmed"] == pytest.approx(whole["trip"] + 2 * MV, abs=0.1 * MV)
    assert session.ops < 25


@pytest.mark.parametrize("band, spans", [(10, [40]), (100, [40, 80]), (330, [40, 80, 160, 320])])
def test_receiver_thresholds_widen_the_ramp_until_it_crosses_the_band(band, spans):
    session = ModelSession(4 * MV, 2.5 * MV, shift=-1 * MV, band=band * MV)
    receiver = offset.Receiver(session, 1.2)
    set_at, reset_at = receiver.thresholds(1, 1.5 * MV)
    assert session.spans == [span * MV for span in spans]
    assert (set_at, reset_at) == pytest.approx(((0.5 + band / 2) * MV, (0.5 - band / 2) * MV), abs=0.06 * MV)
    assert not session.hysteresis and not receiver.hysteresis


def test_receiver_thresholds_beyond_the_widest_ramp_raise():
    receiver = offset.Receiver(ModelSession(0.0, 2.5 * MV, band=700 * MV), 1.2)
    with pytest.raises(offset.OffsetError, match="does not set and reset"):
        receiver.thresholds(0, 0.0)


# NGSPICE SESSION

def test_session_reads_an_operating_point(tmp_path):
    deck = "divider\nV1 a 0 1\nR1 a b 1k\nR2 b 0 3k\n.end\n"
    session = offset.Session(deck, tmp_path)
    try:
        assert session.op("v(b)") == pytest.approx(0.75)
        session.command("alter v1 dc=2")
        assert session.op("v(b)") == pytest.approx(1.5)
        with pytest.raises(ngspice.SimulationError):
            session.value("v(nowhere)")
    finally:
        session.close()


def test_session_sweep_crossing_or_none(tmp_path):
    deck = "pair\nVin in 0 0\nR1 in out 1k\nR2 out 0 1e12\nVb outb 0 1m\n.end\n"
    session = offset.Session(deck, tmp_path)
    try:
        assert session.crossing("vin", -5 * MV, 5 * MV, 0.1 * MV, "rise") == pytest.approx(1 * MV, abs=1e-9)
        assert session.crossing("vin", 5 * MV, -5 * MV, -0.1 * MV, "fall") == pytest.approx(1 * MV, abs=1e-9)
        assert session.crossing("vin", -5 * MV, 5 * MV, 0.1 * MV, "fall") is None
        assert session.crossing("vin", 2 * MV, 5 * MV, 0.1 * MV, "rise") is None
        with pytest.raises(ngspice.SimulationError):
            session.crossing("vnowhere", -5 * MV, 5 * MV, 0.1 * MV, "rise")
    finally:
        session.close()


def test_session_ramp_reads_the_transient(tmp_path):
    deck = "ramp\nVramp a 0 dc 0 pulse(0 0 0 1n 1n 1n 1)\nR1 a b 1k\nR2 b 0 3k\n.end\n"
    session = offset.Session(deck, tmp_path)
    try:
        pulse, top, stop = offset.ramp_points(0.0, 20 * MV)
        time, source, divided = session.ramp("vramp", pulse, stop, offset.RAMP_STEP, ["v(a)", "v(b)"])
        assert time[-1] == pytest.approx(stop)
        assert source[0] == pytest.approx(-20 * MV) and np.interp(top, time, source) == pytest.approx(20 * MV)
        assert np.interp(top - 2.5e-9 - 20e-9, time, source) == pytest.approx(0.0, abs=0.01 * MV)
        assert divided == pytest.approx(0.75 * source, abs=1e-9)
        with pytest.raises(ngspice.SimulationError):
            session.ramp("vramp", pulse, stop, offset.RAMP_STEP, ["v(a)", "v(nowhere)"])
    finally:
        session.close()


def test_session_failed_operating_point_raises(tmp_path):
    deck = "floating\nV1 a 0 1\nR1 a b 1k\nC1 b c 1p\nR2 c d 1k\n.end\n"
    session = offset.Session(deck, tmp_path)
    try:
        with pytest.raises(ngspice.SimulationError):
            session.op("v(d)")
    finally:
        session.close()


class ScriptedSession(offset.Session):
    """A Session whose ngspice is a script: the operating points fail in the order given."""

    def __init__(self, failures):
        self.failures = list(failures)
        self.launches = []
        self.quits = 0
        super().__init__("scripted\n.end\n", "unused")

    def _start(self):
        self.launches.append([])
        self.process = type("Process", (), {"poll": lambda process: None})()

    def _exchange(self, lines):
        self.launches[-1].extend(lines)
        if "op" in lines and self.failures.pop(0):
            return ["Error: The operating point could not be simulated successfully."]
        return ["probe = 0.5"] if "print probe" in lines else []

    def _quit(self):
        self.quits += 1


@pytest.fixture
def scripted(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    return ScriptedSession


def test_session_retries_a_failed_operating_point_from_a_fresh_ngspice(scripted):
    session = scripted([True, False])
    session.command("alter vin dc=1e-3")
    session.command("option temp=-40")
    session.command("alter vin dc=2e-3")
    assert session.op("v(out)") == 0.5
    assert (session.ops, session.retried, len(session.launches)) == (1, 1, 2)
    fresh = session.launches[1]
    assert fresh[:fresh.index("op")] == ["echo loaded", "alter vin dc=2e-3", "option temp=-40", "option itl1=500"]
    assert "option itl1=100" in fresh
    assert ("option", "itl1") not in session.settings


def test_session_second_retry_keeps_noopiter_for_the_run(scripted):
    session = scripted([True, True, False, False])
    session.command("alter vin dc=2e-3")
    assert session.op("v(out)") == 0.5
    assert (session.ops, session.retried, len(session.launches)) == (1, 1, 3)
    assert session.launches[2][:session.launches[2].index("op")] == ["echo loaded", "alter vin dc=2e-3", "option noopiter"]
    assert session.settings[("option", "noopiter")] == "option noopiter"
    session._quit()
    session._launch()
    assert "option noopiter" in session.launches[3]


def test_session_operating_point_that_fails_every_retry_raises(scripted):
    session = scripted([True, True, True])
    with pytest.raises(ngspice.SimulationError, match="could not be simulated"):
        session.op("v(out)")
    assert (session.ops, session.retried, len(session.launches)) == (0, 0, 3)
    assert session.quits >= 3


def test_session_operating_point_without_trouble_stays_in_one_ngspice(scripted):
    session = scripted([False, False])
    assert session.op("v(out)") == 0.5 and session.op("v(out)") == 0.5
    assert (session.ops, session.retried, len(session.launches)) == (2, 0, 1)
    assert not any(line.startswith("option itl1") for line in session.launches[0])


# NGSPICE ERRORS IN AN OUTPUT

SWEEP_RECOVERED = [
    "Doing analysis at TEMP = 25.000000 and TNOM = 27.000000",
    " Reference value : -3.25000e-03Note: Starting dynamic gmin stepping",
    "Warning: singular matrix:  check nodes xafe.qb and vsup#branch",
    "Note: Dynamic gmin stepping completed",
    "No. of Data Rows : 161",
]


def test_failures_drop_a_singular_matrix_that_gmin_stepping_recovered():
    assert offset.failures(SWEEP_RECOVERED) == []


def test_failures_keep_a_singular_matrix_without_recovery():
    lines = SWEEP_RECOVERED[:3] + ["Warning: Dynamic gmin stepping failed"]
    assert offset.failures(lines) == [SWEEP_RECOVERED[2]]


def test_failures_keep_a_singular_matrix_outside_stepping():
    lines = ["Warning: singular matrix:  check nodes xafe.qb and vsup#branch", "Note: Dynamic gmin stepping completed"]
    assert offset.failures(lines) == [lines[0]]


def test_failures_keep_other_errors_inside_recovered_stepping():
    lines = SWEEP_RECOVERED[:2] + ["Error: no such vector edge"] + SWEEP_RECOVERED[2:]
    assert offset.failures(lines) == ["Error: no such vector edge"]


def test_failures_keep_a_second_singular_matrix_after_recovery():
    lines = SWEEP_RECOVERED[:4] + ["Warning: singular matrix:  check nodes xafe.q and vsup#branch"]
    assert offset.failures(lines) == [lines[-1]]


def test_mismatch_header_draws_a_sample():
    header = offset.mismatch_header(corners.header("ss_cold"), 7)
    lines = header.splitlines()
    libs = [line for line in lines if line.startswith(".lib")]
    assert libs and all(line.endswith("_mismatch") for line in libs)
    assert lines[-1] == ".option seed=7" and ".temp -40" in lines


def test_mismatch_header_without_a_seed_is_the_corner_header():
    assert offset.mismatch_header(corners.header("ss_cold"), 0) == corners.header("ss_cold")


def test_drift_header_trims_cold_at_high_supply():
    lines = offset.drift_header("ss", 3).splitlines()
    assert ".temp -40" in lines and ".param vdd=1.26" in lines and lines[-1] == ".option seed=3"
    assert all(line.endswith("_mismatch") for line in lines if line.startswith(".lib"))
    assert not any(line.endswith("_mismatch") for line in offset.drift_header("tt", 0).splitlines())
