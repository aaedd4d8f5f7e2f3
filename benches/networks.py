"""Each OTA in the network it sees in one clock phase, for the AC benches, built from the branch table."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "cells"))
from ladder import NET_F  # noqa: E402
from spicerun import BenchError, values  # noqa: E402

HALVES = ("p", "n")
CM_LIMIT_V = 0.020
ADC_SIDE = "w=31.5 l=31.5"
ARRAY = "warlet_caps"
HELD_NETS = ("vcmi", "vcm", "other_out", "0")
GROUNDS = ("vss",)


def joined_lines(text):
    """The lines of a netlist with every continuation line joined to the line it continues."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    return joined


def array_ports(netlist):
    """Port names of the capacitor array, in the order of its .subckt line in the netlist under test."""
    try:
        text = Path(netlist).read_text()
    except OSError as error:
        raise BenchError(f"cannot read the netlist under test: {error}") from None
    found = [line.split() for line in joined_lines(text) if [word.lower() for word in line.split()[:2]] == [".subckt", ARRAY]]
    if len(found) != 1:
        raise BenchError(f"{netlist}: expected one .subckt {ARRAY}, found {len(found)}")
    ports = []
    for word in found[0][2:]:
        if "=" in word or word.lower() == "params:":
            break
        ports.append(word.lower())
    if not ports or len(set(ports)) != len(ports):
        raise BenchError(f"{netlist}: .subckt {ARRAY} has no ports or repeats one")
    return ports


def array_instance(ports, plates):
    """One instance of the whole array, each port on the net that its plate sees in this phase network."""
    nets = []
    for port in ports:
        if port in GROUNDS:
            nets.append("0")
        elif port in plates:
            nets.append(plates[port])
        else:
            raise BenchError(f"{ARRAY} port {port} is no plate of the branch table")
    missing = sorted(set(plates) - set(ports))
    if missing:
        raise BenchError(f"{ARRAY} has no port for the plates {', '.join(missing)}")
    return f"xarray {' '.join(nets)} {ARRAY}"


def switch_states(phase):
    """Static clock levels of one phase: phi1 high in phase 1, phi2 high in phase 2."""
    high, low = "{vdd}", "0"
    first = phase == 1
    return {"phi1": high if first else low, "phi1b": low if first else high,
            "phi2": low if first else high, "phi2b": high if first else low}


# ngspice's default gmin of 1 pS would load every capacitor-only node far more than its tie does.
OPTIONS = ".options gmin=1e-16 num_threads=1"


def network(branches, integrator, phase, settled, ports):
    """Deck lines of OTA `integrator` in `phase`, with DM injection at its inputs and CM injection at its CMFB gate,
    each as a series voltage source and a shunt current source for Middlebrook's two measurements.

    settled holds the voltages that a clocked transient left at the summing nodes, the CMFB node and the outputs.
    Each of the first three sees only capacitors and gates, so it is tied through 100 Gohm to its settled value
    moved by the output's departure from the settled output, differential for the summing nodes and common mode
    for the CMFB node. That gives .op the DC feedback that the switched capacitors give the clocked circuit, and
    it is open at every frequency of the loop-gain sweep. The summing nodes' common mode stays at its settled
    value, because following the output common mode would let .op latch both outputs at the supply.

    ports is the array's port order (array_ports). Plates that take no part in the phase are tied to the levels
    they hold: tops to vcmi, bottoms to vcm or a held output."""
    lines = ["* SUPPLY, BIAS AND STATIC CLOCKS",
             "vdd vdd 0 {vdd}",
             "vreference vcm 0 {vdd/2}",
             "ibias vdd ibias 10u",
             "venable en 0 {vdd}",
             "xbias vdd 0 ibias en vbn vbnc vbp vbpc vcmi warlet_bias"]
    for name, level in switch_states(phase).items():
        lines.append(f"v{name} {name} 0 {level}")
    lines += ["vsupply_on on 0 {vdd}",
              "",
              "* AMPLIFIER UNDER TEST, LOOPS BROKEN AT ITS GATES",
              f"xota vdd 0 gate_n gate_p outp outn cmfb_gate vbn vbnc vbp vbpc warlet_ota{integrator}",
              "xcmfb vdd 0 outp outn vcm vbn vbnc vbp vbpc cmfb phi1 phi1b phi2 phi2b 0 warlet_cmfb",
              "vinject_p sum_p gate_p dc 0 ac {dm_p}",
              "vinject_n sum_n gate_n dc 0 ac {dm_n}",
              "vinject_cm cmfb cmfb_gate dc 0 ac {cm}",
              "iinject_p 0 sum_p dc 0 ac 0",
              "iinject_n 0 sum_n dc 0 ac 0 180",
              "iinject_cm 0 cmfb dc 0 ac 0",
              "",
              "* DC PATHS OF CAPACITOR-ONLY NODES",
              f"bdeparture departure 0 v = (v(outp) - v(outn) - {settled['out_p'] - settled['out_n']:.6f})/2",
              f"bsettled_sum_p settled_sum_p 0 v = {settled['sum_p']:.6f} + v(departure)",
              f"bsettled_sum_n settled_sum_n 0 v = {settled['sum_n']:.6f} - v(departure)",
              f"bsettled_cmfb settled_cmfb 0 v = {settled['cmfb']:.6f} + (v(outp) + v(outn))/2 - {settled['outcm']:.6f}"]
    # Junction leakage at 85 C reaches about 9 pA a node, which a plain 1 Tohm tie would turn into 9 V. Each tie
    # is therefore bootstrapped: its far end follows the node, plus a servo term through a 1e-13 Hz low-pass, so
    # .op holds the node near its settled value and no current flows through the tie at any swept frequency.
    # The tie is 100 Gohm with a servo gain of 100, which leaves 9 mV at 9 pA. A stiffer servo kept .op from
    # converging at ff_cold. The low-pass resistor is large and its capacitor modest, so a transient stays well
    # conditioned. Both resistors have their noise turned off: the bootstrap removes the tie's signal current but
    # not its thermal noise current, which would otherwise charge the node's capacitance at low frequencies.
    for node in ("sum_p", "sum_n", "cmfb"):
        lines += [f"bservo_{node} servo_{node} 0 v = 100 * (v(settled_{node}) - v({node}))",
                  f"rservo_{node} servo_{node} servo_slow_{node} 1e15 noisy=0",
                  f"cservo_{node} servo_slow_{node} 0 1e-3",
                  f"btie_{node} tie_{node} 0 v = v({node}) + v(servo_slow_{node})",
                  f"rsettled_{node} {node} tie_{node} 1e11 noisy=0"]
    lines += ["", "* OTHER INTEGRATORS, HELD AT THEIR BIAS (their summing nodes sit at vcmi)",
              "vother_out other_out 0 {vdd/2}"]

    plates = {}
    routed = []

    def place(branch, half, top, bottom):
        plates[f"{branch.name}_{half}_t"], plates[f"{branch.name}_{half}_b"] = top, bottom
        routed.extend(net for net in (top, bottom) if net not in routed and net not in HELD_NETS)

    def switched(branch, half, title, bottom_to, top_to):
        tag = f"{branch.name}_{half}"
        lines.extend([f"* {branch.name.upper()} {half}, {title}",
                      f"xs_{tag}_bottom {tag}_b {bottom_to} on 0 vdd 0 warlet_tg",
                      f"xs_{tag}_top {tag}_t {top_to} on 0 warlet_nsw"])
        place(branch, half, f"{tag}_t", f"{tag}_b")

    for branch in branches:
        into = branch.integrator == integrator
        from_here = branch.source == f"v{integrator}"
        for half in HALVES:
            out, summing = f"out{half}", f"sum_{half}"
            if branch.kind == "integrating" and into:
                place(branch, half, summing, out)
            elif branch.kind == "unswitched" and into:
                place(branch, half, summing, "other_out")
            elif branch.kind == "unswitched" and from_here:
                place(branch, half, "vcmi", out)
            elif branch.kind in ("integrating", "unswitched"):
                place(branch, half, "vcmi", "other_out")
            elif into and phase == 2:
                # Every switched branch dumps into its summing node on phi2.
                source = "vcm" if branch.kind == "delayed" or branch.source == "in" else "other_out"
                if from_here and branch.kind != "delayed":
                    source = out
                switched(branch, half, "dumping", source, summing)
            elif branch.kind == "delayed" and from_here and phase == 1:
                switched(branch, half, "sampling", out, "vcmi")
            elif branch.kind in ("direct", "floating") and from_here and phase == 2:
                switched(branch, half, "driven into the next integrator", out, "vcmi")
            else:
                place(branch, half, "vcmi", "vcm")
    lines += ["", "* CAPACITOR ARRAY", array_instance(ports, plates)]

    if integrator == 3 and phase == 1:
        lines += ["* ADC SAMPLING LOAD ON ITS VALID PHASE"]
        for half in HALVES:
            lines += [f"xs_adc_{half} out{half} adc_{half} on 0 vdd 0 warlet_tg",
                      f"xadc_{half} adc_{half} vcm sky130_fd_pr__cap_mim_m3_1 {ADC_SIDE}"]
    lines += ["", "* ESTIMATED WIRE LOADS, ARRAY EDGE TO SWITCHES AND OTA"]
    lines += [f"cwire_{net} {net} 0 {NET_F * 1e15:.1f}f" for net in routed]
    return "\n".join(lines) + "\n"


def nodesets(instance, settled):
    """A first guess at the settled levels of one phase network, for .op at the cold corners."""
    guess = {"outp": settled["out_p"], "outn": settled["out_n"], "sum_p": settled["sum_p"], "sum_n": settled["sum_n"],
             "cmfb": settled["cmfb"], "cmfb_gate": settled["cmfb"]}
    return ".nodeset " + " ".join(f"v({instance}.{node})={value:.6f}" for node, value in guess.items())


def direct_op(log, name):
    """Refuse an operating point that ngspice reached only through its transient fallback."""
    if "transient op" in log.lower():
        raise BenchError(f"the operating point converged only through ngspice's transient fallback; see {name}.log")


def checked_op(log, name, k, phase, settled):
    """The printed output common mode of a phase network, held to within 20 mV of the settled transient."""
    direct_op(log, name)
    op_cm = values(log).get("outcm")
    if op_cm is None:
        raise BenchError(f"no output common mode for OTA {k} in phase {phase}; see {name}.log")
    moved = op_cm - settled["outcm"]
    print(f"op_cm_error_ota{k}_ph{phase}_mv = {moved * 1e3:.3f}")
    if abs(moved) > CM_LIMIT_V:
        raise BenchError(f"OTA {k}, phase {phase}: operating-point output CM {op_cm:.4f} V is {moved * 1e3:.1f} mV from the settled transient")
    return op_cm
