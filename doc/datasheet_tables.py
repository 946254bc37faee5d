"""Datasheet tables from the sign-off run"""

import argparse
import csv
import fnmatch
import itertools
import math
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
CHANNEL = "anotau"
CELLS = ["macro", "railf", "bias", "infol", "apcore", "trim", "outbuf", "eqamp"]
# the pair of a section and its eqamp, both from their extracted layouts
PAIR = "chain"
# the macro's own configuration judges the whole drawn macro, the others a cell alone
WHOLE_MACRO = {CHANNEL, "macro"}
CODES = range(8)
UNTRIMMED = 3
SIZE_FIGURES = {"area_um2", "width_um", "height_um"}
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
NETLIST_WORDS = {"layout", "schematic", "configured"}

# model bench figures that compare the model with the transistors
MODEL_AGAINST_EXTRACTED = {"gd_peak_error_pct"}

# signoff prints sample statistics after the point, for example "typical temp=85 vdd=1.35, mean of 50 samples"
WHERE = re.compile(r"(?P<corner>[\w.+-]+)(?P<settings>(?: [\w.]+=\S+)*)(?:, (?P<statistic>\S+) of (?P<samples>\d+) samples)?")
SETTING_UNITS = {"vdd": "V", "temp": "C"}


class DatasheetError(Exception):
    pass


@dataclass
class Row:
    config: str
    origin: str
    name: str
    about: str
    unit: str
    low: float | None
    high: float | None
    corners: list
    at: dict
    samples: int
    statistic: str
    stretch: bool
    mark: str
    out_of_reach: bool


def report(text):
    print(f"datasheet_tables: {text}", flush=True)


def read_text(path):
    try:
        return Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise DatasheetError(f"cannot read {path} ({error})") from error


def read_toml(path):
    try:
        return tomllib.loads(read_text(path))
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path} is not valid TOML ({error})") from error


def number(value):
    if value == 0:
        return "0"
    if abs(value) >= 1000:
        return f"{value:.0f}"
    return np.format_float_positional(value, precision=4, unique=False, fractional=False, trim="-")


# Configurations

def configuration(name):
    """The configuration's own entries and those of its includes, locked ones first."""
    path = ROOT / "signoff" / f"{name}.toml"
    own = read_toml(path)
    includes = own.get("include", [])
    parts = [(Path(include).name, read_toml(ROOT / include)) for include in
             ([includes] if isinstance(includes, str) else includes)]
    parts.append((path.name, own))
    return parts


def rows_of(name):
    parts = configuration(name)
    report(f"read {' and '.join(part for part, _ in parts)}")
    corners = {corner["name"]: corner for _, content in parts for corner in content.get("corner", [])}
    bench_names = {bench["name"] for _, content in parts for bench in content.get("bench", [])}
    if name != CHANNEL:
        origins = ["cell"] * len(parts)
    else:
        origins = ["locked"] * (len(parts) - 1) + ["project"]

    rows = []
    for origin, (part, content) in zip(origins, parts):
        for entry in content.get("spec", []):
            figure = entry["figure"]
            source, _, quantity = figure.partition(".")
            size = source not in bench_names and quantity in SIZE_FIGURES
            if not size and source not in bench_names:
                raise DatasheetError(f"{part}: row {entry['name']} names {figure}, and there is no bench {source}")
            if entry.get("samples") and not entry.get("corners"):
                raise DatasheetError(f"{part}: row {entry['name']} is sampled and lists no corners")
            # mark what made the figure
            # The channel's netlist word in values.csv is not used, because signoff calls a run with
            # some cells drawn and some not "schematic".
            if name == PAIR:
                mark = "extracted pair"
            elif name not in WHOLE_MACRO:
                mark = "extracted cell"
            elif source == "model":
                mark = "model vs extracted macro" if quantity in MODEL_AGAINST_EXTRACTED else "model"
            else:
                mark = "extracted macro"
            at = {key: value if isinstance(value, list) else [value] for key, value in sorted(entry.get("at", {}).items())}
            rows.append(Row(
                config=name, origin=origin, name=entry["name"],
                about=entry.get("about", entry["name"]), unit=entry.get("unit", ""),
                low=entry.get("min"), high=entry.get("max"),
                corners=[] if size else entry.get("corners", list(corners)), at=at,
                samples=entry.get("samples", 0), statistic=entry.get("statistic", "worst"),
                stretch=entry.get("stretch", False), mark=mark,
                out_of_reach=bool(entry.get("out_of_reach")),
            ))
    return rows, corners


def pending_keys():
    keys = []
    for line in read_text(ROOT / "signoff" / "pending").splitlines():
        if line.strip():
            keys.append(line.split()[0])
    return keys


def is_pending(row, keys):
    for key in keys:
        parts = key.split(":")
        if len(parts) < 2 or parts[1] != "spec":
            continue
        if fnmatch.fnmatchcase(row.config, parts[0]) and (len(parts) == 2 or fnmatch.fnmatchcase(row.name, parts[2])):
            return True
    return False


# Sign-off results

def read_values(path, rows):
    """Lines of values.csv, grouped by row, each as (where, value, netlist)."""
    text = read_text(path)
    reader = csv.reader(text.splitlines())
    header = next(reader, None)
    if header != VALUES_HEADER:
        raise DatasheetError(f"{path}: header {header}, expected {VALUES_HEADER}")
    known = {row.name: row for row in rows}
    found = {}
    for line_number, line in enumerate(reader, start=2):
        if len(line) != len(VALUES_HEADER):
            raise DatasheetError(f"{path}, line {line_number}: {len(line)} fields, expected {len(VALUES_HEADER)}")
        name, where, value, unit, netlist = line
        if name not in known:
            raise DatasheetError(f"{path}, line {line_number}: row {name!r} is not in the configuration")
        try:
            value = float(value)
        except ValueError:
            raise DatasheetError(f"{path}, line {line_number}: {value!r} is not a number") from None
        if not math.isfinite(value):
            raise DatasheetError(f"{path}, line {line_number}: {name} is not finite")
        if unit != known[name].unit:
            raise DatasheetError(f"{path}, line {line_number}: unit {unit!r}, the configuration says {known[name].unit!r}")
        if netlist not in NETLIST_WORDS:
            raise DatasheetError(f"{path}, line {line_number}: netlist {netlist!r} is none of {sorted(NETLIST_WORDS)}")
        found.setdefault(name, []).append((where, value, netlist))
    missing = [row.name for row in rows if row.name not in found]
    if missing:
        raise DatasheetError(f"{path} holds no figure for {', '.join(missing)}")
    return found


def parse_where(row, where, path):
    match = WHERE.fullmatch(where)
    if not match or match["corner"] not in row.corners:
        raise DatasheetError(f"{path}: row {row.name} at {where!r}, which is none of its corners {row.corners}")
    settings = {}
    for setting in match["settings"].split():
        key, _, value = setting.partition("=")
        try:
            settings[key] = float(value)
        except ValueError:
            raise DatasheetError(f"{path}: row {row.name} at {where!r}, setting {setting!r} is not a number") from None
    if row.samples:
        if match["statistic"] != row.statistic or int(match["samples"]) != row.samples:
            raise DatasheetError(f"{path}: row {row.name} at {where!r}, expected the {row.statistic} of {row.samples} samples")
    elif match["statistic"]:
        raise DatasheetError(f"{path}: row {row.name} at {where!r} is a sample statistic, and the row has no samples")
    return match["corner"], settings


def check_points(row, points, path):
    """Every corner and setting that the row names must have a figure."""
    expected = {(corner, combination) for corner in row.corners
                for combination in itertools.product(*[[float(value) for value in values] for values in row.at.values()])}
    seen = {(corner, tuple(settings.get(key) for key in row.at)) for corner, settings in points}
    missing = expected - seen
    if missing:
        raise DatasheetError(f"{path}: row {row.name} has no figure at {sorted(missing)}")
    extra = seen - expected
    if extra:
        raise DatasheetError(f"{path}: row {row.name} has figures at {sorted(extra)}, which it does not name")


def split_table_line(line):
    cells = re.split(r"(?<!\\)\|", line.strip())
    if len(cells) < 3 or cells[0] or cells[-1]:
        return None
    return [cell.strip().replace(r"\|", "|") for cell in cells[1:-1]]


def read_table(path, rows):
    """signoff's own verdict on each row, found by the row's about text."""
    lines = [line for line in read_text(path).splitlines() if line.strip()]
    if not lines or split_table_line(lines[0]) != TABLE_HEADER:
        raise DatasheetError(f"{path}: the first line is not the header {TABLE_HEADER}")
    verdicts = {}
    for line_number, line in enumerate(lines[2:], start=3):
        cells = split_table_line(line)
        if cells is None or len(cells) != len(TABLE_HEADER):
            raise DatasheetError(f"{path}, line {line_number}: cannot read {line!r}")
        if cells[0] in verdicts:
            raise DatasheetError(f"{path}: two rows read {cells[0]!r}, so they cannot be told apart")
        verdicts[cells[0]] = dict(zip(TABLE_HEADER, cells))
    for row in rows:
        if row.about not in verdicts:
            raise DatasheetError(f"{path} has no line for row {row.name} ({row.about!r})")
    return verdicts


def status(row, verdict, pending, path):
    words = verdict["Status"]
    if words.endswith(" (stretch)") != row.stretch:
        raise DatasheetError(f"{path}: row {row.name} reads {words!r}, and its stretch flag is {row.stretch}")
    words = words.removesuffix(" (stretch)")
    if words.endswith(" on the schematic") and row.config != CHANNEL:
        raise DatasheetError(f"{path}: row {row.name} of the drawn cell {row.config} was simulated on its schematic")
    words = words.removesuffix(" on the schematic")
    if words not in ("met", "missed"):
        raise DatasheetError(f"{path}: row {row.name} reads {verdict['Status']!r}, which is not a figure held to its limit")
    if row.stretch:
        return f"stretch {words}"
    if words == "met":
        return "met"
    if row.out_of_reach:
        return "unmet, out of reach"
    return "unmet, pending" if pending else "unmet"


# Table text

def limit_text(row):
    unit = f" {row.unit}" if row.unit else ""
    if row.low is not None and row.high is not None:
        text = f"{number(row.low)} to {number(row.high)}{unit}"
    elif row.low is not None:
        text = f"at least {number(row.low)}{unit}"
    else:
        text = f"at most {number(row.high)}{unit}"
    if row.samples and row.statistic == "mean":
        bounds = [f"{round(bar * row.samples)} of {row.samples}" for bar in (row.low, row.high) if bar is not None]
        text += f" ({' to '.join(bounds)})"
    return text


def value_text(row, value):
    if row.samples and row.statistic == "mean":
        count = value * row.samples
        if abs(count - round(count)) > 1e-6:
            raise DatasheetError(f"row {row.name}: a yield of {value} is no whole count of {row.samples} samples")
        return f"{round(count)} of {row.samples}"
    return number(value)


def settings_text(settings):
    parts = [f"{number(value)} {SETTING_UNITS[key]}" if key in SETTING_UNITS else f"{key} {number(value)}"
             for key, value in sorted(settings.items(), key=lambda item: list(SETTING_UNITS).index(item[0])
                                      if item[0] in SETTING_UNITS else len(SETTING_UNITS))]
    return ", ".join(parts)


def margin(row, value):
    return min([sign * (value - bar) for sign, bar in ((1, row.low), (-1, row.high)) if bar is not None])


def typical_text(row, points):
    if not row.corners:
        return value_text(row, points[0][2])
    if "typical" not in row.corners:
        return f"{', '.join(row.corners)} only"
    at_typical = [(settings, value) for corner, settings, value in points if corner == "typical"]
    settings, value = min(at_typical, key=lambda pair: margin(row, pair[1]))
    if len(at_typical) > 1:
        return f"{value_text(row, value)} ({settings_text(settings)})"
    return value_text(row, value)


def worst_text(row, verdict, points, path):
    if not row.corners:
        return "drawn layout"
    worst = float(verdict["Worst"])
    where = parse_where(row, verdict["Where"], path)
    match = [(corner, settings) for corner, settings, value in points
             if f"{value:.5g}" == f"{worst:.5g}" and (corner, settings) == where]
    if not match:
        raise DatasheetError(f"{path}: row {row.name}'s worst figure {verdict['Worst']} at {verdict['Where']} "
                             "is not among its figures in values.csv")
    corner, settings = match[0]
    text = corner + (" only" if len(row.corners) == 1 else "")
    if settings:
        text += f", {settings_text(settings)}"
    if row.samples:
        text += f", {row.samples} fixed-seed samples"
    return text


def list_table(caption, widths, header, lines):
    text = [f".. list-table:: {caption}", "   :header-rows: 1", f"   :widths: {' '.join(map(str, widths))}", ""]
    for line in [header, *lines]:
        text.append(f"   * - {line[0]}")
        text += [f"     - {cell}" for cell in line[1:]]
    return "\n".join(text) + "\n"


# Row table

def row_lines(rows, signoff):
    # read each configuration's results
    pending = pending_keys()
    values, verdicts = {}, {}
    for name in dict.fromkeys(row.config for row in rows):
        folder = signoff / name / "spec"
        own = [row for row in rows if row.config == name]
        values[name] = read_values(folder / "values.csv", own)
        verdicts[name] = read_table(folder / "table.md", own)
        report(f"{name}: {sum(map(len, values[name].values()))} figures for {len(own)} rows")

    lines = []
    for row in rows:
        path = signoff / row.config / "spec" / "values.csv"
        table = signoff / row.config / "spec" / "table.md"
        found = values[row.config][row.name]
        if row.config != CHANNEL and any(netlist != "layout" for _, _, netlist in found):
            raise DatasheetError(f"{path}: row {row.name} of the drawn cell {row.config} is not from its layout")
        # place each figure at its corner and settings
        if row.corners:
            points = [(*parse_where(row, where, path), value) for where, value, _ in found]
            check_points(row, [(corner, settings) for corner, settings, _ in points], path)
        elif len(found) != 1:
            raise DatasheetError(f"{path}: the size row {row.name} has {len(found)} figures, expected one")
        else:
            points = [(None, {}, found[0][1])]

        # compare with signoff's own table
        verdict = verdicts[row.config][row.about]
        numbers = [value for _, _, value in points]
        if (verdict["Least"], verdict["Greatest"]) != (f"{min(numbers):.5g}", f"{max(numbers):.5g}"):
            raise DatasheetError(f"{table} gives row {row.name} from {verdict['Least']} to "
                                 f"{verdict['Greatest']}, values.csv from {min(numbers):.5g} to {max(numbers):.5g}")

        label = row.name if row.config == CHANNEL else f"{row.config} {row.name}"
        lines.append([
            f"``{label}``", row.about, limit_text(row),
            value_text(row, min(numbers)), typical_text(row, points), value_text(row, max(numbers)),
            worst_text(row, verdict, points, table), status(row, verdict, is_pending(row, pending), table), row.mark,
        ])
    return lines, values


# Trim tables

def command_figures(path, bench):
    """Every 'name = value' that a command bench printed, its own progress lines aside."""
    figures = {}
    for line_number, line in enumerate(read_text(path).splitlines(), start=1):
        if not line.strip() or line.startswith(f"{bench}: "):
            continue
        name, equals, value = line.partition(" = ")
        if not equals or not re.fullmatch(r"\w+", name):
            raise DatasheetError(f"{path}, line {line_number}: cannot read {line!r}")
        try:
            figures[name] = float(value)
        except ValueError:
            raise DatasheetError(f"{path}, line {line_number}: {value!r} is not a number") from None
    return figures


def trim_figures(signoff, corners, values):
    found = {}
    for corner in corners:
        path = signoff / CHANNEL / "spec" / "ac" / corner / "command.log"
        figures = command_figures(path, "ac")
        names = ["code", "f0_ghz", "f0_untrimmed_ghz", *[f"f0_code{code}_ghz" for code in CODES]]
        missing = [name for name in names if name not in figures]
        if missing:
            raise DatasheetError(f"{path} has no {', '.join(missing)}")
        code = figures["code"]
        if code not in CODES:
            raise DatasheetError(f"{path}: code {code} is not a trim code")
        code = int(code)

        # check the log against itself and against values.csv
        for name, other in ((f"f0_code{code}_ghz", "f0_ghz"), (f"f0_code{UNTRIMMED}_ghz", "f0_untrimmed_ghz")):
            if not math.isclose(figures[name], figures[other], rel_tol=1e-5):
                raise DatasheetError(f"{path}: {name} = {figures[name]} and {other} = {figures[other]} differ")
        judged = [value for where, value, _ in values if where == corner]
        if len(judged) != 1 or not math.isclose(judged[0], figures["f0_ghz"], rel_tol=1e-5):
            raise DatasheetError(f"{path}: f0_ghz = {figures['f0_ghz']}, and values.csv gives f0 at {corner} as {judged}")
        found[corner] = figures | {"code": code}
        report(f"ac at {corner}: code {code}, f0 {figures['f0_ghz']:.4g} GHz")
    return found


def corner_conditions(corner):
    transistors = corner["process"] + (f", HBT {corner['hbt']}" if "hbt" in corner else "")
    passives = {key: corner[key] for key in ("res", "cap") if key in corner}
    if not passives:
        passives_text = "typical"
    elif len(set(passives.values())) == 1:
        passives_text = next(iter(passives.values()))
    else:
        passives_text = ", ".join(f"{key} {value}" for key, value in passives.items())
    return [transistors, passives_text, number(corner["vdd"]), number(corner["temp"])]


def trim_tables(trim, corners, run):
    corner_lines = [[corner, *corner_conditions(corners[corner]), number(figures["f0_untrimmed_ghz"]),
                     str(figures["code"]), number(figures["f0_ghz"])] for corner, figures in trim.items()]
    code_lines = []
    for code in CODES:
        cells = []
        for figures in trim.values():
            text = number(figures[f"f0_code{code}_ghz"])
            cells.append(f"**{text}**" if code == figures["code"] else text)
        code_lines.append([str(code) + " (untrimmed)" * (code == UNTRIMMED), *cells])
    return (
        list_table(f"Untrimmed f0 and best trim code at each corner, extracted, from {run}",
                   [18, 14, 10, 9, 11, 13, 9, 16],
                   ["Corner", "Transistors", "Passives", "vdd (V)", "Temperature (C)",
                    f"f0 at code {UNTRIMMED} (GHz)", "Best code", "f0 at best code (GHz)"],
                   corner_lines)
        + "\n"
        + list_table(f"f0 (GHz) at each trim code and corner, extracted, from {run}",
                     [16] + [14] * len(trim), ["Code", *trim], code_lines)
        + "\n"
        + "Bold marks the best code at each corner, the code whose f0 lies nearest 28 GHz.\n"
    )


# Model table

MODEL_FIGURES = [("code", "Code"), ("k", "k"), ("fit_f0_ghz", "f0 (GHz)"), ("fit_qd", "qd"),
                 ("fit_dq", "dq"), ("fp_ghz", "fp (GHz)"), ("tau0_ps", "tau0 (ps)"),
                 ("gd_peak_transistors_ps", "Peak, extracted (ps)"), ("gd_peak_model_ps", "Peak, model (ps)")]


FP_ABSENT_GHZ = 1000


def model_table(signoff, corners, run):
    lines = []
    for corner in corners:
        path = signoff / CHANNEL / "spec" / "model" / corner / "command.log"
        figures = command_figures(path, "model")
        missing = [name for name, _ in MODEL_FIGURES if name not in figures]
        if missing:
            raise DatasheetError(f"{path} has no {', '.join(missing)}")
        cells = [str(int(figures[name])) if name == "code" else number(figures[name])
                 for name, _ in MODEL_FIGURES]

        # show a pole the fit pushed out of reach as absent
        if figures["fp_ghz"] > FP_ABSENT_GHZ:
            cells[[name for name, _ in MODEL_FIGURES].index("fp_ghz")] = "none"
        lines.append([corner, *cells])
        report(f"model at {corner}: tau0 {figures['tau0_ps']:.3g} ps")
    return (
        list_table(f"Model parameters fitted to the extracted macro at the best code, and the group-delay "
                   f"peaks over 20 to 36 GHz, from {run}",
                   [16, 6, 9, 9, 8, 8, 9, 9, 13, 13], ["Corner", *[title for _, title in MODEL_FIGURES]], lines)
        + "\n"
        + f"A pole that the fit put above {FP_ABSENT_GHZ} GHz is shown as none. f0 and qd are the fit's "
          "values given to the model. The model's own f0 and Q_D, fitted to its response, are the rows "
          "model_f0 and model_qd above.\n"
    )


# Whole file

def main():
    parser = argparse.ArgumentParser(description="Write the datasheet's tables from a sign-off run.")
    parser.add_argument("--signoff", required=True, type=Path, help="the sign-off output folder, build/signoff")
    parser.add_argument("--run", required=True, help="the sign-off run's name, as the captions give it")
    parser.add_argument("--out", required=True, type=Path)
    args = parser.parse_args()
    run = args.run.strip()
    if not run:
        raise DatasheetError("--run is empty, and every table must name its run")

    # collect the rows in datasheet order
    channel, corners = rows_of(CHANNEL)
    cells = [row for cell in CELLS for row in rows_of(cell)[0]]
    pair = rows_of(PAIR)[0]
    rows = ([row for row in channel if row.origin == "locked" and not row.stretch]
            + [row for row in channel if row.origin == "project" and not row.stretch]
            + [row for row in cells if not row.stretch]
            + [row for row in pair if not row.stretch]
            + [row for row in channel + cells + pair if row.stretch])

    lines, values = row_lines(rows, args.signoff)
    trim = trim_figures(args.signoff, list(corners), values[CHANNEL]["f0"])
    samples = sorted({row.samples for row in rows if row.samples})
    if len(samples) > 1:
        raise DatasheetError(f"the sampled rows take {samples} samples, and the note under the table names one count")

    # write the tables
    text = (
        ".. Generated by doc/datasheet_tables.py from the sign-off run's spec/values.csv, spec/table.md and\n"
        "   the ac bench's command.log files. Do not edit it by hand, run make datasheet instead.\n\n"
        + list_table(f"Rows of the channel and the drawn cells, from {run}",
                     [12, 24, 10, 7, 9, 7, 13, 9, 9],
                     ["Row", "Description", "Limit", "Minimum", "Typical", "Maximum", "Worst at", "Status", "Figure from"],
                     lines)
        + "\n"
        + "Minimum, typical and maximum are taken over the corners at which each row is judged, and a row "
          "judged at one corner says so under Worst at. "
        + (f"A sampled row is the mean over {samples[0]} fixed-seed mismatch samples at each of its corners, "
           "given as the count of samples that pass. " if samples else "")
        + "Extracted macro means the whole hard macro simulated from its extracted layout, the drawn wiring "
          "between its cells included. The drawn cells' own rows are simulated on the extracted cell alone. "
          "Extracted pair means the extracted macro followed by the extracted eqamp. "
          "A figure marked model vs extracted macro compares the model's "
          "group-delay peak with the extracted macro's at the same corner. Note that the sign-off tool's own "
          "table labels the channel's runs schematic, because the coil, which stays outside the macro, is a schematic cell.\n\n"
        + trim_tables(trim, corners, run)
        + "\n"
        + model_table(args.signoff, list(corners), run)
    )
    args.out.write_text(text)
    report(f"wrote {args.out}, {len(lines)} rows, {args.out.stat().st_size} bytes")


if __name__ == "__main__":
    try:
        main()
    except (DatasheetError, OSError) as error:
        print(f"datasheet_tables: error: {error}", file=sys.stderr)
        sys.exit(1)
    except KeyError as error:
        print(f"datasheet_tables: error: a configuration entry has no {error}", file=sys.stderr)
        sys.exit(1)
