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


EXTRACTED_CORE = """.subckt vga_core VCC VEE INP INN CP CN VTOP NB_CORE VGON G0 G1 G2 G3 G4 G5 G6 GT1 GT2 GR1 GR2
X0 VEE nt e1 VEE sg13_hv_nmos ad=1p pd=9u as=1p ps=9u w=4.17u l=0.5u
X1 e2 nt VEE VEE sg13_hv_nmos ad=1p pd=9u as=1p ps=9u w=4.17u l=0.5u
X2 ec1 nt VEE VEE sg13_hv_nmos ad=1p pd=9u as=1p ps=9u w=5u l=1u
X3 la1 sw1 lb1 VEE sg13_hv_nmos ad=1p pd=9u as=1p ps=9u w=5u l=0.45u
X4 CN INP e1 VEE npn13g2 nx=1
X5 y1 s1 ec1 VEE npn13g2 nx=1
C0 e1 VEE 1f
.ends
"""


def test_extracted_probes(case_dir):
    netlists = ROOT / "build" / "netlist"
    assert (netlists / "vga_core.spice").is_file(), "build the netlists first (make netlist)"
    extracted = case_dir / "vga_core_extracted.spice"
    extracted.write_text(EXTRACTED_CORE)
    probes = case_dir / "op_probes.inc"
    subprocess.run([sys.executable, str(ROOT / "tools" / "op_probes.py"), "--extracted", str(extracted),
                    str(netlists), str(probes)], check=True, cwd=ROOT)
    text = probes.read_text()

    # the core's devices by their extracted names, tails by their nets in either order
    assert ".save @q.xdut.xcore.x4.qnpn13g2[vbe] @q.xdut.xcore.x4.qnpn13g2[vbc]" in text
    assert "@q.xdut.xcore.x5.qnpn13g2[vbe]" in text
    assert "@n.xdut.xcore.x0.nsg13_hv_nmos[vds]" in text and "@n.xdut.xcore.x1.nsg13_hv_nmos[vds]" in text
    assert "xcore.x2." not in text and "xcore.x3." not in text

    # no schematic name of the core, and the other cells' npn13G2 stay
    assert "xcore.xq" not in text and "xcore.xmt" not in text
    assert "@q.xdut.xbuf." in text and "@q.xdut.xbias." in text


def test_extracted_probes_without_a_core_fail(case_dir):
    extracted = case_dir / "other.spice"
    extracted.write_text(".subckt other A B\nR1 A B 1k\n.ends\n")
    run = subprocess.run([sys.executable, str(ROOT / "tools" / "op_probes.py"), "--extracted", str(extracted),
                          str(ROOT / "build" / "netlist"), str(case_dir / "out.inc")], cwd=ROOT,
                         capture_output=True, text=True)
    assert run.returncode != 0 and "no subcircuit vga_core" in run.stderr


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
