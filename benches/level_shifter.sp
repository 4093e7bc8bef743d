* Level shifters against vdd 3.6 V, into a decoder input and the largest trim switch gate
.include ../circuits/dac10.spice

* supplies
* Each supply is on from the start unless a power-up run ramps it from zero. Each shifter
* draws both supplies through its own sense sources, and the loads draw vdd directly.
.param vdd_start = 1
.param vdd_ramp_at = 100n
.param dvdd_start = 1
.param dvdd_ramp_at = 100n
vsupply vdd 0 pwl(0 {vdd * vdd_start} {vdd_ramp_at} {vdd * vdd_start} {vdd_ramp_at + 1u} {vdd})
vdigital dvdd_source 0 pwl(0 {dvdd * dvdd_start} {dvdd_ramp_at} {dvdd * dvdd_start} {dvdd_ramp_at + 1u} {dvdd})
rdigital dvdd_source dvdd 1
vsense_decoder vdd vdd_decoder 0
vsense_trim vdd vdd_trim 0
vsense_force1 vdd vdd_force1 0
vsense_decoder_digital dvdd dvdd_decoder 0
vsense_trim_digital dvdd dvdd_trim 0
vsense_force1_digital dvdd dvdd_force1 0

* The default gmin of 1e-12 S across every junction would draw more than the
* shifter leaks at cold, so it is lowered for the static current.
.option gmin=1e-15

* input at dvdd through 1 kOhm, 5 ns edges
.param rise_at = 100n
.param fall_at = 600n
vinput in_pin 0 pwl(0 0 {rise_at} 0 {rise_at + 5n} {dvdd} {fall_at} {dvdd} {fall_at + 5n} 0)
rinput_decoder in_pin in_decoder 1k
rinput_trim in_pin in_trim 1k
rinput_force1 in_pin in_force1 1k

* forcing 0 into both loads and forcing 1 into a decoder input, force off
xdecoder_shifter vdd_decoder dvdd_decoder 0 0 vdd in_decoder out_decoder level_shifter_force0
xtrim_shifter vdd_trim dvdd_trim 0 0 vdd in_trim out_trim level_shifter_force0
xforce1_shifter vdd_force1 dvdd_force1 0 0 vdd in_force1 out_force1 level_shifter_force1

* decoder input buffer with its rail inverter, as on each code pin
xbuffer out_decoder buffer vdd 0 thermo_decoder_input
xrail buffer rail vdd 0 thermo_decoder_rail
xforce1_buffer out_force1 force1_buffer vdd 0 thermo_decoder_input
xforce1_rail force1_buffer force1_rail vdd 0 thermo_decoder_rail

* largest trim switch of dac_core, at the ladder's levels
vreference reference 0 0.4
rreference reference trim_drain 10
vleg leg 0 0.45
rleg leg trim_source 33k
xswitch trim_drain out_trim trim_source 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=8 ad=0.58 as=0.725 pd=6.32 ps=7.9 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0

.control
* signoff writes the corner's .param cards after the deck, where a card of ours would lose
* to them, so vdd is set here, after parsing.
alterparam vdd = 3.6
reset

* run state
* Made before the first analysis, these vectors live in the constants plot and survive
* every run below.
let vdd_used_v = 0
let powerup_vdd_first_na = 0
let powerup_dvdd_first_na = 0
let powerup_out_max_v = 0
let powerup_out_min_v = 0
let powerup_out_end_v = 0
let corner_dvdd = 0
let level = 0
let lowest = 0
let passed = 1
let high = 0
let low = 0
let floor_v = 0.8
let step_v = 0.01

* delays and static current at the corner's dvdd
tran 0.2n 1.1u 0 0.05n
let vdd_used_v = mean(v(vdd))
print vdd_used_v
let corner_dvdd = v(dvdd_source)[0]
let half_in = corner_dvdd / 2
let half_out = vdd_used_v / 2
meas tran rise_decoder trig v(in_decoder) val=$&half_in rise=1 targ v(out_decoder) val=$&half_out rise=1
meas tran rise_trim trig v(in_trim) val=$&half_in rise=1 targ v(out_trim) val=$&half_out rise=1
meas tran fall_decoder trig v(in_decoder) val=$&half_in fall=1 targ v(out_decoder) val=$&half_out fall=1
meas tran fall_trim trig v(in_trim) val=$&half_in fall=1 targ v(out_trim) val=$&half_out fall=1
meas tran rise_force1 trig v(in_force1) val=$&half_in rise=1 targ v(out_force1) val=$&half_out rise=1
meas tran fall_force1 trig v(in_force1) val=$&half_in fall=1 targ v(out_force1) val=$&half_out fall=1
let delay_rise_ns = 1e9 * max(max(rise_decoder, rise_trim), rise_force1)
let delay_fall_ns = 1e9 * max(max(fall_decoder, fall_trim), fall_force1)
print delay_rise_ns delay_fall_ns
meas tran high_decoder avg i(vsense_decoder) from=350n to=600n
meas tran high_trim avg i(vsense_trim) from=350n to=600n
meas tran low_decoder avg i(vsense_decoder) from=850n to=1.1u
meas tran low_trim avg i(vsense_trim) from=850n to=1.1u
meas tran high_force1 avg i(vsense_force1) from=350n to=600n
meas tran low_force1 avg i(vsense_force1) from=850n to=1.1u
let static_current_na = 1e9 * max(max(max(high_decoder, high_trim), max(low_decoder, low_trim)), max(high_force1, low_force1))
print static_current_na

* power-up in either order, from every node at zero
* Input low throughout. One supply ramps at 0.1 us, the other at 3 us, and the first one's
* current is taken while the other is still off.
alterparam vdd_start = 0
alterparam dvdd_start = 0
alterparam rise_at = 10u
alterparam fall_at = 20u
alterparam dvdd_ramp_at = 3u
reset
tran 10n 6u uic
meas tran vdd_first_decoder avg i(vsense_decoder) from=2u to=3u
meas tran vdd_first_trim avg i(vsense_trim) from=2u to=3u
meas tran vdd_first_force1 avg i(vsense_force1) from=2u to=3u
let powerup_vdd_first_na = 1e9 * max(max(vdd_first_decoder, vdd_first_trim), vdd_first_force1)
let powerup_out_max_v = max(max(vecmax(v(out_decoder)), vecmax(v(out_trim))), vecmax(v(out_force1)))
let powerup_out_min_v = min(min(vecmin(v(out_decoder)), vecmin(v(out_trim))), vecmin(v(out_force1)))
let last = length(time) - 1
let powerup_out_end_v = max(max(v(out_decoder)[last], v(out_trim)[last]), v(out_force1)[last])
alterparam vdd_ramp_at = 3u
alterparam dvdd_ramp_at = 100n
reset
tran 10n 6u uic
meas tran dvdd_first_decoder avg i(vsense_decoder_digital) from=2u to=3u
meas tran dvdd_first_trim avg i(vsense_trim_digital) from=2u to=3u
meas tran dvdd_first_force1 avg i(vsense_force1_digital) from=2u to=3u
let powerup_dvdd_first_na = 1e9 * max(max(dvdd_first_decoder, dvdd_first_trim), dvdd_first_force1)
let powerup_out_max_v = max(powerup_out_max_v, max(max(vecmax(v(out_decoder)), vecmax(v(out_trim))), vecmax(v(out_force1))))
let powerup_out_min_v = min(powerup_out_min_v, min(min(vecmin(v(out_decoder)), vecmin(v(out_trim))), vecmin(v(out_force1))))
let last = length(time) - 1
let powerup_out_end_v = max(powerup_out_end_v, max(max(v(out_decoder)[last], v(out_trim)[last]), v(out_force1)[last]))
print powerup_vdd_first_na powerup_dvdd_first_na powerup_out_min_v powerup_out_max_v powerup_out_end_v
alterparam vdd_start = 1
alterparam dvdd_start = 1

* lowest dvdd, stepped down from the corner's in 10 mV
* Every output must sit within 10 % of its rail 20 ns after each input edge's 50 % point.
alterparam rise_at = 10n
alterparam fall_at = 60n
let level = corner_dvdd
while passed
  alterparam dvdd = $&level
  reset
  tran 0.5n 90n
  meas tran before_decoder find v(out_decoder) at=9n
  meas tran before_trim find v(out_trim) at=9n
  meas tran before_force1 find v(out_force1) at=9n
  meas tran risen_decoder find v(out_decoder) at=32.5n
  meas tran risen_trim find v(out_trim) at=32.5n
  meas tran risen_force1 find v(out_force1) at=32.5n
  meas tran fallen_decoder find v(out_decoder) at=82.5n
  meas tran fallen_trim find v(out_trim) at=82.5n
  meas tran fallen_force1 find v(out_force1) at=82.5n
  let high = 0.9 * vdd_used_v
  let low = 0.1 * vdd_used_v
  let passed = (before_decoder lt low) and (before_trim lt low) and (risen_decoder gt high) and (risen_trim gt high)
  let passed = passed and (fallen_decoder lt low) and (fallen_trim lt low)
  let passed = passed and (before_force1 lt low) and (risen_force1 gt high) and (fallen_force1 lt low)
  if passed
    let lowest = level
  end
  let level = level - step_v
  if level lt floor_v - 1e-6
    let passed = 0
  end
end

* Nothing passing leaves dvdd_min_v unprinted, which fails the row. A sweep that still
* passes at its floor reports the floor, and floor_reached says so.
if lowest gt 0
  let dvdd_min_v = lowest
  let floor_reached = lowest lt (floor_v + 1e-6)
  print dvdd_min_v floor_reached
else
  echo no dvdd at or below the corner level completes both edges
end
.endc
.end
