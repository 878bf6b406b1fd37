SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS := $(patsubst xschem/%.sch,build/netlist/%.spice,$(SCHEMATICS))
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CONFIGS := $(wildcard signoff/*.toml)
BLOCK_BENCHES := $(wildcard benches/blocks/*.sp)
CORNER ?= typical
JOBS ?= 2
TEST_JOBS ?= auto

.PHONY: all netlists tb leaves layout gds lef layout-png test signoff blocks crossings records records-transistor plots clean

all: netlists layout

netlists: $(NETLISTS) build/netlist/polder_watch.spice

build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(dir $@) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(dir $@) --netlist_filename $(notdir $@) $< > $@.log 2>&1
	@grep -q '^\.subckt $*' $@ || { cat $@.log; echo "no .subckt $* in $@"; exit 1; }

# The whole detector for the top cell's LVS, without the estimated wire loads
build/netlist/polder_watch.spice: $(NETLISTS) $(wildcard spice/*.spice) scripts/ip_netlist.py
	python3 scripts/ip_netlist.py $@

# TESTBENCH
# xschem exits 0 on a missing symbol, so the instance line is checked before the run.
TB_NETLIST := build/netlist/testbench/polder_watch_tb.spice

tb: netlists
	@mkdir -p $(dir $(TB_NETLIST)) build/tb $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'append XSCHEM_LIBRARY_PATH :$(CURDIR)/xschem' \
	  -o $(dir $(TB_NETLIST)) --netlist_filename $(notdir $(TB_NETLIST)) xschem/testbench/polder_watch_tb.sch > $(TB_NETLIST).log 2>&1
	@grep -q ' polder_watch$$' $(TB_NETLIST) || { cat $(TB_NETLIST).log; echo "no polder_watch instance in $(TB_NETLIST)"; exit 1; }
	@{ printf '%s\n' 'set num_threads=1' 'set ng_nomodcheck'; printf 'osdi %s\n' $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/osdi/*.osdi; } > build/tb/.spiceinit
	cd build/tb && SPICE_USERINIT_DIR=$(CURDIR)/build/tb ngspice -b $(CURDIR)/$(TB_NETLIST) > run.log 2>&1 || { tail -20 run.log; exit 1; }
	@grep -E '^delay +=' build/tb/run.log || { tail -20 build/tb/run.log; exit 1; }

leaves: netlists
	python3 layout/core.py
	python3 layout/arrays.py
	python3 layout/watch.py

layout: leaves
	python3 layout/top.py

gds: layout
	cp build/layout/polder_watch.gds build/polder_watch.gds

lef: gds
	python3 layout/top.py lef build/polder_watch.gds build/polder_watch.lef

layout-png: layout
	signoff extract signoff/core.toml
	python3 layout/png.py

test: netlists
	python3 -m pytest -q -n $(TEST_JOBS) tests

blocks: netlists
	@for deck in $(BLOCK_BENCHES); do echo "== $$deck ($(CORNER))"; scripts/blockbench.sh $$deck $(CORNER) || exit 1; done

crossings: netlists
	scripts/crossings.sh 2

# DATASHEET
records: layout
	python3 model/records.py -j $(JOBS)

records-transistor: layout
	python3 scripts/transistor_records.py

plots: records-transistor records
	@python3 -c 'import matplotlib' 2>/dev/null || python3 -m pip install -q --disable-pip-version-check matplotlib
	python3 scripts/datasheet_plots.py

signoff: layout lef
	@for config in $(filter-out %.limits.toml,$(CONFIGS)); do signoff run $$config || exit 1; done

clean:
	rm -rf build
