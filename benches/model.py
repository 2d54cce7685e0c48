# ------------------------------------------------------------------------------------------
# model.py  Erdix model bench: transistor sweeps, then the model
# ------------------------------------------------------------------------------------------
import argparse
import functools
import math
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model.plan import sweep_top_db  # noqa: E402
from model.sweep import (CODES, HEADER, HOLDOUT_LEVEL, LOWEST_TOP, OP1DB_CODE,  # noqa: E402
                         drive_dbm, grid_levels, op1db_level)

# ------------------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------------------
# Each band: its frequency, its board and the codes swept. The decks take the frequency from
# the board, and measure() fails a grid that is not T/32 of this one.
BANDS = {
    "1900": (1.9e9, "benches/fixture/pa_load.spice",     CODES),
    "900":  (0.9e9, "benches/fixture/pa_load_900.spice", (16,)),
}
F0             = 1.9e9                       # set by the band
PERIOD         = 1 / F0
BOARD          = BANDS["1900"][1]
SWEPT          = CODES
GRID           = 32                          # points a period

# coarse pass, in dB relative to D; the sweep's own levels are the reader's grid
COARSE_LEVELS  = (-4, 0, 4, 8, 12, 16)

# periods
FIRST_SETTLE   = 10                          # first level, from the operating point
RAMP           = 1                           # between levels
SETTLE         = 4
WINDOW         = 6
COARSE_SETTLE  = 3
COARSE_WINDOW  = 3
HOLDOUT_RAMP   = 10
HOLDOUT_SETTLE = 40
HOLDOUT_WINDOW = 10

# An off unit at code 8, whose gate the pull-down holds while Cc couples the drive onto it
OFF_GATE       = ("xdut.xarr.xu8_xa_g", "xdut.xarr.xu8.xa.g")


class BenchError(Exception):
    pass


# ------------------------------------------------------------------------------------------
# ngspice runs
# ------------------------------------------------------------------------------------------
def circuit_lines():
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise BenchError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    return [
        "* circuit.spice  written by benches/model.py",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT / 'spice/erdix.spice'}",
        f".include {ROOT / BOARD}",
        f".include {ROOT / 'benches/fixture/enables.spice'}",
        f".include {ROOT / 'benches/fixture/pd.spice'}",
    ]


@functools.cache
def off_gate():
    """The off unit's gate as the netlist names it: flat when extracted."""
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text(errors="replace")
    flat, nested = OFF_GATE
    return flat if flat.split(".")[-1] in netlist else nested


def run_deck(folder, deck, stimulus=None):
    """Runs one deck in its own folder and returns its log."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "circuit.spice").write_text("\n".join(circuit_lines()) + "\n")
    if stimulus is not None:
        (folder / "stimulus.spice").write_text(stimulus)
    shutil.copyfile(ROOT / deck, folder / "run.sp")
    with open(folder / "run.log", "w") as log:
        status = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT).returncode
    text = (folder / "run.log").read_text(errors="replace")
    if status != 0:
        raise BenchError(f"ngspice exited {status} in {folder.name}; see {folder / 'run.log'}")

    # A failed operating point turns silently into a transient one.
    if "transient op finished" in text.lower():
        raise BenchError(f"the operating point failed in {folder.name}")
    for line in text.splitlines():
        if line.startswith("Error") or "no such vector" in line:
            raise BenchError(f"{folder.name}: {line.strip()}")
    return text


# ------------------------------------------------------------------------------------------
# Small signal and noise
# ------------------------------------------------------------------------------------------
def small_signal(run):
    text = run_deck(run / "small", "benches/model_small.sp")
    values = {}
    for code, name, number in re.findall(r"^code (\d+): (\w+) = (\S+)$", text, re.M):
        values[(int(code), name)] = float(number)
    for code in CODES:
        for name in ("icore_ma", "gain_db", "noise_dbm_hz", "noise_term_pct"):
            if (code, name) not in values or not math.isfinite(values[(code, name)]):
                raise BenchError(f"small: no {name} for code {code}")
    if values[(16, "gain_db")] == values[(8, "gain_db")]:
        raise BenchError("small: codes 16 and 8 give the same gain: stale analysis")
    return values


# ------------------------------------------------------------------------------------------
# Staircases
# ------------------------------------------------------------------------------------------
def amplitude(pin_dbm):
    """Open-circuit amplitude of a 50 ohm source with this available power."""
    return math.sqrt(8 * 50 * 1e-3 * 10 ** (pin_dbm / 10))


def staircase(pins, first, ramp, settle, window):
    """PWL envelope from zero, and the window (first period, periods) of each level."""
    points = [(0.0, 0.0)]
    windows = []
    period = 0
    for index, pin in enumerate(pins):
        period += ramp
        points.append((period * PERIOD, amplitude(pin)))
        period += first if index == 0 else settle
        windows.append((period, window))
        period += window
        points.append((period * PERIOD, amplitude(pin)))
    return points, windows, period


def stimulus_text(points, code, periods):
    pwl = "\n".join(f"+ {time:.9e} {value:.9e}" for time, value in points)
    return (f"* stimulus.spice  written by benches/model.py\n"
            f"Vamp    amp   0     pwl(\n{pwl} )\n"
            f".csparam code = {code}\n"
            f".csparam tstop = {periods * PERIOD:.9e}\n"
            f".save v(out) v(src) v({off_gate()})\n")


def fundamental(values, times, start, count):
    segment = slice(start * GRID, (start + count) * GRID)
    return 2 * np.mean(values[segment] * np.exp(-2j * np.pi * F0 * times[segment]))


def measure(folder, windows, periods):
    path = folder / "stair.txt"
    names = path.open().readline().split()
    data = np.loadtxt(path, skiprows=1)
    columns = {}
    for name in ("time", "out", "src", off_gate()):
        if name not in names:
            raise BenchError(f"{folder.name}: stair.txt has no column {name}")
        columns[name] = data[:, names.index(name)]
    times, vout, vsrc, vgate = (columns[name] for name in ("time", "out", "src", off_gate()))
    if len(times) < periods * GRID:
        raise BenchError(f"{folder.name}: {len(times)} points, fewer than {periods * GRID}")
    step = PERIOD / GRID
    if abs(times[1] - times[0] - step) > 1e-3 * step:
        raise BenchError(f"{folder.name}: grid step {times[1] - times[0]:.4g} s, not T/{GRID}")

    # fundamental over whole periods, and its drift between the window's halves
    points = []
    for start, count in windows:
        out = fundamental(vout, times, start, count)
        src = fundamental(vsrc, times, start, count)
        half = count // 2
        early = fundamental(vout, times, start, half)
        late = fundamental(vout, times, start + count - half, half)
        points.append({
            "pin_dbm":   10 * math.log10(abs(src) ** 2 / (8 * 50) / 1e-3),
            "pout_dbm":  10 * math.log10(abs(out) ** 2 / (2 * 50) / 1e-3),
            "phase_deg": math.degrees(np.angle(out / src)),
            "drift_db":  abs(20 * math.log10(abs(late) / abs(early))),
            "gate_peak_v": float(np.max(vgate[start * GRID:(start + count) * GRID])),
        })
    return points


def sweep(run, name, code, drive, levels, first, ramp, settle, window):
    pins = [drive + level for level in levels]
    points, windows, periods = staircase(pins, first, ramp, settle, window)
    folder = run / name
    run_deck(folder, "benches/model_stair.sp", stimulus_text(points, code, periods))
    measured = measure(folder, windows, periods)
    for level, pin, point in zip(levels, pins, measured):
        error = point["pin_dbm"] - pin
        if abs(error) > 0.1:
            raise BenchError(f"{name}: level {level} dB reads {point['pin_dbm']:.3f} dBm at "
                             f"the source, not {pin:.3f} dBm")

        # ngspice's own time points fall between the grid's, so linearize scales the
        # fundamental by up to cos(pi/32) alike at the source and the output. The source's
        # known amplitude takes that factor out.
        point["pin_dbm"] = pin
        point["pout_dbm"] -= error
        point["level_db"] = level
    return measured


def knee_level(points, gain):
    """Level nearest the output 1 dB point, from the values as the sweep file holds them."""
    written = {name: [float(f"{point[name]:.4f}") for point in points]
               for name in ("pin_dbm", "pout_dbm")}
    return op1db_level([point["level_db"] for point in points], written["pin_dbm"],
                       written["pout_dbm"], float(f"{gain:.4f}"))


# ------------------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------------------
def choose_band(argv):
    global F0, PERIOD, BOARD, SWEPT
    parser = argparse.ArgumentParser(prog="python3 benches/model.py",
                                     description="Erdix model bench at one band.")
    parser.add_argument("--band", choices=BANDS, default="1900",
                        help="board and frequency in MHz (default: 1900)")
    F0, BOARD, SWEPT = BANDS[parser.parse_args(argv).band]
    PERIOD = 1 / F0


def main(argv=None):
    choose_band(argv)
    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    small = small_signal(run)
    rows = []
    drifts = []

    # coarse pass, then the sweep of each code
    tops = {}
    for code in SWEPT:
        gain = small[(code, "gain_db")]
        drive = drive_dbm(gain)
        coarse = sweep(run, f"coarse{code}", code, drive, COARSE_LEVELS,
                       FIRST_SETTLE, RAMP, COARSE_SETTLE, COARSE_WINDOW)
        try:
            top = sweep_top_db(np.array([p["pin_dbm"] for p in coarse]),
                               np.array([p["pout_dbm"] for p in coarse]),
                               np.array([p["phase_deg"] for p in coarse]), gain)
        except ValueError as err:
            raise BenchError(f"coarse{code}: no sweep top: {err}") from None
        tops[code] = max(top, LOWEST_TOP)
        points = sweep(run, f"sweep{code}", code, drive, grid_levels(tops[code]),
                       FIRST_SETTLE, RAMP, SETTLE, WINDOW)

        # The model holds the level nearest the 1 dB point out of its fit, as the second
        # agreement point, while op1db itself still reads every level.
        knee = knee_level(points, gain) if code == OP1DB_CODE else None
        for point in points:
            rows.append((code, "op1db" if point["level_db"] == knee else "sweep", point))
            drifts.append(point["drift_db"])

    # held-out point, on its own
    drive = drive_dbm(small[(16, "gain_db")])
    (point,) = sweep(run, "holdout16", 16, drive, [HOLDOUT_LEVEL],
                     HOLDOUT_SETTLE, HOLDOUT_RAMP, 0, HOLDOUT_WINDOW)
    rows.append((16, "holdout", point))

    # sweep file
    lines = [HEADER]
    for code, kind, point in rows:
        lines.append(",".join([
            corner, str(code), kind, f"{point['level_db']:d}", f"{point['pin_dbm']:.4f}",
            f"{point['pout_dbm']:.4f}", f"{point['phase_deg']:.4f}",
            f"{small[(code, 'gain_db')]:.4f}", f"{small[(code, 'noise_dbm_hz')]:.3f}"]))
    (run / "sweep.csv").write_text("\n".join(lines) + "\n")

    # bench figures
    print(f"icore_ma = {small[(16, 'icore_ma')]:.3f}")
    print(f"noise_dbm_hz = {small[(16, 'noise_dbm_hz')]:.3f}")
    print(f"noise_term_pct = {small[(16, 'noise_term_pct')]:.2f}")
    print(f"sweep_top_db = {tops[16]}")
    if 8 in tops:
        print(f"sweep_top_8cells_db = {tops[8]}")
    else:
        print(f"model: sweep_top_8cells_db not printed: code 8 is not swept at "
              f"{F0 / 1e9:g} GHz")
    print(f"settle_drift_db = {max(drifts):.4f}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"sweep_cpu_min = {(used.ru_utime + used.ru_stime) / 60:.2f}")
    sys.stdout.flush()

    # model
    model = subprocess.run([sys.executable, "-m", "model.figures", str(run / "sweep.csv"),
                            "--codes", *map(str, SWEPT)],
                           cwd=ROOT, capture_output=True, text=True)
    print(model.stdout, end="")
    print(model.stderr, end="", file=sys.stderr)

    # sweep top against the envelope peak at the EVM point
    found = re.search(r"^evm_peak_db = (\S+)$", model.stdout, re.M)
    if found:
        print(f"sweep_margin_db = {tops[16] - float(found.group(1)):.3f}")
    else:
        print("model: sweep_margin_db not printed: no EVM operating point")

    # off gate at the top of the code-8 envelope, from the first level at or above it
    found = re.search(r"^aclr1_peak_8cells_dbm = (\S+)$", model.stdout, re.M)
    if 8 not in SWEPT:
        print(f"model: offgate_peak_8cells_v not printed: code 8 is not swept at "
              f"{F0 / 1e9:g} GHz")
    elif found:
        peak = float(found.group(1))
        above = [point for code, kind, point in rows
                 if code == 8 and kind == "sweep" and point["pin_dbm"] >= peak - 0.01]
        if above:
            print(f"offgate_peak_8cells_v = {above[0]['gate_peak_v']:.4f}")
        else:
            print("model: offgate_peak_8cells_v not printed: the code-8 envelope peak lies "
                  "above the sweep")
    else:
        print("model: offgate_peak_8cells_v not printed: no code-8 ACLR operating point")
    return model.returncode


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as err:
        print(f"model: {err}", file=sys.stderr)
        sys.exit(1)
