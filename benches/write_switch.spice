.subckt write_switch SIGNAL CELL WRITE HOLD VDD VSS
* Sized at ss_cold, where OUT spans 0.92 to 1.35 V and the nfet is nearly off, so the
* pfet carries the write and is weakest at the low end. 8 and 16 um keep the gate under
* 1.4 kOhm over that range, and 1 pF settles to 0.1% within the 11.4 ns write.
* Regular devices are in weak inversion at the low end (19 kOhm with a 64 um pfet), and
* the width they would need leaves a large signal-dependent charge on the cell.
XSAMPLE_N SIGNAL WRITE CELL VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=0.15 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSAMPLE_P SIGNAL HOLD CELL VDD sky130_fd_pr__pfet_01v8_lvt W=16 L=0.35 nf=4 ad=2.32 as=2.32 pd=17.16 ps=17.16
.ends write_switch
