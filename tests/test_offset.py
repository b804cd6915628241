import pytest

from akesil import ngspice, offset

MV = 1e-3


def receiver(untrimmed, step):
    """A receiver whose trip point moves down by step for each code."""
    def trip(code):
        return untrimmed - code * step

    def decide(code):
        return 0.0 > trip(code)

    return decide, trip


def bisected(trip):
    return offset.trip_point(lambda vin: vin > trip)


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
def test_trip_point_known_answer(trip):
    assert bisected(trip) == pytest.approx(trip, abs=offset.RESOLUTION / 2 + 1e-12)


def test_trip_point_sign_swap_raises():
    with pytest.raises(offset.OffsetError, match="swapped"):
        offset.trip_point(lambda vin: vin < 2 * MV)


@pytest.mark.parametrize("level", [True, False])
def test_trip_point_stuck_output_raises(level):
    with pytest.raises(offset.OffsetError, match="stays"):
        offset.trip_point(lambda vin: level)


# SUCCESSIVE APPROXIMATION

def test_sar_decisions_in_order():
    decide, _ = receiver(7.3 * MV, 2.5 * MV)
    code, decisions = offset.successive_approximation(decide)
    assert code == 2
    assert decisions == [(0, False), (16, True), (8, True), (4, True), (2, False), (3, True)]


def test_sar_negative_offset_sets_sign():
    decide, _ = receiver(-7.3 * MV, 2.5 * MV)
    code, decisions = offset.successive_approximation(decide)
    assert decisions[0] == (0, True)
    assert code == -2
    assert [trial for trial, _ in decisions[1:]] == [-16, -8, -4, -2, -3]


@pytest.mark.parametrize("untrimmed, step, code", [
    (7.3, 2.5, 2), (5.5, 2.5, 2), (-7.3, 2.5, -2), (-5.5, 2.5, -2),
    (0.4, 2.8, 0), (-0.4, 2.8, 0), (1.6, 2.8, 0), (-1.6, 2.8, 0), (62.0, 2.0, 31), (-60.9, 2.0, -30)])
def test_calibrate_ends_within_one_step(untrimmed, step, code):
    decide, trip = receiver(untrimmed * MV, step * MV)
    result = offset.calibrate(decide, lambda c: bisected(trip(c)))
    assert result["code"] == code
    assert abs(result["trimmed"]) <= step * MV + offset.RESOLUTION
    assert result["untrimmed"] == pytest.approx(untrimmed * MV, abs=offset.RESOLUTION)
    assert result["step"] == pytest.approx(step * MV, abs=offset.RESOLUTION)


def test_calibrate_full_scale_keeps_the_residue():
    decide, trip = receiver(100 * MV, 2.5 * MV)
    result = offset.calibrate(decide, lambda c: bisected(trip(c)))
    assert result["code"] == 31
    assert result["trimmed"] == pytest.approx(22.5 * MV, abs=offset.RESOLUTION)


def test_calibrate_dac_of_the_wrong_sign_is_caught():
    decide, trip = receiver(0.4 * MV, -2.5 * MV)
    result = offset.calibrate(decide, lambda c: bisected(trip(c)))
    assert result["code"] == 31
    assert result["step"] == pytest.approx(-2.5 * MV, abs=offset.RESOLUTION)
    assert result["trimmed"] == pytest.approx(77.9 * MV, abs=offset.RESOLUTION)
    assert any("full scale" in note for note in result["notes"])
    assert any("does not move" in note for note in result["notes"])


def test_calibrate_dead_dac_keeps_the_offset():
    decide, trip = receiver(-8.4 * MV, 0.0)
    result = offset.calibrate(decide, lambda c: bisected(trip(c)))
    assert result["code"] == -31
    assert result["trimmed"] == pytest.approx(-8.4 * MV, abs=offset.RESOLUTION)
    assert result["step"] == pytest.approx(0.0, abs=offset.RESOLUTION)
    assert result["notes"]


def test_calibrate_working_dac_has_no_notes():
    decide, trip = receiver(7.3 * MV, 2.5 * MV)
    assert offset.calibrate(decide, lambda c: bisected(trip(c)))["notes"] == []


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


def test_calibrated_receiver_in_steps_within_one():
    decide, trip = receiver(7.3 * MV, 2.5 * MV)
    found = offset.report(offset.calibrate(decide, lambda c: bisected(trip(c))))
    assert found["half_steps"] == pytest.approx(abs(7.3 - 2 * 2.5) / 2.5, abs=0.05)


def test_last_decision_counts_both_codes():
    assert offset.last_decision(2, 8, 0) == "here"
    assert offset.last_decision(2, 8, 1) == "further"
    assert offset.last_decision(2, 1, 8) == "further"
    assert offset.last_decision(2, 0, 8) == "here"
    assert offset.last_decision(2, 5, 3) == "here"
    assert offset.last_decision(2, 3, 6) == "further"


@pytest.mark.parametrize("here, further", [(9, 0), (0, -1)])
def test_last_decision_impossible_count_raises(here, further):
    with pytest.raises(ValueError):
        offset.last_decision(2, here, further)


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


@pytest.mark.parametrize("out, outb", [(0.6, 0.6), (1.2, 1.2), (0.0, 0.0), (0.9, 0.3)])
def test_receiver_output_off_the_rails_raises(out, outb):
    with pytest.raises(offset.OffsetError, match="rail"):
        offset.Receiver(FakeSession(out, outb), 1.2).high(3, 1e-3)


class ModelSession:
    """A receiver whose trip point moves down by step for each code, driven by the bench's alters."""

    def __init__(self, untrimmed, step, vdd=1.2):
        self.untrimmed, self.step, self.vdd = untrimmed, step, vdd
        self.levels, self.vin, self.ops = {}, 0.0, 0

    def command(self, *lines):
        for line in lines:
            name, value = line.replace("alter ", "").split(" dc=")
            if name == "vin":
                self.vin = float(value)
            else:
                self.levels[int(name[len("vcode"):])] = float(value) > self.vdd / 2
        return []

    def code(self):
        magnitude = sum(1 << bit for bit in range(5) if self.levels.get(bit))
        return -magnitude if self.levels.get(5) else magnitude

    def op(self, probe):
        self.ops += 1
        return self.value(probe)

    def value(self, probe):
        high = self.vin > self.untrimmed - self.code() * self.step
        return self.vdd * (high if probe == "v(out)" else not high)


@pytest.mark.parametrize("untrimmed, step", [(7.3, 2.5), (-7.3, 2.5), (1.6, 2.8), (-60.9, 2.0), (62.0, 2.0)])
def test_receiver_trim_matches_the_whole_calibration(untrimmed, step):
    whole = offset.Receiver(ModelSession(untrimmed * MV, step * MV), 1.2).calibrate()
    session = ModelSession(untrimmed * MV, step * MV)
    trimmed = offset.Receiver(session, 1.2).trim()
    assert trimmed["code"] == whole["code"]
    assert trimmed["trimmed"] == pytest.approx(whole["trimmed"], abs=1e-12)
    assert trimmed["trimmed"] == pytest.approx(untrimmed * MV - whole["code"] * step * MV, abs=offset.RESOLUTION)
    assert session.ops < 25


@pytest.mark.parametrize("untrimmed, step, code", [(7.3, 2.5, 2), (-5.5, 2.5, -2), (0.4, 2.8, 0), (100, 2.5, 31)])
def test_search_code_alone(untrimmed, step, code):
    decide, _ = receiver(untrimmed * MV, step * MV)
    found, searched, further, decisions = offset.search_code(decide)
    assert found == code and decisions[0][0] == 0
    assert further == (None if abs(searched) == offset.FULL_SCALE else searched + (1 if searched >= 0 and untrimmed > 0 else -1))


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
