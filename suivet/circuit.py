# ============================================================================
# circuit.py             Static whole-circuit deck and VREF over temperature
# ============================================================================

import os

from suivet.spice import Simulator, SpiceError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TOP = os.path.join(ROOT, "cells", "suivet.spice")
LOAD = os.path.join(ROOT, "benches", "load.spice")
PINS = os.path.join(ROOT, "benches", "trim_pins.spice")

READ_COLD = 27.0
READ_HOT = 85.0
BOX_TEMPERATURES = [-20.0, -5.0, 10.0, 25.0, 40.0, 55.0, 70.0, 85.0]

# the whole reference in the connect phase, 6 pF on vref, code as a parameter
STATIC_BENCH = """
.param code=0

vsupply  vsrc  0  dc {vdd}
rsupply  vsrc  vdd  10

xpins  trim0 trim1 trim2 trim3 trim4  suivet_trim_pins code={code}

xdut  vdd 0 trim0 trim1 trim2 trim3 trim4 vref  suivet
.nodeset v(xdut.vbp)={vdd-1.0} v(xdut.vbn)=0.95 v(xdut.bias_loop)=1.07

xload  vref pconn pdis 0  suivet_load
vdis   pdis   0  dc 0
vconn  pconn  0  dc {vdd}
"""


def write_deck(path, includes, options="reltol=1e-5"):
    lines = ["* Suivet static reference, VREF against code and temperature"]
    lines += [f".include {name}" for name in includes]
    lines += [f".include {TOP}", f".include {LOAD}", f".include {PINS}", f".options {options}", STATIC_BENCH, ".end"]
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech",
                   "combined", "sky130.lib.spice")
CELLS = ["suivet_bias", "suivet_startup", "suivet_vth", "suivet_adda", "suivet_trim",
         "suivet_core", "suivet_buffer"]


def write_schematic_header(folder, process="tt", vdd=1.8, cells=True):
    """Kit models and schematic cells in one include, outside sign-off."""
    header = os.path.join(folder, "schematic_header.spice" if cells else "kit_header.spice")
    lines = [f".lib {KIT} {process}", f".param vdd={vdd}", ".temp 27"]
    if cells:
        lines += [f".include {os.path.join(ROOT, 'cells', cell + '.spice')}" for cell in CELLS]
    with open(header, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return header


def write_schematic_deck(path, process="tt", vdd=1.8):
    """Deck on the kit's models and the schematic cells, outside sign-off."""
    write_deck(path, [write_schematic_header(os.path.dirname(path), process, vdd)])


class StaticReference:
    """VREF of the static circuit at a code and temperature, one process."""

    def __init__(self, deck, folder):
        self.simulator = Simulator(deck, folder)
        self.code = None

    def set_code(self, code):
        if not 0 <= code <= 31 or int(code) != code:
            raise ValueError(f"code {code} is not a 5-bit code")
        if code != self.code:
            self.simulator.command(f"alterparam code = {int(code)}")
            self.simulator.command("reset")
            self.code = code

    def vref(self, code, temperature):
        self.set_code(code)
        self.simulator.command(f"option temp = {temperature}")
        self.simulator.command("op")
        vref = self.simulator.value("v(vref)")
        supply = -self.simulator.value("i(vsupply)") * 1e6
        if not 0.3 < vref < 1.2 or supply < 1.0:
            raise SpiceError(f"operating point at code {code}, {temperature} C is not the live "
                             f"one (vref {vref:g} V, supply {supply:g} uA)")
        return vref

    def sweep(self, code, temperatures):
        return [self.vref(code, temperature) for temperature in temperatures]

    def close(self):
        self.simulator.close()
