#!/usr/bin/env python3
"""Area estimate of the blocks outside the drawn capacitor array, from their schematic devices."""

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# ESTIMATE RULES
# A MOSFET finger takes its channel plus 0.5 um of diffusion and spacing on each side in both directions, a MIM
# capacitor its plate plus the 1.2 um plate spacing, a poly resistor its body plus 2 um of heads and 1 um of
# spacing. Routing and wells are taken as doubling the device area, which is the usual first guess for a
# hand-drawn analog block.
FINGER_MARGIN_UM = 1.0
MIM_MARGIN_UM = 1.2
RESISTOR_WIDTH_UM = 0.35
RESISTOR_MARGIN_UM = (4.0, 1.0)
ROUTING = 2.0
LEAVES = ("warlet_ota1", "warlet_ota2", "warlet_ota3", "warlet_cmfb", "warlet_tg", "warlet_nsw", "warlet_clkgen", "warlet_bias")
PARAMETER = re.compile(r"\b(w|l|nf)=([\d.]+)")


def device_area(line):
    """Estimated area in um2 of one device line, or None for a line that is no device."""
    words = line.split(";")[0].split()
    if not words or not words[0].lower().startswith("x"):
        return None
    model = next((word for word in words if word.startswith("sky130_fd_pr__")), None)
    if model is None:
        return None
    found = {name: float(value) for name, value in PARAMETER.findall(line.split(";")[0])}
    if "fet" in model:
        fingers = found.get("nf", 1.0)
        return fingers * (found["w"] / fingers + FINGER_MARGIN_UM) * (found["l"] + FINGER_MARGIN_UM)
    if "cap_mim" in model:
        return (found["w"] + MIM_MARGIN_UM) * (found["l"] + MIM_MARGIN_UM)
    if "res_" in model:
        return (found["l"] + RESISTOR_MARGIN_UM[0]) * (RESISTOR_WIDTH_UM + RESISTOR_MARGIN_UM[1])
    raise ValueError(f"no area rule for {model}")


def cell_area(name):
    total = 0.0
    for line in (ROOT / f"cells/{name}.spice").read_text().splitlines():
        area = device_area(line)
        if area is not None:
            total += area
    if total <= 0:
        raise ValueError(f"{name}: no devices")
    return total * ROUTING


def instances(name, cell):
    text = (ROOT / f"cells/{name}.spice").read_text()
    return sum(1 for line in text.splitlines() if line.split() and line.split()[-1] == cell and line[0] in "xX")


def main():
    leaf = {name: cell_area(name) for name in LEAVES}
    counts = {name: sum(instances(f"warlet_int{k}", name) for k in (1, 2, 3)) for name in LEAVES[:6]}
    counts["warlet_clkgen"] = counts["warlet_bias"] = 1
    total = 0.0
    for name in LEAVES:
        block = leaf[name] * counts[name]
        total += block
        print(f"{name}_um2 = {block:.0f}  ({counts[name]} x {leaf[name]:.0f})")
    print(f"estimated_um2 = {total:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
