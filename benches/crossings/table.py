#!/usr/bin/env python3
"""Writes doc/crossings.rst from the run folders of benches/crossings/crossings.sh."""

import csv
import pathlib
import re
import sys
import tomllib

CONFIG = "signoff/crossings/crossings.toml"
LIMITS = ["signoff/dll.limits.toml", "signoff/dll.toml"]
BENCHES = ["line", "interp", "pump"]


def crossings(root):
    with open(root / CONFIG, "rb") as file:
        return tomllib.load(file)["corner"]


def limits(root):
    rows = {}
    for path in LIMITS:
        with open(root / path, "rb") as file:
            rows.update({row["name"]: row for row in tomllib.load(file).get("spec", [])})
    return rows


def read_run(folder):
    fields = {}
    for line in (folder / "run.txt").read_text().splitlines():
        name, _, value = line.partition(" = ")
        fields[name] = value
    if not {"bench", "corner", "commit", "status"} <= fields.keys():
        raise ValueError(f"{folder}/run.txt is incomplete")
    return fields


FIGURE = re.compile(r"^[a-z0-9_]+ = \S+$")


# last line of the bench's log that is not a figure, else the last line of signoff's output
def stop_reason(folder, bench, corner):
    log = folder / "sim" / "spec" / bench / corner / "command.log"
    for path in (log, folder / "sim.log"):
        if path.exists():
            lines = [line.strip() for line in path.read_text(errors="replace").splitlines()
                     if line.strip() and not FIGURE.match(line.strip())]
            if lines:
                return lines[-1]
    return "no log was written"


def bound(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}{unit}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}{unit}")
    return " and ".join(parts)


def verdict(row, value):
    met = ("min" not in row or value >= row["min"]) and ("max" not in row or value <= row["max"])
    result = "met" if met else "missed"
    return f"{result} (stretch)" if row.get("stretch") else result


def table(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = " ".join("=" * width for width in widths)
    lines = [rule, " ".join(str(cell).ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    for row in rows:
        lines.append(" ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip())
    lines.append(rule)
    return "\n".join(lines)


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: table.py RUN_FOLDER OUTPUT")
    root = pathlib.Path(__file__).resolve().parents[2]
    runs_folder = pathlib.Path(argv[1])
    corners = crossings(root)
    spec = limits(root)

    runs = {}
    if runs_folder.is_dir():
        for folder in sorted(runs_folder.iterdir()):
            if (folder / "run.txt").exists():
                fields = read_run(folder)
                runs[(fields["corner"], fields["bench"])] = (folder, fields)

    results, commands = [], []
    for corner in corners:
        name = corner["name"]
        for bench in BENCHES:
            if (name, bench) not in runs:
                results.append([name, bench, "", "", "", "not run yet", ""])
                continue
            folder, fields = runs[(name, bench)]
            label = f"{bench}.{name}"
            commands.append(f"``{label}``: ``signoff sim {CONFIG} {bench} --corner {name} --samples 0``"
                            f" at commit ``{fields['commit']}``")
            values = folder / "sim" / "spec" / "values.csv"
            found = []
            if values.exists():
                with open(values, newline="") as file:
                    found = [entry for entry in csv.DictReader(file)
                             if entry["where"] == name and entry["value"] not in ("", None)]
            missed = False
            for entry in found:
                row = spec[entry["row"]]
                value = float(entry["value"])
                result = verdict(row, value)
                missed = missed or result.startswith("missed")
                results.append([name, bench, entry["row"], f"{value:g}", bound(row),
                                f"{result}, {entry['netlist']}", label])
            # signoff sim also exits non-zero on a missed row, which is no stop
            if not found or (fields["status"] != "0" and not missed):
                reason = stop_reason(folder, bench, name).replace("`", "'")
                results.append([name, bench, "", "", "", f"stopped: {reason}", label])

    corner_rows = [[c["name"], c["process"], f"{c['vdd']:g}", f"{c['temp']:g}", c.get("res", ""), c.get("cap", "")]
                   for c in corners]
    text = f"""Crossings
=========

The line, interpolator and pump benches are run once at each crossing of the
specification's ranges below by ``make crossings``, outside sign-off. The
crossings are corners of ``{CONFIG}``, which includes
``signoff/dll.toml`` and adds only corners, so sign-off is unchanged. This file
is written by ``benches/crossings/table.py`` from the run folders under
``build/crossings``, and each figure is compared with the limit of its row in
``{LIMITS[0]}`` or, for the project's own rows, ``{LIMITS[1]}``.

{table(["crossing", "process", "vdd (V)", "temp (C)", "res", "cap"], corner_rows)}

A bench that stops at a crossing is listed with the last line of its log.
Figures come from the schematic with estimated wire loads.

{table(["crossing", "bench", "row", "value", "limit", "result", "run"], results)}

Runs
----

""" + "\n".join(f"- {command}" for command in commands) + ("\n" if commands else "No crossing has been run yet.\n")
    pathlib.Path(argv[2]).write_text(text)


if __name__ == "__main__":
    main(sys.argv)
