# ============================================================================
# test_model_equations.py  Compiled model against its Python equations
# ============================================================================

import os

import pytest

from suivet import model_fit
from suivet.spice import MODEL, Simulator
from test_model_fit import known_parameters

DECK = """* Suivet model with ideal pins
.include {parameters}
vsupply  vdd 0 dc 1.8
vtrim0   trim0 0 dc 0
vtrim1   trim1 0 dc 0
vtrim2   trim2 0 dc 0
vtrim3   trim3 0 dc 0
vtrim4   trim4 0 dc 0
iprobe   0 vref dc 0 ac 1
nref vdd 0 trim0 trim1 trim2 trim3 trim4 vref suivet_fit
.end
"""


@pytest.fixture(scope="module")
def model(tmp_path_factory):
    assert os.path.exists(MODEL), f"{MODEL} is missing: run 'make model' first"
    folder = tmp_path_factory.mktemp("model")
    parameters = known_parameters()
    path = folder / "parameters.spice"
    model_fit.write_parameters(path, parameters)
    deck = folder / "model.sp"
    deck.write_text(DECK.format(parameters=path))
    simulator = Simulator(str(deck), str(folder))
    yield simulator, parameters
    simulator.close()


def operating_point(simulator, code, vdd, temperature):
    simulator.command(f"alter vsupply dc = {vdd}")
    for bit in range(5):
        level = vdd if (code >> bit) & 1 else 0.0
        simulator.command(f"alter vtrim{bit} dc = {level}")
    simulator.command(f"option temp = {temperature}")
    simulator.command("op")
    return simulator.value("v(vref)")


@pytest.mark.parametrize("code", [0, 5, 12, 13, 31])
@pytest.mark.parametrize("temperature", [-20.0, 27.0, 85.0])
def test_vref_follows_the_equations(model, code, temperature):
    simulator, parameters = model
    expected = model_fit.model_vref(parameters, temperature, code)
    assert operating_point(simulator, code, 1.8, temperature) == pytest.approx(expected, abs=1e-6)


@pytest.mark.parametrize("vdd", [1.62, 1.98])
def test_supply_term_follows_the_equations(model, vdd):
    simulator, parameters = model
    expected = model_fit.model_vref(parameters, 27.0, 13, vdd)
    assert operating_point(simulator, 13, vdd, 27.0) == pytest.approx(expected, abs=1e-6)


def test_output_impedance_and_noise(model):
    simulator, parameters = model
    operating_point(simulator, 13, 1.8, 27.0)
    simulator.command("ac lin 1 1e3 1e3")
    magnitude = simulator.value("vm(vref)")
    zero, pole = parameters["fzero"], parameters["fpole"]
    expected = parameters["rdc"] * abs((1 + 1j * 1e3 / zero) / (1 + 1j * 1e3 / pole))
    assert magnitude == pytest.approx(expected, rel=1e-6)

    simulator.command("noise v(vref) iprobe dec 1 1 1e4")
    simulator.command("setplot previous")
    density = simulator.value("onoise_spectrum[0]")
    expected = (parameters["white"] + parameters["flicker"]) ** 0.5
    assert density == pytest.approx(expected, rel=1e-6)
