.subckt khasp_pzc IN OUT IPZ VREF_SH VDD VSS

* BLOCKING CAPACITOR
* PRE_OUT sits up to 0.5 V off SUM, so Mpz reaches it through Cb and no DC current
* flows into the shaper. What is left of the tail is the main lobe's area spread over
* Rpz Cb (about 9 us at tt). Cb of about 24 Cc holds it near 0.4% of the peak, and each
* pF more adds 10 fF of bottom plate to the preamplifier's load.
XCB Y IN sky130_fd_pr__cap_mim_m3_1 W=23 L=23 m=10

* MPZ
* isolated p-well on OUT; twice the W/L of Mfp, so Rpz is near Rf/2 at the same density.
* Short, because its channel capacitance hangs on SUM. Two Mfp-sized devices in
* parallel cost 1.7% of gain and 0.6 ns of peaking time at tt.
XMPZ Y GPZ OUT OUT sky130_fd_pr__nfet_01v8_lvt W=0.42 L=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* MPZ REPLICA
* Eleven copies of Mpz share IPZ, 0.091 uA each, against the 0.1 uA that would match the
* Mfp replica's density, because Rpz must be Rf Cf (1/Cc + 1/Cb), 4% above Rf/2. Mfp
* itself sits 2 to 14 mV of gate drive below its replica over the corners (the input-DC
* copy A reads low), so the cancellation is 1% short at ss_cold and 9% over at ff_hot.
XMR0 GPZ GPZ VREF_SH VREF_SH sky130_fd_pr__nfet_01v8_lvt W=0.42 L=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMR1 GPZ GPZ VREF_SH VREF_SH sky130_fd_pr__nfet_01v8_lvt W=0.42 L=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMR2 GPZ GPZ VREF_SH VREF_SH sky130_fd_pr__nfet_01v8_lvt W=0.42 L=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMR3 GPZ GPZ VREF_SH VREF_SH sky130_fd_pr__nfet_01v8_lvt W=0.42 L=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMR4 GPZ GPZ VREF_SH VREF_SH sky130_fd_pr__nfet_01v8_lvt W=0.42 L=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMR5 GPZ GPZ VREF_SH VREF_SH sky130_fd_pr__nfet_01v8_lvt W=0.42 L=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMR6 GPZ GPZ VREF_SH VREF_SH sky130_fd_pr__nfet_01v8_lvt W=0.42 L=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMR7 GPZ GPZ VREF_SH VREF_SH sky130_fd_pr__nfet_01v8_lvt W=0.42 L=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMR8 GPZ GPZ VREF_SH VREF_SH sky130_fd_pr__nfet_01v8_lvt W=0.42 L=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMR9 GPZ GPZ VREF_SH VREF_SH sky130_fd_pr__nfet_01v8_lvt W=0.42 L=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMR10 GPZ GPZ VREF_SH VREF_SH sky130_fd_pr__nfet_01v8_lvt W=0.42 L=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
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
* cw_in is Cb's bottom plate over the substrate (metal3, about 5,400 um2 and 900 um of
* edge). The preamplifier sees it through Cb whichever plate faces down.
cw_in IN VSS 100f
cw_y Y VSS 5f
cw_gpz GPZ VSS 5f

.ends khasp_pzc
