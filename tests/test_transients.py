# ============================================================================
# test_transients.py     Brown-out, slow-ramp and three-code post scripts
# ============================================================================

import os
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")


def run(script, folder, *arguments):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, os.path.join(ROOT, "benches", script), *arguments],
                          cwd=ROOT, env=environment, capture_output=True, text=True)


def figures(output):
    values = {}
    for line in output.splitlines():
        name, _, value = line.partition(" = ")
        if value:
            values[name.strip()] = float(value)
    return values


def place(folder, case, name):
    shutil.copy(os.path.join(CASES, case), os.path.join(folder, name))


# ----------------------------------------------------------------------------
# Brown-out
# ----------------------------------------------------------------------------

def test_brownout_known_record(tmp_path):
    # peaks of 0.96 V before the dip, 0.92 V in it and 0.90 V after it
    place(tmp_path, "brownout_known.txt", "brownout.txt")
    result = run("brownout_post.py", tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["brownout_peak_v"] == pytest.approx(0.92, abs=1e-6)
    assert values["brownout_overshoot_pct"] == pytest.approx(15.0, abs=1e-3)
    # read at 649.898 us, not at 652 us
    assert values["brownout_recovery_error_pct"] == pytest.approx(0.5, abs=1e-4)


@pytest.mark.parametrize("case", ["brownout_garbled.txt", "brownout_short.txt", None])
def test_brownout_refuses_bad_record(tmp_path, case):
    if case:
        place(tmp_path, case, "brownout.txt")
    result = run("brownout_post.py", tmp_path)
    assert result.returncode != 0
    assert " = " not in result.stdout


# ----------------------------------------------------------------------------
# Slow ramp
# ----------------------------------------------------------------------------

def test_slowramp_known_record(tmp_path):
    # 0.81 V at 1999.898 us, 0.80 V at the connect end after 2 ms
    place(tmp_path, "slowramp_known.txt", "slowramp.txt")
    result = run("slowramp_post.py", tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["slowramp_peak_v"] == pytest.approx(0.84, abs=1e-6)
    assert values["slowramp_overshoot_pct"] == pytest.approx(5.0, abs=1e-3)


@pytest.mark.parametrize("case", ["slowramp_garbled.txt", "slowramp_short.txt", None])
def test_slowramp_refuses_bad_record(tmp_path, case):
    if case:
        place(tmp_path, case, "slowramp.txt")
    result = run("slowramp_post.py", tmp_path)
    assert result.returncode != 0
    assert " = " not in result.stdout


# ----------------------------------------------------------------------------
# Three codes
# ----------------------------------------------------------------------------

# overshoots of the cases: low 2 %, mid 6 %, high 4 %
@pytest.mark.parametrize("cases, code", [
    ({0: "mid", 16: "low", 31: "high"}, 0),
    ({0: "low", 16: "high", 31: "mid"}, 31),
    ({0: "high", 16: "mid", 31: "low"}, 16),
])
def test_codes_worst_in_every_order(tmp_path, cases, code):
    for number, case in cases.items():
        place(tmp_path, f"powerup_codes_{case}.txt", f"powerup_code{number}.txt")
    result = run("powerup_codes_post.py", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == {"vref_overshoot_pct": pytest.approx(6.0, abs=1e-3)}
    assert f"worst overshoot at code {code}\n" in result.stdout
    expected = {"low": "2.0000", "mid": "6.0000", "high": "4.0000"}
    for number, case in cases.items():
        line = next(line for line in result.stdout.splitlines()
                    if line.startswith(f"code {number:2d}:"))
        assert line.endswith(f"overshoot {expected[case]} %")


@pytest.mark.parametrize("case", ["powerup_codes_garbled.txt", "powerup_codes_short.txt", None])
def test_codes_refuse_a_bad_record(tmp_path, case):
    place(tmp_path, "powerup_codes_mid.txt", "powerup_code0.txt")
    place(tmp_path, "powerup_codes_high.txt", "powerup_code31.txt")
    if case:
        place(tmp_path, case, "powerup_code16.txt")
    result = run("powerup_codes_post.py", tmp_path)
    assert result.returncode != 0
    assert "vref_overshoot_pct" not in result.stdout
