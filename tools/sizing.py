# ------------------------------------------------------------
# sizing.py  Writes device sizes into a drawn schematic
# ------------------------------------------------------------
import re
import sys
from pathlib import Path

# names of a sizing script that are not sizes
NOT_SIZES = ("ROOT", "DRAWING", "TRIM")


def set_sizes(text, values, units, script):
    """The drawing's text with the sizes set; exits if a sized instance is missing from it.

    values maps an instance name to its size attributes, units an arrayed group to its count.
    """
    found = set()
    lines = text.split("\n")
    for index, line in enumerate(lines):
        match = re.match(r"(C \{[^}]*\}(?: \S+){4} \{)(.*)\}$", line)
        name = match and re.search(r"(?:^|\s)name=(\w+)(\[\d+:\d+\])?", match[2])
        if not name or name[1] not in values:
            continue
        base, attributes = name[1], match[2]
        found.add(base)
        if base in units:
            attributes = attributes.replace(name[0].strip(), f"name={base}[{units[base] - 1}:0]", 1)
        for key, value in values[base].items():
            attributes, done = re.subn(rf"(^|\s){key}=\S+", rf"\g<1>{key}={value}", attributes)
            if done != 1:
                sys.exit(f"{script}: {base} has no single {key} attribute")
        lines[index] = f"{match[1]}{attributes}}}"
    missing = sorted(set(values) - found)
    if missing:
        sys.exit(f"{script}: not in the drawing: {' '.join(missing)}")
    return "\n".join(lines)


def run(script, names, arguments):
    """Apply NAME=VALUE overrides to a sizing script's names, then size its drawing.

    A tuple size takes comma-separated values. The drawing is written back, or to the one
    argument without '='.
    """
    for argument in [word for word in arguments if "=" in word]:
        name, value = argument.split("=", 1)
        if name not in names or not name.isupper() or name in NOT_SIZES:
            sys.exit(f"{script}: no size named {name}")
        current = names[name]
        if isinstance(current, tuple):
            names[name] = tuple(float(part) for part in value.split(","))
        else:
            names[name] = type(current)(float(value))
    values, units = names["sizes"]()
    paths = [word for word in arguments if "=" not in word]
    drawing = names["DRAWING"]
    Path(paths[0] if paths else drawing).write_text(set_sizes(drawing.read_text(), values, units, script))
