#!/usr/bin/env python3
"""Start-up time of the OTA output common modes and of ready, and the tone's gain once they have settled."""

import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model.tones import OUTPUT_DELAY, ToneError, falling_edges, measure_tone, read_wrdata, sample_at, take_record  # noqa: E402

FS = 8e6
BAND_V = 0.020
LEVEL = 0.5  # threshold of the bridge's 0 to 1 ready output
TONE_HZ = 100e3
TONE_V = 0.2
TONE_START_S = 8.3e-6
TONE_COUNT = 80
COLUMNS = ("smp", "cm1", "cm2", "cm3", "vout", "vcm", "ready", "int_clr")


def read_record(folder):
    time, columns = read_wrdata(Path(folder) / "startup.dat", len(COLUMNS))
    return time, dict(zip(COLUMNS, columns))


def settle_time(instants, common_modes, reference):
    """Last entry of every common mode into the band around its final value, which must itself lie within
    the band around vcm; None where a common mode never settles there."""
    latest = instants[0]
    for values in common_modes:
        final = values[-1]
        if abs(final - reference[-1]) > BAND_V:
            return None
        outside = np.nonzero(np.abs(values - final) > BAND_V)[0]
        if outside.size:
            if outside[-1] + 1 >= len(values):
                return None
            latest = max(latest, instants[outside[-1] + 1])
    return latest


def ready_time(time, ready):
    """First rise of ready through the bridge's threshold; ready must stay high from there on."""
    above = ready > LEVEL
    index = np.nonzero(~above[:-1] & above[1:])[0]
    if index.size == 0:
        raise ToneError("ready never rises")
    first = index[0]
    if not np.all(above[first + 1:]):
        raise ToneError("ready falls again after it has risen")
    fraction = (LEVEL - ready[first]) / (ready[first + 1] - ready[first])
    return time[first] + fraction * (time[first + 1] - time[first])


def main(argv):
    folder = Path(argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    time, wave = read_record(folder)
    clock = wave["smp"]
    late = time > time[-1] / 2
    edges = falling_edges(time, clock, (clock[late].max() + clock[late].min()) / 2)
    edges = edges[edges + OUTPUT_DELAY < time[-1]]
    instants = edges + OUTPUT_DELAY
    modes = [sample_at(time, wave[key], instants) for key in ("cm1", "cm2", "cm3")]
    reference = sample_at(time, wave["vcm"], instants)
    for index, values in enumerate(modes, 1):
        print(f"final_cm{index}_error_mv = {(values[-1] - reference[-1]) * 1e3:.4g}")

    settled = settle_time(instants, modes, reference)
    if settled is None:
        print("note: an OTA output common mode never settled within 20 mV of vcm", file=sys.stderr)
        settled = time[-1]
    print(f"settle_us = {settled * 1e6:.4g}")
    print(f"ready_us = {ready_time(time, wave['ready']) * 1e6:.4g}")

    record = take_record(edges, TONE_START_S, TONE_COUNT, FS)
    amplitude, _ = measure_tone(sample_at(time, wave["vout"], record + OUTPUT_DELAY), TONE_HZ, FS, record[0])
    if amplitude <= 0:
        raise ToneError("no output at the tone")
    print(f"tone_gain_db = {20 * math.log10(amplitude / TONE_V):.4g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (ToneError, OSError, ValueError) as error:
        print(f"startup_post: error: {error}", file=sys.stderr)
        sys.exit(1)
