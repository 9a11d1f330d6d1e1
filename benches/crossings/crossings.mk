# ------------------------------------------------------------
# crossings.mk  Shortest benches at the crossings, and their table
# ------------------------------------------------------------
# Included by the top Makefile. Design runs only, outside CI.
CROSSINGS_CONFIG   := benches/crossings/crossings.toml
CROSSINGS_OUT      := build/crossings
CROSSINGS_BENCHES  := bias_stb cmota_stb ac stb op
CROSSINGS_CORNERS  := slow,fast_hot_low,hbt_wcs_rc_bcs,hbt_bcs_rc_wcs
CROSSINGS_CM       := typ,slow_hot,fast_cold
CROSSINGS_VICM     := 1.50,1.60
CROSSINGS_JOBS     := 3

.PHONY: crossings

# One signoff sim, its output in NAME.log and its command, dates and exit status in NAME.run.
# signoff sim exits 1 when a row misses, so the status is kept and the table still gets written.
define crossings_sim
	@command="signoff sim $(CROSSINGS_CONFIG) $(CROSSINGS_BENCHES) $(2) -j $(CROSSINGS_JOBS) --out $(CROSSINGS_OUT)/$(1)"; \
	echo "$$command"; \
	{ echo "command = $$command"; echo "start = $$(date -u +%Y-%m-%dT%H:%M:%SZ)"; } > $(CROSSINGS_OUT)/$(1).run; \
	OMP_NUM_THREADS=1 PATH=$(CURDIR)/$(VENV)/bin:$$PATH $$command > $(CROSSINGS_OUT)/$(1).log 2>&1; \
	status=$$?; \
	{ echo "end = $$(date -u +%Y-%m-%dT%H:%M:%SZ)"; echo "exit = $$status"; } >> $(CROSSINGS_OUT)/$(1).run; \
	tail -n 1 $(CROSSINGS_OUT)/$(1).log
endef

crossings: setup netlist probes
	@rm -rf $(CROSSINGS_OUT)
	@mkdir -p $(CROSSINGS_OUT)
	$(call crossings_sim,corners,--corner $(CROSSINGS_CORNERS))
	$(call crossings_sim,input_cm,--corner $(CROSSINGS_CM) --at vicm=$(CROSSINGS_VICM))
	$(PYTHON) tools/crossings_table.py $(CROSSINGS_CONFIG) $(CROSSINGS_OUT) doc/crossings.rst
