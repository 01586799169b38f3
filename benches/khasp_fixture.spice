.include khasp_supplies.spice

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

.include write_switch.spice
