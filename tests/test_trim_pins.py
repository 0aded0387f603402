# ============================================================================
# test_trim_pins.py      Trim pin sources and their refusal of a bad code
# ============================================================================

import os
import re
import subprocess

import pytest

from suivet.spice import environment

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PINS = os.path.join(ROOT, "benches", "trim_pins.spice")

DECK = """* Suivet trim pins at code {code}
.param vdd=1.8
.param code={code}
.include {pins}
xpins  trim0 trim1 trim2 trim3 trim4  suivet_trim_pins code={{code}}
.control
op
print v(trim0) v(trim1) v(trim2) v(trim3) v(trim4)
.endc
.end
"""


def simulate(folder, code):
    deck = os.path.join(folder, "pins.sp")
    with open(deck, "w") as handle:
        handle.write(DECK.format(code=code, pins=PINS))
    result = subprocess.run(["ngspice", "-b", deck], cwd=folder, env=environment(str(folder)),
                            capture_output=True, text=True, timeout=60)
    voltages = dict(re.findall(r"^v\((trim\d)\) = (\S+)$", result.stdout, re.M))
    return result, {pin: float(value) for pin, value in voltages.items()}


def test_code_22_drives_its_bits(tmp_path):
    # 22 = 10110: trim0 low, trim1 and trim2 high, trim3 low, trim4 high
    result, voltages = simulate(tmp_path, 22)
    assert result.returncode == 0, result.stdout + result.stderr
    assert voltages == {"trim0": pytest.approx(0.0, abs=1e-9),
                        "trim1": pytest.approx(1.8, abs=1e-9),
                        "trim2": pytest.approx(1.8, abs=1e-9),
                        "trim3": pytest.approx(0.0, abs=1e-9),
                        "trim4": pytest.approx(1.8, abs=1e-9)}


@pytest.mark.parametrize("code", [0, 31])
def test_end_codes_are_taken(tmp_path, code):
    result, voltages = simulate(tmp_path, code)
    assert result.returncode == 0, result.stdout + result.stderr
    assert sorted(voltages.values()) == pytest.approx([1.8 * (code > 0)] * 5, abs=1e-9)


@pytest.mark.parametrize("code", [32, -1, 2.5])
def test_bad_code_stops_ngspice(tmp_path, code):
    result, voltages = simulate(tmp_path, code)
    assert result.returncode != 0
    assert "trim_code_must_be_an_integer_from_0_to_31" in result.stdout + result.stderr
    assert voltages == {}
