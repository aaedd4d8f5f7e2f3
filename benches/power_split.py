#!/usr/bin/env python3
"""Supply power of each block of the core, with the clock running and the input at vcm."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from spicerun import ROOT, BenchError, environment, main_guard, preamble, run, values  # noqa: E402

BLOCKS = {"xbias": "bias", "xclock": "clock", "xint1": "integrator1", "xint2": "integrator2", "xint3": "integrator3"}
WINDOW_US = (4.0, 6.0)        # 16 whole periods once the clear has let go


def split_core(text):
    """warlet_core with each block on a supply net of its own, fed through an ammeter from vdd."""
    lines = text.splitlines()
    for index, line in enumerate(lines):
        words = line.split()
        if words and words[0] in BLOCKS:
            if words[1] != "vdd":
                raise BenchError(f"{words[0]} in warlet_core does not take vdd first")
            words[1] = f"vdd_{BLOCKS[words[0]]}"
            lines[index] = " ".join(words)
    found = [name for name in BLOCKS if f"vdd_{BLOCKS[name]}" not in "\n".join(lines)]
    if found:
        raise BenchError(f"warlet_core has no instance {', '.join(found)}")
    meters = [f"vmeter_{block} vdd vdd_{block} 0" for block in BLOCKS.values()]
    ends = lines.index(".ends warlet_core")
    return "\n".join(lines[:ends] + ["* SUPPLY METERS"] + meters + lines[ends:]) + "\n"


def deck(header, netlist, core):
    lines = [preamble("* Warlet supply power by block", header, netlist, parents=False).rstrip(), f'.include "{core}"']
    lines += [f'.include "{ROOT / name}"' for name in ("cells/warlet_int1.spice", "cells/warlet_int2.spice",
                                                       "cells/warlet_int3.spice", "benches/harness.inc")]
    lines += [".options klu", "vinputp inp_source 0 {vdd/2}", "vinputn inn_source 0 {vdd/2}",
              f".tran 2.5n {WINDOW_US[1] + 0.1}u", ".control", "run"]
    start, stop = WINDOW_US
    for block in BLOCKS.values():
        lines += [f"let {block}_power = v.xdut.vmeter_{block}#branch*v(vdd)*1e6",
                  f"meas tran {block}_uw avg {block}_power from={start}u to={stop}u"]
    lines += ["let total_power = -vdd#branch*v(vdd)*1e6",
              f"meas tran total_uw avg total_power from={start}u to={stop}u", ".endc"]
    return "\n".join(lines) + "\n"


def main():
    header, netlist, folder = environment()
    core = folder / "warlet_core_split.spice"
    core.write_text(split_core((ROOT / "cells/warlet_core.spice").read_text()))
    found = values(run(folder, "power", deck(header, netlist, core)))
    try:
        blocks = {block: found[f"{block}_uw"] for block in BLOCKS.values()}
        total = found["total_uw"]
    except KeyError as missing:
        raise BenchError(f"no value for {missing}; see power.log") from None
    for block, microwatts in blocks.items():
        print(f"power_{block}_uw = {microwatts:.5g}")
    print(f"power_core_uw = {sum(blocks.values()):.5g}")
    print(f"power_outside_core_uw = {total - sum(blocks.values()):.5g}")
    print(f"power_total_uw = {total:.5g}")
    return 0


if __name__ == "__main__":
    main_guard(main)
