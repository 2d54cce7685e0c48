# ------------------------------------------------------------------------------------------
# test_model.py  Fits, compression, noise, drive and the command line
# ------------------------------------------------------------------------------------------
import subprocess
import sys

import numpy as np
import pytest

from conftest import ROOT, rapp_evm_peak_db, rapp_op1db
from model.figures import ORDER, compute
from model.pa import ModelRangeError, PaModel, compression_point, dbm_to_watt
from model.sweep import read_sweep

FIGURES = ["aclr1_dbc", "aclr1_8cells_dbc", "evm_pct", "agreement_db", "agreement_op1db_db",
           "op1db_dbm", "op1db_8cells_dbm", "signal_aclr_dbc", "signal_papr_db",
           "signal_evm_pct", "fit_residual_db", "fit_residual_deg", "aclr1_peak_dbm",
           "aclr1_peak_8cells_dbm", "evm_peak_db"]


def run_figures(path):
    return subprocess.run([sys.executable, "-m", "model.figures", str(path)], cwd=ROOT,
                          capture_output=True, text=True, timeout=120)


# ------------------------------------------------------------------------------------------
# Fits
# ------------------------------------------------------------------------------------------
def test_fit_follows_the_analytic_curve(good, analytic):
    model = PaModel.from_sweep(good.codes[16])
    assert model.residual_db < 0.02
    assert model.residual_deg < 0.05
    pin = np.linspace(model.bottom_dbm, model.top_dbm, 57)
    pout, phase = np.array([analytic.rapp(16, value) for value in pin]).T
    np.testing.assert_allclose(model.cw_output_dbm(pin), pout, atol=0.02)

    # The file wraps the phase past 180 deg and the model unwraps it
    start = analytic.rapp(16, model.bottom_dbm)[1]
    np.testing.assert_allclose(model.phase_deg(pin), phase - start, atol=0.05)


def test_fit_is_least_squares():
    pin = np.arange(-30.0, 0.0, 1.0)
    ripple = 0.05 * (-1) ** np.arange(len(pin))
    model = PaModel(pin, pin + 12.0 + ripple, np.zeros(len(pin)))
    assert 0.03 < model.residual_db < 0.1
    np.testing.assert_allclose(model.gain_db(pin[3:-3]), 12.0, atol=0.01)


def test_small_signal_below_the_lowest_level(good):
    model = PaModel.from_sweep(good.codes[16])
    below = model.bottom_dbm - np.array([0.5, 10.0, 60.0])
    np.testing.assert_allclose(model.gain_db(below), model.gain_db(model.bottom_dbm))
    np.testing.assert_allclose(model.phase_deg(below), model.phase_deg(model.bottom_dbm))
    assert np.all(model.distort(np.zeros(4)) == 0)


def test_above_the_top_is_an_error(good):
    model = PaModel.from_sweep(good.codes[16])
    with pytest.raises(ModelRangeError, match="above the sweep top"):
        model.cw_output_dbm(model.top_dbm + 0.1)
    envelope = np.sqrt(dbm_to_watt(np.array([model.bottom_dbm, model.top_dbm + 0.1])))
    with pytest.raises(ModelRangeError):
        model.apply(envelope)


# ------------------------------------------------------------------------------------------
# Compression point
# ------------------------------------------------------------------------------------------
def test_known_compression_point():
    # Gain flat at 10 dB up to level -4 and falling 0.4 dB/dB above it is 1 dB down at
    # level -1.5, which gives 1.5 dBm out.
    gain_db = 10.0
    level = np.array([-20, -18, -16, -14, -12, -10, -9, -8, -7, -5, -4, -3, -2, -1, 0, 1, 2.0])
    pin = 4.0 - gain_db + level
    gain = gain_db - 0.4 * np.maximum(level + 4.0, 0.0)
    assert compression_point(pin, pin + gain, gain_db) == pytest.approx(1.5, abs=1e-12)


def test_compression_against_the_small_signal_gain():
    # 0.25 dB/dB above -10 dBm in: 1 dB down at -6 dBm from 10 dB, at -8 dBm from 10.5 dB
    pin = np.arange(-20.0, 1.0)
    gain = 10.0 - 0.25 * np.maximum(pin + 10.0, 0.0)
    assert compression_point(pin, pin + gain, 10.0) == pytest.approx(-6.0 + 9.0)
    assert compression_point(pin, pin + gain, 10.5) == pytest.approx(-8.0 + 9.5)
    assert compression_point(pin, pin + gain, 9.5) == pytest.approx(-4.0 + 8.5)


def test_rapp_compression_point(good, analytic):
    for code in (16, 8):
        op1db = good.codes[code].op1db_dbm()
        assert op1db == pytest.approx(rapp_op1db(analytic, code), abs=0.05)


def test_compression_point_against_the_ac_gain(cases, analytic):
    # The gain_db column lies 0.2 dB above the curve's own small-signal gain, so the 1 dB
    # point is where the curve is 0.8 dB compressed, 0.39 dB below its own 1 dB point.
    sweep = read_sweep(cases / "sweep_ac_step.csv")
    op1db = sweep.codes[16].op1db_dbm()
    step = analytic.AC_STEP_DB
    assert op1db == pytest.approx(rapp_op1db(analytic, 16, 1.0 - step), abs=0.05)
    assert op1db < rapp_op1db(analytic, 16) - 0.3
    assert compute(sweep)[0]["op1db_dbm"] == op1db


def test_compression_point_reads_every_level(cases):
    # The level held out of the fit still counts for op1db.
    code16 = read_sweep(cases / "sweep_good.csv").codes[16]
    before = code16.op1db_dbm()
    model = PaModel.from_sweep(code16)
    code16.pout_dbm[~code16.fitted] -= 0.5
    assert code16.op1db_dbm() < before - 0.1
    np.testing.assert_array_equal(PaModel.from_sweep(code16).pout_dbm, model.pout_dbm)


def test_no_compression_point(cases):
    sweep = read_sweep(cases / "sweep_uncompressed.csv")
    assert sweep.codes[16].op1db_dbm() is None
    assert sweep.op1db_holdout is None
    result = run_figures(cases / "sweep_uncompressed.csv")
    assert result.returncode == 1
    assert "model: op1db_dbm not printed: gain never falls 1 dB" in result.stdout
    assert "model: aclr1_dbc not printed" in result.stdout
    assert "model: agreement_op1db_db not printed: code 16 never reaches" in result.stdout
    assert "model: evm_peak_db not printed: code 16 never reaches" in result.stdout


# ------------------------------------------------------------------------------------------
# Noise and drive
# ------------------------------------------------------------------------------------------
def test_noise_power(good):
    model = PaModel.from_sweep(good.codes[16])
    rng = np.random.default_rng(7)
    noise = model.noise(400000, 1.92e6, rng)
    expected = dbm_to_watt(-152.0) * 1.92e6
    assert np.mean(np.abs(noise) ** 2) == pytest.approx(expected, rel=0.01)
    assert np.mean(noise.real ** 2) == pytest.approx(expected / 2, rel=0.01)


def test_drive_meets_the_target(good, signal):
    model = PaModel.from_sweep(good.codes[16])
    target = good.codes[16].op1db_dbm() - 3.0
    level = model.drive_for_output(signal.samples, target)
    output = model.apply(signal.samples * np.sqrt(dbm_to_watt(level)))
    assert 10 * np.log10(np.mean(np.abs(output) ** 2)) + 30 == pytest.approx(target, abs=1e-3)


def test_peak_above_the_top_is_reported(cases, signal):
    sweep = read_sweep(cases / "sweep_low_top.csv")
    model = PaModel.from_sweep(sweep.codes[16])
    with pytest.raises(ModelRangeError, match=r"envelope peak -?\d+\.\d dBm above the sweep "
                                              r"top -6\.8 dBm, code 16"):
        model.drive_for_output(signal.samples, sweep.codes[16].op1db_dbm() - 3.0)


# ------------------------------------------------------------------------------------------
# Agreement and figures
# ------------------------------------------------------------------------------------------
@pytest.mark.parametrize("name, held", [("agreement_db", "holdout"),
                                        ("agreement_op1db_db", "op1db_holdout")])
def test_agreement_on_the_fitted_curve(cases, name, held):
    sweep = read_sweep(cases / "sweep_cubic.csv")
    figures, _ = compute(sweep)
    assert figures["fit_residual_db"] < 1e-3
    assert figures[name] < 1e-3

    point = getattr(sweep, held)
    for offset in (-0.3, 0.3):
        point.pout_dbm += offset
        assert compute(sweep)[0][name] == pytest.approx(0.3, abs=1e-3)
        point.pout_dbm -= offset


def test_op1db_level_is_held_out_of_the_fit(good):
    # The Rapp curve of code 16 is 1 dB compressed at level +0.84 dB, so level +1 dB is out.
    assert (good.op1db_holdout.code, good.op1db_holdout.level_db) == (16, 1)
    code16 = good.codes[16]
    assert list(code16.level_db[~code16.fitted]) == [1]
    model = PaModel.from_sweep(code16)
    assert good.op1db_holdout.pin_dbm not in model.pin_dbm
    assert len(model.pin_dbm) == len(code16.pin_dbm) - 1
    assert PaModel.from_sweep(good.codes[8]).pin_dbm.size == good.codes[8].pin_dbm.size

    # Knots stay about 3 dB apart across the gap
    knots = np.unique(model.gain_fit.x)
    assert np.all((np.diff(knots) > 2.5) & (np.diff(knots) < 3.5))


def test_good_sweep_figures(good, analytic):
    figures, reasons = compute(good)
    assert set(figures) == set(FIGURES) and not reasons
    assert figures["op1db_dbm"] == pytest.approx(rapp_op1db(analytic, 16), abs=0.05)
    assert figures["agreement_db"] < 0.01
    assert figures["agreement_op1db_db"] < 0.01
    assert -45.0 < figures["aclr1_dbc"] < -33.0
    assert figures["aclr1_8cells_dbc"] < -33.0
    assert 0.5 < figures["evm_pct"] < 10.0
    assert 5.0 < figures["signal_evm_pct"] < 6.0


def test_evm_peak_above_the_drive(good, analytic, signal):
    # Against the peak straight from the Rapp curve; D is -9.82 dBm, so a sign slip on D
    # moves the figure by 19.6 dB, and a doubled PAPR by more than 6 dB.
    figures, _ = compute(good)
    assert figures["evm_peak_db"] == pytest.approx(rapp_evm_peak_db(analytic, signal), abs=0.1)


def test_command_line_prints_figures(cases):
    result = run_figures(cases / "sweep_good.csv")
    assert result.returncode == 0
    lines = result.stdout.splitlines()
    assert [line.split(" = ")[0] for line in lines] == FIGURES == ORDER
    for line in lines:
        float(line.split(" = ")[1])


def test_command_line_reports_a_figure_out_of_range(cases):
    result = run_figures(cases / "sweep_low_top.csv")
    assert result.returncode == 0
    assert "model: evm_pct not printed: envelope peak" in result.stdout
    assert "model: evm_peak_db not printed: envelope peak" in result.stdout
    assert "aclr1_dbc = " in result.stdout
    assert "agreement_op1db_db = " in result.stdout


def test_aclr_peak_is_the_drive_plus_the_signal_peak(good, signal):
    figures, _ = compute(good)
    power = np.abs(signal.samples) ** 2
    peak_db = 10 * np.log10(np.max(power) / np.mean(power))
    for code, suffix in ((16, ""), (8, "_8cells")):
        model = PaModel.from_sweep(good.codes[code])
        average = model.drive_for_output(signal.samples, figures[f"op1db{suffix}_dbm"] - 6.0)
        assert figures[f"aclr1_peak{suffix}_dbm"] == pytest.approx(average + peak_db, abs=1e-3)
