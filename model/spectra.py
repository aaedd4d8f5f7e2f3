import argparse
import math
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import charge, parameters  # noqa: E402
from model.coefficients import read_table  # noqa: E402
from model.tones import tone_bin  # noqa: E402

TONE_HZ = 100e3
AMPLITUDE = 0.5             # differential peak, 1 Vpp
COUNT = 65600               # 2^16 rounded up to whole periods of the tone (820 of 80 samples)
SETTLE = 200
BAND_HZ = (20e3, 400e3)
HARMONICS = 5


def folded_bin(index, count):
    index %= count
    return count - index if index > count // 2 else index


def analyse(samples, fs, frequency):
    """HD3, SNDR over 0 to fs/2 (DC left out) and in-band noise from the one-sided spectrum of an exact-bin record."""
    count = len(samples)
    tone = tone_bin(frequency, fs, count)
    power = 2 * np.abs(np.fft.rfft(samples)) ** 2 / count**2          # sine of amplitude a reads a^2/2 in its bin
    power[0] = 0.0
    if count % 2 == 0:
        power[-1] /= 2
    signal = power[tone]
    harmonics = {h: folded_bin(h * tone, count) for h in range(2, HARMONICS + 1)}

    frequencies = np.arange(len(power)) * fs / count
    band = (frequencies >= BAND_HZ[0]) & (frequencies <= BAND_HZ[1])
    kept = band.copy()
    kept[[tone, *harmonics.values()]] = False
    # The removed bins get the mean density of the rest of the band.
    inband = power[kept].sum() * band.sum() / kept.sum()
    return {"tone_vpk": math.sqrt(2 * signal), "hd3_dbc": 10 * math.log10(power[harmonics[3]] / signal),
            "sndr_db": 10 * math.log10(signal / (power.sum() - signal)), "noise_uvrms": math.sqrt(inband) * 1e6,
            "power": power, "frequencies": frequencies}


def plot(found, path, title):
    try:
        import matplotlib
        matplotlib.use("Agg")
        from matplotlib import pyplot
    except ImportError:
        print("matplotlib is not installed, no plot written")
        return
    figure, axes = pyplot.subplots(figsize=(7, 3.6))
    reference = found["power"].max()
    axes.plot(found["frequencies"] / 1e3, 10 * np.log10(found["power"] / reference + 1e-30), linewidth=0.6)
    axes.set_xscale("log")
    axes.set_xlim(found["frequencies"][1] / 1e3, found["frequencies"][-1] / 1e3)
    axes.set_ylim(-160, 5)
    axes.set_xlabel("frequency (kHz)")
    axes.set_ylabel("dB below the tone")
    axes.set_title(title, fontsize=9)
    axes.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=110)
    print(f"plot = {path}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Long output spectrum of the charge model with kT/C and OTA noise.")
    parser.add_argument("parameters", nargs="?", help="parameter file (JSON)")
    parser.add_argument("--ideal", action="store_true", help="ideal parameters instead of a file")
    parser.add_argument("--table", default=str(ROOT / "model/branches.csv"))
    parser.add_argument("--count", type=int, default=COUNT)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--png", default=str(ROOT / "build/model/spectrum.png"))
    args = parser.parse_args(argv)
    if bool(args.parameters) == args.ideal:
        parser.error("give a parameter file or --ideal")
    if args.count < 2**16:
        parser.error("the record needs at least 2^16 samples")

    branches = read_table(args.table)
    chosen = parameters.ideal(branches) if args.ideal else parameters.load(args.parameters, branches)
    ladder = charge.Ladder(chosen, branches)
    fs = 1.0 / ladder.period_s
    tone_bin(TONE_HZ, fs, args.count)

    started = time.process_time()
    samples = charge.run(chosen, branches, lambda t: AMPLITUDE * np.sin(2 * math.pi * TONE_HZ * t),
                         periods=SETTLE + args.count, seed=args.seed, noise=True, ota_noise=True, ladder=ladder)
    found = analyse(samples[SETTLE:], fs, TONE_HZ)
    seconds = time.process_time() - started

    name = "ideal" if args.ideal else Path(args.parameters).name
    print(f"parameters = {name} (corner {chosen['corner']}, {chosen['temp_c']:g} C)")
    print(f"record = {args.count} samples, seed {args.seed}, {seconds:.1f} s")
    if not ladder.nonlinear:
        print("note: every gain curve is flat, so HD3 reads the noise in its bin")
    for key in ("tone_vpk", "hd3_dbc", "sndr_db", "noise_uvrms"):
        print(f"{key} = {found[key]:.4g}")
    plot(found, args.png, f"{name}: 1 Vpp at 100 kHz, {args.count} samples, kT/C and OTA noise")
    return 0


if __name__ == "__main__":
    sys.exit(main())
