import contextlib
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "cells"))
from caps_ratio import charges, deck as ratio_deck, terminals  # noqa: E402
from ladder import NET_F  # noqa: E402
from model.parameters import FORMAT, ParameterError, dump, load  # noqa: E402
from noise import ota_decks  # noqa: E402
from networks import ADC_SIDE, HALVES, OPTIONS, array_ports, direct_op, network, nodesets  # noqa: E402
from spicerun import ROOT, BenchError, preamble, run, values  # noqa: E402

PERIOD_NS = 125.0
OTAS = (1, 2, 3)
# Bias nodes given to every phase network as a first guess, so that .op of a mismatch sample starts from the
# bias cell's own solution.
BIAS_NODES = {"vbn": "vbn", "vbnc": "vbnc", "vbp": "vbp", "vbpc": "vbpc", "vcmi": "vcmi",
              "cm1": "xbias.cm1", "cm2": "xbias.cm2"}
PHASES = (1, 2)
SWITCHED = ("direct", "delayed", "floating")
GROUNDED = ("direct", "delayed")

# CLOCK
CLOCK_STOP_NS = 350.0        # two early-phase falls after the first rise, at every corner
CLOCK_FROM_NS = 135.0        # one period in: the windows read the same as two periods in (tt, 0.0001 ns)

# OTA AT DC
TARGET_V = 0.8               # differential output sweep, each way
TARGET_STEP_V = 0.08
GAIN_POINTS_V = (-0.7, -0.525, -0.35, -0.175, 0.0, 0.175, 0.35, 0.525, 0.7)
FIT_DEGREE = 8
CM_SERVO = 10.0
PROBE_HZ = 100e3

# PHASE NETWORK STEPS
SWING_V = 0.35               # per side, full scale
SMALL = 0.1                  # small step, fraction of full scale
UNIT_UM = 5
PULSE_NS = 1.0
KICK_NS = 10.0
SMALL_NS = {1: 110.0, 2: 10.0}
LARGE_NS = {1: 210.0, 2: 110.0}
STOP_NS = {1: 330.0, 2: 230.0}
FIT_BAND = (1e-4, 0.3)
LINEAR_MARGIN = 1.05


def number(text, name):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise BenchError(f"{name} is not a number: {text!r}") from None
    if not math.isfinite(value):
        raise BenchError(f"{name} is not finite")
    return value


def corner_environment():
    found = {}
    for key in ("CORNER", "VDD", "TEMP"):
        value = os.environ.get(f"SIGNOFF_{key}")
        if not value:
            raise BenchError(f"SIGNOFF_{key} is not set; run this bench through signoff")
        found[key.lower()] = value
    seed = os.environ.get("SIGNOFF_SEED", "").strip()
    if seed and not seed.isdigit():
        raise BenchError(f"SIGNOFF_SEED is not a whole number: {seed!r}")
    return {"corner": found["corner"], "vdd": number(found["vdd"], "SIGNOFF_VDD"),
            "temp_c": number(found["temp"], "SIGNOFF_TEMP"), "seed": int(seed) if seed else None}


def required(found, names, log_name):
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"{log_name}: no value for {', '.join(missing)}")
    return [found[name] for name in names]


def read_columns(path, columns):
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise BenchError(f"{Path(path).name}: unreadable ({error})") from None
    if data.shape[0] < 3 or data.shape[1] != columns or not np.all(np.isfinite(data)):
        raise BenchError(f"{Path(path).name}: expected {columns} finite columns")
    return data


# CLOCK WINDOWS

def switch_load():
    """The switches of the three integrators, on quiet nets, one instance for each switch (an m= on our own
    subcircuit can be dropped by ngspice, and its copies would share one mismatch draw)."""
    counts = {}
    for k in OTAS:
        path = ROOT / f"cells/warlet_int{k}.spice"
        try:
            text = path.read_text()
        except OSError as error:
            raise BenchError(f"cannot read {path.name}: {error}") from None
        found = 0
        for line in text.splitlines():
            words = line.split()
            if not words or not words[0].lower().startswith(("xs_", "xclear_")):
                continue
            if words[-1] == "warlet_tg" and len(words) == 8:
                key = f"quiet_tg quiet_tg {words[3]} {words[4]} vdd 0 warlet_tg"
            elif words[-1] == "warlet_nsw" and len(words) == 6:
                key = f"quiet_nsw quiet_nsw {words[3]} 0 warlet_nsw"
            else:
                raise BenchError(f"{path.name}: unexpected switch line '{line}'")
            counts[key] = counts.get(key, 0) + 1
            found += 1
        if not found:
            raise BenchError(f"{path.name}: no switches")
    return [f"xload{index}_{copy} {key}" for index, (key, count) in enumerate(counts.items()) for copy in range(count)]


def clock_deck(header, netlist):
    lines = [preamble("* clock windows on the switch load", header, netlist, parents=False).rstrip(),
             ".options num_threads=1",
             f'.include "{ROOT / "benches/adc_load.inc"}"',
             "vdd vdd 0 {vdd}",
             "vreference vcm 0 {vdd/2}",
             "vquiet_tg quiet_tg 0 {vdd/2}",
             "vquiet_nsw quiet_nsw 0 {vdd/4}",
             "venable en 0 {vdd}",
             "vclear clr 0 0",
             "vclock clock_source 0 pulse(0 {vdd} 10n 0.5n 0.5n 62n 125n)",
             "rclock clock_source clk 50",
             "xclock vdd 0 clk en phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb smp warlet_clkgen",
             "",
             "* SWITCH LOAD",
             # The CMFB switches are left out: with them and the bias cell the deck ran three times as long and
             # the windows moved by under 0.1 ns.
             *switch_load(),
             "xadc vdd 0 vcm smp vcm vcm adcp adcn adc_load",
             "",
             f".tran 0.2n {CLOCK_STOP_NS:g}n 0 0.2n",
             ".save v(phi1) v(phi2) v(phi1e) v(phi2e)",
             *[f".meas tran phi{phase}_rise find time when v(phi{phase})='vdd/2' rise=1 td={CLOCK_FROM_NS:g}n"
               for phase in PHASES],
             *[f".meas tran phi{phase}e_fall{edge} find time when v(phi{phase}e)='vdd/2' fall={edge} td={CLOCK_FROM_NS:g}n"
               for phase in PHASES for edge in (1, 2)],
             ".end"]
    return "\n".join(lines) + "\n"


def windows(found):
    """From each phase's rise to the first fall of its early phase after it, in ns."""
    result = {}
    for phase in PHASES:
        rise, *falls = required(found, (f"phi{phase}_rise", f"phi{phase}e_fall1", f"phi{phase}e_fall2"), "clock")
        window = min((fall - rise for fall in falls if fall > rise), default=math.nan) * 1e9
        if not 0 < window < PERIOD_NS / 2:
            raise BenchError(f"clock: phase {phase} settles for {window:.3g} ns, outside 0 to half a period")
        result[f"phi{phase}"] = window
    return result


def clock_windows(folder, header, netlist):
    return windows(values(run(folder, "clock", clock_deck(header, netlist))))


# CAPACITOR ARRAY

def summing_tops(branches, k, half):
    return [f"{branch.name}_{half}" for branch in branches if branch.integrator == k]


def switched_tops(branches, k, half):
    """Tops that are grounded on phi1 and join the summing node on phi2. A floating top keeps its charge
    through phi1, so it counts with the node."""
    return [f"{branch.name}_{half}" for branch in branches if branch.integrator == k and branch.kind in GROUNDED]


def array_deck(branches, header, netlist):
    """The ratio deck of the array, with each summing node's tops then driven together against the bottoms."""
    text = ratio_deck(branches, header, netlist)
    extra = []
    for k in OTAS:
        for half in HALVES:
            for label, group in (("node", summing_tops(branches, k, half)), ("switched", switched_tops(branches, k, half))):
                extra += [f"alter @vtop_{name}[acmag] = 1" for name in group]
                extra += [f"ac lin 1 {PROBE_HZ:g} {PROBE_HZ:g}",
                          f"let {label}_{k}{half} = -({' + '.join(f'imag(i(vtop_{name}))' for name in group)})/(2*pi*{PROBE_HZ:g})",
                          f"print {label}_{k}{half}"]
                extra += [f"alter @vtop_{name}[acmag] = 0" for name in group]
                extra.append("destroy all")
    if text.count(".endc") != 1:
        raise BenchError("the array deck has no single control block")
    return text.replace(".endc", "\n".join(extra) + "\n.endc")


def array_capacitances(log, branches):
    """Each half of every branch, and the rest of each summing node's array capacitance (top plates to
    everything but their own bottoms), in farads: all of it with every top on the node, as on phi2, and the
    part on the grounded tops alone, driven with the node's other tops held."""
    names = terminals(branches)
    found = charges(log, names)
    halves = {}
    for branch in branches:
        halves[branch.name] = {}
        for half in HALVES:
            value = found[(f"{branch.name}_{half}",) * 2]
            if not value > 0:
                raise BenchError(f"array: branch {branch.name}_{half} reads {value:.4g} F")
            halves[branch.name][half] = value
    nodes = values(log)
    stray = {}
    for k in OTAS:
        per_half = {"node": [], "switched": []}
        for half in HALVES:
            for label, group in (("node", summing_tops(branches, k, half)), ("switched", switched_tops(branches, k, half))):
                (total,) = required(nodes, (f"{label}_{k}{half}",), "array")
                own = sum(found[(name, name)] for name in group)
                if not total > own:
                    raise BenchError(f"array: {label} tops of {k}{half} read {total:.4g} F, no more than their branches")
                per_half[label].append(total - own)
        stray[k] = {label: sum(values) / 2 for label, values in per_half.items()}
    return halves, stray


# OTA AT DC

def ota_deck(header, netlist):
    """Each OTA in a DC servo that sweeps its differential output, its common mode held at vcm by a gate drive
    that stays within the supply, as the CMFB's own does."""
    lines = [preamble("* OTA gain and offset", header, netlist, parents=False).rstrip(),
             # The servo leaves microvolts at the inputs, so the relative tolerance is tightened.
             ".options num_threads=1 reltol=1e-6",
             "vdd vdd 0 {vdd}",
             "vreference vcm 0 {vdd/2}",
             "ibias vdd ibias 10u",
             "venable en 0 {vdd}",
             "xbias vdd 0 ibias en vbn vbnc vbp vbpc vcmi warlet_bias",
             "vtarget target 0 0"]
    for k in OTAS:
        lines += ["", f"* OTA {k}",
                  f"xota{k} vdd 0 in{k}p in{k}n out{k}p out{k}n cmfb{k} vbn vbnc vbp vbpc warlet_ota{k}",
                  f"bin{k}p in{k}p 0 v = v(vcmi) + (v(target) - v(out{k}p) + v(out{k}n))/2",
                  f"bin{k}n in{k}n 0 v = v(vcmi) - (v(target) - v(out{k}p) + v(out{k}n))/2",
                  f"bcmfb{k} cmfb{k} 0 v = min(max(v(vbn) + {CM_SERVO:g}*((v(out{k}p) + v(out{k}n))/2 - v(vcm)), 0), vdd)"]
    sweep = [f"dc vtarget {-TARGET_V:g} {TARGET_V:g} {TARGET_STEP_V:g}"]
    for k in OTAS:
        sweep += [f"let vd{k} = v(in{k}p) - v(in{k}n)", f"let vo{k} = v(out{k}p) - v(out{k}n)"]
    sweep.append(f"wrdata ota_dc.dat {' '.join(f'vd{k} vo{k}' for k in OTAS)}")
    bias = ["op", *(f"let bias_{name} = v({node})" for name, node in BIAS_NODES.items()),
            f"print {' '.join(f'bias_{name}' for name in BIAS_NODES)}"]
    for k in OTAS:
        bias += [f"let sum_p_{k} = v(in{k}n)", f"let sum_n_{k} = v(in{k}p)", f"let cmfb_{k} = v(cmfb{k})",
                 f"let out_p_{k} = v(out{k}p)", f"let out_n_{k} = v(out{k}n)",
                 f"print sum_p_{k} sum_n_{k} cmfb_{k} out_p_{k} out_n_{k}"]
    lines += ["", ".control", *sweep, "destroy all", *bias, ".endc", ".end"]
    return "\n".join(lines) + "\n"


def load_deck(branches, header, netlist):
    """Each summing node on phi2 with the OTA's inputs, its switches and wires, the outputs held; and the ADC
    capacitor."""
    lines = [preamble("* summing-node and ADC load", header, netlist, parents=False).rstrip(),
             ".options num_threads=1",
             "vdd vdd 0 {vdd}",
             "ibias vdd ibias 10u",
             "venable en 0 {vdd}",
             "von on 0 {vdd}",
             "vheld held 0 {vdd/2}",
             "xbias vdd 0 ibias en vbn vbnc vbp vbpc vcmi warlet_bias"]
    for k in OTAS:
        switched = [branch for branch in branches if branch.integrator == k and branch.kind in SWITCHED]
        grounded = [branch for branch in switched if branch.kind in GROUNDED]
        lines += ["", f"* OTA {k}",
                  f"xota{k} vdd 0 node{k}n node{k}p held held vbn vbn vbnc vbp vbpc warlet_ota{k}"]
        for half in HALVES:
            node, tops = f"node{k}{half}", f"tops{k}{half}"
            sign = "" if half == "p" else " 180"
            # The grounded tops get a drive of their own at the node's voltage, so each source reads its own net.
            lines += [f"vdrive{k}{half} {node} vcmi dc 0 ac 1{sign}",
                      f"vtops{k}{half} {tops} vcmi dc 0 ac 1{sign}",
                      f"xclear{k}{half} {node} vcmi 0 0 warlet_nsw",
                      f"cwire{k}{half} {node} 0 {(1 + len(switched) - len(grounded)) * NET_F * 1e15:.1f}f",
                      f"cwire_tops{k}{half} {tops} 0 {len(grounded) * NET_F * 1e15:.1f}f"]
            for branch in switched:
                tag = f"{branch.name}_{half}"
                if branch.kind in GROUNDED:
                    lines += [f"xdump_{tag} {tops} {node} on 0 warlet_nsw", f"xground_{tag} {tops} vcmi 0 0 warlet_nsw"]
                else:
                    lines.append(f"xdump_{tag} {node} {node} on 0 warlet_nsw")
    lines += ["", "* ADC SAMPLING CAPACITOR",
              "vadc adc_probe 0 dc 0 ac 1",
              f"xadc_probe adc_probe 0 sky130_fd_pr__cap_mim_m3_1 {ADC_SIDE}",
              "", ".control", "op", f"ac lin 1 {PROBE_HZ:g} {PROBE_HZ:g}",
              f"let adc_f = -imag(i(vadc))/(2*pi*{PROBE_HZ:g})", "print adc_f"]
    for k in OTAS:
        lines += [f"let summing_{k} = -(imag(i(vdrive{k}p)) - imag(i(vdrive{k}n)))/2/(2*pi*{PROBE_HZ:g})",
                  f"let tops_{k} = -(imag(i(vtops{k}p)) - imag(i(vtops{k}n)))/2/(2*pi*{PROBE_HZ:g})",
                  f"print summing_{k} tops_{k}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def gain_curve(vd, vo, points=GAIN_POINTS_V):
    """Small-signal gain dvo/dvd at the given outputs, from a polynomial of vd over vo."""
    order = np.argsort(vo)
    vo, vd = np.asarray(vo, float)[order], np.asarray(vd, float)[order]
    if np.any(np.diff(vo) <= 0):
        raise BenchError("the output of the DC sweep is not monotonic")
    if vo[0] > points[0] or vo[-1] < points[-1]:
        raise BenchError(f"the DC sweep reaches {vo[0]:.3f} to {vo[-1]:.3f} V, short of {points[0]:g} to {points[-1]:g} V")
    scale = max(abs(vo[0]), abs(vo[-1]))
    fit = np.polynomial.Polynomial.fit(vo / scale, vd, FIT_DEGREE)
    slope = fit.deriv()(np.asarray(points) / scale) / scale
    if np.any(slope <= 0):
        raise BenchError("the OTA's gain changes sign over the output swing")
    return [[float(point), float(1 / value)] for point, value in zip(points, slope)]


def input_offset(vd, vo):
    """Summing-node voltage (sp - sn) at zero output, which is minus the port input at zero output."""
    order = np.argsort(vo)
    vo, vd = np.asarray(vo, float)[order], np.asarray(vd, float)[order]
    if not vo[0] < 0 < vo[-1]:
        raise BenchError("the DC sweep does not cross zero output")
    return -float(np.interp(0.0, vo, vd))


def ota_dc(folder, header, netlist):
    found = values(run(folder, "ota_dc", ota_deck(header, netlist)))
    data = read_columns(folder / "ota_dc.dat", 4 * len(OTAS))
    result = {}
    for index, k in enumerate(OTAS):
        vd, vo = data[:, 4 * index + 1], data[:, 4 * index + 3]
        names = [f"{key}_{k}" for key in ("sum_p", "sum_n", "cmfb", "out_p", "out_n")]
        sum_p, sum_n, cmfb, out_p, out_n = required(found, names, "ota_dc")
        bias = {"sum_p": sum_p, "sum_n": sum_n, "cmfb": cmfb, "out_p": out_p, "out_n": out_n,
                "outcm": (out_p + out_n) / 2,
                "nodes": dict(zip(BIAS_NODES, required(found, [f"bias_{name}" for name in BIAS_NODES], "ota_dc")))}
        result[k] = {"gain": gain_curve(vd, vo), "offset_v": input_offset(vd, vo), "bias": bias}
    return result


def loads(folder, branches, header, netlist):
    """Capacitance outside the array of each summing node and of its grounded tops, and the ADC capacitor, in
    farads."""
    found = values(run(folder, "load", load_deck(branches, header, netlist)))
    names = ["adc_f"] + [f"{label}_{k}" for k in OTAS for label in ("summing", "tops")]
    measured = dict(zip(names, required(found, names, "load")))
    for name, value in measured.items():
        if not value > 0:
            raise BenchError(f"load: {name} reads {value:.4g} F")
    return measured["adc_f"], {k: {"node": measured[f"summing_{k}"], "switched": measured[f"tops_{k}"]} for k in OTAS}


# STEPS IN THE PHASE NETWORKS

def charge_pulse(name, branches, k, volts, start_ns):
    """Opposite charge pulses at the summing nodes that move the output by about `volts` differential."""
    units = next((branch.value for branch in branches if branch.kind == "integrating" and branch.integrator == k), None)
    if units is None:
        raise BenchError(f"no integrating capacitor for OTA {k} in the branch table")
    side = f"({UNIT_UM}+sw_cap_mim_dw*1e6)"
    edge = 0.1
    timing = f"{start_ns:g}n {edge}n {edge}n {PULSE_NS - edge:g}n 1"
    return [f"i{name}_{half} 0 sum_{half} pulse(0 {{{sign * volts / 2:.6g}*{units:g}*sw_cap_mim_ca*{side}*{side}/{PULSE_NS}e-9}} {timing})"
            for half, sign in (("p", 1), ("n", -1))]


def kicked(body, k):
    """Sampling switches of the hold network on a take pulse, each capacitor reset to vcm before it."""
    pattern = re.compile(r"^(xs_(\w+)_bottom) (\S+) (out[pn]) on 0 vdd 0 warlet_tg$", re.M)
    body, count = pattern.subn(lambda m: f"{m.group(1)} {m.group(3)} {m.group(4)} take take_b vdd 0 warlet_tg\n"
                                         f"xreset_{m.group(2)} {m.group(3)} vcm reset reset_b vdd 0 warlet_tg", body)
    if k == 3:
        for half in HALVES:
            fixed = f"xs_adc_{half} out{half} adc_{half} on 0 vdd 0 warlet_tg"
            if body.count(fixed) != 1:
                raise BenchError(f"the hold network of OTA 3 has no ADC switch '{fixed}'")
            body = body.replace(fixed, f"xs_adc_{half} out{half} adc_{half} take take_b vdd 0 warlet_tg\n"
                                       f"xreset_adc_{half} adc_{half} vcm reset reset_b vdd 0 warlet_tg")
            count += 1
    # Reset opens 1 ns before the take switch closes, so the two never conduct together.
    release, edge = KICK_NS - 1.0, 0.2
    sources = [f"vtake take 0 pulse(0 {{vdd}} {KICK_NS:g}n {edge}n {edge}n 1u 2u)",
               f"vtake_b take_b 0 pulse({{vdd}} 0 {KICK_NS:g}n {edge}n {edge}n 1u 2u)",
               f"vreset reset 0 pulse({{vdd}} 0 {release:g}n {edge}n {edge}n 1u 2u)",
               f"vreset_b reset_b 0 pulse(0 {{vdd}} {release:g}n {edge}n {edge}n 1u 2u)"]
    return body + "* SAMPLING KICK\n" + "\n".join(sources) + "\n", count


def held(bias):
    moved = dict(bias)
    moved["out_p"] = bias["out_p"] + SWING_V
    moved["out_n"] = bias["out_n"] - SWING_V
    return moved


def bias_nodesets(instance, bias):
    return ".nodeset " + " ".join(f"v({instance}.{BIAS_NODES[name]})={value:.6f}" for name, value in bias["nodes"].items())


def step_deck(branches, k, phase, bias, ports, header, netlist):
    name, x = f"step{k}{phase}", f"xstep{k}{phase}"
    start = bias if phase == 2 else held(bias)
    body = network(branches, k, phase, start, ports)
    if phase == 1:
        body, _ = kicked(body, k)
    # The small step moves the output down. In hold the large step pulls the held output down as well, and in
    # the integrating phase it goes up, so the output never leaves the swing.
    large = 2 * SWING_V if phase == 1 else -2 * SWING_V
    body += "\n".join(charge_pulse("small", branches, k, SMALL * 2 * SWING_V, SMALL_NS[phase])
                      + charge_pulse("large", branches, k, large, LARGE_NS[phase])) + "\n"
    lines = [preamble(f"* OTA {k}, steps in phase {phase}", header, netlist, parents=False), OPTIONS,
             f".subckt {name} anchor", body, f".ends {name}", f"{x} 0 {name}", nodesets(x, start),
             bias_nodesets(x, bias),
             ".control", f"tran 0.1n {STOP_NS[phase]:g}n 0 0.2n",
             f"let dm = v({x}.outp)-v({x}.outn)", f"wrdata {name}.dat dm", ".endc"]
    text = "\n".join(lines).replace("{dm_p}", "0").replace("{dm_n}", "0").replace("{cm}", "0")
    return name, text


def fit_tau(time, signal, start, stop, final, step):
    """Single-pole time constant of the settling after `start`, fitted where the error is between 30 % and
    0.01 % of the step, so the start of the step and the simulator's floor stay out."""
    error = np.abs(signal - final) / abs(step)
    inside = (time >= start) & (time <= stop) & (error <= FIT_BAND[1]) & (error >= FIT_BAND[0])
    if np.count_nonzero(inside) < 5:
        raise BenchError("too few points to fit a time constant")
    slope = np.polyfit(time[inside], np.log(error[inside]), 1)[0]
    if not slope < 0:
        raise BenchError("the step does not settle")
    return float(-1 / slope)


def slewed_residual(slew, tau, step, window):
    """Residual after `window` of a step that slews at `slew` until it is within slew*tau, then settles."""
    linear = slew * tau
    if linear >= step:
        return math.exp(-window / tau)
    slewing = (step - linear) / slew
    if slewing >= window:
        return (step - slew * window) / step
    return linear / step * math.exp(-(window - slewing) / tau)


def slew_rate(residual, tau, step, window):
    """The slew rate that gives a large step of `step` the measured residual at the end of the window, or the
    linear limit step/tau where the step settles as fast as a small one."""
    step = abs(step)
    high = step / tau
    # Near the linear limit the residual hardly depends on the slew rate, so a few percent more than a linear
    # step's residual is read as linear rather than as a poorly defined rate.
    if residual <= LINEAR_MARGIN * slewed_residual(high, tau, step, window):
        return high
    low = high
    while slewed_residual(low, tau, step, window) < residual:
        low /= 2
        if low < high * 1e-6:
            raise BenchError("the large step does not settle within the window")
    for _ in range(100):
        middle = (low + high) / 2
        low, high = (middle, high) if slewed_residual(middle, tau, step, window) > residual else (low, middle)
    return (low + high) / 2


def step_size(time, signal, at, settled_at):
    before, after = np.interp([at - 0.5, settled_at], time, signal)
    return after - before


def phase_steps(time, dm, phase, window):
    """Time constant from the small step and slew rate from the large one."""
    small_end, large_end = SMALL_NS[phase] + PULSE_NS, LARGE_NS[phase] + PULSE_NS
    small = step_size(time, dm, SMALL_NS[phase], LARGE_NS[phase] - 1.0)
    if not 0.5 < abs(small) / (SMALL * 2 * SWING_V) < 1.5:
        raise BenchError(f"phase {phase}: small step of {small * 1e3:.1f} mV, not the {SMALL * 2 * SWING_V * 1e3:.0f} mV intended")
    tau = fit_tau(time, dm, small_end, small_end + window, np.interp(LARGE_NS[phase] - 1.0, time, dm), small)
    large = step_size(time, dm, LARGE_NS[phase], STOP_NS[phase])
    if not 0.5 < abs(large) / (2 * SWING_V) < 1.5:
        raise BenchError(f"phase {phase}: large step of {large * 1e3:.1f} mV, not the {2 * SWING_V * 1e3:.0f} mV intended")
    final, read = np.interp([STOP_NS[phase], large_end + window], time, dm)
    residual = abs(read - final) / abs(large)
    return tau, slew_rate(residual, tau, large, window)


def hold_residual(time, dm, window):
    """Fraction of the held output missing at the end of the window after the kick; positive if smaller."""
    before, read = np.interp([KICK_NS - 1.0, KICK_NS + window], time, dm)
    if abs(before) < SWING_V:
        raise BenchError(f"held output of {before * 1e3:.0f} mV, not the {2 * SWING_V * 1e3:.0f} mV intended")
    return 1 - read / before


def phase_networks(folder, branches, header, netlist, ports, biases, windows):
    result = {k: {"tau_ns": {}, "slew_v_per_ns": {}} for k in OTAS}
    for k in OTAS:
        for phase in PHASES:
            name, text = step_deck(branches, k, phase, biases[k], ports, header, netlist)
            direct_op(run(folder, name, text), name)
            data = read_columns(folder / f"{name}.dat", 2)
            time, dm = data[:, 0] * 1e9, data[:, 1]
            if time[-1] < STOP_NS[phase] - 0.01:
                raise BenchError(f"{name}.dat ends at {time[-1]:.1f} ns, before {STOP_NS[phase]:g} ns")
            window = windows[f"phi{phase}"]
            tau, slew = phase_steps(time, dm, phase, window)
            result[k]["tau_ns"][f"phi{phase}"] = tau
            result[k]["slew_v_per_ns"][f"phi{phase}"] = slew
            if phase == 1:
                result[k]["hold_residual"] = float(hold_residual(time, dm, window))
    return result


# NOISE

def sampled_noise(folder, branches, header, netlist, ports, biases):
    """Variance at each summing node from the amplifier side of its phase networks, over the whole sweep."""
    settled = {(k, phase): biases[k] for k in OTAS for phase in PHASES}
    # The noise bench prints its own checks, which are kept in a file so that they are not read as our figures.
    with open(folder / "noise_checks.txt", "w") as checks, contextlib.redirect_stdout(checks):
        spectra, _, _ = ota_decks(branches, folder, header, netlist, settled, ports)
    result = {}
    for k in OTAS:
        result[k] = {}
        for phase in PHASES:
            frequency, density = spectra[(k, phase)]
            variance = float(np.trapezoid(density, frequency))
            if not variance > 0:
                raise BenchError(f"OTA {k}, phase {phase}: no noise")
            result[k][f"phi{phase}"] = variance
    return result


# PARAMETER FILE

def node_capacitances(stray, node):
    """summing_f and switched_f of the parameter file, from the array's strays and the load deck's figures."""
    # The grounded tops alone read their coupling to the node's other tops too, so taking them from the whole
    # node keeps the phi2 total exact and gives them the whole charge they carry away.
    return {"summing_f": {str(k): stray[k]["node"] - stray[k]["switched"] + node[k]["node"] for k in OTAS},
            "switched_f": {str(k): stray[k]["switched"] + node[k]["switched"] for k in OTAS}}


def assemble(environment, windows, halves, stray, node, adc_f, dc, steps, noise):
    parameters = {"format": FORMAT, "corner": environment["corner"], "temp_c": environment["temp_c"],
                  "vdd": environment["vdd"], "seed": environment["seed"],
                  "clock": {"period_ns": PERIOD_NS, "settle_ns": windows},
                  "branches": halves,
                  **node_capacitances(stray, node),
                  "adc_f": adc_f,
                  "ota": {}}
    for k in OTAS:
        parameters["ota"][str(k)] = {"gain": dc[k]["gain"], "offset_v": dc[k]["offset_v"],
                                     "tau_ns": steps[k]["tau_ns"], "slew_v_per_ns": steps[k]["slew_v_per_ns"],
                                     "hold_residual": steps[k]["hold_residual"], "noise_v2": noise[k]}
    return parameters


def blocks(folder, header, netlist, branches, noise=True):
    """Every block bench at this corner or sample; the checked parameter file's contents and its path."""
    environment = corner_environment()
    ports = array_ports(netlist)
    windows = clock_windows(folder, header, netlist)
    halves, stray = array_capacitances(run(folder, "array", array_deck(branches, header, netlist)), branches)
    adc_f, node = loads(folder, branches, header, netlist)
    dc = ota_dc(folder, header, netlist)
    biases = {k: dc[k]["bias"] for k in OTAS}
    steps = phase_networks(folder, branches, header, netlist, ports, biases, windows)
    if noise:
        noise = sampled_noise(folder, branches, header, netlist, ports, biases)
    else:
        noise = {k: {f"phi{phase}": 0.0 for phase in PHASES} for k in OTAS}  # gain runs are noise-free
    path = folder / "parameters.json"
    dump(assemble(environment, windows, halves, stray, node, adc_f, dc, steps, noise), path)
    try:
        return load(path, branches), path
    except ParameterError as error:
        raise BenchError(f"parameter file: {error}") from None
