smd_ctrl in d_cosim: preset at reset release and acquisition steps with the tree end late

* STIMULUS
* ckdiv at 500 MHz, reset released between the edges at 3 ns and 5 ns, pd_late held high so
* that every vote steps f down by 4 from the preset (11, 15). The wrapper holds the first edge
* after reset (5 ns) from the logic, so the votes fall on the edges at 7 ns and 9 ns.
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
+  d_cs4 d_cs3 d_cs2 d_cs1 d_cs0 d_cld d_run d_meas
+  d_st2 d_st1 d_st0 d_calfail d_trimdone d_lock d_qtrim d_qen d_upd] null smd_ctrl
* 50 ps stands for the logic's clock-to-output delay.
.model smd_ctrl d_cosim simulation="ivlng" sim_args=["smd_ctrl_cosim.vvp"] delay=50p

aout [d_st2 d_st1 d_st0 d_calfail d_trimdone d_lock d_qtrim d_qen d_upd
+  d_th15 d_th14 d_th11 d_th10 d_th7 d_th6 d_cs4 d_cs3 d_cs2 d_cs1 d_cs0 d_cld d_run d_meas]
+ [st2 st1 st0 calfail trimdone lock qtrim qen upd
+  th15 th14 th11 th10 th7 th6 cs4 cs3 cs2 cs1 cs0 cld run meas] to_analog
.model to_analog dac_bridge out_low=0 out_high=0.7 out_undef=0.35 t_rise=10p t_fall=10p

.options method=trap
.tran 1p 12n 0 1p

* IN RESET, BEFORE AND AFTER THE FIRST CKDIV EDGE
.meas tran power_on_run find v(run) at=0.5n
.meas tran power_on_upd find v(upd) at=0.5n
.meas tran power_on_th14 find v(th14) at=0.5n
.meas tran power_on_st1 find v(st1) at=0.5n
.meas tran reset_run find v(run) at=4n
.meas tran reset_upd find v(upd) at=4n
.meas tran reset_th14 find v(th14) at=4n
.meas tran reset_qtrim find v(qtrim) at=4n
.meas tran reset_qen find v(qen) at=4n

* PRESET AT RESET RELEASE, BEFORE THE EDGE AT 5 NS
.meas tran preset_run find v(run) at=4.8n
.meas tran preset_upd find v(upd) at=4.8n
.meas tran preset_cld find v(cld) at=4.8n
.meas tran preset_cs4 find v(cs4) at=4.8n
.meas tran preset_cs3 find v(cs3) at=4.8n
.meas tran preset_cs2 find v(cs2) at=4.8n
.meas tran preset_cs1 find v(cs1) at=4.8n
.meas tran preset_cs0 find v(cs0) at=4.8n
.meas tran preset_th15 find v(th15) at=4.8n
.meas tran preset_th14 find v(th14) at=4.8n
.meas tran preset_meas find v(meas) at=4.8n
.meas tran preset_st2 find v(st2) at=4.8n
.meas tran preset_st1 find v(st1) at=4.8n
.meas tran preset_st0 find v(st0) at=4.8n
.meas tran preset_trimdone find v(trimdone) at=4.8n
.meas tran preset_calfail find v(calfail) at=4.8n
.meas tran preset_lock find v(lock) at=4.8n
.meas tran preset_qtrim find v(qtrim) at=4.8n
.meas tran preset_qen find v(qen) at=4.8n

* THE EDGE AT 5 NS, HELD FROM THE LOGIC: no vote, nothing moves
.meas tran held_upd find v(upd) at=6n
.meas tran held_th11 find v(th11) at=6n
.meas tran held_st1 find v(st1) at=6n

* FIRST VOTE ON THE EDGE AT 7 NS: f from 15 to 11
.meas tran t_ck when v(ck)=0.35 rise=4
.meas tran t_upd when v(upd)=0.35 rise=1
.meas tran upd_delay_ps param='(t_upd - t_ck) * 1e12'
.meas tran step_upd find v(upd) at=8n
.meas tran step_cld find v(cld) at=8n
.meas tran step_th11 find v(th11) at=8n
.meas tran step_th10 find v(th10) at=8n
.meas tran step_st1 find v(st1) at=8n
.meas tran step_lock find v(lock) at=8n

* SECOND VOTE ON THE EDGE AT 9 NS: f from 11 to 7
.meas tran second_upd find v(upd) at=10n
.meas tran second_cld find v(cld) at=10n
.meas tran second_th7 find v(th7) at=10n
.meas tran second_th6 find v(th6) at=10n
.meas tran second_cs3 find v(cs3) at=10n

.end
