# ============================================================================
# model.py               Model fit and its agreement with the transistors
# ============================================================================

import argparse
import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from suivet import model_blocks  # noqa: E402
from suivet.circuit import (BOX_TEMPERATURES, LOAD, PINS, READ_COLD, READ_HOT,  # noqa: E402
                            TOP, write_schematic_header)
from suivet.model_fit import FitError, bit_weights, fit_model, write_parameters  # noqa: E402
from suivet.operating import is_live  # noqa: E402
from suivet.spice import Simulator, SpiceError  # noqa: E402
from suivet.trim import TrimError, code_from_readings  # noqa: E402

WHOLE = os.path.join(ROOT, "benches", "model", "whole.spice")
REFERENCE = os.path.join(ROOT, "benches", "model", "reference.spice")
SUPPLY_TEMPERATURE = 27.0
IMPEDANCE_FREQUENCY = 1e3
NOISE_FREQUENCIES = (1.0, 1e4)


class Static:
    """One loaded reference, transistors or model, at a code and supply."""

    def __init__(self, folder, name, includes, body):
        deck = os.path.join(folder, f"{name}.sp")
        model_blocks.write_top(deck, f"Suivet {name}, static", includes, body)
        self.name = name
        self.folder = folder
        self.simulator = Simulator(deck, folder)

    def set(self, code=None, vdd=None):
        if code is not None:
            self.simulator.command(f"alterparam code = {int(code)}")
        if vdd is not None:
            self.simulator.command(f"alterparam vdd = {vdd}")
        self.simulator.command("reset")

    def vref(self, temperature):
        self.simulator.command(f"option temp = {temperature}")
        self.simulator.command("op")
        vref = self.simulator.value("v(vref)")
        supply = -self.simulator.value("i(vsupply)") * 1e6
        if not is_live(vref, supply):
            raise SpiceError(f"{self.name} at {temperature:g} C is not at its live point "
                             f"(vref {vref:g} V, supply {supply:g} uA)")
        return vref

    def small_signal(self, temperature):
        """|Zout| at 1 kHz (ohm) and the noise density at 1 Hz and 10 kHz (V/rtHz)."""
        self.vref(temperature)
        self.simulator.command(f"ac lin 1 {IMPEDANCE_FREQUENCY} {IMPEDANCE_FREQUENCY}")
        impedance = self.simulator.value("vm(vref)")
        self.simulator.command(f"noise v(vref) iprobe dec 1 {min(NOISE_FREQUENCIES)} "
                               f"{max(NOISE_FREQUENCIES)}")
        self.simulator.command("setplot previous")
        table = model_blocks.print_table(self.simulator, self.folder, f"{self.name}_noise.txt",
                                         ["frequency", "onoise_spectrum"])
        densities = []
        for frequency in NOISE_FREQUENCIES:
            index = int(np.argmin(np.abs(np.log(table["frequency"] / frequency))))
            if abs(table["frequency"][index] / frequency - 1) > 1e-6:
                raise SpiceError(f"{self.name}: noise run has no point at {frequency:g} Hz")
            densities.append(table["onoise_spectrum"][index])
        return impedance, densities

    def close(self):
        self.simulator.close()


def arguments():
    parser = argparse.ArgumentParser(description="model fit against the transistors")
    parser.add_argument("--schematic", nargs=4, metavar=("PROCESS", "VDD", "TEMP", "FOLDER"),
                        help="run outside signoff on the schematic cells")
    return parser.parse_args()


def setting():
    """Folder, includes of the chain, of the pair and of the whole reference."""
    options = arguments()
    if options.schematic:
        process, vdd, temperature, folder = options.schematic
        os.makedirs(folder, exist_ok=True)
        header = write_schematic_header(folder, process, float(vdd))
        kit = write_schematic_header(folder, process, float(vdd), cells=False)
        return folder, float(vdd), float(temperature), [header], [kit]
    try:
        folder = os.environ["SIGNOFF_DIR"]
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        vdd, temperature = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
    except KeyError as missing:
        sys.exit(f"model: {missing} is not set; run through signoff or give --schematic")
    return folder, vdd, temperature, [header, netlist], [header]


def nominal_header(folder, header):
    """The corner's header with device mismatch off.

    The pair law is characterised on the schematic amplifier, whose mismatch
    draw is not the extracted core's own, so it is taken without mismatch and
    the sample's own pair offset is fitted from the chain.
    """
    with open(header) as handle:
        lines = handle.read().splitlines()
    switch = [index for index, line in enumerate(lines)
              if line.replace(" ", "").lower().startswith(".parammc_mm_switch=")]
    for index in switch:
        lines[index] = ".param MC_MM_SWITCH=0"
    path = os.path.join(folder, "nominal_header.spice")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return path


def compare(transistors, model, code, vdd, temperature):
    for reference in (transistors, model):
        reference.set(code=code)
    rows = [(point, transistors.vref(point), model.vref(point)) for point in BOX_TEMPERATURES]

    ends = []
    for end in model_blocks.SUPPLY_ENDS + (vdd,):
        for reference in (transistors, model):
            reference.set(vdd=end)
        ends.append((transistors.vref(SUPPLY_TEMPERATURE), model.vref(SUPPLY_TEMPERATURE)))
    small = [reference.small_signal(temperature) for reference in (transistors, model)]
    return rows, ends, small


def main():
    folder, vdd, temperature, includes, kit = setting()
    try:
        chain = model_blocks.run_chain(folder, includes, vdd, temperature)
        sweeps = model_blocks.run_pair(folder, [nominal_header(folder, kit[0])], chain)
        trim_currents = model_blocks.run_trim(folder, kit, chain, temperature)
        parameters, residuals = fit_model(chain, sweeps)
        weights = bit_weights(trim_currents)
    except (SpiceError, FitError) as failure:
        sys.exit(f"model: {failure}")
    path = os.path.join(folder, "model_parameters.spice")
    write_parameters(path, parameters, comment=f"fitted at {vdd:g} V")
    print("fit residuals: " + ", ".join(f"{name} {value:.4g}" for name, value in residuals.items()))
    for name, value in parameters.items():
        print(f"parameter {name} {value:.6e}")

    whole_includes = includes + [TOP, LOAD, PINS]
    transistors = Static(folder, "transistors", whole_includes, WHOLE)
    model = None
    try:
        model = Static(folder, "model", kit + [LOAD, PINS, path], REFERENCE)
        transistors.set(code=0)
        cold = transistors.vref(READ_COLD)
        hot = transistors.vref(READ_HOT)
        code = code_from_readings(READ_COLD, cold, READ_HOT, hot)
        rows, ends, small = compare(transistors, model, code, vdd, temperature)
    except (SpiceError, TrimError, ValueError) as failure:
        sys.exit(f"model: {failure}")
    finally:
        transistors.close()
        if model is not None:
            model.close()

    print(f"code 0 readings: {cold:.6f} V at {READ_COLD:g} C, {hot:.6f} V at {READ_HOT:g} C")
    for point, measured, modelled in rows:
        print(f"{point:6.1f} C: transistors {measured:.6f} V, model {modelled:.6f} V, "
              f"difference {(modelled - measured) * 1e3:+.4f} mV")
    errors = [abs(modelled - measured) * 1e3 for _, measured, modelled in rows]

    # supply term: the change from the corner's supply to each end of the range
    measured_middle, modelled_middle = ends[-1]
    supply_errors = []
    for end, (measured, modelled) in zip(model_blocks.SUPPLY_ENDS, ends):
        measured_term = (measured - measured_middle) * 1e3
        modelled_term = (modelled - modelled_middle) * 1e3
        supply_errors.append(abs(modelled_term - measured_term))
        print(f"supply {end:g} V at {SUPPLY_TEMPERATURE:g} C: transistors {measured_term:+.4f} mV, "
              f"model {modelled_term:+.4f} mV")

    (measured_z, measured_noise), (modelled_z, modelled_noise) = small
    # drawn weights, for the trim yield; the model itself keeps binary ones
    for bit, weight in enumerate(weights):
        print(f"weight_bit{bit}_units = {weight:.5f}")
    print(f"code = {code}")
    print(f"error_mv = {max(errors):.4f}")
    print(f"supply_error_mv = {max(supply_errors):.4f}")
    print(f"zout_1khz_ohm = {measured_z:.4f}")
    print(f"zout_1khz_model_ohm = {modelled_z:.4f}")
    print(f"zout_1khz_error_pct = {abs(modelled_z / measured_z - 1) * 100:.3f}")
    for frequency, measured, modelled in zip(("1hz", "10khz"), measured_noise, modelled_noise):
        print(f"noise_{frequency}_nv = {measured * 1e9:.4f}")
        print(f"noise_{frequency}_model_nv = {modelled * 1e9:.4f}")
        print(f"noise_{frequency}_error_pct = {abs(modelled / measured - 1) * 100:.3f}")
    if not np.all(np.isfinite(errors + supply_errors)):
        sys.exit("model: a comparison is not finite")


if __name__ == "__main__":
    main()
