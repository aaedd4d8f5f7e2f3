#!/usr/bin/env python3
import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model.tones import ToneError, load_record, measure_tone  # noqa: E402


def main(argv):
    folder = Path(argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    setup, samples, first_instant = load_record(folder, "hd3")
    if len(setup["tones"]) != 1:
        raise ToneError(f"hd3.tones must hold exactly one tone, found {len(setup['tones'])}")
    frequency = setup["tones"][0][0]

    # HARMONICS AGAINST THE OUTPUT FUNDAMENTAL
    fundamental, _ = measure_tone(samples, frequency, setup["fs"], first_instant)
    if fundamental == 0:
        raise ToneError(f"no output fundamental at {frequency:g} Hz")
    second, _ = measure_tone(samples, 2 * frequency, setup["fs"], first_instant)
    third, _ = measure_tone(samples, 3 * frequency, setup["fs"], first_instant)

    results = [
        ("hd3_dbc", 20 * math.log10(third / fundamental)),
        ("hd2_dbc", 20 * math.log10(second / fundamental)),
        ("fund_vpk", fundamental),
    ]
    for name, value in results:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (ToneError, OSError, ValueError) as error:
        print(f"hd3_post: error: {error}", file=sys.stderr)
        sys.exit(1)
