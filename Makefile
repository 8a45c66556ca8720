# ------------------------------------------------------------------------------
# Makefile: build, main run and tests of photocount
# ------------------------------------------------------------------------------
PYTHON  ?= python3
PDK_ROOT ?= /opt/pdk
CONFIG  := signoff/photocount.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
COSIM   := build/rtl/controller_cosim.vvp
CELLS   := build/rtl/controller_cells.spice
KIT_HD  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
LIBERTY := $(KIT_HD)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
IPH     ?= 500n
PYTHON_EXE ?= /opt/eda/bin/python3

.PHONY: all setup rtl layout controller-bench converter converter-100us overrange crossings converter-crossings plots test unit signoff clean

all: rtl layout

setup:
	bash scripts/setup.sh

# Controller for d_cosim, and as kit cells for the converter bench's supply window
rtl: $(COSIM) $(CELLS)

$(COSIM): rtl/controller.sv benches/controller_cosim.sv
	mkdir -p $(@D)
	iverilog -g2012 -Wall -s controller_cosim -o $@ $^

build/rtl/controller_cells.json: rtl/controller.sv
	mkdir -p $(@D)
	TMPDIR=/tmp yosys -q -l build/rtl/synth.log -p "read_slang $<; hierarchy -top controller; \
	  synth -top controller -flatten; dfflibmap -liberty $(LIBERTY); abc -liberty $(LIBERTY); opt_clean; \
	  hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO; opt_clean; \
	  write_json $@; stat -liberty $(LIBERTY)"

$(CELLS): build/rtl/controller_cells.json scripts/cells_to_spice.py
	$(PYTHON) scripts/cells_to_spice.py $< controller $(KIT_HD)/spice/sky130_fd_sc_hd.spice $@

# Drawn cells of the core
layout:
	$(PYTHON_EXE) layout/photocount_layout.py build/gds

# Picture of the drawn cells
.PHONY: layout-png
layout-png: layout
	$(PYTHON_EXE) scripts/plot_layout.py build/gds doc/layout.png

# Self-checking controller bench with its reset test
controller-bench: build/rtl/controller_tb.vvp
	vvp -n $<

build/rtl/controller_tb.vvp: rtl/controller.sv benches/controller_tb.sv
	mkdir -p $(@D)
	iverilog -g2012 -Wall -s controller_tb -o $@ $^

# Whole converter at the typical corner, 500 nA, 50 us mode: one run
# The run takes tens of minutes, so the controller's progress lines are
# passed on from the run's log while it goes. signoff sim exits 1 when a
# row of the run is missed, pending or not.
CONVERTER_AT  := --at iph=500n --at mode=0 --at powerup=0
CONVERTER_ONE := --corner tt $(CONVERTER_AT)
converter: rtl layout
	@rm -rf build/converter; \
	signoff sim $(CONFIG) converter $(CONVERTER_ONE) --out build/converter & run=$$!; \
	log=; while [ -z "$$log" ] && kill -0 $$run 2>/dev/null; do \
	  sleep 5; log=$$(ls build/converter/spec/converter/*/converter.log 2>/dev/null | head -n 1); done; \
	[ -z "$$log" ] || tail -n +1 -F --pid=$$run "$$log" 2>/dev/null | grep --line-buffered '^controller:'; \
	wait $$run

# The 100 us mode at 500 nA, outside CI
converter-100us: rtl layout
	signoff sim $(CONFIG) converter --corner tt --at iph=500n --at mode=2 --at powerup=0 --out build/converter_100us

# Above full scale, outside CI: the first valid code must carry OVR, and the
# input then returns to 500 nA until a code without OVR
OVERRANGE ?= 3.5u
overrange: rtl layout
	signoff sim $(CONFIG) converter --corner tt --at iph=$(OVERRANGE) --at mode=0 --at powerup=0 --at after=500n \
	  --out build/overrange

# Block benches at the corner crossings on the drawn cells, run once outside CI
CROSSING_CONFIG  := crossings/photocount_crossings.toml
CROSSING_CORNERS := ss_hot_low,ff_hot_low,ss_cold_rc_low,ff_hot_rc_high
CROSSING_BENCHES := bias loop packet comparator ramp
CROSSING_JOBS    := 2

# Every deck sets one thread of its own, so the jobs are whole ngspice runs.
crossings: layout
	signoff sim $(CROSSING_CONFIG) $(CROSSING_BENCHES) --corner $(CROSSING_CORNERS) \
	  --samples 0 -j $(CROSSING_JOBS) --out build/crossings

# The whole converter and its model at 500 nA at the same crossings, outside
# CI. Each run prints its code, the model's code and their agreement.
converter-crossings: rtl layout
	signoff sim $(CROSSING_CONFIG) converter --corner $(CROSSING_CORNERS) $(CONVERTER_AT) \
	  -j 4 --out build/converter_crossings

# Datasheet plots at the typical corner
PLOTS     := build/plots
MODEL_RUN := $(PLOTS)/model/spec/model/tt
NOISE_RUN := $(PLOTS)/noise/spec/noise/tt

# signoff sim exits 1 on a missed row as well as on a failed run, so each run
# counts as made when it has left the output that its plot reads.
plots: layout
	rm -rf $(PLOTS)
	signoff sim $(CONFIG) model --corner tt --samples 0 -j 1 --out $(PLOTS)/model \
	  || test -s $(MODEL_RUN)/model.json
	$(PYTHON) scripts/plot_transfer.py $(MODEL_RUN)/model.json doc/transfer_tt.png \
	  "model bench, tt, parameters from the extracted cells (signoff sim model)"
	$(PYTHON) scripts/plot_packet.py $(MODEL_RUN) $(PLOTS)/packet doc/packet_int_tt.png \
	  "packet against INT, tt, extracted packet, integrator and hold"
	signoff sim $(CONFIG) noise --corner tt --samples 0 -j 1 --out $(PLOTS)/noise \
	  || grep -q '^total_e' $(NOISE_RUN)/command.log
	$(PYTHON) scripts/plot_noise.py $(NOISE_RUN) $(PLOTS)/noise_sweep doc/noise_tt.png \
	  "noise estimate, tt, extracted cells (signoff sim noise, front end stepped)"

# Tests and sign-off
unit:
	$(PYTHON) -m pytest -q tests

# The configurations run side by side, since the converter's runs in
# photocount.toml set the length of the whole and the drawn cells' are short.
signoff: rtl layout
	@mkdir -p build/logs; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  (signoff run $$config > build/logs/$$name.log 2>&1; echo $$? > build/logs/$$name.status) & \
	done; \
	wait; \
	failed=0; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "== signoff run $$config"; \
	  cat build/logs/$$name.log; \
	  [ "$$(cat build/logs/$$name.status 2>/dev/null)" = 0 ] || failed=1; \
	done; \
	exit $$failed

test: unit signoff
	@echo "== signoff/pending"; cat signoff/pending

clean:
	rm -rf build
