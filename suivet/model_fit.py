# ============================================================================
# model_fit.py           Parameters of the Verilog-A model from block runs
# ============================================================================

import math

import numpy as np
from scipy.optimize import least_squares

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
KELVIN = 273.15
NOMINAL = 27.0

# binary-weighted trim: the fixed section and the largest code, in units
FIXED_UNITS = 4
LARGEST_CODE = 31

# pair sweep points used, as the vth device's share of the tail
PAIR_SHARE = (0.05, 0.76)

# noise fit band, below the follower's own roll-off
NOISE_BAND = (0.1, 1e4)


class FitError(ValueError):
    pass


def thermal_voltage(temperature):
    return BOLTZMANN * (np.asarray(temperature) + KELVIN) / CHARGE


def offset(temperature):
    return np.asarray(temperature, dtype=float) - NOMINAL


def kelvin_ratio(temperature):
    return (np.asarray(temperature, dtype=float) + KELVIN) / (NOMINAL + KELVIN)


def inversion(current, specific):
    """EKV inverse: (VP - VS) / 2UT for a drain current and specific current."""
    return np.log(np.expm1(np.sqrt(current / specific)))


def _finite(name, values):
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise FitError(f"{name} is missing or not finite")
    return values


# ----------------------------------------------------------------------------
# Pair law
# ----------------------------------------------------------------------------

PAIR_NAMES = ["dvt0", "dvt1", "dvt2", "nf0", "nf1", "isf0", "xf", "na0", "na1", "isa0", "xa"]


def pair_law(parameters, temperature, current_a, current_f):
    """fb - vth of the pair for the currents of its vth and fb devices (A)."""
    p = dict(zip(PAIR_NAMES, parameters))
    t = offset(temperature)
    ut = thermal_voltage(temperature)
    ratio = kelvin_ratio(temperature)
    dvt = p["dvt0"] + p["dvt1"] * t + p["dvt2"] * t * t
    n_f = p["nf0"] + p["nf1"] * t
    n_a = p["na0"] + p["na1"] * t
    specific_f = p["isf0"] * ratio ** p["xf"]
    specific_a = p["isa0"] * ratio ** p["xa"]
    return (dvt + 2 * n_f * ut * inversion(current_f, specific_f)
            - 2 * n_a * ut * inversion(current_a, specific_a))


def vth_device_swing(parameters, temperature, current, reference):
    """VGS of the vth device at one current less at another (V)."""
    p = dict(zip(PAIR_NAMES, parameters))
    t = offset(temperature)
    n_a = p["na0"] + p["na1"] * t
    specific_a = p["isa0"] * kelvin_ratio(temperature) ** p["xa"]
    return 2 * n_a * thermal_voltage(temperature) * (
        inversion(current, specific_a) - inversion(reference, specific_a))


def fit_pair(sweeps):
    """Pair law and tail modulation from the pair sweeps.

    Each sweep holds temperature, dv (fb - vth), ia, if and cs. Points where
    the vth device carries between 5 % and 76 % of the tail (PAIR_SHARE)
    are used.
    """
    if not sweeps:
        raise FitError("no pair sweep")
    temperatures, dv, ia, i_f = [], [], [], []
    modulation = []
    for sweep in sweeps:
        point = float(sweep["temperature"])
        sweep_dv = _finite(f"pair dv at {point:g} C", sweep["dv"])
        sweep_ia = _finite(f"pair ia at {point:g} C", sweep["ia"])
        sweep_if = _finite(f"pair if at {point:g} C", sweep["if"])
        sweep_cs = _finite(f"pair cs at {point:g} C", sweep["cs"])
        if not sweep_dv.shape == sweep_ia.shape == sweep_if.shape == sweep_cs.shape:
            raise FitError(f"pair sweep at {point:g} C has columns of unequal length")
        tail = sweep_ia + sweep_if
        share = sweep_ia / tail
        used = (share > PAIR_SHARE[0]) & (share < PAIR_SHARE[1]) & (sweep_if > 0)
        if used.sum() < 10:
            raise FitError(f"pair sweep at {point:g} C covers too few points of the split")
        temperatures += [point] * int(used.sum())
        dv += list(sweep_dv[used])
        ia += list(sweep_ia[used])
        i_f += list(sweep_if[used])

        # tail current against its drain (cs), relative
        slope, intercept = np.polyfit(sweep_cs[used], tail[used], 1)
        middle = np.mean(tail[used])
        modulation.append((point, slope / middle))

    temperatures, dv, ia, i_f = map(np.array, (temperatures, dv, ia, i_f))

    # specific currents are fitted as logarithms of their ratio to the tail
    scale = float(np.median(ia + i_f))

    def unpack(values):
        values = list(values)
        values[5] = scale * math.exp(values[5])
        values[9] = scale * math.exp(values[9])
        return values

    guess = [dv.mean(), 0.0, 0.0, 1.3, 0.0, math.log(3.0), 0.5, 1.3, 0.0, math.log(0.15), 0.5]
    lower = [-2, -0.1, -1e-3, 0.5, -0.01, -7, -5, 0.5, -0.01, -9, -5]
    upper = [2, 0.1, 1e-3, 5, 0.01, 7, 5, 5, 0.01, 5, 5]
    result = least_squares(
        lambda values: (pair_law(unpack(values), temperatures, ia, i_f) - dv) * 1e3,
        guess, bounds=(lower, upper), max_nfev=2000)
    if not result.success:
        raise FitError(f"pair law fit failed: {result.message}")
    residual = np.abs(result.fun).max()

    points = np.array(modulation)
    lam1, lam0 = np.polyfit(offset(points[:, 0]), points[:, 1], 1)
    parameters = dict(zip(PAIR_NAMES, unpack(result.x)))
    parameters.update(lam0=lam0, lam1=lam1)
    return parameters, residual


# ----------------------------------------------------------------------------
# Code law: units of the trim mirror through the pair
# ----------------------------------------------------------------------------

def code_law(parameters, temperature, code, vdd=None):
    """fb - vth at a trim code, counting binary-weighted mirror units."""
    p = parameters
    t = offset(temperature)
    law = [p[name] for name in PAIR_NAMES]
    unit = p["u0"] * kelvin_ratio(temperature) ** p["xu"]
    tail_units = p["nt0"] + p["nt1"] * t
    if vdd is not None:
        unit = unit * (1 + p["ku"] * (vdd - p["vdd0"]))
        tail_units = tail_units * (1 + p["kn"] * (vdd - p["vdd0"]))
    modulation = p["lam0"] + p["lam1"] * t
    current_a = (FIXED_UNITS + np.asarray(code, dtype=float)) * unit
    # the tail's drain (cs) falls as the vth device's VGS grows
    source_shift = -vth_device_swing(law, temperature, current_a, FIXED_UNITS * unit)
    current_f = tail_units * unit * (1 + modulation * source_shift) - current_a
    return pair_law(law, temperature, current_a, current_f)


def fit_units(pair, temperatures, dv_low, dv_high):
    """Unit current, tail in units and the pair's own offset from fb - vth at
    codes 0 and 31 only."""
    temperatures = _finite("chain temperatures", temperatures)
    dv_low = _finite("fb - vth at code 0", dv_low)
    dv_high = _finite("fb - vth at code 31", dv_high)
    if not temperatures.shape == dv_low.shape == dv_high.shape:
        raise FitError("chain readings of unequal length")
    if not np.all(dv_high < dv_low):
        raise FitError("fb - vth does not fall from code 0 to code 31: the PTAT term "
                       "has the wrong sign or the readings are swapped")
    scale = pair["isa0"]

    def trial(values):
        return dict(pair, u0=values[0] * scale, xu=values[1], nt0=values[2], nt1=values[3],
                    dvt0=pair["dvt0"] + values[4] * 1e-3)

    def residual(values):
        low = code_law(trial(values), temperatures, 0)
        high = code_law(trial(values), temperatures, LARGEST_CODE)
        return np.concatenate([low - dv_low, high - dv_high]) * 1e3

    result = least_squares(residual, [0.05, 0.5, 54.0, 0.0, 0.0],
                           bounds=([1e-4, -5, 20, -1, -50], [10, 5, 120, 1, 50]), x_scale="jac")
    if not result.success or not np.all(np.isfinite(result.fun)):
        raise FitError(f"unit fit failed: {result.message}")
    fitted = trial(result.x)
    return {name: fitted[name] for name in ("u0", "xu", "nt0", "nt1", "dvt0")}, \
        np.abs(result.fun).max()


def bit_weights(currents):
    """Units of each trim bit from the mirror's current at code 0 and with
    each bit alone, one unit being a quarter of the fixed section."""
    currents = _finite("trim mirror currents", currents)
    if len(currents) != 6 or currents[0] <= 0:
        raise FitError("trim mirror currents are not code 0 and the five bits")
    unit = currents[0] / FIXED_UNITS
    return [float((current - currents[0]) / unit) for current in currents[1:]]


# ----------------------------------------------------------------------------
# Smooth terms
# ----------------------------------------------------------------------------

def fit_polynomial(name, temperatures, values, degree):
    temperatures = _finite(f"{name} temperatures", temperatures)
    values = _finite(name, values)
    if temperatures.shape != values.shape or len(values) <= degree:
        raise FitError(f"{name}: {len(values)} points cannot fix degree {degree}")
    coefficients = np.polyfit(offset(temperatures), values, degree)[::-1]
    residual = np.abs(np.polyval(coefficients[::-1], offset(temperatures)) - values).max()
    return list(coefficients), residual


def fit_supply(parameters, chain):
    """Supply term over the supply range at codes 0 and 31.

    vth and the bias current are read directly. The pair's own share, a
    constant (the fb device's drain is vdd) and a drift of the tail against
    the mirror units, is fitted to what is left.
    """
    ends = _finite("supply ends", chain["supply_ends"])
    if len(ends) != 2 or ends[1] <= ends[0]:
        raise FitError("supply readings are not at two supplies")
    span = ends[1] - ends[0]
    readings = {}
    for name in ("vth", "vout", "input"):
        values = _finite(f"supply {name}", chain[f"supply_{name}"])
        if values.shape != (2, 2):
            raise FitError(f"supply {name} readings are not two codes at two supplies")
        readings[name] = values
    if np.any(readings["input"] <= 0):
        raise FitError("supply readings hold a bias current at or below zero")
    point = float(chain["supply_temperature"])
    kv = float(np.mean(readings["vth"][:, 1] - readings["vth"][:, 0])) / span
    ku = float(np.mean(np.log(readings["input"][:, 1] / readings["input"][:, 0]))) / span
    changes = (readings["vout"][:, 1] - readings["vout"][:, 0]
               - (readings["vth"][:, 1] - readings["vth"][:, 0]))

    def residual(values):
        trial = dict(parameters, ku=ku, kd=values[0], kn=values[1])
        modelled = [values[0] * span + code_law(trial, point, code, ends[1])
                    - code_law(trial, point, code, ends[0]) for code in (0, LARGEST_CODE)]
        return (np.array(modelled) - changes) * 1e3

    result = least_squares(residual, [0.0, 0.0])
    if not result.success:
        raise FitError(f"supply fit failed: {result.message}")
    return {"kv": kv, "ku": ku, "kd": result.x[0], "kn": result.x[1]}


def fit_output_impedance(frequency, magnitude):
    """R_dc (1 + s/wz) / (1 + s/wp) through the AC magnitude."""
    frequency = _finite("output impedance frequency", frequency)
    magnitude = _finite("output impedance", magnitude)
    if frequency.shape != magnitude.shape or np.any(magnitude <= 0) or len(frequency) < 5:
        raise FitError("output impedance sweep is broken")
    start = [math.log(magnitude[0]), math.log(1e3), math.log(1e6)]

    def residual(values):
        dc, zero, pole = np.exp(values)
        response = dc * np.abs((1 + 1j * frequency / zero) / (1 + 1j * frequency / pole))
        return np.log(response) - np.log(magnitude)

    result = least_squares(residual, start)
    if not result.success:
        raise FitError(f"output impedance fit failed: {result.message}")
    dc, zero, pole = np.exp(result.x)
    if zero >= pole:
        raise FitError("output impedance has no inductive rise")
    return {"rdc": dc, "fzero": zero, "fpole": pole}, np.abs(result.fun).max()


def fit_noise(frequency, density):
    """White and 1/f voltage noise (V^2/Hz) through the output density."""
    frequency = _finite("noise frequency", frequency)
    density = _finite("noise density", density)
    if frequency.shape != density.shape or np.any(density <= 0):
        raise FitError("noise spectrum is broken")
    band = (frequency >= NOISE_BAND[0]) & (frequency <= NOISE_BAND[1])
    if band.sum() < 5:
        raise FitError("noise spectrum does not cover its fit band")
    power = density[band] ** 2
    matrix = np.column_stack([np.ones(band.sum()), 1 / frequency[band]]) / power[:, None]
    solution, *_ = np.linalg.lstsq(matrix, np.ones(band.sum()), rcond=None)
    white, flicker = solution
    if white <= 0 or flicker <= 0:
        raise FitError("noise fit gives a negative white or flicker term")
    model = np.sqrt(white + flicker / frequency[band])
    return {"white": white, "flicker": flicker}, np.abs(model / density[band] - 1).max()


# ----------------------------------------------------------------------------
# Whole fit
# ----------------------------------------------------------------------------

def fit_model(chain, sweeps):
    """Every model parameter from the chain readings and the pair sweeps.

    Returns the parameters and the largest residual of each step.
    """
    for key in ("temperature", "vdd", "vth_0", "vth_31", "vcore_0", "vcore_31", "vout_0",
                "vout_31", "supply_ends", "supply_vth", "supply_vout", "supply_input",
                "supply_temperature", "zout_frequency",
                "zout_magnitude", "noise_frequency", "noise_density", "idd"):
        if key not in chain:
            raise FitError(f"chain reading {key} is missing")
    temperatures = _finite("chain temperatures", chain["temperature"])
    residuals = {}

    pair, residuals["pair_mv"] = fit_pair(sweeps)
    units, residuals["units_mv"] = fit_units(
        pair, temperatures, np.asarray(chain["vcore_0"]) - chain["vth_0"],
        np.asarray(chain["vcore_31"]) - chain["vth_31"])

    vth = 0.5 * (np.asarray(chain["vth_0"]) + chain["vth_31"])
    vth_terms, residual = fit_polynomial("vth", temperatures, vth, 4)
    residuals["vth_mv"] = residual * 1e3

    follower = 0.5 * (np.asarray(chain["vout_0"]) - chain["vcore_0"]
                      + np.asarray(chain["vout_31"]) - chain["vcore_31"])
    follower_terms, residual = fit_polynomial("follower offset", temperatures, follower, 2)
    residuals["offset_mv"] = residual * 1e3

    supply = fit_supply(dict(pair, **units, vdd0=float(chain["vdd"])), chain)

    impedance, residuals["zout_log"] = fit_output_impedance(chain["zout_frequency"],
                                                            chain["zout_magnitude"])
    noise, residuals["noise_ratio"] = fit_noise(chain["noise_frequency"], chain["noise_density"])

    parameters = dict(pair)
    parameters.update(units)
    parameters.update({f"vth{index}": value for index, value in enumerate(vth_terms)})
    parameters.update({f"off{index}": value for index, value in enumerate(follower_terms)})
    parameters.update(supply, vdd0=float(chain["vdd"]))
    parameters["idd"] = float(_finite("supply current", [chain["idd"]])[0])
    parameters.update(impedance)
    parameters.update(noise)
    return parameters, residuals


def model_vref(parameters, temperature, code, vdd=None):
    """VREF of the model's equations, in Python, for tests and the yield."""
    p = parameters
    t = offset(temperature)
    vth = p["vth0"] + p["vth1"] * t + p["vth2"] * t ** 2 + p["vth3"] * t ** 3 + p["vth4"] * t ** 4
    follower = p["off0"] + p["off1"] * t + p["off2"] * t ** 2
    supply = 0.0 if vdd is None else (p["kv"] + p["kd"]) * (vdd - p["vdd0"])
    return vth + code_law(p, temperature, code, vdd) + follower + supply


MODEL_NAMES = (PAIR_NAMES + ["lam0", "lam1", "u0", "xu", "nt0", "nt1", "vth0", "vth1", "vth2",
                             "vth3", "vth4", "off0", "off1", "off2", "kv", "kd", "ku", "kn", "vdd0", "rdc", "fzero",
                             "fpole", "white", "flicker", "idd"])


def write_parameters(path, parameters, model="suivet_fit", comment="", names=MODEL_NAMES):
    """A .param per value and the .model card that reads them."""
    missing = [name for name in names if name not in parameters]
    if missing:
        raise FitError(f"parameters missing: {', '.join(missing)}")
    lines = ["* Suivet model parameters, written by suivet/model_fit.py"]
    if comment:
        lines.append(f"* {comment}")
    lines += [f".param {name} = {parameters[name]:.10e}" for name in names]
    lines.append(f".model {model} suivet")
    lines += [f"+ {name}={{{name}}}" for name in names]
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
