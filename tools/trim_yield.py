# ============================================================================
# trim_yield.py          Trim yield over mismatch samples on the model
# ============================================================================
# Fits the model at each corner and at 20 fixed-seed mismatch samples of tt
# through the model bench, draws 200 parts a corner from the spread of the
# fitted terms, trims each part from its code-0 readings at 27 and 85 C in
# ngspice on the compiled model, and writes doc/trim_yield.rst.

import argparse
import math
import os
import re
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from suivet import model_blocks  # noqa: E402
from suivet.circuit import (BOX_TEMPERATURES, LOAD, PINS, READ_COLD, READ_HOT,  # noqa: E402
                            write_kit_header)
from suivet.measure import box_tc_ppm  # noqa: E402
from suivet.model_fit import MODEL_NAMES, write_parameters  # noqa: E402
from suivet.spice import Simulator, SpiceError  # noqa: E402
from suivet.trim import TrimError, code_from_readings  # noqa: E402

CORNERS = ["tt", "slow", "fast"]
BLOCK_SAMPLES = 20
SAMPLES = 200
SEED = 20261
LIMIT = 75.0
STRETCH = 30.0
OUTPUT = os.path.join(ROOT, "build", "yield")
RECORD = os.path.join(ROOT, "doc", "trim_yield.rst")
REFERENCE = os.path.join(ROOT, "benches", "model", "reference.spice")
BINARY = [1.0, 2.0, 4.0, 8.0, 16.0]
WEIGHTS = [f"w{bit}" for bit in range(5)]


# ----------------------------------------------------------------------------
# Model bench runs
# ----------------------------------------------------------------------------

def model_bench(corner, samples, folder, reuse):
    if not reuse:
        command = ["signoff", "sim", "signoff/suivet.toml", "model", "--corner", corner,
                   "--samples", str(samples), "-j", "2", "--out", folder]
        print("run: " + " ".join(command), flush=True)
        with open(folder + ".log", "w") as log:
            finished = subprocess.run(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)
        if finished.returncode != 0:
            sys.exit(f"trim_yield: {' '.join(command)} failed, see {folder}.log")
    runs = os.path.join(folder, "spec", "model")
    names = [corner] if samples == 0 else [f"{corner}_sample_{k}" for k in range(1, samples + 1)]
    return [read_run(os.path.join(runs, name)) for name in names]


def read_run(folder):
    parameters = {}
    try:
        with open(os.path.join(folder, "model_parameters.spice")) as handle:
            for line in handle:
                match = re.match(r"^\.param (\w+) = (\S+)$", line.strip())
                if match:
                    parameters[match.group(1)] = float(match.group(2))
        with open(os.path.join(folder, "command.log")) as handle:
            log = handle.read()
    except OSError as error:
        sys.exit(f"trim_yield: {error}")
    missing = [name for name in MODEL_NAMES if name not in parameters]
    if missing:
        sys.exit(f"trim_yield: {folder} lacks parameters {', '.join(missing)}")
    for bit in range(5):
        match = re.search(rf"^weight_bit{bit}_units = (\S+)$", log, re.M)
        if not match:
            sys.exit(f"trim_yield: {folder} lacks the weight of bit {bit}")
        parameters[f"w{bit}"] = float(match.group(1))
    for name in ("error_mv", "code"):
        match = re.search(rf"^{name} = (\S+)$", log, re.M)
        if not match:
            sys.exit(f"trim_yield: {folder} lacks {name}")
        parameters[name] = float(match.group(1))
    return parameters


# ----------------------------------------------------------------------------
# Parts
# ----------------------------------------------------------------------------

def draw_parts(nominal, block_samples, count, generator):
    """Nominal terms of a corner plus random mixtures of the tt samples'
    deviations, which keeps the correlation between the fitted terms."""
    names = [name for name in MODEL_NAMES if name != "vdd0"] + WEIGHTS
    matrix = np.array([[sample[name] for name in names] for sample in block_samples])
    deviations = matrix - matrix.mean(axis=0)
    base = np.array([nominal[name] if name not in WEIGHTS else BINARY[WEIGHTS.index(name)]
                     for name in names])
    mixtures = generator.standard_normal((count, len(block_samples))) / math.sqrt(
        len(block_samples) - 1)
    parts = base + mixtures @ deviations
    return [dict(zip(names, part), vdd0=nominal["vdd0"]) for part in parts]


class Model:
    """The compiled model at one corner's supply, terms stepped by alterparam."""

    def __init__(self, folder, nominal, kit):
        path = os.path.join(folder, "model_parameters.spice")
        write_parameters(path, dict(nominal, **dict(zip(WEIGHTS, BINARY))),
                         comment="nominal terms, stepped by trim_yield.py",
                         names=list(MODEL_NAMES) + WEIGHTS)
        deck = os.path.join(folder, "model.sp")
        model_blocks.write_top(deck, "Suivet model for the trim yield",
                               [kit, LOAD, PINS, path], REFERENCE)
        self.simulator = Simulator(deck, folder)

    def load(self, part, code):
        for name, value in part.items():
            if name in MODEL_NAMES or name in WEIGHTS:
                self.simulator.command(f"alterparam {name} = {value:.10e}")
        self.simulator.command(f"alterparam code = {int(code)}")
        self.simulator.command("reset")

    def vref(self, temperature):
        self.simulator.command(f"option temp = {temperature}")
        self.simulator.command("op")
        return self.simulator.value("v(vref)")

    def close(self):
        self.simulator.close()


def trim_part(model, part):
    model.load(part, 0)
    cold, hot = model.vref(READ_COLD), model.vref(READ_HOT)
    untrimmed = box_tc_ppm(BOX_TEMPERATURES, [model.vref(t) for t in BOX_TEMPERATURES])
    try:
        code = code_from_readings(READ_COLD, cold, READ_HOT, hot)
    except TrimError as refusal:
        return {"code": None, "reason": str(refusal), "untrimmed": untrimmed,
                "slope": (hot - cold) * 1e3}
    model.load(part, code)
    trimmed = box_tc_ppm(BOX_TEMPERATURES, [model.vref(t) for t in BOX_TEMPERATURES])
    return {"code": code, "tc": trimmed, "untrimmed": untrimmed, "slope": (hot - cold) * 1e3}


# ----------------------------------------------------------------------------
# Record
# ----------------------------------------------------------------------------

def command_commit():
    def git(*arguments):
        return subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True,
                              text=True).stdout.strip()
    commit = git("rev-parse", "--short", "HEAD") or "unknown"
    changed = git("status", "--porcelain", "--untracked-files=no")
    return commit + (" with uncommitted changes" if changed else "")


def parameter_table(nominals):
    lines = ["", "5. Model terms per corner", "=========================", "",
             "The terms that the model bench fitted at each corner, which the parts of",
             "section 1 start from, are listed below with the bench's own comparison.", "",
             ".. list-table::", "   :header-rows: 1", "", "   * - Term"]
    lines += [f"     - {corner}" for corner in nominals]
    for name in list(MODEL_NAMES) + ["code", "error_mv"]:
        lines.append(f"   * - {name}")
        lines += [f"     - {nominal[name]:.6g}" for nominal in nominals.values()]
    return lines


def write_record(results, block_samples, command, nominals):
    lines = [
        "..",
        "   Generated by tools/trim_yield.py (make yield); do not edit.",
        "",
        "=====================================",
        "Suivet trim yield on the model",
        "=====================================",
        "",
        f"Command: ``{command}`` on commit {command_commit()}.",
        "",
        "Model terms were fitted by the model bench at each corner, and their",
        f"mismatch spread was taken from {len(block_samples)} fixed-seed mismatch samples of the",
        "model bench at tt (core extracted, bias source, start-up and follower",
        f"schematic). {SAMPLES} parts a corner were drawn with numpy seed {SEED}. Each part",
        "was read at code 0 at 27 and 85 °C on the compiled model in ngspice,",
        "trimmed by suivet.trim, and its box TC was taken over the eight",
        "temperatures from −20 to 85 °C at the trimmed code.",
        "",
        "1. Yield",
        "========",
        "",
        "The yield of each corner is given below.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Corner",
        "     - Parts",
        "     - Rejected by the trim",
        f"     - TC ≤ {LIMIT:g} ppm/°C",
        f"     - TC ≤ {STRETCH:g} ppm/°C",
        "     - Trimmed TC, min to max (ppm/°C)",
        "     - Untrimmed TC at code 0 (ppm/°C)",
    ]
    for corner, parts in results.items():
        trimmed = [part for part in parts if part["code"] is not None]
        tcs = [part["tc"] for part in trimmed]
        within = sum(tc <= LIMIT for tc in tcs)
        stretch = sum(tc <= STRETCH for tc in tcs)
        untrimmed = [part["untrimmed"] for part in parts]
        lines += [f"   * - {corner}", f"     - {len(parts)}",
                  f"     - {len(parts) - len(trimmed)}",
                  f"     - {within} ({100 * within / len(parts):.1f} %)",
                  f"     - {stretch} ({100 * stretch / len(parts):.1f} %)",
                  f"     - {min(tcs):.1f} to {max(tcs):.1f}" if tcs else "     - none",
                  f"     - {min(untrimmed):.1f} to {max(untrimmed):.1f}"]
    lines += ["", "2. Codes", "========", "", "The trimmed codes of each corner are counted below.",
              "", ".. list-table::", "   :header-rows: 1", "", "   * - Corner", "     - Codes (parts)"]
    for corner, parts in results.items():
        codes = sorted({part["code"] for part in parts if part["code"] is not None})
        counts = ", ".join(f"{code} ({sum(part['code'] == code for part in parts)})"
                           for code in codes)
        lines += [f"   * - {corner}", f"     - {counts}"]

    lines += ["", "3. Rejected and missed parts", "============================", ""]
    failures = [(corner, index, part) for corner, parts in results.items()
                for index, part in enumerate(parts, 1)
                if part["code"] is None or part["tc"] > LIMIT]
    if failures:
        lines += ["Every part that the trim rejects or that misses the limit is listed below.",
                  "", ".. list-table::", "   :header-rows: 1", "", "   * - Corner", "     - Part",
                  "     - Code-0 slope (mV)", "     - Reason"]
        for corner, index, part in failures:
            reason = part["reason"] if part["code"] is None else \
                f"code {part['code']} gives {part['tc']:.1f} ppm/°C"
            lines += [f"   * - {corner}", f"     - {index}", f"     - {part['slope']:.3f}",
                      f"     - {reason}"]
    else:
        lines.append("No part was rejected by the trim, and every trimmed part met "
                     f"{LIMIT:g} ppm/°C.")
    stretch_misses = [(corner, index, part) for corner, parts in results.items()
                      for index, part in enumerate(parts, 1)
                      if part["code"] is not None and STRETCH < part["tc"] <= LIMIT]
    lines += ["", f"Parts that meet {LIMIT:g} but miss the stretch of {STRETCH:g} ppm/°C: "
              + (", ".join(f"{corner} {index} ({part['tc']:.1f})"
                           for corner, index, part in stretch_misses) or "none") + "."]

    lines += ["", "4. Mismatch samples", "===================", "",
              "The model bench's own figures at each tt mismatch sample are listed below,",
              "model against transistors with the sample's own fit.", "",
              ".. list-table::", "   :header-rows: 1", "", "   * - Sample", "     - Code",
              "     - Model error (mV)", "     - Weights of bits 0 to 4 (units)"]
    for index, sample in enumerate(block_samples, 1):
        weights = " ".join(f"{sample[name]:.3f}" for name in WEIGHTS)
        lines += [f"   * - {index}", f"     - {int(sample['code'])}",
                  f"     - {sample['error_mv']:.3f}", f"     - {weights}"]
    lines += parameter_table(nominals)
    with open(RECORD, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser(description="trim yield on the model")
    parser.add_argument("--reuse", action="store_true",
                        help="read the model bench runs already in build/yield")
    options = parser.parse_args()
    os.makedirs(OUTPUT, exist_ok=True)

    block_samples = model_bench("tt", BLOCK_SAMPLES, os.path.join(OUTPUT, "mismatch"),
                                options.reuse)
    generator = np.random.default_rng(SEED)
    results = {}
    nominals = {}
    for corner in CORNERS:
        nominal = model_bench(corner, 0, os.path.join(OUTPUT, corner), options.reuse)[0]
        nominals[corner] = nominal
        parts = draw_parts(nominal, block_samples, SAMPLES, generator)
        folder = os.path.join(OUTPUT, f"{corner}_parts")
        os.makedirs(folder, exist_ok=True)
        kit = write_kit_header(os.path.join(folder, "kit_header.spice"), corner)
        model = Model(folder, nominal, kit)
        try:
            results[corner] = [trim_part(model, part) for part in parts]
        except (SpiceError, ValueError) as failure:
            sys.exit(f"trim_yield: {corner}: {failure}")
        finally:
            model.close()
        trimmed = [part["tc"] for part in results[corner] if part["code"] is not None]
        print(f"{corner}: {len(trimmed)} of {SAMPLES} trimmed, "
              f"{sum(tc <= LIMIT for tc in trimmed)} within {LIMIT:g} ppm/C, "
              f"{sum(tc <= STRETCH for tc in trimmed)} within {STRETCH:g}, "
              f"TC {min(trimmed):.1f} to {max(trimmed):.1f}", flush=True)
    write_record(results, block_samples, "make yield", nominals)
    print(f"written {os.path.relpath(RECORD, ROOT)}")


if __name__ == "__main__":
    main()
