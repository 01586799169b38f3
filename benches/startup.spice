KHASP start-up: VDDI, VDD and IREF ramp from zero in 1 us, together and either supply 10 us ahead
.param cdet=10p
.param code=8 cal_step=0
.param ramp=1u start=0
.include ../spice/khasp_channel.spice
.include khasp_fixture.spice

XCHANNEL IN OUT IREF TRIM3 TRIM2 TRIM1 TRIM0 TP CAL_H CAL_L VDDI VDD VSS khasp_channel
VTP TP_DRIVE 0 0
ISTRIP 0 STRIP 0

.control
set wr_singlescale
set wr_vecnames

* The final values come from the operating point at full supply, solved on its own,
* so a preamplifier still railed at the end of the record can never pass.
op
let vdd = v(vdd)
let vddi = v(vddi)
let pre_out = v(xchannel.pre_out)
let out = v(out)
let in = v(in)
let mfs_gate = v(xchannel.xshaper.gb)
print vdd vddi pre_out out in mfs_gate > final.txt

* POWER-UP ORDERS
save v(vdd) v(vddi) v(out) v(in) v(xchannel.pre_out) v(xchannel.xshaper.gb)
tran 50n 300u 0 200n
wrdata startup_together.txt v(vdd) v(vddi) v(out) v(in) v(xchannel.pre_out) v(xchannel.xshaper.gb)

alterparam vdd_delay = 10u
reset
tran 50n 300u 0 200n
wrdata startup_vddi_first.txt v(vdd) v(vddi) v(out) v(in) v(xchannel.pre_out) v(xchannel.xshaper.gb)

alterparam vdd_delay = 0
alterparam vddi_delay = 10u
reset
tran 50n 300u 0 200n
wrdata startup_vdd_first.txt v(vdd) v(vddi) v(out) v(in) v(xchannel.pre_out) v(xchannel.xshaper.gb)
.endc
.end
