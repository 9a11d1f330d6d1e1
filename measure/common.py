# ------------------------------------------------------------
# common.py  Shared readers and figure output
# ------------------------------------------------------------
import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    pass


# ------------------------------------------------------------
# Run folder
# ------------------------------------------------------------
def folder_argument(parser: argparse.ArgumentParser) -> None:
    parser.add_argument("folder", nargs="?", help="run folder (default: $SIGNOFF_DIR)")


def run_folder(argument: str | None) -> Path:
    if argument:
        folder = Path(argument)
    else:
        named = os.environ.get("SIGNOFF_DIR")
        if not named:
            raise MeasureError("no run folder given and SIGNOFF_DIR is not set")
        folder = Path(named)
    if not folder.is_dir():
        raise MeasureError(f"{folder}: no such folder")
    return folder


# ------------------------------------------------------------
# ngspice wrdata tables
# ------------------------------------------------------------
def _is_number(text: str) -> bool:
    try:
        float(text)
    except ValueError:
        return False
    return True


def read_table(path: Path, columns: int, optional: int = 0) -> tuple[list[str], np.ndarray]:
    """Read a wrdata file written with wr_singlescale and wr_vecnames.

    Returns the header names and an array of rows. The file must hold `columns`
    columns, or up to `optional` more.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: missing")
    lines = [(number, line.split()) for number, line in
             enumerate(path.read_text(errors="replace").splitlines(), 1) if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: empty")

    # header
    header_line, names = lines[0]
    if any(_is_number(name) for name in names):
        raise MeasureError(f"{path}:{header_line}: expected a header of vector names, found numbers "
                           "(write the file with set wr_vecnames)")
    if not columns <= len(names) <= columns + optional:
        wanted = f"{columns}" if not optional else f"{columns} to {columns + optional}"
        raise MeasureError(f"{path}:{header_line}: {len(names)} columns ({' '.join(names)}), "
                           f"expected {wanted}")
    for left, right in zip(names[1:], names[2:]):
        if left == right:
            raise MeasureError(f"{path}:{header_line}: two columns named {left}, so a complex vector "
                               "was written as real and imaginary parts (write its magnitude)")

    # rows
    rows = []
    for number, fields in lines[1:]:
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields where the header has "
                               f"{len(names)}: {' '.join(fields)}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}:{number}: unparsed line: {' '.join(fields)}") from None
        if not all(math.isfinite(value) for value in row):
            raise MeasureError(f"{path}:{number}: not a finite number: {' '.join(fields)}")
        rows.append(row)
    if not rows:
        raise MeasureError(f"{path}: header only, no data")
    return names, np.array(rows)


# ------------------------------------------------------------
# Figure output
# ------------------------------------------------------------
def format_figures(figures: list[tuple[str, float]]) -> str:
    lines = []
    for name, value in figures:
        if isinstance(value, (int, np.integer)):
            lines.append(f"{name} = {int(value)}")
            continue
        if not math.isfinite(value):
            raise MeasureError(f"figure {name} is not finite ({value})")
        lines.append(f"{name} = {float(value):.6g}")
    return "\n".join(lines)


def main_guard(tool: str, body) -> int:
    """Run body() and print its figures, or report a MeasureError on stderr."""
    try:
        text = format_figures(body())
    except MeasureError as error:
        print(f"{tool}: error: {error}", file=sys.stderr)
        return 1
    print(text)
    return 0
