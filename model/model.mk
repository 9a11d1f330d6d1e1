# ------------------------------------------------------------
# model.mk  Model check against the transistors, long records
# ------------------------------------------------------------
# Included by the top Makefile. model-check runs the model bench of signoff/drystep.toml;
# the records run on the model that a model-check of each corner fitted, outside CI.
MODEL_OUT      := build/model
MODEL_CORNERS   = $(if $(filter all,$(CORNER)),$(CORNERS),$(CORNER))
MODEL_CARDS     = $(MODEL_OUT)/spec/model/$(1)/model_cards.inc
MODEL_JOBS     := 5
comma          := ,
empty          :=
space          := $(empty) $(empty)

.PHONY: model-check model-pam4 model-linearity schematic plots

model-check: setup netlist probes
	@for corner in $(MODEL_CORNERS); do case " $(CORNERS) " in *" $$corner "*) ;; \
	  *) echo "unknown CORNER=$$corner; valid: $(CORNERS) all"; exit 2;; esac; done
	@$(SIGNOFF) sim signoff/drystep.toml model --corner $(subst $(space),$(comma),$(strip $(MODEL_CORNERS))) \
	  -j $(MODEL_JOBS) --out $(MODEL_OUT); \
	status=$$?; \
	for corner in $(MODEL_CORNERS); do \
	  echo "---- $$corner: transistors against the model, code by code ----"; \
	  cat $(MODEL_OUT)/spec/model/$$corner/comparison.txt || status=1; \
	done; \
	exit $$status

# One record at every corner, in parallel; each corner's figures go to RECORD/CORNER.txt with
# the command and date of the run.
define model_record
	@rm -rf $(MODEL_OUT)/$(1) && mkdir -p $(MODEL_OUT)/$(1)
	@for corner in $(CORNERS); do test -s $(call MODEL_CARDS,$$corner) \
	  || { echo "no fit for $$corner: run make model-check CORNER=all first"; exit 1; }; done
	@printf '%s\n' $(CORNERS) | xargs -P $(MODEL_JOBS) -I{} sh -c '\
	  command="python3 -m model.records $(1) $(MODEL_OUT)/spec/model/{}/model_cards.inc $(MODEL_OUT)/$(1)/{}"; \
	  { echo "# command: $$command"; echo "# date: $$(date -u +%Y-%m-%dT%H:%M:%SZ)"; } > $(MODEL_OUT)/$(1)/{}.txt; \
	  PATH=$(CURDIR)/$(VENV)/bin:$$PATH $$command >> $(MODEL_OUT)/$(1)/{}.txt 2>&1 \
	    || { echo "{}: failed"; cat $(MODEL_OUT)/$(1)/{}.txt; exit 1; }'
	@$(PYTHON) -m model.summary $(1) $(MODEL_OUT)/$(1) $(CORNERS)
endef

model-pam4: setup
	$(call model_record,pam4)

model-linearity: setup
	$(call model_record,linearity)

# schematic figures of the datasheet: the sign-off benches with vga_core from its schematic; op
# saves the extracted core's devices by name, so it runs in the sign-off only
schematic: setup netlist subckt probes
	$(SIGNOFF) sim signoff/drystep.toml ac dc mm stb pwr tran startup --schematic --out build/signoff/schematic

# datasheet plots into doc/plots, from make signoff, make schematic and make model-pam4
plots: setup
	$(PYTHON) tools/plots.py
