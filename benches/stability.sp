* Stability: loop gain at code zero and full scale, probed at the op-amp output, 10 pF load
.include ../circuits/dac10.spice
.include fixture.spice
.include fixture_trim.spice

* two DACs, at code 0 and at code 1023, each with its own probe between drive and out
xzero vdd dvdd 0 vref vcm vret ibias pd drive_zero out sum_zero sum_zero
+ zero9 zero8 zero7 zero6 zero5 zero4 zero3 zero2 zero1 zero0
+ trim1_0 trim1_1 trim1_2 trim1_3 trim2_0 trim2_1 trim2_2 trim2_3 trim3_0 trim3_1 trim3_2 trim3_3
+ trim4_0 trim4_1 trim4_2 trim4_3 trim5_0 trim5_1 trim5_2 trim5_3 trim6_0 trim6_1 trim6_2 trim6_3
+ trim7_0 trim7_1 trim7_2 trim7_3
+ offset5 offset4 offset3 offset2 offset1 offset0
+ dac10_loop
xfull vdd dvdd 0 vref vcm vret ibias_full pd drive_full out_full sum_full sum_full
+ full9 full8 full7 full6 full5 full4 full3 full2 full1 full0
+ trim1_0 trim1_1 trim1_2 trim1_3 trim2_0 trim2_1 trim2_2 trim2_3 trim3_0 trim3_1 trim3_2 trim3_3
+ trim4_0 trim4_1 trim4_2 trim4_3 trim5_0 trim5_1 trim5_2 trim5_3 trim6_0 trim6_1 trim6_2 trim6_3
+ trim7_0 trim7_1 trim7_2 trim7_3
+ offset5 offset4 offset3 offset2 offset1 offset0
+ dac10_loop
cload_full out_full 0 10p
* the second DAC's own 10 uA bias, as each DAC in use has
ibiassource_full 0 ibias_full 10u

* code pins through 1 kOhm
vzero zero_pin 0 0
rzero9 zero_pin zero9 1k
rzero8 zero_pin zero8 1k
rzero7 zero_pin zero7 1k
rzero6 zero_pin zero6 1k
rzero5 zero_pin zero5 1k
rzero4 zero_pin zero4 1k
rzero3 zero_pin zero3 1k
rzero2 zero_pin zero2 1k
rzero1 zero_pin zero1 1k
rzero0 zero_pin zero0 1k
vfull full_pin 0 {vdig}
rfull9 full_pin full9 1k
rfull8 full_pin full8 1k
rfull7 full_pin full7 1k
rfull6 full_pin full6 1k
rfull5 full_pin full5 1k
rfull4 full_pin full4 1k
rfull3 full_pin full3 1k
rfull2 full_pin full2 1k
rfull1 full_pin full1 1k
rfull0 full_pin full0 1k

* probes: series voltage source, shunt current source into the loaded side
vprobe_zero out drive_zero dc 0 ac 1
iprobe_zero 0 out dc 0 ac 0
vprobe_full out_full drive_full dc 0 ac 1
iprobe_full 0 out_full dc 0 ac 0

.control
set wr_singlescale
ac dec 40 10 1g
wrdata stability_voltage.txt v(drive_zero) v(out) v(drive_full) v(out_full)
* the feedback network's own transfer, out to summing node, in the same run
wrdata stability_feedback.txt v(sum_zero) v(out) v(sum_full) v(out_full)
alter vprobe_zero acmag = 0
alter vprobe_full acmag = 0
alter iprobe_zero acmag = 1
alter iprobe_full acmag = 1
ac dec 40 10 1g
wrdata stability_current.txt i(vprobe_zero) i(vprobe_full)
.endc
.end
