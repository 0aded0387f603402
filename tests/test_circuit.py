# ============================================================================
# test_circuit.py        Kit header of a corner
# ============================================================================

import pytest

from suivet.circuit import KIT, write_kit_header


def lines(path):
    with open(path) as handle:
        return handle.read().splitlines()


def test_slow_header_takes_its_process_and_passives(tmp_path):
    header = lines(write_kit_header(str(tmp_path / "slow.spice"), "slow"))
    includes = [line.split()[1].split("/combined/")[1] for line in header
                if line.startswith(".include")]
    assert "continuous/parameters_fet_ss.spice" in includes
    assert "continuous/parameters_res_high.spice" in includes
    assert "continuous/parameters_cap_high.spice" in includes
    assert "corners/ss.spice" in includes
    assert "rescap/res_high__cap_high.spice" in includes
    assert "rescap/res_high__cap_high__lin.spice" in includes
    assert not any("_nom" in name or "typical" in name or "_tt" in name for name in includes)
    assert ".param vdd=1.62" in header
    assert ".temp -20" in header
    assert ".param MC_MM_SWITCH=0" in header


def test_typical_header_keeps_nominal_passives(tmp_path):
    header = lines(write_kit_header(str(tmp_path / "tt.spice"), "tt"))
    assert f".include {KIT.replace('sky130.lib.spice', 'continuous/parameters_res_nom.spice')}" \
        in header
    assert ".param vdd=1.8" in header


def test_unknown_corner_is_refused(tmp_path):
    with pytest.raises(ValueError):
        write_kit_header(str(tmp_path / "none.spice"), "nocorner")
