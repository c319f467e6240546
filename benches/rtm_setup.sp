rtm request setup: upd, meas_req and run_req against an edge swept up to the rise that takes them
* run with -param ustart=... -param ustep=..., the first offset and the step of the sweep
.param tck=250p
.param tedge=15p
.param tend={121*tck}
.csparam tck={tck}
.csparam tend={tend}
.csparam periods=14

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

* REQUESTS
* The source rises at 13.5 tck for the first rise that takes the requests (R2, two rises after
* the first ckdiv edge), then every 8 tck. In period k upd, meas_req and run_req move
* ustart + k ustep after that source edge, up in even periods and down in odd ones, each
* through its own driver.
vrq rqs 0 pwl(0 0 {13.5*tck+ustart+0*ustep} 0 {13.5*tck+ustart+0*ustep+tedge} {vdd}
+ {21.5*tck+ustart+1*ustep} {vdd} {21.5*tck+ustart+1*ustep+tedge} 0
+ {29.5*tck+ustart+2*ustep} 0 {29.5*tck+ustart+2*ustep+tedge} {vdd}
+ {37.5*tck+ustart+3*ustep} {vdd} {37.5*tck+ustart+3*ustep+tedge} 0
+ {45.5*tck+ustart+4*ustep} 0 {45.5*tck+ustart+4*ustep+tedge} {vdd}
+ {53.5*tck+ustart+5*ustep} {vdd} {53.5*tck+ustart+5*ustep+tedge} 0
+ {61.5*tck+ustart+6*ustep} 0 {61.5*tck+ustart+6*ustep+tedge} {vdd}
+ {69.5*tck+ustart+7*ustep} {vdd} {69.5*tck+ustart+7*ustep+tedge} 0
+ {77.5*tck+ustart+8*ustep} 0 {77.5*tck+ustart+8*ustep+tedge} {vdd}
+ {85.5*tck+ustart+9*ustep} {vdd} {85.5*tck+ustart+9*ustep+tedge} 0
+ {93.5*tck+ustart+10*ustep} 0 {93.5*tck+ustart+10*ustep+tedge} {vdd}
+ {101.5*tck+ustart+11*ustep} {vdd} {101.5*tck+ustart+11*ustep+tedge} 0
+ {109.5*tck+ustart+12*ustep} 0 {109.5*tck+ustart+12*ustep+tedge} {vdd}
+ {117.5*tck+ustart+13*ustep} {vdd} {117.5*tck+ustart+13*ustep+tedge} 0)

* CONTROLS
vrst rsts 0 pwl(0 0 {8.8*tck} 0 {8.8*tck+tedge} {vdd})
vst sts 0 0

rrq rqs rqa {100*kr}
rrst rsts rsta {100*kr}
rst sts sta {100*kr}
Crqa rqa vss {0.15f*kc}
Crsta rsta vss {0.15f*kc}
Csta sta vss {0.15f*kc}
xdup rqa upd vdd vss rtmtb_drv
xdmr rqa meas_req vdd vss rtmtb_drv
xdrr rqa run_req vdd vss rtmtb_drv
xdrst rsta rstn vdd vss rtmtb_drv
xdst sta quiet vdd vss rtmtb_drv

* DEVICE UNDER TEST
* The decisions and stby stay low. pgen takes run and pass.
xrtm ckr quiet quiet quiet rstn meas_req run_req upd ckdiv pd_late qd_late run pass samp ldt stby_sync pass_done vddr vss rtm

* LOADS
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
.tran 1p {tend} 0 1p uic

.control
run
let vh = v(half)[0]
let t1 = 2*tck
meas tran t_rel when v(rstn)=v(half) rise=1 td=$&t1
meas tran t_div when v(ckdiv)=v(half) rise=1 td=$&t_rel

* DIVIDER PHASE
* ckdiv must first rise just after the source edge at 11.5 tck, two rises before the source
* edge at 13.5 tck. Reset released while ck is low would start the count one rise later; the
* sweep then needs ustart one tck later.
let ckdiv_first_tck = t_div/tck
if (ckdiv_first_tck lt 11.5) or (ckdiv_first_tck gt 12)
  echo "rtm check missed: ckdiv first rises at $&ckdiv_first_tck tck"
end

* PER PERIOD
* dt is the request's crossing at rtm's input less the rise of ck_r at rtm's input that takes
* it. A request is taken when ldt, r2 or rq holds its new level half a cycle after that rise.
* Each request's setup edge is the last dt taken before the first one missed, so a miss in
* one period cannot hide behind the next.
let setup = vector(3)
let first_miss = vector(3)
let n = 0
while n lt 3
  let setup[n] = -1
  let first_miss[n] = 1
  let n = n + 1
end
let arrivals = vector(3)
let levels = vector(3)
let k = 0
while k lt periods
  let up = (k - 2*floor(k/2)) eq 0
  let t0 = (13.5 + 8*k)*tck - 0.3*tck
  meas tran r_c when v(ckr)=v(half) rise=1 td=$&t0
  let t0 = r_c - 0.4*tck
  if up
    meas tran d_u when v(upd)=v(half) rise=1 td=$&t0
    meas tran d_m when v(meas_req)=v(half) rise=1 td=$&t0
    meas tran d_r when v(run_req)=v(half) rise=1 td=$&t0
  else
    meas tran d_u when v(upd)=v(half) fall=1 td=$&t0
    meas tran d_m when v(meas_req)=v(half) fall=1 td=$&t0
    meas tran d_r when v(run_req)=v(half) fall=1 td=$&t0
  end
  let t2 = r_c + 0.5*tck
  meas tran o_u find v(ldt) at=$&t2
  meas tran o_m find v(xrtm.r2) at=$&t2
  meas tran o_r find v(xrtm.rq) at=$&t2
  let arrivals[0] = d_u
  let arrivals[1] = d_m
  let arrivals[2] = d_r
  let levels[0] = o_u
  let levels[1] = o_m
  let levels[2] = o_r
  let n = 0
  while n lt 3
    let dt = arrivals[n] - r_c
    let taken = (levels[n] gt vh) eq up
    if taken and (dt lt first_miss[n])
      let setup[n] = dt
    end
    if (not taken) and (first_miss[n] eq 1)
      let first_miss[n] = dt
    end
    let dt_ps = dt*1e12
    echo "request $&n period $&k rising $&up dt_ps $&dt_ps taken $&taken"
    let n = n + 1
  end
  let k = k + 1
end

* SUMMARY
* Negative figures are before the rise of ck_r that takes the request. A setup edge of -1e12
* means the sweep missed from its start, and a first miss of 1e12 that it never missed.
let upd_setup_edge_ps = setup[0]*1e12
let meas_setup_edge_ps = setup[1]*1e12
let run_setup_edge_ps = setup[2]*1e12
let upd_first_miss_ps = first_miss[0]*1e12
let meas_first_miss_ps = first_miss[1]*1e12
let run_first_miss_ps = first_miss[2]*1e12
echo "ckdiv_first_tck = $&ckdiv_first_tck"
echo "upd_setup_edge_ps = $&upd_setup_edge_ps"
echo "upd_first_miss_ps = $&upd_first_miss_ps"
echo "meas_setup_edge_ps = $&meas_setup_edge_ps"
echo "meas_first_miss_ps = $&meas_first_miss_ps"
echo "run_setup_edge_ps = $&run_setup_edge_ps"
echo "run_first_miss_ps = $&run_first_miss_ps"
.endc
.end
