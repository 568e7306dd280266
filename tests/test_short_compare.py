# =============================================================================
# test_short_compare.py    Short decks against long forms: runs and table
# =============================================================================

import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "short_compare"

sys.path.insert(0, str(ROOT / "bench"))
import short_compare  # noqa: E402

FS_ONLY = [pair for pair in short_compare.PAIRS if pair["bench"] == "fs"]
FS_TYP = [dict(FS_ONLY[0], corners=["typ"])]


def runs_folder(tmp_path, short="fs_typ.txt", long="fs_long_typ.txt"):
    runs = tmp_path / "runs"
    runs.mkdir()
    if short:
        shutil.copy(CASES / "runs" / short, runs / "fs_typ.txt")
    if long:
        shutil.copy(CASES / "runs" / long, runs / "fs_long_typ.txt")
    return tmp_path


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------

def test_runs_cover_corners_and_settings():
    listed = short_compare.runs()
    names = [run[0] for run in listed]
    assert len(names) == len(set(names))
    assert ("transfer_typ_code127", "transfer", "typ", ("code=127",)) in listed
    assert ("transfer_long_typ_code0", "transfer_long", "typ", ("code=0",)) in listed
    assert ("recovery_long_slow_cold_vdd3.6", "recovery_long", "slow_cold", ("vdd=3.6",)) in listed
    assert {run[2] for run in listed if run[1] == "nl_long"} == {"typ", "slow_cold", "fast_hot"}
    assert [run for run in listed if run[1] == "supply"] == [("supply_typ", "supply", "typ", ())]


def test_every_long_form_is_in_the_config(tmp_path):
    text = short_compare.write_config(tmp_path / "long.toml").read_text()
    assert text.startswith('include = "signoff/vfc.toml"\n')
    for pair in short_compare.PAIRS:
        assert f'name = "{pair["long"]}"' in text
    for deck in [line.split('"')[1] for line in text.splitlines() if line.startswith("deck")]:
        assert (ROOT / deck).is_file(), deck


# -----------------------------------------------------------------------------
# Captured runs
# -----------------------------------------------------------------------------

def test_read_run_known_answer():
    figures, cpu = short_compare.read_run(CASES, "fs_typ", "fs")
    assert cpu == pytest.approx(301.2)
    assert figures["f_fs_mhz"] == pytest.approx(1.01490558, rel=1e-12)
    assert figures["cb_min_mv"] == pytest.approx(-111.3317)
    # a measure line with its "at=" keeps the first number
    assert figures["vgmax"] == pytest.approx(1.516406e-02)
    assert "Circuit" not in figures


@pytest.mark.parametrize("name, message", [
    ("failed", "exited with 1"),
    ("unfinished", "did not finish"),
    ("garbled", "no figures"),
    ("missing", "not found"),
])
def test_read_run_bad_runs_fail(name, message):
    with pytest.raises(short_compare.CompareError, match=message):
        short_compare.read_run(CASES, name, "fs")


def test_read_figures_needs_one_run_folder(tmp_path):
    with pytest.raises(short_compare.CompareError, match="0 run folders"):
        short_compare.read_figures(tmp_path, "fs")


# -----------------------------------------------------------------------------
# Tolerances
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("short, long, same", [
    (1.0099, 1.0, True), (0.9901, 1.0, True), (1.0101, 1.0, False), (0.9899, 1.0, False)])
def test_relative_tolerance_both_ways(short, long, same):
    difference, result = short_compare.within(short, long, ("rel", 0.01))
    assert difference == pytest.approx(short - long)
    assert result is same


@pytest.mark.parametrize("short, long, same", [
    (0.0109, 0.0100, True), (0.0100, 0.0109, True), (0.0111, 0.0100, False),
    (0.0100, 0.0111, False)])
def test_absolute_tolerance_both_ways(short, long, same):
    assert short_compare.within(short, long, ("abs", 0.001))[1] is same


def test_relative_tolerance_against_zero_fails():
    with pytest.raises(short_compare.CompareError):
        short_compare.within(1.0, 0.0, ("rel", 0.01))


# -----------------------------------------------------------------------------
# Comparison and table
# -----------------------------------------------------------------------------

def test_compare_equal_runs(tmp_path):
    folder = runs_folder(tmp_path)
    figure_rows, cpu_rows, failures = short_compare.compare(folder, FS_TYP)
    assert failures == []
    assert cpu_rows == [("fs", "typ", pytest.approx(301.2), pytest.approx(455.0))]
    f_fs = [row for row in figure_rows if row[2] == "f_fs_mhz"][0]
    assert f_fs[3:6] == (pytest.approx(1.01490558), pytest.approx(1.01500558), pytest.approx(-1e-4))
    assert all(row[7] for row in figure_rows)


def test_compare_names_a_figure_off(tmp_path):
    folder = runs_folder(tmp_path, short="fs_typ_off.txt")
    figure_rows, _, failures = short_compare.compare(folder, FS_TYP)
    assert failures == ["fs typ: vg_max_mv differs by 1"]
    text = short_compare.table(figure_rows, [], failures)
    assert "| fs | typ | vg_max_mv | 16.16406 | 15.16406 | 1 | 0.5 | NO |" in text


def test_compare_missing_long_run_fails(tmp_path):
    folder = runs_folder(tmp_path, long=None)
    _, _, failures = short_compare.compare(folder, FS_TYP)
    assert len(failures) == 1 and "not found" in failures[0]


def test_table_only_with_missing_runs_exits_nonzero(tmp_path, capsys):
    status = short_compare.main(["--dir", str(tmp_path), "--only", "fs", "--table-only"])
    assert status == 1
    assert (tmp_path / "table.md").is_file()
    assert "not found" in capsys.readouterr().err


def test_unknown_bench_fails(tmp_path):
    assert short_compare.main(["--dir", str(tmp_path), "--only", "nonesuch", "--table-only"]) == 1
