# ------------------------------------------------------------------------------------------
# test_sweep.py  Sweep file reader: good file and every rejected kind
# ------------------------------------------------------------------------------------------
import re
import subprocess
import sys

import numpy as np
import pytest

from conftest import ROOT
from model.sweep import SweepError, grid_levels, op1db_level, read_sweep

# Rejected files and a part of the reason each must give
REJECTED = [
    ("sweep_truncated.csv",        "no newline at the end"),
    ("sweep_short_row.csv",        "8 fields, not 9"),
    ("sweep_header_only.csv",      "header only"),
    ("sweep_no_code8.csv",         "no sweep rows of code 8"),
    ("sweep_no_holdout.csv",       "no holdout row"),
    ("sweep_garbled.csv",          "'1.2O4' is not a number"),
    ("sweep_nan.csv",              "not a finite number"),
    ("sweep_inf.csv",              "not a finite number"),
    ("sweep_unknown_point.csv",    "unknown point 'swept'"),
    ("sweep_unknown_code.csv",     "unknown code 12"),
    ("sweep_pin_mismatch.csv",     "differs from D + level"),
    ("sweep_missing_level.csv",    "missing level -3 dB"),
    ("sweep_nonmonotonic.csv",     "not strictly increasing"),
    ("sweep_holdout_in_sweep.csv", "held-out level -6 dB"),
    ("sweep_no_op1db.csv",         "no op1db row at level 1 dB"),
    ("sweep_op1db_misplaced.csv",  "the level nearest the output 1 dB point is 1 dB"),
    ("sweep_two_op1db.csv",        "a second op1db row"),
    ("sweep_op1db_code8.csv",      "an op1db row of code 8"),
]


def run_figures(path):
    return subprocess.run([sys.executable, "-m", "model.figures", str(path)], cwd=ROOT,
                          capture_output=True, text=True, timeout=120)


# ------------------------------------------------------------------------------------------
# Good file
# ------------------------------------------------------------------------------------------
def test_good_file_reads(good):
    assert good.corner == "tt"
    assert sorted(good.codes) == [8, 16]
    for code_sweep in good.codes.values():
        assert list(code_sweep.level_db) == grid_levels(6)
    code16 = good.codes[16]
    assert code16.gain_db == pytest.approx(13.82)
    assert code16.noise_dbm_hz == pytest.approx(-152.0)
    np.testing.assert_allclose(code16.pin_dbm, 4.0 - 13.82 + code16.level_db, atol=1e-9)
    assert (good.holdout.code, good.holdout.level_db) == (16, -6)
    assert good.holdout.pin_dbm == pytest.approx(4.0 - 13.82 - 6.0)
    assert good.op1db_holdout.pin_dbm == pytest.approx(4.0 - 13.82 + 1.0)
    assert np.count_nonzero(~good.codes[16].fitted) == 1
    assert np.all(good.codes[8].fitted)


def test_crlf_line_ends_read_the_same(cases, good):
    sweep = read_sweep(cases / "sweep_crlf.csv")
    for code in (16, 8):
        np.testing.assert_array_equal(sweep.codes[code].pout_dbm, good.codes[code].pout_dbm)
    assert sweep.holdout == good.holdout
    assert sweep.op1db_holdout == good.op1db_holdout


@pytest.mark.parametrize("gains, gain_db, nearest", [
    ((10.0, 9.8, 8.8, 8.0), 10.0, 2),     # 1 dB down 0.8 of the way from level 1 to 2
    ((10.0, 9.2, 8.2, 8.0), 10.0, 1),     # 0.2 of the way
    ((10.0, 9.8, 8.8, 8.0), 10.4, 1),     # 0.4 of the way against a higher AC gain
    ((10.0, 9.8, 9.4, 9.2), 10.0, None),  # never 1 dB down
])
def test_level_nearest_the_1_db_point(gains, gain_db, nearest):
    levels = [0, 1, 2, 3]
    pin = np.array(levels) - 10.0
    assert op1db_level(levels, pin, pin + np.array(gains), gain_db) == nearest


def test_grid_leaves_out_the_holdout():
    assert grid_levels(2) == [-20, -18, -16, -14, -12, -10, -9, -8, -7, -5, -4, -3, -2, -1,
                              0, 1, 2]


# ------------------------------------------------------------------------------------------
# Code 16 alone (900 MHz band)
# ------------------------------------------------------------------------------------------
def test_code16_alone_reads_with_its_codes(cases, good):
    sweep = read_sweep(cases / "sweep_no_code8.csv", codes=(16,))
    assert sorted(sweep.codes) == [16]
    np.testing.assert_array_equal(sweep.codes[16].pout_dbm, good.codes[16].pout_dbm)
    assert sweep.holdout == good.holdout
    assert sweep.op1db_holdout == good.op1db_holdout


def test_code8_rows_rejected_when_code16_alone(cases):
    with pytest.raises(SweepError, match="unknown code 8"):
        read_sweep(cases / "sweep_good.csv", codes=(16,))


def test_codes_without_16_rejected(cases):
    with pytest.raises(SweepError, match="leave out code 16"):
        read_sweep(cases / "sweep_good.csv", codes=(8,))


def test_command_line_code16_alone(cases):
    result = subprocess.run([sys.executable, "-m", "model.figures",
                             str(cases / "sweep_no_code8.csv"), "--codes", "16"], cwd=ROOT,
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    assert re.search(r"^aclr1_dbc = -?\d", result.stdout, re.M)
    assert re.search(r"^agreement_db = \d", result.stdout, re.M)
    assert "model: aclr1_8cells_dbc not printed: code 8 is not in this sweep" in result.stdout


# ------------------------------------------------------------------------------------------
# Rejected files
# ------------------------------------------------------------------------------------------
@pytest.mark.parametrize("name, reason", REJECTED)
def test_rejected_file_raises(cases, name, reason):
    with pytest.raises(SweepError, match=re.escape(reason)):
        read_sweep(cases / name)


def test_generated_files_are_marked(cases):
    for path in cases.glob("*.csv"):
        first = path.read_text(encoding="utf-8").splitlines()[0]
        assert first.startswith("# Generated by tests/cases/make_cases.py"), path.name


def test_cases_match_their_script(cases, analytic, tmp_path):
    analytic.main(tmp_path)
    written = sorted(path.name for path in tmp_path.glob("*.csv"))
    assert written == sorted(path.name for path in cases.glob("*.csv"))
    for name in written:
        assert (tmp_path / name).read_bytes() == (cases / name).read_bytes(), name


@pytest.mark.parametrize("name", ["sweep_truncated.csv", "sweep_garbled.csv"])
def test_command_line_exits_2_on_a_bad_file(cases, name):
    result = run_figures(cases / name)
    assert result.returncode == 2
    assert result.stdout == ""
    assert result.stderr.startswith("model: ")
    assert name in result.stderr


def test_command_line_exits_2_on_a_missing_file(tmp_path):
    result = run_figures(tmp_path / "absent.csv")
    assert result.returncode == 2
    assert "cannot read" in result.stderr
