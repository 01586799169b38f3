.subckt khasp_buffer IN OUT IBUF VDD VSS

* FOLLOWER
* own n-well on OUT, so no body effect; wide, so |Vgs| stays near 0.6 V at ss_cold
XMF VSS IN OUT OUT sky130_fd_pr__pfet_01v8_lvt W=100 L=0.35 nf=10 ad=14.5 as=14.5 pd=105.8 ps=105.8

* CURRENT SOURCE
* single device, 150 uA; low density keeps Vdsat small for the top of the swing at ss_cold
XMS OUT PB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=120 L=1 nf=12 ad=17.4 as=17.4 pd=125.0 ps=125.0
XMB IBUF IBUF VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=1 ad=2.32 as=2.32 pd=17.16 ps=17.16
XRB IBUF PB VSS sky130_fd_pr__res_high_po W=0.35 L=100
XCB VDD PB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=10 L=10 ad=2.9 as=2.9 pd=20.58 ps=20.58

* WIRE LOADS
cw_out OUT VSS 20f
cw_pb PB VSS 5f

.ends khasp_buffer
