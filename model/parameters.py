"""Reader of the model's parameter files, which the block benches write one per corner or mismatch sample."""

import copy
import json
import math
from pathlib import Path

FORMAT = "warlet-model-parameters 2"
PHASES = ("phi1", "phi2")
OTAS = ("1", "2", "3")
GAIN_POINTS = 5
GAIN_SPAN_V = 0.7
UNIT_F = 2e-15 * 5.15 * 5.15        # 5 x 5 um MIM unit at the kit's typical density and edge growth
TOP_KEYS = ("format", "corner", "temp_c", "vdd", "seed", "clock", "branches", "summing_f", "switched_f", "adc_f", "ota")
OTA_KEYS = ("gain", "offset_v", "tau_ns", "slew_v_per_ns", "hold_residual", "noise_v2")

# Sign of offset_v: the OTA gives vout = A*(v_inp - v_inn + offset_v). The summing node of an integrator is the
# OTA's inverting side, so with the output at zero the summing-node pair (the side that feeds outp, less the
# other) sits at +offset_v, and in general at offset_v - vout/A.


class ParameterError(Exception):
    pass


# FIELD CHECKS

def keys(where, value, expected):
    if not isinstance(value, dict):
        raise ParameterError(f"{where}: expected an object")
    missing = [key for key in expected if key not in value]
    if missing:
        raise ParameterError(f"{where}: missing {', '.join(missing)}")
    extra = [key for key in value if key not in expected]
    if extra:
        raise ParameterError(f"{where}: unknown {', '.join(extra)}")
    return value


def number(where, value, low=None, positive=False, below=None):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ParameterError(f"{where}: {value!r} is not a number")
    value = float(value)
    if not math.isfinite(value):
        raise ParameterError(f"{where}: {value!r} is not finite")
    if positive and value <= 0:
        raise ParameterError(f"{where}: {value!r} must be positive")
    if low is not None and value < low:
        raise ParameterError(f"{where}: {value!r} is below {low:g}")
    if below is not None and value >= below:
        raise ParameterError(f"{where}: {value!r} must be below {below:g}")
    return value


def per_phase(where, value, **limits):
    keys(where, value, PHASES)
    return {phase: number(f"{where}.{phase}", value[phase], **limits) for phase in PHASES}


def gain_curve(where, value):
    if not isinstance(value, list) or len(value) < GAIN_POINTS:
        raise ParameterError(f"{where}: needs at least {GAIN_POINTS} [volts, gain] points")
    points = []
    for index, point in enumerate(value):
        if not isinstance(point, list) or len(point) != 2:
            raise ParameterError(f"{where}[{index}]: expected [volts, gain]")
        points.append([number(f"{where}[{index}] volts", point[0]), number(f"{where}[{index}] gain", point[1], positive=True)])
    if any(later[0] <= earlier[0] for earlier, later in zip(points, points[1:])):
        raise ParameterError(f"{where}: output voltages are not ascending")
    if points[0][0] > -GAIN_SPAN_V + 1e-9 or points[-1][0] < GAIN_SPAN_V - 1e-9:
        raise ParameterError(f"{where}: points must span at least -{GAIN_SPAN_V} to +{GAIN_SPAN_V} V")
    return points


# VALIDATION

def validate(data, branches, where="parameters"):
    """A checked copy of a parameter set, against the branch table it will be used with."""
    keys(where, data, TOP_KEYS)
    if data["format"] != FORMAT:
        raise ParameterError(f"{where}: format is {data['format']!r}, not {FORMAT!r}")
    if not isinstance(data["corner"], str) or not data["corner"]:
        raise ParameterError(f"{where}.corner: expected a corner name")
    seed = data["seed"]
    if seed is not None and (isinstance(seed, bool) or not isinstance(seed, int)):
        raise ParameterError(f"{where}.seed: {seed!r} is neither an integer nor null")

    clock = keys(f"{where}.clock", data["clock"], ("period_ns", "settle_ns"))
    period = number(f"{where}.clock.period_ns", clock["period_ns"], positive=True)
    checked = {
        "format": FORMAT,
        "corner": data["corner"],
        "temp_c": number(f"{where}.temp_c", data["temp_c"], low=-273.15),
        "vdd": number(f"{where}.vdd", data["vdd"], positive=True),
        "seed": seed,
        "clock": {"period_ns": period,
                  "settle_ns": per_phase(f"{where}.clock.settle_ns", clock["settle_ns"], positive=True, below=period / 2)},
    }

    names = [branch.name for branch in branches]
    table = data["branches"]
    if not isinstance(table, dict):
        raise ParameterError(f"{where}.branches: expected an object")
    missing = [name for name in names if name not in table]
    extra = [name for name in table if name not in names]
    if missing or extra:
        raise ParameterError(f"{where}.branches: missing {missing or 'none'}, not in the branch table {extra or 'none'}")
    checked["branches"] = {}
    for name in names:
        halves = keys(f"{where}.branches.{name}", table[name], ("p", "n"))
        checked["branches"][name] = {half: number(f"{where}.branches.{name}.{half}", halves[half], positive=True)
                                     for half in ("p", "n")}

    summing = keys(f"{where}.summing_f", data["summing_f"], OTAS)
    checked["summing_f"] = {k: number(f"{where}.summing_f.{k}", summing[k], low=0.0) for k in OTAS}
    switched = keys(f"{where}.switched_f", data["switched_f"], OTAS)
    checked["switched_f"] = {k: number(f"{where}.switched_f.{k}", switched[k], low=0.0) for k in OTAS}
    checked["adc_f"] = number(f"{where}.adc_f", data["adc_f"], positive=True)

    otas = keys(f"{where}.ota", data["ota"], OTAS)
    checked["ota"] = {}
    for k in OTAS:
        ota = keys(f"{where}.ota.{k}", otas[k], OTA_KEYS)
        name = f"{where}.ota.{k}"
        checked["ota"][k] = {
            "gain": gain_curve(f"{name}.gain", ota["gain"]),
            "offset_v": number(f"{name}.offset_v", ota["offset_v"]),
            "tau_ns": per_phase(f"{name}.tau_ns", ota["tau_ns"], positive=True),
            "slew_v_per_ns": per_phase(f"{name}.slew_v_per_ns", ota["slew_v_per_ns"], positive=True),
            "hold_residual": number(f"{name}.hold_residual", ota["hold_residual"], low=-0.5, below=0.5),
            "noise_v2": per_phase(f"{name}.noise_v2", ota["noise_v2"], low=0.0),
        }
    return checked


def load(path, branches=None):
    """Checked parameters from a JSON file, against the branch table of model/branches.csv unless one is given."""
    if branches is None:
        from model.coefficients import read_table
        branches = read_table(Path(__file__).resolve().parent / "branches.csv")
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ParameterError(f"{path}: cannot read ({error.strerror or error})") from None
    try:
        data = json.loads(text, parse_constant=lambda token: float("nan"))
    except json.JSONDecodeError as error:
        raise ParameterError(f"{path}: not JSON ({error})") from None
    return validate(data, branches, where=path.name)


def dump(parameters, path):
    Path(path).write_text(json.dumps(parameters, indent=2, allow_nan=False) + "\n")


# IDEAL SET

def ideal(branches, unit_f=UNIT_F, temp_c=27.0, corner="tt", vdd=1.8):
    """Parameters of a perfect filter: branch values from the table, OTAs with huge gain and no settling error,
    no residuals, offsets or noise. Zero tau and infinite slew keep this set in memory only, so
    nearly_ideal() is written where a file is needed."""
    flat = [[volts, 1e12] for volts in (-1.0, -0.5, 0.0, 0.5, 1.0)]
    ota = {"gain": flat, "offset_v": 0.0, "tau_ns": {"phi1": 0.0, "phi2": 0.0},
           "slew_v_per_ns": {"phi1": math.inf, "phi2": math.inf}, "hold_residual": 0.0,
           "noise_v2": {"phi1": 0.0, "phi2": 0.0}}
    return {
        "format": FORMAT, "corner": corner, "temp_c": float(temp_c), "vdd": float(vdd), "seed": None,
        "clock": {"period_ns": 125.0, "settle_ns": {"phi1": 54.0, "phi2": 54.0}},
        "branches": {branch.name: {"p": branch.value * unit_f, "n": branch.value * unit_f} for branch in branches},
        "summing_f": {k: 0.0 for k in OTAS},
        "switched_f": {k: 0.0 for k in OTAS},
        "adc_f": 2e-12,
        "ota": {k: copy.deepcopy(ota) for k in OTAS},
    }


def nearly_ideal(branches, unit_f=UNIT_F, temp_c=27.0):
    """The ideal set with finite figures a file can hold: settling and gain errors far below 1e-9."""
    parameters = ideal(branches, unit_f, temp_c)
    for ota in parameters["ota"].values():
        ota["gain"] = [[volts, 1e10] for volts, _ in ota["gain"]]
        ota["tau_ns"] = {"phi1": 1.0, "phi2": 1.0}
        ota["slew_v_per_ns"] = {"phi1": 1e3, "phi2": 1e3}
    return validate(parameters, branches)
