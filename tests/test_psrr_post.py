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


def with_sweeps(folder, names=("psrr_sweep_code0.txt", "psrr_sweep_code16.txt",
                               "psrr_sweep_code31.txt")):
    for code, name in zip((0, 16, 31), names):
        if name:
            shutil.copy(os.path.join(CASES, name), folder / f"psrr_sweep_{code}")


def with_column(folder, column, values):
    lines = open(GOOD).read().splitlines()
    for row, value in enumerate(values):
        fields = lines[2 + row].split("\t")
        fields[column] = f"{value:e}"
        lines[2 + row] = "\t".join(fields)
    (folder / "psrr_codes.txt").write_text("\n".join(lines) + "\n")


def test_each_code_and_the_lowest(tmp_path, monkeypatch, capsys):
    shutil.copy(GOOD, tmp_path / "psrr_codes.txt")
    with_sweeps(tmp_path)
    figures = run(tmp_path, monkeypatch, capsys)
    assert figures["psrr_code0_db"] == pytest.approx(51.0)
    assert figures["psrr_code16_db"] == pytest.approx(35.0)
    assert figures["psrr_code31_db"] == pytest.approx(44.0)
    assert figures["psrr_db"] == pytest.approx(35.0)
    assert figures["psrr_1khz_db"] == pytest.approx(33.0)
    assert figures["psrr_worst_code0_db"] == pytest.approx(22.0)
    assert figures["psrr_worst_code16_db"] == pytest.approx(18.5)
    assert figures["psrr_worst_code31_db"] == pytest.approx(24.5)
    assert figures["psrr_worst_db"] == pytest.approx(18.5)


@pytest.mark.parametrize("column, name", [(4, "psrr_db"), (5, "psrr_1khz_db")])
@pytest.mark.parametrize("values, lowest", [([30.5, 60.0, 45.0], 30.5),
                                            ([60.0, 45.0, 30.5], 30.5)])
def test_lowest_in_either_order(tmp_path, monkeypatch, capsys, column, name, values, lowest):
    with_column(tmp_path, column, values)
    with_sweeps(tmp_path)
    assert run(tmp_path, monkeypatch, capsys)[name] == pytest.approx(lowest)


@pytest.mark.parametrize("names", [
    ("psrr_sweep_code16.txt", "psrr_sweep_code0.txt", "psrr_sweep_code31.txt"),
    ("psrr_sweep_code0.txt", "psrr_sweep_code31.txt", "psrr_sweep_code16.txt"),
])
def test_worst_sweep_in_either_order(tmp_path, monkeypatch, capsys, names):
    shutil.copy(GOOD, tmp_path / "psrr_codes.txt")
    with_sweeps(tmp_path, names)
    assert run(tmp_path, monkeypatch, capsys)["psrr_worst_db"] == pytest.approx(18.5)


def test_dead_operating_point_gives_no_figure(tmp_path, monkeypatch, capsys):
    text = open(GOOD).read().replace("7.040000e-01", "2.000000e-02")
    (tmp_path / "psrr_codes.txt").write_text(text)
    with_sweeps(tmp_path)
    with pytest.raises(SystemExit):
        run(tmp_path, monkeypatch, capsys)


@pytest.mark.parametrize("name", ["noise_codes_garbled.txt", None])
def test_missing_or_garbled_table_fails(tmp_path, monkeypatch, capsys, name):
    if name:
        shutil.copy(os.path.join(CASES, name), tmp_path / "psrr_codes.txt")
    with_sweeps(tmp_path)
    with pytest.raises(SystemExit):
        run(tmp_path, monkeypatch, capsys)


@pytest.mark.parametrize("sweep", ["psrr_sweep_short.txt", "psrr_sweep_garbled.txt", None])
def test_short_garbled_or_missing_sweep_fails(tmp_path, monkeypatch, capsys, sweep):
    shutil.copy(GOOD, tmp_path / "psrr_codes.txt")
    with_sweeps(tmp_path, ("psrr_sweep_code0.txt", sweep, "psrr_sweep_code31.txt"))
    with pytest.raises(SystemExit):
        run(tmp_path, monkeypatch, capsys)


def test_codes_out_of_order_fail(tmp_path, monkeypatch, capsys):
    text = open(GOOD).read().replace("1.600000e+01", "1.500000e+01")
    (tmp_path / "psrr_codes.txt").write_text(text)
    with_sweeps(tmp_path)
    with pytest.raises(SystemExit):
        run(tmp_path, monkeypatch, capsys)
