KHASP noise: .noise from the strip current to OUT, and a 24,000 e transient of the same netlist
.param cdet=10p electrons=24000
.param code=8 cal_step=0
.param ramp=1u start=1
.csparam electrons={electrons}
.include ../spice/khasp_channel.spice
.include khasp_fixture.spice

XCHANNEL IN OUT IREF TRIM3 TRIM2 TRIM1 TRIM0 TP CAL_H CAL_L VDDI VDD VSS khasp_channel
VTP TP_DRIVE 0 0

* STRIP CURRENT
ISTRIP 0 STRIP dc 0 ac 1 pwl(0 0 100n 0 101n {electrons*1.602177e-19/8n} 108n {electrons*1.602177e-19/8n} 109n 0)

.control
set wr_singlescale
set wr_vecnames
op
noise v(out) ISTRIP dec 20 1k 1g
print onoise_total > noise_total.txt
print electrons > charge.txt
tran 0.1n 400n 0 0.5n
wrdata pulse.txt v(out) i(vstrip)
.endc
.end
