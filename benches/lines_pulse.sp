measure line: narrowest input pulse that reaches the last tap
.options method=trap
.param flat=20p
vdd vdd 0 {vdd}
vss vss 0 0

.subckt lines_inv in out vdd vss
Np out in vdd vdd pmos_lvt l=20n nfin=2
Nn out in vss vss nmos_lvt l=20n nfin=2
Cout out vss {0.15f*kc}
.ends

* PULSE DRIVER
vsrc src 0 pulse(0 {vdd} 50p 10p 10p {flat} 2n)
Rsrc src a {100*kr}
xd1 a b vdd vss lines_inv
xd2 b in vdd vss lines_inv

* MEASURE LINE
xm in t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 vdd vss mline
xtl0 t0 vdd vss tapload
xtl1 t1 vdd vss tapload
xtl2 t2 vdd vss tapload
xtl3 t3 vdd vss tapload
xtl4 t4 vdd vss tapload
xtl5 t5 vdd vss tapload
xtl6 t6 vdd vss tapload
xtl7 t7 vdd vss tapload
xtl8 t8 vdd vss tapload
xtl9 t9 vdd vss tapload
xtl10 t10 vdd vss tapload
xtl11 t11 vdd vss tapload
xtl12 t12 vdd vss tapload
xtl13 t13 vdd vss tapload
xtl14 t14 vdd vss tapload
xtl15 t15 vdd vss tapload
xtl16 t16 vdd vss tapload
xtl17 t17 vdd vss tapload
xtl18 t18 vdd vss tapload
xtl19 t19 vdd vss tapload
xtl20 t20 vdd vss tapload
xtl21 t21 vdd vss tapload
xtl22 t22 vdd vss tapload
xtl23 t23 vdd vss tapload
xtl24 t24 vdd vss tapload
xtl25 t25 vdd vss tapload
xtl26 t26 vdd vss tapload
xtl27 t27 vdd vss tapload
xtl28 t28 vdd vss tapload
xtl29 t29 vdd vss tapload
xtl30 t30 vdd vss tapload
xtl31 t31 vdd vss tapload

.tran 1p 900p 0 1p

.csparam half={vdd/2}

.control
* Vectors made before the first run stay visible after every later one.
let low = 0
let high = 40e-12
let flat = high
let passed = 0
let failed = 0
let reached = 0
let count = 0

* UPPER END
* The widest trial runs first. If it does not reach the last tap, no width of the bisection
* can, and the bench stops with an error rather than print a width.
alterparam flat = $&flat
reset
run
meas tran width trig v(in) val=$&half rise=1 targ v(in) val=$&half fall=1
let passed = width
let reached = vecmax(v(t31))
if reached < half
  echo "Error: the widest trial pulse does not reach tap 31"
else

* BISECTION ON THE SOURCE WIDTH
* A pulse narrower than the line's critical width shrinks a little in every unit and dies before
* the last tap. Six halvings of 0 to 40 ps give the critical width to about 0.6 ps.
  while count < 6
    let flat = (low + high) / 2
    alterparam flat = $&flat
    reset
    run
    meas tran width trig v(in) val=$&half rise=1 targ v(in) val=$&half fall=1
    if vecmax(v(t31)) > half
      let high = flat
      let passed = width
    else
      let low = flat
      let failed = width
    end
    let count = count + 1
  end
  let value = passed * 1e12
  echo "min_pulse_pass_ps = $&value"
  let value = failed * 1e12
  echo "min_pulse_fail_ps = $&value"
end
.endc
.end
