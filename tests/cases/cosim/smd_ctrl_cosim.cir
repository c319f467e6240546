smd_ctrl in d_cosim: preset load and acquisition steps with the tree end late

* STIMULUS
* ckdiv at 500 MHz, reset released before the third edge, pd_late held high so that every
* decision steps f down from the preset (11, 15).
vck ck 0 pulse(0 0.7 1n 20p 20p 980p 2n)
vrstn rstn 0 pwl(0 0 4.5n 0 4.52n 0.7)
vpd pd 0 0.7
vlow low 0 0
vhigh high 0 0.7

* BRIDGES AND LOGIC
* Node lists give the wrapper's ports in order (in; out, out_ctl), each from its most
* significant bit down.
ain [low high low low high high low low low pd rstn ck]
+ [d_stby d_pass d_ovf d_c4 d_c3 d_c2 d_c1 d_c0 d_qd d_pd d_rstn d_ck] to_digital
.model to_digital adc_bridge in_low=0.35 in_high=0.35 rise_delay=1p fall_delay=1p

actrl [d_stby d_pass d_ovf d_c4 d_c3 d_c2 d_c1 d_c0 d_qd d_pd d_rstn d_ck]
+ [d_q7 d_q6 d_q5 d_q4 d_q3 d_q2 d_q1 d_q0
+  d_th15 d_th14 d_th13 d_th12 d_th11 d_th10 d_th9 d_th8 d_th7 d_th6 d_th5 d_th4 d_th3 d_th2 d_th1 d_th0
+  d_cs4 d_cs3 d_cs2 d_cs1 d_cs0 d_cld d_run d_meas d_st1 d_st0 d_lock d_qtrim d_qen d_upd] null smd_ctrl
* 50 ps stands for the logic's clock-to-output delay.
.model smd_ctrl d_cosim simulation="ivlng" sim_args=["smd_ctrl_cosim.vvp"] delay=50p

aout [d_st1 d_st0 d_lock d_qen d_upd d_th15 d_th14 d_th13 d_cs4 d_cs3 d_cs2 d_cs1 d_cs0 d_cld d_run d_meas]
+ [st1 st0 lock qen upd th15 th14 th13 cs4 cs3 cs2 cs1 cs0 cld run meas] to_analog
.model to_analog dac_bridge out_low=0 out_high=0.7 out_undef=0.35 t_rise=10p t_fall=10p

.options method=trap
.tran 1p 10n 0 1p

* IN RESET, BEFORE AND AFTER THE FIRST CKDIV EDGE
.meas tran power_on_run find v(run) at=0.5n
.meas tran power_on_upd find v(upd) at=0.5n
.meas tran power_on_th14 find v(th14) at=0.5n
.meas tran reset_run find v(run) at=4n
.meas tran reset_upd find v(upd) at=4n
.meas tran reset_th14 find v(th14) at=4n

* PRESET LOAD ON THE EDGE AT 5 NS
.meas tran load_run find v(run) at=6n
.meas tran load_upd find v(upd) at=6n
.meas tran load_cld find v(cld) at=6n
.meas tran load_cs4 find v(cs4) at=6n
.meas tran load_cs3 find v(cs3) at=6n
.meas tran load_cs2 find v(cs2) at=6n
.meas tran load_cs1 find v(cs1) at=6n
.meas tran load_cs0 find v(cs0) at=6n
.meas tran load_th15 find v(th15) at=6n
.meas tran load_th14 find v(th14) at=6n
.meas tran load_meas find v(meas) at=6n
.meas tran load_st1 find v(st1) at=6n
.meas tran load_st0 find v(st0) at=6n
.meas tran t_ck when v(ck)=0.35 rise=3
.meas tran t_upd when v(upd)=0.35 rise=1
.meas tran upd_delay_ps param='(t_upd - t_ck) * 1e12'

* FIRST STEP DOWN ON THE EDGE AT 7 NS
.meas tran step_upd find v(upd) at=8n
.meas tran step_cld find v(cld) at=8n
.meas tran step_th14 find v(th14) at=8n
.meas tran step_th13 find v(th13) at=8n
.meas tran step_lock find v(lock) at=8n

.end
