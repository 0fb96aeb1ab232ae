LAYOUT_DIR := build/layout
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_CELLS := $(filter-out common,$(basename $(notdir $(wildcard layout/*.tcl))))

.PHONY: layout

layout: $(LAYOUT_CELLS:%=$(LAYOUT_DIR)/%.gds)

# each script draws its cell and writes CELL.mag and CELL.gds into LAYOUT_DIR
$(LAYOUT_DIR)/%.gds: layout/%.tcl layout/common.tcl
	@mkdir -p $(LAYOUT_DIR)
	LAYOUT_DIR=$(LAYOUT_DIR) magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > $(LAYOUT_DIR)/$*.log 2>&1 || { tail -20 $(LAYOUT_DIR)/$*.log; exit 1; }
	@test -s $@

# picture of the drawn core for the README, a generated file that is committed
LAYOUT_PNG := doc/generated_core_layout.png

.PHONY: layout-png

layout-png: layout
	$(PYTHON_EXE) scripts/layout_png.py $(LAYOUT_DIR) $(LAYOUT_PNG) $(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp

# the drawn cells with their parallel fingers merged, one device a leg and
# terminal set, so that whole-circuit runs stay within their time
EXTRACTED_DIR := build/extracted
MERGED_CELLS := vco_core cap_bank varactor_pair tail_dac

.PHONY: extracted

extracted: $(MERGED_CELLS:%=$(EXTRACTED_DIR)/%_merged.spice)

$(EXTRACTED_DIR)/%_merged.spice: $(LAYOUT_DIR)/%.gds $(NETLIST_DIR)/%.spice scripts/merge_fingers.py
	signoff extract layout/extraction.toml $*
	$(PYTHON) scripts/merge_fingers.py $(EXTRACTED_DIR)/$*.spice $@
