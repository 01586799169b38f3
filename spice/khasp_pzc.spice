.subckt khasp_pzc IN OUT IPZ VREF_SH VDD VSS

* BLOCKING CAPACITOR
* PRE_OUT sits up to 0.5 V off SUM, so Mpz reaches it through Cb and no DC current
* flows into the shaper. What is left of the tail is the main lobe's area spread over
* Rpz (Cb + Cc), about 4.5 us at tt, near 0.75% of the peak. A larger Cb lowers it, but
* each pF adds 10 fF of bottom plate to the preamplifier's load, and the start-up waits
* out about five times Rpz (Cb + Cc) after the preamplifier settles.
XCB Y IN sky130_fd_pr__cap_mim_m3_1 W=23 L=23 m=6

* MPZ
* isolated p-well on OUT; W/L 2.5 times that of Mfp. Short, because its channel
* capacitance hangs on SUM.
XMPZ Y GPZ OUT OUT sky130_fd_pr__nfet_01v8_lvt W=0.42 L=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* MPZ REPLICA
* Eleven copies share IPZ, 0.091 uA each, 0.73 of the Mfp replica's current per square.
* The input cascode lowered Rf by about 11% at tt (model fit), and the length was set with
* it in place, so the cancellation errs towards over-cancelling at every corner, whose
* residue is of the other sign to the slow tail.
XMR0 GPZ GPZ VREF_SH VREF_SH sky130_fd_pr__nfet_01v8_lvt W=0.42 L=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMR1 GPZ GPZ VREF_SH VREF_SH sky130_fd_pr__nfet_01v8_lvt W=0.42 L=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMR2 GPZ GPZ VREF_SH VREF_SH sky130_fd_pr__nfet_01v8_lvt W=0.42 L=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMR3 GPZ GPZ VREF_SH VREF_SH sky130_fd_pr__nfet_01v8_lvt W=0.42 L=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMR4 GPZ GPZ VREF_SH VREF_SH sky130_fd_pr__nfet_01v8_lvt W=0.42 L=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMR5 GPZ GPZ VREF_SH VREF_SH sky130_fd_pr__nfet_01v8_lvt W=0.42 L=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMR6 GPZ GPZ VREF_SH VREF_SH sky130_fd_pr__nfet_01v8_lvt W=0.42 L=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMR7 GPZ GPZ VREF_SH VREF_SH sky130_fd_pr__nfet_01v8_lvt W=0.42 L=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMR8 GPZ GPZ VREF_SH VREF_SH sky130_fd_pr__nfet_01v8_lvt W=0.42 L=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMR9 GPZ GPZ VREF_SH VREF_SH sky130_fd_pr__nfet_01v8_lvt W=0.42 L=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMR10 GPZ GPZ VREF_SH VREF_SH sky130_fd_pr__nfet_01v8_lvt W=0.42 L=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPF IPZ IPZ VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPG GPZ IPZ VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* CURRENT RETURN
* The replica current is taken back out of VREF_SH by an equal sink, as in the shaper.
XMPK RK IPZ VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNK RK RK VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNS VREF_SH RK VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* holds GPZ against Mpz's gate-channel charge, against VREF_SH and not VSS
XCG GPZ VREF_SH sky130_fd_pr__cap_mim_m3_1 W=10 L=10

* WIRE LOADS
* cw_in is Cb's bottom plate over the substrate (metal3, about 3,300 um2 and 560 um of
* edge). The preamplifier sees it through Cb whichever plate faces down.
cw_in IN VSS 60f
cw_y Y VSS 5f
cw_gpz GPZ VSS 5f

.ends khasp_pzc
