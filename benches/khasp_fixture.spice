* SUPPLIES
* VDDI, VDD and VSS each from a source of its own through 1 Ohm. The strip and the
* bench's drives stay on the bench ground, so a supply disturbance reaches the input.
.param vddi_offset=0 vdd_delay=0 vddi_delay=0
.param vdd_step=0 vss_step=0 vdd_step_at=1 vss_step_at=1
VSUPPLY SUPPLY 0 dc {vdd} pwl(0 {start*vdd} {vdd_delay+1n} {start*vdd} {vdd_delay+1n+ramp} {vdd}
+ {vdd_step_at} {vdd} {vdd_step_at+1n} {vdd+vdd_step})
RSUPPLY SUPPLY VDD 1
VSUPPLY_I SUPPLY_I 0 dc {vdd+vddi_offset} pwl(0 {start*(vdd+vddi_offset)} {vddi_delay+1n} {start*(vdd+vddi_offset)}
+ {vddi_delay+1n+ramp} {vdd+vddi_offset})
RSUPPLY_I SUPPLY_I VDDI 1
VGROUND GROUND 0 dc 0 pwl(0 0 {vss_step_at} 0 {vss_step_at+1n} {vss_step})
RGROUND GROUND VSS 1
IREF VDD IREF dc 20u pwl(0 {start*20u} {vdd_delay+1n} {start*20u} {vdd_delay+1n+ramp} 20u)

* TRIM CODE
* static levels of the four bits of {code}, 8 (1000) being nominal
VTRIM3 TRIM3_DRIVE 0 {floor(code/8)*vdd}
VTRIM2 TRIM2_DRIVE 0 {(floor(code/4) - 2*floor(code/8))*vdd}
VTRIM1 TRIM1_DRIVE 0 {(floor(code/2) - 2*floor(code/4))*vdd}
VTRIM0 TRIM0_DRIVE 0 {(code - 2*floor(code/2))*vdd}
RTRIM3 TRIM3_DRIVE TRIM3 1k
RTRIM2 TRIM2_DRIVE TRIM2 1k
RTRIM1 TRIM1_DRIVE TRIM1 1k
RTRIM0 TRIM0_DRIVE TRIM0 1k

* CALIBRATION LEVELS
* 0.3 V common mode, where the injector's nfets pass both levels at every corner
VCAL_H CAL_H_DRIVE 0 {0.3 + cal_step/2}
VCAL_L CAL_L_DRIVE 0 {0.3 - cal_step/2}
RCAL_H CAL_H_DRIVE CAL_H 1k
RCAL_L CAL_L_DRIVE CAL_L 1k
RTP TP_DRIVE TP 1k

* STRIP
CDET IN 0 {cdet}
VSTRIP STRIP IN 0

* WRITE SWITCH AND CELL
* The pipeline's write switch and its 1 pF cell, held closed through 100 Ohm. With
* write_clock = 1 it writes at 40 MHz instead, as the first of the write bench's two cells,
* closed for write_width between write_edge edges and open while the second cell writes.
.param write_clock=0 write_period=25n write_edge=0.3n write_gap=0.5n write_first=10n
.param write_width={write_period/2 - 2*write_edge - write_gap}
.param write_open={write_period - write_width - 2*write_edge}
* A held switch gets its first edge 1 s out, past the end of every run, because a pulse
* source breaks the time step at each edge even when its two levels are equal.
.param write_start={write_first + (1 - write_clock)}
VWRITE WRITE_DRIVE 0 pulse({vdd} {(1 - write_clock)*vdd} {write_start} {write_edge} {write_edge}
+ {write_open} {write_period})
VHOLD HOLD_DRIVE 0 pulse(0 {write_clock*vdd} {write_start} {write_edge} {write_edge}
+ {write_open} {write_period})
RWRITE WRITE_DRIVE WRITE 100
RHOLD HOLD_DRIVE HOLD 100
XSAMPLE OUT CELL WRITE HOLD VDD VSS write_switch
XCELL CELL VSS sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2

.subckt write_switch SIGNAL CELL WRITE HOLD VDD VSS
* Sized at ss_cold, where OUT spans 0.92 to 1.35 V and the nfet is nearly off, so the
* pfet carries the write and is weakest at the low end. 8 and 16 um keep the gate under
* 1.4 kOhm over that range, and 1 pF settles to 0.1% within the 11.4 ns write.
* Regular devices are in weak inversion at the low end (19 kOhm with a 64 um pfet), and
* the width they would need leaves a large signal-dependent charge on the cell.
XSAMPLE_N SIGNAL WRITE CELL VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=0.15 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSAMPLE_P SIGNAL HOLD CELL VDD sky130_fd_pr__pfet_01v8_lvt W=16 L=0.35 nf=4 ad=2.32 as=2.32 pd=17.16 ps=17.16
.ends write_switch
