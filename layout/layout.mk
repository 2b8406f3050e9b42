# ==============================================================================
# layout.mk   Drawing, DRC, LVS and extraction of the drawn cells
# ==============================================================================

LAYOUT_CELLS := aveloq_cell aveloq_bias aveloq_ring aveloq_core
LAYOUT_DIR   := build/layout
MAGIC        := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
KLAYOUT_DRC  := $(PDK_ROOT)/sky130A/libs.tech/klayout/drc/sky130A_mr.drc
PYTHON_EXE   ?= python3

.PHONY: gds layout lvs pex layout-plot

# ------------------------------------------------------------------ drawing
# Magic exits with 0 when the script stops on an error, so an old GDS is
# removed first and the test below catches a drawing that was not written.
$(LAYOUT_DIR)/%.gds: layout/%.tcl layout/draw.tcl
	mkdir -p $(LAYOUT_DIR)
	rm -f $@
	cd $(LAYOUT_DIR) && $(MAGIC) $(CURDIR)/$< > $*.draw.log 2>&1
	test -s $@

# A cell built from drawn cells reads their .mag from the output folder.
$(LAYOUT_DIR)/aveloq_ring.gds: $(LAYOUT_DIR)/aveloq_cell.gds
$(LAYOUT_DIR)/aveloq_core.gds: $(LAYOUT_DIR)/aveloq_ring.gds $(LAYOUT_DIR)/aveloq_bias.gds

# the drawings alone, which signoff judges and extracts itself
gds: $(LAYOUT_CELLS:%=$(LAYOUT_DIR)/%.gds)

# ------------------------------------------------------------------ DRC
# Magic's full rules on the GDS as written, then the kit's deck on one thread.
# Every cell is checked, and the target fails at the end if any cell failed.
layout: $(LAYOUT_CELLS:%=$(LAYOUT_DIR)/%.gds)
	@failed=; for cell in $(LAYOUT_CELLS); do \
	    mkdir -p $(LAYOUT_DIR)/drc/$$cell && cp $(LAYOUT_DIR)/$$cell.gds $(LAYOUT_DIR)/drc/$$cell/ && \
	    (cd $(LAYOUT_DIR)/drc/$$cell && CELL=$$cell $(MAGIC) $(CURDIR)/layout/drc.tcl > magic.log 2>&1) || \
	        { grep '^DRC ' $(LAYOUT_DIR)/drc/$$cell/magic.log | head -20; echo "$$cell: Magic DRC failed" >&2; \
	          failed="$$failed $$cell"; continue; }; \
	    grep '^DRC COUNT' $(LAYOUT_DIR)/drc/$$cell/magic.log; \
	    klayout -b -r $(KLAYOUT_DRC) -rd input=$(CURDIR)/$(LAYOUT_DIR)/$$cell.gds -rd top_cell=$$cell \
	        -rd report=$(CURDIR)/$(LAYOUT_DIR)/drc/$$cell/klayout.lyrdb \
	        -rd feol=1 -rd beol=1 -rd offgrid=1 -rd thr=1 > $(LAYOUT_DIR)/drc/$$cell/klayout.log 2>&1 && \
	    $(PYTHON_EXE) -c 'import sys, klayout.rdb as rdb; db = rdb.ReportDatabase(""); db.load(sys.argv[1]); \
	        print("KLayout DRC items", db.num_items()); sys.exit(db.num_items() > 0 or db.top_cell_name != sys.argv[2])' \
	        $(LAYOUT_DIR)/drc/$$cell/klayout.lyrdb $$cell || { echo "$$cell: KLayout DRC failed" >&2; failed="$$failed $$cell"; }; \
	done; \
	test -z "$$failed" || { echo "DRC failed:$$failed" >&2; exit 1; }

# ------------------------------------------------------------------ LVS
# Magic extracts the flat layout and netgen compares it with the schematic.
# netgen reports a match with property errors as a match, so the report is
# also searched for them.
lvs: $(LAYOUT_CELLS:%=$(LAYOUT_DIR)/%.gds)
	@failed=; for cell in $(LAYOUT_CELLS); do \
	    mkdir -p $(LAYOUT_DIR)/lvs/$$cell && cp $(LAYOUT_DIR)/$$cell.gds $(LAYOUT_DIR)/lvs/$$cell/ && \
	    (cd $(LAYOUT_DIR)/lvs/$$cell && CELL=$$cell MODE=lvs $(MAGIC) $(CURDIR)/layout/extract.tcl > extract.log 2>&1) && \
	    (cd $(LAYOUT_DIR)/lvs/$$cell && netgen -batch lvs "$$cell.lvs.spice $$cell" "$(CURDIR)/spice/$$cell.spice $$cell" \
	        $(CURDIR)/layout/netgen_setup.tcl netgen.rpt > netgen.log 2>&1) || \
	        { echo "$$cell: extraction or netgen failed" >&2; failed="$$failed $$cell"; continue; }; \
	    if grep -q '^Final result: Circuits match uniquely' $(LAYOUT_DIR)/lvs/$$cell/netgen.rpt && \
	       ! grep -q '^Property errors were found' $(LAYOUT_DIR)/lvs/$$cell/netgen.rpt; then \
	        echo "$$cell: circuits match uniquely"; \
	    else \
	        grep -A3 'Subcircuit summary' $(LAYOUT_DIR)/lvs/$$cell/netgen.rpt; \
	        echo "$$cell: LVS mismatch, see $(LAYOUT_DIR)/lvs/$$cell/netgen.rpt" >&2; failed="$$failed $$cell"; \
	    fi; \
	done; \
	test -z "$$failed" || { echo "LVS failed:$$failed" >&2; exit 1; }

# ------------------------------------------------------------------ extraction
# Capacitance only. The benches that bind on the extracted core then rerun at
# CORNER on signoff's own extraction of the same GDS; PEX_BENCHES= skips them.
PEX_BENCHES ?= pushing loop trim

pex: $(LAYOUT_CELLS:%=$(LAYOUT_DIR)/%.gds) rtl
	@failed=; for cell in $(LAYOUT_CELLS); do \
	    mkdir -p $(LAYOUT_DIR)/pex/$$cell && cp $(LAYOUT_DIR)/$$cell.gds $(LAYOUT_DIR)/pex/$$cell/ && \
	    (cd $(LAYOUT_DIR)/pex/$$cell && CELL=$$cell MODE=pex $(MAGIC) $(CURDIR)/layout/extract.tcl > extract.log 2>&1) && \
	    test -s $(LAYOUT_DIR)/pex/$$cell/$$cell.pex.spice && \
	        echo "$$cell: $(LAYOUT_DIR)/pex/$$cell/$$cell.pex.spice" || \
	        { echo "$$cell: extraction failed" >&2; failed="$$failed $$cell"; }; \
	done; \
	test -z "$$failed" || { echo "extraction failed:$$failed" >&2; exit 1; }
	$(if $(PEX_BENCHES),$(SIM) $(PEX_BENCHES) --corner $(CORNER))

# ------------------------------------------------------------------ picture
layout-plot: $(LAYOUT_CELLS:%=$(LAYOUT_DIR)/%.gds)
	$(PYTHON_EXE) scripts/plot_layout.py $(LAYOUT_DIR)/aveloq_cell.gds doc/layout.png 800 650
	$(PYTHON_EXE) scripts/plot_layout.py $(LAYOUT_DIR)/aveloq_bias.gds doc/layout_bias.png 800 650
	$(PYTHON_EXE) scripts/plot_layout.py $(LAYOUT_DIR)/aveloq_ring.gds doc/layout_ring.png 600 1000
	$(PYTHON_EXE) scripts/plot_layout.py $(LAYOUT_DIR)/aveloq_core.gds doc/layout_core.png 700 1100
