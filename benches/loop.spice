KHASP loop: preamplifier and shaper loop gain by double injection at FB
.param cdet=10p
.param code=8 cal_step=0
.param ramp=1u start=1
.include ../spice/khasp_channel.spice
.include khasp_fixture.spice

* CHANNEL WITH BOTH LOOPS OPEN AT FB
XPREAMP IN FB_PRE_PIN PRE_OUT IPRE IFP VDDI VDD VSS khasp_preamp
XPZC PRE_OUT SUM IPZ VREF_SH VDD VSS khasp_pzc
XSHAPER PRE_OUT SUM FB_SHA_PIN SHA_OUT ISHA IFS VREF_SH VDD VSS khasp_shaper
XBUFFER SHA_OUT OUT IBUF VDD VSS khasp_buffer
XBIAS IREF TRIM3 TRIM2 TRIM1 TRIM0 IPRE ISHA IBUF IFP IFS IPZ VREF_SH VDDI VDD VSS khasp_bias
XINJECT IN TP CAL_H CAL_L VDD VSS khasp_inject
CW_PRE_OUT PRE_OUT VSS 30f
CW_SHA_OUT SHA_OUT VSS 20f
CW_VREF_SH VREF_SH VSS 20f
VTP TP_DRIVE 0 0
ISTRIP 0 STRIP 0

* PROBES
* The voltage source closes each loop at DC; the ammeters split the injected current
* between the feedback side and the summing node.
VINJECT_PRE FB_PRE IN dc 0 ac 0
VRETURN_PRE FB_PRE FB_PRE_PIN 0
IINJECT_PRE 0 FB_PRE dc 0 ac 0
VINJECT_SHA FB_SHA SUM dc 0 ac 0
VRETURN_SHA FB_SHA FB_SHA_PIN 0
IINJECT_SHA 0 FB_SHA dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
op

alter vinject_pre acmag=1
ac dec 40 1k 3g
wrdata loop_preamp_v.txt v(fb_pre) v(in)
alter vinject_pre acmag=0
alter iinject_pre acmag=1
ac dec 40 1k 3g
wrdata loop_preamp_i.txt i(vreturn_pre) i(vinject_pre)
alter iinject_pre acmag=0

alter vinject_sha acmag=1
ac dec 40 1k 3g
wrdata loop_shaper_v.txt v(fb_sha) v(sum)
alter vinject_sha acmag=0
alter iinject_sha acmag=1
ac dec 40 1k 3g
wrdata loop_shaper_i.txt i(vreturn_sha) i(vinject_sha)
.endc
.end
