KHASP model: Mfp's large-signal current, forced through the preamplifier's feedback at DC
.param cdet=10p
.param code=8
.param ramp=1u start=1
.include header.spice
.include cells.spice
.include ../khasp_supplies.spice

XPREAMP IN IN PRE_OUT IPRE IFP VDDI VDD VSS khasp_preamp
XBIAS IREF TRIM3 TRIM2 TRIM1 TRIM0 IPRE ISHA IBUF IFP IFS IPZ VREF_SH VDDI VDD VSS khasp_bias
CW_PRE_OUT PRE_OUT VSS 30f

* OTHER BIAS OUTPUTS
* The pole-zero cell, shaper and buffer are left out, because Cb and Cc block DC. Their
* bias sinks are kept in saturation.
RISHA VDD ISHA 10k
RIBUF VDD IBUF 10k
RIFS VDD IFS 100k
RIPZ VDD IPZ 100k

* FORCED CURRENT
CDET IN 0 {cdet}
ITEST_IN 0 IN 0
ITEST_OUT IN 0 0

.control
set wr_singlescale
set wr_vecnames
op
let pre_out_v = v(pre_out)
let in_v = v(in)
print pre_out_v in_v > mfp_op.txt

* outward from zero in each direction
dc ITEST_IN 0 400n 5n
wrdata mfp_in.txt v(pre_out) v(in)
dc ITEST_OUT 0 400n 5n
wrdata mfp_out.txt v(pre_out) v(in)
.endc
.end
