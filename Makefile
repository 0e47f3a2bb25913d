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
BENCHES     ?= gm_cm trim thd gain cmfb startup gmstep power func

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

.PHONY: all setup schematics netlists test char clean
.SECONDARY: $(SCHEMATICS) $(SYMBOLS)

# ------------------------------------------------------------------
#  characterisation at the typical corner
# ------------------------------------------------------------------
all: netlists
	@mkdir -p build/characterise
	@failed=(); \
	for bench in $(BENCHES); do \
	  echo "=== $$bench"; \
	  if ! $(SIGNOFF) sim $(CONFIG) $$bench --corner $(CORNER) -j $(CORES) --out build/signoff/$(NAME).sim.$$bench \
	       2>&1 | tee build/characterise/$$bench.txt; then \
	    failed+=($$bench); \
	  fi; \
	done; \
	{ \
	  echo "# Results at corner $(CORNER)"; \
	  for bench in $(BENCHES); do \
	    table=build/signoff/$(NAME).sim.$$bench/spec/table.md; \
	    echo; echo "## $$bench"; echo; \
	    if [ -f $$table ]; then cat $$table; else echo "No table was written."; fi; \
	  done; \
	} | tee build/characterise/results.md; \
	for bench in $(BENCHES); do \
	  [ -f build/signoff/$(NAME).sim.$$bench/spec/table.md ] || [[ " $${failed[*]} " == *" $$bench "* ]] || failed+=($$bench); \
	done; \
	if (( $${#failed[@]} )); then echo "Benches that failed: $${failed[*]}"; exit 1; fi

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
#  tests and sign-off
# ------------------------------------------------------------------
test: netlists
	$(PYTHON) -m pytest -q tests
	$(SIGNOFF) run $(CONFIG) -j $(CORES)

# gm against tail current of one unit pair, the run that sets k
char:
	@mkdir -p build/char
	cd build/char && ngspice -b ../../benches/char/unit_pair_gm.sp | grep '^itail'

clean:
	rm -rf build
	rm -f spice/wg_*.spice
