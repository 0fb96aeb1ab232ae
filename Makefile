PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
NETLIST_DIR := build/netlist
CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
CONFIG := signoff/jewel_tank.toml
CONFIGS ?= $(CONFIG)
PYTHON ?= python3
BENCH ?= function
CORNER ?= tt

.PHONY: all netlist symbols test sim signoff demo check pending clean crossings cpu-table

all: netlist rtl layout extracted

netlist: $(CELLS:%=$(NETLIST_DIR)/%.spice)

# xschem wants $HOME/.xschem, and undo in memory when many runs start at once
$(NETLIST_DIR)/%.spice: xschem/%.sch
	@mkdir -p $(NETLIST_DIR) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o $(NETLIST_DIR) $<
	@test -s $@

symbols:
	for cell in $(CELLS); do awk -f /usr/local/share/xschem/make_sym.awk 150 $(CURDIR)/xschem/$$cell.sch; done

include mk/rtl.mk
include mk/layout.mk
include mk/flow.mk
include mk/datasheet.mk

test:
	$(PYTHON) -m pytest -q tests

sim: all
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --out build/signoff/sim_$(BENCH)_$(CORNER) $(SIM_ARGS)

signoff: all
	signoff run $(CONFIG)

# both bands at the function deck's own point, capcode 8 and 0.9 V; every row
# of that bench is judged there too, so only the two runs' figures are shown
demo: all
	@mkdir -p build/signoff
	@signoff sim $(CONFIG) function --corner tt --at band=0,1 --at capcode=8 --at vtune=0.9 \
	  --out build/signoff/demo > build/signoff/demo.log 2>&1; status=$$?; \
	grep '^function ' build/signoff/demo.log || cat build/signoff/demo.log; exit $$status

pending:
	@cat signoff/pending

# jewel_tank runs beside the drawn cells' configurations and the demo, which
# follow one another, so the machine stays busy without more runs than cores
# slowing each other down; each log is printed once all have ended
check: all test
	@mkdir -p build/check
	@first=$$(echo $(CONFIGS) | tr ' ' '\n' | grep jewel_tank); \
	rest=$$(echo $(CONFIGS) | tr ' ' '\n' | grep -v jewel_tank); \
	for config in $$first; do \
	  signoff run $$config > build/check/$$(basename $$config .toml).log 2>&1 & echo "$$!"; \
	done > build/check/jobs; \
	( failed=0; for config in $$rest; do \
	    signoff run $$config > build/check/$$(basename $$config .toml).log 2>&1 || failed=1; \
	  done; \
	  $(MAKE) --no-print-directory demo > build/check/demo.log 2>&1 || failed=1; \
	  exit $$failed ) & echo "$$!" >> build/check/jobs; \
	failed=0; \
	for pid in $$(cat build/check/jobs); do wait $$pid || failed=1; done; \
	for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; cat build/check/$$(basename $$config .toml).log; \
	done; \
	echo "== make demo"; cat build/check/demo.log; \
	exit $$failed

# ngspice CPU of each bench in the last sign-off runs
cpu-table:
	@$(PYTHON) scripts/cpu_table.py build/signoff

clean:
	rm -rf build

# the crossings of the specification's ranges, once outside sign-off
CROSSING_BENCHES := startup dac_step detector comparator tail_noise pushing
CROSSING_CORNERS := ss_cold ff_hot_low ff_passives_high ss_passives_low

crossings: all
	@mkdir -p build/crossings
	@for bench in $(CROSSING_BENCHES); do for corner in $(CROSSING_CORNERS); do \
	  if [ $$bench = startup ]; then at="--at band=0,1"; else at=""; fi; \
	  signoff sim benches/crossings.toml $$bench --corner $$corner $$at --out build/crossings/$${bench}_$$corner \
	    > build/crossings/$${bench}_$$corner.log 2>&1 || echo "$$bench $$corner failed"; \
	  grep -E "^$$bench " build/crossings/$${bench}_$$corner.log; done; done
