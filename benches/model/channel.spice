KHASP model: the whole channel for the pulse that the model is compared on
.param cdet=10p electrons=24000
.param code=8 cal_step=0
.param ramp=1u start=1
.include header.spice
.include cells.spice
.include khasp_channel.spice
.include ../khasp_fixture.spice

XCHANNEL IN OUT IREF TRIM3 TRIM2 TRIM1 TRIM0 TP CAL_H CAL_L VDDI VDD VSS khasp_channel
VTP TP_DRIVE 0 0

* STRIP CURRENT
ISTRIP 0 STRIP pwl(0 0 100n 0 101n {electrons*1.602177e-19/8n} 108n {electrons*1.602177e-19/8n} 109n 0)

.control
set wr_singlescale
set wr_vecnames
tran 0.1n 400n
wrdata channel_pulse.txt v(out) i(vstrip) v(xchannel.pre_out) v(xchannel.sha_out)
.endc
.end
