#!/usr/bin/env python3
"""Common-mode traces of a start-up run, for the documentation."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
from startup_post import read_record  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="run folder that holds startup.dat")
    parser.add_argument("png")
    args = parser.parse_args(argv)
    time, wave = read_record(args.folder)

    figure, axis = plt.subplots(figsize=(5.5, 2.8), dpi=110)
    for key, label in (("cm1", "V1"), ("cm2", "I2"), ("cm3", "V3")):
        axis.plot(time * 1e6, wave[key], linewidth=0.8, label=f"{label} common mode")
    axis.plot(time * 1e6, wave["vcm"], "k--", linewidth=0.6, label="vcm")
    axis.plot(time * 1e6, wave["int_clr"] * 0.2, color="0.5", linewidth=0.6, label="int_clr, 0.2 when high")
    axis.plot(time * 1e6, wave["ready"] * 0.3, color="0.7", linewidth=0.6, label="ready, 0.3 when high")
    axis.set_xlabel("time from the start of the supply ramp (us)")
    axis.set_ylabel("V")
    axis.set_ylim(-0.05, 1.85)
    axis.legend(fontsize=6, loc="upper right", ncol=2)
    axis.grid(linewidth=0.3)
    figure.tight_layout()
    figure.savefig(args.png)
    return 0


if __name__ == "__main__":
    sys.exit(main())
