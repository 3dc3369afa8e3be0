# Slice layout targets

PDK_ROOT ?= /opt/pdk
PYTHON_EXE ?= python3
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)

.PHONY: layout extract layout-png

# Draw the slice
# Magic's own messages go to the log, and the script's progress lines are shown.
layout:
	@echo "layout: drawing the phase slice from the kit's generators into build/layout/edemix_slice.gds"
	@mkdir -p build/layout
	@LAYOUT_SCRIPT=layout/edemix_slice.tcl $(MAGIC) layout/batch.tcl </dev/null >build/layout/magic.log 2>&1; \
	    status=$$?; grep -E '^(layout|magic):' build/layout/magic.log; \
	    if [ $$status -ne 0 ]; then echo "layout: Magic failed, see build/layout/magic.log"; exit 1; fi

# Extract the slice with parallel units merged
extract: layout
	@echo "extract: extracting build/layout/edemix_slice.gds with one device a weight into build/extracted/edemix_slice_merged.spice"
	@mkdir -p build/extracted
	@LAYOUT_SCRIPT=layout/extract.tcl $(MAGIC) layout/batch.tcl </dev/null >build/extracted/magic.log 2>&1; \
	    status=$$?; grep -E '^(extract|magic):' build/extracted/magic.log; \
	    if [ $$status -ne 0 ]; then echo "extract: Magic failed, see build/extracted/magic.log"; exit 1; fi

# Render the slice picture
layout-png: layout
	@echo "layout-png: rendering build/layout/edemix_slice.gds with KLayout into doc/edemix_slice_layout.png"
	$(PYTHON_EXE) layout/render.py build/layout/edemix_slice.gds doc/edemix_slice_layout.png
