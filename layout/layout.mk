# ------------------------------------------------------------
# layout.mk  Magic layout of vga_core, its picture and wiring
# ------------------------------------------------------------
MAGICRC   := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CORE_GDS  := build/layout/vga_core.gds
CORE_PNG  := doc/vga_core_layout.png
# The kit's KLayout cell library writes each preprocessed cell module to TMPDIR and
# deletes it after loading; two KLayout runs sharing /tmp remove each other's files
# (FileNotFoundError: .../via_stack_code_pre.py), so every run gets this build's own.
KLAYOUT   := mkdir -p build/layout/tmp && TMPDIR=$(CURDIR)/build/layout/tmp klayout

.PHONY: layout layout-png layout-wiring

# ---- layout ------------------------------------------------------------------------
# Magic runs in the project root, so a vga_core.mag left there would be loaded instead.
layout: build/netlist/vga_core.spice
	@mkdir -p build/layout
	@rm -f vga_core.mag
	$(KLAYOUT) -zz -rd netlist=build/netlist/vga_core.spice -rd gds=build/layout/vga_core_mim.gds -r layout/vga_core_mim.py
	printf 'if {[catch {source layout/vga_core.tcl} problem]} { puts "vga_core.tcl: $$problem"; exit 1 }\nquit -noprompt\n' \
	  | magic -dnull -noconsole -rcfile $(MAGICRC) > build/layout/magic.log 2>&1 \
	  || { tail -20 build/layout/magic.log; exit 1; }
	@grep '^strap\|^vga_core.tcl' build/layout/magic.log
	@test -s $(CORE_GDS)

# ---- picture -----------------------------------------------------------------------
layout-png: layout
	$(KLAYOUT) -zz -rd gds=$(CORE_GDS) -rd png=$(CORE_PNG) -rd width=1600 -r layout/vga_core_png.py

# ---- wiring ------------------------------------------------------------------------
# Reads the netlist of signoff extract signoff/core.toml vga_core; fails when it is missing,
# older than the layout, or over a budget.
layout-wiring:
	python3 layout/vga_core_wiring.py build/extracted/vga_core.spice $(CORE_GDS)
