"""Datasheet results from a sign-off run"""

import argparse
import csv
import json
import math
import re
import sys
import tomllib
from dataclasses import dataclass
from decimal import ROUND_HALF_UP, Decimal
from pathlib import Path

from jurtex import spice

ROOT = spice.ROOT
TYPICAL = "tt"
TEMPERATURE_ENDS = ("-20", "105")
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]

FIGURE_LINE = re.compile(r"^(\w+) = (\S+)\s*$")
EXTRACTED_LINE = re.compile(r"^\* (\w+), extracted by Magic\s*$", re.M)
LANE_LOCK = re.compile(r"^lane: the logic locked on the model in (\S+) us at pu_code (\d+), pd_code (\d+)\s*$")
LANE_MODE = re.compile(r"^lane: FFE (8tap|off): (\d+) errors in (\d+) bits, eye (\S+) mV by (\S+) UI\s*$")
LANE_MODEL_EYE = re.compile(r"^lane: new codes from bit \d+; model eye (\S+) mV by (\S+) UI, (\d+) errors in (\d+) bits")
LANE3G_EYE = re.compile(r"^lane3g: FFE 8tap: (\d+) errors in (\d+) bits, eye (\S+) mV by (\S+) UI\s*$")
LANE3G_MODEL_EYE = re.compile(r"^lane3g: new codes from bit \d+; model eye (\S+) mV by (\S+) UI, "
                              r"(\d+) errors in (\d+) bits\s*$")
MODEL_ASSUMED = re.compile(r"^model: (assumed random noise .*)$")
MODEL_CODES = re.compile(r"^model: locked at codes (\d+) and (\d+)\s*$")
DRIVER_LOCK = re.compile(r"^driver: locked at (\S+) us, pu_code (\d+), pd_code (\d+)\s*$")
DRIVER_SIDE = re.compile(r"^driver: (txp|txn)_(pull_up|pull_down) (\S+) ohm\s*$")

MODE_NAMES = {"8tap": "8-tap", "off": "FFE off"}

# Taps c-1 .. c6 as the 3 Gb/s lane prints them, in register steps of 1/512
TAP_NAMES = ("pre", "main", "post1", "post2", "post3", "post4", "post5", "post6")
TAP_LABELS = ("c−1", "c0", "c1", "c2", "c3", "c4", "c5", "c6")
LANE3G_FIGURES = ("bit_errors", "bits_compared", "eye_height_mv", "eye_width_ui", "energy_data_path_pj_per_bit",
                  "energy_replica_comparator_pj_per_bit", "energy_pj_per_bit", "model_eye_height_mv",
                  "model_eye_width_ui", *(f"trained_tap_{name}" for name in TAP_NAMES), "estimate_residual_mv",
                  "estimate_main_cursor_mv", "cpu_s_per_bit")

# The model's errors against the transistors' eye, which a lane prints only where that eye is open
MODEL_ERRORS = ("eye_model_error_pct", "eye_model_width_error_pct")
CLOSED = "no figure, eye closed"

# Printed energies each carry three decimals, so the total may differ from its parts' sum by 0.0015
ENERGY_ROUNDING = 0.002
EXTRACTED_NOTE = "extracted"

# A corner whose bench ended on its own error line before it printed a figure
STOPPED = "stopped"


class ResultsError(Exception):
    pass


def report(line):
    print(line, flush=True)


# Reading the run


@dataclass
class Value:
    row: str
    where: str
    value: float
    unit: str


def read_values(path):
    """The rows of values.csv, each value a number"""
    path = Path(path)
    if not path.is_file():
        raise ResultsError(f"{path} is missing")
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != VALUES_HEADER:
            raise ResultsError(f"{path} begins with {header}, not {VALUES_HEADER}")
        values = []
        for number, fields in enumerate(reader, start=2):
            if len(fields) != len(VALUES_HEADER):
                raise ResultsError(f"{path} line {number} has {len(fields)} fields, not {len(VALUES_HEADER)}")
            try:
                value = float(fields[2])
            except ValueError:
                raise ResultsError(f"{path} line {number}: {fields[2]!r} is not a number") from None
            values.append(Value(fields[0], fields[1], value, fields[3]))
    if not values:
        raise ResultsError(f"{path} holds no values")
    return values


def read_table(path):
    """Limit and status of each row of table.md, keyed by its description"""
    path = Path(path)
    if not path.is_file():
        raise ResultsError(f"{path} is missing")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    cells = [[cell.strip() for cell in line.strip().strip("|").split("|")] for line in lines]
    if len(cells) < 3 or cells[0] != TABLE_HEADER or not all(set(cell) <= set("-") for cell in cells[1]):
        raise ResultsError(f"{path} is not a table with the columns {TABLE_HEADER}")
    rows = {}
    for number, row in enumerate(cells[2:], start=3):
        if len(row) != len(TABLE_HEADER):
            raise ResultsError(f"{path} line {number} has {len(row)} cells, not {len(TABLE_HEADER)}")
        rows[row[0]] = {"limit": row[1], "unit": row[3], "status": row[7]}
    return rows


def read_limits(name):
    """Row names, descriptions and figures of the locked limits of a configuration"""
    path = ROOT / "signoff" / f"{name}.limits.toml"
    if not path.is_file():
        raise ResultsError(f"{path} is missing")
    try:
        with open(path, "rb") as handle:
            table = tomllib.load(handle)
    except tomllib.TOMLDecodeError as error:
        raise ResultsError(f"{path} can't be read: {error}") from None
    return table["spec"], table["corner"]


def run_limits(run):
    """Rows and corners of the locked limits that the run's report names"""
    path = Path(run) / "report.json"
    if not path.is_file():
        raise ResultsError(f"{path} is missing")
    try:
        record = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ResultsError(f"{path} can't be read: {error}") from None
    if not isinstance(record, dict) or record.get("verdict") is None:
        raise ResultsError(f"{path} holds no verdict")
    return read_limits(record.get("name", "jurtex"))


def row_corners(spec, names):
    """Corners that a row names, in the lock's order

    A row without its own list holds at every corner, or at the typical corner alone where
    it takes mismatch samples.
    """
    named = spec.get("corners", [TYPICAL] if "samples" in spec else names)
    unknown = [corner for corner in named if corner not in names]
    if unknown:
        raise ResultsError(f"row {spec['name']} names the corners {unknown}, which the lock does not hold")
    return [corner for corner in names if corner in named]


def bench_corners(specs, corners, bench):
    """Corners that any row of a bench names, in the lock's order"""
    names = [corner["name"] for corner in corners]
    named = {corner for spec in specs if spec["figure"].split(".")[0] == bench
             for corner in row_corners(spec, names)}
    if not named:
        raise ResultsError(f"no row of the locked limits takes a figure of the {bench} bench")
    return [corner for corner in names if corner in named]


def read_log(path):
    """Lines of a bench's command.log"""
    path = Path(path)
    if not path.is_file():
        raise ResultsError(f"{path} is missing")
    return path.read_text(errors="replace").splitlines()


def stop_line(folder, bench):
    """The bench's error line where its log ends without figures, or None where it prints them

    A log without figures that does not end on the bench's own error line is not a stop
    but a garbled or cut log, and fails.
    """
    path = Path(folder) / "command.log"
    lines = [line.strip() for line in read_log(path) if line.strip()]
    if any(FIGURE_LINE.match(line) for line in lines):
        return None
    if not lines or not lines[-1].startswith(f"{bench}: failed: "):
        last = repr(lines[-1]) if lines else "nothing"
        raise ResultsError(f"{path} prints no figures and ends with {last}, not the {bench} bench's "
                           f"error line '{bench}: failed: ...'")
    return lines[-1]


def closed_line(bench):
    """The line that a lane bench prints in place of the model's errors where the transistors' eye is closed"""
    return f"{bench}: the transistors' eye is closed, so the model's height and width errors have no figure"


def eye_closed(folder, bench):
    """Whether a lane log says that the transistors' eye is closed"""
    return closed_line(bench) in (line.strip() for line in read_log(Path(folder) / "command.log"))


def model_errors(printed, closed, eyes, path, bench):
    """The model's height and width errors, or None where the log says that the transistors' eye is closed

    printed maps each figure name to the values that the log gives, closed counts the closed-eye
    lines, and eyes holds the (height in mV, width in UI) pairs that the log prints for the
    transistors' eye. The bench prints either both errors or the closed-eye line, the line only
    where the eye's height or width is not positive, so any other mix is a garbled log.
    """
    given = [name for name in MODEL_ERRORS if printed.get(name)]
    shown = " and ".join(f"{height} mV by {width} UI" for height, width in eyes)
    if closed > 1:
        raise ResultsError(f"{path} says {closed} times that the transistors' eye is closed, not once")
    if closed:
        if given:
            raise ResultsError(f"{path} says that the transistors' eye is closed and still prints "
                               f"{' and '.join(given)}")
        if any(height > 0 and width > 0 for height, width in eyes):
            raise ResultsError(f"{path} says that the transistors' eye is closed, where it prints an open eye "
                               f"of {shown}")
        return None
    missing = [name for name in MODEL_ERRORS if name not in given]
    if missing:
        raise ResultsError(f"{path} prints no {' and '.join(missing)} and no line '{closed_line(bench)}'")
    repeated = [name for name in MODEL_ERRORS if len(printed[name]) != 1]
    if repeated:
        raise ResultsError(f"{path} prints {' and '.join(repeated)} more than once")
    return {name: printed[name][0] for name in MODEL_ERRORS}


def figure_value(line, match, path):
    try:
        return float(match.group(2))
    except ValueError:
        raise ResultsError(f"{path}: figure line {line!r} holds no number") from None


def line_number(match, group, path):
    """A number that a log line gives in words"""
    try:
        value = float(match.group(group))
    except ValueError:
        value = math.nan
    if not math.isfinite(value):
        raise ResultsError(f"{path}: {match.group(0).strip()!r} holds no number where it gives "
                           f"{match.group(group)!r}")
    return value


def figures(lines, path):
    """Every 'name = number' line, in order"""
    found = []
    for line in lines:
        match = FIGURE_LINE.match(line)
        if match:
            found.append((match.group(1), figure_value(line, match, path)))
    return found


def one_figure(lines, name, path):
    values = [value for key, value in figures(lines, path) if key == name]
    if len(values) != 1:
        raise ResultsError(f"{path} prints {name} {len(values)} times, not once")
    return values[0]


def one_match(lines, pattern, path):
    matches = [match for match in map(pattern.match, lines) if match]
    if len(matches) != 1:
        raise ResultsError(f"{path} has {len(matches)} lines like {pattern.pattern!r}, not one")
    return matches[0]


def extracted_cells(path):
    """Cells that a bench's cells.spice takes from an extracted layout"""
    path = Path(path)
    if not path.is_file():
        raise ResultsError(f"{path} is missing")
    return sorted(EXTRACTED_LINE.findall(path.read_text(errors="replace")))


# Lane, model and driver logs


def lane_figures(folder):
    """Codes, both modes' errors and eyes, and the figures of each mode from one lane log"""
    path = Path(folder) / "command.log"
    lines = read_log(path)
    lock = one_match(lines, LANE_LOCK, path)
    result = {"lock_us": line_number(lock, 1, path), "codes": (int(lock.group(2)), int(lock.group(3))), "modes": {}}
    mode = None
    closed = 0
    printed = {}
    for line in lines:
        if line.strip() == closed_line("lane"):
            if mode != "8tap":
                raise ResultsError(f"{path} says that the transistors' eye is closed outside the 8-tap run")
            closed += 1
            continue
        match = LANE_MODE.match(line)
        if match:
            mode = match.group(1)
            if mode in result["modes"]:
                raise ResultsError(f"{path} reports FFE {mode} twice")
            result["modes"][mode] = {"errors": int(match.group(2)), "bits": int(match.group(3)),
                                     "height_mv": line_number(match, 4, path),
                                     "width_ui": line_number(match, 5, path)}
            printed[mode] = {}
            continue
        figure = FIGURE_LINE.match(line)
        if figure and mode is not None:
            value = figure_value(line, figure, path)
            result["modes"][mode][figure.group(1)] = value
            printed[mode].setdefault(figure.group(1), []).append(value)
    if set(result["modes"]) != set(MODE_NAMES):
        raise ResultsError(f"{path} reports the modes {sorted(result['modes'])}, not 8tap and off")
    model_eye = one_match(lines, LANE_MODEL_EYE, path)
    result["model_height_mv"] = line_number(model_eye, 1, path)
    result["model_width_ui"] = line_number(model_eye, 2, path)

    # Take the model's errors, or none where the transistors' eye closed
    equalised = result["modes"]["8tap"]
    eyes = [(equalised["height_mv"], equalised["width_ui"])]
    if "eye_height_mv" in equalised and "eye_width_ui" in equalised:
        eyes.append((equalised["eye_height_mv"], equalised["eye_width_ui"]))
    errors = model_errors(printed["8tap"], closed, eyes, path, "lane")
    result["eye_closed"] = errors is None
    equalised.update(errors or dict.fromkeys(MODEL_ERRORS))
    for mode, wanted in (("8tap", ("energy_pj_per_bit", "model_eye_width_ui", "cpu_s_per_bit")),
                         ("off", ("energy_ffe_off_pj_per_bit", "swing_ffe_off_vppd", "pad_skew_ps",
                                  "cpu_s_per_bit"))):
        missing = [name for name in wanted if name not in result["modes"][mode]]
        if missing:
            raise ResultsError(f"{path} prints no {', '.join(missing)} for FFE {mode}")
    return result


def whole(value, name, path):
    if not float(value).is_integer():
        raise ResultsError(f"{path} prints {name} = {value!r}, not a whole number")
    return int(value)


def lane3g_figures(folder):
    """Codes, the 8-tap run's errors, eye, energy and model eye, and the trained taps from one 3 Gb/s lane log"""
    path = Path(folder) / "command.log"
    lines = read_log(path)
    lock = one_match(lines, LANE_LOCK, path)
    eye = one_match(lines, LANE3G_EYE, path)
    model_eye = one_match(lines, LANE3G_MODEL_EYE, path)
    result = {"lock_us": line_number(lock, 1, path), "codes": (int(lock.group(2)), int(lock.group(3))),
              "errors": int(eye.group(1)), "bits": int(eye.group(2)), "height_mv": line_number(eye, 3, path),
              "width_ui": line_number(eye, 4, path), "model_errors": int(model_eye.group(3)),
              "model_bits": int(model_eye.group(4))}
    for name in LANE3G_FIGURES:
        result[name] = one_figure(lines, name, path)

    # Take the model's errors, or none where the transistors' eye closed
    printed = {}
    for name, value in figures(lines, path):
        printed.setdefault(name, []).append(value)
    closed = sum(line.strip() == closed_line("lane3g") for line in lines)
    eyes = [(result["height_mv"], result["width_ui"]), (result["eye_height_mv"], result["eye_width_ui"])]
    errors = model_errors(printed, closed, eyes, path, "lane3g")
    result["eye_closed"] = errors is None
    result.update(errors or dict.fromkeys(MODEL_ERRORS))
    result["taps"] = [whole(result[f"trained_tap_{name}"], f"trained_tap_{name}", path) for name in TAP_NAMES]

    # Hold the figures to the progress lines, which a garbled log breaks
    if (whole(result["bit_errors"], "bit_errors", path), whole(result["bits_compared"], "bits_compared", path)) \
            != (result["errors"], result["bits"]):
        raise ResultsError(f"{path} prints {result['bit_errors']:.0f} errors in {result['bits_compared']:.0f} bits, "
                           f"where its eye line gives {result['errors']} in {result['bits']}")
    if result["bits"] < 1 or result["model_bits"] != result["bits"]:
        raise ResultsError(f"{path} compares {result['bits']} bits on transistors and {result['model_bits']} "
                           "on the model, not one positive count")
    parts = result["energy_data_path_pj_per_bit"] + result["energy_replica_comparator_pj_per_bit"]
    if abs(parts - result["energy_pj_per_bit"]) > ENERGY_ROUNDING:
        raise ResultsError(f"{path} prints energy_pj_per_bit = {result['energy_pj_per_bit']}, not the sum "
                           f"{parts:.3f} of the data path and the replica")
    return result


def model_figures(folder):
    """Lock, codes, ramp and eye figures and the stated assumptions of one model log"""
    path = Path(folder) / "command.log"
    lines = read_log(path)
    codes = one_match(lines, MODEL_CODES, path)
    ramp_ohms = [value for key, value in figures(lines, path) if key == "ramp_r_out_ohm"]
    if len(ramp_ohms) != 2:
        raise ResultsError(f"{path} prints ramp_r_out_ohm {len(ramp_ohms)} times, not twice")
    result = {"codes": (int(codes.group(1)), int(codes.group(2))), "ramp_ohms": sorted(ramp_ohms),
              "assumed": one_match(lines, MODEL_ASSUMED, path).group(1)}
    for name in ("lock_time_us", "ramp_bit_errors", "ramp_bits", "ramp_eye_height_mv", "ber_estimate",
                 "model_eye_height_mv", "model_eye_width_ui"):
        result[name] = one_figure(lines, name, path)
    return result


def driver_figures(folder):
    """Codes, the four side resistances and the INL of one driver log"""
    path = Path(folder) / "command.log"
    lines = read_log(path)
    lock = one_match(lines, DRIVER_LOCK, path)
    sides = {}
    for match in filter(None, map(DRIVER_SIDE.match, lines)):
        sides[(match.group(1), match.group(2))] = float(match.group(3))
    if len(sides) != 4:
        raise ResultsError(f"{path} reports {len(sides)} of the four side resistances")
    return {"lock_us": float(lock.group(1)), "codes": (int(lock.group(2)), int(lock.group(3))),
            "sides": sides, "inl_lsb": one_figure(lines, "inl_lsb", path)}


# Formatting


def number(value, digits=2):
    """Rounded half away from zero, as the logs print, with a typographic minus"""
    exact = Decimal(repr(float(value))).quantize(Decimal(1).scaleb(-digits), rounding=ROUND_HALF_UP)
    return f"{exact:,}".replace("-", "−")


def span(values, digits=2):
    """One value, two in order, or the least to the greatest"""
    if not values:
        return ""
    if len(values) == 1 or min(values) == max(values):
        return number(values[0], digits)
    if len(values) == 2:
        return f"{number(values[0], digits)} and {number(values[1], digits)}"
    return f"{number(min(values), digits)} to {number(max(values), digits)}"


def digits_of(unit, values):
    if unit in ("", None) and all(float(value).is_integer() for value in values):
        return 0
    return {"V": 3, "LSB": 4, "us": 2}.get(unit, 2)


UNITS = {"mV": "mV", "UI": "UI", "V": "V", "ps": "ps", "pJ/bit": "pJ/bit", "%": "%", "ohm": "Ω",
         "LSB": "LSB", "us": "µs", "ns": "ns", "": ""}


def unit_text(unit):
    if unit not in UNITS:
        raise ResultsError(f"unit {unit!r} is not known to the datasheet")
    return UNITS[unit]


def list_table(header, rows, widths=None):
    """reStructuredText list-table"""
    lines = [".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append("   :widths: " + " ".join(str(width) for width in widths))
    lines.append("")
    for row in [header, *rows]:
        if len(row) != len(header):
            raise ResultsError(f"table row {row} has {len(row)} cells, not {len(header)}")
        for index, cell in enumerate(row):
            lines.append(f"   {'*' if index == 0 else ' '} - {cell}" if str(cell) else
                         f"   {'*' if index == 0 else ' '} -")
    return lines + [""]


def heading(text, underline="~"):
    return [text, underline * len(text), ""]


# Sections


def source_label(bench, run):
    """Where a bench's figures come from, read from the netlists that it simulated"""
    if bench in ("logic", "reset"):
        return "logic in Icarus"
    if bench == "flow":
        return "flow"
    points = sorted((run / "spec" / bench).glob("*/cells.spice"))
    if not points:
        raise ResultsError(f"the run holds no cells.spice for the {bench} bench")
    cells = {tuple(extracted_cells(path)) for path in points}
    if len(cells) != 1:
        raise ResultsError(f"the {bench} bench's points simulated different extracted cells")
    extracted = cells.pop()
    kind = "model" if bench == "model" else "transistors"
    if extracted:
        prefix = "model, from block benches with" if kind == "model" else "transistors,"
        return f"{prefix} {' and '.join(extracted)} {EXTRACTED_NOTE}"
    return f"{kind}, schematic"


def row_cell(run, spec, bench, corner, chosen, names):
    """Figures of a row at one corner, or why the row has none at a corner that it names

    A row reads "stopped" where its bench stopped there, and a row of the model's errors reads
    that the eye closed where the lane's log says that the transistors' eye is closed.
    """
    unit = spec.get("unit", "")
    if chosen:
        return span(chosen, digits_of(unit, chosen))
    folder = run / "spec" / bench / corner
    if corner not in row_corners(spec, names) or not folder.is_dir():
        return ""
    if stop_line(folder, bench):
        return STOPPED
    if spec["figure"].split(".")[-1] in MODEL_ERRORS and eye_closed(folder, bench):
        return CLOSED
    return ""


def rows_section(run, specs, table, values, corners):
    """Every row of the locked limits with its figures at each corner and the sign-off's status"""
    names = [corner["name"] for corner in corners]
    header = ["Row", "Figure", "Source", *names, "Limit", "Status"]
    rows = []
    for spec in specs:
        about = spec["about"]
        if about not in table:
            raise ResultsError(f"table.md has no row {about!r}")
        found = [value for value in values if value.row == spec["name"]]
        unit = spec.get("unit", "")
        bench = spec["figure"].split(".")[0]
        cells = []
        for corner in names:
            chosen = [value.value for value in found if value.where.split()[0] == corner]
            cells.append(row_cell(run, spec, bench, corner, chosen, names))
        status = table[about]["status"].replace(" on the schematic", "").replace(" on the layout", "")
        limit = table[about]["limit"].replace("at least ", "≥ ").replace("at most ", "≤ ")
        limit = f"{limit} {unit_text(unit)}".strip()
        rows.append([spec["name"], about, source_label(bench, run) if found else "", *cells, limit, status])
    lines = heading("Rows of the specification")
    lines += ["Each row of the locked limits, with its figures at each corner as the sign-off recorded them "
              "and the status that it printed. Two figures at one corner are given in the order of the run, "
              "and more are given as a range. A row's corner reads stopped where its bench stopped there "
              "before it printed a figure. A row of the model against the transistors reads "
              f"\"{CLOSED}\" where the transistors' eye is closed, since the model's error then has no "
              "reference.", ""]
    return lines + list_table(header, rows, [10, 30, 14, *[9] * len(names), 9, 10])


def read_corners(run, bench, corners, read):
    """Figures of a bench at each corner that has them, and the error line of each corner that stopped"""
    found, stops = {}, {}
    for corner in corners:
        folder = run / "spec" / bench / corner
        line = stop_line(folder, bench)
        if line:
            stops[corner] = line
            report(f"results: {bench} at {corner}: {STOPPED}: {line}")
        else:
            found[corner] = read(folder)
    return found, stops


def stop_notes(bench_name, stops):
    """One sentence for each corner where the bench stopped, quoting its error line"""
    lines = []
    for corner, line in stops.items():
        lines += [f"At {corner} the {bench_name} stopped before it printed a figure, and its log ends with "
                  f"``{line}``.", ""]
    return lines


def closed_notes(bench, bench_name, lanes):
    """One sentence for each corner where the transistors' eye closed and the model's errors have no figure"""
    lines = []
    for corner, lane in lanes.items():
        if lane["eye_closed"]:
            report(f"results: {bench} at {corner}: the transistors' eye is closed, so the model's errors read "
                   f"'{CLOSED}'")
            lines += [f"At {corner} the {bench_name}'s eye on transistors is closed, so the model's height and "
                      "width errors there have no figure.", ""]
    return lines


def lane_section(run, corners):
    lanes, stops = read_corners(run, "lane", corners, lane_figures)
    header = ["Figure", *corners]

    def row(label, pick):
        return [label, *(pick(lanes[corner]) if corner in lanes else STOPPED for corner in corners)]

    rows = [
        row("Codes that the logic locked on in the model (pull-up, pull-down)",
            lambda lane: f"{lane['codes'][0]}, {lane['codes'][1]}"),
        row("Lock time on the model", lambda lane: f"{number(lane['lock_us'])} µs"),
    ]
    for mode, name in MODE_NAMES.items():
        rows += [
            row(f"{name}: bit errors in the bits compared",
                lambda lane, mode=mode: f"{lane['modes'][mode]['errors']} in {lane['modes'][mode]['bits']}"),
            row(f"{name}: far-end eye height", lambda lane, mode=mode: f"{number(lane['modes'][mode]['height_mv'], 1)} mV"),
            row(f"{name}: far-end eye width", lambda lane, mode=mode: f"{number(lane['modes'][mode]['width_ui'])} UI"),
        ]
    rows += [
        row("8-tap: model's eye on the same bits and codes",
            lambda lane: f"{number(lane['model_height_mv'], 1)} mV, {number(lane['model_width_ui'])} UI"),
        row("8-tap: model against transistors, eye height and width",
            lambda lane: CLOSED if lane["eye_closed"] else
            f"{number(lane['modes']['8tap']['eye_model_error_pct'])} and "
            f"{number(lane['modes']['8tap']['eye_model_width_error_pct'])} %"),
        row("FFE off: far-end swing at the end of the seven-bit run",
            lambda lane: f"{number(lane['modes']['off']['swing_ffe_off_vppd'], 3)} Vppd"),
        row("FFE off: txp against txn crossing at the pads, worst edge",
            lambda lane: f"{number(lane['modes']['off']['pad_skew_ps'])} ps"),
        row("8-tap: energy per bit with the replica's share",
            lambda lane: f"{number(lane['modes']['8tap']['energy_pj_per_bit'])} pJ/bit"),
        row("FFE off: energy per bit without the replica",
            lambda lane: f"{number(lane['modes']['off']['energy_ffe_off_pj_per_bit'])} pJ/bit"),
        row("ngspice CPU time per simulated bit, 8-tap and FFE off",
            lambda lane: f"{number(lane['modes']['8tap']['cpu_s_per_bit'])} and "
                         f"{number(lane['modes']['off']['cpu_s_per_bit'])} s"),
    ]
    lines = heading("Lane at each corner")
    lines += [f"From the lane bench's log at each corner ({source_label('lane', run)}). The lane sends PRBS7 "
              "from the logic's own symbol stream and compares the bits after a pre-roll at the far end of the "
              "14 dB channel. The 8-tap run moves both codes by one LSB at a word boundary. A run this short "
              "shows no low error rate, and ngspice's devices carry no noise in a transient.", ""]
    lines += list_table(header, rows, [46, *[18] * len(corners)])
    return lines + stop_notes("lane bench", stops) + closed_notes("lane", "2 Gb/s lane", lanes)


def lane3g_section(run, corners):
    lanes, stops = read_corners(run, "lane3g", corners, lane3g_figures)
    for corner, lane in lanes.items():
        report(f"results: 3 Gb/s lane at {corner}: {lane['errors']} errors in {lane['bits']} bits, "
               f"eye {lane['eye_height_mv']:.2f} mV by {lane['eye_width_ui']:.4f} UI")
    header = ["Figure", *corners]

    def row(label, pick):
        return [label, *(pick(lanes[corner]) if corner in lanes else STOPPED for corner in corners)]

    rows = [
        row("Codes that the logic locked on in the model (pull-up, pull-down)",
            lambda lane: f"{lane['codes'][0]}, {lane['codes'][1]}"),
        row("Lock time on the model", lambda lane: f"{number(lane['lock_us'])} µs"),
        row("8-tap on the trained taps: bit errors in the bits compared",
            lambda lane: f"{lane['errors']} in {lane['bits']}"),
        row("8-tap: far-end eye height", lambda lane: f"{number(lane['eye_height_mv'], 1)} mV"),
        row("8-tap: far-end eye width", lambda lane: f"{number(lane['eye_width_ui'])} UI"),
        row("8-tap: model's eye on the same bits, taps and codes",
            lambda lane: f"{number(lane['model_eye_height_mv'], 1)} mV, {number(lane['model_eye_width_ui'])} UI, "
                         f"{lane['model_errors']} errors"),
        row("8-tap: model against transistors, eye height and width",
            lambda lane: CLOSED if lane["eye_closed"] else
            f"{number(lane['eye_model_error_pct'])} and {number(lane['eye_model_width_error_pct'])} %"),
        row("8-tap: energy per bit with the replica's share, and that share",
            lambda lane: f"{number(lane['energy_pj_per_bit'])} pJ/bit, the replica's "
                         f"{number(lane['energy_replica_comparator_pj_per_bit'])}"),
        row("ngspice CPU time per simulated bit, training and 8-tap runs",
            lambda lane: f"{number(lane['cpu_s_per_bit'])} s"),
    ]
    lines = heading("Lane at 3 Gb/s at each corner")
    lines += [f"From the 3 Gb/s lane bench's log at each corner ({source_label('lane3g', run)}). The bench first "
              "sends PRBS7 with the FFE off and estimates the pulse's cursors h−2 to h40 by least squares from "
              "the far end, then solves the taps, writes them through the logic's register port and sends PRBS7 "
              "in 8-tap mode on them. The 8-tap run compares 127 bits after a pre-roll at the far end of the "
              "14 dB channel and moves both codes by one LSB at a word boundary. The model's eye runs on the "
              "same bits, taps and codes.", ""]
    lines += list_table(header, rows, [46, *[18] * len(corners)])
    lines += stop_notes("3 Gb/s lane bench", stops)
    lines += closed_notes("lane3g", "3 Gb/s lane", lanes)
    tap_rows = []
    for corner in corners:
        if corner not in lanes:
            tap_rows.append([corner, *[STOPPED] * (len(TAP_LABELS) + 2)])
            continue
        lane = lanes[corner]
        tap_rows.append([corner, *(number(step, 0) for step in lane["taps"]),
                         f"{number(lane['estimate_main_cursor_mv'], 1)} mV",
                         f"{number(lane['estimate_residual_mv'], 2)} mV"])
    lines += heading("Trained taps at 3 Gb/s")
    lines += ["The taps that the 3 Gb/s lane bench trained at each corner, in register steps of 1/512, with "
              "the estimate's main cursor and the rms residual of its least-squares fit.", ""]
    return lines + list_table(["Corner", *TAP_LABELS, "Main cursor", "RMS residual"], tap_rows)


def driver_section(run, values, corners):
    header = ["Corner", "Temperature", "Codes (pull-up, pull-down)", "R_pu txp, txn", "R_pd txp, txn",
              "INL at this point"]
    rows = []
    for corner in corners:
        for end in TEMPERATURE_ENDS:
            driver = driver_figures(run / "spec" / "driver" / f"{corner}_temp_{end}")
            sides = driver["sides"]
            rows.append([corner, f"{number(float(end), 0)} °C", f"{driver['codes'][0]}, {driver['codes'][1]}",
                         f"{number(sides[('txp', 'pull_up')])}, {number(sides[('txn', 'pull_up')])} Ω",
                         f"{number(sides[('txp', 'pull_down')])}, {number(sides[('txn', 'pull_down')])} Ω",
                         f"{number(driver['inl_lsb'], 4)} LSB"])
    mismatch = []
    for end in TEMPERATURE_ENDS:
        chosen = [value.value for value in values
                  if value.row == "impedance_mismatch" and value.where.startswith(f"tt temp={end} ")]
        samples = {value.where for value in values
                   if value.row == "impedance_mismatch" and value.where.startswith(f"tt temp={end} ")}
        if not chosen:
            raise ResultsError(f"values.csv holds no impedance_mismatch at tt and {end} C")
        mismatch.append(f"{number(min(chosen))} to {number(max(chosen))} Ω over {len(samples)} samples "
                        f"at {number(float(end), 0)} °C")
    inl = [value.value for value in values if value.row == "inl"]
    if not inl:
        raise ResultsError("values.csv holds no inl")
    lines = heading("Output resistance at both temperature ends")
    lines += [f"From the driver bench's log at each point ({source_label('driver', run)}). The bench calibrates "
              "the transistor replica and comparator with the logic in co-simulation from reset to lock, "
              "then measures 15 legs a side with each pad held at half the supply. The comparator offset "
              "is untrimmed.", ""]
    lines += list_table(header, rows, [10, 12, 16, 20, 20, 14])
    lines += [f"With mismatch at the typical corner the output resistance spans {mismatch[0]} and "
              f"{mismatch[1]}. The DAC level INL with mismatch at the slow corner is "
              f"{number(min(inl), 4)} to {number(max(inl), 4)} LSB over {len(inl)} samples.", ""]
    return lines


def model_section(run, corners):
    models = {corner: model_figures(run / "spec" / "model" / corner) for corner in corners}
    assumed = {model["assumed"] for model in models.values()}
    if len(assumed) != 1:
        raise ResultsError("the model's corners state different noise and jitter")
    header = ["Figure", *corners]

    def row(label, pick):
        return [label, *(pick(models[corner]) for corner in corners)]

    rows = [
        row("Reset to locked codes", lambda model: f"{number(model['lock_time_us'])} µs"),
        row("Codes locked at the corner (pull-up, pull-down)", lambda model: f"{model['codes'][0]}, {model['codes'][1]}"),
        row("8-tap far-end eye, PRBS7, 127 bits",
            lambda model: f"{number(model['model_eye_height_mv'])} mV, {number(model['model_eye_width_ui'])} UI"),
        row("Lowest and highest output resistance over the 1 ms ramp",
            lambda model: f"{number(model['ramp_ohms'][0])} and {number(model['ramp_ohms'][1])} Ω"),
        row("Bit errors over the ramp, PRBS31 through the 8-tap FFE",
            lambda model: f"{model['ramp_bit_errors']:.0f} in {model['ramp_bits']:,.0f}"),
        row("Noiseless eye height over the ramp", lambda model: f"{number(model['ramp_eye_height_mv'], 1)} mV"),
        row("Bit error rate estimate over the ramp", lambda model: f"{model['ber_estimate']:.3g}"),
    ]
    lines = heading("Model at each corner")
    lines += [f"From the model bench's log at each corner ({source_label('model', run)}, run at the same "
              "corner). The ramp runs 1 ms from −20 °C "
              "and 1.71 V to 105 °C and 1.89 V with the logic tracking on the model. Edges, slot timing and the "
              f"comparator offset stay at the corner's values. The model bench states what it assumes: "
              f"{assumed.pop()}. The error rate is an "
              "estimate from each bit's noiseless margin against that noise and jitter, not a count.", ""]
    return lines + list_table(header, rows, [46, *[18] * len(corners)])


def drawn_section(folders):
    lines = heading("Drawn blocks at five corners")
    lines += ["From each drawn block's own sign-off configuration, on its netlist extracted by Magic "
              "(capacitance only) after DRC and LVS.", ""]
    rows = []
    corner_names = None
    for folder in folders:
        folder = Path(folder)
        report_path = folder / "report.json"
        if not report_path.is_file():
            raise ResultsError(f"{report_path} is missing")
        verdict = json.loads(report_path.read_text()).get("verdict")
        if verdict is None:
            raise ResultsError(f"{report_path} holds no verdict")
        specs, corners = read_limits(folder.name)
        table = read_table(folder / "spec" / "table.md")
        values = read_values(folder / "spec" / "values.csv")
        names = [corner["name"] for corner in corners]
        if corner_names not in (None, names):
            raise ResultsError(f"{folder.name} has the corners {names}, not {corner_names}")
        corner_names = names
        for spec in specs:
            about = spec["about"]
            if about not in table:
                raise ResultsError(f"{folder}/spec/table.md has no row {about!r}")
            unit = spec.get("unit", "")
            cells = []
            for corner in names:
                chosen = [value.value for value in values if value.row == spec["name"] and value.where == corner]
                cells.append(span(chosen, digits_of(unit, chosen)))
            limit = table[about]["limit"].replace("at least ", "≥ ").replace("at most ", "≤ ")
            rows.append([folder.name, about, *cells, f"{limit} {unit_text(unit)}", f"SIGNOFF {verdict}"])
    header = ["Block", "Row", *(name.replace("_", " ") for name in corner_names), "Limit", "Verdict"]
    return lines + list_table(header, rows)


def not_measured(specs, table):
    missing = [spec for spec in specs if table[spec["about"]]["status"].startswith("not measured")]
    if not missing:
        return []
    lines = heading("Rows not measured in this run")
    lines += list_table(["Row", "Figure", "Status"],
                        [[spec["name"], spec["about"], table[spec["about"]]["status"]] for spec in missing],
                        [14, 60, 26])
    return lines


def write(run, name, output, drawn):
    run = Path(run).resolve()
    report(f"results: reading {run}")
    specs, corners = run_limits(run)
    verdict = json.loads((run / "report.json").read_text())["verdict"]
    if TYPICAL not in [corner["name"] for corner in corners]:
        raise ResultsError(f"the locked corners {[corner['name'] for corner in corners]} hold no {TYPICAL}")
    report(f"results: locked corners {', '.join(corner['name'] for corner in corners)}")
    table = read_table(run / "spec" / "table.md")
    values = read_values(run / "spec" / "values.csv")
    statuses = [table[spec["about"]]["status"] for spec in specs
                if spec["about"] in table and not spec.get("stretch")]
    met = sum(status.startswith("met") for status in statuses)
    stretch = sum(bool(spec.get("stretch")) for spec in specs)
    gates = {0: "", 1: " The stretch row gates nothing."}.get(stretch, f" The {stretch} stretch rows gate nothing.")

    lines = [f".. Generated by `make datasheet` (python3 -m jurtex.results) from the sign-off output of the "
             f"{name}. Do not edit it by hand.", "",
             f"This section is generated by ``make datasheet`` from the sign-off output of the {name}. Its "
             f"``signoff run`` ended SIGNOFF {verdict}, with {met} of the {len(statuses)} binding rows of the "
             f"locked limits met.{gates}", ""]
    lines += rows_section(run, specs, table, values, corners)
    lines += lane_section(run, bench_corners(specs, corners, "lane"))
    lines += lane3g_section(run, bench_corners(specs, corners, "lane3g"))
    lines += driver_section(run, values, bench_corners(specs, corners, "driver"))
    lines += model_section(run, bench_corners(specs, corners, "model"))
    if drawn:
        lines += drawn_section(drawn)
    lines += not_measured(specs, table)
    text = "\n".join(lines).rstrip() + "\n"
    Path(output).write_text(text)
    report(f"results: wrote {output}, {len(text.splitlines())} lines")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the datasheet's results from a sign-off run")
    parser.add_argument("--run", required=True, type=Path, help="sign-off output folder of the lane")
    parser.add_argument("--name", required=True, help="the run's name, as the datasheet gives it")
    parser.add_argument("--drawn", type=Path, action="append", default=[],
                        help="sign-off output folder of a drawn block (repeat for each)")
    parser.add_argument("--output", type=Path, default=ROOT / "doc" / "results.rst")
    args = parser.parse_args(argv)
    if not args.name.strip():
        parser.error("the run needs a name")
    try:
        write(args.run, args.name.strip(), args.output, args.drawn)
    except (ResultsError, OSError, tomllib.TOMLDecodeError, json.JSONDecodeError) as error:
        report(f"results: failed: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
