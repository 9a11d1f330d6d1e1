#!/usr/bin/env python3
# ------------------------------------------------------------
# vga_core_wiring.py  Wiring capacitance of the core's fast nodes
# ------------------------------------------------------------
"""Wiring is every capacitor that Magic extracted onto the node: metal and poly to the substrate and
coupling to every other net, each coupling counted in full. The kit's extraction rules give
diffusion no capacitance, so junctions are not in it: the MOS carry theirs on the device line
(ad, as, pd, ps), npn13G2 and rppd in their models. The metal inside the kit's npn13G2 cell is
wiring by this count, about 0.28 fF on each collector or base.
"""

import sys
from collections import defaultdict
from pathlib import Path

# ---- budgets in fF -----------------------------------------------------------------------
BUDGET = {
    "E1":  50.0,
    "E2":  50.0,
    "EC1": 40.0,
    "EC2": 40.0,
    "GT1": 40.0,
    "GT2": 40.0,
    "CP":  12.0,
    "CN":  12.0,
    "Y1":  15.0,
    "Y2":  15.0,
}

# ---- matched pairs: largest over smallest, at most -----------------------------------------
MATCH = {
    ("E1", "E2"): 1.10,
}


def wiring(path):
    """{NET: fF} summed over every extracted capacitor on the net."""
    total = defaultdict(float)
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if len(words) < 4 or not words[0].upper().startswith("C"):
            continue
        farads = float(words[3].lower().rstrip("f")) * (1e-15 if words[3].lower().endswith("f") else 1.0)
        for net in words[1:3]:
            total[net.upper()] += farads * 1e15
    return total


def main():
    extracted = Path(sys.argv[1] if len(sys.argv) > 1 else "build/extracted/vga_core.spice")
    gds = Path(sys.argv[2] if len(sys.argv) > 2 else "build/layout/vga_core.gds")
    if not extracted.exists():
        sys.exit(f"wiring: {extracted} is missing; run signoff extract signoff/core.toml vga_core")
    if gds.exists() and gds.stat().st_mtime > extracted.stat().st_mtime:
        sys.exit(f"wiring: {extracted} is older than {gds}; run signoff extract signoff/core.toml vga_core")
    total = wiring(extracted)
    failed = False
    for net, budget in BUDGET.items():
        if net not in total:
            print(f"wiring {net:<3} has no extracted capacitance")
            failed = True
            continue
        verdict = "ok" if total[net] <= budget else "over"
        failed |= verdict != "ok"
        print(f"wiring {net:<3} {total[net]:6.2f} fF (budget {budget:5.1f} fF) {verdict}")
    for (a, b), limit in MATCH.items():
        if a not in total or b not in total:
            continue
        ratio = max(total[a], total[b]) / min(total[a], total[b])
        verdict = "ok" if ratio <= limit else "over"
        failed |= verdict != "ok"
        print(f"wiring {a}/{b} {ratio:6.3f}    (limit {limit:5.2f})    {verdict}")
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
