# ============================================================================
# model_blocks.py        Block simulations that feed the model fit
# ============================================================================

import math
import os

import numpy as np

from suivet.operating import is_live
from suivet.spice import Simulator, SpiceError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CHAIN = os.path.join(ROOT, "benches", "model", "chain.spice")
PAIR = os.path.join(ROOT, "benches", "model", "pair.spice")
PINS = os.path.join(ROOT, "benches", "trim_pins.spice")
AMPLIFIER = os.path.join(ROOT, "cells", "suivet_adda.spice")
TRIM = os.path.join(ROOT, "cells", "suivet_trim.spice")

# fit grid, set between the box temperatures so that the comparison
# never lands on a fitted point
FIT_TEMPERATURES = [-25.0, -10.0, 5.0, 20.0, 35.0, 50.0, 65.0, 80.0, 95.0]
FIT_CODES = (0, 31)
SUPPLY_ENDS = (1.62, 1.98)
SUPPLY_TEMPERATURE = 20.0
SMALL_SIGNAL_CODE = 16
BIT_CODES = (1, 2, 4, 8, 16)

# fb - vth span of the pair sweep, wider than any code reaches
PAIR_SWEEP = (-0.60, -0.02, 0.002)

CHAIN_PROBES = ["v(xcore.vth)", "v(vcore)", "v(vout)", "i(vamp)", "v(xcore.mir_d)"]
PAIR_COLUMNS = ["v(fb)", "v(vth)", "i(vdrain)", "v(xamp.cs)",
                "@m.xamp.xmf.msky130_fd_pr__nfet_01v8_lvt[id]"]


def write_top(path, title, includes, body):
    lines = [f"* {title}"] + [f".include {name}" for name in includes]
    lines += [f".include {body}", ".end"]
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def read_print(path, names):
    """Named columns of an ngspice 'print > file' table."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise SpiceError(f"cannot read {path}: {error}") from None
    header = None
    rows = {}
    for line in lines:
        fields = line.split()
        if fields[:1] == ["Index"]:
            if header is not None and fields != header:
                raise SpiceError(f"{path}: the table is split into pages")
            header = fields
            continue
        if not fields or not fields[0].isdigit():
            continue
        if header is None or len(fields) != len(header):
            raise SpiceError(f"{path}: unparsed line: {line}")
        try:
            rows[int(fields[0])] = [float(field) for field in fields[1:]]
        except ValueError:
            raise SpiceError(f"{path}: unparsed line: {line}") from None
    if not rows or sorted(rows) != list(range(len(rows))):
        raise SpiceError(f"{path}: no table or a broken index")
    table = np.array([rows[index] for index in range(len(rows))])

    # ngspice cuts a long vector name to the column width
    fields = [field.lower() for field in header[1:]]
    columns = {}
    for name in names:
        found = [index for index, field in enumerate(fields)
                 if name.lower() == field or (len(field) >= 15 and name.lower().startswith(field))]
        if len(found) != 1:
            raise SpiceError(f"{path}: no single column {name}")
        columns[name] = table[:, found[0]]
    return columns


def print_table(simulator, folder, name, vectors):
    path = os.path.join(folder, name)
    if os.path.exists(path):
        os.remove(path)
    simulator.command("set width=2000")
    simulator.command(f"print {' '.join(vectors)} > {path}")
    return read_print(path, vectors)


class Chain:
    """Bias, start-up, core and follower at one corner."""

    def __init__(self, folder, includes):
        self.folder = folder
        deck = os.path.join(folder, "chain.sp")
        write_top(deck, "Suivet chain for the model fit", includes + [PINS], CHAIN)
        self.simulator = Simulator(deck, folder)

    def set(self, code=None, vdd=None, temperature=None):
        if code is not None:
            self.simulator.command(f"alterparam code = {int(code)}")
        if vdd is not None:
            self.simulator.command(f"alterparam vdd = {vdd}")
        if code is not None or vdd is not None:
            self.simulator.command("reset")
        if temperature is not None:
            self.simulator.command(f"option temp = {temperature}")

    def operating_point(self, where):
        self.simulator.command("op")
        values = [self.simulator.value(probe) for probe in CHAIN_PROBES]
        supply = -self.simulator.value("i(vsupply)") * 1e6
        if not is_live(values[2], supply):
            raise SpiceError(f"chain at {where} is not at its live point "
                             f"(vout {values[2]:g} V, supply {supply:g} uA)")
        return values + [supply * 1e-6]

    def close(self):
        self.simulator.close()


def run_chain(folder, includes, vdd, temperature):
    """DC readings at codes 0 and 31 over the fit grid, the supply ends, the
    output impedance and the output noise at mid-scale."""
    chain = Chain(folder, includes)
    data = {"temperature": np.array(FIT_TEMPERATURES), "vdd": vdd}
    try:
        for code in FIT_CODES:
            chain.set(code=code)
            rows = []
            for point in FIT_TEMPERATURES:
                chain.set(temperature=point)
                rows.append(chain.operating_point(f"code {code}, {point:g} C"))
            rows = np.array(rows)
            data[f"vth_{code}"] = rows[:, 0]
            data[f"vcore_{code}"] = rows[:, 1]
            data[f"vout_{code}"] = rows[:, 2]
            data[f"input_{code}"] = rows[:, 3]
            data[f"drain_{code}"] = rows[:, 4]

        chain.set(temperature=SUPPLY_TEMPERATURE)
        supply = []
        for code in FIT_CODES:
            for end in SUPPLY_ENDS:
                chain.set(code=code, vdd=end)
                supply.append(chain.operating_point(f"code {code}, {end:g} V"))
        chain.set(vdd=vdd)
        supply = np.array(supply).reshape(len(FIT_CODES), len(SUPPLY_ENDS), -1)
        data["supply_temperature"] = SUPPLY_TEMPERATURE
        data["supply_ends"] = np.array(SUPPLY_ENDS)
        data["supply_vth"] = supply[:, :, 0]
        data["supply_vout"] = supply[:, :, 2]
        data["supply_input"] = supply[:, :, 3]

        chain.set(code=SMALL_SIGNAL_CODE, temperature=temperature)
        data["idd"] = chain.operating_point(f"code {SMALL_SIGNAL_CODE}, {temperature:g} C")[-1]
        chain.simulator.command("ac dec 10 1 1e7")
        table = print_table(chain.simulator, folder, "chain_zout.txt", ["frequency", "vm(vout)"])
        data["zout_frequency"], data["zout_magnitude"] = table["frequency"], table["vm(vout)"]
        chain.simulator.command("noise v(vout) iprobe dec 10 0.1 1e5")
        chain.simulator.command("setplot previous")
        table = print_table(chain.simulator, folder, "chain_noise.txt",
                            ["frequency", "onoise_spectrum"])
        data["noise_frequency"] = table["frequency"]
        data["noise_density"] = table["onoise_spectrum"]
    finally:
        chain.close()
    return data


def run_pair(folder, includes, chain):
    """Split of the pair's currents against fb - vth at every fit temperature,
    with vth, the input current and the held nodes taken from the chain."""
    deck = os.path.join(folder, "pair.sp")
    write_top(deck, "Suivet asymmetric pair for the model fit",
              includes + [AMPLIFIER, TRIM, PINS], PAIR)
    simulator = Simulator(deck, folder)
    sweeps = []
    try:
        for index, point in enumerate(chain["temperature"]):
            vth = 0.5 * (chain["vth_0"][index] + chain["vth_31"][index])
            current = 0.5 * (chain["input_0"][index] + chain["input_31"][index])
            drain = 0.5 * (chain["drain_0"][index] + chain["drain_31"][index])
            output = 0.5 * (chain["vcore_0"][index] + chain["vcore_31"][index])
            if not (math.isfinite(current) and current > 0):
                raise SpiceError(f"chain input current at {point:g} C is {current:g} A")
            simulator.command(f"alter iinput dc = {current:.6e}")
            simulator.command(f"alter vvth dc = {vth:.6f}")
            simulator.command(f"alter vdrain dc = {drain:.6f}")
            simulator.command(f"alter vout dc = {output:.6f}")
            simulator.command(f"option temp = {point}")
            start, stop, step = PAIR_SWEEP
            simulator.command(f"dc vfb {vth + start:.4f} {vth + stop:.4f} {step}")
            table = print_table(simulator, folder, f"pair_{index}.txt", PAIR_COLUMNS)
            sweeps.append({
                "temperature": point,
                "dv": table["v(fb)"] - table["v(vth)"],
                "ia": -table["i(vdrain)"],
                "if": table[PAIR_COLUMNS[4]],
                "cs": table["v(xamp.cs)"],
            })
    finally:
        simulator.close()
    return sweeps


def run_trim(folder, includes, chain, temperature):
    """Current of the trim mirror at code 0 and with each bit alone, at the
    corner's temperature, on the pair testbench."""
    deck = os.path.join(folder, "trim.sp")
    write_top(deck, "Suivet trim mirror for the model fit",
              includes + [AMPLIFIER, TRIM, PINS], PAIR)
    simulator = Simulator(deck, folder)
    index = int(np.argmin(np.abs(chain["temperature"] - temperature)))
    drain = 0.5 * (chain["drain_0"][index] + chain["drain_31"][index])
    current = 0.5 * (chain["input_0"][index] + chain["input_31"][index])
    currents = []
    try:
        # reset drops every alter, so the held levels are set after it
        for code in (0,) + BIT_CODES:
            simulator.command(f"alterparam code = {code}")
            simulator.command("reset")
            simulator.command(f"alter iinput dc = {current:.6e}")
            simulator.command(f"alter vdrain dc = {drain:.6f}")
            simulator.command(f"alter vtrim dc = {drain:.6f}")
            simulator.command(f"option temp = {temperature}")
            simulator.command("op")
            currents.append(simulator.value("i(vtrim)"))
    finally:
        simulator.close()
    if not all(math.isfinite(value) and value > 0 for value in currents):
        raise SpiceError(f"trim mirror currents {currents} are not all positive")
    return currents
