import argparse
import os
import re
import select
import subprocess
import sys
import time as clock
from pathlib import Path

import numpy as np

from akesil import corners, measure, ngspice

ROOT = ngspice.ROOT
MAGNITUDE_BITS = 5
FULL_SCALE = 2 ** MAGNITUDE_BITS - 1
COIL_OHMS = 1.5           # the coil's 3.0 ohm at DC, half at each end of the series source
RESOLUTION = 0.01e-3      # step of the sweeps that read the band's edges
LOCATE_STEP = 0.25e-3     # the sweeps that find the trip point end at this step
LOCATE_POINTS = 160       # points of each of those sweeps
BAND_WINDOW = 1e-3        # the edges are read within this of the located trip point
FIRST_SPAN = 20e-3        # first sweep around zero input, widened by four until the output changes
WIDEST_SPAN = 0.32        # no trip point within this input is a stuck output
RAMP_MV_NS = 1.0          # hysteresis ramp; each threshold reads the latch's delay late, and the centre cancels it
RAMP_STEP = 50e-12        # transient step ceiling, 0.05 mV of the ramp
RAMP_DWELL = 5e-9         # the ramp holds this long at each end
FIRST_RAMP_SPAN = 40e-3   # first ramp each side of the trip point, doubled until the latch sets and resets once each
COMMAND_SECONDS = 300     # one operating point; a hung ngspice is a failed run, never a slow one
MARKER = "@@akesil-done@@"
# A failed operating point is tried again from a fresh ngspice, after the settings are
# replayed, first with a higher DC iteration limit and then with noopiter, which starts at
# gmin stepping and stays set for the rest of the run. Near the latch's trip point at
# ss_cold one input in about a thousand fails every stepping method from the previous
# solution or from zero. Most converge with more Newton iterations, and the rest (one
# sample's sweep start, 1 mV from the trim comparator's balance) without the first direct
# Newton solve. A retry in the same ngspice would start from the failed point's transient
# solution and can print a floating node's answer without a warning.
RETRIES = (("itl1", 500, 100), ("noopiter", None, None))
NO_CROSSING = re.compile(r"measure\s+edge\s+when\(WHEN\)\s*:\s*out of interval")
ERROR = re.compile(r"\berror\b|\bfatal\b|singular matrix|aborted|no such vector|timestep too small|"
                   r"simulation interrupted", re.I)
SINGULAR = re.compile(r"singular matrix", re.I)
STEPPING_STARTED = re.compile(r"starting (dynamic gmin|source) stepping", re.I)
STEPPING_DONE = re.compile(r"(dynamic gmin|source) stepping completed", re.I)


class OffsetError(RuntimeError):
    pass


# TRIM CODES

def code_bits(code):
    """Signed trim code as rx_trim_dac's code5..code0: sign bit first, then the magnitude from the top.

    A negative code sets the sign bit, which steers the current to itrimn and lowers the output."""
    if isinstance(code, bool) or int(code) != code or abs(code) > FULL_SCALE:
        raise ValueError(f"trim code {code!r} outside -{FULL_SCALE}..{FULL_SCALE}")
    magnitude = abs(int(code))
    return [int(code < 0)] + [(magnitude >> bit) & 1 for bit in range(MAGNITUDE_BITS - 1, -1, -1)]


def signed_code(sign, magnitude):
    if sign not in (0, 1) or not 0 <= magnitude <= FULL_SCALE:
        raise ValueError(f"sign {sign!r} and magnitude {magnitude!r} are no trim code")
    return -magnitude if sign else magnitude


# SEARCHES

def swept_trip(crossing, first_span=FIRST_SPAN, widest_span=WIDEST_SPAN):
    """Input at which the output changes state, from DC sweeps of the input.

    crossing(start, stop, step, direction) is where the output first rises ("rise") or
    falls ("fall") on a sweep, or None. With hysteresis off the latch still holds its state
    over a narrow band of input (0.4 to 0.5 mV at ss_cold), so the trip point is the
    centre of the band. A sweep up across zero, widened by four until the output rises,
    finds the band, narrower sweeps close in on it, and a fine sweep up and one down, each
    from outside the band, read its edges. An output that falls as the input rises has its
    sign swapped, and one that does not change within widest_span is stuck. Both raise."""
    span = first_span
    while True:
        step = 2 * span / LOCATE_POINTS
        rising = crossing(-span, span, step, "rise")
        if rising is not None:
            break
        if span >= widest_span:
            if crossing(-span, span, step, "fall") is not None:
                raise OffsetError(f"output falls as the input rises within +-{span * 1e3:.0f} mV, so its sign is swapped")
            raise OffsetError(f"output does not change from {-span * 1e3:.0f} to {span * 1e3:.0f} mV")
        span = min(4 * span, widest_span)
    while step > LOCATE_STEP * 1.001:
        span = max(4 * step, LOCATE_POINTS * LOCATE_STEP / 2)
        step = max(2 * span / LOCATE_POINTS, LOCATE_STEP)
        found = crossing(rising - span, rising + span, step, "rise")
        if found is None:
            raise OffsetError(f"output no longer rises within {span * 1e3:.2f} mV of {rising * 1e3:.2f} mV")
        rising = found
    located = rising
    rising = crossing(located - BAND_WINDOW, located + BAND_WINDOW, RESOLUTION, "rise")
    falling = crossing(located + BAND_WINDOW, located - BAND_WINDOW, -RESOLUTION, "fall")
    if rising is None or falling is None:
        raise OffsetError(f"the output does not both rise and fall within {BAND_WINDOW * 1e3:.1f} mV "
                          f"of {located * 1e3:.2f} mV")
    return band_centre(rising, falling)


def band_centre(rising, falling, window=BAND_WINDOW, located_within=LOCATE_STEP):
    """Centre of the input at which a rising input sets the latch and the input at which a
    falling input resets it.

    A falling edge above the rising one is no hysteresis but swapped or garbled readings,
    and a band so wide that the sweeps may have started inside it was not crossed from a
    single state. Both raise."""
    for edge in (rising, falling):
        if not isinstance(edge, float) or edge != edge or edge in (float("inf"), float("-inf")):
            raise OffsetError(f"band edge {edge!r} is no number")
    if rising < falling - 2 * RESOLUTION:
        raise OffsetError(f"the latch sets at {rising * 1e3:.3f} mV on a rising input and resets at "
                          f"{falling * 1e3:.3f} mV on a falling one, above it")
    if rising - falling > window - located_within:
        raise OffsetError(f"a band of {(rising - falling) * 1e3:.3f} mV with hysteresis off is wider than the "
                          f"{(window - located_within) * 1e3:.2f} mV that its sweeps can read")
    return 0.5 * (rising + falling)


def ramp_points(around, span):
    """PULSE values of the hysteresis ramp: from around - span up to around + span and back,
    with a dwell at each end. Returns the pulse vector, the time of the top's middle and the stop time."""
    if not span > 0:
        raise ValueError(f"ramp span {span!r} is not positive")
    slope = 2 * span / (RAMP_MV_NS * 1e6)
    pulse = [around - span, around + span, RAMP_DWELL, slope, slope, RAMP_DWELL, 1.0]
    return pulse, RAMP_DWELL + slope + RAMP_DWELL / 2, 3 * RAMP_DWELL + 2 * slope


def ramp_thresholds(time, vin, pair, top, vdd):
    """Inputs at which the latch sets on the rising half of a ramp and resets on the falling
    half, from the output pair v(out) - v(outb).

    Returns None where the ramp did not cross the whole band (the latch not reset at the
    start or the end, or not set at the top), so that a wider ramp can follow. A latch that
    changes state more than once on a half, or against its slope, raises."""
    time, vin = measure._waveform(time, vin, "ramp input")
    time, pair = measure._waveform(time, pair, "ramp output")
    if not time[0] < top < time[-1]:
        raise OffsetError(f"the ramp's top at {top:.3e} s lies outside its run")
    level = 0.6 * vdd
    at_top = pair[np.argmin(np.abs(time - top))]
    if not (pair[0] < -level and at_top > level and pair[-1] < -level):
        return None
    times, directions = measure.crossings(time, pair, 0.0)
    rising = times < top
    up, down = directions[rising], directions[~rising]
    if list(up) != [1] or list(down) != [-1]:
        raise OffsetError(f"the latch changes state {len(up)} times on the rising ramp and {len(down)} times "
                          f"on the falling one, where once each is a hysteresis latch")
    set_at, reset_at = np.interp(times, time, vin)
    return float(set_at), float(reset_at)


def threshold_centre(set_at, reset_at):
    """Input-referred offset of the latch in operation: the centre of the input that sets it
    on a rising input and the input that resets it on a falling one.

    A reset above the set is no hysteresis but swapped or garbled readings, and raises."""
    for edge in (set_at, reset_at):
        if not isinstance(edge, float) or edge != edge or edge in (float("inf"), float("-inf")):
            raise OffsetError(f"threshold {edge!r} is no number")
    if set_at < reset_at:
        raise OffsetError(f"the latch sets at {set_at * 1e3:.3f} mV and resets at {reset_at * 1e3:.3f} mV, above it")
    return 0.5 * (set_at + reset_at)


def successive_approximation(decide):
    """offset_cal's rule on the latch sign at zero input, one decision a step.

    decide(code) is True when the output is high with that signed code, read with the
    DAC's search half step on. The sign is taken at code zero: a high output sets the
    sign bit, whose current lowers the output. Each magnitude bit from the top is then
    kept while the output keeps the sign it had at code zero. The half step flows against
    the sign bit, so a bit is kept up to half a step past the trip point and the search
    ends on the nearest code. Returns the signed code and the decisions in order."""
    decisions = []
    high = bool(decide(0))
    decisions.append((0, high))
    sign = int(high)
    magnitude = 0
    for bit in range(MAGNITUDE_BITS - 1, -1, -1):
        trial = signed_code(sign, magnitude | (1 << bit))
        output = bool(decide(trial))
        decisions.append((trial, output))
        if output == high:
            magnitude |= 1 << bit
    return signed_code(sign, magnitude), decisions


def dac_step(trips):
    """Input-referred step from the trip points of the codes on either side of the result.

    A positive code moves the trip point down, so the step is positive for a DAC of the
    right sign. trips maps codes to trip points and holds code - 1 or code + 1 or both."""
    codes = sorted(trips)
    if len(codes) < 2 or codes[-1] - codes[0] not in (1, 2):
        raise ValueError(f"need neighbouring codes for the step, got {codes}")
    return (trips[codes[0]] - trips[codes[-1]]) / (codes[-1] - codes[0])


def calibrate(decide, trip_at, thresholds_at):
    """The whole bench on three measurements: decide(code), the search's decision with the
    half step on, trip_at(code), the trip point with hysteresis off and the DAC in operation,
    and thresholds_at(code, around), the inputs that set and reset the latch with hysteresis
    on, found on a ramp around a trip point.

    The offset in operation is the centre of the two thresholds, at code zero before trim and
    at the searched code after it. Returns those, the trip points at the same codes, the
    thresholds at the searched code and the step in volts, and the signed trim code. A DAC
    that does not work (no step, a step of the wrong sign, full scale reached with the sign
    unchanged) is described in notes, and its offsets are still measured and returned, so
    the rows judge the figures."""
    trips = {0: trip_at(0)}

    def trip(code):
        if code not in trips:
            trips[code] = trip_at(code)
        return trips[code]

    code, decisions = successive_approximation(decide)
    high = decisions[0][1]
    around = {neighbour: trip(neighbour) for neighbour in (code - 1, code + 1) if abs(neighbour) <= FULL_SCALE}
    if len(around) < 2:
        around[code] = trip(code)
    step = dac_step(around)
    notes = []
    if step <= 0:
        notes.append(f"the trim does not move the trip point down for a higher code: step {step * 1e3:.3f} mV")
    if abs(code) == FULL_SCALE and (decide(code) == high):
        notes.append(f"the search ended at full scale, code {code}, with the sign unchanged")
    before = thresholds_at(0, trips[0])
    after = thresholds_at(code, trip(code))
    return {"untrimmed": threshold_centre(*before), "trimmed": threshold_centre(*after),
            "untrimmed_trip": trips[0], "trip": trip(code), "set": after[0], "reset": after[1],
            "code": code, "step": step, "decisions": decisions, "notes": notes}


# NGSPICE SESSION

def failures(lines):
    """ngspice's error lines in an output, less singular-matrix warnings that its own gmin or
    source stepping then recovered from.

    A DC sweep through the latch's flip can meet a singular matrix inside a gmin step and
    still complete. Such a warning is dropped only where stepping started before it and
    completed after it, and every other error line is kept."""
    bad = []
    open_warnings = []
    stepping = False
    for line in lines:
        if STEPPING_STARTED.search(line):
            stepping = True
        if STEPPING_DONE.search(line):
            stepping = False
            open_warnings = []
            continue
        if not ERROR.search(line):
            continue
        if SINGULAR.search(line) and stepping and not ERROR.search(SINGULAR.sub("", line)):
            open_warnings.append(line)
            continue
        bad.append(line)
    return bad + open_warnings


def probe_value(lines):
    """The one value that `print probe` wrote among lines."""
    values = []
    for line in lines:
        match = re.match(r"^\s*probe\s*=\s*(\S+)\s*$", line)
        if match:
            values.append(match.group(1))
    if len(values) != 1:
        raise ngspice.SimulationError(f"{len(values)} printed values")
    try:
        value = float(values[0])
    except ValueError:
        raise ngspice.SimulationError(f"printed value {values[0]!r} is no number") from None
    if value != value or value in (float("inf"), float("-inf")):
        raise ngspice.SimulationError(f"printed value {values[0]!r} is not finite")
    return value


class Session:
    """One interactive ngspice on a deck, so a search keeps its mismatch sample throughout.

    Each command ends with an echo of a marker, and the output up to it is checked for
    errors. The plots are destroyed before each operating point, so a failed one leaves
    no old vector behind to be read."""

    def __init__(self, deck, folder, name="offset"):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / ".spiceinit").write_text(ngspice.spiceinit())
        (self.folder / f"{name}.sp").write_text(deck)
        self.name = name
        self.log = open(self.folder / f"{name}.log", "w")
        self.settings = {}
        self.ops = 0
        self.retried = 0
        self._launch()

    def _start(self):
        env = dict(os.environ, PDK="ihp-sg13g2")
        self.process = subprocess.Popen(["stdbuf", "-oL", "-eL", "ngspice", "-p", f"{self.name}.sp"], cwd=self.folder,
                                        env=env, stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                        stderr=subprocess.STDOUT, text=True, bufsize=1)

    def _launch(self):
        self._start()
        self.pending = ""
        self.command("echo loaded")
        for line in list(self.settings.values()):
            self.command(line)

    def _read_until_marker(self):
        lines = []
        deadline = clock.monotonic() + COMMAND_SECONDS
        stream = self.process.stdout
        while True:
            while "\n" in self.pending:
                line, self.pending = self.pending.split("\n", 1)
                self.log.write(line + "\n")
                if line.strip() == MARKER:
                    return lines
                lines.append(line)
            remaining = deadline - clock.monotonic()
            ready, _, _ = select.select([stream], [], [], max(remaining, 0))
            if not ready:
                self.close()
                raise ngspice.SimulationError(f"ngspice gave no answer within {COMMAND_SECONDS} s in {self.folder}")
            chunk = os.read(stream.fileno(), 65536).decode(errors="replace")
            if not chunk:
                raise ngspice.SimulationError(f"ngspice ended early in {self.folder}")
            self.pending += chunk

    def _exchange(self, lines):
        for line in lines:
            self.process.stdin.write(line + "\n")
        self.process.stdin.write(f"echo {MARKER}\n")
        self.process.stdin.flush()
        return self._read_until_marker()

    def command(self, *lines, keep_open=False, record=True):
        """Send lines and return the output. Every alter and option is remembered, the latest
        for each name, so that a fresh ngspice can be brought to the same state."""
        if record:
            for line in lines:
                words = line.split()
                if words and words[0] in ("alter", "option") and len(words) > 1:
                    self.settings[(words[0], words[1].split("=")[0].lower())] = line
        output = self._exchange(lines)
        bad = failures(output)
        if bad:
            if not keep_open:
                self.close()
            raise ngspice.SimulationError(f"ngspice failed in {self.folder}: " + "; ".join(bad[:3]))
        return output

    def value(self, expression):
        output = self.command(f"let probe = {expression}", "print probe")
        try:
            return probe_value(output)
        except ngspice.SimulationError as error:
            self.close()
            raise ngspice.SimulationError(f"{error} for {expression} in {self.folder}") from None

    def op(self, probe):
        self._analysis("op")
        self.ops += 1
        return self.value(probe)

    def crossing(self, source, start, stop, step, direction):
        """Input at which the output pair first crosses in direction ("rise" or "fall") on a
        DC sweep of source from start to stop, or None where it does not. Each point starts
        from the last one's solution."""
        self._analysis(f"dc {source} {start:.6e} {stop:.6e} {step:.6e}")
        self.ops += 1
        self.command("let pair = v(out) - v(outb)")
        try:
            self.command(f"meas dc edge when pair=0 {direction}=1", keep_open=True)
        except ngspice.SimulationError as error:
            if NO_CROSSING.search(str(error)) and len(ERROR.findall(str(error))) == 1:
                return None
            self.close()
            raise
        return self.value("edge")

    def ramp(self, source, pulse, stop, step, expressions, name="ramp.txt"):
        """Time and the given expressions over a transient with source's PULSE set to pulse.
        The file is removed first, so a failed run leaves nothing old to be read."""
        path = self.folder / name
        path.unlink(missing_ok=True)
        self.command(f"alter @{source}[pulse] = [ " + " ".join(f"{value:.9e}" for value in pulse) + " ]")
        self._analysis(f"tran {step:.3e} {stop:.6e} 0 {step:.3e}")
        self.ops += 1
        self.command(f"wrdata {name} " + " ".join(expressions))
        try:
            waves = measure.read_wrdata(path, [f"e{index}" for index in range(len(expressions))])
        except (OSError, ValueError) as error:
            self.close()
            raise ngspice.SimulationError(f"ramp in {self.folder}: {error}") from None
        time = waves["e0"][0]
        return (time, *[waves[f"e{index}"][1] for index in range(len(expressions))])

    def _analysis(self, line):
        try:
            self.command("destroy all", line, keep_open=True)
        except ngspice.SimulationError as failure:
            if self.process.poll() is not None or not self._retry(line):
                self.close()
                raise failure from None

    def _retry(self, line):
        for name, value, default in RETRIES:
            self._quit()
            self._launch()
            setting = f"option {name}" if value is None else f"option {name}={value}"
            try:
                self.command(setting, line, keep_open=True, record=default is None)
            except ngspice.SimulationError:
                continue
            if default is not None:
                self.command(f"option {name}={default}", record=False)
            self.retried += 1
            return True
        return False

    def _quit(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.flush()
                self.process.wait(timeout=30)
            except (BrokenPipeError, subprocess.TimeoutExpired):
                self.process.kill()
                self.process.wait()

    def close(self):
        self._quit()
        self.log.close()


# BENCH

def deck(header, cells):
    """rx_afe with its trim DAC, a DC source and a ramp in series with the coil's resistance."""
    return "\n".join([
        "akesil receiver offset",
        header,
        cells,
        "* SUPPLY, HYSTERESIS, TRIM CODE",
        "* The latch's hysteresis is off for the DC analyses, which read its trip point, and on",
        "* for the ramps, which read its thresholds. The DAC's own hyst_en is low for the search,",
        "* as offset_cal holds it, and high wherever a trip point or a threshold is read.",
        "Vsup vdd 0 {vdd}",
        "Vhyst hyst_src 0 0",
        "Rhyst hyst_src hyst 1k",
        "Vhalf half_src 0 0",
        "Rhalf half_src dac_hyst 1k",
        *[f"Vcode{bit} code{bit}_src 0 0\nRcode{bit} code{bit}_src code{bit} 1k" for bit in range(5, -1, -1)],
        "* INPUT",
        "* The coil shorts the input at DC, so the offset source sits in series with its resistance.",
        "Vin src_p ramp 0",
        "Vramp ramp src_n dc 0 pulse(0 0 0 1n 1n 1n 1)",
        f"Rcoil_p inp src_p {COIL_OHMS}",
        f"Rcoil_n src_n inn {COIL_OHMS}",
        "* RECEIVER",
        "Xafe inp inn itrimp itrimn hyst out outb vdd 0 rx_afe",
        "Xdac code5 code4 code3 code2 code1 code0 itrimp itrimn dac_hyst vdd 0 rx_trim_dac",
        "Cw_itrimp itrimp 0 2f",
        "Cw_itrimn itrimn 0 2f",
        "Cw_out out 0 5f",
        "Cw_outb outb 0 2f",
        "* At -40 C some mismatch samples start the operating point from a singular matrix, and",
        "* every stepping method then fails. A 1 Tohm shunt on every node avoids that and adds",
        "* about 1 pA a node against the 100 ohm input.",
        ".option rshunt=1e12",
        ".end",
    ])


class Receiver:
    """The deck's receiver under one supply and temperature at a time."""

    def __init__(self, session, vdd):
        self.session = session
        self.vdd = vdd
        self.code = None
        self.searching = None
        self.hysteresis = False

    def condition(self, vdd, temp=None):
        self.vdd = vdd
        self.session.command(f"alter vsup dc={vdd}")
        if temp is not None:
            self.session.command(f"option temp={temp}")
        if self.code is not None:
            code, self.code = self.code, None
            self.set_code(code)
        if self.searching is not None:
            searching, self.searching = self.searching, None
            self.set_search(searching)
        if self.hysteresis:
            self.hysteresis = False
            self.set_hysteresis(True)

    def set_search(self, searching):
        """The DAC's half step on for the search, off for operation."""
        if searching == self.searching:
            return
        self.session.command(f"alter vhalf dc={0.0 if searching else self.vdd}")
        self.searching = searching

    def set_hysteresis(self, on):
        """The latch's hyst_en, high in operation and low for the search and its trip points."""
        if on == self.hysteresis:
            return
        self.session.command(f"alter vhyst dc={self.vdd if on else 0.0}")
        self.hysteresis = on

    def set_code(self, code):
        if code == self.code:
            return
        bits = code_bits(code)
        self.session.command(*[f"alter vcode{bit} dc={self.vdd * level}"
                               for bit, level in zip(range(5, -1, -1), bits)])
        self.code = code

    def high(self, code, vin, searching=False):
        self.set_code(code)
        self.set_search(searching)
        self.set_hysteresis(False)
        self.session.command(f"alter vin dc={vin:.6e}")
        out = self.session.op("v(out)")
        outb = self.session.value("v(outb)")
        if not (out > 0.8 * self.vdd and outb < 0.2 * self.vdd) and not (out < 0.2 * self.vdd and outb > 0.8 * self.vdd):
            raise OffsetError(f"output not at a rail at code {code}, {vin * 1e3:.2f} mV: "
                              f"out {out:.3f} V, outb {outb:.3f} V")
        return out > outb

    def calibrate(self):
        return calibrate(lambda code: self.high(code, 0.0, searching=True), self.offset, self.thresholds)

    def offset(self, code):
        """Trip point at this code, hysteresis off and the DAC in operation."""
        self.set_code(code)
        self.set_search(False)
        self.set_hysteresis(False)
        return swept_trip(self.crossing)

    def crossing(self, start, stop, step, direction):
        """The output pair's crossing on a sweep of the input, whose ends must be at the rails."""
        edge = self.session.crossing("vin", start, stop, step, direction)
        ends = [self.session.value(f"pair[{index}]") for index in ("0", "length(pair) - 1")]
        if not all(abs(end) > 0.6 * self.vdd for end in ends):
            raise OffsetError(f"output pair at {ends[0]:.3f} V and {ends[1]:.3f} V at the ends of a sweep "
                              f"from {start * 1e3:.2f} to {stop * 1e3:.2f} mV, not at the rails")
        return edge

    def thresholds(self, code, around, first_span=FIRST_RAMP_SPAN, widest_span=WIDEST_SPAN):
        """Inputs that set and reset the latch at this code, hysteresis on and the DAC in
        operation, from a ramp around a trip point that doubles until it crosses the band."""
        self.set_code(code)
        self.set_search(False)
        self.set_hysteresis(True)
        self.session.command("alter vin dc=0")
        span = first_span
        while True:
            pulse, top, stop = ramp_points(around, span)
            time, vin, pair = self.session.ramp("vramp", pulse, stop, RAMP_STEP,
                                                ["v(src_p)-v(src_n)", "v(out)-v(outb)"])
            found = ramp_thresholds(time, vin, pair, top, self.vdd)
            if found is not None:
                break
            if span >= widest_span:
                raise OffsetError(f"the latch does not set and reset once each on a ramp of "
                                  f"+-{span * 1e3:.0f} mV around {around * 1e3:.2f} mV")
            span = min(2 * span, widest_span)
        self.set_hysteresis(False)
        return found

    def trim(self):
        """The searched code and its trip point alone, without the thresholds and the step."""
        code = successive_approximation(lambda code: self.high(code, 0.0, searching=True))[0]
        return {"code": code, "trip": self.offset(code)}


def corner_vdd(header):
    match = re.search(r"^\.param vdd=([0-9.eE+-]+)", header, re.M)
    if not match:
        raise OffsetError("the header sets no vdd")
    return float(match.group(1))


def report(result):
    """Figures in mV, and the search's residue in steps where the step has the right sign.

    The offsets are the centres of the thresholds with hysteresis on, and the trip points
    with hysteresis off are what the search nulls. A step that is not positive leaves
    half_steps out, so its row reads as not measured and fails, and calibrate's notes give
    the cause."""
    figures = {"untrimmed_mv": 1e3 * result["untrimmed"], "untrimmed_trip_mv": 1e3 * result["untrimmed_trip"],
               "trimmed_mv": 1e3 * result["trimmed"], "trip_mv": 1e3 * result["trip"],
               "set_mv": 1e3 * result["set"], "reset_mv": 1e3 * result["reset"],
               "trip_to_centre_mv": 1e3 * (result["trimmed"] - result["trip"]),
               "trim_code": result["code"], "step_mv": 1e3 * result["step"]}
    if result["step"] > 0:
        figures["half_steps"] = abs(result["trip"]) / result["step"]
    return figures


def figures(corner=None, folder=None):
    header, cells = ngspice.context(corner)
    folder = Path(folder or os.environ.get("SIGNOFF_DIR") or ROOT / "build/sim/rxbench/offset" / (corner or "tt"))
    session = Session(deck(header, cells), folder)
    try:
        receiver = Receiver(session, corner_vdd(header))
        calibration = receiver.calibrate()
        result = report(calibration)
        result["analyses"] = session.ops
    finally:
        session.close()
    if session.retried:
        print(f"{session.retried} operating points converged only from a fresh ngspice", file=sys.stderr)
    for note in calibration["notes"]:
        print(note, file=sys.stderr)
    return result


# DRIFT

def mismatch_header(header, seed):
    """A corner header with the kit's mismatch models drawn by seed, or as it is for seed 0."""
    if not seed:
        return header
    lines = [line + "_mismatch" if line.startswith(".lib") else line for line in header.splitlines()]
    return "\n".join(lines + [f".option seed={seed}"]) + "\n"


def drift_header(process, seed):
    """Corner header for the drift case: the process's mismatch models drawn by seed, trim at 1.26 V and -40 C."""
    header = corners.header({"ss": "ss_cold", "ff": "ff_cold", "tt": "tt"}[process])
    lines = []
    for line in header.splitlines():
        if line.startswith(".temp"):
            line = ".temp -40"
        elif line.startswith(".param vdd"):
            line = ".param vdd=1.26"
        lines.append(line)
    return mismatch_header("\n".join(lines) + "\n", seed)


def drift(process="ss", seed=1, folder=None):
    """Trim at 1.26 V and -40 C, read the offset in operation with the same code and sample at 1.14 V and 125 C."""
    folder = Path(folder or ROOT / "build/sim/rxbench/drift" / f"{process}_seed{seed}")
    session = Session(deck(drift_header(process, seed), ngspice.cells_netlist()), folder, "drift")
    try:
        receiver = Receiver(session, 1.26)
        trimmed = receiver.calibrate()
        for note in trimmed["notes"]:
            print(note, file=sys.stderr)
        receiver.condition(1.14, 125)
        hot_trip = receiver.offset(trimmed["code"])
        hot = threshold_centre(*receiver.thresholds(trimmed["code"], hot_trip))
    finally:
        session.close()
    cold = report(trimmed)
    return {"cold_untrimmed_mv": cold["untrimmed_mv"], "cold_trimmed_mv": cold["trimmed_mv"],
            "cold_trip_mv": cold["trip_mv"], "trim_code": cold["trim_code"], "cold_step_mv": cold["step_mv"],
            "hot_trimmed_mv": 1e3 * hot, "hot_trip_mv": 1e3 * hot_trip}


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=None, help="design run outside signoff")
    parser.add_argument("--out", default=None)
    parser.add_argument("--drift", default=None, metavar="PROCESS", help="trim cold at 1.26 V, read hot at 1.14 V")
    parser.add_argument("--seed", type=int, default=1, help="mismatch sample of the drift case, 0 for none")
    args = parser.parse_args(argv)
    if args.drift:
        result = drift(args.drift, args.seed, args.out)
    else:
        result = figures(args.corner, args.out)
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
