KHASP pulse: 24,000 e strip pulse at the nominal trim code
.param cdet=10p electrons=24000
.param code=8 cal_step=0
.param ramp=1u start=1
.csparam electrons={electrons}
.include ../spice/khasp_channel.spice
.include khasp_fixture.spice

XCHANNEL IN OUT IREF TRIM3 TRIM2 TRIM1 TRIM0 TP CAL_H CAL_L VDDI VDD VSS khasp_channel
VTP TP_DRIVE 0 0

* STRIP CURRENT
* 8 ns at half height with 1 ns edges; positive charge flows into IN
ISTRIP 0 STRIP pwl(0 0 100n 0 101n {electrons*1.602177e-19/8n} 108n {electrons*1.602177e-19/8n} 109n 0)

.control
set wr_singlescale
set wr_vecnames
op
let mfs_gate_offset_mv = (v(xchannel.xshaper.gb) - v(xchannel.xshaper.vgr))*1000
let vdd_less_vgr_v = v(vdd) - v(xchannel.xshaper.vgr)
let vddi_less_gfp_v = v(vddi) - v(xchannel.xpreamp.gfp)
let vref_sh_v = v(xchannel.vref_sh)
let preamp_offset_mv = (v(xchannel.pre_out) - v(in))*1000
print mfs_gate_offset_mv vdd_less_vgr_v vddi_less_gfp_v vref_sh_v preamp_offset_mv
print electrons > charge.txt
tran 0.1n 400n 0 0.5n
wrdata pulse.txt v(out) v(xchannel.pre_out) v(xchannel.sha_out) i(vstrip)
.endc
.end
