KHASP model: preamplifier with its bias, loaded by the pole-zero cell and the shaper
.param cdet=10p electrons=0
.param code=8
.param ramp=1u start=1
.include header.spice
.include cells.spice
.include ../khasp_supplies.spice

XPREAMP IN IN PRE_OUT IPRE IFP VDDI VDD VSS khasp_preamp
XBIAS IREF TRIM3 TRIM2 TRIM1 TRIM0 IPRE ISHA IBUF IFP IFS IPZ VREF_SH VDDI VDD VSS khasp_bias

* NEXT STAGE
* The preamplifier's closed-loop output impedance is a few kOhm and the shaper's summing
* node is far from a stiff ground, so the preamplifier is loaded by the pole-zero cell and
* the shaper themselves, which the buffer loads in turn. Only PRE_OUT is read from this run.
XPZC PRE_OUT SUM IPZ VREF_SH VDD VSS khasp_pzc
XSHAPER PRE_OUT SUM SUM SHA_OUT ISHA IFS VREF_SH VDD VSS khasp_shaper
XBUFFER SHA_OUT OUT IBUF VDD VSS khasp_buffer
CW_PRE_OUT PRE_OUT VSS 30f
CW_SHA_OUT SHA_OUT VSS 20f
CW_VREF_SH VREF_SH VSS 20f

* STRIP
* the pulse bench's strip current
CDET IN 0 {cdet}
ISTRIP 0 STRIP dc 0 ac 1 pwl(0 0 100n 0 101n {electrons*1.602177e-19/8n} 108n {electrons*1.602177e-19/8n} 109n 0)
VSTRIP STRIP IN 0

.control
set wr_singlescale
set wr_vecnames
op
let pre_out_v = v(pre_out)
let in_v = v(in)
print pre_out_v in_v > preamp_op.txt

* pulses on both sides of the 24,000 e that the model is compared on
setplot const
let index = 0
foreach charge -48000 -12000 12000 48000
  alterparam electrons = $charge
  reset
  tran 0.1n 400n 0 0.5n
  wrdata preamp_pulse_{$&index}.txt v(pre_out) i(vstrip)
  echo "pulse_{$&index} = $charge" >> preamp_pulses.txt
  let index = index + 1
end

* input-referred current noise at two detector capacitances
foreach capacitance 0 20p
  alterparam cdet = $capacitance
  reset
  noise v(pre_out) ISTRIP dec 20 1k 1g
  setplot previous
  wrdata preamp_noise_{$capacitance}.txt inoise_spectrum
end
.endc
.end
