#!/usr/bin/env python3
# ------------------------------------------------------------
# op_probes.py  Writes the op bench's device probe list
# ------------------------------------------------------------
"""Lists every npn13G2 and every tail of the amplifier for benches/op.sp.

Reads spice/vga.spice and the cell netlists in build/netlist, walks the hierarchy below the bench's
instance xdut, and writes one .save card a device. With --extracted and the extracted vga_core
netlist, the core's devices are taken from the extraction, as the sign-off simulates it:
    python3 tools/op_probes.py [--extracted VGA_CORE_SPICE] [NETLIST_FOLDER] OUTPUT
make probes writes build/probes/op_probes.inc that way for the op and trough benches.
"""

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CELLS = ["vga_bias", "vga_core", "vga_cmota", "vga_buf"]
TAIL = re.compile(r"xmt\d_\d+_?$")


def subcircuits(text):
    """{name: [(instance, model)]} of a SPICE text, xschem's commented top cell included."""
    text = re.sub(r"(?m)^\*\*\.(subckt|ends)", r".\1", text)
    found, current = {}, None
    for line in text.replace("\n+", " ").splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            current = found.setdefault(words[1].lower(), [])
        elif words[0].lower() == ".ends":
            current = None
        elif current is not None and words[0][0] in "xX":
            model = [word for word in words[1:] if "=" not in word][-1].lower()
            current.append((words[0].lower(), model))
    return found


def probes(netlist_folder, skip=()):
    """npn13G2 and tail probes below xdut, leaving out the insides of the cells in skip."""
    library = subcircuits((ROOT / "spice" / "vga.spice").read_text())
    for cell in CELLS:
        library.update(subcircuits((netlist_folder / f"{cell}.spice").read_text()))
    npn, tails = [], []

    def walk(model, path):
        if model in skip:
            return
        for instance, child in library[model]:
            if child == "npn13g2":
                npn.append(f"q.{path}.{instance}.qnpn13g2")
            elif child == "sg13_hv_nmos" and model == "vga_core" and TAIL.match(instance):
                tails.append(f"n.{path}.{instance}.nsg13_hv_nmos")
            elif child in library:
                walk(child, f"{path}.{instance}")

    walk("vga", "xdut")
    return npn, tails


def extracted_probes(netlist_folder, extracted):
    """The same probes for the extracted vga_core, whose devices are named by the extraction.

    Tails are found by their nets, a drain on E1 or E2 and the gate on NT, because the extracted
    names say nothing of the device."""
    core_paths = [path for path in instance_paths(netlist_folder) if path[1] == "vga_core"]
    text = re.sub(r"(?m)^\*\*\.(subckt|ends)", r".\1", Path(extracted).read_text()).replace("\n+", " ")
    body = re.search(r"(?ims)^\.subckt\s+vga_core\b.*?^\.ends", text)
    if not body:
        sys.exit(f"op_probes: {extracted} holds no subcircuit vga_core")
    npn, tails = [], []
    for line in body[0].splitlines():
        words = line.split()
        if not words or words[0][0] not in "xX":
            continue
        nodes = [word for word in words[1:] if "=" not in word]
        model, instance = nodes[-1].lower(), words[0].lower()
        for path, _ in core_paths:
            if model == "npn13g2":
                npn.append(f"q.{path}.{instance}.qnpn13g2")
            elif (model == "sg13_hv_nmos" and nodes[1].lower() == "nt"
                  and {nodes[0].lower(), nodes[2].lower()} & {"e1", "e2"}):
                tails.append(f"n.{path}.{instance}.nsg13_hv_nmos")
    return npn, tails


def instance_paths(netlist_folder):
    """(path, cell) of every subcircuit instance below xdut."""
    library = subcircuits((ROOT / "spice" / "vga.spice").read_text())
    for cell in CELLS:
        library.update(subcircuits((netlist_folder / f"{cell}.spice").read_text()))
    found = []

    def walk(model, path):
        for instance, child in library[model]:
            if child in library:
                found.append((f"{path}.{instance}", child))
                walk(child, f"{path}.{instance}")

    walk("vga", "xdut")
    return found


def main():
    arguments = sys.argv[1:]
    extracted = None
    if arguments[:1] == ["--extracted"]:
        if len(arguments) < 2:
            sys.exit("usage: op_probes.py [--extracted VGA_CORE_SPICE] [NETLIST_FOLDER] [OUTPUT]")
        extracted, arguments = arguments[1], arguments[2:]
    folder = Path(arguments[0]) if arguments else None
    if len(arguments) != 2:
        sys.exit("usage: op_probes.py [--extracted VGA_CORE_SPICE] NETLIST_FOLDER OUTPUT")
    output = Path(arguments[1])
    if extracted:
        npn, tails = probes(folder, skip=("vga_core",))
        core_npn, core_tails = extracted_probes(folder, extracted)
        npn, tails = npn + core_npn, core_tails
    else:
        npn, tails = probes(folder)
    if not npn or not tails:
        sys.exit("op_probes: no npn13G2 or no tail found; build the netlists first")
    kind = "extracted vga_core, " if extracted else ""
    lines = ["*-------------------------------------------------------------",
             "* op_probes.inc  Generated by tools/op_probes.py; do not edit",
             "*-------------------------------------------------------------",
             f"* {kind}{len(npn)} npn13G2 (intrinsic vbe and vbc), {len(tails)} tail fingers (vds, vdss)"]
    lines += [f".save @{device}[vbe] @{device}[vbc]" for device in npn]
    lines += [f".save @{device}[vds] @{device}[vdss]" for device in tails]
    output.write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
