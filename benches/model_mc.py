#!/usr/bin/env python3
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import charge  # noqa: E402
from model.coefficients import read_table  # noqa: E402
from model_blocks import blocks  # noqa: E402
from spicerun import ROOT, environment, main_guard  # noqa: E402

FREQUENCY = 300e3


def main():
    header, netlist, folder = environment()
    branches = read_table(ROOT / "model/branches.csv")
    parameters, _ = blocks(folder, header, netlist, branches, noise=False)
    (gain,) = charge.gains(parameters, branches, [FREQUENCY])
    print(f"gain300_db = {gain:.6g}")
    return 0


if __name__ == "__main__":
    main_guard(main)
