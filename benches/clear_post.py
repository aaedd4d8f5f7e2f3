#!/usr/bin/env python3
"""Common-mode excursion, vcm current and tone gain across two clear requests through the sequencer."""

import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model.tones import OUTPUT_DELAY, ToneError, falling_edges, measure_tone, read_wrdata, sample_at, take_record  # noqa: E402

FS = 8e6
TONE_HZ = 100e3
TONE_COUNT = 80
LEVEL = 0.5  # threshold of the bridges' 0 to 1 outputs
CURRENT_FROM_S = 4e-6  # the wake-up clear, while the bias starts from zero supply, is the start-up bench's
COLUMNS = ("smp", "request", "int_clr", "ready", "cm1", "cm2", "cm3", "vcm", "vout", "vcm_current")

# RECORD TIMING, SET BY benches/clear.sp
BEFORE_START_S = 8.3e-6
AFTER_START_S = 24.2e-6


def rising(time, values, threshold):
    above = values > threshold
    index = np.nonzero(~above[:-1] & above[1:])[0]
    before, after = values[index], values[index + 1]
    fraction = (threshold - before) / (after - before)
    return time[index] + fraction * (time[index + 1] - time[index])


def cm_excursion(time, requests, ready_rises, modes, vcm):
    """Largest |CM - vcm| of any mode from each request to the next rise of ready."""
    if requests.size == 0:
        raise ToneError("no clear request in the record")
    worst = 0.0
    for request in requests:
        later = ready_rises[ready_rises > request]
        if later.size == 0:
            raise ToneError(f"ready never rises after the clear request at {request * 1e6:.3f} us")
        inside = (time >= request) & (time <= later[0])
        for values in modes:
            worst = max(worst, float(np.max(np.abs(values[inside] - vcm[inside]))))
    return worst


def period_means(time, current, edges):
    means = []
    for start, stop in zip(edges[:-1], edges[1:]):
        inside = (time > start) & (time < stop)
        grid = np.concatenate(([start], time[inside], [stop]))
        values = np.interp(grid, time, current)
        means.append(np.trapezoid(values, grid) / (stop - start))
    return np.array(means)


def clear_current(time, current, clear_level, edges):
    """Largest |mean current| over a clock period (falling edge to falling edge of smp) in which int_clr is
    high throughout."""
    high = clear_level > LEVEL
    windows = []
    for start, stop in zip(edges[:-1], edges[1:]):
        if start < CURRENT_FROM_S:
            continue
        span = (time >= start) & (time <= stop)
        ends = np.interp([start, stop], time, clear_level)
        if np.all(high[span]) and np.all(ends > LEVEL):
            windows.append((start, stop))
    if not windows:
        raise ToneError("int_clr is never high for a whole clock period")
    worst = 0.0
    for start, stop in windows:
        worst = max(worst, abs(float(period_means(time, current, np.array([start, stop]))[0])))
    return worst


def tone_amplitude(time, output, edges, start):
    record = take_record(edges, start, TONE_COUNT, FS)
    amplitude, _ = measure_tone(sample_at(time, output, record + OUTPUT_DELAY), TONE_HZ, FS, record[0])
    if amplitude <= 0:
        raise ToneError(f"no output at the tone in the record from {start * 1e6:.3f} us")
    return amplitude, record


def main(argv):
    folder = Path(argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    time, columns = read_wrdata(folder / "clear.dat", len(COLUMNS))
    wave = dict(zip(COLUMNS, columns))
    clock = wave["smp"]
    edges = falling_edges(time, clock, (clock.max() + clock.min()) / 2)
    request = wave["request"]
    requests = rising(time, request, (request.max() + request.min()) / 2)
    ready_rises = rising(time, wave["ready"], LEVEL)
    if requests.size != 2:
        raise ToneError(f"expected two clear requests, found {requests.size}")

    excursion = cm_excursion(time, requests, ready_rises, [wave["cm1"], wave["cm2"], wave["cm3"]], wave["vcm"])
    print(f"cm_excursion_mv = {excursion * 1e3:.4g}")

    current = clear_current(time, wave["vcm_current"], wave["int_clr"], edges)
    print(f"vcm_current_ua = {current * 1e6:.4g}")

    before, before_record = tone_amplitude(time, wave["vout"], edges, BEFORE_START_S)
    if before_record[-1] >= requests[0]:
        raise ToneError("the record before the clear runs into the first request")
    after, after_record = tone_amplitude(time, wave["vout"], edges, AFTER_START_S)
    final_ready = ready_rises[ready_rises > requests[-1]]
    if final_ready.size == 0 or after_record[0] <= final_ready[0]:
        raise ToneError("the record after the clear starts before ready rises")
    print(f"gain_change_db = {20 * math.log10(after / before):.4g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (ToneError, OSError, ValueError) as error:
        print(f"clear_post: error: {error}", file=sys.stderr)
        sys.exit(1)
