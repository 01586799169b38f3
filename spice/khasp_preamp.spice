.subckt khasp_preamp IN FB OUT IPRE IFP VDDI VDD VSS

* INPUT DEVICE
* 100 fingers of 10 um, interdigitated; 550 uA, Cgg near Cdet/6 and short L for gm per area
XM1 D IN VDDI VDDI sky130_fd_pr__pfet_01v8 W=1000 L=0.35 nf=100 ad=145 as=145 pd=1029 ps=1029
* The input cascode keeps F off the drain of XM1, so a VSS step puts no charge on IN
* through the output conductance and Cgd of XM1. Its gate is the input DC copy A, so XM1
* keeps Vsd = Vsg(XM1) - Vsg(XM6), 0.28 to 0.48 V over the corners.
XM6 F A D VDDI sky130_fd_pr__pfet_01v8_lvt W=100 L=0.35 nf=10 ad=14.5 as=14.5 pd=105.8 ps=105.8

* FOLD AND CASCODE
* sink 670 uA as 33 units of the reference cell; the 210 Ohm degeneration cuts its
* noise current, which would otherwise match the input device's
* XM2 and XRS2 share one mismatch draw here. The mismatch rows run on the extracted
* preamplifier, where each finger and segment is a device of its own.
XM2 F VBN S2 VSS sky130_fd_pr__nfet_01v8 W=396 L=2 nf=33 ad=57.42 as=57.42 pd=415.8 ps=415.8
XRS2 S2 VSS VSS sky130_fd_pr__res_high_po W=1.41 L=28.5 m=33
* 120 uA cascode branch, wide for the fold pole. VCN, its filter and the body stay on
* VSS, so F follows VSS with the sink: the sink sits near its triode edge, and held
* against VDDI it would turn a VSS step into an offset step at IN.
XM3 OUT VCN F VSS sky130_fd_pr__nfet_01v8 W=60 L=0.3 nf=12 ad=8.7 as=8.7 pd=63.48 ps=63.48

* CASCODED PMOS LOAD
* 6 x the 20 uA reference
XM4 P VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=108 L=1 nf=12 ad=15.66 as=15.66 pd=111.5 ps=111.5
XM5 OUT VCP P VDD sky130_fd_pr__pfet_01v8_lvt W=30 L=1 nf=6 ad=4.35 as=4.35 pd=31.74 ps=31.74

* OUTPUT LOAD
* sets the loop crossover at 0 pF well below the fold pole, and with it tau_1 at 10 pF
* returned to VDDI, so a VSS step does not kick OUT through Cc into the shaper
XCL1 OUT VDDI sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XCL2 OUT VDDI sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XCL3 OUT VDDI sky130_fd_pr__cap_mim_m3_1 W=5 L=5

* FEEDBACK
* Cf, four unit cells
* Units in this file are separate instances, because copies made with m share one
* mismatch draw.
XCF1 FB OUT sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XCF2 FB OUT sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XCF3 FB OUT sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XCF4 FB OUT sky130_fd_pr__cap_mim_m3_1 W=5 L=5
* Mfp, isolated p-well on FB; about 1.6 MOhm at tt (1.3 to 1.9 over the corners)
* with the replica at 0.05 uA per device.
* One short device, because its gate-channel charge loads Cf unevenly between polarities.
XMF OUT GFP FB FB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* MFP REPLICA
* A copies the input DC: a 1/100 slice of XM1 at 5.5 uA, with IFP on top (6.5 uA sink)
XMA A A VDDI VDDI sky130_fd_pr__pfet_01v8 W=10 L=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMNA A NB SA VSS sky130_fd_pr__nfet_01v8 W=3.9 L=2 ad=1.131 as=1.131 pd=8.38 ps=8.38
XRSA SA VSS VSS sky130_fd_pr__res_high_po W=1.41 L=87
* twenty Mfp copies in parallel share IFP
XMR0 GFP GFP A A sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMR1 GFP GFP A A sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMR2 GFP GFP A A sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMR3 GFP GFP A A sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMR4 GFP GFP A A sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMR5 GFP GFP A A sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMR6 GFP GFP A A sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMR7 GFP GFP A A sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMR8 GFP GFP A A sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMR9 GFP GFP A A sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMR10 GFP GFP A A sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMR11 GFP GFP A A sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMR12 GFP GFP A A sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMR13 GFP GFP A A sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMR14 GFP GFP A A sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMR15 GFP GFP A A sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMR16 GFP GFP A A sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMR17 GFP GFP A A sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMR18 GFP GFP A A sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMR19 GFP GFP A A sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* A is also the input cascode gate, and its sink's noise (XRSA, XRSB through NB) reached
* IN through D, so A is filtered to VDDI here.
XCA VDDI A VDDI VDDI sky130_fd_pr__pfet_01v8_lvt W=12 L=14 nf=2 ad=1.74 as=1.74 pd=12.7 ps=12.7
XMPF IFP IFP VDDI VDDI sky130_fd_pr__pfet_01v8_lvt W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPG GFP IFP VDDI VDDI sky130_fd_pr__pfet_01v8_lvt W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Holds GFP against the gate-channel charge of Mfp, 0.8 pF to VDDI. A MOS capacitor on
* VSS carried a VSS step onto GFP and through the replicas' Cgs onto A.
XCG GFP VDDI sky130_fd_pr__cap_mim_m3_1 W=13 L=30

* LOCAL BIAS
XMPB IPRE IPRE VDD VDD sky130_fd_pr__pfet_01v8_lvt W=18 L=1 nf=2 ad=2.61 as=2.61 pd=18.58 ps=18.58
XMPN NB IPRE VDD VDD sky130_fd_pr__pfet_01v8_lvt W=18 L=1 nf=2 ad=2.61 as=2.61 pd=18.58 ps=18.58
XMNB NB NB SB VSS sky130_fd_pr__nfet_01v8 W=12 L=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
XRSB SB VSS VSS sky130_fd_pr__res_high_po W=1.41 L=28.5
XMPC VCN VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=9 L=1 ad=2.61 as=2.61 pd=18.58 ps=18.58
XMNC VCN VCN NCR VSS sky130_fd_pr__nfet_01v8 W=6 L=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
XRNC NCR VSS VSS sky130_fd_pr__res_high_po W=0.35 L=36
XMNP VCP VBN SP VSS sky130_fd_pr__nfet_01v8 W=6 L=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
XRSP SP VSS VSS sky130_fd_pr__res_high_po W=1.41 L=56.5
XMPP VCP VCP PCR VDD sky130_fd_pr__pfet_01v8_lvt W=3 L=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XRPC VDD PCR VSS sky130_fd_pr__res_high_po W=0.35 L=32

* GATE FILTERS
* below 100 kHz, so the reference noise is not mirrored up by 33 into the sink
XRN NB VBN VSS sky130_fd_pr__res_high_po W=0.35 L=500
XCN VSS VBN VSS VSS sky130_fd_pr__nfet_01v8 W=60 L=20 nf=3 ad=5.8 as=5.8 pd=40.58 ps=40.58
XCCN VSS VCN VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XCCP VDD VCP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=20 L=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XRP IPRE VBP VSS sky130_fd_pr__res_high_po W=0.35 L=500
XCP VDD VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=20 L=20 ad=5.8 as=5.8 pd=40.58 ps=40.58

.ends khasp_preamp
