LAYOUT_DIR := build/layout
LAYOUT_CELLS := dac sink_core aux_n aux_p sink_return source_return source_core
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

MERGED_CELLS := sink_core source_core sink_return source_return

.PHONY: layout
layout: $(LAYOUT_CELLS:%=$(LAYOUT_DIR)/%.gds) $(MERGED_CELLS:%=build/extracted/%_merged.spice)

# every bench simulates the extracted cells, and signoff extracts them from these files
test typ corners mc: layout

# magic waits on its console unless stdin is closed; each script writes its GDS into the
# working directory, which is cleared first so that no stale .mag shadows a generated cell
$(LAYOUT_DIR)/%.gds: layout/%.tcl layout/draw.tcl
	rm -rf $(LAYOUT_DIR)/$*.run
	mkdir -p $(LAYOUT_DIR)/$*.run
	cd $(LAYOUT_DIR)/$*.run && timeout 300 magic -dnull -noconsole -rcfile $(MAGICRC) \
		$(CURDIR)/layout/$*.tcl < /dev/null > magic.log 2>&1 \
		|| { cat magic.log; exit 1; }
	test -s $(LAYOUT_DIR)/$*.run/$*.gds || { cat $(LAYOUT_DIR)/$*.run/magic.log; exit 1; }
	mv $(LAYOUT_DIR)/$*.run/$*.gds $@

$(LAYOUT_DIR)/sink_return.gds $(LAYOUT_DIR)/source_return.gds: layout/return.tcl

# the channel benches simulate the sink and source cores with their fingers joined
build/extracted/%_merged.spice: $(LAYOUT_DIR)/%.gds layout/merge.py cells/%.sp
	signoff extract signoff/mimsy_core.toml $*
	python3 layout/merge.py build/extracted/$*.spice $@
