# Blarik build, benches and tests
CONFIG  := signoff/blarik.toml
PYTHON  ?= python3
CORNER  ?= tt
VDD     ?= 0.8

# ret_window: RET offsets in ns from the rising edge that registers the write, 0.5 ns steps near each edge
RET_OFFSETS := -2,-1.5,-1,-0.5,0,0.5,1,1.5,2,4,6,8,8.5,9,9.5,10,10.5,11,11.5,12,14,16,18,18.5,19,19.5,20

.PHONY: all rtl seq benches check-benches march test signoff pending ret_window ret_edge idle_hold crossings layout-rules retention-sweep datasheet clean

all: rtl seq

# the sequencer compiled for ngspice's d_cosim (Icarus), for the marches and sweeps
rtl: build/rtl/seq.vvp
build/rtl/seq.vvp: rtl/seq.sv rtl/seq_cosim.sv
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ rtl/seq_cosim.sv rtl/seq.sv

# sequencer in the kit's standard cells as the flow routed it, for the gate-level decks
seq: build/seq/seq_gates.spice
build/seq/seq_gates.spice: rtl/seq.sv flow/run.sh flow/config.mk flow/constraint.sdc tools/seq_netlist.py
	sh flow/run.sh
	$(PYTHON) tools/seq_netlist.py --routed build/flow/results/ihp-sg13g2/seq/base/6_final.v $@

# whole-circuit decks, written by tools/march.py
benches:
	$(PYTHON) tools/march.py

check-benches:
	$(PYTHON) tools/march.py --check

# checkerboard march on the whole circuit at one corner; prints bits_correct of 512
march: rtl layout
	signoff sim $(CONFIG) march_cb --corner $(CORNER) --at vdd=$(VDD)

# the project's tests
test: rtl seq check-benches
	$(PYTHON) -m pytest -v tests

# the project's own measure of LU.b and the wide-line space on the drawn column
layout-rules:
	$(PYTHON) tools/layout_rules.py build/layout/column.gds column

# every check of the configuration; the last line is the verdict
signoff: rtl seq layout
	signoff run $(CONFIG)

pending:
	@cat signoff/pending

.PHONY: layout layout-png

# the drawn column (klayout.db script on IHP's PCells); signoff/column.toml judges it
layout:
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/column.py

# the picture of the column's layout in doc/
layout-png: layout
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/column_png.py

# RET swept across a write cycle at the slow cold and fast hot corners, recorded in doc/ret_window.md;
# every sweep runs and the record is written, failures too, before the target fails on any of them
ret_window: rtl layout
	st=0; \
	signoff sim $(CONFIG) ret_window --corner ss_cold --at tret=$(RET_OFFSETS) --out build/ret_window/ss_cold || st=1; \
	signoff sim $(CONFIG) ret_window --corner ff_hot --at tret=$(RET_OFFSETS) --out build/ret_window/ff_hot || st=1; \
	$(PYTHON) tools/sweeps.py ret_window build/ret_window/ss_cold build/ret_window/ff_hot > doc/ret_window.md || st=1; \
	exit $$st

# RET rising near the rising edge of a write at the top cell (the core as its loads), the sequencer in the kit's
# cells: at ss_cold, where the race was found and the gate is slowest, 5 ps steps from the edge to 1 ns after it
# and 50 ps steps over the nanosecond before it; at ff_hot 50 ps steps from 1 ns before to 1 ns after; CLK held
# high after the edge at every corner; ISO's release moved across a clock period in 1 ns steps at ss_cold (RET's
# first fall at 0.5 to 19.5 ns); recorded in doc/ret_edge.md, failures too. About 11 core-hours.
EDGE_OFFSETS := $(shell seq -f %.3f -1 0.05 -0.05 | paste -sd, -),$(shell seq -f %.3f 0 0.005 1 | paste -sd, -)
EDGE_OFFSETS_FAST := $(shell seq -f %.3f -1 0.05 1 | paste -sd, -)
ret_edge: seq
	st=0; \
	signoff sim $(CONFIG) gate_race --corner ss_cold --at tret=$(EDGE_OFFSETS) --at hold=0 --at twake=2 \
	  --out build/ret_edge/ss_cold || st=1; \
	signoff sim $(CONFIG) gate_race --corner ff_hot --at tret=$(EDGE_OFFSETS_FAST) --at hold=0 --at twake=2 \
	  --out build/ret_edge/ff_hot || st=1; \
	signoff sim $(CONFIG) gate_race --corner tt,ss_cold,ff_hot,sf_cold,fs_hot --at tret=0.3 --at hold=1 --at twake=2 \
	  --out build/ret_edge/held || st=1; \
	signoff sim $(CONFIG) gate_race --corner ss_cold --at tret=5 --at hold=0 --at twake=$(shell seq -s, 0.5 1 19.5) \
	  --out build/ret_edge/release || st=1; \
	$(PYTHON) tools/sweeps.py ret_edge build/ret_edge/ss_cold build/ret_edge/ff_hot build/ret_edge/held \
	  build/ret_edge/release > doc/ret_edge.md || st=1; \
	exit $$st

# an awake idle memory for 20 us at the fast hot corner, clock running and stopped, recorded in doc/idle_hold.md
idle_hold: rtl layout
	st=0; \
	signoff sim $(CONFIG) idle_hold --corner ff_hot --at clock=0,1 --at vdd=0.8 --out build/idle_hold || st=1; \
	$(PYTHON) tools/sweeps.py idle_hold build/idle_hold > doc/idle_hold.md || st=1; \
	exit $$st

# each block's shortest bench at the crossings of process, temperature and supply, and of wire
# capacitance against the transistors (sweeps/crossings.toml), the clock gate's with CLK running and held
# high; recorded in doc/crossings.md
CROSS_BENCHES := write_margin read_access pwrctl
CROSS_CORNERS := tt,ss_cold,ff_hot,sf_cold,fs_hot
crossings: rtl seq layout
	rm -rf build/crossings
	st=0; \
	signoff sim $(CONFIG) hold_snm --corner $(CROSS_CORNERS) --samples 0 --at vret=0.6 \
	  --at temp=-20,85 --at vdd=0.8,1.2 --out build/crossings/hold || st=1; \
	signoff sim $(CONFIG) $(CROSS_BENCHES) --corner $(CROSS_CORNERS) --samples 0 \
	  --at temp=-20,85 --at vdd=0.8,1.2 --out build/crossings/process || st=1; \
	signoff sim sweeps/crossings.toml $(CROSS_BENCHES) --samples 0 \
	  --corner ss_wire_light,ff_wire_heavy,sf_wire_light,fs_wire_heavy --out build/crossings/wire || st=1; \
	signoff sim $(CONFIG) gate_race --corner $(CROSS_CORNERS) --at tret=0.3 --at hold=0,1 --at twake=2 \
	  --at temp=-20,85 --at vdd=0.8,1.2 --out build/crossings/gate || st=1; \
	$(PYTHON) tools/sweeps.py crossings build/crossings/hold build/crossings/process build/crossings/wire \
	  build/crossings/gate > doc/crossings.md || st=1; \
	exit $$st

clean:
	rm -rf build

# retention current against supply and temperature: the model fitted at tt, three transistor spot checks;
# the record is written before the target fails
SWEEP := build/retention_sweep
retention-sweep: rtl seq layout
	st=0; \
	signoff sim $(CONFIG) model --corner tt --out $(SWEEP)/model || st=1; \
	signoff sim $(CONFIG) retention --corner tt --at vret=0.45 --at temp=-20 --out $(SWEEP)/check_1 || st=1; \
	signoff sim $(CONFIG) retention --corner tt --at vret=0.6 --at temp=85 --out $(SWEEP)/check_2 || st=1; \
	signoff sim $(CONFIG) retention --corner tt --at vret=0.8 --at temp=27 --out $(SWEEP)/check_3 || st=1; \
	$(PYTHON) tools/retention_sweep.py $(SWEEP)/model $(SWEEP)/check_1 $(SWEEP)/check_2 $(SWEEP)/check_3 > doc/retention_sweep.md || st=1; \
	$(PYTHON) doc/plots/retention.py $(SWEEP)/model doc/plots/retention.png $(SWEEP)/check_1 $(SWEEP)/check_2 $(SWEEP)/check_3 || st=1; \
	exit $$st

# the datasheet's plots, from the run folders of `make signoff` and `make retention-sweep`
datasheet: layout-png
	$(PYTHON) doc/plots/butterfly.py doc/plots/butterfly.png
	$(PYTHON) doc/plots/write.py doc/plots/write.png
	$(PYTHON) doc/plots/read.py doc/plots/read.png
	$(PYTHON) doc/plots/bit_failure.py doc/plots/bit_failure.png
	$(PYTHON) doc/plots/retention.py $(SWEEP)/model doc/plots/retention.png $(SWEEP)/check_1 $(SWEEP)/check_2 $(SWEEP)/check_3
