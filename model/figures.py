# ------------------------------------------------------------------------------------------
# figures.py  Erdix model figures from a sweep file
# ------------------------------------------------------------------------------------------
import argparse
import sys

import numpy as np

from model.measure import evm_pct, signal_aclr_dbc, signal_evm_pct
from model.pa import ModelRangeError, PaModel, dbm_to_watt, watt_to_dbm
from model.signal import SEED, demodulate, papr_db, uplink_signal
from model.sweep import CODES, OP1DB_CODE, SweepError, drive_dbm, read_sweep

ACLR_BACKOFF_DB = 6.0
EVM_BACKOFF_DB  = 3.0
EVM_CODE        = 16

# The noise draws from its own stream of the seed, apart from the data bits.
NOISE_STREAM    = 1

# Figures in print order
ORDER = [
    "aclr1_dbc",              "aclr1_8cells_dbc",       "evm_pct",
    "agreement_db",           "agreement_op1db_db",     "op1db_dbm",
    "op1db_8cells_dbm",       "signal_aclr_dbc",        "signal_papr_db",
    "signal_evm_pct",         "fit_residual_db",        "fit_residual_deg",
    "aclr1_peak_dbm",         "aclr1_peak_8cells_dbm",  "evm_peak_db",
]
REQUIRED        = ("aclr1_dbc", "agreement_db")
SUFFIX          = {16: "", 8: "_8cells"}


def parse_arguments(argv):
    parser = argparse.ArgumentParser(
        prog="python3 -m model.figures",
        description="Prints the Erdix model figures (ACLR1, EVM, agreement) from a sweep file.")
    parser.add_argument("sweep", help="sweep CSV written by the model bench")
    parser.add_argument("--seed", type=int, default=SEED, help="seed of the data and the noise")
    parser.add_argument("--codes", type=int, nargs="+", default=list(CODES), choices=CODES,
                        help="codes that the sweep holds, in its order (default: 16 8)")
    return parser.parse_args(argv)


# ------------------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------------------
def compute(sweep, seed=SEED):
    """Figures and reasons for those left out, as two dicts keyed by figure name."""
    figures, reasons = {}, {}

    # Models of the swept codes
    models = {}
    for code, code_sweep in sweep.codes.items():
        try:
            models[code] = PaModel.from_sweep(code_sweep)
        except ValueError as error:
            raise SweepError(f"{sweep.path}: no fit to the points of code {code}: {error}") \
                from None

    # Undistorted signal
    signal = uplink_signal(seed)
    rate = signal.sample_rate
    figures["signal_aclr_dbc"] = signal_aclr_dbc(signal.samples, rate)
    figures["signal_papr_db"] = papr_db(signal.samples)
    figures["signal_evm_pct"] = signal_evm_pct(signal.samples, signal)

    # Fit quality
    figures["fit_residual_db"] = max(model.residual_db for model in models.values())
    figures["fit_residual_deg"] = max(model.residual_deg for model in models.values())

    # Codes left out of the sweep
    for code in set(CODES) - set(models):
        for name in (f"op1db{SUFFIX[code]}_dbm", f"aclr1{SUFFIX[code]}_dbc",
                     f"aclr1_peak{SUFFIX[code]}_dbm"):
            reasons[name] = f"code {code} is not in this sweep"

    # Compression points from every sweep level
    op1db = {}
    for code, model in models.items():
        name = f"op1db{SUFFIX[code]}_dbm"
        op1db[code] = sweep.codes[code].op1db_dbm()
        if op1db[code] is None:
            reasons[name] = (f"gain never falls 1 dB below the AC gain "
                             f"{sweep.codes[code].gain_db:.2f} dB up to the sweep top, "
                             f"code {code}")
        else:
            figures[name] = op1db[code]

    # ACLR1 at 6 dB below compression, and the envelope's peak input there
    for code, model in models.items():
        name = f"aclr1{SUFFIX[code]}_dbc"
        peak = f"aclr1_peak{SUFFIX[code]}_dbm"
        if op1db[code] is None:
            reasons[name] = f"code {code} never reaches 1 dB compression in the sweep"
            reasons[peak] = reasons[name]
            continue
        try:
            level = model.drive_for_output(signal.samples, op1db[code] - ACLR_BACKOFF_DB)
        except ModelRangeError as error:
            reasons[name] = str(error)
            reasons[peak] = reasons[name]
            continue
        x = signal.samples * np.sqrt(dbm_to_watt(level))
        figures[name] = signal_aclr_dbc(model.apply(x), rate)
        figures[peak] = float(watt_to_dbm(np.max(np.abs(x) ** 2)))

    # EVM at 3 dB below compression, with the output noise, and the envelope's peak input
    # there above the compression drive
    model = models[EVM_CODE]
    if op1db[EVM_CODE] is None:
        reasons["evm_pct"] = f"code {EVM_CODE} never reaches 1 dB compression in the sweep"
        reasons["evm_peak_db"] = reasons["evm_pct"]
    else:
        try:
            level = model.drive_for_output(signal.samples, op1db[EVM_CODE] - EVM_BACKOFF_DB)
        except ModelRangeError as error:
            reasons["evm_pct"] = str(error)
            reasons["evm_peak_db"] = reasons["evm_pct"]
        else:
            rng = np.random.default_rng((seed, NOISE_STREAM))
            x = signal.samples * np.sqrt(dbm_to_watt(level))
            output = model.apply(x, rate, rng)
            figures["evm_pct"] = evm_pct(demodulate(output, signal),
                                         demodulate(signal.samples, signal))
            figures["evm_peak_db"] = float(watt_to_dbm(np.max(np.abs(x) ** 2))
                                           - drive_dbm(sweep.codes[EVM_CODE].gain_db))

    # Agreement at the held-out points
    for name, held in (("agreement_db", sweep.holdout),
                       ("agreement_op1db_db", sweep.op1db_holdout)):
        if held is None:
            reasons[name] = f"code {OP1DB_CODE} never reaches 1 dB compression in the sweep"
            continue
        try:
            figures[name] = abs(float(models[held.code].cw_output_dbm(held.pin_dbm))
                                - held.pout_dbm)
        except ModelRangeError as error:
            reasons[name] = str(error)
    return figures, reasons


# ------------------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------------------
def main(argv=None):
    arguments = parse_arguments(argv)
    try:
        sweep = read_sweep(arguments.sweep, tuple(arguments.codes))
        figures, reasons = compute(sweep, arguments.seed)
    except SweepError as error:
        print(f"model: {error}", file=sys.stderr)
        return 2

    for name in ORDER:
        if name in figures:
            print(f"{name} = {figures[name]:.3f}")
        else:
            print(f"model: {name} not printed: {reasons[name]}")
    return 1 if any(name not in figures for name in REQUIRED) else 0


if __name__ == "__main__":
    sys.exit(main())
