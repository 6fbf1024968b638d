PDK_ROOT ?= /opt/pdk
LAYOUT_BUILD  := build/layout
LAYOUT_HELPERS := layout/draw.tcl
LAYOUT_BLOCKS := $(basename $(notdir $(filter-out $(LAYOUT_HELPERS),$(wildcard layout/*.tcl))))
LAYOUT_GDS    := $(addprefix $(LAYOUT_BUILD)/,$(addsuffix .gds,$(LAYOUT_BLOCKS)))
MAGIC ?= magic
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: layout

layout: $(LAYOUT_GDS)

# magic writes the gds named in the script, and its log beside it
$(LAYOUT_BUILD)/%.gds: layout/%.tcl $(LAYOUT_HELPERS)
	mkdir -p $(LAYOUT_BUILD)
	rm -f $@
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) $< > $(LAYOUT_BUILD)/$*.log 2>&1 < /dev/null
	test -s $@ || { tail -n 20 $(LAYOUT_BUILD)/$*.log; exit 1; }
