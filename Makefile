# COBLIN build and sign-off

PYTHON ?= python3
KIT := $(PDK_ROOT)/ihp-sg13g2
CELL_LIB := $(KIT)/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
CELL_SPICE := $(KIT)/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
CTRL := build/ctrl
export TMPDIR ?= /tmp

.PHONY: all ctrl logic sim startup-mismatch test check clean

all: ctrl

# controller: Icarus image for d_cosim and kit-cell netlist for the supply bench
ctrl: $(CTRL)/coblin_ctrl.vvp $(CTRL)/coblin_ctrl.spice

$(CTRL)/coblin_ctrl.vvp: rtl/coblin_ctrl.sv
	@mkdir -p $(CTRL)
	iverilog -g2012 -o $@ $<

$(CTRL)/coblin_ctrl.json: rtl/coblin_ctrl.sv rtl/synth.ys
	@mkdir -p $(CTRL)
	ln -sf $(CELL_LIB) $(CTRL)/typ.lib
	yosys -q -l $(CTRL)/synth.log -s rtl/synth.ys

$(CTRL)/coblin_ctrl.spice: $(CTRL)/coblin_ctrl.json rtl/spice_netlist.py
	$(PYTHON) rtl/spice_netlist.py $< $(CELL_SPICE) $@

# controller bench against the model and reset test, in Icarus
logic:
	signoff sim signoff/coblin.toml logic --out build/run-logic

# main job: the 2 mV whole-circuit bench at the typical corner
sim: ctrl layout
	signoff sim signoff/coblin.toml small --corner tt

# LNA offset after reset release under mismatch, too long for CI; its result is kept in the design notes
startup-mismatch: ctrl layout
	signoff sim sweeps/release.toml release --corner tt --samples 20 -j 2

test:
	$(PYTHON) -m pytest -v tests

# everything that CI runs
# The attenuator's own sign-off runs beside the main one, so that its short runs fill the cores
# that the long whole-circuit transients leave idle.
check: test ctrl layout
	@start=$$(date +%s); \
	signoff run signoff/atten.toml > build/atten-signoff.log 2>&1 & array=$$!; \
	signoff run signoff/coblin.toml; main_status=$$?; \
	echo "== sign-off of signoff/coblin.toml took $$(( $$(date +%s) - start )) s"; \
	wait $$array; array_status=$$?; \
	cat build/atten-signoff.log; \
	echo "== sign-off of both configurations took $$(( $$(date +%s) - start )) s"; \
	[ $$main_status -eq 0 ] && [ $$array_status -eq 0 ]

clean:
	rm -rf build spec

# attenuator layout from the kit's PCells, and its picture
KLAYOUT := KLAYOUT_PATH=$(KIT)/libs.tech/klayout klayout -zz

.PHONY: layout layout-png

layout: build/layout/atten.gds

build/layout/atten.gds: layout/atten.py
	$(KLAYOUT) -r layout/atten.py

layout-png: build/layout/atten.gds layout/plot.py
	$(KLAYOUT) -r layout/plot.py

# shortest benches of the front end and of the whole modulator at the crossed corners, outside CI
CROSSED := fast_hot_low,fast_cold,slow_cold_high,slow_hot_bcs,fast_hot_wcs,sf_cold,fs_cold,sf_hot,fs_hot

.PHONY: crossed

crossed: ctrl layout
	signoff sim sweeps/crossed.toml lna_gain noise stability --corner $(CROSSED) -j 3
	signoff sim sweeps/crossed.toml release --corner $(CROSSED) -j 2

# controller through the stock OpenROAD flow, with its slack and violation figures
.PHONY: flow flow-png

flow:
	$(PYTHON) -m coblin.flow

flow-png: layout/plot.py
	$(KLAYOUT) -rd gds=build/flow/results/ihp-sg13g2/coblin_ctrl/base/6_final.gds -rd png=doc/ctrl_layout.png \
	  -rd lyp=$(FLOW_HOME)/platforms/ihp-sg13g2/sg13g2.lyp -rd size=400 -r layout/plot.py

# overload runs outside CI, R2 at tt and R3 at slow_cold side by side
# Each takes its expected code from the model log of the sign-off run in RUN_DIR.
RUN_DIR ?= build/signoff
RUN ?=

.PHONY: overload datasheet

overload: ctrl layout
	@export COBLIN_SIGNOFF=$(RUN_DIR); \
	signoff sim sweeps/overload.toml overload_5mv --corner tt --out build/overload-overload_5mv & five=$$!; \
	signoff sim sweeps/overload.toml overload_cold --corner slow_cold --out build/overload-overload_cold; cold=$$?; \
	wait $$five; five=$$?; \
	echo "== overload_5mv exit $$five, overload_cold exit $$cold"; \
	[ $$five -eq 0 ] && [ $$cold -eq 0 ]

# datasheet and its plots from the sign-off run in RUN_DIR, whose commit is RUN
datasheet: layout
	@test -n "$(RUN)" || { echo "make datasheet needs RUN=COMMIT, the commit of the sign-off run in $(RUN_DIR)"; exit 1; }
	$(PYTHON) -m coblin.datasheet --signoff $(RUN_DIR) --run $(RUN)
