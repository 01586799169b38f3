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

* SAMPLING SWITCH AND CELL
* transmission gate held closed, then the 1 pF pipeline cell
XSAMPLE_N OUT VDD CELL VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSAMPLE_P CELL VSS OUT VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCELL CELL VSS sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2
