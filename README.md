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
| coarse code, 3.0 / 3.5 / 3.7 / 4.0 GHz | 16 / 12 / 11 / 9 | 8 / 5 / 5 / 3 | 26 / 20 / 19 / 16 | 2 to 30 | schematic, bench model |
| coarse unit u (ps) | 11.99 | 17.28 | 8.68 | | schematic, output path runs of bench model |
| fine step s (ps) | 1.162 | 1.625 | 0.878 | | schematic, same |
| fine span (units) | 1.55 | 1.50 | 1.62 | at least 1.25 | schematic, same |
| fixed path delay at c = 0, f = 0 (ps) | 131.1 | 175.2 | 102.4 | | schematic, same |
| fine code a fresh pass needs, 3.0 to 4.0 GHz | 6.27 to 9.47 | 5.36 to 14.87 | 3.50 to 11.21 | 1 to 15 (design review DR5) | schematic line and path runs of bench model |
| samplers' decision delay after sck that gives all four codes (ps) | 4.07 | 8.05 | 4.87 | | least delay consistent with the four line runs of bench model |
| quadrature tap after trim, qp1 - T/4 (ps) | 1.37 | 1.23 | 0.53 | 5 | schematic, trim on transistors in bench model |
| the same over two mismatch seeds (20 mV delvtrand), worst (ps) | 2.10 | | | 5 | schematic, mismatch seeds 1 and 2 in bench model |
| main clock duty after trim, quadrature clock on and off | 51.4 % | 51.7 % | 50.6 % | 47 to 53 % | schematic, trim on transistors in bench model |
| loop offset at the detector, both receivers (ps) | -0.27 | -0.45 | -0.26 | | schematic, offset bench in bench model |
| random jitter, ckin to tree end, 1 MHz to 2 GHz (ps rms) | | 0.59 | | 1.0 at ss | estimate from kick sensitivities and .noise along the edge (schematic), bench model |
| stby to pass latency (reference cycles) | 1.70 to 2.59 | 1.77 to 2.65 | 1.66 to 2.55 | at most 3 (design review R5) | schematic, rtm bench in bench model |
| largest glitch on ckdiv (% of supply) | 0.12 | 0.13 | 0.19 | 5 | schematic, same |
| relock error at cycle 8 (coarse units) | 0.80 | 0.73 | 0.42 | 1 | model with this corner's bench figures, noiseless, worst over drift -2.5 to +2.5 units, entry f 0, 8, 16 and every ckdiv phase |
| relock error at cycle 350 (fine steps) | 1.21 | 0.78 | 0.85 | 2 | same |
| cold lock (reference cycles) | 88 | 104 | 104 | 400 (stretch) | model, same figures, with the jitter estimate as line noise |
| logic bench: failures, cases; reset test: unknown outputs | 0, 16; 0 | | | 0, at least 4; 0 | RTL in Icarus around the model's core (cocotb), typical plant |
| lock held (two-run fallback) | 1 | 1 | 1 | 1 | bench loop |
| settling run to the lock flag from 10 ps off lock (cycles) | 112 | 88 | 128 | | bench loop: RTL in Icarus around the model's core fitted to the corner's schematic runs |
| transistor run: error before the first step, after 12 cycles (ps) | 10.30, 5.58 | 8.92, 2.29 | 9.49, 5.85 | | bench loop: schematic closed loop, logic in d_cosim |
| transistor run: code move, miscounts | -4 steps, 0 | -4 steps, 0 | -4 steps, 0 | right sign, 0 | same |
| core power near lock (mW) | 0.49 | 0.41 | 0.60 | 2.5 at tt | schematic, same run |
| CPU of the 3.5 ns transistor run (s) | 687 | 622 | 708 | | same run, single-threaded ngspice |

All figures above are from one run: `signoff run signoff/smd.toml` in CI (.ci/run) on a
clean clone of commit ec84adb, 2026-12-21, with an empty HOME, which ran benches model, loop
and logic side by side in 40 minutes on 8 cores, used 176 CPU-minutes and ended SIGNOFF OPEN
with 15 of 24 rows passed. Lock in CI is judged by the specification's two-run fallback: the
settling run must lock and hold, and the transistor run (12 reference cycles) must keep one
tree-end edge a cycle and step the code in the direction that removes the error.

The settled loop on transistors costs 4,000 to 4,800 CPU-seconds a corner, more than CI can
spend, so it is a make target. Its runs by hand (`make loop-settled CORNER=C`, 2026-12-21,
on commit c38ec51, whose cells are those of the CI run above, schematic):

| figure | tt | ss | ff | limit |
|---|---|---|---|---|
| settling cycles from 10 ps off lock (first code change to the final dither span) | 32 | 32 | 32 | |
| static phase error, dwell-weighted over the dither (ps) | 0.05 | 0.07 | 0.51 | 4 |
| model against transistors: settling cycles, code move (%) | 0.0, 0.0 | 0.0, 0.0 | 0.0, 0.0 | 20, 20 |
| core power near lock (mW) | 0.49 | 0.41 | 0.62 | 2.5 at tt |
| run length (reference cycles), CPU of the whole run (s) | 88, 4,510 | 88, 4,002 | 88, 4,809 | |

These three rows stay on the pending list because CI does not measure them.

![Settled lock at tt](doc/lock_tt.png)

The plot (`make plots CORNER=tt C=10 F=8` after the settled run at tt above) shows the
phase error and the code of the settled transistor run (schematic) and of the phase-domain
model from the same preset codes, against reference cycle. The one-cycle dip of the
transistor code at the borrow is the code read between the c and f register loads, not a
pulse: the error of that cycle does not move. doc/lock_ss.png and doc/lock_ff.png show the
other corners; doc/noise_ss.png shows the random jitter estimate by node at ss
(`scripts/plot_noise.py`, from the table that bench model left at ss in the sign-off run
on 56b72f2).

Rows of the specification that are not met yet, and the parts not built yet, are listed
with their reasons in `signoff/pending`; `doc/design_notes.rst` records the attempts.

## Operating conditions

| condition | value |
|---|---|
| reference clock | 3.0 to 4.0 GHz, 50 % duty, about 15 ps edges through 100 ohm |
| supply, temperature | 0.7 V +- 5 %, -40 to 125 C |
| clock-tree insertion delay (cko to tree end, mean of rise and fall) | 20 to 60 ps at tt, which is at most 80 ps at ss and at least 15.5 ps at ff, with a tree-end edge (20 to 80 %) no slower than 9 ps at tt |
| standby pulse (stby high) | at least 16 reference cycles (two divided-clock periods), so that the logic sees it |
| tree model used in the benches | 53.0 / 71.2 / 41.4 ps at tt / ss / ff, four levels of fanout 5 and 24 leaf flops |

The insertion delay window keeps the coarse code inside 3 to 29 from 3.0 to 4.0 GHz, one
unit inside the specification's 2 to 30 at each end. A slower tree-end edge adds about
0.4 ps of receiver delay a ps of edge, which the window must absorb.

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
  the typical closed loop.
- `make test` installs the Python packages, runs the pytest cases and
  `signoff run signoff/smd.toml`.
- `make logic` runs the logic bench alone (cocotb cases around the model's core and the
  Icarus reset test).

Longer runs are make targets, outside CI, with their results in the design notes:

- `make loop-settled CORNER=C` runs the settled loop on transistors from codes 10 ps off
  lock with the model from the same start (about an hour a corner), and `make plots
  CORNER=C C=c F=f` draws its lock transient (c and f are the run's preset codes).
- `make loop-full CORNER=C CYCLES=N` runs the loop on transistors for N reference cycles.
- `make loop-cost` compares the loop deck's CPU and errors at 1, 2 and 3 ps time steps.
- `make carry CORNER=C` runs the forced carries of design review DR6 and DR9.
- `make crossings` runs every block's shortest bench at the range crossings
  (doc/crossings.rst), and `make wire-study` reruns benches model and loop with every wire
  load doubled (doc/wire_load.rst).

## Layout

| folder | contents |
|---|---|
| cells/ | leaf cells, one hand-written SPICE subcircuit a file |
| tcl/ | netlist generation (lines, quadrature line, replica, core, loop deck) and the bench script |
| benches/ | plain ngspice decks of the block benches |
| rtl/, sim/, tb/ | the logic (SystemVerilog), its d_cosim wrapper, the cocotb logic bench and settling run, and the Icarus reset test |
| smd/ | measurement code and the phase-domain model (Python) |
| tests/ | pytest cases; tests/cases holds inputs the project writes itself |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | core interfaces, the logic and its register map, design notes, design review |
