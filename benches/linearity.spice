KHASP linearity: strip pulses of +/-12,000 to +/-96,000 e, one transient each
.param cdet=10p electrons=24000
.param code=8 cal_step=0
.param ramp=1u start=1
.include ../spice/khasp_channel.spice
.include khasp_fixture.spice

XCHANNEL IN OUT IREF TRIM3 TRIM2 TRIM1 TRIM0 TP CAL_H CAL_L VDDI VDD VSS khasp_channel
VTP TP_DRIVE 0 0

* STRIP CURRENT
ISTRIP 0 STRIP pwl(0 0 100n 0 101n {electrons*1.602177e-19/8n} 108n {electrons*1.602177e-19/8n} 109n 0)

.control
set wr_singlescale
set wr_vecnames
let index = 0
foreach charge -96000 -72000 -48000 -24000 -12000 12000 24000 48000 72000 96000
  alterparam electrons = $charge
  reset
  tran 0.1n 400n 0 0.5n
  wrdata linearity_{$&index}.txt v(out) v(xchannel.sha_out) i(vstrip)
  echo "electrons_{$&index} = $charge" >> charges.txt
  let index = index + 1
end
.endc
.end
