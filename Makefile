# Blarik: build, benches and tests. The sign-off itself is the machine's `signoff` command.
CONFIG  := signoff/blarik.toml
PYTHON  ?= python3
CORNER  ?= tt

.PHONY: all rtl benches check-benches march test signoff pending clean

all: rtl

# the sequencer compiled for ngspice's d_cosim (Icarus); every whole-circuit deck loads it
rtl: build/rtl/seq.vvp
build/rtl/seq.vvp: rtl/seq.sv rtl/seq_cosim.sv
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ rtl/seq_cosim.sv rtl/seq.sv

# the whole-circuit decks are written by tools/march.py
benches:
	$(PYTHON) tools/march.py

check-benches:
	$(PYTHON) tools/march.py --check

# the main job: the checkerboard march on the whole circuit at one corner; prints bits_correct of 512
march: rtl
	signoff sim $(CONFIG) march_cb --corner $(CORNER)

# the project's own tests: the margin extractor, the sequencer's synthesis check, the generated decks
test: rtl check-benches
	$(PYTHON) -m pytest -q tests

# every check of the configuration; the last line is the verdict (only SIGNOFF PASS is signed off)
signoff: rtl
	signoff run $(CONFIG)

pending:
	@cat signoff/pending

clean:
	rm -rf build
