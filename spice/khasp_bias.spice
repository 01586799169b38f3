.subckt khasp_bias IREF TRIM3 TRIM2 TRIM1 TRIM0 IPRE ISHA IBUF IFP IFS IPZ VREF_SH VDDI VDD VSS

* REFERENCE
* The IREF pin is also the cascode gate line. The two segments drop about
* 0.26 V at 20 uA, which holds every mirror drain near 0.3 V.
XRCAS1 IREF cas_tap VSS sky130_fd_pr__res_high_po_0p69 l=12.7
XRCAS2 cas_tap vbn VSS sky130_fd_pr__res_high_po_0p69 l=12.7
XMREFC vbn IREF ref_mid VSS sky130_fd_pr__nfet_01v8 W=30 L=1.5 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ cascode, 1.5 um per uA
* Units in this file are separate instances, because copies made with m share one
* mismatch draw.
XMREF1 ref_mid vbn VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=9 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit, 2 uA, gm/Id near 8
XMREF2 ref_mid vbn VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=9 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMREF3 ref_mid vbn VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=9 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMREF4 ref_mid vbn VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=9 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMREF5 ref_mid vbn VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=9 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMREF6 ref_mid vbn VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=9 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMREF7 ref_mid vbn VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=9 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMREF8 ref_mid vbn VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=9 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMREF9 ref_mid vbn VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=9 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMREF10 ref_mid vbn VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=9 ad=0.87 as=0.87 pd=6.58 ps=6.58

* IPRE 20 UA
XMPREC IPRE IREF pre_mid VSS sky130_fd_pr__nfet_01v8 W=30 L=1.5 ad=8.7 as=8.7 pd=60.58 ps=60.58
XMPRE1 pre_mid vbn VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=9 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMPRE2 pre_mid vbn VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=9 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMPRE3 pre_mid vbn VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=9 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMPRE4 pre_mid vbn VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=9 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMPRE5 pre_mid vbn VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=9 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMPRE6 pre_mid vbn VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=9 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMPRE7 pre_mid vbn VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=9 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMPRE8 pre_mid vbn VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=9 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMPRE9 pre_mid vbn VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=9 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMPRE10 pre_mid vbn VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=9 ad=0.87 as=0.87 pd=6.58 ps=6.58

* ISHA 14 UA
XMSHAC ISHA IREF sha_mid VSS sky130_fd_pr__nfet_01v8 W=21 L=1.5 ad=6.09 as=6.09 pd=42.58 ps=42.58
XMSHA1 sha_mid vbn VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=9 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMSHA2 sha_mid vbn VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=9 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMSHA3 sha_mid vbn VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=9 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMSHA4 sha_mid vbn VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=9 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMSHA5 sha_mid vbn VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=9 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMSHA6 sha_mid vbn VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=9 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMSHA7 sha_mid vbn VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=9 ad=0.87 as=0.87 pd=6.58 ps=6.58

* IBUF 10 UA
XMBUFC IBUF IREF buf_mid VSS sky130_fd_pr__nfet_01v8 W=15 L=1.5 ad=4.35 as=4.35 pd=30.58 ps=30.58
XMBUF1 buf_mid vbn VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=9 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMBUF2 buf_mid vbn VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=9 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMBUF3 buf_mid vbn VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=9 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMBUF4 buf_mid vbn VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=9 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMBUF5 buf_mid vbn VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=9 ad=0.87 as=0.87 pd=6.58 ps=6.58

* IFP 1 UA
* A single device of twice the unit length is used here. Two units in
* series read 4 to 7 % low in these models, while L = 18 reads about 1 % high.
XMFPC IFP IREF fp_mid VSS sky130_fd_pr__nfet_01v8 W=1.5 L=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMFP fp_mid vbn VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=18 ad=0.87 as=0.87 pd=6.58 ps=6.58

* IPZ 1 UA
* the same branch as IFP, so the two replicas run from matched currents
XMPZC IPZ IREF pz_mid VSS sky130_fd_pr__nfet_01v8 W=1.5 L=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMPZ pz_mid vbn VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=18 ad=0.87 as=0.87 pd=6.58 ps=6.58

* TRIM FEED
* The IFS units run from their own diode. Sharing vbn would need a 133:1
* size ratio, and lengths much below 8 um do not track over temperature.
* The pfets are lvt because pfet_01v8 needs about 1.2 V of gate drive at
* ss_cold, which would leave the feed cascode too little headroom.
XMFEEDC vbp IREF feed_mid VSS sky130_fd_pr__nfet_01v8 W=3 L=1.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMFEED feed_mid vbn VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=9 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ one unit, 2 uA
XMPIN1 vbp vbp VDD VDD sky130_fd_pr__pfet_01v8_lvt W=3 L=8 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 5 in, 6 out gives 2.4 uA
XMPIN2 vbp vbp VDD VDD sky130_fd_pr__pfet_01v8_lvt W=3 L=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMPIN3 vbp vbp VDD VDD sky130_fd_pr__pfet_01v8_lvt W=3 L=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMPIN4 vbp vbp VDD VDD sky130_fd_pr__pfet_01v8_lvt W=3 L=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMPIN5 vbp vbp VDD VDD sky130_fd_pr__pfet_01v8_lvt W=3 L=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMPOUT1 vbn_trim vbp VDD VDD sky130_fd_pr__pfet_01v8_lvt W=3 L=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMPOUT2 vbn_trim vbp VDD VDD sky130_fd_pr__pfet_01v8_lvt W=3 L=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMPOUT3 vbn_trim vbp VDD VDD sky130_fd_pr__pfet_01v8_lvt W=3 L=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMPOUT4 vbn_trim vbp VDD VDD sky130_fd_pr__pfet_01v8_lvt W=3 L=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMPOUT5 vbn_trim vbp VDD VDD sky130_fd_pr__pfet_01v8_lvt W=3 L=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMPOUT6 vbn_trim vbp VDD VDD sky130_fd_pr__pfet_01v8_lvt W=3 L=8 ad=0.87 as=0.87 pd=6.58 ps=6.58

* TRIM REFERENCE
* Thirteen units at 2.4 uA set the trim unit at 0.185 uA, 1.38 times the 1/9 of 1.2 uA
* used before the pole-zero cell, which lengthened the peaking time by about 1 ns. The
* shorter tau_d takes that back with about equal margins at ss_hot and ff_cold.
XMTREFC vbn_trim IREF tref_mid VSS sky130_fd_pr__nfet_01v8 W=2.2 L=1.5 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ cascode, 13 units
XMTREF1 tref_mid vbn_trim VSS VSS sky130_fd_pr__nfet_01v8 W=0.6 L=20 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ trim unit, 0.185 uA
XMTREF2 tref_mid vbn_trim VSS VSS sky130_fd_pr__nfet_01v8 W=0.6 L=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMTREF3 tref_mid vbn_trim VSS VSS sky130_fd_pr__nfet_01v8 W=0.6 L=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMTREF4 tref_mid vbn_trim VSS VSS sky130_fd_pr__nfet_01v8 W=0.6 L=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMTREF5 tref_mid vbn_trim VSS VSS sky130_fd_pr__nfet_01v8 W=0.6 L=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMTREF6 tref_mid vbn_trim VSS VSS sky130_fd_pr__nfet_01v8 W=0.6 L=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMTREF7 tref_mid vbn_trim VSS VSS sky130_fd_pr__nfet_01v8 W=0.6 L=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMTREF8 tref_mid vbn_trim VSS VSS sky130_fd_pr__nfet_01v8 W=0.6 L=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMTREF9 tref_mid vbn_trim VSS VSS sky130_fd_pr__nfet_01v8 W=0.6 L=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMTREF10 tref_mid vbn_trim VSS VSS sky130_fd_pr__nfet_01v8 W=0.6 L=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMTREF11 tref_mid vbn_trim VSS VSS sky130_fd_pr__nfet_01v8 W=0.6 L=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMTREF12 tref_mid vbn_trim VSS VSS sky130_fd_pr__nfet_01v8 W=0.6 L=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMTREF13 tref_mid vbn_trim VSS VSS sky130_fd_pr__nfet_01v8 W=0.6 L=20 ad=0.174 as=0.174 pd=1.78 ps=1.78

* IFS BASE 1.48 UA
XMBASEC IFS IREF base_mid VSS sky130_fd_pr__nfet_01v8 W=1.35 L=1.5 ad=0.39 as=0.39 pd=3.28 ps=3.28
XMBASE1 base_mid vbn_trim VSS VSS sky130_fd_pr__nfet_01v8 W=0.6 L=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMBASE2 base_mid vbn_trim VSS VSS sky130_fd_pr__nfet_01v8 W=0.6 L=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMBASE3 base_mid vbn_trim VSS VSS sky130_fd_pr__nfet_01v8 W=0.6 L=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMBASE4 base_mid vbn_trim VSS VSS sky130_fd_pr__nfet_01v8 W=0.6 L=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMBASE5 base_mid vbn_trim VSS VSS sky130_fd_pr__nfet_01v8 W=0.6 L=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMBASE6 base_mid vbn_trim VSS VSS sky130_fd_pr__nfet_01v8 W=0.6 L=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMBASE7 base_mid vbn_trim VSS VSS sky130_fd_pr__nfet_01v8 W=0.6 L=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMBASE8 base_mid vbn_trim VSS VSS sky130_fd_pr__nfet_01v8 W=0.6 L=20 ad=0.174 as=0.174 pd=1.78 ps=1.78

* IFS TRIM3 1.48 UA
* The switch is placed above the cascode to keep its drop away from the
* mirror drain. An open branch collapses to VSS and draws no current.
XMBIT3S IFS TRIM3 bit3_top VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMBIT3C bit3_top IREF bit3_mid VSS sky130_fd_pr__nfet_01v8 W=1.35 L=1.5 ad=0.39 as=0.39 pd=3.28 ps=3.28
XMBIT3_1 bit3_mid vbn_trim VSS VSS sky130_fd_pr__nfet_01v8 W=0.6 L=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMBIT3_2 bit3_mid vbn_trim VSS VSS sky130_fd_pr__nfet_01v8 W=0.6 L=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMBIT3_3 bit3_mid vbn_trim VSS VSS sky130_fd_pr__nfet_01v8 W=0.6 L=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMBIT3_4 bit3_mid vbn_trim VSS VSS sky130_fd_pr__nfet_01v8 W=0.6 L=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMBIT3_5 bit3_mid vbn_trim VSS VSS sky130_fd_pr__nfet_01v8 W=0.6 L=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMBIT3_6 bit3_mid vbn_trim VSS VSS sky130_fd_pr__nfet_01v8 W=0.6 L=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMBIT3_7 bit3_mid vbn_trim VSS VSS sky130_fd_pr__nfet_01v8 W=0.6 L=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMBIT3_8 bit3_mid vbn_trim VSS VSS sky130_fd_pr__nfet_01v8 W=0.6 L=20 ad=0.174 as=0.174 pd=1.78 ps=1.78

* IFS TRIM2 0.74 UA
XMBIT2S IFS TRIM2 bit2_top VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMBIT2C bit2_top IREF bit2_mid VSS sky130_fd_pr__nfet_01v8 W=1.35 L=3 ad=0.39 as=0.39 pd=3.28 ps=3.28 $ cascode L doubles as the current halves
XMBIT2_1 bit2_mid vbn_trim VSS VSS sky130_fd_pr__nfet_01v8 W=0.6 L=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMBIT2_2 bit2_mid vbn_trim VSS VSS sky130_fd_pr__nfet_01v8 W=0.6 L=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMBIT2_3 bit2_mid vbn_trim VSS VSS sky130_fd_pr__nfet_01v8 W=0.6 L=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMBIT2_4 bit2_mid vbn_trim VSS VSS sky130_fd_pr__nfet_01v8 W=0.6 L=20 ad=0.174 as=0.174 pd=1.78 ps=1.78

* IFS TRIM1 0.37 UA
XMBIT1S IFS TRIM1 bit1_top VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMBIT1C bit1_top IREF bit1_mid VSS sky130_fd_pr__nfet_01v8 W=1.35 L=6 ad=0.39 as=0.39 pd=3.28 ps=3.28
XMBIT1_1 bit1_mid vbn_trim VSS VSS sky130_fd_pr__nfet_01v8 W=0.6 L=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMBIT1_2 bit1_mid vbn_trim VSS VSS sky130_fd_pr__nfet_01v8 W=0.6 L=20 ad=0.174 as=0.174 pd=1.78 ps=1.78

* IFS TRIM0 0.18 UA
XMBIT0S IFS TRIM0 bit0_top VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMBIT0C bit0_top IREF bit0_mid VSS sky130_fd_pr__nfet_01v8 W=1.35 L=12 ad=0.39 as=0.39 pd=3.28 ps=3.28
XMBIT0_1 bit0_mid vbn_trim VSS VSS sky130_fd_pr__nfet_01v8 W=0.6 L=20 ad=0.174 as=0.174 pd=1.78 ps=1.78

* VREF_SH DIVIDER
* 17 equal segments below VREF_SH and 33 above give 0.34 VDD and draw 5.5 uA at 1.8 V.
* With a Thevenin resistance near 73 kohm, 0.1 uA of load moves VREF_SH by 7 mV.
XRDIV1 tap1 VSS VSS sky130_fd_pr__res_high_po_0p69 l=12.7
XRDIV2 tap2 tap1 VSS sky130_fd_pr__res_high_po_0p69 l=12.7
XRDIV3 tap3 tap2 VSS sky130_fd_pr__res_high_po_0p69 l=12.7
XRDIV4 tap4 tap3 VSS sky130_fd_pr__res_high_po_0p69 l=12.7
XRDIV5 tap5 tap4 VSS sky130_fd_pr__res_high_po_0p69 l=12.7
XRDIV6 tap6 tap5 VSS sky130_fd_pr__res_high_po_0p69 l=12.7
XRDIV7 tap7 tap6 VSS sky130_fd_pr__res_high_po_0p69 l=12.7
XRDIV8 tap8 tap7 VSS sky130_fd_pr__res_high_po_0p69 l=12.7
XRDIV9 tap9 tap8 VSS sky130_fd_pr__res_high_po_0p69 l=12.7
XRDIV10 tap10 tap9 VSS sky130_fd_pr__res_high_po_0p69 l=12.7
XRDIV11 tap11 tap10 VSS sky130_fd_pr__res_high_po_0p69 l=12.7
XRDIV12 tap12 tap11 VSS sky130_fd_pr__res_high_po_0p69 l=12.7
XRDIV13 tap13 tap12 VSS sky130_fd_pr__res_high_po_0p69 l=12.7
XRDIV14 tap14 tap13 VSS sky130_fd_pr__res_high_po_0p69 l=12.7
XRDIV15 tap15 tap14 VSS sky130_fd_pr__res_high_po_0p69 l=12.7
XRDIV16 tap16 tap15 VSS sky130_fd_pr__res_high_po_0p69 l=12.7
XRDIV17 VREF_SH tap16 VSS sky130_fd_pr__res_high_po_0p69 l=12.7
XRDIV18 tap18 VREF_SH VSS sky130_fd_pr__res_high_po_0p69 l=12.7
XRDIV19 tap19 tap18 VSS sky130_fd_pr__res_high_po_0p69 l=12.7
XRDIV20 tap20 tap19 VSS sky130_fd_pr__res_high_po_0p69 l=12.7
XRDIV21 tap21 tap20 VSS sky130_fd_pr__res_high_po_0p69 l=12.7
XRDIV22 tap22 tap21 VSS sky130_fd_pr__res_high_po_0p69 l=12.7
XRDIV23 tap23 tap22 VSS sky130_fd_pr__res_high_po_0p69 l=12.7
XRDIV24 tap24 tap23 VSS sky130_fd_pr__res_high_po_0p69 l=12.7
XRDIV25 tap25 tap24 VSS sky130_fd_pr__res_high_po_0p69 l=12.7
XRDIV26 tap26 tap25 VSS sky130_fd_pr__res_high_po_0p69 l=12.7
XRDIV27 tap27 tap26 VSS sky130_fd_pr__res_high_po_0p69 l=12.7
XRDIV28 tap28 tap27 VSS sky130_fd_pr__res_high_po_0p69 l=12.7
XRDIV29 tap29 tap28 VSS sky130_fd_pr__res_high_po_0p69 l=12.7
XRDIV30 tap30 tap29 VSS sky130_fd_pr__res_high_po_0p69 l=12.7
XRDIV31 tap31 tap30 VSS sky130_fd_pr__res_high_po_0p69 l=12.7
XRDIV32 tap32 tap31 VSS sky130_fd_pr__res_high_po_0p69 l=12.7
XRDIV33 tap33 tap32 VSS sky130_fd_pr__res_high_po_0p69 l=12.7
XRDIV34 tap34 tap33 VSS sky130_fd_pr__res_high_po_0p69 l=12.7
XRDIV35 tap35 tap34 VSS sky130_fd_pr__res_high_po_0p69 l=12.7
XRDIV36 tap36 tap35 VSS sky130_fd_pr__res_high_po_0p69 l=12.7
XRDIV37 tap37 tap36 VSS sky130_fd_pr__res_high_po_0p69 l=12.7
XRDIV38 tap38 tap37 VSS sky130_fd_pr__res_high_po_0p69 l=12.7
XRDIV39 tap39 tap38 VSS sky130_fd_pr__res_high_po_0p69 l=12.7
XRDIV40 tap40 tap39 VSS sky130_fd_pr__res_high_po_0p69 l=12.7
XRDIV41 tap41 tap40 VSS sky130_fd_pr__res_high_po_0p69 l=12.7
XRDIV42 tap42 tap41 VSS sky130_fd_pr__res_high_po_0p69 l=12.7
XRDIV43 tap43 tap42 VSS sky130_fd_pr__res_high_po_0p69 l=12.7
XRDIV44 tap44 tap43 VSS sky130_fd_pr__res_high_po_0p69 l=12.7
XRDIV45 tap45 tap44 VSS sky130_fd_pr__res_high_po_0p69 l=12.7
XRDIV46 tap46 tap45 VSS sky130_fd_pr__res_high_po_0p69 l=12.7
XRDIV47 tap47 tap46 VSS sky130_fd_pr__res_high_po_0p69 l=12.7
XRDIV48 tap48 tap47 VSS sky130_fd_pr__res_high_po_0p69 l=12.7
XRDIV49 tap49 tap48 VSS sky130_fd_pr__res_high_po_0p69 l=12.7
XRDIV50 VDD tap49 VSS sky130_fd_pr__res_high_po_0p69 l=12.7

* 10.9 pF, filter corner 200 kHz at tt and 266 kHz at ff_cold (res and cap low)
* one instance with m=6, because a filter is matched to nothing
* The filter returns to VDDI, the reference of the input. Returned to VSS it carried a
* VSS step onto VREF_SH whole, which the shaper raises by 1 + Cc/Cf2.
XCREF VREF_SH VDDI sky130_fd_pr__cap_mim_m3_1 W=30 L=30 m=6

* WIRE LOADS
cw_iref IREF VSS 15f
cw_vbn vbn VSS 20f
cw_vbp vbp VSS 5f
cw_vbn_trim vbn_trim VSS 15f
cw_ipre IPRE VSS 10f
cw_isha ISHA VSS 10f
cw_ibuf IBUF VSS 10f
cw_ifp IFP VSS 10f
cw_ifs IFS VSS 10f
cw_ipz IPZ VSS 10f
cw_vref_sh VREF_SH VSS 10f

.ends khasp_bias
