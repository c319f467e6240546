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
cells in cells/ at nominal devices; "behavioural" is the logic in Icarus around a
behavioural core fitted to that corner's schematic runs. Each figure names the bench
that made it (`tclsh tcl/smd_bench.tcl BENCH -corner C`, or `signoff run`).

RESULTS_TABLE

Rows of the specification that are not met yet, and the parts not built yet, are listed
with their reasons in `signoff/pending`; `doc/design_notes.rst` records the attempts.

## Set-up and use

The machine needs ngspice 45 (with OSDI and d_cosim/ivlng), Icarus Verilog, Tcl, Python
3.11 with NumPy, and the ASAP7 kit under `$PDK_ROOT`. Python packages are in
`requirements.txt`; SciPy is not used. The sign-off tool `signoff` must be on the path:
it judges every row of the specification, and only a last line of `SIGNOFF PASS` means
signed off (`SIGNOFF OPEN` means every failure is on the pending list).

- `make` builds the generated levels and the logic, and runs the typical closed loop.
- `make test` runs the pytest cases and `signoff run signoff/smd.toml`.

Longer runs are make targets: `make loop-full CORNER=tt` runs the whole lock on
transistors (hours), and `make plots` draws the lock transient from the last loop run.

## Layout

| folder | contents |
|---|---|
| cells/ | leaf cells, one hand-written SPICE subcircuit a file |
| tcl/ | netlist generation (lines, quadrature line, replica, core, loop deck) and the bench script |
| benches/ | plain ngspice decks of the block benches |
| rtl/, sim/, tb/ | the logic (SystemVerilog), its d_cosim wrapper and its Icarus benches |
| smd/ | measurement code and the phase-domain model (Python) |
| tests/ | pytest cases; tests/cases holds inputs the project writes itself |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | core interfaces, design notes, design review |
