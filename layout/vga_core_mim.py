# ------------------------------------------------------------
# vga_core_mim.py  Kit cmim PCells for the core's capacitors
# ------------------------------------------------------------
# Run by klayout -zz -rd netlist=IN -rd gds=OUT -r layout/vga_core_mim.py
import os
import re
import sys

import pya

# Magic's own cap_cmim generator stops at 30 um a side; the kit's PCell does not.
kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
sys.path.append(os.path.join(kit, "python"))
sys.path.append(os.path.join(kit, "python", "pycell4klayout-api", "source", "python"))
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev library

# ---- sizes ---------------------------------------------------------------------------------
sizes = set()
for line in open(netlist).read().replace("\n+", " ").splitlines():
    words = line.split()
    if len(words) < 4 or not words[0].upper().startswith("X") or words[3] != "cap_cmim":
        continue
    params = dict(re.findall(r"(\w+)=(\S+)", line))
    sizes.add(tuple(round(float(params[k]) * 1e9) for k in ("w", "l")))

# ---- cells ---------------------------------------------------------------------------------
# One cell a size, named cmim_W_L in nm, its MIM layer's lower left corner at the origin
layout = pya.Layout()
layout.dbu = 0.001
holder = layout.create_cell("vga_core_mims")
for w, l in sorted(sizes):
    variant = layout.create_cell("cmim", "SG13_dev", {"w": f"{w / 1000:.3f}u", "l": f"{l / 1000:.3f}u"})
    cell = layout.create_cell(f"cmim_{w}_{l}")
    cell.copy_tree(variant)
    holder.insert(pya.CellInstArray(cell.cell_index(), pya.Trans()))
layout.cleanup()
layout.write(gds)
