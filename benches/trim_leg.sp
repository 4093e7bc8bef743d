Trim range of thermometer leg 1

.include ../circuits/dac10.spice

* supplies and references
vsupply vdd 0 {vdd}
vreference reference 0 0.4
rreference reference vref 10
vsum sum_source 0 1.4
rsum sum_source sum 1
vreturn return_source 0 1.4
rreturn return_source vret 1

* Output is left open, so all of the sum current is leg 1's.

* steering: leg 1 to sum, everything else to vret
rsum_t1 vdd sum_t1 1k
rret_t1 0 ret_t1 1k
rsum_t2 0 sum_t2 1k
rret_t2 vdd ret_t2 1k
rsum_t3 0 sum_t3 1k
rret_t3 vdd ret_t3 1k
rsum_t4 0 sum_t4 1k
rret_t4 vdd ret_t4 1k
rsum_t5 0 sum_t5 1k
rret_t5 vdd ret_t5 1k
rsum_t6 0 sum_t6 1k
rret_t6 vdd ret_t6 1k
rsum_t7 0 sum_t7 1k
rret_t7 vdd ret_t7 1k
rsum_b0 0 sum_b0 1k
rret_b0 vdd ret_b0 1k
rsum_b1 0 sum_b1 1k
rret_b1 vdd ret_b1 1k
rsum_b2 0 sum_b2 1k
rret_b2 vdd ret_b2 1k
rsum_b3 0 sum_b3 1k
rret_b3 vdd ret_b3 1k
rsum_b4 0 sum_b4 1k
rret_b4 vdd ret_b4 1k
rsum_b5 0 sum_b5 1k
rret_b5 vdd ret_b5 1k
rsum_b6 0 sum_b6 1k
rret_b6 vdd ret_b6 1k

* leg 1 trim, stepped below
vtrim0 trim_level0 0 0
rtrim1_0 trim_level0 trim1_0 1k
vtrim1 trim_level1 0 0
rtrim1_1 trim_level1 trim1_1 1k
vtrim2 trim_level2 0 0
rtrim1_2 trim_level2 trim1_2 1k
vtrim3 trim_level3 0 0
rtrim1_3 trim_level3 trim1_3 1k

* other legs at code 7
rtrim2_0 vdd trim2_0 1k
rtrim2_1 vdd trim2_1 1k
rtrim2_2 vdd trim2_2 1k
rtrim2_3 0 trim2_3 1k
rtrim3_0 vdd trim3_0 1k
rtrim3_1 vdd trim3_1 1k
rtrim3_2 vdd trim3_2 1k
rtrim3_3 0 trim3_3 1k
rtrim4_0 vdd trim4_0 1k
rtrim4_1 vdd trim4_1 1k
rtrim4_2 vdd trim4_2 1k
rtrim4_3 0 trim4_3 1k
rtrim5_0 vdd trim5_0 1k
rtrim5_1 vdd trim5_1 1k
rtrim5_2 vdd trim5_2 1k
rtrim5_3 0 trim5_3 1k
rtrim6_0 vdd trim6_0 1k
rtrim6_1 vdd trim6_1 1k
rtrim6_2 vdd trim6_2 1k
rtrim6_3 0 trim6_3 1k
rtrim7_0 vdd trim7_0 1k
rtrim7_1 vdd trim7_1 1k
rtrim7_2 vdd trim7_2 1k
rtrim7_3 0 trim7_3 1k

xcore vdd 0 vref vret sum out sum_t1 sum_t2 sum_t3 sum_t4 sum_t5 sum_t6 sum_t7 ret_t1 ret_t2 ret_t3
+ ret_t4 ret_t5 ret_t6 ret_t7 sum_b0 sum_b1 sum_b2 sum_b3 sum_b4 sum_b5 sum_b6 ret_b0 ret_b1 ret_b2
+ ret_b3 ret_b4 ret_b5 ret_b6 trim1_0 trim1_1 trim1_2 trim1_3 trim2_0 trim2_1 trim2_2 trim2_3
+ trim3_0 trim3_1 trim3_2 trim3_3 trim4_0 trim4_1 trim4_2 trim4_3 trim5_0 trim5_1 trim5_2 trim5_3
+ trim6_0 trim6_1 trim6_2 trim6_3 trim7_0 trim7_1 trim7_2 trim7_3 dac_core

.control
* Vectors made before the first op live in the constants plot, so they
* survive the 16 operating points below.
let high = 0
let resistance = vector(16)
let code = 0
op
let high = v(vdd)

while code < 16
  let level0 = high * (code - 2 * floor(code / 2))
  let level1 = high * (floor(code / 2) - 2 * floor(code / 4))
  let level2 = high * (floor(code / 4) - 2 * floor(code / 8))
  let level3 = high * floor(code / 8)
  alter vtrim0 dc = $&level0
  alter vtrim1 dc = $&level1
  alter vtrim2 dc = $&level2
  alter vtrim3 dc = $&level3
  op
  let resistance[code] = (v(sum) - v(vref)) / (-i(vsum))
  let code = code + 1
end

* leg resistance against code 7, in %
let nominal = resistance[7]
let trim_up_pct = 100 * (resistance[0] - nominal) / nominal
let trim_down_pct = 100 * (nominal - resistance[15]) / nominal
let steps = 100 * (resistance[0,14] - resistance[1,15]) / nominal
let trim_step_max_pct = vecmax(abs(steps))
let trim_step_min_pct = vecmin(steps)
* a rising code must lower the resistance, so a step at or below zero is a bit wired the wrong way or dead
let wrong = steps le 0
let trim_wrong_steps = mean(wrong) * length(wrong)
print resistance
echo "trim_up_pct = $&trim_up_pct"
echo "trim_down_pct = $&trim_down_pct"
echo "trim_step_max_pct = $&trim_step_max_pct"
echo "trim_step_min_pct = $&trim_step_min_pct"
echo "trim_wrong_steps = $&trim_wrong_steps"
.endc

.end
