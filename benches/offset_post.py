#!/usr/bin/env python3
"""Mean of 16 sampled differential outputs with the input shorted, in mV."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model.tones import OUTPUT_DELAY, ToneError, falling_edges, read_wrdata, sample_at, take_record  # noqa: E402

FS = 8e6
START_S = 6e-6
# Two microseconds of samples. Over the 25 samples of the CI run of 8baa325, 16 read each sample's mean within
# 0.01 mV of 32 and the sigma within 0.001 mV, while a start before 6 us moved single samples by 0.07 mV or more.
COUNT = 16


def sampled_outputs(path):
    time, (clock, output) = read_wrdata(path, 2)
    edges = falling_edges(time, clock, (clock.max() + clock.min()) / 2)
    record = take_record(edges, START_S, COUNT, FS)
    return sample_at(time, output, record + OUTPUT_DELAY)


def main(argv):
    folder = Path(argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    samples = sampled_outputs(folder / "offset.dat")
    print(f"vos_mv = {samples.mean() * 1e3:.6g}")
    print(f"vos_spread_mv = {(samples.max() - samples.min()) * 1e3:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (ToneError, OSError, ValueError) as error:
        print(f"offset_post: error: {error}", file=sys.stderr)
        sys.exit(1)
