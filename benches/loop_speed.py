"""Beta times GBW of each OTA in its phase networks, from the crossover of its differential loop gain."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from stability import BrokenLoop, crossover, loop_deck, middlebrook, read_loops  # noqa: E402
from spicerun import BenchError, run  # noqa: E402

CASES = [(k, phase) for k in (1, 2, 3) for phase in (1, 2)]


# The loop gain is measured by Middlebrook's method at the OTA's gates, with the OTA driving its own phase network
# (feedback capacitors, array, switches, wires and, for OTA 3 on phi1, the ADC). Its unity crossing is beta times
# GBW for a loop with one dominant pole, which every loop here is (margins of 75 degrees and more).
def beta_gbw_hz(folder, name):
    """Unity crossing of the differential loop gain that loop deck `name` wrote into folder."""
    frequency, (by_voltage,) = read_loops(Path(folder) / f"{name}_dm_v.dat", 1)
    _, (by_current,) = read_loops(Path(folder) / f"{name}_dm_i.dat", 1)
    try:
        unity, _ = crossover(frequency, middlebrook(by_voltage, by_current))
    except BrokenLoop as error:
        raise BenchError(f"{name}: no beta times GBW, {error}") from None
    return unity


def with_op_lines(deck, lines):
    """A loop deck with more control lines run right after its operating point."""
    anchor = "print outcm\n"
    if deck.count(anchor) != 1:
        raise BenchError("the loop deck has no single 'print outcm' line after its operating point")
    return deck.replace(anchor, anchor + "".join(f"{line}\n" for line in lines))


def loop_speeds(folder, header, netlist, branches, ports, settled, cases=CASES, op_lines=None):
    """Beta times GBW in Hz of every case (k, phase), and each case's log. op_lines(k, phase) gives control lines
    that run after the case's operating point."""
    speeds, logs = {}, {}
    for k, phase in cases:
        name = f"loop{k}{phase}"
        deck = loop_deck(branches, header, netlist, k, phase, settled[(k, phase)], ports)
        if op_lines is not None:
            deck = with_op_lines(deck, op_lines(k, phase))
        logs[(k, phase)] = run(folder, name, deck)
        speeds[(k, phase)] = beta_gbw_hz(folder, name)
    return speeds, logs
