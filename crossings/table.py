# ------------------------------------------------------------------------------------------
# crossings/table.py  Corner crossings table from a signoff sim run
# ------------------------------------------------------------------------------------------
import csv
import sys
import tomllib
from pathlib import Path

CONFIG = Path("crossings/erdix.toml")
RUN = Path("build/crossings/spec")

# ------------------------------------------------------------------------------------------
# Columns: heading and figure
# ------------------------------------------------------------------------------------------
COLUMNS = [
    ("Gain 1.9 GHz (dB)",               "steps.gain_db"),
    ("Min step 1.9 GHz (dB)",           "steps.min_step_db"),
    ("Step error 1.9 GHz (dB)",         "steps.step_err_db"),
    ("Code 8 pin spread (dB)",          "steps.code8_spread_db"),
    ("S11 1.9 GHz (dB)",                "sparam.s11_max_db"),
    ("K 1.9 GHz",                       "sparam.k_min"),
    ("Delta 1.9 GHz",                   "sparam.delta_max"),
    ("Gain 0.9 GHz (dB)",               "steps_900.gain_db"),
    ("Min step 0.9 GHz (dB)",           "steps_900.min_step_db"),
    ("Step error 0.9 GHz (dB)",         "steps_900.step_err_db"),
    ("S11 0.9 GHz (dB)",                "sparam_900.s11_max_db"),
    ("K 0.9 GHz",                       "sparam_900.k_min"),
    ("Delta 0.9 GHz",                   "sparam_900.delta_max"),
    ("Pout 1.9 GHz (dBm)",              "compression.pout_dbm"),
    ("Stress 1.9 GHz, full swing (V)",  "compression.vdg_rms_v"),
    ("Peak Vds 1.9 GHz, full swing (V)","compression.vds_peak_v"),
    ("Core current (mA)",               "steps.icore_ma"),
    ("Supply power (mW)",               "idle.pdc_mw"),
    ("Start-up current (mA)",           "idle.icore_min_ma"),
    ("Kick settling (ns)",              "idle.kick_settle_ns"),
    ("Off current (uA)",                "powerdown.ipd_ua"),
    ("Wake time (ns)",                  "powerdown.wake_ns"),
    ("Wake overshoot (x)",              "powerdown.overshoot_wake"),
    ("Ramp overshoot (x)",              "powerdown.overshoot_ramp"),
    ("Stress, off (V)",                 "powerdown.pd_vdg_v"),
]

PROCESS_ORDER = {"tt": 0, "ss": 1, "ff": 2}


def fail(message):
    sys.exit(f"table: {message}")


# ------------------------------------------------------------------------------------------
# Configuration with its includes
# ------------------------------------------------------------------------------------------
def load_config(path, seen=None):
    seen = seen or set()
    if path in seen:
        fail(f"{path} includes itself")
    seen.add(path)
    try:
        data = tomllib.loads(path.read_text(encoding="utf-8"))
    except (OSError, tomllib.TOMLDecodeError) as error:
        fail(f"cannot read {path}: {error}")
    corners, rows = [], []
    included = data.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        inner_corners, inner_rows = load_config(Path(name), seen)
        corners += inner_corners
        rows += inner_rows
    return corners + data.get("corner", []), rows + data.get("spec", [])


# ------------------------------------------------------------------------------------------
# Run results
# ------------------------------------------------------------------------------------------
def load_values(path):
    try:
        lines = path.read_text(encoding="utf-8").splitlines()
    except OSError as error:
        fail(f"cannot read {path}: {error}")
    reader = csv.reader(lines)
    if next(reader, None) != ["row", "where", "value", "unit", "netlist"]:
        fail(f"{path} does not start with the header row,where,value,unit,netlist")
    values = []
    for line_number, fields in enumerate(reader, start=2):
        if len(fields) != 5:
            fail(f"{path} line {line_number} has {len(fields)} fields, not 5")
        row, where, value, unit, netlist = fields
        try:
            values.append((row, where, float(value), unit, netlist))
        except ValueError:
            fail(f"{path} line {line_number}: value {value!r} is not a number")
    if not values:
        fail(f"{path} holds no values")
    return values


def load_summary(path):
    try:
        lines = path.read_text(encoding="utf-8").splitlines()
    except OSError as error:
        fail(f"cannot read {path}: {error}")
    # signoff's own table, keyed by each row's about text and limit, since two rows may share
    # an about text and differ in their limit (a row at tt only beside the same at every corner)
    summary = {}
    for line in filter(None, lines[2:]):
        cells = [cell.strip() for cell in line.replace("\\|", "\x00").strip("|").split("|")]
        cells = [cell.replace("\x00", "|") for cell in cells]
        if len(cells) != 8:
            fail(f"{path}: unexpected line {line!r}")
        about, limit, worst, unit, where, least, greatest, status = cells
        summary[(about, limit)] = dict(limit=limit, worst=worst, unit=unit, where=where,
                                       status=status)
    return summary


def limit_text(row):
    bounds = []
    if "min" in row:
        bounds.append(f"at least {row['min']:g}")
    if "max" in row:
        bounds.append(f"at most {row['max']:g}")
    return ", ".join(bounds) or "no limit"


# ------------------------------------------------------------------------------------------
# Formatting
# ------------------------------------------------------------------------------------------
def number(value):
    if abs(value) >= 100:
        return f"{value:.1f}"
    if abs(value) >= 1:
        return f"{value:.2f}"
    return f"{value:.3g}"


def describe(corner, condition=""):
    settings = dict(corner)
    for setting in condition.split():
        key, _, value = setting.partition("=")
        settings[key] = float(value) if key in ("vdd", "temp") else value
    res = settings.get("res", "nominal")
    return f"{settings['process']}, {res}, {settings['vdd']:.2f} V, {settings['temp']:g} C"


def main():
    config = Path(sys.argv[1]) if len(sys.argv) > 1 else CONFIG
    run = Path(sys.argv[2]) if len(sys.argv) > 2 else RUN
    corners, rows = load_config(config)
    values = load_values(run / "values.csv")
    summary = load_summary(run / "table.md")
    rows_by_name = {row["name"]: row for row in rows}
    corner_by_name = {corner["name"]: corner for corner in corners}

    # figures, misses and voids at each corner
    benches = {figure.split(".")[0] for _, figure in COLUMNS}
    figures, measured, extras = {}, set(), []
    for row_name, where, value, unit, netlist in values:
        row = rows_by_name.get(row_name)
        if row is None:
            fail(f"row {row_name} of the run is not in {config}")
        corner_name, _, condition = where.partition(" ")
        if corner_name not in corner_by_name:
            fail(f"corner {corner_name} of the run is not in {config}")
        measured.add((row_name, corner_name))
        if condition:
            extras.append((row, corner_name, condition, value, unit))
            continue
        figures[(row["figure"], corner_name)] = value
    judged = [row for row in rows if not row.get("stretch") and not row.get("samples")
              and row["figure"].split(".")[0] in benches]

    def applies(row, corner_name):
        return corner_name in row.get("corners", [corner_name])

    # rows that gave no figure at a corner; the verdicts are signoff's, in the second table
    def voided(corner_name):
        found = [row["name"] for row in judged
                 if applies(row, corner_name) and (row["name"], corner_name) not in measured]
        return ", ".join(found) or "none"

    # crossings table
    ordered = sorted(corners, key=lambda corner: (
        corner["name"] != "tt", PROCESS_ORDER.get(corner["process"], 9),
        corner.get("res", ""), corner["vdd"], corner["temp"]))
    headings = ["Corner", "Process", "Res/cap", "VDD (V)", "Temp (C)"]
    headings += [heading for heading, _ in COLUMNS] + ["Rows void"]
    print("| " + " | ".join(headings) + " |")
    print("|" + "---|" * len(headings))
    for corner in ordered:
        name = corner["name"]
        cells = [name, corner["process"], corner.get("res", "nominal"),
                 f"{corner['vdd']:.2f}", f"{corner['temp']:g}"]
        for _, figure in COLUMNS:
            value = figures.get((figure, name))
            if value is not None:
                cells.append(number(value))
            elif any(row["figure"] == figure and not row.get("at") and applies(row, name)
                     for row in rows if not row.get("samples")):
                cells.append("void")
            else:
                cells.append("")
        cells.append(voided(name))
        print("| " + " | ".join(cells) + " |")

    # worst case of each row, as signoff judged it
    print()
    print("| Row | Limit | Worst | Unit | Corner | Conditions | Status |")
    print("|---|---|---|---|---|---|---|")
    for row in rows:
        entry = summary.get((row.get("about", ""), limit_text(row)))
        if entry is None:
            continue
        worst, where = entry["worst"], entry["where"]

        # a reported row has no worst side: name its greatest value
        if "min" not in row and "max" not in row:
            reported = [(value, corner) for name, corner, value, *_ in values if name == row["name"]]
            if reported:
                greatest, where = max(reported)
                worst = f"{greatest:.5g} (greatest)"
        corner_name, _, condition = where.partition(" ")
        corner = corner_by_name.get(corner_name)
        conditions = describe(corner, condition) if corner else ""
        print(f"| {row['name']} | {entry['limit']} | {worst} | {entry['unit']} "
              f"| {where} | {conditions} | {entry['status']} |")

    # rows run under extra conditions
    print()
    for row, corner_name, condition, value, unit in extras:
        print(f"{row['name']} at {corner_name} with {condition}: {number(value)} {unit}.")
    for row in judged:
        if row.get("at"):
            for corner_name in row.get("corners", corner_by_name):
                if (row["name"], corner_name) not in measured:
                    condition = " ".join(f"{key}={value}" for key, value in row["at"].items())
                    print(f"{row['name']} at {corner_name} with {condition}: void.")

    # values.csv labelled every figure schematic in a run with the array extracted, so each
    # cell's own source is named here
    cells = sorted(run.parent.glob("netlists/*.spice"))
    if cells:
        sources = [f"{cell.name.split('.')[0]} " +
                   ("schematic" if cell.name.endswith(".schematic.spice") else "extracted")
                   for cell in cells]
        print(f"Netlists: {', '.join(sources)}.")
    else:
        print(f"Netlists: {', '.join(sorted({netlist for *_, netlist in values}))}.")


if __name__ == "__main__":
    main()
