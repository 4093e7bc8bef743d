* Thermometer decoder and switch drivers behind their level shifters, code stepped over every leg and bit
.include ../circuits/dac10.spice

.param vdig = {dvdd}
vsupply vdd 0 {vdd}
vdigital digital 0 {dvdd}
rdigital digital dvdd 1
* The shifters draw vdd from their own source, so that the idle current is the decoder's.
vsupply_shifters vdd_shifters 0 {vdd}

* The default gmin of 1e-12 S across every junction would draw more than the
* decoder leaks at cold, so it is lowered for the idle current.
.option gmin=1e-15

* code pins at dvdd levels, shifted to vdd as in dac10, force off
xshift_code9 vdd_shifters dvdd 0 0 vdd_shifters code9 code9_high level_shifter_force0
xshift_code8 vdd_shifters dvdd 0 0 vdd_shifters code8 code8_high level_shifter_force0
xshift_code7 vdd_shifters dvdd 0 0 vdd_shifters code7 code7_high level_shifter_force0
xshift_code6 vdd_shifters dvdd 0 0 vdd_shifters code6 code6_high level_shifter_force0
xshift_code5 vdd_shifters dvdd 0 0 vdd_shifters code5 code5_high level_shifter_force0
xshift_code4 vdd_shifters dvdd 0 0 vdd_shifters code4 code4_high level_shifter_force0
xshift_code3 vdd_shifters dvdd 0 0 vdd_shifters code3 code3_high level_shifter_force0
xshift_code2 vdd_shifters dvdd 0 0 vdd_shifters code2 code2_high level_shifter_force0
xshift_code1 vdd_shifters dvdd 0 0 vdd_shifters code1 code1_high level_shifter_force0
xshift_code0 vdd_shifters dvdd 0 0 vdd_shifters code0 code0_high level_shifter_force0

xdut vdd 0 code9_high code8_high code7_high code6_high code5_high code4_high code3_high code2_high code1_high code0_high
+ sum_t1 sum_t2 sum_t3 sum_t4 sum_t5 sum_t6 sum_t7 ret_t1 ret_t2 ret_t3 ret_t4 ret_t5 ret_t6 ret_t7
+ sum_b0 sum_b1 sum_b2 sum_b3 sum_b4 sum_b5 sum_b6 ret_b0 ret_b1 ret_b2 ret_b3 ret_b4 ret_b5 ret_b6 vgate
+ thermo_decoder

* switch gate loads
* Estimated from the switches in dac_core.spice. A g5v0d10v5 gate in inversion is about
* 2 fF per um of width at L = 0.5 um (Cox 3.0 fF/um2 and 0.28 fF/um of overlap on each
* side), and every line gets 2 fF of wire. Series units add their widths.
csum_t1 sum_t1 0 18f
csum_t2 sum_t2 0 18f
csum_t3 sum_t3 0 18f
csum_t4 sum_t4 0 18f
csum_t5 sum_t5 0 18f
csum_t6 sum_t6 0 18f
csum_t7 sum_t7 0 18f
cret_t1 ret_t1 0 18f
cret_t2 ret_t2 0 18f
cret_t3 ret_t3 0 18f
cret_t4 ret_t4 0 18f
cret_t5 ret_t5 0 18f
cret_t6 ret_t6 0 18f
cret_t7 ret_t7 0 18f
csum_b6 sum_b6 0 10f
csum_b5 sum_b5 0 6f
csum_b4 sum_b4 0 4f
csum_b3 sum_b3 0 3f
csum_b2 sum_b2 0 4f
csum_b1 sum_b1 0 6f
csum_b0 sum_b0 0 10f
cret_b6 ret_b6 0 10f
cret_b5 ret_b5 0 6f
cret_b4 ret_b4 0 4f
cret_b3 ret_b3 0 3f
cret_b2 ret_b2 0 4f
cret_b1 ret_b1 0 6f
cret_b0 ret_b0 0 10f

* code 0 128 256 384 511 512 640 768 896 1023 896 768 640 512 511 384 256 128 0 1023 0 512, 200 ns each
vcode9 code9_pin 0 pwl(0 0 1e-06 0 1.005e-06 {vdig} 2.8e-06 {vdig} 2.805e-06 0 3.8e-06 0 3.805e-06 {vdig} 4e-06 {vdig} 4.005e-06 0 4.2e-06 0 4.205e-06 {vdig})
rcode9 code9_pin code9 1k
vcode8 code8_pin 0 pwl(0 0 4e-07 0 4.05e-07 {vdig} 1e-06 {vdig} 1.005e-06 0 1.4e-06 0 1.405e-06 {vdig} 2.4e-06 {vdig} 2.405e-06 0 2.8e-06 0 2.805e-06 {vdig} 3.4e-06 {vdig} 3.405e-06 0 3.8e-06 0 3.805e-06 {vdig} 4e-06 {vdig} 4.005e-06 0)
rcode8 code8_pin code8 1k
vcode7 code7_pin 0 pwl(0 0 2e-07 0 2.05e-07 {vdig} 4e-07 {vdig} 4.05e-07 0 6e-07 0 6.05e-07 {vdig} 1e-06 {vdig} 1.005e-06 0 1.2e-06 0 1.205e-06 {vdig} 1.4e-06 {vdig} 1.405e-06 0 1.6e-06 0 1.605e-06 {vdig} 2.2e-06 {vdig} 2.205e-06 0 2.4e-06 0 2.405e-06 {vdig} 2.6e-06 {vdig} 2.605e-06 0 2.8e-06 0 2.805e-06 {vdig} 3.2e-06 {vdig} 3.205e-06 0 3.4e-06 0 3.405e-06 {vdig} 3.6e-06 {vdig} 3.605e-06 0 3.8e-06 0 3.805e-06 {vdig} 4e-06 {vdig} 4.005e-06 0)
rcode7 code7_pin code7 1k
vcode6 code6_pin 0 pwl(0 0 8e-07 0 8.05e-07 {vdig} 1e-06 {vdig} 1.005e-06 0 1.8e-06 0 1.805e-06 {vdig} 2e-06 {vdig} 2.005e-06 0 2.8e-06 0 2.805e-06 {vdig} 3e-06 {vdig} 3.005e-06 0 3.8e-06 0 3.805e-06 {vdig} 4e-06 {vdig} 4.005e-06 0)
rcode6 code6_pin code6 1k
vcode5 code5_pin 0 pwl(0 0 8e-07 0 8.05e-07 {vdig} 1e-06 {vdig} 1.005e-06 0 1.8e-06 0 1.805e-06 {vdig} 2e-06 {vdig} 2.005e-06 0 2.8e-06 0 2.805e-06 {vdig} 3e-06 {vdig} 3.005e-06 0 3.8e-06 0 3.805e-06 {vdig} 4e-06 {vdig} 4.005e-06 0)
rcode5 code5_pin code5 1k
vcode4 code4_pin 0 pwl(0 0 8e-07 0 8.05e-07 {vdig} 1e-06 {vdig} 1.005e-06 0 1.8e-06 0 1.805e-06 {vdig} 2e-06 {vdig} 2.005e-06 0 2.8e-06 0 2.805e-06 {vdig} 3e-06 {vdig} 3.005e-06 0 3.8e-06 0 3.805e-06 {vdig} 4e-06 {vdig} 4.005e-06 0)
rcode4 code4_pin code4 1k
vcode3 code3_pin 0 pwl(0 0 8e-07 0 8.05e-07 {vdig} 1e-06 {vdig} 1.005e-06 0 1.8e-06 0 1.805e-06 {vdig} 2e-06 {vdig} 2.005e-06 0 2.8e-06 0 2.805e-06 {vdig} 3e-06 {vdig} 3.005e-06 0 3.8e-06 0 3.805e-06 {vdig} 4e-06 {vdig} 4.005e-06 0)
rcode3 code3_pin code3 1k
vcode2 code2_pin 0 pwl(0 0 8e-07 0 8.05e-07 {vdig} 1e-06 {vdig} 1.005e-06 0 1.8e-06 0 1.805e-06 {vdig} 2e-06 {vdig} 2.005e-06 0 2.8e-06 0 2.805e-06 {vdig} 3e-06 {vdig} 3.005e-06 0 3.8e-06 0 3.805e-06 {vdig} 4e-06 {vdig} 4.005e-06 0)
rcode2 code2_pin code2 1k
vcode1 code1_pin 0 pwl(0 0 8e-07 0 8.05e-07 {vdig} 1e-06 {vdig} 1.005e-06 0 1.8e-06 0 1.805e-06 {vdig} 2e-06 {vdig} 2.005e-06 0 2.8e-06 0 2.805e-06 {vdig} 3e-06 {vdig} 3.005e-06 0 3.8e-06 0 3.805e-06 {vdig} 4e-06 {vdig} 4.005e-06 0)
rcode1 code1_pin code1 1k
vcode0 code0_pin 0 pwl(0 0 8e-07 0 8.05e-07 {vdig} 1e-06 {vdig} 1.005e-06 0 1.8e-06 0 1.805e-06 {vdig} 2e-06 {vdig} 2.005e-06 0 2.8e-06 0 2.805e-06 {vdig} 3e-06 {vdig} 3.005e-06 0 3.8e-06 0 3.805e-06 {vdig} 4e-06 {vdig} 4.005e-06 0)
rcode0 code0_pin code0 1k

.control
save v(vdd) v(dvdd) i(vsupply) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
+ v(sum_t1) v(sum_t2) v(sum_t3) v(sum_t4) v(sum_t5) v(sum_t6) v(sum_t7)
+ v(ret_t1) v(ret_t2) v(ret_t3) v(ret_t4) v(ret_t5) v(ret_t6) v(ret_t7)
+ v(sum_b0) v(sum_b1) v(sum_b2) v(sum_b3) v(sum_b4) v(sum_b5) v(sum_b6)
+ v(ret_b0) v(ret_b1) v(ret_b2) v(ret_b3) v(ret_b4) v(ret_b5) v(ret_b6)
tran 0.1n 4.4u 0 0.2n
set wr_singlescale
set wr_vecnames
wrdata decoder.txt v(vdd) v(dvdd) i(vsupply) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
+ v(sum_t1) v(sum_t2) v(sum_t3) v(sum_t4) v(sum_t5) v(sum_t6) v(sum_t7)
+ v(ret_t1) v(ret_t2) v(ret_t3) v(ret_t4) v(ret_t5) v(ret_t6) v(ret_t7)
+ v(sum_b0) v(sum_b1) v(sum_b2) v(sum_b3) v(sum_b4) v(sum_b5) v(sum_b6)
+ v(ret_b0) v(ret_b1) v(ret_b2) v(ret_b3) v(ret_b4) v(ret_b5) v(ret_b6)
.endc
.end
