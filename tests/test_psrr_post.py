# ============================================================================
# test_psrr_post.py      Worst supply rejection over the trim codes
# ============================================================================

import importlib.util
import os
import shutil

import pytest

CASES = os.path.join(os.path.dirname(__file__), "cases")
GOOD = os.path.join(CASES, "psrr_codes_good.txt")

spec = importlib.util.spec_from_file_location(
    "psrr_post", os.path.join(os.path.dirname(CASES), "..", "benches", "psrr_post.py"))
psrr_post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(psrr_post)


def run(folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    psrr_post.main()
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines()
                   if " = " in line)
    return {name: float(value) for name, value in printed.items()}


def with_psrrs(folder, values):
    lines = open(GOOD).read().splitlines()
    for row, value in enumerate(values):
        fields = lines[2 + row].split("\t")
        fields[4] = f"{value:e}"
        lines[2 + row] = "\t".join(fields)
    (folder / "psrr_codes.txt").write_text("\n".join(lines) + "\n")


def test_each_code_and_the_lowest(tmp_path, monkeypatch, capsys):
    shutil.copy(GOOD, tmp_path / "psrr_codes.txt")
    figures = run(tmp_path, monkeypatch, capsys)
    assert figures["psrr_code0_db"] == pytest.approx(51.0)
    assert figures["psrr_code16_db"] == pytest.approx(35.0)
    assert figures["psrr_code31_db"] == pytest.approx(44.0)
    assert figures["psrr_db"] == pytest.approx(35.0)


@pytest.mark.parametrize("values, lowest", [([30.5, 60.0, 45.0], 30.5),
                                            ([60.0, 45.0, 30.5], 30.5)])
def test_lowest_in_either_order(tmp_path, monkeypatch, capsys, values, lowest):
    with_psrrs(tmp_path, values)
    assert run(tmp_path, monkeypatch, capsys)["psrr_db"] == pytest.approx(lowest)


def test_dead_operating_point_gives_no_figure(tmp_path, monkeypatch, capsys):
    text = open(GOOD).read().replace("7.040000e-01", "2.000000e-02")
    (tmp_path / "psrr_codes.txt").write_text(text)
    with pytest.raises(SystemExit):
        run(tmp_path, monkeypatch, capsys)


@pytest.mark.parametrize("name", ["noise_codes_garbled.txt", None])
def test_missing_or_garbled_table_fails(tmp_path, monkeypatch, capsys, name):
    if name:
        shutil.copy(os.path.join(CASES, name), tmp_path / "psrr_codes.txt")
    with pytest.raises(SystemExit):
        run(tmp_path, monkeypatch, capsys)


def test_codes_out_of_order_fail(tmp_path, monkeypatch, capsys):
    text = open(GOOD).read().replace("1.600000e+01", "1.500000e+01")
    (tmp_path / "psrr_codes.txt").write_text(text)
    with pytest.raises(SystemExit):
        run(tmp_path, monkeypatch, capsys)
