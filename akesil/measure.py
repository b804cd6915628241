from pathlib import Path

import numpy as np

# Alignments compared at once in compare(), to bound memory on long runs
ALIGNMENT_BLOCK = 1 << 22


# INPUT CHECKS

def _waveform(time, value, what="waveform"):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or value.ndim != 1 or time.size != value.size:
        raise ValueError(f"{what}: time and value must be 1-D arrays of equal length")
    if time.size < 2:
        raise ValueError(f"{what}: fewer than two points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise ValueError(f"{what}: non-finite sample")
    if np.any(np.diff(time) < 0):
        raise ValueError(f"{what}: time goes backwards")
    return time, value


def _bits(bits, what):
    array = np.asarray(bits)
    if array.ndim != 1 or array.size == 0:
        raise ValueError(f"{what}: expected a non-empty 1-D bit sequence")
    if array.dtype.kind not in "biuf" or not np.all((array == 0) | (array == 1)):
        raise ValueError(f"{what}: bits must be 0 or 1")
    return array.astype(np.int8)


def _positive_count(number, what):
    if isinstance(number, bool) or int(number) != number or number <= 0:
        raise ValueError(f"{what} must be a positive whole number, got {number!r}")
    return int(number)


# WAVEFORM FILES

def read_wrdata(path, names):
    """Vectors of an ngspice wrdata file as {name: (time, value)}.

    The file has a time and a value column for each vector, in the order of
    names. A header line from wr_vecnames is accepted only if it names the
    same vectors in the same order."""
    names = list(names)
    if not names or len(set(names)) != len(names):
        raise ValueError(f"vector names must be given once each, got {names}")
    path = Path(path)
    width = 2 * len(names)
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != width:
            raise ValueError(f"{path}:{number}: {len(fields)} columns, expected {width} for {len(names)} vectors")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            if rows or number > 1 or not _header_matches(fields, names):
                raise ValueError(f"{path}:{number}: not a line of numbers: {line.strip()[:80]}") from None
    if not rows:
        raise ValueError(f"{path}: no data")

    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: non-finite value")
    time = data[:, 0]
    for index in range(len(names)):
        if not np.array_equal(data[:, 2 * index], time):
            raise ValueError(f"{path}: time column of {names[index]} differs from the first, "
                             "so the file does not hold these vectors in pairs")
    if np.any(np.diff(time) < 0):
        raise ValueError(f"{path}: time goes backwards, so the file holds more than one sweep")
    return {name: (time.copy(), data[:, 2 * index + 1].copy()) for index, name in enumerate(names)}


def _header_matches(fields, names):
    scales = {field.lower() for field in fields[0::2]}
    return len(scales) == 1 and [field.lower() for field in fields[1::2]] == [name.lower() for name in names]


# PATTERN

def prbs7(count, seed=0x7F):
    """PRBS7 bits from x^7 + x^6 + 1, b[n] = b[n-6] xor b[n-7].

    The seed holds the seven bits before the first one, the latest in bit 0,
    so prbs7(n, seed) continues a stream whose last seven bits read as seed."""
    if isinstance(count, bool) or int(count) != count or count < 0:
        raise ValueError(f"count must be a whole number >= 0, got {count!r}")
    if isinstance(seed, bool) or int(seed) != seed or not 1 <= seed <= 0x7F:
        raise ValueError(f"seed must be a non-zero 7-bit value, got {seed!r}")
    state = int(seed)
    bits = []
    for _ in range(int(count)):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits.append(bit)
    return bits


# EDGES AND SAMPLES

def crossings(time, value, level):
    """Times where value crosses level, linearly interpolated, and their directions.

    A run of samples exactly at level is not a crossing unless the signal
    leaves on the other side, and the crossing is then placed at the first
    sample of the run."""
    time, value = _waveform(time, value)
    offset = value - level
    side = np.sign(offset)
    off_level = np.flatnonzero(side)
    if off_level.size < 2:
        return np.array([]), np.array([], dtype=int)

    changed = np.flatnonzero(side[off_level[1:]] != side[off_level[:-1]])
    before = off_level[changed]
    after = off_level[changed + 1]
    fraction = offset[before] / (offset[before] - offset[after])
    times = time[before] + fraction * (time[after] - time[before])
    touching = after > before + 1
    times[touching] = time[before[touching] + 1]
    return times, side[after].astype(int)


def sample(time, value, times, level):
    """Logic value (1 above level, else 0) at each of times, interpolated."""
    time, value = _waveform(time, value)
    times = np.atleast_1d(np.asarray(times, dtype=float))
    if times.ndim != 1 or times.size == 0 or not np.all(np.isfinite(times)):
        raise ValueError("no valid sampling times")
    if times.min() < time[0] or times.max() > time[-1]:
        raise ValueError(f"sampling times {times.min():g} to {times.max():g} s lie outside "
                         f"the waveform, {time[0]:g} to {time[-1]:g} s")
    return [int(level_value > level) for level_value in np.interp(times, time, value)]


# BIT COMPARISON

def compare(sent, received, min_bits, most_latency=None):
    """Errors of received against sent at the alignment with fewest errors.

    received must be a contiguous run of sent. Latency is the index in sent of
    the first received bit, the smallest one on a tie (PRBS7 repeats every 127
    bits). An inverted stream is not corrected and counts as errors.

    With most_latency, received is instead a sampled stream that runs on before
    and past the bits sent. Latency is then the index in received of the first
    bit sent, from 0 to most_latency, every bit sent is counted, and a bit sent
    that falls past the end of received is an error."""
    sent = _bits(sent, "sent")
    received = _bits(received, "received")
    min_bits = _positive_count(min_bits, "min_bits")
    if most_latency is not None:
        return _compare_within(sent, received, min_bits, most_latency)
    length = received.size
    if length < min_bits:
        raise ValueError(f"only {length} bits received, {min_bits} needed")
    if length > sent.size:
        raise ValueError(f"{length} bits received but only {sent.size} sent")

    windows = np.lib.stride_tricks.sliding_window_view(sent, length)
    block = max(1, ALIGNMENT_BLOCK // length)
    errors = np.concatenate([np.count_nonzero(windows[first:first + block] != received, axis=1)
                             for first in range(0, windows.shape[0], block)])
    latency = int(np.argmin(errors))
    return {"errors": int(errors[latency]), "bits": int(length), "latency": latency}


def _compare_within(sent, received, min_bits, most_latency):
    if isinstance(most_latency, bool) or int(most_latency) != most_latency or most_latency < 0:
        raise ValueError(f"most_latency must be a whole number of bits from 0, got {most_latency!r}")
    most_latency = int(most_latency)
    if received.size < min_bits:
        raise ValueError(f"only {received.size} bits received, {min_bits} needed")
    length = sent.size
    span = length + most_latency
    padded = np.full(span, -1, dtype=np.int8)
    padded[:min(span, received.size)] = received[:span]
    windows = np.lib.stride_tricks.sliding_window_view(padded, length)
    errors = np.count_nonzero(windows != sent, axis=1)
    latency = int(np.argmin(errors))
    return {"errors": int(errors[latency]), "bits": int(length), "latency": latency}


# RETIMING MARGIN

def margins(data_time, data_value, clock_time, clock_value, level, ui, edges="both"):
    """Worst setup and hold, in UI, of the sampling edges against the data transitions.

    Only clock edges from the first data transition to before the last one are
    used, so every edge has a transition on each side. Setup is the time from
    the latest transition at or before the edge, hold the time to the next
    transition after it."""
    if not ui > 0:
        raise ValueError(f"ui must be positive, got {ui!r}")
    kinds = {"rising": 1, "falling": -1, "both": 0}
    if edges not in kinds:
        raise ValueError(f"edges must be one of {', '.join(kinds)}, got {edges!r}")

    transitions, _ = crossings(data_time, data_value, level)
    if transitions.size == 0:
        raise ValueError("data never crosses the level")
    clock, direction = crossings(clock_time, clock_value, level)
    if kinds[edges]:
        clock = clock[direction == kinds[edges]]
    if clock.size == 0:
        raise ValueError(f"clock has no {edges} edges")

    inside = clock[(clock >= transitions[0]) & (clock < transitions[-1])]
    if inside.size == 0:
        raise ValueError(f"no {edges} clock edge lies between the first and last data transitions")
    previous = np.searchsorted(transitions, inside, side="right") - 1
    setup = inside - transitions[previous]
    hold = transitions[previous + 1] - inside
    worst_setup = int(np.argmin(setup))
    worst_hold = int(np.argmin(hold))
    return {
        "setup_ui": float(setup[worst_setup] / ui),
        "hold_ui": float(hold[worst_hold] / ui),
        "setup_at": float(inside[worst_setup]),
        "hold_at": float(inside[worst_hold]),
        "edges": int(inside.size),
        "transitions": int(transitions.size),
    }


# ENERGY

def energy_pj_per_bit(time, current, voltage, start, stop, bits):
    """Supply energy over [start, stop] divided by bits, in pJ.

    current is drawn from the supply as positive. An ngspice source current
    i(vdd) has the opposite sign, so pass its negative. A total that is not
    positive raises, because it means the sign is wrong."""
    time, current = _waveform(time, current, "current")
    voltage = np.asarray(voltage, dtype=float)
    if voltage.ndim == 0:
        voltage = np.full(time.shape, float(voltage))
    if voltage.shape != time.shape or not np.all(np.isfinite(voltage)):
        raise ValueError("voltage must be a number or an array matching time")
    bits = _positive_count(bits, "bits")
    if not start < stop:
        raise ValueError(f"empty window: start {start:g} s, stop {stop:g} s")
    if start < time[0] or stop > time[-1]:
        raise ValueError(f"window {start:g} to {stop:g} s lies outside the data, {time[0]:g} to {time[-1]:g} s")

    power = voltage * current
    inner = (time > start) & (time < stop)
    points = np.concatenate([[start], time[inner], [stop]])
    values = np.concatenate([[np.interp(start, time, power)], power[inner], [np.interp(stop, time, power)]])
    energy = float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(points)))
    if not energy > 0:
        raise ValueError(f"energy drawn is {energy:g} J, so the current has the wrong sign or is missing")
    return energy / bits * 1e12


# RECEIVED PULSE

def pulse_peaks(time, vdiff, events, window, sign):
    """Peak of vdiff in [event, event + window] for each event, in volts.

    sign is +1 or -1, one for all events or one per event. The peak is the
    maximum for +1 and the minimum for -1, with its sign kept, so a lobe of
    the wrong polarity shows up as a value of the wrong sign."""
    time, vdiff = _waveform(time, vdiff, "vdiff")
    events = np.atleast_1d(np.asarray(events, dtype=float))
    if events.ndim != 1 or events.size == 0 or not np.all(np.isfinite(events)):
        raise ValueError("no valid event times")
    signs = np.asarray(sign)
    if signs.ndim == 0:
        signs = np.full(events.shape, signs)
    if signs.shape != events.shape or not np.all((signs == 1) | (signs == -1)):
        raise ValueError("sign must be +1 or -1, one for all events or one per event")
    if not window > 0:
        raise ValueError(f"empty window of {window!r} s")

    peaks = []
    for event, polarity in zip(events, signs):
        stop = event + window
        if event < time[0] or stop > time[-1]:
            raise ValueError(f"window {event:g} to {stop:g} s lies outside the data, {time[0]:g} to {time[-1]:g} s")
        inner = (time >= event) & (time <= stop)
        if not inner.any():
            raise ValueError(f"no sample in the window at {event:g} s")
        values = np.concatenate([vdiff[inner], np.interp([event, stop], time, vdiff)])
        peaks.append(float(values.max() if polarity > 0 else values.min()))
    return peaks
