# SMD deskew delay-locked loop

A deskew delay-locked loop for the compute tiles of a many-core accelerator, at
transistor level on the ASAP7 predictive 7 nm FinFET models at 0.7 V. Each tile's copy
aligns the end of its clock tree with the grid clock from 3.0 to 4.0 GHz, gives a
quarter-cycle clock, and relocks from standby within a few cycles. The loop is a
synchronous mirror delay (a measure line, a mirror line and a two-step edge detector)
followed by a fine bang-bang loop through a 16-load fine stage and a ring shifter.

```
ckin -> rx --ck_r--> pgen --p0--+--> mirror line (entry c) --> fine stage (f) --pm--> SR latch --cko--> [tree] --> tree end
                                |                                       |                                           |
                                |                                       +--> quadrature line: S1 --qp--> S2 --hp--+  rx (fb)
                                |                                            ^ recirculated once <----------------+   |
                                +--(one pulse a pass)--> replica --> measure line --taps--> edge detector --c         ckfb
                                     next p0 --> sampling clock buffer --> 32 samplers                               |
ck_r, ckfb --> sense-amplifier detector --> rtm (divide by 8, retiming, synchronisers) --> smd_ctrl (logic) --> codes
```

## Results

Figures at 4 GHz unless noted. "Schematic" is a transistor-level ngspice run of the
cells in cells/ at nominal devices; "model" is the phase-domain model (smd/model.py) with
the figures that the same bench measured at that corner. Each figure names the bench
that made it (`tclsh tcl/smd_bench.tcl BENCH -corner C`, or `signoff run`).

| figure | tt | ss | ff | limit | source |
|---|---|---|---|---|---|
| coarse code, 3.0 / 3.5 / 3.7 / 4.0 GHz | 16 / 12 / 11 / 9 | 8 / 5 / 5 / 3 | 26 / 20 / 19 / 16 | 2 to 30 | schematic, bench lines |
| coarse unit u (ps) | 11.982 | 17.233 | 8.656 | | schematic, output path runs of bench lines |
| fine step s (ps) | 1.1619 | 1.6197 | 0.8793 | | schematic, same |
| fine span (units) | 1.5515 | 1.5039 | 1.6253 | at least 1.25 | schematic, same |
| fixed path delay at c = 0, f = 0 (ps) | 130.95 | 175.14 | 102.48 | | schematic, same |
| fine code a fresh pass needs, 3.0 to 4.0 GHz | 6.47 to 9.65 | 5.54 to 15.07 | 3.78 to 11.50 | 1 to 15 (design review DR5) | schematic line and path runs of bench lines |
| largest glitch on ckdiv (% of supply) | 0.121 | 0.134 | 0.189 | 5 | schematic, whole rtm deck in bench lines |
| quadrature tap after trim, qp1 - T/4 (ps) | 1.372 | 1.231 | 0.529 | 5 | schematic, trim on transistors in bench quad |
| main clock duty after trim, quadrature clock on and off (%) | 51.441 | 51.710 | 50.644 | 47 to 53 | schematic, bench quad |
| quadrature tap over two mismatch seeds (20 mV delvtrand), worst (ps) | 2.100 | | | 5 | schematic, seeds 1 and 2 in bench mismatch |
| random jitter, ckin to tree end, 1 MHz to 2 GHz (ps rms) | | 0.5770 | | 1.0 at ss | estimate from kick sensitivities and .noise along the edge (schematic), bench noise |
| samplers' decision delay after sck (ps) | 4.3864 | 8.6003 | 5.0128 | | least delay that gives the codes of the 3.7 and 4.0 GHz passes, bench model |
| loop offset at the detector, both receivers (ps) | -0.267 | -0.454 | -0.255 | | schematic, offset bench in bench model |
| stby to pass latency (reference cycles) | 1.7042 to 2.58696 | 1.77008 to 2.6512 | 1.66252 to 2.54504 | at most 3 (design review R5) | schematic, rtm latency deck in bench model |
| relock error at cycle 8 (coarse units) | 0.7950 | 0.7313 | 0.5803 | 1 | model with this corner's bench figures, noiseless, worst over drift -2.5 to +2.5 units, entry f 0, 8, 16 and every ckdiv phase |
| relock error at cycle 350 (fine steps) | 1.1984 | 0.7803 | 0.8679 | 2 | same |
| cold lock (reference cycles) | 88 | 104 | 104 | 400 (stretch) | model, same figures, with 0.63 ps rms of line noise (the slow corner's jitter estimate as a bound) |
| settled run: settling cycles from 10 ps off lock, transistors and model | 40, 40 | 32, 32 | 40, 32 | | bench loop: schematic closed loop with the logic in d_cosim, in two halves; model from the same start |
| static phase error, dwell-weighted over the dither (ps) | 0.064 | 0.072 | 0.510 | 4 | schematic, same run (1 ps step; step error about 0.24 ps) |
| model against transistors: settling cycles, code move (%) | 0.00, 0.00 | 0.00, 0.00 | 20.00, 8.00 | 20, 20 | model and schematic, same run |
| core power in the dither (mW) | 0.4944 | 0.4123 | 0.5991 | 2.5 at tt | schematic, second half of the same run |
| lock held (two-run fallback) | 1 | 1 | 1 | 1 | bench loop: settling run to the lock flag, and the settled run's count and correction sign |
| settling run to the lock flag from 10 ps off lock (cycles) | 96 | 88 | 104 | | bench loop: RTL in Icarus around the model's core fitted to the corner's schematic runs |
| logic bench: failures, cases; reset test: unknown outputs | 0, 19; 0 | | | 0, at least 4; 0 | RTL in Icarus around the model's core (cocotb), typical plant |

All figures above are from one run: `signoff run signoff/smd.toml` in CI (.ci/run) on a
clean clone of commit c12e74e, 2026-12-21, with an empty HOME, which ran the benches side by
side on 8 cores in 38 minutes of wall time for the whole of .ci/run and ended SIGNOFF OPEN
with 18 of 24 rows passed; every row still open is a part of the flow and release work on the
pending list.

The core reaches a known state from reset alone. `make powerup` (schematic, 4 GHz) ramps the
supplies from 0 V with no preset on any node and releases reset two cycles later: at ff,
-40 C, 0.735 V and at ss, 125 C, 0.665 V it ran exactly one measure pass, which loaded the
line code of the corner (16 and 3), loaded every code the logic sent, and ended with the
core's c, f and quadrature codes equal to the logic's (design notes, Power-up from zero
volts). These two runs are not part of CI.

Bench loop runs the settled transistor run at every corner: the core, the real tree and the
logic in d_cosim from codes about 10 ps off lock, for the cycles that the model from the same
start needs to settle plus one vote, at a 1 ps step. It runs in two halves side by side, the
second started from the state that the model's votes give the logic, and fails unless the
first half ends in that state (design notes, Settled loop on transistors). The 2 ps step was
tried at each corner: it moved the static phase error by about 0.7 ps at tt and ss, and at ff
its line-code deck stopped, so the figures keep 1 ps, with about 0.24 ps of step error left. Lock is judged by the specification's two-run
fallback: the behavioural settling run must reach and hold the logic's lock flag, and the
settled transistor run must keep one tree-end edge a cycle and step the right way.

The fine code that a fresh pass needs at ss reaches 15.07 at 3.5 GHz, just above the design
review's window of 1 to 15 (DR5), since the output path benches reset their latch as the core
does. A fresh pass there still lands inside the fine line's 16 loads without a carry; the
margin is left to the margins work.

![Settled lock at tt](doc/lock_tt.png)

The plot (`make plots CORNER=tt C=10 F=8` after `make loop-settled CORNER=tt` on commit
c0432ab, schematic and model) shows the phase error and the code of the settled transistor
run, run whole, and of the phase-domain model from the same preset codes, against reference
cycle. doc/lock_ss.png and doc/lock_ff.png show the other corners from the same commit;
doc/noise_ss.png shows the random jitter estimate by node at ss (`scripts/plot_noise.py`,
from the table that bench model left at ss in the sign-off run on 56b72f2, before the output
path benches' latch repair moved the estimate from 0.59 to 0.58 ps).

Rows of the specification that are not met yet, and the parts not built yet, are listed
with their reasons in `signoff/pending`; `doc/design_notes.rst` records the attempts.

## Operating conditions

The reference clock runs from 3.0 to 4.0 GHz, the supply is 0.7 V within 5 % and the
temperature -40 to 125 C. The clock tree's insertion delay (cko to tree end) must lie
within 20 to 60 ps at tt. The datasheet (doc/datasheet.rst) gives the pins, the register
map, the standby sequence and the full operating conditions.

## Set-up and use

The machine needs ngspice 45 (with OSDI and d_cosim/ivlng), Icarus Verilog, Tcl, GNU time
(/usr/bin/time, which reports each run's CPU), Python 3.11 and the ASAP7 kit under
`$PDK_ROOT`. The Python packages (NumPy, pytest, matplotlib
and cocotb) are in `requirements.txt`, and `make` installs them. SciPy is not used: the
phase-domain model steps the loop one reference cycle at a time and needs no solver or
fit. The sign-off tool `signoff` must be on the path:
it judges every row of the specification, and only a last line of `SIGNOFF PASS` means
signed off (`SIGNOFF OPEN` means every failure is on the pending list).

- `make` installs the Python packages, builds the generated levels and the logic, and runs
  bench loop at tt (the settled closed loop on transistors, about 45 minutes).
- `make test` installs the Python packages, runs the pytest cases and
  `signoff run signoff/smd.toml`.

The sign-off run needs a machine with 8 cores to finish inside CI's time: its benches take
about 334 CPU-minutes, and signoff runs eight bench corners side by side, each loop bench
with its two halves on cores of their own. On 2 cores it would take well over CI's 120
minutes.
- `make logic` runs the logic bench alone (cocotb cases around the model's core and the
  Icarus reset test).

Longer runs are make targets, outside CI, with their results in the design notes:

- `make loop-settled CORNER=C` runs the settled loop on transistors from codes 10 ps off
  lock with the model from the same start, whole rather than in halves (about 45 minutes a
  corner; `STEP=2p` runs every deck at 2 ps), and `make plots CORNER=C C=c F=f` draws its
  lock transient (c and f are the run's preset codes).
- `make loop-full CORNER=C CYCLES=N` runs the loop on transistors for N reference cycles.
- `make loop-cost` compares the loop deck's CPU and errors at 1, 2 and 3 ps time steps.
- `make carry CORNER=C` runs the forced carries of design review DR6 and DR9.
- `make powerup CORNER=C` starts the core, the tree and the logic from a supply ramp at 0 V
  with no preset anywhere and runs through the first measure pass and code load.
- `make crossings` runs every block's shortest bench at the range crossings
  (doc/crossings.rst), and `make wire-study` reruns benches lines, quad, model and loop with
  every wire load doubled (doc/wire_load.rst).
- `make standby CORNER=C` runs bench model's block runs and the standby deck (one standby
  entry and exit on transistors) at any corner; bench model runs the deck at tt.
- `make check-fine` checks the fine stage's 16 steps at tt, ss and ff (each within half a
  mean step of the mean), and `make -j6 tuning` draws the tuning curves (doc/tuning.png).
- `make flow` takes smd_ctrl through the ORFS flow for ASAP7 to a routed block in build/flow and
  times it at the slow and fast corners (doc/flow.rst, about 10 minutes on two cores).

## Layout

| folder | contents |
|---|---|
| cells/ | leaf cells, one hand-written SPICE subcircuit a file |
| tcl/ | netlist generation (lines, quadrature line, replica, core, loop deck) and the bench script |
| benches/ | plain ngspice decks of the block benches |
| flow/ | ORFS configuration, SDC and scripts of the logic's flow bench |
| rtl/, sim/, tb/ | the logic (SystemVerilog), its d_cosim wrapper, the cocotb logic bench and settling run, and the Icarus reset test |
| smd/ | measurement code and the phase-domain model (Python) |
| tests/ | pytest cases; tests/cases holds inputs the project writes itself, tests/faults the planted faults |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | datasheet, core interfaces, standby, the logic and its sequences, the logic flow, design notes, design review |
