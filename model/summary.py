# ------------------------------------------------------------
# summary.py  Table of a long record's figures by corner
# ------------------------------------------------------------
import re
import sys
from pathlib import Path


def read_figures(path: Path) -> tuple[dict, dict]:
    """Figures (name = value) and the run's # command and # date lines of one corner's file."""
    if not path.is_file():
        raise SystemExit(f"{path}: missing")
    figures, run = {}, {}
    for line in path.read_text().splitlines():
        if match := re.fullmatch(r"# (command|date): (.*)", line):
            run[match.group(1)] = match.group(2)
        elif match := re.fullmatch(r"(\w+) = (\S+)", line):
            figures[match.group(1)] = float(match.group(2))
        elif line.strip():
            raise SystemExit(f"{path}: unparsed line: {line}")
    if not figures:
        raise SystemExit(f"{path}: no figures")
    return figures, run


def main(argv: list[str]) -> int:
    if len(argv) < 3:
        raise SystemExit("usage: python3 -m model.summary RECORD FOLDER CORNER...")
    record, folder, corners = argv[0], Path(argv[1]), argv[2:]
    table = {corner: read_figures(folder / f"{corner}.txt") for corner in corners}
    names = list(table[corners[0]][0])
    print(f"---- model {record}: {table[corners[0]][1].get('date', 'no date')} ----")
    print(f"{'figure':<22}" + "".join(f"{corner:>11}" for corner in corners))
    for name in names:
        print(f"{name:<22}" + "".join(f"{table[corner][0].get(name, float('nan')):11.4g}" for corner in corners))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
