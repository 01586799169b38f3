KHASP test-charge injector bench
.include ../../spice/khasp_inject.spice

.param vdd=1.8
.param cal_high=0.33625 cal_low=0.26375

* SUPPLY
Vdd vdd 0 {vdd}

* VIRTUAL GROUND
Vhold hold 0 0.8
Vmeter out hold 0

* TEST PULSE
Vtp tp_source 0 pwl(0 0 100n 0 101n {vdd} 600n {vdd} 601n 0)
Rtp tp_source tp 1k

* CALIBRATION LEVELS
Vcal_h cal_h_source 0 {cal_high}
Rcal_h cal_h_source cal_h 1k
Vcal_l cal_l_source 0 {cal_low}
Rcal_l cal_l_source cal_l 1k

Xinject out tp cal_h cal_l vdd 0 khasp_inject

.control
set num_threads=1

* Keep the step at 10 ps, because the ammeter integral drifts with coarser steps
* (3% low on the rising edge at 100 ps, 0.003% at 10 ps).
tran 10p 800n

* CHARGE PER EDGE
meas tran q_rise integ i(Vmeter) from=90n to=190n
meas tran q_fall integ i(Vmeter) from=590n to=690n
meas tran i_idle avg i(Vmeter) from=300n to=590n
meas tran v_cal_h find v(cal_h) at=590n
meas tran v_cal_l find v(cal_l) at=590n

* The expected charge takes the capacitance from the model, so it follows the corner.
let c_inject = @c.xinject.xcinj.c1[capacitance]
let q_rise_fc = q_rise * 1e15
let q_fall_fc = q_fall * 1e15
let q_expected_fc = c_inject * (v_cal_h - v_cal_l) * 1e15
let i_idle_pa = i_idle * 1e12
print q_rise_fc q_fall_fc q_expected_fc i_idle_pa
.endc

.end
