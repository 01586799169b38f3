KHASP calibration: 24,000 e at typical MIM capacitance from one unit, rising then falling TP
.param cdet=10p electrons=24000
.param code=8
.param ramp=1u start=1
.param unit_cap={2e-15*(5+0.15)*(5+0.15)}
.param cal_step={electrons*1.602177e-19/unit_cap}
.param t_rise=200n t_fall=1200n window=400n
.csparam t_rise={t_rise} t_fall={t_fall} window={window}
.include ../spice/khasp_channel.spice
.include khasp_fixture.spice

XCHANNEL IN OUT IREF TRIM3 TRIM2 TRIM1 TRIM0 TP CAL_H CAL_L VDDI VDD VSS khasp_channel
VTP TP_DRIVE 0 pwl(0 0 {t_rise} 0 {t_rise+1n} {vdd} {t_fall} {vdd} {t_fall+1n} 0)
ISTRIP 0 STRIP 0

.control
set wr_singlescale
set wr_vecnames
print t_rise t_fall window > calib_setup.txt
* A 0.5 ns step cap read both peaks 0.01 mV high against a 0.05 ns cap, and 0.25 ns
* reads them within 0.003 mV.
tran 0.1n 1.6u 0 0.25n
wrdata calib.txt v(out)
.endc
.end
