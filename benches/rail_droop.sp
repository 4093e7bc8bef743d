* Gate rail droop: full-scale step from code 0 to 1023 and back through the decoder, 10 pF load
.include ../circuits/dac10.spice
.include fixture.spice
.include fixture_trim.spice

xdut vdd dvdd 0 vref vcm vret ibias out
+ code9 code8 code7 code6 code5 code4 code3 code2 code1 code0
+ trim1_0 trim1_1 trim1_2 trim1_3 trim2_0 trim2_1 trim2_2 trim2_3 trim3_0 trim3_1 trim3_2 trim3_3
+ trim4_0 trim4_1 trim4_2 trim4_3 trim5_0 trim5_1 trim5_2 trim5_3 trim6_0 trim6_1 trim6_2 trim6_3
+ trim7_0 trim7_1 trim7_2 trim7_3
+ dac10

* every code pin from one source through its own 1 kOhm, 5 ns edges
vstep step_pin 0 pwl(0 0 1u 0 1.005u {vdig} 5u {vdig} 5.005u 0)
rcode9 step_pin code9 1k
rcode8 step_pin code8 1k
rcode7 step_pin code7 1k
rcode6 step_pin code6 1k
rcode5 step_pin code5 1k
rcode4 step_pin code4 1k
rcode3 step_pin code3 1k
rcode2 step_pin code2 1k
rcode1 step_pin code1 1k
rcode0 step_pin code0 1k

.tran 1n 9u 0 1n

.control
run

* droop from the rail's level just before each step
meas tran rail_idle find v(xdut.xloop.vgate) at=0.99u
meas tran rail_full find v(xdut.xloop.vgate) at=4.99u
meas tran rail_low_rise min v(xdut.xloop.vgate) from=1u to=5u
meas tran rail_low_fall min v(xdut.xloop.vgate) from=5u to=9u
meas tran supply find v(vdd) at=0.99u

* Output drift at code 1023 while the rail recovers, from 2 us after the step to the end of the
* hold, in LSB of 1 V / 1024. The loop has settled by then, so this is the droop's own effect.
meas tran out_early find v(out) at=3u
meas tran out_late find v(out) at=4.99u

let droop_rise_mv = 1000 * (rail_idle - rail_low_rise)
let droop_fall_mv = 1000 * (rail_full - rail_low_fall)
compose droops values droop_rise_mv droop_fall_mv
let droop_mv = vecmax(droops)
let rail_drop_mv = 1000 * (supply - rail_idle)
print droop_rise_mv
print droop_fall_mv
print droop_mv
print rail_drop_mv
let out_drift_lsb = 1024 * (out_early - out_late)
print out_drift_lsb
.endc
.end
