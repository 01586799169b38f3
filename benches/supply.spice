KHASP supply: 10 mV steps on VDD and then VSS with VDDI quiet, then a 24,000 e strip pulse
.param cdet=10p electrons=24000
.param code=8 cal_step=0
.param ramp=1u start=1
* Each step comes 3 us after the last event, so the VREF_SH filter (0.8 us) has settled.
* The first waits for the end of the fixture's supply ramp, which still has time points
* at 1 us when the supplies start at full value.
.param step=10m vdd_at=1.5u vss_at=4.5u strip_at=7.5u
.include ../spice/khasp_channel.spice
.include khasp_fixture.spice
.csparam electrons={electrons} step={step} vdd_step_at={vdd_at} vss_step_at={vss_at}

XCHANNEL IN OUT IREF TRIM3 TRIM2 TRIM1 TRIM0 TP CAL_H CAL_L VDDI VDD VSS khasp_channel
VTP TP_DRIVE 0 0

* STRIP CURRENT
ISTRIP 0 STRIP pwl(0 0 {strip_at} 0 {strip_at+1n} {electrons*1.602177e-19/8n} {strip_at+8n}
+ {electrons*1.602177e-19/8n} {strip_at+9n} 0)

.control
set wr_singlescale
set wr_vecnames
print electrons > charge.txt
print vdd_step_at vss_step_at > supply_setup.txt
alterparam vdd_step = $&step
alterparam vdd_step_at = $&vdd_step_at
alterparam vss_step = $&step
alterparam vss_step_at = $&vss_step_at
reset
save v(out) i(vstrip)
tran 0.1n 7.75u 0 1n
wrdata supply.txt v(out) i(vstrip)
.endc
.end
