#!/usr/bin/env python3
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import charge  # noqa: E402
from model.coefficients import read_table  # noqa: E402
from model.tones import OUTPUT_DELAY, ToneError, load_record, measure_tone, write_tones  # noqa: E402
from model_blocks import blocks  # noqa: E402
from spicerun import ROOT, BenchError, environment, main_guard, preamble, run  # noqa: E402
from stimulus import FS, source_lines  # noqa: E402

TONES = [(100e3, 0.1, 0.0), (300e3, 0.1, 90.0)]
START_S = 8e-6
COUNT = 80                   # periods, so both tones sit on exact bins
MARGIN_S = 0.2e-6


def filter_deck(header, netlist):
    stop = START_S + COUNT / FS + MARGIN_S
    lines = [preamble("* whole filter, two tones", header, netlist).rstrip(),
             f'.include "{ROOT / "benches/harness.inc"}"',
             *source_lines("in", TONES),
             ".options klu",
             f".tran 2.5n {stop * 1e6:.4g}u",
             ".control",
             "save v(smp) v(outp) v(outn)",
             "run",
             "let vout = v(outp) - v(outn)",
             "wrdata agree.dat v(smp) vout",
             ".endc"]
    return "\n".join(lines) + "\n"


def tone_gains(samples, setup, first_instant):
    found = {}
    for frequency, amplitude, _ in setup["tones"]:
        measured, _ = measure_tone(samples, frequency, setup["fs"], first_instant)
        if not measured > 0:
            raise BenchError(f"no output at {frequency:g} Hz")
        found[frequency] = 20 * math.log10(measured / abs(amplitude))
    return found


def sample_error(model, transistor):
    """Rms difference of two records of the same instants, in percent of the transistor record's rms."""
    model, transistor = np.asarray(model, float), np.asarray(transistor, float)
    if model.shape != transistor.shape or model.size < 2:
        raise BenchError(f"records of {model.size} and {transistor.size} samples")
    scale = math.sqrt(np.mean(transistor ** 2))
    if not scale > 0:
        raise BenchError("the transistor record is empty")
    return 100 * math.sqrt(np.mean((model - transistor) ** 2)) / scale


def main():
    header, netlist, folder = environment()
    branches = read_table(ROOT / "model/branches.csv")
    # The gains need no noise, so the noise decks are left out here as in model_mc.
    parameters, _ = blocks(folder, header, netlist, branches, noise=False)

    # TRANSISTORS
    write_tones(folder / "agree.tones", FS, START_S, COUNT, TONES, delay=OUTPUT_DELAY)
    run(folder, "agree", filter_deck(header, netlist), minutes=30)
    try:
        setup, samples, first_instant = load_record(folder, "agree")
    except ToneError as error:
        raise BenchError(f"agree record: {error}") from None
    transistor = tone_gains(samples, setup, first_instant)

    # MODEL ON THE SAME RECORD
    modelled = charge.record(parameters, branches, setup, first_instant)
    model = tone_gains(modelled, setup, first_instant)
    offsets = charge.offset_gains(parameters, branches)

    for frequency in (100e3, 300e3):
        tag = f"{frequency / 1e3:g}"
        print(f"model_gain{tag}_db = {model[frequency]:.6g}")
        print(f"transistor_gain{tag}_db = {transistor[frequency]:.6g}")
    for frequency in (100e3, 300e3):
        print(f"error{frequency / 1e3:g}_db = {abs(model[frequency] - transistor[frequency]):.6g}")
    print(f"sample_error_pct = {sample_error(modelled, samples):.4g}")
    for k, gain in enumerate(offsets, 1):
        print(f"offset_gain_ota{k} = {gain:.6g}")
    return 0


if __name__ == "__main__":
    main_guard(main)
