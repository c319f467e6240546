# SMD deskew DLL: build, typical loop, tests and longer runs

CORNER ?= tt
CYCLES ?= 400
PYTHON ?= python3
BUILD := build

.PHONY: all setup levels rtl loop logic test pytest signoff loop-full loop-settled loop-cost carry powerup standby plots clean \
	crossings wire-study check-fine tuning flow drc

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

# The settled loop on transistors from codes 10 ps off lock, with the model from the same
# start, run whole where bench loop runs it in two halves; STEP=2p runs every deck at 2 ps.
# Its figures go into doc/design_notes.rst.
loop-settled:
	tclsh tcl/smd_bench.tcl loop-settled -corner $(CORNER) $(if $(STEP),-step $(STEP))

# CPU of the loop deck against its time step, on the first 18 cycles of the loop run at tt
loop-cost:
	tclsh tcl/loop_cost.tcl -corner $(CORNER) 1p=1p 2p=2p 3p=3p r3=1p,reltol=3e-3

# The whole lock on transistors, too long for CI; its figures go into doc/design_notes.rst.
loop-full:
	tclsh tcl/smd_bench.tcl loop-full -corner $(CORNER) -cycles $(CYCLES)

# A forced carry on transistors, once with the loop late and once with ckdiv's edge on pm's
# trailing edge; its figures go into doc/design_review.rst.
carry:
	tclsh tcl/carry.tcl -corner $(CORNER)

# Shortest bench of each block at the range crossings and at tt, outside CI; the results
# go into doc/crossings.rst.
crossings: levels
	tclsh tcl/crossings.tcl

# Benches lines, quad, model and loop at every corner with and without every wire load doubled, outside
# CI: about 7,900 CPU-seconds for the doubled runs and as much again for the others.
# BASE=build/signoff/smd reads the figures at 0.15 fF from a sign-off run instead.
wire-study:
	tclsh tcl/wire_study.tcl study $(if $(BASE),-base $(BASE) -jobs 3)

# The core, the tree and the logic from a supply ramp at 0 V through the first measure pass
# and code load; its figures go into doc/design_notes.rst.
powerup:
	tclsh tcl/powerup.tcl -corner $(CORNER)

# Bench model's block runs, then the core, the tree and the logic from lock through one
# standby entry and exit, at any corner (bench model runs the deck at tt only); its figures
# go into doc/standby.rst.
standby:
	tclsh tcl/smd_bench.tcl standby -corner $(CORNER)

# Lock transient of a settled run; C and F are the run's preset codes (preset_c, preset_f)
plots:
	PYTHONPATH=. $(PYTHON) scripts/plot_lock.py --corner $(CORNER) --c $(C) --f $(F)

# Fine stage linearity at the three corners; a planted fault runs it too.
check-fine:
	tclsh tcl/fine_check.tcl

# Tuning curves of the mirror line and the fine stage at tt, ss and ff into doc/tuning.png;
# run with -j6 to put the six decks side by side.
TUNING := $(foreach corner,tt ss ff,$(BUILD)/tuning/lines-$(corner).txt $(BUILD)/tuning/fine-$(corner).txt)
RUN ?= make tuning on commit $(shell git rev-parse --short HEAD)

tuning: $(TUNING)
	$(PYTHON) scripts/plot_tuning.py --dir $(BUILD)/tuning --run "$(RUN)" --out doc/tuning.png

$(BUILD)/tuning/lines-%.txt: $(BUILD)/levels.sp
	mkdir -p $(BUILD)/tuning
	tclsh tcl/runbench.tcl benches/lines.sp -corner $* -include $(BUILD)/levels.sp -dir $(BUILD)/tuning/lines-$* > $@.part
	mv $@.part $@

$(BUILD)/tuning/fine-%.txt:
	mkdir -p $(BUILD)/tuning
	tclsh tcl/runbench.tcl benches/fine.sp -corner $* -dir $(BUILD)/tuning/fine-$* > $@.part
	mv $@.part $@

$(BUILD)/levels.sp:
	tclsh tcl/make_levels.tcl $(BUILD)/levels.sp

# smd_ctrl through the ORFS flow for ASAP7 to a routed block, timed at the slow and fast corners
flow:
	bash flow/run.sh

# KLayout DRC with ORFS's deck of the routed logic and of ORFS's gcd through the stock flow,
# counted by rule side by side; outside CI
drc:
	bash flow/drc.sh

clean:
	rm -rf $(BUILD)
