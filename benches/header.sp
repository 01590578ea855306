knotrow_header bench: sleep current, wake ramp, restore droop and wake energy
* Two headers: one asleep with vddv held at 0 V (full supply across it, upper bound of sleep
* current), one woken into decap + domain load, then hit with a 0.6 pC restore pulse.
.param vdd=1.2
.temp 27
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../cells/knotrow_header.spice
.options method=gear reltol=1e-4

* always-on logic supply of the controller's sleep output, kept off the measured vdd sources
vddc vddc 0 dc {vdd}

* asleep: sleep = 1 from a kit inverter, vddv clamped to 0 V
vdd_sleep vdd_s 0 dc {vdd}
vsleep_s sleep_s_in 0 dc 0
xsleep_drv_s sleep_s sleep_s_in vddc 0 sg13g2_inv_1
vvddv_clamp vddv_s 0 dc 0
xhdr_sleep sleep_s vdd_s vddv_s 0 knotrow_header

* wake: sleep falls at 2 ns (80 ps input edge through a kit inverter), rises again at 60 ns
vdd_wake vdd_w 0 dc {vdd}
vsleep_w sleep_w_in 0 pwl 0 0 2n 0 2.08n {vdd} 60n {vdd} 60.08n 0
xsleep_drv_w sleep_w sleep_w_in vddc 0 sg13g2_inv_1
xhdr_wake sleep_w vdd_w vddv_w 0 knotrow_header
* domain stand-in (estimate): 32 precharged bitlines near 20 fF, 256 cells, decoder and wordlines
cdomain vddv_w 0 1.5p
* precharge restore after a short: 1.2 mA for 0.5 ns = 0.6 pC, 0.1 ns edges
irestore vddv_w 0 pwl 0 0 50n 0 50.1n 1.2m 50.5n 1.2m 50.6n 0
.ic v(vddv_w)=0

.save v(sleep_w) v(vddv_w) v(xhdr_wake.hdr_gate) i(vdd_sleep) i(vvddv_clamp) i(vdd_wake)
.tran 20p 65n

* (a) sleep current from vdd (header and its driver), averaged after settling
.meas tran i_sleep avg i(vdd_sleep) from=10n to=45n
.meas tran i_clamp avg i(vvddv_clamp) from=10n to=45n
.meas tran sleep_na param='-i_sleep*1e9'
.meas tran sleep_into_vddv_na param='i_clamp*1e9'
* (b) wake: sleep 50 % falling to vddv at 95 % of vdd; gate slew to 10 % of vdd; peak inrush
.meas tran t_sleep_fall when v(sleep_w)='0.5*vdd' fall=1
.meas tran t_vddv_95 when v(vddv_w)='0.95*vdd' rise=1
.meas tran wake_ns param='(t_vddv_95-t_sleep_fall)*1e9'
.meas tran t_gate_on when v(xhdr_wake.hdr_gate)='0.1*vdd' fall=1
.meas tran gate_on_ns param='(t_gate_on-t_sleep_fall)*1e9'
.meas tran i_inrush min i(vdd_wake) from=2n to=40n
.meas tran inrush_ma param='-i_inrush*1e3'
* (d) energy drawn from vdd for one wake, header driver included
.meas tran q_wake integ i(vdd_wake) from=2n to=42n
.meas tran wake_pj param='-q_wake*vdd*1e12'
* (c) restore droop, the sag left 2.5 ns after the pulse starts (next wordline rise), recovery tau
.meas tran v_before find v(vddv_w) at=49.9n
.meas tran v_min min v(vddv_w) from=50n to=56n
.meas tran droop_mv param='(v_before-v_min)*1e3'
.meas tran droop_pct param='(v_before-v_min)/vdd*100'
.meas tran v_at_wl find v(vddv_w) at=52.5n
.meas tran sag_at_wl_pct param='(v_before-v_at_wl)/vdd*100'
.meas tran v_rec_1 find v(vddv_w) at=51n
.meas tran v_rec_2 find v(vddv_w) at=53n
.meas tran recovery_tau_ns param='2/ln((v_before-v_rec_1)/(v_before-v_rec_2))'
* turn-off: sleep 50 % rising to the header gate at 90 % of vdd
.meas tran t_sleep_rise when v(sleep_w)='0.5*vdd' rise=1
.meas tran t_gate_off when v(xhdr_wake.hdr_gate)='0.9*vdd' rise=1 from=59n
.meas tran turnoff_ns param='(t_gate_off-t_sleep_rise)*1e9'
.end
