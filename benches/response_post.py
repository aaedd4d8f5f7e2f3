#!/usr/bin/env python3
import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model.tones import ToneError, load_record, measure_tone  # noqa: E402

INBAND_HZ = [20e3 * step for step in range(1, 21)]
REFERENCE_HZ = 100e3
STOPBAND_HZ = [1.4e6, 2.5e6]


def find_gain(gains, frequency):
    for tone_frequency, gain in gains:
        if math.isclose(tone_frequency, frequency, rel_tol=1e-9):
            return gain
    raise ToneError(f"no tone at {frequency:g} Hz in response.tones")


def summarize(gains):
    inband = [find_gain(gains, frequency) for frequency in INBAND_HZ]
    gain100 = find_gain(gains, REFERENCE_HZ)
    results = [
        ("gain100_db", gain100),
        ("ripple_db", max(inband) - min(inband)),
        ("atten1400_db", gain100 - find_gain(gains, STOPBAND_HZ[0])),
        ("atten2500_db", gain100 - find_gain(gains, STOPBAND_HZ[1])),
    ]
    results += [(f"gain_{frequency / 1e3:g}k_db", gain) for frequency, gain in gains]
    return results


def main(argv):
    folder = Path(argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    setup, samples, first_instant = load_record(folder, "response")

    # GAIN PER TONE
    gains = []
    for frequency, amplitude, _ in setup["tones"]:
        measured, _ = measure_tone(samples, frequency, setup["fs"], first_instant)
        if measured == 0:
            raise ToneError(f"no output at {frequency:g} Hz")
        gains.append((frequency, 20 * math.log10(measured / abs(amplitude))))

    for name, value in summarize(gains):
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (ToneError, OSError, ValueError) as error:
        print(f"response_post: error: {error}", file=sys.stderr)
        sys.exit(1)
