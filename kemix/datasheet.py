"""Reading signoff's values tables for the datasheet's plots."""

import csv
import dataclasses
import glob
import math
import os
import re
import tomllib

from kemix import waves

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
COLUMNS = ("row", "where", "value", "unit", "netlist")

# "tt", "ss flo=300000000.0", "tt sample 3", "tt, sigma of 20 samples"
WHERE = re.compile(r"(?P<corner>[\w.+-]+)(?P<conditions>(?: [\w.]+=[^ ,]+)*)(?: sample (?P<sample>\d+))?"
                   r"(?:, (?P<statistic>[\w/]+) of (?P<count>\d+) samples)?")

CELL_HEADING = re.compile(r"\* (\w+)(, extracted by \w+)?")

PAIRS = 4
PHASES = ("p0", "p90", "p180", "p270", "s0", "s90", "s180", "s270")
HRR_FIGURES = ("hrr.hrr3_primary_db", "hrr.hrr3_eq_db", "hrr.hrr5_primary_db", "hrr.hrr5_eq_db")


class DatasheetError(RuntimeError):
    """A values table or configuration that cannot give a plot's figures."""


@dataclasses.dataclass(frozen=True)
class Value:
    row: str
    corner: str
    conditions: dict
    sample: int
    statistic: str
    count: int
    value: float
    unit: str
    netlist: str

    def at(self, corner, **conditions):
        if self.corner != corner or set(self.conditions) != set(conditions):
            return False
        return all(_same(self.conditions[name], wanted) for name, wanted in conditions.items())


def _same(found, wanted):
    if isinstance(found, float) and isinstance(wanted, (int, float)):
        return math.isclose(found, wanted, rel_tol=1e-9)
    return found == wanted


def _condition(text):
    try:
        return float(text)
    except ValueError:
        return text


def parse_where(text):
    """Corner, conditions, sample and statistic of one 'where' cell, or None."""
    match = WHERE.fullmatch(text.strip())
    if not match:
        return None
    conditions = {}
    for pair in match["conditions"].split():
        name, value = pair.split("=", 1)
        conditions[name] = _condition(value)
    sample = int(match["sample"]) if match["sample"] else None
    count = int(match["count"]) if match["count"] else None
    return match["corner"], conditions, sample, match["statistic"], count


def read_values(path):
    """Every line of a values.csv as a Value. A missing file or column, a 'where' that
    does not parse and a value that is not one finite number all raise DatasheetError."""
    try:
        with open(path, newline="") as stream:
            lines = list(csv.reader(stream))
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error.strerror} (run the bench first)") from error
    if not lines:
        raise DatasheetError(f"{path} is empty, with no header line")
    header = [name.strip() for name in lines[0]]
    missing = [name for name in COLUMNS if name not in header]
    if missing:
        raise DatasheetError(f"{path}: the header lacks the column {', '.join(missing)}")
    index = {name: header.index(name) for name in COLUMNS}

    values = []
    for number, fields in enumerate(lines[1:], start=2):
        if not any(field.strip() for field in fields):
            continue
        if len(fields) != len(header):
            raise DatasheetError(f"{path}:{number}: {len(fields)} fields, expected {len(header)}")
        row, where, text = (fields[index[name]].strip() for name in ("row", "where", "value"))
        try:
            value = float(text)
        except ValueError:
            raise DatasheetError(f"{path}:{number}: the value {text!r} of row {row} is not a number") from None
        if not math.isfinite(value):
            raise DatasheetError(f"{path}:{number}: the value of row {row} is {text}, not a finite number")
        parsed = parse_where(where)
        if parsed is None:
            raise DatasheetError(f"{path}:{number}: cannot read where {where!r} of row {row}")
        corner, conditions, sample, statistic, count = parsed
        values.append(Value(row, corner, conditions, sample, statistic, count, value,
                            fields[index["unit"]].strip(), fields[index["netlist"]].strip()))
    return values


def _load_config(path, root, seen):
    """The configuration at path and every file it includes, includes first."""
    if path in seen:
        raise DatasheetError(f"{path} includes itself")
    seen.add(path)
    try:
        with open(path, "rb") as stream:
            config = tomllib.load(stream)
    except OSError as error:
        raise DatasheetError(f"cannot read the configuration {path}: {error.strerror}") from error
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"cannot read the configuration {path}: {error}") from error
    included = config.get("include", [])
    parts = []
    for name in [included] if isinstance(included, str) else included:
        parts += _load_config(os.path.join(root, name), root, seen)
    return parts + [config]


def _config(config, root):
    path = config if os.path.isabs(config) else os.path.join(root, config)
    return _load_config(path, root, set())


def rows_for(config, figure, root=ROOT):
    """Names of the configuration's rows (includes first) that judge figure, in order.
    values.csv names rows, not figures, so this is how a figure is found in it.
    A relative path is taken from the project root, as signoff does."""
    names = [spec["name"] for part in _config(config, root) for spec in part.get("spec", [])
             if spec.get("figure") == figure]
    if not names:
        raise DatasheetError(f"no row of {config} judges the figure {figure}")
    return names


def library_cells(config, root=ROOT):
    cells = [cell for part in _config(config, root) for cell in part.get("library", {}).get("cells", [])]
    if not cells:
        raise DatasheetError(f"{config} lists no library cells")
    return cells


def of_figure(values, rows, figure, source):
    """The values of the first of rows that has any. Rows on one figure repeat its values."""
    for row in rows:
        found = [value for value in values if value.row == row]
        if found:
            return found
    raise DatasheetError(f"{source} holds no value of {figure} (rows {', '.join(rows)})")


def _point(corner, conditions):
    return " ".join([corner, *(f"{key}={value:g}" for key, value in conditions.items())])


def lo_sweep(path, config, corners, frequencies):
    """{(corner, flo): (worst pair's gain in dB, S11 in dB)} from the LO sweep."""
    values = read_values(path)
    gains = of_figure(values, rows_for(config, "receiver_sweep.gain_db"), "receiver_sweep.gain_db", path)
    reflections = of_figure(values, rows_for(config, "receiver_sweep.s11_db"), "receiver_sweep.s11_db", path)
    table = {}
    for corner in corners:
        for flo in frequencies:
            # signoff writes a run's repeated number once, so two equal pairs give one line
            gain = [value.value for value in gains if value.at(corner, flo=flo)]
            if not 1 <= len(gain) <= PAIRS:
                raise DatasheetError(f"{path}: {len(gain)} gain values at {_point(corner, {'flo': flo})}, "
                                     f"expected 1 to {PAIRS}")
            s11 = [value.value for value in reflections if value.at(corner, flo=flo)]
            if len(s11) != 1:
                raise DatasheetError(f"{path}: {len(s11)} S11 values at {_point(corner, {'flo': flo})}, expected 1")
            table[(corner, flo)] = (waves.worst(gain, "min"), s11[0])
    return table


def figure_values(path, config, figures):
    """(figure, its values) for each figure, from one reading of values.csv."""
    values = read_values(path)
    return [(figure, of_figure(values, rows_for(config, figure), figure, path)) for figure in figures]


def per_corner(path, config, figures, corners):
    """{figure: {corner: value}} for figures printed once at each corner."""
    table = {}
    for figure, found in figure_values(path, config, figures):
        table[figure] = {}
        for corner in corners:
            numbers = {value.value for value in found if value.at(corner) and value.sample is None}
            if len(numbers) != 1:
                raise DatasheetError(f"{path}: {len(numbers)} values of {figure} at {corner}, expected 1")
            table[figure][corner] = numbers.pop()
    return table


def has_samples(path, config, figures, corner):
    """Whether every figure has samples at the corner."""
    return all(any(value.corner == corner and value.sample is not None for value in found)
               for _, found in figure_values(path, config, figures))


def per_sample(path, config, figures, corners, samples):
    """{figure: {corner: [value of each sample]}}, every sample present at every corner."""
    table = {}
    for figure, found in figure_values(path, config, figures):
        table[figure] = {}
        for corner in corners:
            drawn = {value.sample: value.value for value in found
                     if value.corner == corner and not value.conditions and value.sample is not None}
            if len(drawn) != samples:
                raise DatasheetError(f"{path}: {len(drawn)} samples of {figure} at {corner}, expected {samples}")
            table[figure][corner] = [drawn[sample] for sample in sorted(drawn)]
    return table


def phase_sigma(path, config, corner, samples, **conditions):
    """{phase: sigma of its pulse centre in degrees} from the lo_timing rows' statistic at
    corner and conditions (none for the deck's default LO, flo=500e6 for 500 MHz). Rows on
    one figure may hold it at different LO frequencies, so every row is searched."""
    values = read_values(path)
    table = {}
    for phase in PHASES:
        figure = f"lo_timing.{phase}_deg"
        rows = rows_for(config, figure)
        found = []
        for row in rows:
            found = [value for value in values if value.row == row and value.statistic == "sigma"
                     and value.at(corner, **conditions)]
            if found:
                break
        point = _point(corner, conditions)
        if len(found) != 1:
            raise DatasheetError(f"{path}: {len(found)} sigma values of {figure} at {point}, expected 1")
        if found[0].count != samples:
            raise DatasheetError(f"{path}: the sigma of {figure} at {point} is over {found[0].count} "
                                 f"samples, expected {samples}")
        table[phase] = found[0].value
    return table


def run_folder(values_path):
    """The signoff output folder of FOLDER/spec/values.csv."""
    spec = os.path.dirname(os.path.abspath(values_path))
    if os.path.basename(values_path) != "values.csv" or os.path.basename(spec) != "spec":
        raise DatasheetError(f"{values_path} is not a signoff output folder's spec/values.csv")
    return os.path.dirname(spec)


def netlist_origin(folder, cells, words=None):
    """Which cells a signoff output folder's runs took extracted and which as schematics,
    as a phrase such as 'extracted core, schematic gm_cell, tia and bias'.

    values.csv calls a run 'schematic' whenever any cell is one, so each run's
    cells.spice is read instead, where signoff heads every cell '* NAME' or
    '* NAME, extracted by TOOL'.
    """
    words = words or {}
    paths = sorted(glob.glob(os.path.join(folder, "spec", "*", "*", "cells.spice")))
    if not paths:
        raise DatasheetError(f"{folder} holds no run's cells.spice, so which netlists it used is unknown")
    kinds = {}
    for path in paths:
        with open(path) as stream:
            for line in stream:
                match = CELL_HEADING.fullmatch(line.strip())
                if match and match[1] in cells:
                    kinds.setdefault(match[1], set()).add("extracted" if match[2] else "schematic")
    mixed = [cell for cell, found in kinds.items() if len(found) > 1]
    if mixed:
        raise DatasheetError(f"{folder}: {', '.join(mixed)} extracted in some runs and schematic in others")
    if not kinds:
        raise DatasheetError(f"{folder}: no cell of {', '.join(cells)} is named in its runs' cells.spice")
    phrase = []
    for kind in ("extracted", "schematic"):
        named = [words.get(cell, cell) for cell in cells if kinds.get(cell) == {kind}]
        if named:
            listed = named[0] if len(named) == 1 else ", ".join(named[:-1]) + " and " + named[-1]
            phrase.append(f"{kind} {listed}")
    return ", ".join(phrase)
