# ------------------------------------------------------------
# Makefile  drystep-vga netlists, benches, tests and sign-off
# ------------------------------------------------------------
CELLS     := vga_bias vga_core vga_cmota vga_buf eq_in
CORNERS   := typ slow slow_hot fast_cold fast
CORNER    ?= typ
CODE      ?= 7
VENV      := build/venv
PYTHON    := $(VENV)/bin/python
XSCHEMRC  := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
NETLISTS  := $(CELLS:%=build/netlist/%.spice)
UNDRAWN   := vga_bias vga_cmota vga_buf eq_in
SUBCKTS   := $(UNDRAWN:%=build/subckt/%.spice)
SIGNOFF   := PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff

.PHONY: all setup netlist subckt probes test signoff check bench blocks mismatch pending clean

all: setup netlist signoff

# ---- set-up --------------------------------------------------------------------
setup: $(VENV)/.done

$(VENV)/.done: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q -r requirements.txt
	touch $@

# ---- netlists from xschem --------------------------------------------------------
netlist: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --tcl 'set undo_type memory; set bus_replacement_char {__}' --rcfile $(XSCHEMRC) -o build/netlist $<
	@test -s $@ || { echo "xschem wrote no netlist for $*"; exit 1; }

# ---- subcircuits of the cells not drawn -------------------------------------------
# xschem comments out .subckt and .ends of a leaf cell; signoff/core.toml lists only the drawn
# core, so its decks include these copies as they include the top level.
subckt: $(SUBCKTS)

build/subckt/%.spice: build/netlist/%.spice
	@mkdir -p build/subckt
	sed -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' $< > $@
	@grep -q '^\.subckt $* ' $@ && grep -q '^\.ends' $@ || { echo "no subcircuit $* in $<"; exit 1; }

# ---- probes of the drawn core ------------------------------------------------------------
# The op and trough benches save every npn13G2 and tail by name; the extracted core names its
# devices itself, so its probe list is written from the extraction of the current layout.
probes: setup netlist layout
	@mkdir -p build/probes
	$(SIGNOFF) extract signoff/core.toml vga_core
	$(PYTHON) tools/op_probes.py --extracted build/extracted/vga_core.spice build/netlist build/probes/op_probes.inc

# ---- tests and sign-off ------------------------------------------------------------
test: setup netlist
	$(PYTHON) -m pytest -q tests

signoff: setup netlist subckt layout probes
	$(SIGNOFF) run signoff/drystep.toml
	$(SIGNOFF) run signoff/core.toml

check: test signoff pending

pending:
	@echo "---- signoff/pending: rows and parts not met yet ----"
	@cat signoff/pending

# ---- design runs -----------------------------------------------------------------
bench: setup netlist subckt layout probes
	@case " $(CORNERS) " in *" $(CORNER) "*) ;; *) echo "unknown CORNER=$(CORNER); valid: $(CORNERS)"; exit 2;; esac
	@case "$(CODE)" in 0|1|2|3|4|5|6|7) ;; *) echo "CODE=$(CODE) is outside 0..7; valid: 0 1 2 3 4 5 6 7"; exit 2;; esac
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH $(PYTHON) tools/bench.py $(CORNER) $(CODE)

blocks: setup netlist
	@case " $(CORNERS) " in *" $(CORNER) "*) ;; *) echo "unknown CORNER=$(CORNER); valid: $(CORNERS)"; exit 2;; esac
	$(SIGNOFF) sim benches/blocks/blocks.toml bias_stb cmota_stb --corner $(CORNER) --out build/blocks

mismatch: setup netlist
	$(SIGNOFF) sim signoff/drystep.toml mm --corner typ --samples 40

clean:
	rm -rf build/netlist build/subckt build/probes build/extracted build/signoff build/bench build/layout build/crossings

include layout/layout.mk benches/crossings/crossings.mk model/model.mk
