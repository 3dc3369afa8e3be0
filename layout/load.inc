# Load layout targets

PDK_ROOT ?= /opt/pdk
PYTHON_EXE ?= python3
LOAD_MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LOAD_MAGIC := magic -dnull -noconsole -rcfile $(LOAD_MAGICRC)

.PHONY: layout-load layout-load-png

# Draw the loads
# Magic's own messages go to the log, and the script's progress lines are shown.
layout-load:
	@echo "layout-load: drawing the output loads from the kit's rppd generator into build/layout/edemix_load.gds"
	@mkdir -p build/layout
	@LAYOUT_SCRIPT=layout/edemix_load.tcl $(LOAD_MAGIC) layout/batch.tcl </dev/null >build/layout/magic_load.log 2>&1; \
	    status=$$?; grep -E '^(layout|magic):' build/layout/magic_load.log; \
	    if [ $$status -ne 0 ]; then echo "layout-load: Magic failed, see build/layout/magic_load.log"; exit 1; fi

# Render the load picture
layout-load-png: layout-load
	@echo "layout-load-png: rendering build/layout/edemix_load.gds with KLayout into doc/edemix_load_layout.png"
	$(PYTHON_EXE) layout/render_load.py build/layout/edemix_load.gds doc/edemix_load_layout.png
