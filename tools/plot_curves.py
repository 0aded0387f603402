# ============================================================================
# plot_curves.py         Main curves of the README at tt
# ============================================================================
# Simulates VREF against temperature at five codes on the schematic and the
# power-up transient at code 16 through signoff (extracted core), both at
# tt, 1.8 V, and writes doc/vref_temperature.png and doc/powerup.png.

import os
import subprocess
import sys
import tempfile

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from suivet.circuit import StaticReference, write_schematic_deck  # noqa: E402

CODES = [0, 8, 16, 24, 31]
TEMPERATURES = np.linspace(-20, 85, 22)
POWERUP = os.path.join(ROOT, "build", "signoff", "suivet.sim.powerup", "spec", "powerup",
                       "tt", "powerup.txt")


def temperature_curves(folder):
    deck = os.path.join(folder, "curves.sp")
    write_schematic_deck(deck)
    reference = StaticReference(deck, folder)
    try:
        return {code: reference.sweep(code, list(TEMPERATURES)) for code in CODES}
    finally:
        reference.close()


def main():
    with tempfile.TemporaryDirectory(prefix="suivet_plot_") as folder:
        curves = temperature_curves(folder)

    figure, axis = plt.subplots(figsize=(5, 3.4), dpi=100)
    for code, volts in curves.items():
        axis.plot(TEMPERATURES, np.array(volts) * 1e3, label=f"code {code}")
    axis.set_xlabel("Temperature (°C)")
    axis.set_ylabel("VREF (mV)")
    axis.set_title("VREF against temperature, tt schematic, 1.8 V", fontsize=9)
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(os.path.join(ROOT, "doc", "vref_temperature.png"))

    subprocess.run(["signoff", "sim", "signoff/suivet.toml", "powerup", "--corner", "tt",
                    "--samples", "0"], cwd=ROOT, check=True, stdout=subprocess.DEVNULL)
    data = np.loadtxt(POWERUP)
    early = data[:, 0] <= 250e-6
    figure, axis = plt.subplots(figsize=(5, 3.4), dpi=100)
    axis.plot(data[early, 0] * 1e6, data[early, 1], linewidth=0.8)
    axis.set_xlabel("Time (us)")
    axis.set_ylabel("VREF (V)")
    axis.set_title("Power-up at code 16, tt, extracted core, 1.8 V ramp in 10 us", fontsize=9)
    axis.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(os.path.join(ROOT, "doc", "powerup.png"))


if __name__ == "__main__":
    main()
