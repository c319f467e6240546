rtm latch window: pd_late and qd_late against a data edge swept across the closing fall
.param tck=250p
.param tedge=15p
.param wstart=30p
.param wstep=2p
.param tend={173*tck}
.csparam tck={tck}
.csparam tend={tend}
.csparam periods=20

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
vck cks 0 pulse(0 {vdd} {tck/2} {tedge} {tedge} {tck/2-tedge} {tck})
rck cks ckin {100*kr}
Cckin ckin vss {0.15f*kc}
xrx ckin ckr vdd vss rx
xckl1 ckr vdd vss gload
xckl2 ckr vdd vss gload

* DECISIONS
* The source falls at 17 tck for the first closing of xpc and at 18 tck for xqc, then every
* 8 tck. In period k each decision moves wstart + k wstep after its closing source edge, up
* in even periods and down in odd ones.
vpd pds 0 pwl(0 0 {17*tck+wstart+0*wstep} 0 {17*tck+wstart+0*wstep+tedge} {vdd}
+ {25*tck+wstart+1*wstep} {vdd} {25*tck+wstart+1*wstep+tedge} 0
+ {33*tck+wstart+2*wstep} 0 {33*tck+wstart+2*wstep+tedge} {vdd}
+ {41*tck+wstart+3*wstep} {vdd} {41*tck+wstart+3*wstep+tedge} 0
+ {49*tck+wstart+4*wstep} 0 {49*tck+wstart+4*wstep+tedge} {vdd}
+ {57*tck+wstart+5*wstep} {vdd} {57*tck+wstart+5*wstep+tedge} 0
+ {65*tck+wstart+6*wstep} 0 {65*tck+wstart+6*wstep+tedge} {vdd}
+ {73*tck+wstart+7*wstep} {vdd} {73*tck+wstart+7*wstep+tedge} 0
+ {81*tck+wstart+8*wstep} 0 {81*tck+wstart+8*wstep+tedge} {vdd}
+ {89*tck+wstart+9*wstep} {vdd} {89*tck+wstart+9*wstep+tedge} 0
+ {97*tck+wstart+10*wstep} 0 {97*tck+wstart+10*wstep+tedge} {vdd}
+ {105*tck+wstart+11*wstep} {vdd} {105*tck+wstart+11*wstep+tedge} 0
+ {113*tck+wstart+12*wstep} 0 {113*tck+wstart+12*wstep+tedge} {vdd}
+ {121*tck+wstart+13*wstep} {vdd} {121*tck+wstart+13*wstep+tedge} 0
+ {129*tck+wstart+14*wstep} 0 {129*tck+wstart+14*wstep+tedge} {vdd}
+ {137*tck+wstart+15*wstep} {vdd} {137*tck+wstart+15*wstep+tedge} 0
+ {145*tck+wstart+16*wstep} 0 {145*tck+wstart+16*wstep+tedge} {vdd}
+ {153*tck+wstart+17*wstep} {vdd} {153*tck+wstart+17*wstep+tedge} 0
+ {161*tck+wstart+18*wstep} 0 {161*tck+wstart+18*wstep+tedge} {vdd}
+ {169*tck+wstart+19*wstep} {vdd} {169*tck+wstart+19*wstep+tedge} 0)
vqd qds 0 pwl(0 0 {18*tck+wstart+0*wstep} 0 {18*tck+wstart+0*wstep+tedge} {vdd}
+ {26*tck+wstart+1*wstep} {vdd} {26*tck+wstart+1*wstep+tedge} 0
+ {34*tck+wstart+2*wstep} 0 {34*tck+wstart+2*wstep+tedge} {vdd}
+ {42*tck+wstart+3*wstep} {vdd} {42*tck+wstart+3*wstep+tedge} 0
+ {50*tck+wstart+4*wstep} 0 {50*tck+wstart+4*wstep+tedge} {vdd}
+ {58*tck+wstart+5*wstep} {vdd} {58*tck+wstart+5*wstep+tedge} 0
+ {66*tck+wstart+6*wstep} 0 {66*tck+wstart+6*wstep+tedge} {vdd}
+ {74*tck+wstart+7*wstep} {vdd} {74*tck+wstart+7*wstep+tedge} 0
+ {82*tck+wstart+8*wstep} 0 {82*tck+wstart+8*wstep+tedge} {vdd}
+ {90*tck+wstart+9*wstep} {vdd} {90*tck+wstart+9*wstep+tedge} 0
+ {98*tck+wstart+10*wstep} 0 {98*tck+wstart+10*wstep+tedge} {vdd}
+ {106*tck+wstart+11*wstep} {vdd} {106*tck+wstart+11*wstep+tedge} 0
+ {114*tck+wstart+12*wstep} 0 {114*tck+wstart+12*wstep+tedge} {vdd}
+ {122*tck+wstart+13*wstep} {vdd} {122*tck+wstart+13*wstep+tedge} 0
+ {130*tck+wstart+14*wstep} 0 {130*tck+wstart+14*wstep+tedge} {vdd}
+ {138*tck+wstart+15*wstep} {vdd} {138*tck+wstart+15*wstep+tedge} 0
+ {146*tck+wstart+16*wstep} 0 {146*tck+wstart+16*wstep+tedge} {vdd}
+ {154*tck+wstart+17*wstep} {vdd} {154*tck+wstart+17*wstep+tedge} 0
+ {162*tck+wstart+18*wstep} 0 {162*tck+wstart+18*wstep+tedge} {vdd}
+ {170*tck+wstart+19*wstep} {vdd} {170*tck+wstart+19*wstep+tedge} 0)

* CONTROLS
vrst rsts 0 pwl(0 0 {8.8*tck} 0 {8.8*tck+tedge} {vdd})
vst sts 0 0
vrr rrs 0 {vdd}

rpd pds pda {100*kr}
rqd qds qda {100*kr}
rrst rsts rsta {100*kr}
rst sts sta {100*kr}
rrr rrs rra {100*kr}
Cpda pda vss {0.15f*kc}
Cqda qda vss {0.15f*kc}
Crsta rsta vss {0.15f*kc}
Csta sta vss {0.15f*kc}
Crra rra vss {0.15f*kc}
xdpd pda pdi vdd vss rtmtb_drv
xdqd qda qdi vdd vss rtmtb_drv
xdrst rsta rstn vdd vss rtmtb_drv
xdst sta quiet vdd vss rtmtb_drv
xdrr rra run_req vdd vss rtmtb_drv

* DEVICE UNDER TEST
* stby, meas_req and upd stay low. pgen is left out because the window does not depend on it.
xrtm ckr pdi qdi quiet rstn quiet run_req quiet ckdiv pd_late qd_late run pass samp ldt stby_sync pass_done vddr vss rtm

* LOADS
xlck ckdiv vdd vss gload
xlpd pd_late vdd vss gload
xlqd qd_late vdd vss gload
xlrn run vdd vss gload
xlps pass vdd vss gload
xlsa samp vdd vss gload
xlld ldt vdd vss gload
xlss stby_sync vdd vss gload
xlpa pass_done vdd vss gload

.options method=trap
.tran 1p {tend} 0 1p uic

.control
run
let vh = v(half)[0]
let vtop = v(vddr)[0]
let t1 = 2*tck
meas tran t_rel when v(rstn)=v(half) rise=1 td=$&t1

* PER PERIOD
* dt is the decision's crossing at rtm's input less the closing fall of ck_r at rtm's input.
* The level 1.5 tck after the fall says whether the new value was taken, and the largest
* excursion of the output from its old level from 0.1 tck before the fall until then says how
* close a kept value came.
* The setup edge is the latest dt that was taken, and the hold edge the earliest dt whose
* kept output moved less than a tenth of the supply.
let p_setup = -1
let p_hold = 1
let q_setup = -1
let q_hold = 1
let k = 0
while k lt periods
  let up = (k - 2*floor(k/2)) eq 0
  let t0 = (17 + 8*k)*tck - 0.3*tck
  meas tran f_p when v(ckr)=v(half) fall=1 td=$&t0
  if up
    meas tran d_p when v(pdi)=v(half) rise=1 td=$&t0
  else
    meas tran d_p when v(pdi)=v(half) fall=1 td=$&t0
  end
  let t1 = f_p - 0.1*tck
  let t2 = f_p + 1.5*tck
  meas tran o_p find v(pd_late) at=$&t2
  if up
    meas tran x_p max v(pd_late) from=$&t1 to=$&t2
    let moved = x_p
    let taken = o_p gt vh
  else
    meas tran x_p min v(pd_late) from=$&t1 to=$&t2
    let moved = vtop - x_p
    let taken = o_p lt vh
  end
  let dt = d_p - f_p
  if taken and (dt gt p_setup)
    let p_setup = dt
  end
  if (not taken) and (moved lt 0.1*vtop) and (dt lt p_hold)
    let p_hold = dt
  end
  let dt_ps = dt*1e12
  let moved_pct = 100*moved/vtop
  echo "xpc period $&k dt_ps $&dt_ps taken $&taken moved_pct $&moved_pct"

  let t0 = (18 + 8*k)*tck - 0.3*tck
  meas tran f_q when v(ckr)=v(half) fall=1 td=$&t0
  if up
    meas tran d_q when v(qdi)=v(half) rise=1 td=$&t0
  else
    meas tran d_q when v(qdi)=v(half) fall=1 td=$&t0
  end
  let t1 = f_q - 0.1*tck
  let t2 = f_q + 1.5*tck
  meas tran o_q find v(qd_late) at=$&t2
  if up
    meas tran x_q max v(qd_late) from=$&t1 to=$&t2
    let moved = x_q
    let taken = o_q gt vh
  else
    meas tran x_q min v(qd_late) from=$&t1 to=$&t2
    let moved = vtop - x_q
    let taken = o_q lt vh
  end
  let dt = d_q - f_q
  if taken and (dt gt q_setup)
    let q_setup = dt
  end
  if (not taken) and (moved lt 0.1*vtop) and (dt lt q_hold)
    let q_hold = dt
  end
  let dt_ps = dt*1e12
  let moved_pct = 100*moved/vtop
  echo "xqc period $&k dt_ps $&dt_ps taken $&taken moved_pct $&moved_pct"
  let k = k + 1
end

* SUMMARY
* Positive figures are after the closing fall of ck_r. A setup edge at the sweep's end or a
* hold edge at its start means the sweep did not bracket the window.
let xpc_setup_edge_ps = p_setup*1e12
let xpc_hold_edge_ps = p_hold*1e12
let xqc_setup_edge_ps = q_setup*1e12
let xqc_hold_edge_ps = q_hold*1e12
let xpc_window_ps = xpc_hold_edge_ps - xpc_setup_edge_ps
let xqc_window_ps = xqc_hold_edge_ps - xqc_setup_edge_ps
echo "xpc_setup_edge_ps = $&xpc_setup_edge_ps"
echo "xpc_hold_edge_ps = $&xpc_hold_edge_ps"
echo "xpc_window_ps = $&xpc_window_ps"
echo "xqc_setup_edge_ps = $&xqc_setup_edge_ps"
echo "xqc_hold_edge_ps = $&xqc_hold_edge_ps"
echo "xqc_window_ps = $&xqc_window_ps"
.endc
.end
