#!/usr/bin/env python3
# ------------------------------------------------------------
# crossings_table.py  Tabulates the crossing runs into a document
# ------------------------------------------------------------
"""Writes doc/crossings.rst from what `make crossings` left in build/crossings.

Each run folder NAME has NAME.run (command, dates, exit status), NAME.log (what signoff sim printed)
and NAME/spec/values.csv (the rows that signoff judged, a line for each place). Figures are taken
from the printed lines, row values from values.csv, and each row's limit from the configuration.
A figure that could not be read is written as missing and counted as a miss.
    python3 tools/crossings_table.py benches/crossings/crossings.toml build/crossings doc/crossings.rst
"""

import csv
import math
import re
import sys
import tomllib
from datetime import datetime
from pathlib import Path

# figures shown for each bench, in column order
FIGURES = {
    "ac":        ["gain_err_db", "step_err_db", "bw_ghz", "peak_db"],
    "stb":       ["pm_deg", "replica_pm_deg"],
    "op":        ["vce_max_v", "tail_margin_v"],
    "bias_stb":  ["replica_pm_deg", "loop_gain_db", "ron_err_pct", "vgon_room_v", "start_settle_ns", "start_err_mv"],
    "cmota_stb": ["pm_deg", "loop_gain_db", "vcm_err_mv", "settle_low_ns", "settle_high_ns"],
}

TITLES = {
    "ac":        "Whole amplifier, gain and bandwidth (ac)",
    "stb":       "Whole amplifier, loop margins (stb)",
    "op":        "Whole amplifier, collector-emitter voltage and tail margin (op)",
    "bias_stb":  "vga_bias, replica loop (bias_stb)",
    "cmota_stb": "vga_cmota, common-mode loop (cmota_stb)",
}

INTRODUCTIONS = {
    "ac":        "The table below gives the gain error, step error, smallest bandwidth and largest peaking "
                 "over the eight codes.",
    "stb":       "The table below gives the phase margins of the common-mode loop and the VGON replica loop, "
                 "the smaller of codes 0 and 7.",
    "op":        "The table below gives the largest Vce of any npn13G2 and the smallest tail margin, "
                 "quiescent at every code and over full swing at codes 0 and 7.",
    "bias_stb":  "The table below gives the replica loop's margin and gain, its on-resistance error, the room "
                 "left above VGON and its start-up from both rails.",
    "cmota_stb": "The table below gives the VTOP loop's margin and gain, the collector common-mode error and "
                 "the start-up from both rails.",
}

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?|[-+]?(?:nan|inf)"
FIGURE = re.compile(rf"^(\w+)=({NUMBER})(?:\.\.({NUMBER}))?$")
BENCH_LINE = re.compile(r"^(\w+) (.+?): (.*)$")
ROW_LINE = re.compile(r"^row (\w+), ([^:]+): (.*)$")
MORE = re.compile(r" and \d+ more$")
WORST = re.compile(r"\) at (.+?)(?:; .*)?$")


# ------------------------------------------------------------
# Configuration
# ------------------------------------------------------------
def configuration(path, found=None):
    """Rows and corners of a configuration and of every file it includes."""
    found = found if found is not None else {"rows": {}, "corners": {}}
    data = tomllib.loads(Path(path).read_text())
    includes = data.get("include", [])
    for included in [includes] if isinstance(includes, str) else includes:
        configuration(included, found)
    for row in data.get("spec", []):
        found["rows"][row["name"]] = row
    for corner in data.get("corner", []):
        found["corners"][corner["name"]] = dict(corner, file=str(path))
    return found


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    text = " and ".join(parts) + (f" {row['unit']}" if row.get("unit") else "")
    if row.get("at"):
        text += " at " + ", ".join(f"{key}={value}" for key, value in row["at"].items())
    return text


def holds(row, value):
    if not math.isfinite(value):
        return False
    return value >= row.get("min", -math.inf) and value <= row.get("max", math.inf)


# ------------------------------------------------------------
# What signoff left
# ------------------------------------------------------------
def read_run(folder, name):
    record = {"name": name, "lines": {}, "errors": {}, "rows": {}, "values": [], "order": []}
    for line in (folder / f"{name}.run").read_text().splitlines():
        key, _, value = line.partition(" = ")
        record[key.strip()] = value.strip()

    # printed lines
    log = folder / f"{name}.log"
    text = log.read_text() if log.exists() else ""
    benches = {bench for bench, _ in expected(record)}
    for line in text.splitlines():
        if match := ROW_LINE.match(line):
            record["rows"][match[1]] = (match[2], line)
            continue
        match = BENCH_LINE.match(line)
        if not match or match[1] not in benches:
            continue
        bench, where, rest = match[1], match[2], MORE.sub("", match[3])
        pieces = [FIGURE.match(piece) for piece in rest.split(", ")]
        key = (bench, where)
        record["order"].append(key)
        if all(pieces):
            record["lines"][key] = {piece[1]: [float(piece[2])] + ([float(piece[3])] if piece[3] else [])
                                    for piece in pieces}
        else:
            record["errors"][key] = rest

    # rows judged, a value for each place
    values = folder / name / "spec" / "values.csv"
    if values.exists():
        with values.open() as handle:
            record["values"] = list(csv.DictReader(handle))
    return record


def expected(record):
    """(bench, where) of every run the command asked for, in signoff's spelling of places."""
    words = record["command"].split()
    options = {words[index]: words[index + 1] for index in range(len(words) - 1) if words[index].startswith("--")}
    first_option = next((index for index, word in enumerate(words) if word.startswith("-")), len(words))
    benches = words[3:first_option]
    corners = options.get("--corner", "").split(",")
    places = [""]
    if "--at" in options:
        name, _, values = options["--at"].partition("=")
        places = [f" {name}={float(value):g}" for value in values.split(",")]
    return [(bench, corner + place) for bench in benches for corner in corners for place in places]


# ------------------------------------------------------------
# Table lines
# ------------------------------------------------------------
def number(values):
    """A value, or a range where a bench printed the figure more than once."""
    texts = [f"{value:.4g}" for value in values]
    return texts[0] if len(set(texts)) == 1 else f"{texts[0]} to {texts[-1]}"


def table_line(record, bench, where, rows):
    """Cells and state of one crossing and bench, and whether it counts as a miss."""
    figures = record["lines"].get((bench, where))
    cells, missing, missed, stretch, differs = [], [], [], [], []
    for name in FIGURES[bench]:
        values = figures.get(name) if figures else None
        if values is None or not all(math.isfinite(value) for value in values):
            cells.append("missing")
            missing.append(name)
        else:
            cells.append(number(values))

    # rows that signoff judged here
    judged = []
    for entry in record["values"]:
        row = rows.get(entry["row"])
        if entry["where"] != where or row is None or row["figure"].split(".")[0] != bench:
            continue
        value = float(entry["value"])
        judged.append(entry["row"])
        state, printed = record["rows"].get(entry["row"], ("", ""))
        met = holds(row, value)
        if row.get("stretch"):
            if not met:
                stretch.append(entry["row"])
            continue
        if not met:
            missed.append(f"{entry['row']} ({value:.4g})")

        # signoff's own line names the worst place only, so it is checked against that
        worst = WORST.search(printed)
        if (state.startswith("met") and not met) or (state.startswith("missed") and met and worst
                                                     and worst[1] == where):
            differs.append(entry["row"])

    # the state cell
    parts = []
    if figures is None:
        parts.append("run failed, " + record["errors"].get((bench, where), "no line printed"))
    elif missing:
        parts.append("missing " + ", ".join(missing))
    if missed:
        parts.append("missed " + ", ".join(missed))
    if differs:
        parts.append("differs from signoff " + ", ".join(differs))
    miss = bool(parts)
    if not miss:
        parts.append("met" if judged else "no row")
    if stretch:
        parts.append("stretch not met " + ", ".join(stretch))
    return cells, ", ".join(parts), miss


def limits_line(bench, rows):
    cells = []
    for name in FIGURES[bench]:
        texts = {}
        for row_name, row in rows.items():
            if row["figure"] == f"{bench}.{name}" and not row.get("samples") and not row.get("corners"):
                label = row_name + (", stretch" if row.get("stretch") else "")
                texts.setdefault(limit_text(row), []).append(label)
        cells.append(" and ".join(f"{text} ({', '.join(labels)})" for text, labels in texts.items()) or "no row")
    return cells


# ------------------------------------------------------------
# Document
# ------------------------------------------------------------
def list_table(header, lines, widths=None):
    out = [".. list-table::", "   :header-rows: 1"]
    if widths:
        out.append("   :widths: " + " ".join(str(width) for width in widths))
    out.append("")
    for line in [header] + lines:
        out.append(f"   * - {line[0]}")
        out += [f"     - {cell}" for cell in line[1:]]
    return out + [""]


def heading(text, mark):
    return [text, mark * len(text), ""]


def date_of(stamp):
    return stamp[:10] if stamp else "unknown"


def duration(record):
    try:
        start = datetime.fromisoformat(record["start"].replace("Z", "+00:00"))
        end = datetime.fromisoformat(record["end"].replace("Z", "+00:00"))
    except (KeyError, ValueError):
        return "unknown"
    return f"{(end - start).total_seconds():.0f} s"


def write(config_path, folder, document):
    config = configuration(config_path)
    rows, corners = config["rows"], config["corners"]
    runs = sorted((read_run(folder, path.stem) for path in folder.glob("*.run")), key=lambda run: run.get("start", ""))
    if not runs:
        sys.exit(f"{folder}: no runs (*.run) to tabulate")

    # table lines, commanded places first
    tables = {bench: [] for bench in FIGURES}
    misses, count = [], 0
    for record in runs:
        keys = expected(record)
        keys += [key for key in record["order"] if key not in keys]
        for bench, where in keys:
            if bench not in FIGURES:
                continue
            cells, state, miss = table_line(record, bench, where, rows)
            stamp = f"{record['name']}, {date_of(record.get('start'))}"
            tables[bench].append([where] + cells + [state, stamp])
            count += 1
            if miss:
                misses.append((where, bench, state))

    netlists = sorted({entry["netlist"] for record in runs for entry in record["values"]})
    used = []
    for record in runs:
        for bench, where in expected(record):
            corner = where.split()[0]
            place = " ".join(where.split()[1:])
            if (corner, place, record["name"]) not in used:
                used.append((corner, place, record["name"]))

    text = [".. " + "-" * 60, ".. crossings.rst  Shortest benches at the specification's crossings", ".. " + "-" * 60, ""]
    text += ["=" * 26, "drystep-vga crossing runs", "=" * 26, ""]

    # 1. situation
    text += heading("1. Design situation", "=")
    text += [
        "The specification asks that each block's shortest bench be run once, outside CI, at the crossings",
        "that its ranges allow, before the corners count as closed. The five locked corners tie the slow",
        "process to 2.375 V and the fast process to 2.625 V, and they move the resistors, capacitors and",
        "npn13G2 together with the MOS process. The sign-off therefore never sees the fast process hot at",
        "the low supply or the transistors against the passives, and it does not run the block benches at",
        "all. This document gives those runs.",
        "",
        "The shortest bench of vga_bias is ``benches/blocks/bias_stb.sp`` and that of vga_cmota is",
        "``benches/blocks/cmota_stb.sp``. The cells vga_core, vga_buf and eq_in are judged only inside the",
        "whole amplifier, whose shortest benches are ac, stb and op of ``signoff/drystep.toml`` with their",
        "post scripts. The configuration ``benches/crossings/crossings.toml`` includes the sign-off",
        "configuration whole, so cells, benches and rows are those of the sign-off, and it adds the",
        "crossings as corners of its own. The locked corners are not changed.",
        "",
        "A row of the locked limits or of the sign-off configuration is judged wherever its bench ran. Some",
        "rows carry their own supply or input common mode, so signoff runs their bench there as well, and",
        "those runs appear as lines of their own. The block benches have no rows, and their figures stand",
        "for comparison between crossings. A figure that could not be read is written as missing and counts",
        "as a miss. Stretch rows gate nothing and are only noted.",
        "",
    ]
    if netlists == ["schematic"]:
        text += ["Every figure comes from the transistor-level schematic with estimated wire loads and no layout.",
                 "The document is written by ``tools/crossings_table.py`` from the lines that ``signoff sim``",
                 "printed and from its ``spec/values.csv``, and ``make crossings`` runs both again.", ""]
    else:
        text += [f"The rows were judged on these netlists: {', '.join(netlists) or 'none'}.",
                 "The document is written by ``tools/crossings_table.py`` from the lines that ``signoff sim``",
                 "printed and from its ``spec/values.csv``, and ``make crossings`` runs both again.", ""]

    # 2. crossings
    text += heading("2. Crossings", "=")
    text += ["The table below lists every corner and input common mode that was run, with the file that",
             "defines the corner. Slow and cold at 2.375 V is the locked corner slow itself, run here for the",
             "block benches, which the sign-off does not run.", ""]
    lines = []
    for corner, place, name in used:
        entry = corners.get(corner, {})
        passives = ", ".join(f"{key} {entry[key]}" for key in ("res", "cap", "hbt") if key in entry) or "typical"
        vicm = f"{float(place.split('=')[1]):.2f} V" if place.startswith("vicm=") else "bench default"
        lines.append([corner, entry.get("process", "unknown"), f"{entry.get('vdd', 0):g} V",
                      f"{entry.get('temp', 0):g} C", passives, vicm, name, f"``{entry.get('file', 'unknown')}``"])
    text += list_table(["Corner", "Process", "Supply", "Temperature", "Passives and HBT", "Input common mode", "Run",
                        "Defined in"], lines, [14, 8, 8, 10, 22, 12, 10, 26])

    # 3. runs
    text += heading("3. Runs", "=")
    text += ["The runs below were made by ``make crossings``, at most three simulations at once, one ngspice",
             "thread each. The command signoff sim exits with status 1 when a row misses.", ""]
    lines = [[record["name"], f"``{record['command']}``", record.get("start", "unknown"), duration(record),
              record.get("exit", "unknown")] for record in runs]
    text += list_table(["Run", "Command", "Start (UTC)", "Run time", "Exit status"], lines, [8, 56, 14, 8, 6])

    # 4. results
    text += heading("4. Results", "=")
    text += ["Each table has one line a crossing, named as signoff names the place. Its first line gives the",
             "limit of each figure and the rows that hold it. A value in the state column is the row's value",
             "at that place. Where the input common mode is set for a whole run, signoff judges every row",
             "there, so a row without an input common mode of its own is judged at that value too.", ""]
    for index, bench in enumerate(FIGURES, 1):
        text += heading(f"4.{index} {TITLES[bench]}", "-")
        text += [INTRODUCTIONS[bench], ""]
        header = ["Crossing"] + FIGURES[bench] + ["State", "Run"]
        body = [["Limit"] + limits_line(bench, rows) + ["", ""]] + tables[bench]
        text += list_table(header, body)

    # 5. misses
    text += heading("5. Misses", "=")
    if misses:
        text += [f"{len(misses)} of {count} lines miss a row or lack a figure. They are listed below.", ""]
        text += list_table(["Crossing", "Bench", "State"], [[where, bench, state] for where, bench, state in misses])
    else:
        text += [f"None of the {count} lines misses a row or lacks a figure.", ""]

    Path(document).write_text("\n".join(text).rstrip() + "\n")
    return count, misses


def main():
    if len(sys.argv) != 4:
        sys.exit("usage: crossings_table.py CONFIG RUN_FOLDER DOCUMENT")
    count, misses = write(sys.argv[1], Path(sys.argv[2]), sys.argv[3])
    print(f"crossings: {count} lines, {len(misses)} missed or missing; {sys.argv[3]}")
    for where, bench, state in misses:
        print(f"  {bench} {where}: {state}")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
