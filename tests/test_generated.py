# ------------------------------------------------------------
# test_generated.py  Generated files equal their generators' output
# ------------------------------------------------------------
import re
import subprocess
import sys

import pytest

from conftest import ROOT

SIZED = ["vga_buf", "eq_in"]


@pytest.mark.parametrize("cell", SIZED)
def test_schematic_is_current(case_dir, cell):
    # drawn in xschem; the sizing script only sets values, so a current drawing stays as it is
    sized = case_dir / f"{cell}.sch"
    subprocess.run([sys.executable, str(ROOT / "tools" / f"{cell}_sch.py"), str(sized)], check=True, cwd=ROOT)
    assert sized.read_text() == (ROOT / "xschem" / f"{cell}.sch").read_text(), f"rerun tools/{cell}_sch.py"


def test_core_sizes_are_current(case_dir):
    # the core is drawn in xschem and its sizing script only sets values: a current drawing stays as it is
    sized = case_dir / "vga_core.sch"
    subprocess.run([sys.executable, str(ROOT / "tools" / "vga_core_sch.py"), str(sized)], check=True, cwd=ROOT)
    assert sized.read_text() == (ROOT / "xschem" / "vga_core.sch").read_text(), "rerun tools/vga_core_sch.py"


def test_op_probes_are_current(case_dir):
    netlists = ROOT / "build" / "netlist"
    assert (netlists / "vga_core.spice").is_file(), "build the netlists first (make netlist)"
    fresh = case_dir / "op_probes.inc"
    subprocess.run([sys.executable, str(ROOT / "tools" / "op_probes.py"), str(netlists), str(fresh)],
                   check=True, cwd=ROOT)
    assert fresh.read_text() == (ROOT / "benches" / "op_probes.inc").read_text(), "rerun tools/op_probes.py"


def instances(text, names):
    """Instance name -> (nodes, cell) for the named subcircuit instances of a SPICE text."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() in names:
            found[words[0].lower()] = ([word.upper() for word in words[1:-1]], words[-1].lower())
    return found


def test_stb_wiring_follows_the_top_level():
    top = (ROOT / "spice" / "vga.spice").read_text()
    body = re.search(r"(?ms)^\.subckt vga .*?^\.ends vga", top)[0]
    names = {"xbias", "xcore", "xcm", "xbuf", "xwires"}
    product = instances(body, names)
    bench = instances((ROOT / "benches" / "stb.sp").read_text(), names)
    assert set(product) == names and set(bench) == names

    # the bench names VEE 0 and breaks the loops, nothing else
    renamed = {"0": "VEE", "VTOPDRIVE": "VTOP", "VGSENSE": "VGON", "GR1": "GT1", "GR2": "GT2"}
    for name in names:
        nodes, cell = bench[name]
        assert cell == product[name][1]
        assert [renamed.get(node, node) for node in nodes] == product[name][0], name
