.include khasp_preamp.spice
.include khasp_pzc.spice
.include khasp_shaper.spice
.include khasp_buffer.spice
.include khasp_bias.spice
.include khasp_inject.spice

.subckt khasp_channel IN OUT IREF TRIM3 TRIM2 TRIM1 TRIM0 TP CAL_H CAL_L VDDI VDD VSS
XPREAMP IN IN PRE_OUT IPRE IFP VDDI VDD VSS khasp_preamp
XPZC PRE_OUT SUM IPZ VREF_SH VDD VSS khasp_pzc
XSHAPER PRE_OUT SUM SUM SHA_OUT ISHA IFS VREF_SH VDD VSS khasp_shaper
XBUFFER SHA_OUT OUT IBUF VDD VSS khasp_buffer
XBIAS IREF TRIM3 TRIM2 TRIM1 TRIM0 IPRE ISHA IBUF IFP IFS IPZ VREF_SH VDDI VDD VSS khasp_bias
XINJECT IN TP CAL_H CAL_L VDD VSS khasp_inject

* WIRE LOADS
cw_pre_out PRE_OUT VSS 30f
cw_sha_out SHA_OUT VSS 20f
cw_vref_sh VREF_SH VSS 20f
.ends khasp_channel
