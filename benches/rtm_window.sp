rtm latch window: pd_late and qd_late against a data edge swept across the closing fall
* run with -param wstart=... -param wstep=..., the first offset and the step of the sweep
.param tck=250p
.param tedge=15p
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
meas tran t_div when v(ckdiv)=v(half) rise=1 td=$&t_rel

* DIVIDER PHASE
* ckdiv must first rise just after the source edge at 11.5 tck, so that xpc closes on the
* source's falls at 17 tck and 8 tck after. Reset released while ck is low would start the
* count one rise later.
let ckdiv_first_tck = t_div/tck
echo "ckdiv_first_tck = $&ckdiv_first_tck"
if (ckdiv_first_tck lt 11.5) or (ckdiv_first_tck gt 12)
  echo "rtm check missed: ckdiv first rises at $&ckdiv_first_tck tck"
end

* PER PERIOD
* dt is the decision's crossing at rtm's input less the closing fall of ck_r at rtm's input.
* The level 1.5 tck after the fall says whether the new value was taken, and the largest
* excursion of the output from its old level from 0.1 tck before the fall until then says how
* close a kept value came. Rising and falling decisions alternate and are judged apart,
* because the latch samples them a few ps apart. For each, the setup edge is the last dt
* taken before the first one missed, and the hold edge the first dt after which every kept
* output moved less than a tenth of the supply. Index 0 to 3 is xpc rising, xpc falling, xqc
* rising and xqc falling.
let setup = vector(4)
let first_miss = vector(4)
let hold = vector(4)
let n = 0
while n lt 4
  let setup[n] = -1
  let first_miss[n] = 1
  let hold[n] = 1
  let n = n + 1
end
let k = 0
while k lt periods
  let up = (k - 2*floor(k/2)) eq 0
  let latch = 0
  while latch le 1
    let t0 = (17 + latch + 8*k)*tck - 0.3*tck
    meas tran f_c when v(ckr)=v(half) fall=1 td=$&t0
    if latch eq 0
      if up
        meas tran d_c when v(pdi)=v(half) rise=1 td=$&t0
      else
        meas tran d_c when v(pdi)=v(half) fall=1 td=$&t0
      end
    else
      if up
        meas tran d_c when v(qdi)=v(half) rise=1 td=$&t0
      else
        meas tran d_c when v(qdi)=v(half) fall=1 td=$&t0
      end
    end
    let t1 = f_c - 0.1*tck
    let t2 = f_c + 1.5*tck
    if latch eq 0
      meas tran o_c find v(pd_late) at=$&t2
      meas tran hi_c max v(pd_late) from=$&t1 to=$&t2
      meas tran lo_c min v(pd_late) from=$&t1 to=$&t2
    else
      meas tran o_c find v(qd_late) at=$&t2
      meas tran hi_c max v(qd_late) from=$&t1 to=$&t2
      meas tran lo_c min v(qd_late) from=$&t1 to=$&t2
    end
    if up
      let moved = hi_c
      let taken = o_c gt vh
    else
      let moved = vtop - lo_c
      let taken = o_c lt vh
    end
    let dt = d_c - f_c
    let n = 2*latch + 1 - up
    if taken and (dt lt first_miss[n])
      let setup[n] = dt
    end
    if (not taken) and (first_miss[n] eq 1)
      let first_miss[n] = dt
    end
    if taken or (moved ge 0.1*vtop)
      let hold[n] = 1
    else
      if hold[n] eq 1
        let hold[n] = dt
      end
    end
    let dt_ps = dt*1e12
    let moved_pct = 100*moved/vtop
    echo "latch $&latch period $&k rising $&up dt_ps $&dt_ps taken $&taken moved_pct $&moved_pct"
    let latch = latch + 1
  end
  let k = k + 1
end

* SUMMARY
* Positive figures are after the closing fall of ck_r, and each latch takes the worse of its
* two polarities. A setup edge of -1e12 or a hold edge of 1e12 means the sweep did not reach it.
let xpc_setup_edge_ps = 1e12*((setup[0] lt setup[1])*setup[0] + (setup[0] ge setup[1])*setup[1])
let xpc_hold_edge_ps = 1e12*((hold[0] gt hold[1])*hold[0] + (hold[0] le hold[1])*hold[1])
let xqc_setup_edge_ps = 1e12*((setup[2] lt setup[3])*setup[2] + (setup[2] ge setup[3])*setup[3])
let xqc_hold_edge_ps = 1e12*((hold[2] gt hold[3])*hold[2] + (hold[2] le hold[3])*hold[3])
let xpc_window_ps = xpc_hold_edge_ps - xpc_setup_edge_ps
let xqc_window_ps = xqc_hold_edge_ps - xqc_setup_edge_ps
let rise_setup_ps = setup[0]*1e12
let fall_setup_ps = setup[1]*1e12
let rise_hold_ps = hold[0]*1e12
let fall_hold_ps = hold[1]*1e12
echo "xpc_rise_setup_edge_ps = $&rise_setup_ps"
echo "xpc_fall_setup_edge_ps = $&fall_setup_ps"
echo "xpc_rise_hold_edge_ps = $&rise_hold_ps"
echo "xpc_fall_hold_edge_ps = $&fall_hold_ps"
echo "xpc_setup_edge_ps = $&xpc_setup_edge_ps"
echo "xpc_hold_edge_ps = $&xpc_hold_edge_ps"
echo "xpc_window_ps = $&xpc_window_ps"
let rise_setup_ps = setup[2]*1e12
let fall_setup_ps = setup[3]*1e12
let rise_hold_ps = hold[2]*1e12
let fall_hold_ps = hold[3]*1e12
echo "xqc_rise_setup_edge_ps = $&rise_setup_ps"
echo "xqc_fall_setup_edge_ps = $&fall_setup_ps"
echo "xqc_rise_hold_edge_ps = $&rise_hold_ps"
echo "xqc_fall_hold_edge_ps = $&fall_hold_ps"
echo "xqc_setup_edge_ps = $&xqc_setup_edge_ps"
echo "xqc_hold_edge_ps = $&xqc_hold_edge_ps"
echo "xqc_window_ps = $&xqc_window_ps"
.endc
.end
