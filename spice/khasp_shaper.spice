.subckt khasp_shaper IN SUM FB OUT ISHA IFS VREF_SH VDD VSS

* COUPLING AND FEEDBACK CAPACITORS
* Cc, 8 unit cells, bottom plates on the preamplifier side
* Units in this file are separate instances, because copies made with m share one
* mismatch draw.
XCC1 SUM IN sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XCC2 SUM IN sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XCC3 SUM IN sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XCC4 SUM IN sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XCC5 SUM IN sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XCC6 SUM IN sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XCC7 SUM IN sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XCC8 SUM IN sky130_fd_pr__cap_mim_m3_1 W=5 L=5
* Cf2, one unit cell
XCF1 FB OUT sky130_fd_pr__cap_mim_m3_1 W=5 L=5

* MFS
* isolated p-well on FB; near 360 kOhm at tt (300 to 440 over the corners), so
* tau_d is about 19 ns with Cf2.
* Kept narrow and short, because its gate-channel charge splits unevenly between
* source and drain in the model and would otherwise make the gain depend on polarity.
XMFS OUT GB FB FB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* GATE BOOTSTRAP
* the gate follows half the output swing, so Vg - (Vs + Vd)/2 holds over the pulse
* four units up, two down: the gate and DC-path capacitance on GB makes up the rest
XCB1 GB OUT sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XCB2 GB OUT sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XCB3 GB OUT sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XCB4 GB OUT sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XCB5 GB VSS sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XCB6 GB VSS sky130_fd_pr__cap_mim_m3_1 W=5 L=5
* DC path from the replica gate: ten fully-on pfets in series, 6 to 13 MOhm.
* The gates sit at VSS and the n-well on VGR, so the path keeps its headroom at
* ss_cold and its well junction leaks into the stiff replica node, not into GB.
XMD0 GB VSS D1 VGR sky130_fd_pr__pfet_01v8_lvt W=0.42 L=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMD1 D1 VSS D2 VGR sky130_fd_pr__pfet_01v8_lvt W=0.42 L=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMD2 D2 VSS D3 VGR sky130_fd_pr__pfet_01v8_lvt W=0.42 L=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMD3 D3 VSS D4 VGR sky130_fd_pr__pfet_01v8_lvt W=0.42 L=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMD4 D4 VSS D5 VGR sky130_fd_pr__pfet_01v8_lvt W=0.42 L=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMD5 D5 VSS D6 VGR sky130_fd_pr__pfet_01v8_lvt W=0.42 L=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMD6 D6 VSS D7 VGR sky130_fd_pr__pfet_01v8_lvt W=0.42 L=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMD7 D7 VSS D8 VGR sky130_fd_pr__pfet_01v8_lvt W=0.42 L=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMD8 D8 VSS D9 VGR sky130_fd_pr__pfet_01v8_lvt W=0.42 L=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMD9 D9 VSS VGR VGR sky130_fd_pr__pfet_01v8_lvt W=0.42 L=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* MFS REPLICA
* nine Mfs copies share IFS (2.13 uA at code 8); the low density keeps VGR
* clear of VDD at ss
XMR0 VGR VGR VREF_SH VREF_SH sky130_fd_pr__nfet_01v8_lvt W=0.42 L=6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMR1 VGR VGR VREF_SH VREF_SH sky130_fd_pr__nfet_01v8_lvt W=0.42 L=6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMR2 VGR VGR VREF_SH VREF_SH sky130_fd_pr__nfet_01v8_lvt W=0.42 L=6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMR3 VGR VGR VREF_SH VREF_SH sky130_fd_pr__nfet_01v8_lvt W=0.42 L=6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMR4 VGR VGR VREF_SH VREF_SH sky130_fd_pr__nfet_01v8_lvt W=0.42 L=6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMR5 VGR VGR VREF_SH VREF_SH sky130_fd_pr__nfet_01v8_lvt W=0.42 L=6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMR6 VGR VGR VREF_SH VREF_SH sky130_fd_pr__nfet_01v8_lvt W=0.42 L=6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMR7 VGR VGR VREF_SH VREF_SH sky130_fd_pr__nfet_01v8_lvt W=0.42 L=6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMR8 VGR VGR VREF_SH VREF_SH sky130_fd_pr__nfet_01v8_lvt W=0.42 L=6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPF IFS IFS VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPG VGR IFS VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* The replica current is taken back out of VREF_SH by an equal sink, so the
* divider only sees the mirror mismatch.
XMPK RK IFS VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNK RK RK VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNS VREF_SH RK VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* holds VGR against the charge of the DC path
XCR VSS VGR VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* INPUT PAIR
* SUM against VREF_SH, 28 uA each; gm sets the closed-loop pole tau_2
XM1A FA SUM TAIL TAIL sky130_fd_pr__pfet_01v8_lvt W=40 L=0.5 nf=8 ad=5.8 as=5.8 pd=42.32 ps=42.32
XM1B FB2 VREF_SH TAIL TAIL sky130_fd_pr__pfet_01v8_lvt W=40 L=0.5 nf=8 ad=5.8 as=5.8 pd=42.32 ps=42.32
XMT TAIL ISHA VDD VDD sky130_fd_pr__pfet_01v8_lvt W=16 L=1 nf=4 ad=2.32 as=2.32 pd=18.32 ps=18.32

* FOLD AND CASCODES
XM9A FA NB VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=1 nf=4 ad=2.9 as=2.9 pd=22.32 ps=22.32
XM9B FB2 NB VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=1 nf=4 ad=2.9 as=2.9 pd=22.32 ps=22.32
XM10A OUT VCN FA VSS sky130_fd_pr__nfet_01v8 W=8 L=0.3 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM10B YB VCN FB2 VSS sky130_fd_pr__nfet_01v8 W=8 L=0.3 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* LOW-VOLTAGE CASCODE MIRROR LOAD
XM7A PA YB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=1 ad=2.32 as=2.32 pd=17.16 ps=17.16
XM7B PB2 YB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=1 ad=2.32 as=2.32 pd=17.16 ps=17.16
XM8A OUT VCP PA VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=0.5 ad=2.32 as=2.32 pd=17.16 ps=17.16
XM8B YB VCP PB2 VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=0.5 ad=2.32 as=2.32 pd=17.16 ps=17.16

* LOCAL BIAS
XMPB ISHA ISHA VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPN NB ISHA VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNB NB NB VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=1 ad=1.45 as=1.45 pd=11.58 ps=11.58
XMPC VCN ISHA VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNC VCN VCN NCR VSS sky130_fd_pr__nfet_01v8 W=4 L=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRNC NCR VSS VSS sky130_fd_pr__res_high_po W=0.35 L=16
XMNP VCP NB VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=1 ad=1.45 as=1.45 pd=11.58 ps=11.58
XMPP VCP VCP PCR VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRPC VDD PCR VSS sky130_fd_pr__res_high_po W=0.35 L=26

.ends khasp_shaper
