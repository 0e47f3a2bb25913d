# ------------------------------------------------------------------
#  Makefile   schematics, netlists, characterisation and tests
# ------------------------------------------------------------------
SHELL       := bash
.SHELLFLAGS := -eu -o pipefail -c
.DELETE_ON_ERROR:

# ------------------------------------------------------------------
#  settings
# ------------------------------------------------------------------
PDK_ROOT    ?= /opt/pdk
PDK         ?= sky130A
export PDK_ROOT PDK

PYTHON      ?= python3
XSCHEM      ?= xschem
SIGNOFF     ?= signoff
CONFIG      ?= signoff/woodgrain.toml
CORES       ?= $(shell nproc)
CORNER      ?= tt
BENCHES     ?= gm_cm trim gm_code thd gain cmfb startup gmstep power func model

NAME        := $(basename $(notdir $(CONFIG)))
CELLS       := $(patsubst cells/%.cir,%,$(wildcard cells/*.cir))
SCHEMATICS  := $(CELLS:%=xschem/%.sch)
SYMBOLS     := $(CELLS:%=xschem/%.sym)
NETLISTS    := $(CELLS:%=spice/%.spice)
XSCHEM_RUN  := $(XSCHEM) -n -s -q -x --rcfile xschem/xschemrc --tcl 'set top_is_subckt 1; set undo_type memory'

# Every netlist lands in spice/, where woodgrain.spice is hand-written, so only wg_* cells are accepted.
ifneq ($(filter-out wg_%,$(CELLS)),)
$(error cells/ holds sources not named wg_*: $(filter-out wg_%,$(CELLS)))
endif

.PHONY: all setup schematics netlists test char clean mismatch plots
.SECONDARY: $(SCHEMATICS) $(SYMBOLS)

# ------------------------------------------------------------------
#  characterisation at the typical corner
# ------------------------------------------------------------------
# Each bench runs at CORNER without mismatch samples and prints its figures
# and rows as it ends. A missed row is listed and make goes on; only a bench
# that did not run (no figure, a simulation error) makes it fail, because
# signoff sim exits with 1 in both cases and only its table tells them apart.
CHARACTERISE ?= build/characterise

all: netlists layout
	@mkdir -p $(CHARACTERISE)
	@rm -f $(CHARACTERISE)/status.txt
	@failed=(); \
	for bench in $(BENCHES); do \
	  out=$(CHARACTERISE)/$$bench; \
	  echo "=== $$bench"; \
	  if $(SIGNOFF) sim $(CONFIG) $$bench --corner $(CORNER) --samples 0 -j $(CORES) --out $$out \
	       2>&1 | tee $(CHARACTERISE)/$$bench.txt; then status=0; else status=$$?; fi; \
	  if [ -f $$out/spec/table.md ]; then echo; cat $$out/spec/table.md; echo; fi; \
	  $(PYTHON) tools/sim_status.py $$bench $$out $$status --config $(CONFIG) \
	    | tee -a $(CHARACTERISE)/status.txt || failed+=($$bench); \
	done; \
	{ \
	  echo "# Results at corner $(CORNER)"; \
	  for bench in $(BENCHES); do \
	    table=$(CHARACTERISE)/$$bench/spec/table.md; \
	    echo; echo "## $$bench"; echo; \
	    if [ -f $$table ]; then cat $$table; else echo "No table was written."; fi; \
	  done; \
	} > $(CHARACTERISE)/results.md; \
	echo; echo "Results table: $(CHARACTERISE)/results.md"; \
	if grep -q '^  missed' $(CHARACTERISE)/status.txt; then \
	  echo "Rows missed at $(CORNER) (the open items are in signoff/pending):"; \
	  grep '^  missed' $(CHARACTERISE)/status.txt | sed 's/^  missed  /  /'; \
	fi; \
	if (( $${#failed[@]} )); then echo "Benches that did not run: $${failed[*]}"; exit 1; fi

# gm over CM in the fixed-seed mismatch samples at CORNER
mismatch: netlists layout
	@mkdir -p $(CHARACTERISE)
	@out=$(CHARACTERISE)/mismatch; \
	if $(SIGNOFF) sim $(CONFIG) gm_cm --corner $(CORNER) -j $(CORES) --out $$out; then status=0; else status=$$?; fi; \
	$(PYTHON) tools/sim_status.py gm_cm $$out $$status --config $(CONFIG)

# ------------------------------------------------------------------
#  mismatch yield record, outside CI
# ------------------------------------------------------------------
# gm_cm at tt in YIELD_SAMPLES mismatch samples of each range, summed up
# per range against the limit of gm_flat_mismatch. --seed 1 draws the
# seeds 10001 to 10000 + YIELD_SAMPLES, apart from the seeds 1 to 20 of
# the sign-off's samples. A sample over the limit makes signoff sim exit
# with 1, so sim_status.py tells that from a bench that did not run.
YIELD_SAMPLES ?= 200
YIELD_DIR     ?= build/mismatch-yield

.PHONY: mismatch-yield
mismatch-yield: netlists layout
	@mkdir -p $(YIELD_DIR)
	@rm -f $(YIELD_DIR)/summary.csv
	@out=$(YIELD_DIR)/gm_cm; \
	if $(SIGNOFF) sim $(CONFIG) gm_cm --corner tt --samples $(YIELD_SAMPLES) --seed 1 \
	     -j $(CORES) --out $$out; then status=0; else status=$$?; fi; \
	$(PYTHON) tools/sim_status.py gm_cm $$out $$status --config $(CONFIG)
	$(PYTHON) -m wgmeas.yield_summary $(YIELD_DIR)/gm_cm --config $(CONFIG) \
	  --row gm_flat_mismatch --samples $(YIELD_SAMPLES) -o $(YIELD_DIR)/summary.csv

# ------------------------------------------------------------------
#  trim map
# ------------------------------------------------------------------
# gm_code at tt in both ranges, then the committed map of the trim
# procedure. The post of gm_code reads the old map and may fail or miss
# trim_step, so the generator judges the raw tables of the run itself.
TRIM_MAP_RUN ?= build/trim_map/gm_code_tt
TRIM_MAP     ?= wgmeas/trim_map.csv

.PHONY: trim-map
trim-map: netlists layout
	@mkdir -p $(dir $(TRIM_MAP_RUN))
	@command="$(SIGNOFF) sim $(CONFIG) gm_code --corner tt --samples 0 -j $(CORES) --out $(TRIM_MAP_RUN)"; \
	echo "$$command"; \
	if $$command; then status=0; else status=$$?; fi; \
	echo "$$command" > $(TRIM_MAP_RUN)/command.txt; \
	if (( status )); then echo "signoff sim exited with $$status; the map is made from the raw tables"; fi
	$(PYTHON) tools/make_trim_map.py $(TRIM_MAP_RUN) -o $(TRIM_MAP)

# ------------------------------------------------------------------
#  tools and folders
# ------------------------------------------------------------------
setup: build/setup.done
	@mkdir -p $(HOME)/.xschem

build/setup.done: requirements.txt
	$(PYTHON) -m pip install -r requirements.txt
	@mkdir -p $(@D)
	@touch $@

# ------------------------------------------------------------------
#  schematics and netlists
# ------------------------------------------------------------------
schematics: setup $(SCHEMATICS)

netlists: setup $(NETLISTS)

xschem/%.sch xschem/%.sym: cells/%.cir tools/cir2sch.py
	$(PYTHON) tools/cir2sch.py $< -o xschem

# With -q xschem prints nothing for an ERC error such as an undriven gate net and only
# exits with status 10, so the status is reported with a hint.
spice/%.spice: xschem/%.sch xschem/%.sym xschem/xschemrc | setup
	@mkdir -p spice build/netlist
	@echo "xschem   $< -> $@"
	@$(XSCHEM_RUN) -o spice -N $*.spice $< > build/netlist/$*.log 2>&1 || { \
	  status=$$?; cat build/netlist/$*.log; \
	  echo "xschem returned $$status on $<. Status 10 marks an ERC error such as an undriven gate net."; \
	  exit 1; }
	@if grep -q 'IS MISSING' $@; then grep 'IS MISSING' $@; exit 1; fi

# ------------------------------------------------------------------
#  layout
# ------------------------------------------------------------------
MAGIC       ?= magic
MAGICRC     := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
LAYOUT_PNG  := doc/plots/wg_input_layout.png

.PHONY: layout layout-png

# Magic exits with status 0 after an error in the script, so the log is
# searched and the GDS must be new. The script reruns every time.
layout:
	@mkdir -p build/layout
	@rm -f build/layout/wg_input.gds
	@echo "magic    layout/wg_input.tcl -> build/layout/wg_input.gds"
	@$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/wg_input.tcl < /dev/null > build/layout/wg_input.log 2>&1
	@if grep -q '^Error' build/layout/wg_input.log || [ ! -s build/layout/wg_input.gds ]; then \
	  cat build/layout/wg_input.log; echo "layout/wg_input.tcl wrote no build/layout/wg_input.gds"; exit 1; fi
	@grep '^wg_input:' build/layout/wg_input.log

layout-png: layout
	@mkdir -p $(dir $(LAYOUT_PNG))
	$(PYTHON) tools/render_layout.py build/layout/wg_input.gds $(LAYOUT_PNG) --width 600

# ------------------------------------------------------------------
#  tests and sign-off
# ------------------------------------------------------------------
# Every configuration in signoff/ is run, even after one has failed. Each
# verdict is kept in build/test/NAME.log, where .ci/run reads it.
CONFIGS     := $(sort $(filter-out %.limits.toml,$(wildcard signoff/*.toml)))
TEST_LOGS   := build/test

test: layout
test: netlists
	@rm -rf $(TEST_LOGS)
	@mkdir -p $(TEST_LOGS)
	@echo "started = $$(date -u +%Y-%m-%dT%H:%M:%SZ)" > $(TEST_LOGS)/run.txt
	@date +%s > $(TEST_LOGS)/start.s
	$(PYTHON) -m pytest -q tests
	@if [ -z "$(CONFIGS)" ]; then echo "No sign-off configuration in signoff/."; exit 1; fi
	@failed=(); \
	for config in $(CONFIGS); do \
	  log=$(TEST_LOGS)/$$(basename $$config .toml).log; \
	  echo "=== $$config"; \
	  if $(SIGNOFF) run $$config -j $(CORES) 2>&1 | tee $$log; then status=0; else status=$$?; fi; \
	  verdict=$$(grep -E '^SIGNOFF [A-Z]+' $$log | tail -n 1 || true); \
	  case "$$status:$$verdict" in \
	    "0:SIGNOFF PASS"*|"0:SIGNOFF OPEN"*) ;; \
	    *) failed+=($$config) ;; \
	  esac; \
	done; \
	echo "finished = $$(date -u +%Y-%m-%dT%H:%M:%SZ)" >> $(TEST_LOGS)/run.txt; \
	echo "wall_s = $$(( $$(date +%s) - $$(cat $(TEST_LOGS)/start.s) ))" >> $(TEST_LOGS)/run.txt; \
	cat $(TEST_LOGS)/run.txt; \
	if (( $${#failed[@]} )); then echo "Configurations not passed or open: $${failed[*]}"; exit 1; fi

# gm against tail current of one unit pair, the run that sets k. The deck
# names the kit's library file alone, which ngspice finds in NGSPICE_INPUT_DIR.
char:
	@mkdir -p build/char
	@test -f $(PDK_ROOT)/$(PDK)/libs.tech/combined/sky130.lib.spice || \
	  { echo "No kit library under PDK_ROOT = $(PDK_ROOT), PDK = $(PDK)."; exit 1; }
	cd build/char && NGSPICE_INPUT_DIR=$(PDK_ROOT)/$(PDK)/libs.tech/combined \
	  ngspice -b ../../benches/char/unit_pair_gm.sp | grep '^itail'

# ------------------------------------------------------------------
#  datasheet
# ------------------------------------------------------------------
# RUN is the --out folder of a whole signoff run of CONFIG, and RUN_INFO
# the run.txt that make test wrote with it; the default is the last whole
# run. plots draws the tt curve alone and also takes the folder of a sim.
RUN         ?= build/signoff/$(NAME)
RUN_INFO    ?= build/test/run.txt
PLOTS       ?= doc/plots
DATASHEET   ?= doc/datasheet.rst

.PHONY: datasheet

plots: setup
	@mkdir -p $(PLOTS)
	$(PYTHON) tools/plot_gm_cm.py $(RUN)/spec/gm_cm $(PLOTS)/gm_cm_tt.png

# The long model records are rebuilt from RUN's model cards first.
datasheet: setup model-records
	$(PYTHON) tools/datasheet.py $(RUN) --run-info $(RUN_INFO) --config $(CONFIG) \
	  --plots $(PLOTS) --output $(DATASHEET)

# ------------------------------------------------------------------
#  crossing corners, outside CI
# ------------------------------------------------------------------
# Each block's shortest bench at the crossings of supply, temperature,
# process and passives. A bench that misses a row is recorded and the
# next one still runs.
CROSSINGS         ?= benches/crossings.toml
CROSSING_BENCHES  ?= input_gm gm_cm gmstep gain cmfb func startup
CROSSING_CORNERS  ?=

.PHONY: crossings
crossings: netlists layout
	@mkdir -p build/crossings
	@failed=(); \
	for bench in $(CROSSING_BENCHES); do \
	  echo "=== $$bench"; \
	  if ! $(SIGNOFF) sim $(CROSSINGS) $$bench --samples 0 -j $(CORES) --out build/crossings/$$bench \
	       $(if $(CROSSING_CORNERS),--corner $(CROSSING_CORNERS)) 2>&1 | tee build/crossings/$$bench.txt; then \
	    failed+=($$bench); \
	  fi; \
	done; \
	{ \
	  echo "# Crossing corners"; \
	  for bench in $(CROSSING_BENCHES); do \
	    table=build/crossings/$$bench/spec/table.md; \
	    echo; echo "## $$bench"; echo; \
	    if [ -f $$table ]; then cat $$table; else echo "No table was written."; fi; \
	  done; \
	} | tee build/crossings/results.md; \
	for bench in $(CROSSING_BENCHES); do \
	  [ -f build/crossings/$$bench/spec/table.md ] || [[ " $${failed[*]} " == *" $$bench "* ]] || failed+=($$bench); \
	done; \
	if (( $${#failed[@]} )); then echo "Benches that failed or missed a row: $${failed[*]}"; exit 1; fi

clean:
	rm -rf build
	rm -f spice/wg_*.spice

# ------------------------------------------------------------------
#  Verilog-A model and its long records, outside CI
# ------------------------------------------------------------------
# The records take the tt cards that the model bench wrote into RUN
# (RUN/spec/model/tt_rng_0 and tt_rng_1) and simulate the model alone.
MODEL_OSDI       := build/va/woodgrain.osdi
MODEL_RECORD_DIR ?= build/model-records

.PHONY: model model-records

model: $(MODEL_OSDI)

$(MODEL_OSDI): va/woodgrain.va
	@mkdir -p $(@D)
	openvaf $< -o $@

model-records: setup model
	$(PYTHON) -m wgmeas.model_records $(RUN) $(MODEL_OSDI) $(MODEL_RECORD_DIR)
