import math
from pathlib import Path

import numpy as np


# .tones file, one entry a line, '#' starts a comment:
#   fs <clock Hz>                 required
#   start <s>                     required, record begins at the first falling edge at or after this time
#   count <samples>               required
#   delay <s>                     optional, sample instant after the edge (before it if negative), default 1e-9
#   vdd <V>                       optional, clock threshold is vdd/2; without it, the middle of the clock's swing
#   tone <Hz> <V diff peak> [deg] one or more, phase of a sine at t = 0 as in ngspice sin()
DEFAULT_DELAY = 1e-9
# The benches read outp and outn just before smp falls. After the edge the ADC's own take switch kicks the
# outputs with a signal-dependent charge, which is the ADC's error and not the filter's.
OUTPUT_DELAY = -0.5e-9
DEFAULT_VDD = None
BIN_TOLERANCE = 1e-6
PERIOD_TOLERANCE = 0.01  # relative spread allowed between falling edges
START_TOLERANCE = 1e-6  # of a clock period, so an edge printed exactly at start is kept


class ToneError(Exception):
    pass


# FILE READING

def read_columns(path, columns):
    path = Path(path)
    if not path.is_file():
        raise ToneError(f"{path}: missing file")
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != columns:
                raise ToneError(f"{path}:{number}: expected {columns} columns, found {len(fields)}")
            try:
                values = [float(field) for field in fields]
            except ValueError:
                raise ToneError(f"{path}:{number}: non-numeric token in '{line.strip()}'") from None
            if not all(math.isfinite(value) for value in values):
                raise ToneError(f"{path}:{number}: non-finite value in '{line.strip()}'")
            rows.append(values)
    if len(rows) < 2:
        raise ToneError(f"{path}: fewer than two data rows")
    return np.array(rows)


def read_wrdata(path, vectors):
    # wrdata writes a "time value" column pair for every vector
    data = read_columns(path, 2 * vectors)
    time = data[:, 0]
    for index in range(1, vectors):
        if not np.allclose(data[:, 2 * index], time, rtol=1e-6, atol=0.0):
            raise ToneError(f"{path}: time column {2 * index + 1} differs from column 1")
    steps = np.diff(time)
    if np.any(steps <= 0):
        row = int(np.argmax(steps <= 0)) + 2
        raise ToneError(f"{path}: time does not increase at data row {row}")
    return time, [data[:, 2 * index + 1] for index in range(vectors)]


def read_tones(path):
    path = Path(path)
    if not path.is_file():
        raise ToneError(f"{path}: missing file")
    setup = {"delay": DEFAULT_DELAY, "vdd": DEFAULT_VDD, "tones": []}
    seen = set()
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split("#", 1)[0].split()
            if not fields:
                continue
            key, arguments = fields[0].lower(), fields[1:]
            try:
                values = [float(argument) for argument in arguments]
            except ValueError:
                raise ToneError(f"{path}:{number}: non-numeric token in '{line.strip()}'") from None
            if not all(math.isfinite(value) for value in values):
                raise ToneError(f"{path}:{number}: non-finite value in '{line.strip()}'")

            if key == "tone":
                if len(values) not in (2, 3):
                    raise ToneError(f"{path}:{number}: tone needs frequency, amplitude and optional phase")
                frequency, amplitude = values[0], values[1]
                phase = values[2] if len(values) == 3 else 0.0
                if frequency <= 0 or amplitude == 0:
                    raise ToneError(f"{path}:{number}: tone frequency and amplitude must be non-zero")
                setup["tones"].append((frequency, amplitude, phase))
                continue

            if key not in ("fs", "start", "count", "delay", "vdd"):
                raise ToneError(f"{path}:{number}: unknown entry '{fields[0]}'")
            if key in seen:
                raise ToneError(f"{path}:{number}: '{key}' given twice")
            if len(values) != 1:
                raise ToneError(f"{path}:{number}: '{key}' takes one value")
            seen.add(key)
            setup[key] = values[0]

    for key in ("fs", "start", "count"):
        if key not in seen:
            raise ToneError(f"{path}: '{key}' is missing")
    if setup["fs"] <= 0 or (setup["vdd"] is not None and setup["vdd"] <= 0):
        raise ToneError(f"{path}: fs and vdd must be positive")
    if abs(setup["delay"]) >= 0.5 / setup["fs"]:
        raise ToneError(f"{path}: delay must lie within half a clock period of the edge")
    count = setup["count"]
    if count != int(count) or count < 2:
        raise ToneError(f"{path}: count must be an integer of at least 2")
    setup["count"] = int(count)
    if not setup["tones"]:
        raise ToneError(f"{path}: no tone given")
    frequencies = [tone[0] for tone in setup["tones"]]
    if len(set(frequencies)) != len(frequencies):
        raise ToneError(f"{path}: a tone frequency is listed twice")
    return setup


def write_tones(path, fs, start, count, tones, delay=DEFAULT_DELAY, vdd=DEFAULT_VDD):
    lines = [f"fs {fs:.10g}", f"start {start:.10g}", f"count {int(count)}", f"delay {delay:.10g}"]
    if vdd is not None:
        lines.append(f"vdd {vdd:.10g}")
    for tone in tones:
        frequency, amplitude = tone[0], tone[1]
        phase = tone[2] if len(tone) > 2 else 0.0
        lines.append(f"tone {frequency:.10g} {amplitude:.10g} {phase:.10g}")
    Path(path).write_text("\n".join(lines) + "\n")


# STIMULUS

def multitone(inband, stopband=()):
    # Newman phases over the in-band tones keep the crest factor low
    count = len(inband)
    tones = []
    for index, (frequency, amplitude) in enumerate(inband):
        phase = math.degrees(math.pi * index * index / count) % 360.0
        tones.append((frequency, amplitude, phase))
    for frequency, amplitude in stopband:
        tones.append((frequency, amplitude, 0.0))
    return tones


# EDGES AND SAMPLING

def falling_edges(time, clock, threshold):
    above = clock > threshold
    index = np.nonzero(above[:-1] & ~above[1:])[0]
    if index.size == 0:
        raise ToneError(f"clock never falls through {threshold:g} V")
    before, after = clock[index], clock[index + 1]
    fraction = (before - threshold) / (before - after)
    return time[index] + fraction * (time[index + 1] - time[index])


def sample_at(time, signal, instants):
    instants = np.asarray(instants, dtype=float)
    if instants.size and (instants[0] < time[0] or instants[-1] > time[-1]):
        raise ToneError("sample instant lies outside the simulated time")
    return np.interp(instants, time, signal)


def take_record(edges, start, count, fs):
    period = 1.0 / fs
    record = edges[edges >= start - START_TOLERANCE * period][:count]
    if record.size < count:
        raise ToneError(f"record truncated: {record.size} of {count} clock edges after {start:g} s")
    spacing = np.diff(record)
    if np.any(np.abs(spacing - period) > PERIOD_TOLERANCE * period):
        raise ToneError(f"falling edges are not spaced 1/fs = {period:g} s apart")
    return record


# TONE MEASUREMENT

def tone_bin(frequency, fs, count):
    exact = frequency * count / fs
    bin_index = round(exact)
    if abs(exact - bin_index) > BIN_TOLERANCE:
        raise ToneError(f"tone {frequency:g} Hz is off bin ({exact:.9g}) for {count} samples at {fs:g} Hz")
    if not 0 < bin_index < count / 2:
        raise ToneError(f"tone {frequency:g} Hz falls at bin {bin_index}, outside 1 to {count // 2 - 1}")
    return bin_index


def measure_tone(samples, frequency, fs, first_instant=0.0):
    # Phase is that of a sine at t = 0, with the record's first edge taken as its time stamp.
    count = len(samples)
    bin_index = tone_bin(frequency, fs, count)
    kernel = np.exp(-2j * np.pi * bin_index * np.arange(count) / count)
    spectrum = np.dot(samples, kernel)
    amplitude = 2.0 * abs(spectrum) / count
    phase = np.angle(spectrum) + np.pi / 2 - 2 * np.pi * frequency * first_instant
    phase_deg = (math.degrees(phase) + 180.0) % 360.0 - 180.0
    return amplitude, phase_deg


# BENCH RECORD

def load_record(folder, stem):
    folder = Path(folder)
    setup = read_tones(folder / f"{stem}.tones")
    time, (clock, output) = read_wrdata(folder / f"{stem}.dat", 2)
    # The corner's supply sets the clock's swing, so the threshold is taken from the waveform unless given.
    threshold = setup["vdd"] / 2 if setup["vdd"] is not None else (clock.max() + clock.min()) / 2
    edges = falling_edges(time, clock, threshold)
    record = take_record(edges, setup["start"], setup["count"], setup["fs"])
    samples = sample_at(time, output, record + setup["delay"])
    return setup, samples, record[0]
