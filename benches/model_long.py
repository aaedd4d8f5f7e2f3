#!/usr/bin/env python3
import argparse
import contextlib
import io
import math
import os
import resource
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import charge, spectra, yield_run  # noqa: E402
from model.coefficients import read_table  # noqa: E402
from model.tones import tone_bin  # noqa: E402
from model_blocks import blocks  # noqa: E402
from spicerun import ROOT, BenchError, environment, main_guard  # noqa: E402

SEED = 1
CHECKS = ("ripple", "atten", "gain")


def child_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


# SPECTRA

def long_spectrum(parameters, branches, count=spectra.COUNT, seed=SEED):
    ladder = charge.Ladder(parameters, branches)
    fs = 1.0 / ladder.period_s
    tone_bin(spectra.TONE_HZ, fs, count)
    samples = charge.run(parameters, branches, lambda t: spectra.AMPLITUDE * np.sin(2 * math.pi * spectra.TONE_HZ * t),
                         periods=spectra.SETTLE + count, seed=seed, noise=True, ota_noise=True, ladder=ladder)
    if not np.all(np.isfinite(samples)):
        raise BenchError("the model's record is not finite")
    return spectra.analyse(samples[spectra.SETTLE:], fs, spectra.TONE_HZ), ladder.nonlinear


def run_spectra(parameters, branches, folder):
    started = time.process_time()
    found, nonlinear = long_spectrum(parameters, branches)
    seconds = time.process_time() - started
    if not nonlinear:
        raise BenchError("every gain curve of the parameter file is flat, so HD3 would read noise")
    for key in ("hd3_dbc", "sndr_db", "noise_uvrms", "tone_vpk"):
        print(f"{key} = {found[key]:.6g}")
    print(f"record_samples = {spectra.COUNT}")
    print(f"spectra_cpu_s = {seconds:.1f}")
    title = f"model at {parameters['corner']}: 1 Vpp at 100 kHz, {spectra.COUNT} samples, kT/C and OTA noise"
    # The plot's own "plot = path" line is kept out of the figures.
    with contextlib.redirect_stdout(io.StringIO()):
        spectra.plot(found, folder / "spectrum.png", title)
    if not (folder / "spectrum.png").is_file():
        raise BenchError("no spectrum plot was written")


# YIELD

def summary(found):
    """Fraction of samples that meet each check and all of them, and the gain sigma at 300 kHz."""
    if len(found) < 2:
        raise BenchError("a yield needs at least two samples")
    passed = [yield_run.meets(each) for each in found]
    result = {f"yield_{key}": float(np.mean([each[key] for each in passed])) for key in CHECKS}
    result["yield_all"] = float(np.mean([all(each.values()) for each in passed]))
    gain300 = np.array([each["gain300_db"] for each in found])
    result["gain300_sigma_db"] = float(gain300.std(ddof=1))
    result["samples"] = len(found)
    return result


def run_yield(parameters, branches, samples=yield_run.SAMPLES):
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise BenchError("PDK_ROOT is not set")
    corner = yield_run.cap_corner(parameters["corner"])
    spread, growth = yield_run.kit_figures(pdk_root, corner)
    width, length = yield_run.unit_size_um()
    sigma = spread / math.sqrt((width + growth * 1e6) * (length + growth * 1e6))

    started = time.process_time()
    grid = yield_run.frequency_grid()
    nominal = yield_run.sample_figures(parameters, branches, grid)
    generator = np.random.default_rng(SEED)
    found = [yield_run.sample_figures(yield_run.mismatched(parameters, branches, sigma, generator), branches, grid)
             for _ in range(samples)]
    seconds = time.process_time() - started

    print(f"unit_sigma_pct = {100 * sigma:.5g}")
    for key, value in nominal.items():
        print(f"nominal_{key} = {value:.6g}")
    for key, value in summary(found).items():
        print(f"{key} = {value:.6g}")
    print(f"yield_cpu_s = {seconds:.1f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Long model records on the parameters of this corner's block benches.")
    parser.add_argument("record", choices=("spectra", "yield"))
    args = parser.parse_args(argv)
    header, netlist, folder = environment()
    branches = read_table(ROOT / "model/branches.csv")

    before = child_seconds()
    parameters, _ = blocks(folder, header, netlist, branches)
    print(f"blocks_cpu_s = {child_seconds() - before:.1f}")

    if args.record == "spectra":
        run_spectra(parameters, branches, folder)
    else:
        run_yield(parameters, branches)
    return 0


if __name__ == "__main__":
    main_guard(main)
