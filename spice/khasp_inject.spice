.subckt khasp_inject OUT TP CAL_H CAL_L VDD VSS

* INJECTION CAPACITOR
XCinj OUT plate sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ one unit cell, same edge term as the feedback capacitor

* PLATE SWITCHES
* CAL_H and CAL_L must stay below about 0.45 V (0.3 V common mode is used). At ss
* and 1.62 V both devices of a gate are nearly off around mid-rail, so the nfet
* carries the levels.
Xhigh_n plate TP CAL_H VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum size, settles a 24 ke step to 0.1% in 4 ns
Xhigh_p plate tp_bar CAL_H VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum size, the nfet carries these levels
Xlow_n plate tp_bar CAL_L VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ matches Xhigh_n so both edges inject alike
Xlow_p plate TP CAL_L VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ matches Xhigh_p

* TP COMPLEMENT
Xinv_n tp_bar TP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ load is two gates and a short wire
Xinv_p tp_bar TP VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice the nfet for a mid-rail threshold

* ESTIMATED WIRE LOADS
cw_plate plate VSS 3f
cw_tp_bar tp_bar VSS 2f

.ends khasp_inject
