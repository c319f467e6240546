rtm retiming: divider, decision capture, measure pass, standby and code-load synchronisers
.param tck=250p
.param tedge=15p
.param tend={113*tck}
.csparam tck={tck}
.csparam tend={tend}

vdd vdd 0 {vdd}
vddr vddr 0 {vdd}
vss vss 0 0
vhalf half 0 {vdd/2}

.subckt rtmtb_drv in out vdd vss
Np1 mid in vdd vdd pmos_lvt l=20n nfin=2       $ standard input behind the source resistor
Nn1 mid in vss vss nmos_lvt l=20n nfin=2       $ standard input behind the source resistor
Np2 out mid vdd vdd pmos_lvt l=20n nfin=2      $ logic-buffer strength
Nn2 out mid vss vss nmos_lvt l=20n nfin=2      $ logic-buffer strength
Cmid mid vss {0.15f*kc}
Cout out vss {0.15f*kc}
.ends

* CLOCK
* The source rises at (k + 1/2) tck. rx drives rtm, pgen and two more inputs.
vck cks 0 pulse(0 {vdd} {tck/2} {tedge} {tedge} {tck/2-tedge} {tck})
rck cks ckin {100*kr}
Cckin ckin vss {0.15f*kc}
xrx ckin ckr vdd vss rx
xckl1 ckr vdd vss gload
xckl2 ckr vdd vss gload

* DECISIONS
* pdi moves 25 ps after the source edge (one cycle in three high), qdi late in the cycle
* (two in five), so a capture one cycle off is caught within a few divided periods.
vpd pds 0 pulse(0 {vdd} {tck/2+25p} {tedge} {tedge} {tck-tedge} {3*tck})
vqd qds 0 pulse(0 {vdd} {1.3*tck} {tedge} {tedge} {2*tck-tedge} {5*tck})

* CONTROLS
* Two measure requests, one upd toggle each way and a run_req drop. The source rises at
* 11.5 tck for the first ckdiv edge and every 8 tck after it. Each request and run_req edge
* follows one of those edges by 0.3 tck (early, about 20 ps after ckdiv) or 1.8 tck (late,
* about 400 ps after ckdiv). The four standby exits fall just after the sampling edge (0.12
* and 0.09 tck after the source edge) and just before it (0.12 and 0.03 tck before), two while
* ckdiv is high, one while it is low and one at its rising edge. run_req comes back high just
* before the third standby entry, so run is high for one cycle before that entry takes it.
vrst rsts 0 pwl(0 0 {8.8*tck} 0 {8.8*tck+tedge} {vdd})
vmr mrs 0 pwl(0 0 {13.3*tck} 0 {13.3*tck+tedge} {vdd} {19.8*tck} {vdd} {19.8*tck+tedge} 0
+ {27.8*tck} 0 {27.8*tck+tedge} {vdd} {35.8*tck} {vdd} {35.8*tck+tedge} 0)
vsb sbs 0 pwl(0 0 {38.8*tck} 0 {38.8*tck+tedge} {vdd} {54.62*tck} {vdd} {54.62*tck+tedge} 0
+ {70.8*tck} 0 {70.8*tck+tedge} {vdd} {78.38*tck} {vdd} {78.38*tck+tedge} 0
+ {93.8*tck} 0 {93.8*tck+tedge} {vdd} {97.59*tck} {vdd} {97.59*tck+tedge} 0
+ {103.8*tck} 0 {103.8*tck+tedge} {vdd} {107.47*tck} {vdd} {107.47*tck+tedge} 0)
vrr rrs 0 pwl(0 {vdd} {85.3*tck} {vdd} {85.3*tck+tedge} 0 {91.8*tck} 0 {91.8*tck+tedge} {vdd})

rpd pds pda {100*kr}
rqd qds qda {100*kr}
rrst rsts rsta {100*kr}
rmr mrs mra {100*kr}
rsb sbs sba {100*kr}
rrr rrs rra {100*kr}
Cpda pda vss {0.15f*kc}
Cqda qda vss {0.15f*kc}
Crsta rsta vss {0.15f*kc}
Cmra mra vss {0.15f*kc}
Csba sba vss {0.15f*kc}
Crra rra vss {0.15f*kc}
xdpd pda pdi vdd vss rtmtb_drv
xdqd qda qdi vdd vss rtmtb_drv
xdrst rsta rstn vdd vss rtmtb_drv
xdmr mra meas_req vdd vss rtmtb_drv
xdsb sba stby vdd vss rtmtb_drv
xdrr rra run_req vdd vss rtmtb_drv

* LOGIC
* ckdiv enters the logic through its bridge, as in the core. The toggle stands in for the
* logic's upd register: it moves on each rising ckdiv edge taken while the request is high,
* rising 400 ps after its edge (the routed logic's arrival at the slow corner) and falling
* 20 ps after the next, and an lbuf carries upd into rtm.
vuq uqs 0 pwl(0 0 {17.5*tck} 0 {17.5*tck+tedge} {vdd} {21.5*tck} {vdd} {21.5*tck+tedge} 0
+ {25.5*tck} 0 {25.5*tck+tedge} {vdd} {29.5*tck} {vdd} {29.5*tck+tedge} 0)
alogin [ckdiv uqs] [dckdiv dupq] to_logic
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
aupd dupq dckdiv null null dupd null logic_upd
.model logic_upd d_tff clk_delay=1p rise_delay=399p fall_delay=19p ic=0
alogout [dupd] [updl] to_core
.model to_core dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=15p t_fall=15p
Cupdl updl vss {0.15f*kc}
xbupd updl upd vdd vss lbuf

* DEVICE UNDER TEST
xrtm ckr pdi qdi stby rstn meas_req run_req upd ckdiv pd_late qd_late run pass samp ldt stby_sync pass_done vddr vss rtm

* LOADS
* pgen takes run and pass. samp goes to edet and freg, ldt to edet, freg and both quadrature
* sections, and the other outputs to the logic.
xpg ckr run pass p0 pr vdd vss pgen
xp0l1 p0 vdd vss gload
xp0l2 p0 vdd vss gload
xp0l3 p0 vdd vss gload
xp0l4 p0 vdd vss gload
xprl pr vdd vss gload
xlck ckdiv vdd vss gload
xlpd pd_late vdd vss gload
xlqd qd_late vdd vss gload
xlsa1 samp vdd vss gload
xlsa2 samp vdd vss gload
xlld1 ldt vdd vss gload
xlld2 ldt vdd vss gload
xlld3 ldt vdd vss gload
xlld4 ldt vdd vss gload
xlss stby_sync vdd vss gload
xlpa pass_done vdd vss gload

.options method=trap
* The run starts from zero node voltages because the operating point does not converge at the
* slow and cold crossing. Reset and the synchronisers settle within the first eight cycles.
* At a 2.5 ps step the divider stops dividing at ff, so the deck keeps 1 ps.
.tran 1p {tend} 0 1p uic

.control
run
define frac(x) x - floor(x)
define outside(x, lo, hi) (x lt lo) or (x gt hi)
let fail = 0
let vh = v(half)[0]

* CLOCK REFERENCE
meas tran ckr_rise when v(ckr)=v(half) rise=4
meas tran ckr_fall when v(ckr)=v(half) fall=4
meas tran pdi_at when v(pdi)=v(half) rise=3
let pdi_delay_ps = frac((pdi_at - ckr_rise)/tck)*tck*1e12

* RESET
let t1 = 3*tck
let t2 = 8.7*tck
meas tran reset_run max v(run) from=$&t1 to=$&t2
meas tran reset_pass max v(pass) from=$&t1 to=$&t2
meas tran reset_samp max v(samp) from=$&t1 to=$&t2
meas tran reset_done max v(pass_done) from=$&t1 to=$&t2
meas tran reset_ckdiv max v(ckdiv) from=$&t1 to=$&t2
if reset_run gt vh
  let fail = fail + 1
  echo "rtm check missed: run during reset"
end
if reset_pass gt vh
  let fail = fail + 1
  echo "rtm check missed: pass during reset"
end
if reset_samp gt vh
  let fail = fail + 1
  echo "rtm check missed: samp during reset"
end
if reset_done gt vh
  let fail = fail + 1
  echo "rtm check missed: pass_done during reset"
end
if reset_ckdiv gt vh
  let fail = fail + 1
  echo "rtm check missed: ckdiv during reset"
end

* DIVIDER AND CAPTURE
* Every ckdiv rising edge: period, edge after ckr, pd_late taken at the falling edge in count 1
* (2.5 cycles before the edge) and qd_late at the one in count 2 (1.5 cycles before). Each
* latch output must stay on the level taken from 0.4 cycle after its closing edge to the
* opening in the same count of the next period, 7.5 cycles later, so it can move only in its
* own count. Each gate must stay low over the same span, which starts once the gate has fallen
* and ends at the next opening.
let t1 = 2*tck
meas tran t_rel when v(rstn)=v(half) rise=1 td=$&t1
meas tran div_fall when v(ckdiv)=v(half) fall=2 td=$&t_rel
let captures = 0
let gate_max = 0
let ckdiv_period_max = 0
let ckdiv_period_min = 1
let i = 1
while i le 9
  meas tran t_div when v(ckdiv)=v(half) rise=$&i td=$&t_rel
  let ph = frac((t_div - ckr_rise)/tck)
  if outside(ph, 0.01, 0.3)
    let fail = fail + 1
    echo "rtm check missed: ckdiv edge $&i not just after ckr rises"
  end
  if i eq 1
    let ckdiv_delay_ps = ph*tck*1e12
  end
  if i gt 1
    let period = t_div - t_prev
    let ckdiv_period_max = (period gt ckdiv_period_max)*period + (period le ckdiv_period_max)*ckdiv_period_max
    let ckdiv_period_min = (period lt ckdiv_period_min)*period + (period ge ckdiv_period_min)*ckdiv_period_min
    if outside(period/tck, 7.99, 8.01)
      let fail = fail + 1
      echo "rtm check missed: ckdiv period before edge $&i"
    end
  end
  if i eq 2
    let t_div2 = t_div
  end
  if i eq 3
    let ckdiv_period_ps = (t_div - t_div2)*1e12
    let ckdiv_duty = (div_fall - t_div2)/(t_div - t_div2)
  end
  let t_fall = t_div - frac((t_div - ckr_fall)/tck)*tck
  let t_close_p = t_fall - 2*tck
  let t_close_q = t_fall - tck
  if i eq 2
    let xpc_close_to_ckdiv_ps = (t_div - t_close_p)*1e12
    let xqc_close_to_ckdiv_ps = (t_div - t_close_q)*1e12
    let t1 = t_close_p - 0.2*tck
    meas tran gp_fall when v(xrtm.gp)=v(half) fall=1 td=$&t1
    let t1 = t_close_q - 0.2*tck
    meas tran gq_fall when v(xrtm.gq)=v(half) fall=1 td=$&t1
    let gp_close_to_ckdiv_ps = (t_div - gp_fall)*1e12
    let gq_close_to_ckdiv_ps = (t_div - gq_fall)*1e12
  end
  let t_dec = t_close_p - 30p
  meas tran pd_want find v(pdi) at=$&t_dec
  let t_dec = t_close_q - 30p
  meas tran qd_want find v(qdi) at=$&t_dec
  let t1 = t_close_p + 0.4*tck
  let t2 = t_close_p + 7.4*tck
  meas tran pd_min min v(pd_late) from=$&t1 to=$&t2
  meas tran pd_max max v(pd_late) from=$&t1 to=$&t2
  meas tran gp_max max v(xrtm.gp) from=$&t1 to=$&t2
  let t1 = t_close_q + 0.4*tck
  let t2 = t_close_q + 7.4*tck
  meas tran qd_min min v(qd_late) from=$&t1 to=$&t2
  meas tran qd_max max v(qd_late) from=$&t1 to=$&t2
  meas tran gq_max max v(xrtm.gq) from=$&t1 to=$&t2
  if ((pd_want gt vh) and (pd_min lt vh)) or ((pd_want le vh) and (pd_max gt vh))
    let fail = fail + 1
    echo "rtm check missed: pd_late taken or held wrong for ckdiv edge $&i"
  end
  if ((qd_want gt vh) and (qd_min lt vh)) or ((qd_want le vh) and (qd_max gt vh))
    let fail = fail + 1
    echo "rtm check missed: qd_late taken or held wrong for ckdiv edge $&i"
  end
  let gate_max = (gp_max gt gate_max)*gp_max + (gp_max le gate_max)*gate_max
  let gate_max = (gq_max gt gate_max)*gq_max + (gq_max le gate_max)*gate_max
  let captures = captures + 1
  let t_prev = t_div
  let i = i + 1
end
* A latch switch starts to conduct near a third of the supply, so a gate bump of a tenth of it
* leaves the closed latch with margin.
let gate_glitch_pct = 100*gate_max/v(vddr)[0]
if gate_glitch_pct ge 10
  let fail = fail + 1
  echo "rtm check missed: capture gate glitch"
end
if outside(ckdiv_duty, 0.48, 0.52)
  let fail = fail + 1
  echo "rtm check missed: ckdiv duty"
end

* CKDIV GLITCH
* Every level from reset to the end of the run, less 0.1 tck on either side of each 50 %
* crossing. Each edge must come a half period after the one before, so that a glitch through
* mid-swing or a missing edge fails the bench rather than shifting the levels.
let window = 0.1*tck
let glitch_max = 0
let t_level = t_rel
let level_high = 0
let n_rise = 0
let n_fall = 0
let scanning = 1
while scanning
  if (n_rise gt 0) and (t_level + 4.05*tck gt tend)
    let t_next = tend + window
    let scanning = 0
  else
    if level_high
      let n_fall = n_fall + 1
      meas tran t_next when v(ckdiv)=v(half) fall=$&n_fall td=$&t_rel
    else
      let n_rise = n_rise + 1
      meas tran t_next when v(ckdiv)=v(half) rise=$&n_rise td=$&t_rel
    end
    * A failed meas keeps its old value, so a missing edge would never end the scan.
    if t_next le t_level
      let fail = fail + 1
      echo "rtm check missed: ckdiv edge $&n_rise $&n_fall missing in the glitch scan"
      let t_next = tend + window
      let scanning = 0
    end
    if scanning and (n_rise gt 1) and outside((t_next - t_level)/tck, 3.95, 4.05)
      let fail = fail + 1
      echo "rtm check missed: ckdiv edge $&n_rise $&n_fall for the glitch scan"
    end
  end
  let t1 = t_level + window
  let t2 = t_next - window
  if t2 gt t1
    if level_high
      meas tran g_level min v(ckdiv) from=$&t1 to=$&t2
      let g_size = v(vddr)[0] - g_level
    else
      meas tran g_level max v(ckdiv) from=$&t1 to=$&t2
      let g_size = g_level
    end
    let glitch_max = (g_size gt glitch_max)*g_size + (g_size le glitch_max)*glitch_max
  end
  let t_level = t_next
  let level_high = 1 - level_high
end
if n_rise lt 10
  let fail = fail + 1
  echo "rtm check missed: too few ckdiv edges for the glitch scan"
end
let ckdiv_glitch_pct = 100*glitch_max/v(vddr)[0]
if ckdiv_glitch_pct ge 5
  let fail = fail + 1
  echo "rtm check missed: ckdiv glitch"
end

* MEASURE PASSES AND STANDBY EXITS
* Cases 0 and 1 start from meas_req (case 0 follows reset, so pass_done has no falling edge),
* cases 2 to 5 from stby falling. A pass starts on the falling edge after the second rise of
* ck_r that follows the ckdiv edge launching meas_req.
meas tran start0 when v(meas_req)=v(half) rise=1 td=$&t_rel
meas tran start1 when v(meas_req)=v(half) rise=2 td=$&t_rel
meas tran start2 when v(stby)=v(half) fall=1 td=$&t_rel
meas tran start3 when v(stby)=v(half) fall=2 td=$&t_rel
meas tran start4 when v(stby)=v(half) fall=3 td=$&t_rel
meas tran start5 when v(stby)=v(half) fall=4 td=$&t_rel
let starts = vector(6)
let starts[0] = start0
let starts[1] = start1
let starts[2] = start2
let starts[3] = start3
let starts[4] = start4
let starts[5] = start5
let pass_width_max = 1
let samp_width_max = 1
let stby_to_run_cycles_min = 100
let stby_to_run_cycles_max = 0
let stby_to_pass_cycles_min = 100
let stby_to_pass_cycles_max = 0
let stby_to_samp_end_cycles_min = 100
let stby_to_samp_end_cycles_max = 0
let j = 0
while j le 5
  let t0 = starts[j]
  meas tran p_rise when v(pass)=v(half) rise=1 td=$&t0
  meas tran p_fall when v(pass)=v(half) fall=1 td=$&t0
  meas tran s_rise when v(samp)=v(half) rise=1 td=$&t0
  meas tran s_fall when v(samp)=v(half) fall=1 td=$&t0
  meas tran d_rise when v(xrtm.done)=v(half) rise=1 td=$&t0
  meas tran o_rise when v(pass_done)=v(half) rise=1 td=$&t0
  let width = (p_fall - p_rise)/tck
  let pass_width_max = (abs(width - 1) gt abs(pass_width_max - 1))*width + (abs(width - 1) le abs(pass_width_max - 1))*pass_width_max
  if outside(width, 0.97, 1.03)
    let fail = fail + 1
    echo "rtm check missed: pass width, case $&j"
  end
  if outside(frac((p_rise - ckr_fall)/tck), 0, 0.35) or outside(frac((p_fall - ckr_fall)/tck), 0, 0.35)
    let fail = fail + 1
    echo "rtm check missed: pass not on a falling edge, case $&j"
  end
  if outside((s_rise - p_rise)/tck, 1.3, 1.7) or outside(frac((s_rise - ckr_rise)/tck), 0, 0.35)
    let fail = fail + 1
    echo "rtm check missed: samp start, case $&j"
  end
  let width = (s_fall - s_rise)/tck
  let samp_width_max = (abs(width - 1) gt abs(samp_width_max - 1))*width + (abs(width - 1) le abs(samp_width_max - 1))*samp_width_max
  if outside(width, 0.97, 1.03)
    let fail = fail + 1
    echo "rtm check missed: samp width, case $&j"
  end
  if outside((d_rise - s_fall)/tck, -0.05, 0.15)
    let fail = fail + 1
    echo "rtm check missed: pass_done rise, case $&j"
  end
  * done rises just after a rise and falls just after a fall; the output flop follows on the
  * next rise, or one later when that rise makes ckdiv, and never within half a cycle after
  * a ckdiv rise
  let t1 = o_rise - 8*tck + 1e-12
  meas tran t_cd when v(ckdiv)=v(half) rise=1 td=$&t1
  if outside((o_rise - d_rise)/tck, 0.5, 2.35) or (o_rise - t_cd)/tck lt 0.5
    let fail = fail + 1
    echo "rtm check missed: pass_done output rise, case $&j"
  end
  if j gt 0
    meas tran d_fall when v(xrtm.done)=v(half) fall=1 td=$&t0
    meas tran o_fall when v(pass_done)=v(half) fall=1 td=$&t0
    if outside((d_fall - p_rise)/tck, -0.05, 0.2)
      let fail = fail + 1
      echo "rtm check missed: pass_done fall, case $&j"
    end
    let t1 = o_fall - 8*tck + 1e-12
    meas tran t_cd when v(ckdiv)=v(half) rise=1 td=$&t1
    if outside((o_fall - d_fall)/tck, 0.3, 2.35) or (o_fall - t_cd)/tck lt 0.5
      let fail = fail + 1
      echo "rtm check missed: pass_done output fall, case $&j"
    end
  end

  * exactly one pr
  let t1 = p_rise - 2*tck
  let t2 = p_rise + tck
  let t3 = p_rise + 4*tck
  meas tran pr_before max v(pr) from=$&t1 to=$&p_rise
  meas tran pr_during max v(pr) from=$&p_rise to=$&t2
  meas tran pr_after max v(pr) from=$&t2 to=$&t3
  if (pr_before gt vh) or (pr_during lt vh) or (pr_after gt vh)
    let fail = fail + 1
    echo "rtm check missed: not exactly one pr, case $&j"
  end

  if j le 1
    let t1 = t0 - 4*tck
    meas tran t_src when v(ckdiv)=v(half) rise=1 td=$&t1
    if outside((p_rise - t_src)/tck, 2.2, 2.8)
      let fail = fail + 1
      echo "rtm check missed: pass not on the fall after the second rise, case $&j"
    end
  end
  if j eq 1
    let meas_to_pass_cycles = (p_rise - t0)/tck
    let pass_delay_ps = frac((p_rise - ckr_fall)/tck)*tck*1e12
    let samp_delay_ps = frac((s_rise - ckr_rise)/tck)*tck*1e12
  end
  if j ge 2
    meas tran r_rise when v(run)=v(half) rise=1 td=$&t0
    if abs(r_rise - p_rise) gt 0.1*tck
      let fail = fail + 1
      echo "rtm check missed: run and pass apart at standby exit, case $&j"
    end
    let run_cycles = (r_rise - t0)/tck
    let pass_cycles = (p_rise - t0)/tck
    let samp_cycles = (s_fall - t0)/tck
    let stby_to_run_cycles_min = (run_cycles lt stby_to_run_cycles_min)*run_cycles + (run_cycles ge stby_to_run_cycles_min)*stby_to_run_cycles_min
    let stby_to_run_cycles_max = (run_cycles gt stby_to_run_cycles_max)*run_cycles + (run_cycles le stby_to_run_cycles_max)*stby_to_run_cycles_max
    let stby_to_pass_cycles_min = (pass_cycles lt stby_to_pass_cycles_min)*pass_cycles + (pass_cycles ge stby_to_pass_cycles_min)*stby_to_pass_cycles_min
    let stby_to_pass_cycles_max = (pass_cycles gt stby_to_pass_cycles_max)*pass_cycles + (pass_cycles le stby_to_pass_cycles_max)*stby_to_pass_cycles_max
    let stby_to_samp_end_cycles_min = (samp_cycles lt stby_to_samp_end_cycles_min)*samp_cycles + (samp_cycles ge stby_to_samp_end_cycles_min)*stby_to_samp_end_cycles_min
    let stby_to_samp_end_cycles_max = (samp_cycles gt stby_to_samp_end_cycles_max)*samp_cycles + (samp_cycles le stby_to_samp_end_cycles_max)*stby_to_samp_end_cycles_max
  end
  let j = j + 1
end

* A caught exit and a missed one differ by most of a cycle. A spread under half a cycle
* means every exit fell on one side of the sampling edge.
if stby_to_pass_cycles_max - stby_to_pass_cycles_min lt 0.5
  let fail = fail + 1
  echo "rtm check missed: standby exit phases do not bracket the sampling edge"
end
if stby_to_pass_cycles_max gt 3
  let fail = fail + 1
  echo "rtm check missed: pass starts later than cycle 3 after stby falls"
end

* STANDBY ENTRY
* ss rises after the second flop, run falls on the next falling edge and p0 stops. The
* stby_sync output follows ss on the next rise that does not make ckdiv.
meas tran e0 when v(stby)=v(half) rise=1 td=$&t_rel
meas tran e1 when v(stby)=v(half) rise=2 td=$&t_rel
meas tran e2 when v(stby)=v(half) rise=3 td=$&t_rel
meas tran e3 when v(stby)=v(half) rise=4 td=$&t_rel
let entries = vector(4)
let entries[0] = e0
let entries[1] = e1
let entries[2] = e2
let entries[3] = e3
let stby_sync_cycles_max = 0
let j = 0
while j le 3
  let t0 = entries[j]
  let t_exit = starts[j+2]
  meas tran ss_rise when v(xrtm.ss)=v(half) rise=1 td=$&t0
  meas tran so_rise when v(stby_sync)=v(half) rise=1 td=$&t0
  meas tran r_fall when v(run)=v(half) fall=1 td=$&t0
  let cycles = (ss_rise - t0)/tck
  let run_delay_ps = frac((r_fall - ckr_fall)/tck)*tck*1e12
  let stby_sync_cycles_max = (cycles gt stby_sync_cycles_max)*cycles + (cycles le stby_sync_cycles_max)*stby_sync_cycles_max
  if outside(cycles, 0.5, 2.5) or outside(frac((ss_rise - ckr_rise)/tck), 0, 0.35)
    let fail = fail + 1
    echo "rtm check missed: stby_sync rise, entry $&j"
  end
  if outside((r_fall - ss_rise)/tck, 0.3, 0.7) or outside(frac((r_fall - ckr_fall)/tck), 0, 0.35)
    let fail = fail + 1
    echo "rtm check missed: run fall, entry $&j"
  end
  let t1 = so_rise - 8*tck + 1e-12
  meas tran t_cd when v(ckdiv)=v(half) rise=1 td=$&t1
  if outside((so_rise - ss_rise)/tck, 0.5, 2.35) or (so_rise - t_cd)/tck lt 0.5
    let fail = fail + 1
    echo "rtm check missed: stby_sync output rise, entry $&j"
  end
  let t1 = r_fall + 0.6*tck
  meas tran p0_standby max v(p0) from=$&t1 to=$&t_exit
  if p0_standby gt vh
    let fail = fail + 1
    echo "rtm check missed: p0 in standby, entry $&j"
  end
  let j = j + 1
end

* CODE LOAD
meas tran u_rise when v(upd)=v(half) rise=1 td=$&t_rel
meas tran u_fall when v(upd)=v(half) fall=1 td=$&t_rel
meas tran l_rise when v(ldt)=v(half) rise=1 td=$&u_rise
meas tran l_fall when v(ldt)=v(half) fall=1 td=$&u_fall
let ldt_cycles_rise = (l_rise - u_rise)/tck
let ldt_cycles_fall = (l_fall - u_fall)/tck
let ldt_delay_ps = frac((l_rise - ckr_rise)/tck)*tck*1e12
if outside(frac((l_rise - ckr_rise)/tck), 0, 0.35) or outside(frac((l_fall - ckr_rise)/tck), 0, 0.35)
  let fail = fail + 1
  echo "rtm check missed: ldt not on a rising edge"
end

* CODE LATENCY
* ck_r cycles from the ckdiv edge that toggled upd to the ldt edge, plus one. ldt moves early
* in its cycle (checked above) and the registers load later in that cycle, so the count runs
* to the first p0 with the new code, which is how the model counts its code latency. upd rises
* late and falls early, and both must give 3 cycles (ldt on the second rise after the edge).
let code_latency_cycles = 0
let updates = vector(2)
let updates[0] = u_rise
let updates[1] = u_fall
let loads = vector(2)
let loads[0] = l_rise
let loads[1] = l_fall
let j = 0
while j le 1
  let t_upd = updates[j]
  let t_ldt = loads[j]
  let t1 = t_upd - 4*tck
  meas tran t_src when v(ckdiv)=v(half) rise=1 td=$&t1
  if outside((t_upd - t_src)/tck, 0.05, 1.84)
    let fail = fail + 1
    echo "rtm check missed: upd toggle $&j not after a ckdiv edge"
  end
  let cycles = floor((t_ldt - ckr_rise)/tck) - floor((t_src - ckr_rise)/tck) + 1
  if cycles ne 3
    let fail = fail + 1
    echo "rtm check missed: code latency of upd toggle $&j"
  end
  let code_latency_cycles = (cycles gt code_latency_cycles)*cycles + (cycles le code_latency_cycles)*code_latency_cycles
  let j = j + 1
end

* HOLD AND SETUP MARGINS
* Hold: time from the phase that closes a master to the change of the flop or latch feeding
* it, at a rising edge (s1 into the second standby flop) and a falling edge (pass into the
* samp latch). Setup: time from the late upd and from the rise of load to the phase that
* closes the upd flop's master on the rise that takes upd.
meas tran h_data when v(xrtm.s1)=v(half) rise=1 td=$&t_rel
let t1 = h_data - 0.3*tck
meas tran h_clock when v(xrtm.ckn)=v(half) fall=1 td=$&t1
let hold_margin_rise_ps = (h_data - h_clock)*1e12
meas tran h_data when v(xrtm.passb)=v(half) rise=1 td=$&start1
let t1 = h_data - 0.3*tck
meas tran h_clock when v(xrtm.ckn)=v(half) rise=1 td=$&t1
let hold_margin_fall_ps = (h_data - h_clock)*1e12
meas tran s_clock when v(xrtm.ckn)=v(half) fall=1 td=$&u_rise
let upd_setup_ps = (s_clock - u_rise)*1e12
let t1 = s_clock - 1.5*tck
meas tran s_data when v(xrtm.load)=v(half) rise=1 td=$&t1
let load_setup_ps = (s_clock - s_data)*1e12
if (upd_setup_ps le 0) or (load_setup_ps le 0)
  let fail = fail + 1
  echo "rtm check missed: upd flop setup"
end

* RUN REQUEST
* run follows run_req on the next falling edge of ck_r.
meas tran q_fall when v(run_req)=v(half) fall=1 td=$&t_rel
meas tran q_rise when v(run_req)=v(half) rise=1 td=$&q_fall
meas tran rq_fall when v(run)=v(half) fall=1 td=$&q_fall
meas tran rq_rise when v(run)=v(half) rise=1 td=$&q_rise
let run_fall_cycles = (rq_fall - q_fall)/tck
let run_rise_cycles = (rq_rise - q_rise)/tck
if outside((rq_fall - q_fall)/tck, 0, 1.5) or outside(frac((rq_fall - ckr_fall)/tck), 0, 0.35)
  let fail = fail + 1
  echo "rtm check missed: run fall after run_req"
end
if outside((rq_rise - q_rise)/tck, 0, 1.5) or outside(frac((rq_rise - ckr_fall)/tck), 0, 0.35)
  let fail = fail + 1
  echo "rtm check missed: run rise after run_req"
end
let t2 = 93.5*tck
meas tran pass_runreq max v(pass) from=$&q_fall to=$&t2
if pass_runreq gt vh
  let fail = fail + 1
  echo "rtm check missed: pass started by run_req"
end

* SUPPLY POWER
* One divided period each, in standby and running with no pass.
let t1 = 44*tck
let t2 = 52*tck
let t3 = 62*tck
let t4 = 70*tck
meas tran i_standby avg i(vddr) from=$&t1 to=$&t2
meas tran i_active avg i(vddr) from=$&t3 to=$&t4
let p_standby_uw = -i_standby*v(vddr)[0]*1e6
let p_active_uw = -i_active*v(vddr)[0]*1e6

* SUMMARY
let ckdiv_period_ps_min = ckdiv_period_min*1e12
let ckdiv_period_ps_max = ckdiv_period_max*1e12
echo "pdi_delay_ps = $&pdi_delay_ps"
echo "ckdiv_period_ps = $&ckdiv_period_ps"
echo "ckdiv_period_ps_min = $&ckdiv_period_ps_min"
echo "ckdiv_period_ps_max = $&ckdiv_period_ps_max"
echo "ckdiv_duty = $&ckdiv_duty"
echo "ckdiv_delay_ps = $&ckdiv_delay_ps"
echo "ckdiv_glitch_pct = $&ckdiv_glitch_pct"
echo "capture_checks = $&captures"
echo "gate_glitch_pct = $&gate_glitch_pct"
echo "xpc_close_to_ckdiv_ps = $&xpc_close_to_ckdiv_ps"
echo "xqc_close_to_ckdiv_ps = $&xqc_close_to_ckdiv_ps"
echo "gp_close_to_ckdiv_ps = $&gp_close_to_ckdiv_ps"
echo "gq_close_to_ckdiv_ps = $&gq_close_to_ckdiv_ps"
echo "pass_width_cycles = $&pass_width_max"
echo "samp_width_cycles = $&samp_width_max"
echo "meas_to_pass_cycles = $&meas_to_pass_cycles"
echo "pass_delay_ps = $&pass_delay_ps"
echo "samp_delay_ps = $&samp_delay_ps"
echo "run_delay_ps = $&run_delay_ps"
echo "hold_margin_rise_ps = $&hold_margin_rise_ps"
echo "hold_margin_fall_ps = $&hold_margin_fall_ps"
echo "upd_setup_ps = $&upd_setup_ps"
echo "load_setup_ps = $&load_setup_ps"
echo "run_fall_cycles = $&run_fall_cycles"
echo "run_rise_cycles = $&run_rise_cycles"
echo "stby_sync_cycles_max = $&stby_sync_cycles_max"
echo "stby_to_run_cycles_min = $&stby_to_run_cycles_min"
echo "stby_to_run_cycles_max = $&stby_to_run_cycles_max"
echo "stby_to_pass_cycles_min = $&stby_to_pass_cycles_min"
echo "stby_to_pass_cycles_max = $&stby_to_pass_cycles_max"
echo "stby_to_samp_end_cycles_min = $&stby_to_samp_end_cycles_min"
echo "stby_to_samp_end_cycles_max = $&stby_to_samp_end_cycles_max"
echo "ldt_cycles_rise = $&ldt_cycles_rise"
echo "ldt_cycles_fall = $&ldt_cycles_fall"
echo "ldt_delay_ps = $&ldt_delay_ps"
echo "code_latency_cycles = $&code_latency_cycles"
echo "p_standby_uw = $&p_standby_uw"
echo "p_active_uw = $&p_active_uw"
echo "rtm_fail = $&fail"
.endc
.end
