"""Fill the datasheet template with the figures of one sign-off run.

Placeholders in the template:

    {{run}}                        the run's label
    {{limit:ROW}}                  the row's limit from the limits file ("at most 25 us")
    {{worst:ROW|.2f}}              the row's worst figure over every place it was judged
    {{at:ROW}}                     where that worst figure was judged (corner, temperature or sample), or
                                   "every run" where every run gave it
    {{BENCH.NAME@WHERE|.2f}}       a figure printed by a bench in the run folder WHERE (typical, slow_temp_125)
    {{max:BENCH.NAME|.2f}}         the largest of that figure over every run folder of the bench (min: likewise)
    {{argmax:BENCH.NAME}}          the run folder that gave it (argmin: likewise)
    {{area:BLOCK|.0f}}             a block's area from the area table
    {{report:NAME|.2f}}            a figure of a configuration's report.json (kr_presc_nor.area_um2)
    {{text:NAME}}                  the text of a file given as --text NAME=PATH
    {{sum:A+B|.2f}}                the sum of figures, each written as above without its braces (max:X+Y@typical)

Every placeholder must resolve, or nothing is written.
"""

import argparse
import csv
import json
import math
import re
import sys
import tomllib
from pathlib import Path

FIGURE_LINE = re.compile(r"^([a-z][a-z0-9_]*)\s*=\s*(\S+)\s*$")
PLACEHOLDER = re.compile(r"\{\{([^{}]+)\}\}")
LOGS = ("command.log", "run.log", "post.log")


class DatasheetError(Exception):
    pass


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise DatasheetError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise DatasheetError(f"{where}: {text} is not a finite figure")
    return value


# Run folders

def read_figures(spec):
    """Every `name = value` line of every run's log, as {bench: {where: {name: value}}}. A name printed twice
    in one run with two values is an error, because the datasheet could not tell which one stands."""
    spec = Path(spec)
    if not spec.is_dir():
        raise DatasheetError(f"{spec} is not a run folder")
    figures = {}
    for log in sorted(path for name in LOGS for path in spec.glob(f"*/*/{name}")):
        bench, where = log.parent.parent.name, log.parent.name
        found = figures.setdefault(bench, {}).setdefault(where, {})
        for line in log.read_text(errors="replace").splitlines():
            match = FIGURE_LINE.match(line.strip())
            if not match:
                continue
            name, text = match.groups()
            try:
                value = float(text)
            except ValueError:
                continue
            if name in found and found[name] != value and not (math.isnan(found[name]) and math.isnan(value)):
                raise DatasheetError(f"{log}: {name} is printed as both {found[name]:g} and {value:g}")
            found[name] = value
    if not figures:
        raise DatasheetError(f"{spec}: no run folder with a log")
    return figures


def read_rows(spec):
    """The judged figures of values.csv as {row: {where: value}}."""
    path = Path(spec) / "values.csv"
    if not path.exists():
        raise DatasheetError(f"{path} does not exist")
    rows = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise DatasheetError(f"{path}: no row, where and value columns")
        for record in reader:
            rows.setdefault(record["row"], {})[record["where"]] = number(record["value"], f"{path}, {record['row']}")
    return rows


def read_limits(path):
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DatasheetError(f"{path}: {error}") from None
    return {spec["name"]: spec for spec in data.get("spec", [])}


def limit_text(spec):
    unit = f" {spec['unit']}" if spec.get("unit") and spec["unit"] != "%" else spec.get("unit", "")
    low, high = spec.get("min"), spec.get("max")
    if low is not None and high is not None:
        return f"{low:g} to {high:g}{unit}"
    if low is not None:
        return f"at least {low:g}{unit}"
    if high is not None:
        return f"at most {high:g}{unit}"
    raise DatasheetError(f"row {spec['name']} has no limit")


def worst(spec, values):
    """The worst of a row's figures and where it was judged: the lowest against a lone min, the highest against
    a lone max, and the one nearest either end against both."""
    if not values:
        raise DatasheetError(f"row {spec['name']} has no judged figure")
    low, high = spec.get("min"), spec.get("max")
    if low is not None and high is not None:
        key = lambda where: min(values[where] - low, high - values[where])
    elif low is not None:
        key = lambda where: values[where]
    else:
        key = lambda where: -values[where]
    where = min(sorted(values), key=key)
    if len(values) > 1 and all(value == values[where] for value in values.values()):
        return values[where], "every run"
    return values[where], where


# Template

def render(template, context):
    missing = []

    def value_of(text):
        body, _, form = text.strip().partition("|")
        kind, colon, name = body.partition(":")
        if not colon:
            kind, name = "figure", body
        resolved = context.resolve(kind.strip(), name.strip())
        if isinstance(resolved, str):
            return resolved
        return format(resolved, form or "g")

    def substitute(match):
        try:
            return value_of(match.group(1))
        except DatasheetError as error:
            missing.append(str(error))
            return match.group(0)
        except ValueError as error:
            missing.append(f"{{{{{match.group(1)}}}}}: {error}")
            return match.group(0)

    text = PLACEHOLDER.sub(substitute, template)
    if missing:
        raise DatasheetError("unresolved placeholders:\n  " + "\n  ".join(missing))
    return text


class Context:
    def __init__(self, run, figures, rows, limits, areas=None, reports=None, texts=None):
        self.run, self.figures, self.rows, self.limits = run, figures, rows, limits
        self.areas, self.reports, self.texts = areas or {}, reports or {}, texts or {}

    def series(self, name):
        bench, dot, key = name.partition(".")
        if not dot or bench not in self.figures:
            raise DatasheetError(f"{name}: no bench {bench} in the run")
        found = {where: values[key] for where, values in self.figures[bench].items() if key in values}
        if not found:
            raise DatasheetError(f"{name}: no run of {bench} printed {key}")
        return found

    def row(self, name):
        if name not in self.limits:
            raise DatasheetError(f"{name}: no such row in the limits file")
        if name not in self.rows:
            raise DatasheetError(f"{name}: the run judged no figure of this row")
        return self.limits[name], self.rows[name]

    def resolve(self, kind, name):
        if kind == "figure":
            if name == "run":
                return self.run
            figure, at, where = name.partition("@")
            if not at:
                raise DatasheetError(f"{name}: a figure needs @WHERE, or max: or min:")
            found = self.series(figure)
            if where not in found:
                raise DatasheetError(f"{name}: no run folder {where} printed it")
            return found[where]
        if kind in ("max", "min", "argmax", "argmin"):
            found = self.series(name)
            pick = max if kind.endswith("max") else min
            where = pick(sorted(found), key=found.get)
            return where if kind.startswith("arg") else found[where]
        if kind == "limit":
            return limit_text(self.limits_row(name))
        if kind in ("worst", "at"):
            value, where = worst(*self.row(name))
            return where if kind == "at" else value
        if kind == "area":
            if name not in self.areas:
                raise DatasheetError(f"{name}: no such block in the area table")
            return self.areas[name]
        if kind == "sum":
            total = 0.0
            for part in name.split("+"):
                inner, colon, rest = part.strip().partition(":")
                value = self.resolve(inner, rest) if colon else self.resolve("figure", inner)
                if isinstance(value, str):
                    raise DatasheetError(f"sum:{name}: {part} is not a number")
                total += value
            return total
        if kind == "report":
            if name not in self.reports:
                raise DatasheetError(f"{name}: no report gives this figure")
            return self.reports[name]
        if kind == "text":
            if name not in self.texts:
                raise DatasheetError(f"{name}: no such text was given")
            return self.texts[name]
        raise DatasheetError(f"{kind}:{name}: unknown placeholder kind")

    def limits_row(self, name):
        if name not in self.limits:
            raise DatasheetError(f"{name}: no such row in the limits file")
        return self.limits[name]


def read_areas(path):
    if path is None:
        return {}
    try:
        data = json.loads(Path(path).read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise DatasheetError(f"{path}: {error}") from None
    return {str(name): number(str(value), f"{path}, {name}") for name, value in data.items()}


def read_report(path):
    try:
        data = json.loads(Path(path).read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise DatasheetError(f"{path}: {error}") from None
    if not isinstance(data.get("figures"), dict) or not data["figures"]:
        raise DatasheetError(f"{path}: no figures")
    return {str(name): number(str(value), f"{path}, {name}") for name, value in data["figures"].items()}


def split_named(text, option):
    name, equals, path = text.partition("=")
    if not equals or not name or not path:
        raise DatasheetError(f"{option} {text}: give NAME=PATH")
    return name, Path(path)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Fill the datasheet template with one sign-off run's figures.")
    parser.add_argument("template", type=Path)
    parser.add_argument("--spec", action="append", required=True,
                        help="a spec folder of signoff (build/signoff/NAME/spec), or PREFIX=FOLDER to name its "
                             "benches PREFIX_BENCH")
    parser.add_argument("--report", type=Path, action="append", default=[], help="a configuration's report.json")
    parser.add_argument("--text", action="append", default=[], help="NAME=PATH, a file for {{text:NAME}}")
    parser.add_argument("--limits", type=Path, action="append", required=True)
    parser.add_argument("--areas", type=Path, help="JSON of block areas in um2")
    parser.add_argument("--run", required=True, help="the run's label, as the datasheet names it")
    parser.add_argument("--out", type=Path, required=True)
    args = parser.parse_args(argv)
    try:
        figures, rows, limits = {}, {}, {}
        for text in args.spec:
            prefix, spec = split_named(text, "--spec") if "=" in text else ("", Path(text))
            for bench, places in read_figures(spec).items():
                bench = f"{prefix}_{bench}" if prefix else bench
                if bench in figures:
                    raise DatasheetError(f"bench {bench} is in two spec folders")
                figures[bench] = places
            rows.update(read_rows(spec))
        for path in args.limits:
            limits.update(read_limits(path))
        reports = {}
        for path in args.report:
            reports.update(read_report(path))
        texts = {}
        for text in args.text:
            name, path = split_named(text, "--text")
            try:
                texts[name] = path.read_text().rstrip("\n")
            except OSError as error:
                raise DatasheetError(f"--text {text}: {error}") from None
        context = Context(args.run, figures, rows, limits, read_areas(args.areas), reports, texts)
        text = render(args.template.read_text(), context)
    except (DatasheetError, OSError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    header = (f"<!-- Generated by krinor/datasheet.py from {args.template.as_posix()} and the run folders of "
              f"{args.run}. Edit the template, not this file. -->\n")
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(header + text)
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
