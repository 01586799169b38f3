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
