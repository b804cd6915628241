import pytest

from akesil import ngspice, offset

MV = 1e-3


def receiver(untrimmed, step, half=0.5):
    """A receiver whose trip point moves down by step for each code. During the search the
    DAC adds half steps against its sign bit, which is low at code zero."""
    def trip(code):
        return untrimmed - code * step

    def decide(code):
        return 0.0 > trip(code) + (half if code >= 0 else -half) * step

    return decide, trip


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


# SUCCESSIVE APPROXIMATION

def test_sar_decisions_in_order():
    decide, _ = receiver(7.3 * MV, 2.5 * MV)
    code, decisions = offset.successive_approximation(decide)
    assert code == 3
    assert decisions == [(0, False), (16, True), (8, True), (4, True), (2, False), (3, False)]


def test_sar_negative_offset_sets_sign():
    decide, _ = receiver(-7.3 * MV, 2.5 * MV)
    code, decisions = offset.successive_approximation(decide)
    assert decisions[0] == (0, True)
    assert code == -3
    assert [trial for trial, _ in decisions[1:]] == [-16, -8, -4, -2, -3]


def test_sar_without_half_step_stops_a_step_short():
    decide, _ = receiver(7.3 * MV, 2.5 * MV, half=0.0)
    assert offset.successive_approximation(decide)[0] == 2


@pytest.mark.parametrize("untrimmed, step, code", [
    (7.3, 2.5, 3), (5.5, 2.5, 2), (-7.3, 2.5, -3), (-5.5, 2.5, -2), (6.6, 2.5, 3), (-6.1, 2.5, -2),
    (0.4, 2.8, 0), (-0.4, 2.8, 0), (1.6, 2.8, 1), (-1.6, 2.8, -1), (62.0, 2.0, 31), (-60.9, 2.0, -30)])
def test_calibrate_ends_on_the_nearest_code(untrimmed, step, code):
    decide, trip = receiver(untrimmed * MV, step * MV)
    result = offset.calibrate(decide, trip)
    assert result["code"] == code
    assert abs(result["trimmed"]) <= step * MV / 2 + offset.RESOLUTION
    assert result["untrimmed"] == pytest.approx(untrimmed * MV, abs=offset.RESOLUTION)
    assert result["step"] == pytest.approx(step * MV, abs=offset.RESOLUTION)


@pytest.mark.parametrize("half, code", [(0.4, 2), (0.6, 3)])
def test_calibrate_follows_the_half_step_it_is_given(half, code):
    decide, trip = receiver(6.25 * MV, 2.5 * MV, half)
    assert offset.calibrate(decide, trip)["code"] == code


def test_calibrate_full_scale_keeps_the_residue():
    decide, trip = receiver(100 * MV, 2.5 * MV)
    result = offset.calibrate(decide, trip)
    assert result["code"] == 31
    assert result["trimmed"] == pytest.approx(22.5 * MV, abs=offset.RESOLUTION)


def test_calibrate_dac_of_the_wrong_sign_is_caught():
    decide, trip = receiver(0.4 * MV, -2.5 * MV, half=0.0)
    result = offset.calibrate(decide, trip)
    assert result["code"] == 31
    assert result["step"] == pytest.approx(-2.5 * MV, abs=offset.RESOLUTION)
    assert result["trimmed"] == pytest.approx(77.9 * MV, abs=offset.RESOLUTION)
    assert any("full scale" in note for note in result["notes"])
    assert any("does not move" in note for note in result["notes"])


def test_calibrate_dead_dac_keeps_the_offset():
    decide, trip = receiver(-8.4 * MV, 0.0)
    result = offset.calibrate(decide, trip)
    assert result["code"] == -31
    assert result["trimmed"] == pytest.approx(-8.4 * MV, abs=offset.RESOLUTION)
    assert result["step"] == pytest.approx(0.0, abs=offset.RESOLUTION)
    assert result["notes"]


def test_calibrate_working_dac_has_no_notes():
    decide, trip = receiver(7.3 * MV, 2.5 * MV)
    assert offset.calibrate(decide, trip)["notes"] == []


@pytest.mark.parametrize("trimmed, half_steps", [(1.2, 0.4), (-1.2, 0.4), (2.4, 0.8), (-3.3, 1.1)])
def test_report_trimmed_offset_in_steps(trimmed, half_steps):
    found = offset.report({"untrimmed": 9 * MV, "trimmed": trimmed * MV, "code": 3, "step": 3 * MV})
    assert found["half_steps"] == pytest.approx(half_steps)
    assert found["step_mv"] == pytest.approx(3.0)
    assert found["trimmed_mv"] == pytest.approx(trimmed)


@pytest.mark.parametrize("step", [0.0, -2.5 * MV])
def test_report_step_of_the_wrong_sign_has_no_half_steps(step):
    found = offset.report({"untrimmed": 9 * MV, "trimmed": 1 * MV, "code": 31, "step": step})
    assert "half_steps" not in found and found["trimmed_mv"] == pytest.approx(1.0)


def test_report_missing_figure_raises():
    with pytest.raises(KeyError):
        offset.report({"untrimmed": 9 * MV, "trimmed": 1 * MV, "code": 3})


@pytest.mark.parametrize("untrimmed, half_steps", [(7.3, 0.08), (6.1, 0.44), (-6.1, 0.44), (-1.1, 0.44)])
def test_calibrated_receiver_in_steps_within_half(untrimmed, half_steps):
    decide, trip = receiver(untrimmed * MV, 2.5 * MV)
    found = offset.report(offset.calibrate(decide, trip))
    assert found["half_steps"] == pytest.approx(half_steps, abs=0.01)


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
    alters. The DAC's half step moves it against the sign bit while vhalf is low."""

    def __init__(self, untrimmed, step, vdd=1.2):
        self.untrimmed, self.step, self.vdd = untrimmed, step, vdd
        self.levels, self.vin, self.ops, self.searching = {}, 0.0, 0, None

    def command(self, *lines):
        for line in lines:
            name, value = line.replace("alter ", "").split(" dc=")
            if name == "vin":
                self.vin = float(value)
            elif name == "vhalf":
                self.searching = float(value) < self.vdd / 2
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


@pytest.mark.parametrize("untrimmed, step, code", [(7.3, 2.5, 3), (-7.3, 2.5, -3), (1.6, 2.8, 1), (-1.3, 2.8, 0),
                                                   (-60.9, 2.0, -30), (62.0, 2.0, 31)])
def test_receiver_searches_with_the_half_step_and_reads_without(untrimmed, step, code):
    whole = offset.Receiver(ModelSession(untrimmed * MV, step * MV), 1.2).calibrate()
    session = ModelSession(untrimmed * MV, step * MV)
    trimmed = offset.Receiver(session, 1.2).trim()
    assert trimmed["code"] == whole["code"] == code
    assert session.searching is False
    assert trimmed["trimmed"] == pytest.approx(whole["trimmed"], abs=1e-12)
    assert trimmed["trimmed"] == pytest.approx(untrimmed * MV - code * step * MV, abs=offset.RESOLUTION)
    assert session.ops < 25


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


def test_session_operating_point_that_fails_twice_raises(scripted):
    session = scripted([True, True])
    with pytest.raises(ngspice.SimulationError, match="could not be simulated"):
        session.op("v(out)")
    assert (session.ops, session.retried, len(session.launches)) == (0, 0, 2)
    assert session.quits >= 2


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
