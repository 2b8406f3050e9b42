# ==============================================================================
# Makefile   Build, simulate and test the Aveloq macro
# ==============================================================================

CONFIG  := signoff/aveloq.toml
CORNER  ?= tt
VDD     ?=
TEMP    ?=
AT      := $(if $(VDD),--at vdd=$(VDD)) $(if $(TEMP),--at temp=$(TEMP))
SIM     := signoff sim $(CONFIG)

.PHONY: all rtl bench trim pushing loop bias test signoff model clean

all: rtl

include layout/layout.mk

# ------------------------------------------------------------------ logic
rtl: build/rtl/aveloq_trim.vvp

build/rtl/aveloq_trim.vvp: rtl/aveloq_trim.sv
	mkdir -p build/rtl
	iverilog -g2012 -s aveloq_trim -o $@ $<

# ------------------------------------------------------------------ benches
bench: rtl
	$(SIM) macro --corner $(CORNER) $(AT)

trim: rtl
	$(SIM) trim --corner $(CORNER) $(AT)

# The pushing bench steps VDD from 1.62 to 1.98 V itself.
pushing: rtl
	@if [ -n "$(VDD)" ]; then echo "make pushing: the bench sets VDD itself; give CORNER and TEMP only" >&2; exit 2; fi
	$(SIM) pushing --corner $(CORNER) $(AT)

loop bias: rtl
	$(SIM) $@ --corner $(CORNER) $(AT)

# Run outside CI: about 38 CPU-min, 21 min on two cores
CROSSINGS_OUT ?= build/crossings

.PHONY: crossings
crossings: rtl
	bash scripts/crossings.sh doc/records/crossings.txt $(CROSSINGS_OUT)

# Run outside CI: 144 runs of the span testbench on the extracted core
SWEEP_OUT   ?= build/sweep
SWEEP_CORES ?= 2

.PHONY: sweep
sweep: rtl gds
	bash scripts/sweep.sh doc/records/sweep.txt $(SWEEP_OUT) $(SWEEP_CORES)

# ------------------------------------------------------------------ tests
test: rtl
	tclsh tests/all.tcl
	bash tests/logic/run.sh

signoff: rtl gds
	signoff run $(CONFIG)
	signoff run signoff/aveloq_core.toml

# ------------------------------------------------------------------ later work
model:
	@echo "make model: the Verilog-A model is not built yet (pending row model)" >&2; exit 1

clean:
	rm -rf build
