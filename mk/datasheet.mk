DATASHEET_RUNS := build/datasheet
DATASHEET_CORNERS := tt ss_hot ff_cold
SIGNOFF_REPORT ?= build/signoff/jewel_tank/report.json
RUN_NAME ?= the sign-off run in $(SIGNOFF_REPORT)
# the plots need matplotlib, which .ci/run installs into the project's venv
DOC_PYTHON ?= build/venv/bin/python

.PHONY: datasheet datasheet-runs results-table

# the named runs behind the plots, made afresh each time; signoff sim exits 1
# when a row misses, which is still a finished run. The function run goes on
# to 388.25 ns, as the edges bench's does, so the spectrum reads 100 ns
datasheet: all
	rm -rf $(DATASHEET_RUNS)
	mkdir -p $(DATASHEET_RUNS)
	$(MAKE) -j4 datasheet-runs
	$(DOC_PYTHON) scripts/datasheet_plots.py $(DATASHEET_RUNS) doc
	$(MAKE) layout-png

datasheet-runs: $(DATASHEET_CORNERS:%=$(DATASHEET_RUNS)/coverage_%.log) \
    $(DATASHEET_RUNS)/function_tt.log $(DATASHEET_RUNS)/model_tt.log

$(DATASHEET_RUNS)/coverage_%.log:
	signoff sim $(CONFIG) coverage --corner $* --out $(DATASHEET_RUNS)/coverage_$* > $@.part || grep -q '^row .*, missed' $@.part
	mv $@.part $@

$(DATASHEET_RUNS)/function_tt.log:
	signoff sim $(CONFIG) function --corner tt --at band=0 --at stop_ns=388.25 --out $(DATASHEET_RUNS)/function_tt > $@.part || grep -q '^row .*, missed' $@.part
	mv $@.part $@

$(DATASHEET_RUNS)/model_tt.log:
	signoff sim $(CONFIG) model --corner tt --out $(DATASHEET_RUNS)/model_tt > $@.part || grep -q '^row .*, missed' $@.part
	mv $@.part $@

# the datasheet's table of rows, from the report of a whole sign-off run
results-table:
	$(DOC_PYTHON) scripts/results_table.py $(SIGNOFF_REPORT) "$(RUN_NAME)" doc/generated_results.rst

# the model's amplitude tables that the logic's testbench reads
TABLE_RUNS := build/amplitude_tables
TABLE_CORNERS := tt ss_cold ss_hot ff_cold

.PHONY: amplitude-tables

amplitude-tables: all
	rm -rf $(TABLE_RUNS)
	mkdir -p $(TABLE_RUNS)
	$(MAKE) -j4 $(TABLE_CORNERS:%=$(TABLE_RUNS)/model_%.log)
	$(PYTHON) scripts/amplitude_tables.py $(foreach corner,$(TABLE_CORNERS),$(TABLE_RUNS)/model_$(corner)/spec/model/$(corner)/model_curves.json)

$(TABLE_RUNS)/model_%.log:
	signoff sim $(CONFIG) model --corner $* --out $(TABLE_RUNS)/model_$* > $@.part || grep -q '^row .*, missed' $@.part
	mv $@.part $@
