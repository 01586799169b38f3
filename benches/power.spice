KHASP power: idle supply current after start-up
.param cdet=10p
.param trim3=1 trim2=0 trim1=0 trim0=0 cal_step=0
.param ramp=1u vdd_start=0 iref_start=0
.param window_start=280u window_end=300u iref=20u
.csparam window_start={window_start} window_end={window_end} iref={iref} vdd={vdd}
.include ../spice/khasp_channel.spice
.include khasp_fixture.spice

XCHANNEL IN OUT IREF TRIM3 TRIM2 TRIM1 TRIM0 TP CAL_H CAL_L VDD 0 khasp_channel
VTP TP_DRIVE 0 0
ISTRIP 0 STRIP 0

.control
set wr_singlescale
set wr_vecnames
print vdd iref window_start window_end > power_setup.txt
save i(vsupply)
tran 50n 300u 0 200n
wrdata power.txt i(vsupply)
.endc
.end
