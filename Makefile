# SMD deskew DLL: build, typical loop, tests and longer runs

CORNER ?= tt
CYCLES ?= 400
PYTHON ?= python3
BUILD := build

.PHONY: all setup levels rtl loop logic test pytest signoff loop-full plots clean

all: setup levels rtl loop

# Python packages of the measurement code, the model and the logic bench
setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

levels:
	tclsh tcl/make_levels.tcl $(BUILD)/levels.sp

rtl:
	mkdir -p $(BUILD)/rtl
	iverilog -g2012 -o $(BUILD)/rtl/smd_ctrl.vvp rtl/*.sv

loop:
	tclsh tcl/smd_bench.tcl loop -corner $(CORNER)

# The logic's own bench: cocotb cases around the model's core and the Icarus reset test.
logic: setup
	$(PYTHON) tb/logic_bench.py --dir $(BUILD)/logic

test: setup pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run signoff/smd.toml

# The whole lock on transistors, too long for CI; its figures go into doc/design_notes.rst.
loop-full:
	tclsh tcl/smd_bench.tcl loop-full -corner $(CORNER) -cycles $(CYCLES)

plots:
	$(PYTHON) scripts/plot_lock.py

clean:
	rm -rf $(BUILD)
