* Power-down control alone: thresholds, sequence, pd pulses and the series switch
.include ../circuits/dac10.spice

* supplies and references
* dvdd dips slowly for the detector, and vdd for the rail hold, whose copy of the gate rail
* follows vdd. vgate sits 0.1 V under vdd, as the rail does once charged.
vsupply vdd 0 pwl(0 {vdd} 250u {vdd} 300u 1.8 350u {vdd})
vgate_source gate_source 0 {vdd - 0.1}
vdigital digital 0 pwl(0 {dvdd} 150u {dvdd} 200u 0 250u {dvdd})
rdigital digital dvdd 1
rgate_source gate_source vgate 10k
vreturn vret 0 1.4
vreference reference 0 0.4
rreference reference vref 10
vcommon vcm 0 1.4
* the ladder's 100 uA through the series switch
rladder vref_ladder vret 10k
cload out 0 10p

* pd: a 10 us power-down, pulses of 50 to 250 ns, then pulses about the entry delay
vpowerdown powerdown 0 pwl(0 0
+ 10u 0 10.005u {vdd} 20u {vdd} 20.005u 0
+ 30u 0 30.005u {vdd} 30.05u {vdd} 30.055u 0
+ 36u 0 36.005u {vdd} 36.1u {vdd} 36.105u 0
+ 42u 0 42.005u {vdd} 42.15u {vdd} 42.155u 0
+ 48u 0 48.005u {vdd} 48.2u {vdd} 48.205u 0
+ 54u 0 54.005u {vdd} 54.25u {vdd} 54.255u 0
+ 60u 0 60.005u {vdd} 61.4u {vdd} 61.405u 0
+ 70u 0 70.005u {vdd} 71.65u {vdd} 71.655u 0
+ 80u 0 80.005u {vdd} 81.9u {vdd} 81.905u 0
+ 90u 0 90.005u {vdd} 92.15u {vdd} 92.155u 0
+ 100u 0 100.005u {vdd} 102.4u {vdd} 102.405u 0
+ 110u 0 110.005u {vdd} 112.65u {vdd} 112.655u 0
+ 120u 0 120.005u {vdd} 122.9u {vdd} 122.905u 0
+ 130u 0 130.005u {vdd} 133.15u {vdd} 133.155u 0
+ 140u 0 140.005u {vdd} 143.4u {vdd} 143.405u 0)
rpowerdown powerdown pd 1k

* loads of the shifters' force inputs (22 forcing gates and 88 series gates)
cforce force 0 30f
cforce_n force_n 0 300f

xdut vdd 0 dvdd pd vgate vret vref vref_ladder vcm out force force_n cut cut_n power_control

.tran 5n 350u 0 20n

.control
run
let half = v(vdd)[0] / 2

* pull-up and series switch, pd low and all up
meas tran pullup_current find i(vpowerdown) at=8u
let pd_pullup_ua = abs(pullup_current) * 1e6
meas tran ladder_end find v(vref_ladder) at=8u
meas tran pin_end find v(vref) at=8u
let series_ohm = (ladder_end - pin_end) / ((1.4 - ladder_end) / 10k)

* sequence of the 10 us power-down
meas tran force_at when v(force) = $&half rise=1 from=9u
meas tran cut_at when v(cut) = $&half rise=1 from=9u
meas tran park_at when v(xdut.park) = $&half rise=1 from=9u
meas tran open_at when v(xdut.connect) = $&half fall=1 from=9u
meas tran bias_at when v(cut) = $&half fall=1 from=19u
meas tran close_at when v(xdut.connect) = $&half rise=1 from=19u
meas tran unpark_at when v(xdut.park) = $&half fall=1 from=19u
meas tran release_at when v(force) = $&half fall=1 from=19u
let entry_delay_us = (cut_at - force_at) * 1e6
let entry_spread_ns = (max(max(cut_at, park_at), open_at) - min(min(cut_at, park_at), open_at)) * 1e9
let wake_unpark_us = (unpark_at - bias_at) * 1e6
let wake_close_ns = (close_at - bias_at) * 1e9
let release_after_unpark_ns = (release_at - unpark_at) * 1e9

* pulses, judged by benches/power_control.py
set wr_singlescale
wrdata power_control.txt v(vdd) v(force) v(cut) v(xdut.park)

* detector
meas tran dvdd_absent_v find v(dvdd) when v(xdut.present) = $&half fall=1 from=150u
meas tran dvdd_present_v find v(dvdd) when v(xdut.present) = $&half rise=1 from=200u

* rail hold, vgate - vret
meas tran rail_low when v(xdut.rail_ok) = $&half fall=1 from=250u
meas tran rail_high when v(xdut.rail_ok) = $&half rise=1 from=300u
meas tran rail_low_gate find v(xdut.rail_copy) at=rail_low
meas tran rail_high_gate find v(xdut.rail_copy) at=rail_high
let rail_off_v = rail_low_gate - 1.4
let rail_on_v = rail_high_gate - 1.4

print pd_pullup_ua series_ohm entry_delay_us entry_spread_ns wake_unpark_us wake_close_ns release_after_unpark_ns
print dvdd_absent_v dvdd_present_v rail_off_v rail_on_v
.endc
.end
