# ============================================================================
# test_model_fit.py      Model fit on synthetic block data
# ============================================================================

import math
import os
import tomllib

import numpy as np
import pytest

from suivet import model_fit
from suivet.model_blocks import FIT_TEMPERATURES, PAIR_COLUMNS, read_print
from suivet.model_fit import FitError
from suivet.spice import SpiceError

CASES = os.path.join(os.path.dirname(__file__), "cases")
with open(os.path.join(CASES, "model_known.toml"), "rb") as handle:
    KNOWN = tomllib.load(handle)


def known_parameters(**changes):
    parameters = dict(KNOWN["pair"], **KNOWN["units"], **KNOWN["supply"])
    parameters.update({f"vth{index}": value for index, value in enumerate(KNOWN["smooth"]["vth"])})
    parameters.update({f"off{index}": value
                       for index, value in enumerate(KNOWN["smooth"]["offset"])})
    parameters.update(vdd0=KNOWN["smooth"]["vdd"], idd=KNOWN["smooth"]["idd"])
    parameters.update(KNOWN["impedance"], **KNOWN["noise"])
    parameters.update(changes)
    return parameters


def synthetic_pair(parameters):
    """Pair sweeps that follow the known law, the tail drifting with cs."""
    law = [parameters[name] for name in model_fit.PAIR_NAMES]
    sweeps = []
    for point in FIT_TEMPERATURES:
        t = point - model_fit.NOMINAL
        tail_nominal = 54 * 6.5e-9
        share = np.linspace(0.05, 0.9, 120)
        current_a = share * tail_nominal
        shift = -model_fit.vth_device_swing(law, point, current_a, current_a[0])
        cs = 0.40 + shift
        tail = tail_nominal * (1 + (parameters["lam0"] + parameters["lam1"] * t) * (cs - cs[0]))
        current_f = tail - current_a
        sweeps.append({"temperature": point, "ia": current_a, "if": current_f, "cs": cs,
                       "dv": model_fit.pair_law(law, point, current_a, current_f)})
    return sweeps


def synthetic_chain(parameters):
    temperatures = np.array(FIT_TEMPERATURES)
    t = temperatures - model_fit.NOMINAL
    vth = np.polyval([parameters[f"vth{index}"] for index in range(4, -1, -1)], t)
    follower = np.polyval([parameters[f"off{index}"] for index in range(2, -1, -1)], t)
    chain = {"temperature": temperatures, "vdd": parameters["vdd0"], "idd": parameters["idd"]}
    for code in (0, 31):
        vcore = vth + model_fit.code_law(parameters, temperatures, code)
        chain[f"vth_{code}"] = vth
        chain[f"vcore_{code}"] = vcore
        chain[f"vout_{code}"] = vcore + follower

    # supply readings at 20 C
    point = 20.0
    ends = np.array([1.62, 1.98])
    chain["supply_temperature"] = point
    chain["supply_ends"] = ends
    chain["supply_vth"] = np.array([[model_fit.model_vref(parameters, point, 0, vdd)
                                     - model_fit.code_law(parameters, point, 0, vdd)
                                     - parameters["kd"] * (vdd - parameters["vdd0"])
                                     - np.polyval([parameters["off2"], parameters["off1"],
                                                   parameters["off0"]], point - 27)
                                     for vdd in ends]] * 2)
    chain["supply_vout"] = np.array([[model_fit.model_vref(parameters, point, code, vdd)
                                      for vdd in ends] for code in (0, 31)])
    bias = parameters["ku"] * (ends - parameters["vdd0"])
    chain["supply_input"] = np.array([200e-9 * (1 + bias)] * 2)

    frequency = np.logspace(0, 7, 71)
    chain["zout_frequency"] = frequency
    chain["zout_magnitude"] = parameters["rdc"] * np.abs(
        (1 + 1j * frequency / parameters["fzero"]) / (1 + 1j * frequency / parameters["fpole"]))
    frequency = np.logspace(-1, 5, 61)
    chain["noise_frequency"] = frequency
    chain["noise_density"] = np.sqrt(parameters["white"] + parameters["flicker"] / frequency)
    return chain


def fit(**changes):
    parameters = known_parameters(**changes)
    fitted, residuals = model_fit.fit_model(synthetic_chain(parameters), synthetic_pair(parameters))
    return parameters, fitted, residuals


# ----------------------------------------------------------------------------
# Recovery of known parameters
# ----------------------------------------------------------------------------

def test_fit_recovers_known_vref():
    parameters, fitted, residuals = fit()
    assert residuals["pair_mv"] < 0.01
    assert residuals["units_mv"] < 0.01
    for point in (-20.0, 27.0, 85.0):
        for code in (0, 7, 12, 13, 24, 31):
            expected = model_fit.model_vref(parameters, point, code)
            assert abs(model_fit.model_vref(fitted, point, code) - expected) < 2e-5


def test_fit_recovers_unit_current_and_tail():
    parameters, fitted, _ = fit()
    assert fitted["u0"] == pytest.approx(parameters["u0"], rel=0.01)
    assert fitted["nt0"] == pytest.approx(parameters["nt0"], rel=0.005)
    assert fitted["lam0"] == pytest.approx(parameters["lam0"], rel=0.02)


@pytest.mark.parametrize("name,factor", [("u0", 2.0), ("u0", 0.5), ("nt0", 1.1)])
def test_fit_follows_a_changed_current(name, factor):
    parameters, fitted, _ = fit(**{name: KNOWN["units"][name] * factor})
    assert fitted[name] == pytest.approx(parameters[name], rel=0.01)


def test_fit_keeps_the_sign_of_the_vth_slope():
    _, rising, _ = fit()
    _, falling, _ = fit(vth1=-KNOWN["smooth"]["vth"][1])
    assert rising["vth1"] == pytest.approx(KNOWN["smooth"]["vth"][1], rel=1e-3)
    assert falling["vth1"] == pytest.approx(-KNOWN["smooth"]["vth"][1], rel=1e-3)


def test_fit_recovers_supply_terms():
    parameters, fitted, _ = fit()
    assert fitted["kv"] == pytest.approx(parameters["kv"], rel=1e-3)
    assert fitted["ku"] == pytest.approx(parameters["ku"], rel=1e-2)
    for vdd in (1.62, 1.98):
        expected = model_fit.model_vref(parameters, 27.0, 13, vdd)
        assert abs(model_fit.model_vref(fitted, 27.0, 13, vdd) - expected) < 2e-5


def test_fit_recovers_impedance_and_noise():
    parameters, fitted, _ = fit()
    for name in ("rdc", "fzero", "fpole", "white", "flicker"):
        assert fitted[name] == pytest.approx(parameters[name], rel=1e-3)


def test_bit_drawn_short_moves_the_trimmed_code():
    # code 31 of a mirror whose bit 3 has four units instead of eight
    parameters = known_parameters()
    chain = synthetic_chain(parameters)
    temperatures = chain["temperature"]
    short = model_fit.code_law(parameters, temperatures, 27)
    chain["vcore_31"] = chain["vth_31"] + short
    chain["vout_31"] = chain["vout_31"] - model_fit.code_law(parameters, temperatures, 31) + short
    fitted, _ = model_fit.fit_model(chain, synthetic_pair(parameters))
    # code 12 holds bit 3, so it is drawn as code 8
    actual = model_fit.model_vref(parameters, 27.0, 8)
    assert abs(model_fit.model_vref(fitted, 27.0, 12) - actual) > 2e-3


# ----------------------------------------------------------------------------
# Missing and garbled input
# ----------------------------------------------------------------------------

def test_missing_chain_reading_fails():
    parameters = known_parameters()
    chain = synthetic_chain(parameters)
    del chain["vcore_31"]
    with pytest.raises(FitError, match="vcore_31"):
        model_fit.fit_model(chain, synthetic_pair(parameters))


def test_garbled_chain_reading_fails():
    parameters = known_parameters()
    chain = synthetic_chain(parameters)
    chain["vth_0"] = chain["vth_0"].copy()
    chain["vth_0"][3] = math.nan
    with pytest.raises(FitError, match="not finite"):
        model_fit.fit_model(chain, synthetic_pair(parameters))


def test_swapped_codes_fail():
    parameters = known_parameters()
    chain = synthetic_chain(parameters)
    chain["vcore_0"], chain["vcore_31"] = chain["vcore_31"], chain["vcore_0"]
    with pytest.raises(FitError, match="wrong sign or the readings are swapped"):
        model_fit.fit_model(chain, synthetic_pair(parameters))


def test_missing_pair_sweep_fails():
    parameters = known_parameters()
    with pytest.raises(FitError, match="no pair sweep"):
        model_fit.fit_model(synthetic_chain(parameters), [])


def test_short_pair_sweep_fails():
    parameters = known_parameters()
    sweeps = synthetic_pair(parameters)
    for name in ("dv", "ia", "if", "cs"):
        sweeps[2][name] = sweeps[2][name][:5]
    with pytest.raises(FitError, match="too few points"):
        model_fit.fit_model(synthetic_chain(parameters), sweeps)


def test_negative_noise_fails():
    frequency = np.logspace(-1, 5, 61)
    with pytest.raises(FitError):
        model_fit.fit_noise(frequency, -np.ones_like(frequency))


def test_parameter_file_needs_every_name(tmp_path):
    parameters = known_parameters()
    del parameters["flicker"]
    with pytest.raises(FitError, match="flicker"):
        model_fit.write_parameters(tmp_path / "parameters.spice", parameters)


def test_parameter_file_holds_every_name(tmp_path):
    path = tmp_path / "parameters.spice"
    model_fit.write_parameters(path, known_parameters())
    text = path.read_text()
    for name in model_fit.MODEL_NAMES:
        assert f".param {name} = " in text
        assert f"+ {name}={{{name}}}" in text


# ----------------------------------------------------------------------------
# ngspice tables
# ----------------------------------------------------------------------------

def test_pair_table_reads_cut_names():
    columns = read_print(os.path.join(CASES, "pair_table_good.txt"), PAIR_COLUMNS)
    assert columns["v(fb)"][1] == pytest.approx(0.3716)
    assert columns[PAIR_COLUMNS[4]][2] == pytest.approx(4.3e-12)


@pytest.mark.parametrize("name", ["pair_table_garbled.txt", "pair_table_missing_row.txt",
                                  "no_such_table.txt"])
def test_broken_pair_table_fails(name):
    with pytest.raises(SpiceError):
        read_print(os.path.join(CASES, name), PAIR_COLUMNS)
