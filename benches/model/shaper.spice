KHASP model: shaper and buffer with their bias, driven by preamplifier-like steps
.param code=8
.param ramp=1u start=1
.param step=0
.include header.spice
.include cells.spice
.include pre_out_level.spice
.include ../khasp_supplies.spice
.include ../write_switch.spice

XPZC PRE_OUT SUM IPZ VREF_SH VDD VSS khasp_pzc
XSHAPER PRE_OUT SUM SUM SHA_OUT ISHA IFS VREF_SH VDD VSS khasp_shaper
XBUFFER SHA_OUT OUT IBUF VDD VSS khasp_buffer
XBIAS IREF TRIM3 TRIM2 TRIM1 TRIM0 IPRE ISHA IBUF IFP IFS IPZ VREF_SH VDDI VDD VSS khasp_bias
CW_PRE_OUT PRE_OUT VSS 30f
CW_SHA_OUT SHA_OUT VSS 20f
CW_VREF_SH VREF_SH VSS 20f

* OTHER BIAS OUTPUTS
RIPRE VDD IPRE 10k
RIFP VDDI IFP 100k

* PREAMPLIFIER OUTPUT
* A 5 ns ramp stands for the preamplifier's rise. The fit writes pre_out_level from the
* Mfp deck's operating point, so the pole-zero cell's blocking capacitor holds the
* corner's own DC.
VPRE PRE_DRIVE 0 dc {pre_out_level} ac 1 pwl(0 {pre_out_level} 100n {pre_out_level}
+ 105n {pre_out_level + step})
RPRE PRE_DRIVE PRE_OUT 100

* PIPELINE LOAD
* the fixture's write switch held closed, and its 1 pF cell
VWRITE WRITE 0 {vdd}
VHOLD HOLD 0 0
XSAMPLE OUT CELL WRITE HOLD VDD VSS write_switch
XCELL CELL VSS sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2

.control
set wr_singlescale
set wr_vecnames
op
let sha_out_v = v(sha_out)
let out_v = v(out)
print sha_out_v out_v > shaper_op.txt

* The two smallest steps also give the linear fit, and the pole-zero cell leaves a tail
* of a few microseconds after a held step, so they run for 2 us with the time step capped
* at 0.5 ns. The others give only their peaks.
setplot const
let index = 0
foreach amplitude -0.004 0.004
  alterparam step = $amplitude
  reset
  tran 0.1n 2u 0 0.5n
  wrdata shaper_step_{$&index}.txt v(sha_out) v(out) v(pre_out)
  echo "step_{$&index} = $amplitude" >> shaper_steps.txt
  let index = index + 1
end
foreach amplitude -0.064 -0.048 -0.032 -0.016 0.016 0.032 0.048 0.064
  alterparam step = $amplitude
  reset
  tran 0.1n 400n
  wrdata shaper_step_{$&index}.txt v(sha_out) v(out) v(pre_out)
  echo "step_{$&index} = $amplitude" >> shaper_steps.txt
  let index = index + 1
end
noise v(out) VPRE dec 20 1k 1g
setplot previous
wrdata shaper_noise.txt inoise_spectrum
.endc
.end
