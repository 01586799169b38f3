KHASP bias block at trim code 8
.include ../../spice/khasp_bias.spice

.param vdd=1.8

* SUPPLY AND REFERENCE
Vsup vdd 0 {vdd}
Vblock vdd vdd_block 0
Iref vdd iref 20u

* TRIM CODE 8
Vtrim3 trim3_drive 0 {vdd}
Vtrim2 trim2_drive 0 0
Vtrim1 trim1_drive 0 0
Vtrim0 trim0_drive 0 0
Rtrim3 trim3_drive trim3 1k
Rtrim2 trim2_drive trim2 1k
Rtrim1 trim1_drive trim1 1k
Rtrim0 trim0_drive trim0 1k

* PFET DIODE LOADS
* lvt diodes, as in the blocks served, so the pins sit where they will in the channel
Vmeter_ipre vdd load_ipre 0
Vmeter_isha vdd load_isha 0
Vmeter_ibuf vdd load_ibuf 0
Vmeter_ifp vdd load_ifp 0
Vmeter_ifs vdd load_ifs 0
Vmeter_ipz vdd load_ipz 0
XLOAD_IPRE ipre ipre load_ipre vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLOAD_ISHA isha isha load_isha vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLOAD_IBUF ibuf ibuf load_ibuf vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLOAD_IFP ifp ifp load_ifp vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLOAD_IFS ifs ifs load_ifs vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLOAD_IPZ ipz ipz load_ipz vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

XBIAS iref trim3 trim2 trim1 trim0 ipre isha ibuf ifp ifs ipz vref_sh vdd vdd_block 0 khasp_bias

.control
set num_threads=1
op
let ipre_ua = i(Vmeter_ipre)*1e6
let isha_ua = i(Vmeter_isha)*1e6
let ibuf_ua = i(Vmeter_ibuf)*1e6
let ifp_ua = i(Vmeter_ifp)*1e6
let ifs_ua = i(Vmeter_ifs)*1e6
let ipz_ua = i(Vmeter_ipz)*1e6
let vref_sh_v = v(vref_sh)
let bias_ua = i(Vblock)*1e6
echo "ipre_ua = $&ipre_ua"
echo "isha_ua = $&isha_ua"
echo "ibuf_ua = $&ibuf_ua"
echo "ifp_ua = $&ifp_ua"
echo "ifs_ua = $&ifs_ua"
echo "ipz_ua = $&ipz_ua"
echo "vref_sh_v = $&vref_sh_v"
echo "bias_ua = $&bias_ua"
.endc

.end
