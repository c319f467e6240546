rtm latencies: standby exit to pass and code load, the figures that the phase-domain model takes
.param tck=250p
.param tedge=15p
.param tend={89*tck}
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
* Reset as in benches/rtm.sp, two measure requests and two upd toggles from the logic below,
* then the four standby exits of benches/rtm.sp, each moved by whole divided periods so that
* it keeps its phase against ck_r and ckdiv. No run_req drop: the model does not take it.
vrst rsts 0 pwl(0 0 {8.8*tck} 0 {8.8*tck+tedge} {vdd})
vsb sbs 0 pwl(0 0 {38.8*tck} 0 {38.8*tck+tedge} {vdd} {46.62*tck} {vdd} {46.62*tck+tedge} 0
+ {54.8*tck} 0 {54.8*tck+tedge} {vdd} {62.38*tck} {vdd} {62.38*tck+tedge} 0
+ {69.8*tck} 0 {69.8*tck+tedge} {vdd} {73.59*tck} {vdd} {73.59*tck+tedge} 0
+ {79.8*tck} 0 {79.8*tck+tedge} {vdd} {83.47*tck} {vdd} {83.47*tck+tedge} 0)
vrr rrs 0 {vdd}

rpd pds pda {100*kr}
rqd qds qda {100*kr}
rrst rsts rsta {100*kr}
rsb sbs sba {100*kr}
rrr rrs rra {100*kr}
Cpda pda vss {0.15f*kc}
Cqda qda vss {0.15f*kc}
Crsta rsta vss {0.15f*kc}
Csba sba vss {0.15f*kc}
Crra rra vss {0.15f*kc}
xdpd pda pdi vdd vss rtmtb_drv
xdqd qda qdi vdd vss rtmtb_drv
xdrst rsta rstn vdd vss rtmtb_drv
xdsb sba stby vdd vss rtmtb_drv
xdrr rra run_req vdd vss rtmtb_drv

* LOGIC
* ckdiv enters the logic through its bridge, as in the core. The toggles stand in for the
* logic's upd and meas_req registers, each moving on a rising ckdiv edge taken while its
* request is high, and lbufs carry them into rtm. upd rises 400 ps after its edge, the routed
* logic's arrival at the slow corner, and falls 20 ps after the next one. meas_req rises 400 ps
* after an edge, falls a period later, and rises and falls again 20 ps after later edges.
vuq uqs 0 pwl(0 0 {17.5*tck} 0 {17.5*tck+tedge} {vdd} {21.5*tck} {vdd} {21.5*tck+tedge} 0
+ {25.5*tck} 0 {25.5*tck+tedge} {vdd} {29.5*tck} {vdd} {29.5*tck+tedge} 0)
vmq mqs 0 pwl(0 0 {9.5*tck} 0 {9.5*tck+tedge} {vdd} {21.5*tck} {vdd} {21.5*tck+tedge} 0)
vnq nqs 0 pwl(0 0 {25.5*tck} 0 {25.5*tck+tedge} {vdd} {37.5*tck} {vdd} {37.5*tck+tedge} 0)
alogin [ckdiv uqs mqs nqs] [dckdiv dupq dmlq dmeq] to_logic
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
aupd dupq dckdiv null null dupd null logic_upd
.model logic_upd d_tff clk_delay=1p rise_delay=399p fall_delay=19p ic=0
amlate dmlq dckdiv null null dmlate null logic_late
.model logic_late d_tff clk_delay=1p rise_delay=398p fall_delay=398p ic=0
amearly dmeq dckdiv null null dmearly null logic_early
.model logic_early d_tff clk_delay=1p rise_delay=18p fall_delay=18p ic=0
amor [dmlate dmearly] dmeas logic_or
.model logic_or d_or rise_delay=1p fall_delay=1p
alogout [dupd dmeas] [updl measl] to_core
.model to_core dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=15p t_fall=15p
Cupdl updl vss {0.15f*kc}
Cmeasl measl vss {0.15f*kc}
xbupd updl upd vdd vss lbuf
xbmeas measl meas_req vdd vss lbuf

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
meas tran ckr_rise when v(ckr)=v(half) rise=4
meas tran ckr_fall when v(ckr)=v(half) fall=4
let t1 = 2*tck
meas tran t_rel when v(rstn)=v(half) rise=1 td=$&t1

* STANDBY EXITS
meas tran start0 when v(stby)=v(half) fall=1 td=$&t_rel
meas tran start1 when v(stby)=v(half) fall=2 td=$&t_rel
meas tran start2 when v(stby)=v(half) fall=3 td=$&t_rel
meas tran start3 when v(stby)=v(half) fall=4 td=$&t_rel
let starts = vector(4)
let starts[0] = start0
let starts[1] = start1
let starts[2] = start2
let starts[3] = start3
let stby_to_pass_cycles_min = 100
let stby_to_pass_cycles_max = 0
let j = 0
while j le 3
  let t0 = starts[j]
  meas tran p_rise when v(pass)=v(half) rise=1 td=$&t0
  meas tran p_fall when v(pass)=v(half) fall=1 td=$&t0
  meas tran r_rise when v(run)=v(half) rise=1 td=$&t0
  if outside((p_fall - p_rise)/tck, 0.97, 1.03)
    let fail = fail + 1
    echo "rtm check missed: pass width, exit $&j"
  end
  if outside(frac((p_rise - ckr_fall)/tck), 0, 0.35)
    let fail = fail + 1
    echo "rtm check missed: pass not on a falling edge, exit $&j"
  end
  if abs(r_rise - p_rise) gt 0.1*tck
    let fail = fail + 1
    echo "rtm check missed: run and pass apart at standby exit, exit $&j"
  end
  let pass_cycles = (p_rise - t0)/tck
  let stby_to_pass_cycles_min = (pass_cycles lt stby_to_pass_cycles_min)*pass_cycles + (pass_cycles ge stby_to_pass_cycles_min)*stby_to_pass_cycles_min
  let stby_to_pass_cycles_max = (pass_cycles gt stby_to_pass_cycles_max)*pass_cycles + (pass_cycles le stby_to_pass_cycles_max)*stby_to_pass_cycles_max
  let j = j + 1
end
if stby_to_pass_cycles_max - stby_to_pass_cycles_min lt 0.5
  let fail = fail + 1
  echo "rtm check missed: standby exit phases do not bracket the sampling edge"
end
if stby_to_pass_cycles_max gt 3
  let fail = fail + 1
  echo "rtm check missed: pass starts later than cycle 3 after stby falls"
end

* MEASURE PASSES
* A pass starts on the falling edge after the second rise of ck_r that follows the ckdiv edge
* launching meas_req, whether meas_req comes 400 ps or 20 ps after that edge.
meas tran m_late when v(meas_req)=v(half) rise=1 td=$&t_rel
meas tran m_early when v(meas_req)=v(half) rise=2 td=$&t_rel
let requests = vector(2)
let requests[0] = m_late
let requests[1] = m_early
let meas_to_pass_cycles_min = 100
let meas_to_pass_cycles_max = 0
let j = 0
while j le 1
  let t0 = requests[j]
  let t1 = t0 - 4*tck
  meas tran t_src when v(ckdiv)=v(half) rise=1 td=$&t1
  meas tran p_rise when v(pass)=v(half) rise=1 td=$&t0
  let cycles = (p_rise - t_src)/tck
  if outside((t0 - t_src)/tck, 0.05, 1.84)
    let fail = fail + 1
    echo "rtm check missed: meas_req rise $&j not after a ckdiv edge"
  end
  if outside(cycles, 2.2, 2.8) or outside(frac((p_rise - ckr_fall)/tck), 0, 0.35)
    let fail = fail + 1
    echo "rtm check missed: pass not on the fall after the second rise, request $&j"
  end
  let meas_to_pass_cycles_min = (cycles lt meas_to_pass_cycles_min)*cycles + (cycles ge meas_to_pass_cycles_min)*meas_to_pass_cycles_min
  let meas_to_pass_cycles_max = (cycles gt meas_to_pass_cycles_max)*cycles + (cycles le meas_to_pass_cycles_max)*meas_to_pass_cycles_max
  let j = j + 1
end

* CODE LATENCY
* Counted as in benches/rtm.sp: ck_r cycles from the ckdiv edge that toggled upd to the ldt
* edge, plus one. upd rises 400 ps and falls 20 ps after its edge, and ldt must move on the
* second rise of ck_r after the edge in both cases.
meas tran u_rise when v(upd)=v(half) rise=1 td=$&t_rel
meas tran u_fall when v(upd)=v(half) fall=1 td=$&t_rel
meas tran l_rise when v(ldt)=v(half) rise=1 td=$&u_rise
meas tran l_fall when v(ldt)=v(half) fall=1 td=$&u_fall
if outside(frac((l_rise - ckr_rise)/tck), 0, 0.35) or outside(frac((l_fall - ckr_rise)/tck), 0, 0.35)
  let fail = fail + 1
  echo "rtm check missed: ldt not on a rising edge"
end
let code_latency_cycles = 0
let code_latency_cycles_min = 100
let upd_after_ckdiv_ps_max = 0
let upd_after_ckdiv_ps_min = 1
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
  let after = t_upd - t_src
  let upd_after_ckdiv_ps_max = (after gt upd_after_ckdiv_ps_max)*after + (after le upd_after_ckdiv_ps_max)*upd_after_ckdiv_ps_max
  let upd_after_ckdiv_ps_min = (after lt upd_after_ckdiv_ps_min)*after + (after ge upd_after_ckdiv_ps_min)*upd_after_ckdiv_ps_min
  let cycles = floor((t_ldt - ckr_rise)/tck) - floor((t_src - ckr_rise)/tck) + 1
  let code_latency_cycles = (cycles gt code_latency_cycles)*cycles + (cycles le code_latency_cycles)*code_latency_cycles
  let code_latency_cycles_min = (cycles lt code_latency_cycles_min)*cycles + (cycles ge code_latency_cycles_min)*code_latency_cycles_min
  let j = j + 1
end
if code_latency_cycles ne code_latency_cycles_min
  let fail = fail + 1
  echo "rtm check missed: code latency differs between the late and the early upd"
end
let upd_after_ckdiv_ps_max = upd_after_ckdiv_ps_max*1e12
let upd_after_ckdiv_ps_min = upd_after_ckdiv_ps_min*1e12

* SUMMARY
echo "stby_to_pass_cycles_min = $&stby_to_pass_cycles_min"
echo "stby_to_pass_cycles_max = $&stby_to_pass_cycles_max"
echo "code_latency_cycles = $&code_latency_cycles"
echo "upd_after_ckdiv_ps_min = $&upd_after_ckdiv_ps_min"
echo "upd_after_ckdiv_ps_max = $&upd_after_ckdiv_ps_max"
echo "meas_to_pass_cycles_min = $&meas_to_pass_cycles_min"
echo "meas_to_pass_cycles_max = $&meas_to_pass_cycles_max"
echo "rtm_fail = $&fail"
.endc
.end
