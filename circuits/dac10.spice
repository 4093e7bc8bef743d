* Top level of the 10-bit segmented R-2R DAC
.include level_shifter.spice
.include thermo_decoder.spice
.include dac_core.spice
.include opamp.spice
.include power_control.spice

* DAC with the op-amp's output (drive) apart from the loaded output (out), and its inverting input
* (inverting) apart from the summing node (sum), so that a testbench can break the loop at either
* place. dac10 joins each pair.
.subckt dac10_loop vdd dvdd vss vref vcm vret ibias pd drive out inverting sum
+ code9 code8 code7 code6 code5 code4 code3 code2 code1 code0
+ trim1_0 trim1_1 trim1_2 trim1_3 trim2_0 trim2_1 trim2_2 trim2_3 trim3_0 trim3_1 trim3_2 trim3_3
+ trim4_0 trim4_1 trim4_2 trim4_3 trim5_0 trim5_1 trim5_2 trim5_3 trim6_0 trim6_1 trim6_2 trim6_3
+ trim7_0 trim7_1 trim7_2 trim7_3
+ offset5 offset4 offset3 offset2 offset1 offset0

* decoder and skewed switch drivers, with the filtered gate rail vgate
xdecoder vdd vss code9_high code8_high code7_high code6_high code5_high code4_high code3_high code2_high code1_high code0_high
+ sum_t1 sum_t2 sum_t3 sum_t4 sum_t5 sum_t6 sum_t7 ret_t1 ret_t2 ret_t3 ret_t4 ret_t5 ret_t6 ret_t7
+ sum_b0 sum_b1 sum_b2 sum_b3 sum_b4 sum_b5 sum_b6 ret_b0 ret_b1 ret_b2 ret_b3 ret_b4 ret_b5 ret_b6 vgate
+ thermo_decoder

* ladder, trim legs and feedback resistor
xcore vgate vss vref_ladder vret sum out
+ sum_t1 sum_t2 sum_t3 sum_t4 sum_t5 sum_t6 sum_t7 ret_t1 ret_t2 ret_t3 ret_t4 ret_t5 ret_t6 ret_t7
+ sum_b0 sum_b1 sum_b2 sum_b3 sum_b4 sum_b5 sum_b6 ret_b0 ret_b1 ret_b2 ret_b3 ret_b4 ret_b5 ret_b6
+ trim1_0_high trim1_1_high trim1_2_high trim1_3_high trim2_0_high trim2_1_high trim2_2_high trim2_3_high
+ trim3_0_high trim3_1_high trim3_2_high trim3_3_high trim4_0_high trim4_1_high trim4_2_high trim4_3_high
+ trim5_0_high trim5_1_high trim5_2_high trim5_3_high trim6_0_high trim6_1_high trim6_2_high trim6_3_high
+ trim7_0_high trim7_1_high trim7_2_high trim7_3_high
+ dac_core

xopamp vdd vss vcm inverting drive ibias vret vref_ladder cut cut_n
+ offset5_high offset4_high offset3_high offset2_high offset1_high offset0_high
+ opamp

* level shifters, dvdd to vdd, each forced to its reset value (code 0, trim 7, offset 32)
* They come after the blocks above so that each of those keeps the mismatch draw that a
* sample's seed gave it before the shifters were added.
xshift_code9 vdd dvdd vss force force_n code9 code9_high level_shifter_force0
xshift_code8 vdd dvdd vss force force_n code8 code8_high level_shifter_force0
xshift_code7 vdd dvdd vss force force_n code7 code7_high level_shifter_force0
xshift_code6 vdd dvdd vss force force_n code6 code6_high level_shifter_force0
xshift_code5 vdd dvdd vss force force_n code5 code5_high level_shifter_force0
xshift_code4 vdd dvdd vss force force_n code4 code4_high level_shifter_force0
xshift_code3 vdd dvdd vss force force_n code3 code3_high level_shifter_force0
xshift_code2 vdd dvdd vss force force_n code2 code2_high level_shifter_force0
xshift_code1 vdd dvdd vss force force_n code1 code1_high level_shifter_force0
xshift_code0 vdd dvdd vss force force_n code0 code0_high level_shifter_force0
xshift_trim1_0 vdd dvdd vss force force_n trim1_0 trim1_0_high level_shifter_force1
xshift_trim1_1 vdd dvdd vss force force_n trim1_1 trim1_1_high level_shifter_force1
xshift_trim1_2 vdd dvdd vss force force_n trim1_2 trim1_2_high level_shifter_force1
xshift_trim1_3 vdd dvdd vss force force_n trim1_3 trim1_3_high level_shifter_force0
xshift_trim2_0 vdd dvdd vss force force_n trim2_0 trim2_0_high level_shifter_force1
xshift_trim2_1 vdd dvdd vss force force_n trim2_1 trim2_1_high level_shifter_force1
xshift_trim2_2 vdd dvdd vss force force_n trim2_2 trim2_2_high level_shifter_force1
xshift_trim2_3 vdd dvdd vss force force_n trim2_3 trim2_3_high level_shifter_force0
xshift_trim3_0 vdd dvdd vss force force_n trim3_0 trim3_0_high level_shifter_force1
xshift_trim3_1 vdd dvdd vss force force_n trim3_1 trim3_1_high level_shifter_force1
xshift_trim3_2 vdd dvdd vss force force_n trim3_2 trim3_2_high level_shifter_force1
xshift_trim3_3 vdd dvdd vss force force_n trim3_3 trim3_3_high level_shifter_force0
xshift_trim4_0 vdd dvdd vss force force_n trim4_0 trim4_0_high level_shifter_force1
xshift_trim4_1 vdd dvdd vss force force_n trim4_1 trim4_1_high level_shifter_force1
xshift_trim4_2 vdd dvdd vss force force_n trim4_2 trim4_2_high level_shifter_force1
xshift_trim4_3 vdd dvdd vss force force_n trim4_3 trim4_3_high level_shifter_force0
xshift_trim5_0 vdd dvdd vss force force_n trim5_0 trim5_0_high level_shifter_force1
xshift_trim5_1 vdd dvdd vss force force_n trim5_1 trim5_1_high level_shifter_force1
xshift_trim5_2 vdd dvdd vss force force_n trim5_2 trim5_2_high level_shifter_force1
xshift_trim5_3 vdd dvdd vss force force_n trim5_3 trim5_3_high level_shifter_force0
xshift_trim6_0 vdd dvdd vss force force_n trim6_0 trim6_0_high level_shifter_force1
xshift_trim6_1 vdd dvdd vss force force_n trim6_1 trim6_1_high level_shifter_force1
xshift_trim6_2 vdd dvdd vss force force_n trim6_2 trim6_2_high level_shifter_force1
xshift_trim6_3 vdd dvdd vss force force_n trim6_3 trim6_3_high level_shifter_force0
xshift_trim7_0 vdd dvdd vss force force_n trim7_0 trim7_0_high level_shifter_force1
xshift_trim7_1 vdd dvdd vss force force_n trim7_1 trim7_1_high level_shifter_force1
xshift_trim7_2 vdd dvdd vss force force_n trim7_2 trim7_2_high level_shifter_force1
xshift_trim7_3 vdd dvdd vss force force_n trim7_3 trim7_3_high level_shifter_force0
xshift_offset5 vdd dvdd vss force force_n offset5 offset5_high level_shifter_force1
xshift_offset4 vdd dvdd vss force force_n offset4 offset4_high level_shifter_force0
xshift_offset3 vdd dvdd vss force force_n offset3 offset3_high level_shifter_force0
xshift_offset2 vdd dvdd vss force force_n offset2 offset2_high level_shifter_force0
xshift_offset1 vdd dvdd vss force force_n offset1 offset1_high level_shifter_force0
xshift_offset0 vdd dvdd vss force force_n offset0 offset0_high level_shifter_force0

* power-down control, after the shifters for the same reason
* vref_ladder is the ladder's side of the series switch from the vref pin.
xpower vdd vss dvdd pd vgate vret vref vref_ladder vcm out force force_n cut cut_n power_control

* estimated wire loads between blocks (not drawn yet)
cwire_sum sum vss 30f
cwire_out out vss 50f
cwire_drive drive vss 20f
cwire_inverting inverting vss 10f
* Starting guess for the summing node, which sits at vcm (1.4 V nominal). With the op-amp's
* own guesses it lets each operating point of the loop converge without gmin stepping; it
* changes no solution (doc/notes/opamp-operating-point.md).
.nodeset v(sum)=1.4
.ends dac10_loop

.subckt dac10 vdd dvdd vss vref vcm vret ibias pd out
+ code9 code8 code7 code6 code5 code4 code3 code2 code1 code0
+ trim1_0 trim1_1 trim1_2 trim1_3 trim2_0 trim2_1 trim2_2 trim2_3 trim3_0 trim3_1 trim3_2 trim3_3
+ trim4_0 trim4_1 trim4_2 trim4_3 trim5_0 trim5_1 trim5_2 trim5_3 trim6_0 trim6_1 trim6_2 trim6_3
+ trim7_0 trim7_1 trim7_2 trim7_3
+ offset5 offset4 offset3 offset2 offset1 offset0
xloop vdd dvdd vss vref vcm vret ibias pd out out sum sum
+ code9 code8 code7 code6 code5 code4 code3 code2 code1 code0
+ trim1_0 trim1_1 trim1_2 trim1_3 trim2_0 trim2_1 trim2_2 trim2_3 trim3_0 trim3_1 trim3_2 trim3_3
+ trim4_0 trim4_1 trim4_2 trim4_3 trim5_0 trim5_1 trim5_2 trim5_3 trim6_0 trim6_1 trim6_2 trim6_3
+ trim7_0 trim7_1 trim7_2 trim7_3
+ offset5 offset4 offset3 offset2 offset1 offset0
+ dac10_loop
.ends dac10
