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
| coarse code, 3.0 / 3.5 / 3.7 / 4.0 GHz | 16 / 12 / 11 / 9 | 9 / 6 / 5 / 4 | 26 / 21 / 19 / 17 | 2 to 30 | schematic, bench model |
| coarse unit u (ps) | 11.96 | 17.25 | 8.70 | | schematic, output path runs of bench model |
| fine step s (ps) | 1.159 | 1.623 | 0.883 | | schematic, same |
| fine span (units) | 1.55 | 1.51 | 1.62 | at least 1.25 | schematic, same |
| fixed path delay at c = 0, f = 0 (ps) | 131.2 | 175.0 | 101.8 | | schematic, same |
| fine code a fresh pass needs, 3.0 to 4.0 GHz | 6.53 to 9.68 | 1.90 to 5.56 | 0.37 to 6.10 | 1 to 15 (design review DR5) | schematic line and path runs of bench model; ff at 4 GHz still below the window |
| quadrature tap after trim, qp1 - T/4 (ps) | 1.36 | 1.24 | 0.54 | 5 | schematic, trim on transistors in bench model, worse of the two dither codes |
| main clock duty after trim, quadrature clock on and off | 51.4 % | 51.7 % | 50.7 % | 47 to 53 % | schematic, same |
| trim search: votes, transistor runs | 6, 5 | 6, 5 | 6, 5 | | schematic, same |
| loop offset at the detector, both receivers (ps) | -0.91 | -2.65 | 0.06 | | schematic, offset bench in bench model |
| stby to pass latency (reference cycles) | 1.69 to 2.57 | 1.74 to 2.63 | 1.65 to 2.53 | at most 3 (design review R5) | schematic, rtm bench in bench model |
| largest glitch on ckdiv (% of supply) | 0.12 | 0.13 | 0.19 | 5 | schematic, same |
| relock error at cycle 8 (coarse units) | 0.62 | 0.45 | 0.77 | 1 | model with this corner's bench figures, noiseless, worst over drift -2.5 to +2.5 units, entry f 0, 8, 16 and every ckdiv phase |
| relock error at cycle 350 (fine steps) | 1.60 | 2.13 | 0.65 | 2 | same; ss missed, set by the loop offset |
| cold lock (reference cycles) | 96 | 88 | 104 | 400 (stretch) | model, same figures, quadrature trim included |
| logic bench: failures, cases; reset test: unknown outputs | 0, 16; 0 | | | 0, at least 4; 0 | RTL in Icarus around the model's core (cocotb), typical plant |
| lock held (two-run fallback) | 1 | 1 | 1 | 1 | bench loop |
| settling from 10 ps off lock (cycles) | 112 | 88 | 104 | | bench loop: RTL in Icarus around the model's core fitted to the corner's schematic runs |
| transistor run: error before the first step, after 18 cycles (ps) | 9.52, 0.62 | 6.57, -6.14 | 10.72, 3.56 | | bench loop: schematic closed loop, 18 reference cycles from the preset codes, logic in d_cosim |
| transistor run: code move, miscounts | -8 steps, 0 | -8 steps, 0 | -8 steps, 0 | right sign, 0 | same (two acquisition steps of 4) |
| core power near lock (mW) | 0.51 | 0.43 | 0.62 | 2.5 at tt | schematic, same run, core supply averaged over its last cycles |
| analysis time of the 5 ns transistor run (s) | 801 | 746 | 838 | | same run, single-threaded ngspice, seven benches side by side |

All figures are from one run: `signoff run signoff/smd.toml` in CI on a clean clone of
commit d71f39b, 2026-12-21, which ran benches model, loop and logic side by side in 28
minutes on 8 cores and ended SIGNOFF OPEN. Lock is judged by the specification's two-run
fallback, since the settled lock on transistors at every corner is not yet affordable in
CI: the settling run must lock and hold, and the transistor run must keep one tree-end
edge a cycle and step the code in the direction that removes the error. The relock and
cold-lock rows come from the phase-domain model run with the figures that the same bench
has just measured at that corner. The settled transistor lock at every corner, the static
phase error, the model comparison, the jitter estimate and the mismatch run are not
measured yet: see the pending list.

One longer run on transistors, by hand and before the rework of the logic, the tree and
the replica: `make loop-full CORNER=tt CYCLES=200` (2026-12-20, schematic, 6,116 s of CPU)
acquired from 11.9 ps one step a vote, borrowed from c at cycle 84 and then dithered
between fine codes 10 and 11 with a mean error of 1.81 ps over its last 48 cycles, no edge
missed (see the design notes).

![Lock transient at tt](doc/lock_tt.png)

The plot (`make plots` after the loop bench at tt by hand, `tclsh tcl/smd_bench.tcl loop`,
on 2026-12-20, before the rework) shows the phase error and fine code of the settling run
(behavioural core), of the 18-cycle transistor run and of the 200-cycle whole-lock run
(both schematic) against reference cycle.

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
  load doubled.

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
