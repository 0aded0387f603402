# ============================================================================
# test_line_post.py      Line regulation over the trim codes
# ============================================================================

import importlib.util
import os
import shutil

import pytest

CASES = os.path.join(os.path.dirname(__file__), "cases")
GOOD = os.path.join(CASES, "line_codes_good.txt")
SWEEPS = ("line_sweep_code0.txt", "line_sweep_code16.txt", "line_sweep_code31.txt")

spec = importlib.util.spec_from_file_location(
    "line_post", os.path.join(os.path.dirname(CASES), "..", "benches", "line_post.py"))
line_post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(line_post)


def run(folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    line_post.main()
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines()
                   if " = " in line)
    return {name: float(value) for name, value in printed.items()}


def with_files(folder, names=SWEEPS, table=GOOD):
    if table:
        shutil.copy(table, folder / "line_codes.txt")
    for code, name in zip((0, 16, 31), names):
        if name:
            shutil.copy(os.path.join(CASES, name), folder / f"line_sweep_{code}")


def test_each_code_and_the_worst_magnitude(tmp_path, monkeypatch, capsys):
    with_files(tmp_path)
    figures = run(tmp_path, monkeypatch, capsys)
    assert figures["line_code0_mv_per_v"] == pytest.approx(1.0, rel=1e-4)
    assert figures["line_code16_mv_per_v"] == pytest.approx(-2.5, rel=1e-4)
    assert figures["line_code31_mv_per_v"] == pytest.approx(2.0, rel=1e-4)
    assert figures["line_reg_mv_per_v"] == pytest.approx(2.5, rel=1e-4)


@pytest.mark.parametrize("names", [SWEEPS[::-1], (SWEEPS[1], SWEEPS[2], SWEEPS[0])])
def test_worst_in_either_order(tmp_path, monkeypatch, capsys, names):
    with_files(tmp_path, names)
    assert run(tmp_path, monkeypatch, capsys)["line_reg_mv_per_v"] == pytest.approx(2.5, rel=1e-4)


@pytest.mark.parametrize("sweep", ["line_sweep_short.txt", "line_sweep_garbled.txt",
                                   "line_sweep_dead.txt", None])
def test_short_garbled_dead_or_missing_sweep_fails(tmp_path, monkeypatch, capsys, sweep):
    with_files(tmp_path, (SWEEPS[0], sweep, SWEEPS[2]))
    with pytest.raises(SystemExit):
        run(tmp_path, monkeypatch, capsys)


def test_dead_operating_point_gives_no_figure(tmp_path, monkeypatch, capsys):
    with_files(tmp_path, table=None)
    text = open(GOOD).read().replace("7.040000e-01", "2.000000e-02")
    (tmp_path / "line_codes.txt").write_text(text)
    with pytest.raises(SystemExit):
        run(tmp_path, monkeypatch, capsys)


def test_missing_table_fails(tmp_path, monkeypatch, capsys):
    with_files(tmp_path, table=None)
    with pytest.raises(SystemExit):
        run(tmp_path, monkeypatch, capsys)
