#!/usr/bin/env python3
"""Datasheet plots from the run folder of a whole `signoff run` of signoff/warlet.toml."""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import charge, parameters  # noqa: E402
from model.coefficients import read_table, response  # noqa: E402

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
COLOURS = {"tt": "black", "ss_hot": "tab:red", "ss_cold": "tab:blue", "ff_cold": "tab:green"}
GAIN = re.compile(r"^gain_([\d.]+)k_db\s*=\s*(\S+)\s*$", re.M)
FIGURE = re.compile(r"^(\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$", re.M)
OTA_TERMS = ("ota1_uvrms", "ota2_uvrms", "ota3_uvrms")
KTC_TERMS = ("cin_direct_uvrms", "cin_float_uvrms", "cterm1_uvrms", "ci2_1_uvrms", "cl2_1_uvrms", "cl2_3_uvrms",
             "ci2_3_uvrms", "cterm3_uvrms")


class FigureError(Exception):
    pass


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FigureError(f"cannot read {path}: {error}") from None


def tone_gains(run, corner):
    """Gain of every tone of the response bench at one corner, (kHz, dB) ascending."""
    found = sorted((float(khz), float(db)) for khz, db in GAIN.findall(read_text(run / f"spec/response/{corner}/post.log")))
    if len(found) < 20:
        raise FigureError(f"response at {corner}: {len(found)} tone gains, expected at least 20")
    return np.array(found)


def figures(path):
    return {name: float(value) for name, value in FIGURE.findall(read_text(path))}


def model_curve(run, corner, branches, frequencies):
    chosen = parameters.load(run / f"spec/model_agree/{corner}/parameters.json", branches)
    return 20 * np.log10(np.abs(charge.linear_response(chosen, branches, frequencies)))


# PLOTS

def response_plot(run, branches, pyplot, path):
    frequencies = np.geomspace(10e3, 3.99e6, 600)
    figure, axes = pyplot.subplots(figsize=(6.4, 3.6))
    axes.plot(frequencies / 1e3, model_curve(run, "tt", branches, frequencies), color="black", linewidth=1.0,
              label="model, tt")
    for corner in CORNERS:
        tones = tone_gains(run, corner)
        axes.plot(tones[:, 0], tones[:, 1], "o", markersize=3, color=COLOURS[corner], label=f"transistors, {corner}")
    axes.set_xscale("log")
    axes.set_ylim(-70, 5)
    axes.set_xlabel("frequency (kHz)")
    axes.set_ylabel("gain (dB)")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, loc="lower left")
    figure.tight_layout()
    figure.savefig(path, dpi=100)


def passband_plot(run, branches, pyplot, path):
    frequencies = np.linspace(10e3, 420e3, 300)
    figure, axes = pyplot.subplots(figsize=(6.4, 3.6))
    axes.plot(frequencies / 1e3, 20 * np.log10(np.abs(response(branches, frequencies)[:, 2])), color="grey",
              linestyle=":", linewidth=1.0, label="branch table")
    for corner in CORNERS:
        axes.plot(frequencies / 1e3, model_curve(run, corner, branches, frequencies), color=COLOURS[corner],
                  linewidth=0.8, label=f"model, {corner}")
        tones = tone_gains(run, corner)
        inband = tones[tones[:, 0] <= 400]
        axes.plot(inband[:, 0], inband[:, 1], "o", markersize=3, color=COLOURS[corner])
    axes.set_xlabel("frequency (kHz)")
    axes.set_ylabel("gain (dB)")
    axes.set_title("lines: model, dots: transistors", fontsize=8)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7, loc="lower left")
    figure.tight_layout()
    figure.savefig(path, dpi=100)


def noise_plot(run, pyplot, path):
    figure, axes = pyplot.subplots(figsize=(6.4, 3.6))
    names = [name.removesuffix("_uvrms") for name in OTA_TERMS + KTC_TERMS]
    width = 0.4
    for offset, corner in ((-width / 2, "tt"), (width / 2, "ss_hot")):
        found = figures(run / f"spec/noise/{corner}/command.log")
        missing = [name for name in OTA_TERMS + KTC_TERMS + ("total_uvrms",) if name not in found]
        if missing:
            raise FigureError(f"noise at {corner}: no {', '.join(missing)}")
        values = [found[name] for name in OTA_TERMS + KTC_TERMS]
        axes.bar(np.arange(len(names)) + offset, values, width,
                 label=f"{corner}, total {found['total_uvrms']:.1f} uVrms", color=COLOURS[corner])
    axes.set_xticks(np.arange(len(names)), names, rotation=45, ha="right", fontsize=7)
    axes.set_ylabel("in-band output noise (uVrms)")
    axes.set_title("estimate: OTA .noise in the phase networks, computed kT/C of each branch", fontsize=8)
    axes.legend(fontsize=7)
    axes.grid(True, axis="y", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=100)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", default=str(ROOT / "build/signoff/warlet"), help="run folder of signoff/warlet.toml")
    parser.add_argument("--out", default=str(ROOT / "doc"))
    args = parser.parse_args(argv)
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    run, out = Path(args.run), Path(args.out)
    branches = read_table(ROOT / "model/branches.csv")
    response_plot(run, branches, pyplot, out / "response.png")
    passband_plot(run, branches, pyplot, out / "passband.png")
    noise_plot(run, pyplot, out / "noise.png")
    for name in ("response.png", "passband.png", "noise.png"):
        print(f"wrote {out / name}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (FigureError, parameters.ParameterError) as error:
        print(f"datasheet_figures: error: {error}", file=sys.stderr)
        sys.exit(1)
