# Layout targets

PDK_ROOT ?= /opt/pdk
PYTHON_EXE ?= python3
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)

# The pattern targets below name no file, so make runs them every time.
.PHONY: layout extract layout-switch extract-switch layout-load extract-load layout-png

# Draw a block
# Magic's own messages go to the log, and the script's progress lines are shown.
layout-%:
	@echo "layout: drawing $* from the kit's generators into build/layout/$*.gds"
	@mkdir -p build/layout
	@LAYOUT_SCRIPT=layout/$*.tcl $(MAGIC) layout/batch.tcl </dev/null >build/layout/$*_magic.log 2>&1; \
	    status=$$?; grep -E '^(layout|magic):' build/layout/$*_magic.log; \
	    if [ $$status -ne 0 ]; then echo "layout: Magic failed, see build/layout/$*_magic.log"; exit 1; fi

# Extract a block with parallel units merged
extract-%: layout-%
	@echo "extract: extracting build/layout/$*.gds with one device a weight into build/extracted/$*_merged.spice"
	@mkdir -p build/extracted
	@$(PYTHON_EXE) layout/flatten.py build/layout/$*.gds build/extracted/$*_flat.gds
	@EXTRACT_CELL=$* LAYOUT_SCRIPT=layout/extract.tcl $(MAGIC) layout/batch.tcl </dev/null >build/extracted/$*_magic.log 2>&1; \
	    status=$$?; grep -E '^(extract|magic):' build/extracted/$*_magic.log; \
	    if [ $$status -ne 0 ]; then echo "extract: Magic failed, see build/extracted/$*_magic.log"; exit 1; fi

# Name the blocks
layout: layout-edemix_slice
extract: extract-edemix_slice
layout-switch: layout-edemix_switch
extract-switch: extract-edemix_switch
layout-load: layout-edemix_load
extract-load: extract-edemix_load

# Render the block pictures
layout-png: layout-edemix_slice layout-edemix_switch layout-edemix_load
	@echo "layout-png: rendering the drawn blocks with KLayout into doc/"
	$(PYTHON_EXE) layout/render.py build/layout/edemix_slice.gds doc/edemix_slice_layout.png
	$(PYTHON_EXE) layout/render.py build/layout/edemix_switch.gds doc/edemix_switch_layout.png
	$(PYTHON_EXE) layout/render.py build/layout/edemix_load.gds doc/edemix_load_layout.png
