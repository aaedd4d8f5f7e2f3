#!/usr/bin/env python3
"""Output offset of the whole filter for a known input offset of OTA 1, against the DC gain of the charge equations."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import charge, parameters  # noqa: E402
from model.coefficients import read_table  # noqa: E402
from model.tones import ToneError  # noqa: E402
from model_blocks import array_capacitances, array_deck, loads, node_capacitances  # noqa: E402
from offset_post import COUNT, FS, START_S, sampled_outputs  # noqa: E402
from spicerun import ROOT, BenchError, environment, main_guard, preamble, run  # noqa: E402

SHIFT_V = 2e-3
# The run ends 0.1 us after the record that offset_post reads, as the offset bench's deck does.
STOP_US = (START_S + COUNT / FS) * 1e6 + 0.1
OTA_LINE = "xota vdd vss sn sp outp outn cmfb vbn vbnc vbp vbpc warlet_ota1"


def shifted_integrator(text, shift):
    """Integrator 1 with a source in series with its OTA's inp gate, as a threshold shift of that input device."""
    if text.count(OTA_LINE) != 1:
        raise BenchError(f"warlet_int1 has no line '{OTA_LINE}'")
    return text.replace(OTA_LINE, OTA_LINE.replace(" sn sp ", " shifted_sn sp ") + f"\nvshift sn shifted_sn dc {shift:.6g}")


def deck(header, netlist, integrator):
    lines = [preamble("* Warlet offset with a known input offset on OTA 1", header, netlist, parents=False).rstrip()]
    lines += [f'.include "{ROOT / name}"' for name in ("cells/warlet_core.spice", "cells/warlet_int2.spice", "cells/warlet_int3.spice")]
    lines += [f'.include "{integrator}"', f'.include "{ROOT / "benches/harness.inc"}"', ".options klu",
              "vinputp inp_source 0 {vdd/2}", "vinputn inn_source 0 {vdd/2}",
              f".tran 2.5n {STOP_US:.4g}u",
              ".control", "save v(smp) v(outp) v(outn)", "run", "let vout = v(outp) - v(outn)",
              "wrdata offset.dat v(smp) vout", ".endc"]
    return "\n".join(lines) + "\n"


def model_gain(folder, header, netlist, branches):
    """OTA 1's offset gain in the charge model, with the array's branches and the summing nodes' and grounded
    tops' capacitances from their block decks. The OTAs stay ideal, because their gain moves the offset gain by
    under 0.1 %."""
    halves, stray = array_capacitances(run(folder, "array", array_deck(branches, header, netlist)), branches)
    _, node = loads(folder, branches, header, netlist)
    chosen = parameters.ideal(branches)
    chosen["branches"] = halves
    chosen.update(node_capacitances(stray, node))
    return charge.offset_gains(chosen, branches)[0]


def main():
    header, netlist, folder = environment()
    branches = read_table(ROOT / "model/branches.csv")
    source = (ROOT / "cells/warlet_int1.spice").read_text()
    means = {}
    for sign, tag in ((1, "plus"), (-1, "minus")):
        run_folder = folder / tag
        run_folder.mkdir(exist_ok=True)
        integrator = run_folder / "warlet_int1_shifted.spice"
        integrator.write_text(shifted_integrator(source, sign * SHIFT_V))
        run(run_folder, "offset", deck(header, netlist, integrator))
        try:
            means[sign] = sampled_outputs(run_folder / "offset.dat").mean()
        except (ToneError, OSError, ValueError) as error:
            raise BenchError(f"{tag}: {error}") from None
        print(f"vos_{tag}_mv = {means[sign] * 1e3:.6g}")

    # The source lowers the OTA's inp gate, which the model's sign convention counts as an offset of -shift.
    measured = (means[1] - means[-1]) / (2 * SHIFT_V)
    expected = -model_gain(folder, header, netlist, branches)
    print(f"offset_gain_ota1_measured = {measured:.6g}")
    print(f"offset_gain_ota1_expected = {expected:.6g}")
    print(f"offset_gain_ota1_ratio = {measured / expected:.6g}")
    return 0


if __name__ == "__main__":
    main_guard(main)
