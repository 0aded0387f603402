# ============================================================================
# circuit.py             Static whole-circuit deck and VREF over temperature
# ============================================================================

import os
import re
import tomllib

from suivet.operating import is_live
from suivet.spice import Simulator, SpiceError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TOP = os.path.join(ROOT, "cells", "suivet.spice")
LOAD = os.path.join(ROOT, "benches", "load.spice")
PINS = os.path.join(ROOT, "benches", "trim_pins.spice")
STATIC = os.path.join(ROOT, "benches", "static.spice")

READ_COLD = 27.0
READ_HOT = 85.0
BOX_TEMPERATURES = [-20.0, -5.0, 10.0, 25.0, 40.0, 55.0, 70.0, 85.0]


def write_deck(path, includes, options="reltol=1e-5"):
    """The static testbench on the given models and cells, code as a parameter."""
    lines = ["* Suivet static reference, VREF against code and temperature"]
    lines += [f".include {name}" for name in includes]
    lines += [f".include {TOP}", f".include {LOAD}", f".include {PINS}", f".options {options}",
              ".param code=0", f".include {STATIC}", ".end"]
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech",
                   "combined", "sky130.lib.spice")
LIMITS = os.path.join(ROOT, "signoff", "suivet.limits.toml")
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


def corner_setting(name):
    """Process, supply, temperature, res and cap of a corner of the specification."""
    with open(LIMITS, "rb") as handle:
        corners = {corner["name"]: corner for corner in tomllib.load(handle)["corner"]}
    if name not in corners:
        raise ValueError(f"{LIMITS} has no corner {name}")
    corner = corners[name]
    return (corner["process"], float(corner["vdd"]), float(corner["temp"]),
            corner.get("res", "typical"), corner.get("cap", "typical"))


def write_kit_header(path, name):
    """The kit's model lines of one corner with its supply and temperature.

    The corner's section of the kit library is written out with absolute
    includes, and its resistor and capacitor corners are swapped in, as
    signoff does in its own headers.
    """
    process, vdd, temperature, res, cap = corner_setting(name)
    with open(KIT) as handle:
        text = handle.read()
    section = re.search(rf"^\.lib {process}\s*$(.*?)^\.endl {process}\s*$", text, re.M | re.S)
    if not section:
        raise ValueError(f"{KIT} has no section {process}")
    folder = os.path.dirname(KIT)
    lines = [f"* {name}: {process}, {vdd:g} V, {temperature:g} C, res {res}, cap {cap}"]
    for line in section.group(1).splitlines():
        include = re.match(r"^\.include\s+(\S+)\s*$", line)
        if include:
            target = include.group(1)
            if target.startswith("rescap/"):
                suffix = "__lin" if target.endswith("__lin.spice") else ""
                target = f"rescap/res_{res}__cap_{cap}{suffix}.spice"
            for kind, level in (("res", res), ("cap", cap)):
                if target == f"continuous/parameters_{kind}_nom.spice" and level != "typical":
                    target = f"continuous/parameters_{kind}_{level}.spice"
            target = os.path.join(folder, target)
            if not os.path.exists(target):
                raise ValueError(f"the kit has no {target}")
            lines.append(f".include {target}")
        elif line.startswith(".param"):
            lines.append(line)
    lines += [f".temp {temperature:g}", f".param vdd={vdd:g}"]
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return path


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
        if not is_live(vref, supply):
            raise SpiceError(f"operating point at code {code}, {temperature} C is not the live "
                             f"one (vref {vref:g} V, supply {supply:g} uA)")
        return vref

    def sweep(self, code, temperatures):
        return [self.vref(code, temperature) for temperature in temperatures]

    def close(self):
        self.simulator.close()
