# ============================================================================
# test_operating.py      Live operating point, print tables, noise shares
# ============================================================================

import importlib.util
import math
import os
import shutil

import pytest

from suivet.operating import is_live, read_table

CASES = os.path.join(os.path.dirname(__file__), "cases")
NAMES = ["codes", "vrefs", "currents", "noises"]

spec = importlib.util.spec_from_file_location(
    "noise_post", os.path.join(os.path.dirname(CASES), "..", "benches", "noise_post.py"))
noise_post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(noise_post)


@pytest.mark.parametrize("vref, supply, live", [
    (0.777, 6.2, True),
    (0.02, 6.2, False),
    (1.79, 6.2, False),
    (0.777, 0.05, False),
    (float("nan"), 6.2, False),
])
def test_live_operating_point(vref, supply, live):
    assert is_live(vref, supply) is live


def test_read_table_good():
    rows = read_table(os.path.join(CASES, "noise_codes_good.txt"), NAMES, 32)
    assert rows[0] == [0.0, 0.80, 6.2, 20.0]
    assert rows[31][3] == pytest.approx(26.2)


@pytest.mark.parametrize("name", ["noise_codes_garbled.txt", "noise_codes_short.txt",
                                  "no_such_file.txt"])
def test_read_table_refuses(name):
    with pytest.raises(SystemExit):
        read_table(os.path.join(CASES, name), NAMES, 32)


def test_read_table_wrong_columns():
    with pytest.raises(SystemExit):
        read_table(os.path.join(CASES, "noise_codes_good.txt"), NAMES[::-1], 32)


def test_noise_shares_by_block():
    shares = noise_post.contributions(os.path.join(CASES, "noise_devices_known.txt"))
    # each device's total counts once, its 1/f part is not added again
    assert shares["xbias"] == pytest.approx(5.0)
    assert shares["xcore.xadda"] == pytest.approx(13.0)
    assert shares["xbuffer"] == pytest.approx(7.0)
    total = math.sqrt(sum(value ** 2 for value in shares.values()))
    assert total == pytest.approx(math.sqrt(25 + 169 + 49))


def test_noise_shares_refuse_empty(tmp_path):
    empty = tmp_path / "devices.txt"
    empty.write_text("onoise_total = 2.6e-05\n")
    with pytest.raises(SystemExit):
        noise_post.contributions(str(empty))


def noise_run(folder, monkeypatch, capsys, wideband):
    shutil.copy(os.path.join(CASES, "noise_codes_good.txt"), folder / "noise_codes.txt")
    shutil.copy(os.path.join(CASES, "noise_devices_known.txt"), folder / "noise_devices_31.txt")
    if wideband is not None:
        (folder / "noise_wideband.txt").write_text(wideband)
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    noise_post.main()
    printed = [line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line]
    return {name: float(value) for name, value in printed}


@pytest.mark.parametrize("first, second", [(300.0, 350.0), (350.0, 300.0)])
def test_wideband_noise_worst_code(tmp_path, monkeypatch, capsys, first, second):
    text = open(os.path.join(CASES, "noise_wideband_good.txt")).read()
    text = text.replace("3.000000e+02", "FIRST").replace("3.500000e+02", "SECOND")
    text = text.replace("FIRST", f"{first:e}").replace("SECOND", f"{second:e}")
    figures = noise_run(tmp_path, monkeypatch, capsys, text)
    assert figures["vn_wideband_code16_uvrms"] == pytest.approx(first)
    assert figures["vn_wideband_code31_uvrms"] == pytest.approx(second)
    assert figures["vn_wideband_uvrms"] == pytest.approx(350.0)


@pytest.mark.parametrize("wideband", [None, "Index   wide_codes      wide_noises\n0\t16\t3e2\n"])
def test_wideband_noise_missing_or_short_fails(tmp_path, monkeypatch, capsys, wideband):
    with pytest.raises(SystemExit):
        noise_run(tmp_path, monkeypatch, capsys, wideband)


def test_noise_shares_of_a_flat_core(tmp_path):
    devices = tmp_path / "devices.txt"
    devices.write_text(
        "onoise_total.m.xdut.xcore.x0.msky130_fd_pr__nfet_01v8 = 3.0e-06\n"
        "onoise_total.m.xdut.xcore.x17.msky130_fd_pr__pfet_01v8 = 4.0e-06\n"
        "onoise_total.m.xdut.xbias.xmp1.msky130_fd_pr__pfet_01v8 = 1.2e-05\n")
    shares = noise_post.contributions(str(devices))
    assert shares["xcore"] == pytest.approx(5.0)
    assert shares["xbias"] == pytest.approx(12.0)
    assert "other" not in shares
