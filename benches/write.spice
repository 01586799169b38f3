KHASP write: 24,000 e strip pulse written at 40 MHz into two alternating 1 pF cells
.param cdet=10p electrons=24000
.param code=8 cal_step=0
.param ramp=1u start=1
.include ../spice/khasp_channel.spice
.include khasp_fixture.spice
.csparam electrons={electrons} write_period={write_period} write_edge={write_edge}
.csparam write_base={write_first}

XCHANNEL IN OUT IREF TRIM3 TRIM2 TRIM1 TRIM0 TP CAL_H CAL_L VDDI VDD VSS khasp_channel
VTP TP_DRIVE 0 0

* STRIP CURRENT
ISTRIP 0 STRIP pwl(0 0 100n 0 101n {electrons*1.602177e-19/8n} 108n {electrons*1.602177e-19/8n} 109n 0)

* SECOND CELL
* The fixture's switch and cell are the first. This one closes write_gap after the first
* opens and opens half a period after it, and is held open when write_clock is 0.
* Both cells start closed, so neither begins the run at a value left to leakage. A
* floating cell kicked OUT by 18 mV at its first write (ss_hot) and moved the baseline
* by 0.5 mV for the next 100 ns.
VWRITE_SECOND WRITE_SECOND_DRIVE 0 pulse({write_clock*vdd} 0 {write_first + write_period/2}
+ {write_edge} {write_edge} {write_open} {write_period})
VHOLD_SECOND HOLD_SECOND_DRIVE 0 pulse({(1 - write_clock)*vdd} {vdd} {write_first + write_period/2}
+ {write_edge} {write_edge} {write_open} {write_period})
RWRITE_SECOND WRITE_SECOND_DRIVE WRITE_SECOND 100
RHOLD_SECOND HOLD_SECOND_DRIVE HOLD_SECOND 100
XSAMPLE_SECOND OUT CELL_SECOND WRITE_SECOND HOLD_SECOND VDD VSS write_switch
XCELL_SECOND CELL_SECOND VSS sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2

.control
set wr_singlescale
set wr_vecnames
print electrons > charge.txt
print write_period write_edge > write_setup.txt

* CLOCKED
* The clock's phase against the strip pulse is stepped over half a period, because the
* second cell opens half a period after the first: the four phases put an opening every
* 3.125 ns of the period, and a shift of half a period would repeat the same instants
* with the cells swapped. A reset evaluates write_base again, so the first phase is kept
* in a vector of its own.
alterparam write_clock = 1
setplot const
let index = 0
let base_first = write_base
foreach shift 0 3.125e-9 6.25e-9 9.375e-9
  let first = base_first + $shift
  alterparam write_first = $&first
  reset
  tran 0.1n 180n
  wrdata write_clocked_{$&index}.txt v(cell) v(cell_second) v(out) i(vstrip)
  echo "phase_{$&index} = $shift" >> write_phases.txt
  echo "first_{$&index} = $&first" >> write_phases.txt
  let index = index + 1
end

* HELD
* The first switch is held closed and the second open, which is the load of every other bench.
* The second cell's source still breaks the time step at its edges, so the first phase is
* restored to keep the reference's time steps the same whatever the last phase was.
alterparam write_clock = 0
alterparam write_first = $&base_first
reset
tran 0.1n 180n
wrdata write_held.txt v(cell) v(out) i(vstrip)
.endc
.end
