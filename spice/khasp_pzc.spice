.subckt khasp_pzc IN OUT IPZ VREF_SH VDD VSS

* BLOCKING CAPACITOR
* PRE_OUT sits up to 0.5 V above SUM, so Mpz is AC-coupled and no DC current reaches
* the shaper. About ten times Cc: the preamplifier decay is cancelled into a tail that
* is Cc/(Cc + Cb) as large and as much slower. Top plate on Mpz, bottom on the driven side.
XCB Y IN sky130_fd_pr__cap_mim_m3_1 W=23 L=23 m=4

* MPZ
* isolated p-well on OUT; Rpz (Cc series Cb) = Rf Cf, so Rpz is 0.55 Rf at the Mfp
* replica's density
XMPZ Y GPZ OUT OUT sky130_fd_pr__nfet_01v8_lvt W=0.42 L=11 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* MPZ REPLICA
* eleven Mpz copies share IPZ, 0.09 uA each, the Mfp replica's current per square
XMR0 GPZ GPZ VREF_SH VREF_SH sky130_fd_pr__nfet_01v8_lvt W=0.42 L=11 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMR1 GPZ GPZ VREF_SH VREF_SH sky130_fd_pr__nfet_01v8_lvt W=0.42 L=11 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMR2 GPZ GPZ VREF_SH VREF_SH sky130_fd_pr__nfet_01v8_lvt W=0.42 L=11 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMR3 GPZ GPZ VREF_SH VREF_SH sky130_fd_pr__nfet_01v8_lvt W=0.42 L=11 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMR4 GPZ GPZ VREF_SH VREF_SH sky130_fd_pr__nfet_01v8_lvt W=0.42 L=11 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMR5 GPZ GPZ VREF_SH VREF_SH sky130_fd_pr__nfet_01v8_lvt W=0.42 L=11 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMR6 GPZ GPZ VREF_SH VREF_SH sky130_fd_pr__nfet_01v8_lvt W=0.42 L=11 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMR7 GPZ GPZ VREF_SH VREF_SH sky130_fd_pr__nfet_01v8_lvt W=0.42 L=11 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMR8 GPZ GPZ VREF_SH VREF_SH sky130_fd_pr__nfet_01v8_lvt W=0.42 L=11 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMR9 GPZ GPZ VREF_SH VREF_SH sky130_fd_pr__nfet_01v8_lvt W=0.42 L=11 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMR10 GPZ GPZ VREF_SH VREF_SH sky130_fd_pr__nfet_01v8_lvt W=0.42 L=11 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPF IPZ IPZ VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPG GPZ IPZ VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* The replica current is taken back out of VREF_SH by an equal sink, as in the shaper.
XMPK RK IPZ VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNK RK RK VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNS VREF_SH RK VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* holds GPZ against Mpz's gate-channel charge, against VREF_SH and not VSS
XCG GPZ VREF_SH sky130_fd_pr__cap_mim_m3_1 W=10 L=10

* WIRE LOADS
cw_y Y VSS 5f
cw_gpz GPZ VSS 5f

.ends khasp_pzc
