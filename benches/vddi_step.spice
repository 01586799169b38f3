KHASP VDDI step: 1 mV step with a 1 ns edge on VDDI alone, then a 24,000 e strip pulse
.param cdet=10p electrons=24000
.param code=8 cal_step=0
.param ramp=1u start=1
* The step waits for the end of the fixture's supply ramp, and the strip pulse comes
* 3 us later, when the preamplifier reset (about 0.34 us) has long returned.
.param step=1m step_at=1.5u strip_at=4.5u
.include ../spice/khasp_channel.spice
.include khasp_fixture.spice
.csparam electrons={electrons} step={step} step_at={step_at} strip_at={strip_at}

XCHANNEL IN OUT IREF TRIM3 TRIM2 TRIM1 TRIM0 TP CAL_H CAL_L VDDI_PIN VDD VSS khasp_channel
VTP TP_DRIVE 0 0

* VDDI STEP
* In series with the fixture's VDDI source and its 1 Ohm, so VDD, VSS and the strip stay quiet.
VSTEP_I VDDI_PIN VDDI pwl(0 0 {step_at} 0 {step_at+1n} {step})

* STRIP CURRENT
ISTRIP 0 STRIP pwl(0 0 {strip_at} 0 {strip_at+1n} {electrons*1.602177e-19/8n} {strip_at+8n}
+ {electrons*1.602177e-19/8n} {strip_at+9n} 0)

.control
save v(out) v(in)
tran 0.1n 4.75u 0 1n

* WINDOWS
let step_base_from = step_at - 100n
let strip_base_from = strip_at - 100n
let strip_end = strip_at + 250n

* STEP EXCURSION
meas tran step_base avg v(out) from=$&step_base_from to=$&step_at
meas tran step_top max v(out) from=$&step_at to=$&strip_at
meas tran step_bottom min v(out) from=$&step_at to=$&strip_at
meas tran in_before find v(in) at=$&step_at
meas tran in_after avg v(in) from=$&strip_base_from to=$&strip_at

* PULSE GAIN
meas tran strip_base avg v(out) from=$&strip_base_from to=$&strip_at
meas tran strip_peak max v(out) from=$&strip_at to=$&strip_end

* FIGURES
let volts_per_electron = (strip_peak - strip_base)/electrons
let gain_mv_per_ke = volts_per_electron*1e6
let excursion = step_top - step_base
if (step_base - step_bottom) > excursion
  let excursion = step_bottom - step_base
end
let vddi_step_mv = excursion*1000
let vddi_step_e = abs(excursion)/volts_per_electron
let vddi_e_per_mv = vddi_step_e/(step*1000)
let in_shift_mv = (in_after - in_before)*1000
print gain_mv_per_ke vddi_step_mv vddi_step_e vddi_e_per_mv in_shift_mv
.endc
.end
