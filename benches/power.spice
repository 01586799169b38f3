KHASP power: idle supply current after start-up
.param cdet=10p
.param code=8 cal_step=0
.param ramp=1u start=0
.param window_start=280u window_end=300u
.csparam window_start={window_start} window_end={window_end} vdd={vdd} vddi={vdd+vddi_offset}
.include ../spice/khasp_channel.spice
.include khasp_fixture.spice

XCHANNEL IN OUT IREF TRIM3 TRIM2 TRIM1 TRIM0 TP CAL_H CAL_L VDDI VDD VSS khasp_channel
VTP TP_DRIVE 0 0
ISTRIP 0 STRIP 0

.control
set wr_singlescale
set wr_vecnames
* IREF is drawn from VDD, so the two supply currents carry it once
print vdd vddi window_start window_end > power_setup.txt
save i(vsupply) i(vsupply_i)
tran 50n 300u 0 200n
wrdata power.txt i(vsupply) i(vsupply_i)
.endc
.end
