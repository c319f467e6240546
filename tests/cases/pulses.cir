wrdata layouts for the measurement tests
* a: 100 ps clock, 50% duty at mid-swing. b: 28 ps later, 46% duty.
Va a 0 PULSE(0 0.7 10p 10p 10p 40p 100p)
Vb b 0 PULSE(0 0.7 38p 10p 10p 36p 100p)
.control
set num_threads=1
tran 1p 300p 0 1p
wrdata pulses.txt v(a) v(b)
set wr_singlescale
wrdata pulses_single.txt v(a) v(b)
set wr_vecnames
wrdata pulses_names.txt v(a) v(b)
.endc
.end
