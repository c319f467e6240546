Core netlist and cell interfaces
================================

The core is a Tcl-generated level (`smd_core` in build/levels.sp, written by
tcl/netgen.tcl) built from the leaf cells in cells/. Each leaf cell is one file,
cells/NAME.sp, holding `.subckt NAME` and any helper subcircuits of that block, prefixed
with the block's name. Every cell ends its port list with `vdd vss`.

Conventions
-----------

- Devices are ASAP7 BSIM-CMG instances named `N...`, `nmos_lvt` and `pmos_lvt`,
  `l=20n`, sized by `nfin`. The reason for each size is a short comment after `$`.
- Every net that a cell drives carries `C... net vss {0.15f*kc}`. Input nets are loaded
  by their driver's wire capacitor. Any other resistor or capacitor scales by `kr` or `kc`.
- No `m=` on our own subcircuits. Repeat the instance.
- A standard clock or control input is one inverter gate, nmos nfin 2 and pmos nfin 2
  (the cell `gload` is exactly that load), unless the table below says otherwise.
- Decks holding the core fail their operating point, so benches start with `uic` and
  ignore edges before the reset is released.

Signal flow
-----------

ckin is received by rx into ck_r. pgen makes a pulse p0 (about 30 ps) on each rising
edge of ck_r while `run` is high. p0 enters the mirror line at the unit selected by the
coarse code c, travels c + 1 units to the line's output, passes the fine stage (16
switched gate loads set by the fine code) and becomes pm. pm sets the main SR latch
(cko, which drives the clock tree) and enters the quadrature line. The first hp pulse of
the quadrature line resets the main latch, so cko has a 50% duty.

A measure pass lets exactly one p0 through the pass gate of pgen as pr. pr runs through
the replica into the measure line. The next p0, buffered by sbuf into sck, clocks the 32
samplers of edet, which encodes the leading edge nearest the line input into c. The
measure line is entered through a cunit's entry gates, like the mirror, so the replica
carries only the last gate of the mirror entry (rinv) and code c enters the mirror at
unit c.

The sense-amplifier detector sapd compares ck_r with the received tree end ckfb. rtm
divides ck_r by 8 into ckdiv, retimes one decision per ckdiv into the logic, and
synchronises stby and upd.

Timing contract
---------------

Times are at the typical corner and 4 GHz (T = 250 ps), rounded from the schematic
block benches in benches/ run by hand at tt (`tclsh tcl/runbench.tcl`); the slow corner
is 1.3 to 1.45 times slower (bench model in the sign-off run on commit d71f39b: fixed
path delay 175.0 ps at ss against 131.2 ps at tt, coarse unit 17.25 ps against 11.96 ps).

.. list-table::
   :header-rows: 1

   * - signal
     - driven by
     - changes
     - note
   * - ck_r
     - rx
     - input clock, about 52% high (the receiver's falling edge is slower)
     - about 12 ps after ckin on the rising edge
   * - p0
     - pgen
     - rises about 20 ps after ck_r rises, 30 ps wide
     - only while run = 1
   * - pr
     - pgen
     - same as p0
     - only while pass = 1
   * - run, pass
     - rtm
     - on the falling edge of ck_r
     - stable while p0 is formed
   * - samp
     - rtm
     - on the rising edge of ck_r
     - high for the cycle after the pass cycle
   * - ldt
     - rtm
     - on the second rising edge of ck_r after the ckdiv edge
     - upd through one flop that loads only on that rise (meas_req alike)
   * - c, en0..en31, ovf
     - edet
     - on the falling edge of ck_r
     - p0 is low then, so no entry gate is open. After a pass the new c and ovf reach
       the logic half a cycle before pass_done rises, which can be about 0.3 ns before
       a ckdiv edge. The logic takes them into port registers and acts one edge later
   * - f (l0..l15)
     - freg
     - after the trailing edge of pm
     - the fine stage is empty then
   * - ckdiv
     - rtm
     - rising edge on a rising edge of ck_r
     - ck_r / 8, 50% duty
   * - pd_late
     - rtm
     - latched on the falling edge of ck_r in count 1, 2.5 cycles before ckdiv rises
     - held until the same count of the next period
   * - qd_late
     - rtm
     - latched on the falling edge of ck_r in count 2, 1.5 cycles before ckdiv rises
     - held until the same count of the next period
   * - pass_done, stby_sync
     - rtm
     - on a rising edge of ck_r, never the one that makes ckdiv (a change there waits one
       cycle in an output flop). pass_done is high from the end of samp until the next
       pass starts; a pass started by a standby exit can end at any phase of ckdiv
     - the logic takes both into port registers and acts one edge later

The logic's clock gates change no capture edge. In standby they stop every register but the
port registers of stby_sync and c_ovf, and the edge that leaves standby takes pass_done and
c again, so their port registers hold the same values on every edge that reads them.
Registers behind a gate launch and capture on the gated copy of the same ckdiv edge, and
the flow times them with the gate's delay in the tree.

A measure pass, in reference cycles n (pass), n+1 (sample), n+2:

1. pass rises on the falling edge of ck_r in cycle n-1; p0(n) passes as pr.
2. pass falls on the falling edge of ck_r in cycle n.
3. p0(n+1), buffered to sck, clocks the samplers; samp is high for cycle n+1.
4. On the falling edge of ck_r in cycle n+1, edet loads c from its encoder, or keeps c
   and sets ovf when no pulse is in the line.
5. After the trailing edge of pm in cycle n+1, freg loads f = 8 (l0..l7 on).
6. p0(n+2) is the first pulse through the new c.

Counts of the divider: ckdiv rises on a rise of ck_r (R0) that starts count 4, count 5
starts at R1, count 6 at R2 and so on to count 3 at R7, one cycle before the next ckdiv
rise. The main decision of p0(k) is ready in cycle k + 1 and the trim decision, clocked by
the pm of p0(k + 1), in cycle k + 2, so both votes of a ckdiv edge come from the pulse four
cycles before it. The first pulse with the codes of a ckdiv edge leaves three cycles after
it, so the votes of the next edge are fresh. Bench loop's settled runs, with the logic in
d_cosim, hold the transistor loop against the model at every corner (Design notes, section
Settled loop on transistors).

Code loads from the logic: the logic toggles upd with each new code set, and rtm
takes it into ldt on the second rise of ck_r after the ckdiv edge. Each code register keeps a follower flop of ldt and loads
exactly once when ldt differs from it (edet: c_set when c_ld = 1; freg: f_th; each
quadrature section: its code on its own second output pulse). In lock, the falling edge
of ck_r in a cycle comes after that cycle's p0 entered the mirror and before the
trailing edge of its pm, so new c and new f meet the same next pulse.

Leaf cells
----------

.. list-table::
   :header-rows: 1

   * - cell
     - ports (before vdd vss)
     - function
   * - gload
     - in
     - one standard clock input (dummy load)
   * - lbuf
     - in out
     - buffer from a logic output into the core
   * - rx
     - in out
     - non-inverting receiver, about 12 ps rising; its first stage fires on the lower half
       of a rising edge, so the delay hardly depends on the input edge (15-fin input)
   * - pgen
     - ck run pass p0 pr
     - p0 = pulse on rising ck while run; pr = p0 while pass
   * - tree
     - in out
     - clock-tree model, non-inverting buffer chain, about 55 ps
   * - srl
     - s r q
     - SR latch with output buffer; q rises after an s pulse, falls after an r pulse
   * - cunit
     - zbin p en zbout tap
     - eb = NAND(p, en); tap = NAND(zbin, eb); zbout = NAND(tap, vdd); zbin and zbout
       active low
   * - rinv
     - in out
     - the replica's copy of the mirror entry's last gate, from p0 to the fine stage
   * - tapload
     - in
     - dummy equal to one edet sampler data input
   * - pload
     - in
     - dummy equal to the p0 load (32 cunit p inputs and sbuf), with rinv on the same net
   * - sbuf
     - in out
     - sampling-clock buffer from p0 to the 32 samplers (sck)
   * - sload
     - in
     - dummy equal to the 32 sampler clock inputs
   * - edet
     - t0..t31 sck ckr samp ldt cld cs0..cs4 en0..en31 c0..c4 ovf
     - clocked sense-amplifier samplers behind four group footers, leading-edge encoder,
       c register, 5 to 32 decoder
   * - fstage
     - in l0..l15 out
     - in is active low (mirror output), out is pm; each l = 1 adds one load
   * - freg
     - pm samp ldt th0..th15 l0..l15
     - fine register, loads after pm's trailing edge
   * - sapd
     - clk d late
     - late = 1 when d was still low at the rising edge of clk
   * - rtm
     - ckr pdi qdi stby rstn meas_req run_req upd ckdiv pd_late qd_late run pass samp
       ldt stby_sync pass_done
     - divider, retiming, synchronisers, pass sequence
   * - qmerge, qreg, qsteer, qin
     - see the cells
     - quadrature line parts

Generated levels
----------------

- mline: 32 cunits, pulse from unit 0 towards unit 31. Unit 0 takes the replica output
  on p with en = 1 and zbin = vdd; the other units have p = 0 and en = 1. Tap j goes to
  edet input tj.
- rline (mirror): 32 cunits, pulse from the entry unit towards unit 0. Every unit takes
  p0 on p and en j from edet; unit 31 has zbin = vdd. Each tap carries a tapload so that
  both lines have the same unit delay. The output is unit 0's zbout (active low).
- replica: rx (with three gloads, as ck_r has), pgen (pass = 0, p0 loaded by pload),
  rinv, fstage with a fixed number of loads on (`replica_loads`, which centres the fine
  code of a fresh pass), srl reset by its own tree output, tree, sbuf loaded by sload.
- qline: two sections, each a merge stage with ten switched step loads on its output,
  16 entry-selected cunits and one output inverter; the pulse recirculates once. Ports `pm ldt qen qtrim qc0..qc7 hp1 ckq x`: hp1 resets
  the main latch, ckq is the quadrature clock (gated by qen), x is the trim latch level
  (set by the second hp when qtrim, reset by hp1) that the trim detector samples at pm.
- smd_core: all of the above, with ckfb loaded like ck_r, an lbuf on every input from
  the logic, and the core's own supply.
