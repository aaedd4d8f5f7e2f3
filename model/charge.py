import math

import numpy as np

from model.tones import measure_tone, multitone, tone_bin

BOLTZMANN = 1.380649e-23
SETTLE_PERIODS = 200        # start-up before a tone record, twice what leaves 1e-6 dB of transient
TONE_AMPLITUDE = 0.02       # differential peak per tone, as in the response bench
STOPBAND_AMPLITUDE = 0.15
STOPBAND_HZ = 1.2e6
GRID_V = 10.0               # half span of the tabulated OTA transfer
GRID_STEP_V = 1e-3
NONLINEAR_PASSES = 2
INPUT_LEAD = 0.5           # input sampled half a period after the output, in periods


# OTA STATIC TRANSFER

class Transfer:
    """Input needed for a given output, offset aside: the integral of 1/A(v) from 0 to the output, with A the
    small-signal gain interpolated from the curve and held at its end values beyond it."""

    def __init__(self, points):
        volts = np.array([point[0] for point in points], float)
        gains = np.array([point[1] for point in points], float)
        self.a0 = float(np.interp(0.0, volts, gains))
        self.linear = bool(np.all(gains == gains[0]))
        if self.linear:
            return
        self.grid = np.arange(-GRID_V, GRID_V + GRID_STEP_V / 2, GRID_STEP_V)
        inverse = 1.0 / np.interp(self.grid, volts, gains)
        steps = 0.5 * (inverse[1:] + inverse[:-1]) * np.diff(self.grid)
        integral = np.concatenate([[0.0], np.cumsum(steps)])
        self.table = integral - np.interp(0.0, self.grid, integral)

    def __call__(self, output):
        if self.linear:
            return output / self.a0
        return float(np.interp(output, self.grid, self.table))


# SETTLING

def left_over(step, tau, slew, window):
    """Part of a step still missing at the end of a phase: slewing at `slew` while the error exceeds slew*tau,
    then single-pole settling with `tau`, over `window` (ns and V/ns)."""
    size = abs(step)
    if size == 0.0 or tau == 0.0:
        return 0.0
    knee = slew * tau
    if size <= knee:
        return step * math.exp(-window / tau)
    slewing = (size - knee) / slew
    if slewing >= window:
        rest = size - slew * window
    else:
        rest = knee * math.exp(-(window - slewing) / tau)
    return math.copysign(rest, step)


# LADDER

class Ladder:
    """The three integrators as charge balances at their summing nodes, built from a branch table and a checked
    parameter set. Voltages are differential, charges are in coulombs per half, and each branch counts with
    the mean of its two halves."""

    def __init__(self, parameters, branches, linear=False):
        self.parameters = parameters
        self.period_s = parameters["clock"]["period_ns"] * 1e-9
        self.window = parameters["clock"]["settle_ns"]
        self.kelvin = parameters["temp_c"] + 273.15
        otas = [parameters["ota"][str(k)] for k in (1, 2, 3)]
        self.transfers = [Transfer(ota["gain"]) for ota in otas]
        if linear:
            self.transfers = [Transfer([[-1.0, transfer.a0], [1.0, transfer.a0]]) for transfer in self.transfers]
        self.nonlinear = any(not transfer.linear for transfer in self.transfers)
        self.offset = np.array([0.0 if linear else ota["offset_v"] for ota in otas])
        self.tau = {phase: [ota["tau_ns"][phase] for ota in otas] for phase in ("phi1", "phi2")}
        self.slew = {phase: [math.inf if linear else ota["slew_v_per_ns"][phase] for ota in otas] for phase in ("phi1", "phi2")}
        self.residual = np.array([ota["hold_residual"] for ota in otas])
        self.ota_sigma = {phase: np.sqrt([ota["noise_v2"][phase] for ota in otas]) for phase in ("phi1", "phi2")}

        # BRANCH GROUPS
        value = {name: 0.5 * (halves["p"] + halves["n"]) for name, halves in parameters["branches"].items()}
        integrating = np.zeros(3)
        self.unswitched = np.zeros((3, 3))      # sign*C of branches that never switch, row fed from column
        self.in_phase = np.zeros((3, 3))        # direct and floating branches whose plate follows an output in phi2
        self.delayed = np.zeros((3, 3))
        self.from_input = np.zeros(3)
        self.dumped = np.zeros(3)               # direct and delayed C, reset every period
        self.floating = []                      # (integrator, source or None, sign, C)
        kept = np.zeros(3)
        for branch in branches:
            k, c = branch.integrator - 1, value[branch.name]
            source = None if branch.source == "in" else int(branch.source[1]) - 1
            if branch.kind == "integrating":
                integrating[k] += c
            elif branch.kind == "unswitched":
                self.unswitched[k, source] += branch.sign * c
                kept[k] += c
            elif branch.kind == "delayed":
                if source is None:
                    raise ValueError(f"branch {branch.name}: a delayed branch cannot take the input")
                self.delayed[k, source] += branch.sign * c
                self.dumped[k] += c
            else:
                if source is None:
                    self.from_input[k] += branch.sign * c
                else:
                    self.in_phase[k, source] += branch.sign * c
                if branch.kind == "floating":
                    self.floating.append((k, source, branch.sign, c))
                else:
                    self.dumped[k] += c
        if np.any(integrating <= 0):
            raise ValueError("every integrator needs an integrating capacitor")
        self.integrating = integrating
        self.hold_c = integrating + kept + np.array([parameters["summing_f"][str(k)] for k in (1, 2, 3)])
        self.float_c = np.zeros(3)
        self.float_rows = np.zeros((3, len(self.floating)))
        for index, (k, _, _, c) in enumerate(self.floating):
            self.float_c[k] += c
            self.float_rows[k, index] = 1.0
        # Parasitics of the direct and delayed top plates join the node on phi2 and are grounded on phi1, so
        # they carry the node's error away every period like an empty branch. This is what raises the offset
        # gains above the branch table's.
        self.switched_c = np.array([parameters["switched_f"][str(k)] for k in (1, 2, 3)])
        self.total_c = self.hold_c + self.dumped + self.float_c + self.switched_c

        # PHASE MATRICES
        # The linear part of each balance carries 1/A(0), and the rest of the OTA transfer is iterated on.
        self.hold_matrix = np.diag(integrating) - self.unswitched
        self.phi2_matrix = self.hold_matrix - self.in_phase
        a0 = np.array([transfer.a0 for transfer in self.transfers])
        self.hold_solve = np.linalg.inv(self.hold_matrix + np.diag(self.hold_c / a0))
        self.phi2_solve = np.linalg.inv(self.phi2_matrix + np.diag(self.total_c / a0))
        self.phi2_solve_apart = np.linalg.inv(self.hold_matrix + np.diag(self.total_c / a0))
        self.a0 = a0
        self.chain = self.in_phase_depth()

    def in_phase_depth(self):
        """Longest chain of in-phase branches, which is how many times phi2 is solved again with the sources'
        settled-so-far outputs."""
        linked = self.in_phase != 0
        depth, reach = 0, linked.copy()
        while reach.any() and depth < 3:
            depth += 1
            reach = (reach.astype(int) @ linked.astype(int)) > 0
        return depth

    def size(self):
        return 6 + len(self.floating)

    def start(self):
        return np.zeros(self.size())

    # BALANCE

    def settled(self, solve, capacitance, drive):
        """Outputs that meet a phase's balance, matrix @ V + capacitance*g(V) = drive, with `solve` the inverse of
        the matrix plus capacitance/A(0)."""
        outputs = solve @ drive
        if not self.nonlinear:
            return outputs
        for _ in range(NONLINEAR_PASSES):
            bend = np.array([transfer(v) - v / a for transfer, v, a in zip(self.transfers, outputs, self.a0)])
            outputs = solve @ (drive - capacitance * bend)
        return outputs

    def approach(self, target, start, phase):
        tau, slew, window = self.tau[phase], self.slew[phase], self.window[phase]
        return np.array([target[k] - left_over(target[k] - start[k], tau[k], slew[k], window) for k in range(3)])

    # PHASES

    def hold(self, state, ota1=0.0):
        """Phi1: only the integrating and unswitched plates and the node's own capacitance stay on each summing
        node, whose charge is kept. Returns the settled and the reached outputs, and the outputs as the delayed
        branches and the ADC take them after their kick."""
        target = self.settled(self.hold_solve, self.hold_c, self.hold_c * (self.offset + ota1) - state[3:6])
        reached = self.approach(target, state[:3], "phi1")
        return target, reached, reached - self.residual * target

    def integrate(self, state, sampled, vin, reset=0.0, ota2=0.0):
        """Phi2: every plate joins its summing node. Delayed plates bring -sign*C times their sampled source,
        direct plates come back empty and floating plates bring what they kept from the last phi2, each with the
        kT/C of its last sampling. Returns the reached outputs and the summing-node voltages at the end."""
        before = state[3:6] - self.delayed @ sampled + self.float_rows @ state[6:] + reset
        drive = self.total_c * (self.offset + ota2) - before + self.from_input * vin
        target = self.settled(self.phi2_solve, self.total_c, drive)
        reached = self.approach(target, sampled, "phi2")
        if self.chain and np.any(reached != target):
            # In-phase plates end where their sources really are, not where those would have settled.
            for _ in range(self.chain):
                target = self.settled(self.phi2_solve_apart, self.total_c, drive + self.in_phase @ reached)
                reached = self.approach(target, sampled, "phi2")
        error = (before + self.phi2_matrix @ reached - self.from_input * vin) / self.total_c
        return reached, error

    def release(self, reached, error, vin, leave=None, float_noise=None):
        """End of phi2: switched plates leave with their charge, the floating ones keep it for the next phi2."""
        floats = np.empty(len(self.floating))
        for index, (k, source, sign, c) in enumerate(self.floating):
            plate = vin if source is None else reached[source]
            floats[index] = c * (error[k] + sign * plate)
        held = self.hold_c * error - self.hold_matrix @ reached
        if leave is not None:
            floats += float_noise
            held -= leave + self.float_rows @ float_noise
        return np.concatenate([reached, held, floats])

    def period(self, state, vin, reset=0.0, leave=None, float_noise=None, ota1=0.0, ota2=0.0):
        """One period from the end of phi2 to the next. The state holds the outputs, the charge kept on each
        summing node through phi1 and the charge of each floating branch. Returns the new state and the
        output sample, taken at the end of phi1."""
        _, _, sampled = self.hold(state, ota1)
        reached, error = self.integrate(state, sampled, vin, reset, ota2)
        return self.release(reached, error, vin, leave, float_noise), sampled[2]


# RUNS

def inputs_at(ladder, vin, periods, first_sample_s):
    """Input samples at the end of each phi2, half a period after the output sample of the same period."""
    if callable(vin):
        if periods is None:
            raise ValueError("a callable input needs a number of periods")
        instants = first_sample_s + ladder.period_s * (np.arange(periods) + INPUT_LEAD)
        return np.broadcast_to(np.asarray(vin(instants), float), (periods,))
    samples = np.asarray(vin, float)
    periods = len(samples) if periods is None else periods
    if samples.ndim != 1 or len(samples) < periods:
        raise ValueError(f"{len(samples)} input samples for {periods} periods")
    return samples[:periods]


def noise_draws(ladder, periods, seed, ota_noise):
    """kT/C of every switching event as charge per summing node, and optionally the sampled OTA noise."""
    generator = np.random.default_rng(seed)
    charge_sigma = np.sqrt(2 * BOLTZMANN * ladder.kelvin * ladder.dumped)
    float_sigma = np.sqrt([2 * BOLTZMANN * ladder.kelvin * c for _, _, _, c in ladder.floating])
    draws = {"reset": generator.standard_normal((periods, 3)) * charge_sigma,
             "leave": generator.standard_normal((periods, 3)) * charge_sigma,
             "float_noise": generator.standard_normal((periods, len(ladder.floating))) * float_sigma}
    if ota_noise:
        draws["ota1"] = generator.standard_normal((periods, 3)) * ladder.ota_sigma["phi1"]
        draws["ota2"] = generator.standard_normal((periods, 3)) * ladder.ota_sigma["phi2"]
    return draws


def run(parameters, branches, vin, periods=None, seed=None, noise=False, ota_noise=False, first_sample_s=0.0,
        ladder=None):
    """Output samples (V3 differential, at smp's falling edge) for an input given as one sample a period or as a
    callable of time. Output sample n is taken at first_sample_s + n*T, from a cleared filter at n = 0. The seed
    defaults to the parameters' own, or 1 where that is null."""
    ladder = ladder or Ladder(parameters, branches)
    inputs = inputs_at(ladder, vin, periods, first_sample_s)
    if seed is None:
        seed = 1 if parameters["seed"] is None else parameters["seed"]
    draws = noise_draws(ladder, len(inputs), seed, ota_noise) if noise or ota_noise else {}
    if ota_noise and not noise:
        draws = {name: draws[name] for name in ("ota1", "ota2")}
    state = ladder.start()
    samples = np.empty(len(inputs))
    for n, value in enumerate(inputs):
        state, samples[n] = ladder.period(state, value, **{name: rows[n] for name, rows in draws.items()})
    return samples


# TONES AND GAIN

def tone_set(frequencies, amplitude=TONE_AMPLITUDE, stopband_amplitude=STOPBAND_AMPLITUDE):
    inband = [(f, amplitude) for f in frequencies if f < STOPBAND_HZ]
    stopband = [(f, stopband_amplitude) for f in frequencies if f >= STOPBAND_HZ]
    return multitone(inband, stopband)


def transfer(parameters, branches, frequencies, amplitude=TONE_AMPLITUDE, stopband_amplitude=STOPBAND_AMPLITUDE,
             count=400, settle=SETTLE_PERIODS, ladder=None):
    """Complex output over input of a multitone on exact bins, read with measure_tone as the response bench reads
    its record. The phase is that of the output sample against the input at the same instant."""
    ladder = ladder or Ladder(parameters, branches)
    fs = 1.0 / ladder.period_s
    frequencies = [float(f) for f in np.atleast_1d(frequencies)]
    for f in frequencies:
        tone_bin(f, fs, count)
    tones = tone_set(frequencies, amplitude, stopband_amplitude)

    def vin(time):
        return sum(a * np.sin(2 * math.pi * f * time + math.radians(phase)) for f, a, phase in tones)

    samples = run(parameters, branches, vin, periods=settle + count, ladder=ladder)[settle:]
    found = {}
    for f, a, phase in tones:
        measured, measured_phase = measure_tone(samples, f, fs, first_instant=settle * ladder.period_s)
        found[f] = measured / a * np.exp(1j * math.radians(measured_phase - phase))
    return np.array([found[f] for f in frequencies])


def record(parameters, branches, setup, first_instant, settle=SETTLE_PERIODS, ladder=None):
    """Model samples for the tones of a bench's .tones setup (as read_tones gives it), at the instants of a bench
    record whose first sample is at first_instant, after `settle` periods from a cleared filter."""
    ladder = ladder or Ladder(parameters, branches)
    if not math.isclose(setup["fs"] * ladder.period_s, 1.0, rel_tol=1e-9):
        raise ValueError(f"the record's fs {setup['fs']:g} Hz is not the parameters' clock")
    tones = setup["tones"]

    def vin(time):
        return sum(a * np.sin(2 * math.pi * f * time + math.radians(phase)) for f, a, phase in tones)

    start = first_instant - settle * ladder.period_s
    return run(parameters, branches, vin, periods=settle + setup["count"], first_sample_s=start, ladder=ladder)[settle:]


def gains(parameters, branches, frequencies, **options):
    """Gain in dB at each frequency, from the time-stepped model."""
    return 20 * np.log10(np.abs(transfer(parameters, branches, frequencies, **options)))


def offset_gains(parameters, branches, offset_v=1e-3, periods=4000, tail=200):
    """DC output over input offset with offset_v at one OTA at a time and the others at zero."""
    found = []
    for k in ("1", "2", "3"):
        trial = {**parameters, "ota": {j: {**ota, "offset_v": offset_v if j == k else 0.0}
                                       for j, ota in parameters["ota"].items()}}
        samples = run(trial, branches, np.zeros(periods))
        last, before = samples[-tail:].mean(), samples[-2 * tail:-tail].mean()
        if abs(last - before) > 1e-6 * abs(last) + 1e-12:
            raise RuntimeError(f"OTA {k}: the output has not settled after {periods} periods")
        found.append(float(last / offset_v))
    return found


# LINEARISED FORM

def state_space(parameters, branches):
    """Matrices of the period map of the linearised model (gain A(0), no slewing, no offset), probed from
    Ladder.period: state(n+1) = F state(n) + G vin(n), sample(n) = H state(n). The charge part of the state is
    scaled by the mean integrating capacitance."""
    ladder = Ladder(parameters, branches, linear=True)
    size = ladder.size()
    scale = np.ones(size)
    scale[3:] = ladder.integrating.mean()
    forward, output = np.empty((size, size)), np.empty(size)
    for i in range(size):
        probe = np.zeros(size)
        probe[i] = scale[i]
        after, output[i] = ladder.period(probe, 0.0)
        forward[:, i] = after / scale
    after, _ = ladder.period(np.zeros(size), 1.0)
    return forward, after / scale, output, ladder.period_s


def linear_response(parameters, branches, frequencies):
    """Output sample over the input at the same instant, for a sine at each frequency, from the probed period
    map. Agrees with transfer() on the time-stepped model wherever that stays small-signal."""
    forward, drive, output, period = state_space(parameters, branches)
    frequencies = np.atleast_1d(np.asarray(frequencies, float))
    z = np.exp(2j * math.pi * frequencies * period)
    size = len(drive)
    states = np.linalg.solve(z[:, None, None] * np.eye(size) - forward, np.broadcast_to(drive, (len(z), size))[..., None])
    return (states[..., 0] @ output) * np.exp(2j * math.pi * frequencies * period * INPUT_LEAD)
