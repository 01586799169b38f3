KHASP tail: 96,000 e hits of each sign, alone and with a 24,000 e hit 200 ns behind them
.param cdet=10p
.param code=8 cal_step=0
.param ramp=1u start=1
.param hit_charge=96000 second_charge=24000 hit_at=100n spacing=200n
.param first_electrons=0 second_electrons=0
.csparam hit_charge={hit_charge} second_charge={second_charge} hit_at={hit_at} spacing={spacing}
.include ../spice/khasp_channel.spice
.include khasp_fixture.spice

XCHANNEL IN OUT IREF TRIM3 TRIM2 TRIM1 TRIM0 TP CAL_H CAL_L VDDI VDD VSS khasp_channel
VTP TP_DRIVE 0 0

* STRIP CURRENT
* two pulses of 8 ns at half height with 1 ns edges, spacing apart
.param first_current={first_electrons*1.602177e-19/8n} second_current={second_electrons*1.602177e-19/8n}
.param second_at={hit_at + spacing}
ISTRIP 0 STRIP pwl(0 0 {hit_at} 0 {hit_at+1n} {first_current} {hit_at+8n} {first_current}
+ {hit_at+9n} 0 {second_at} 0 {second_at+1n} {second_current} {second_at+8n} {second_current}
+ {second_at+9n} 0)

.control
set wr_singlescale
set wr_vecnames
print hit_charge second_charge hit_at spacing > tail_setup.txt
save v(out) i(vstrip)

foreach sign 1 -1
  if $sign > 0
    set polarity = positive
  else
    set polarity = negative
  end
  let hit = $sign*hit_charge
  let second = $sign*second_charge

  * HIT ALONE
  * 4 us, so the tail of the other sign reaches its extremum inside the record. Only the
  * tail is read here, on a 5 ns cap. The peak that it is a share of comes from the next
  * record, which runs the same hit on a 0.5 ns cap.
  alterparam first_electrons = $&hit
  alterparam second_electrons = 0
  reset
  tran 0.1n 4.1u 0 5n
  wrdata tail_{$polarity}_hit.txt v(out) i(vstrip)

  * HIT AND SECOND HIT
  alterparam second_electrons = $&second
  reset
  tran 0.1n 400n 0 0.5n
  wrdata tail_{$polarity}_pair.txt v(out) i(vstrip)

  * SECOND HIT ALONE
  alterparam first_electrons = $&second
  alterparam second_electrons = 0
  reset
  tran 0.1n 200n 0 0.5n
  wrdata tail_{$polarity}_alone.txt v(out) i(vstrip)
end
.endc
.end
