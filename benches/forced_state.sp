* Level shifters held at their reset values by the power control, at power-up and at pd entry
.include ../circuits/dac10.spice

* supplies
* vdd ramps from zero in 10 us with dvdd already up, or is up from the start.
.param vdd_start = 0
vsupply vdd 0 pwl(0 {vdd * vdd_start} 10u {vdd})
vdigital dvdd_source 0 {dvdd}
rdigital dvdd_source dvdd 1
* gate rail as the decoder makes it, 132 kOhm from vdd into 20 pF
xgate_resistor vdd vgate 0 sky130_fd_pr__res_high_po_0p35 l=131.7
xgate_capacitor vgate 0 sky130_fd_pr__cap_mim_m3_1 w=100 l=100

* power control, its other ports as dac10 sees them
.param pd_at = 100u
vreturn vret 0 1.4
vreference reference 0 0.4
rreference reference vref 10
rladder vref_ladder vret 10k
vcommon vcm 0 1.4
coutput out 0 10p
vpowerdown powerdown 0 pwl(0 0 {pd_at} 0 {pd_at + 5n} {vdd})
rpowerdown powerdown pd 1k
xpower vdd 0 dvdd pd vgate vret vref vref_ladder vcm out force force_n cut cut_n power_control

* shifters as in dac10, each input held at the opposite of its reset value
xshift_code9 vdd dvdd 0 force force_n dvdd code9_high level_shifter_force0
xshift_code8 vdd dvdd 0 force force_n dvdd code8_high level_shifter_force0
xshift_code7 vdd dvdd 0 force force_n dvdd code7_high level_shifter_force0
xshift_code6 vdd dvdd 0 force force_n dvdd code6_high level_shifter_force0
xshift_code5 vdd dvdd 0 force force_n dvdd code5_high level_shifter_force0
xshift_code4 vdd dvdd 0 force force_n dvdd code4_high level_shifter_force0
xshift_code3 vdd dvdd 0 force force_n dvdd code3_high level_shifter_force0
xshift_code2 vdd dvdd 0 force force_n dvdd code2_high level_shifter_force0
xshift_code1 vdd dvdd 0 force force_n dvdd code1_high level_shifter_force0
xshift_code0 vdd dvdd 0 force force_n dvdd code0_high level_shifter_force0
xshift_trim1_0 vdd dvdd 0 force force_n 0 trim1_0_high level_shifter_force1
xshift_trim1_1 vdd dvdd 0 force force_n 0 trim1_1_high level_shifter_force1
xshift_trim1_2 vdd dvdd 0 force force_n 0 trim1_2_high level_shifter_force1
xshift_trim1_3 vdd dvdd 0 force force_n dvdd trim1_3_high level_shifter_force0
xshift_trim2_0 vdd dvdd 0 force force_n 0 trim2_0_high level_shifter_force1
xshift_trim2_1 vdd dvdd 0 force force_n 0 trim2_1_high level_shifter_force1
xshift_trim2_2 vdd dvdd 0 force force_n 0 trim2_2_high level_shifter_force1
xshift_trim2_3 vdd dvdd 0 force force_n dvdd trim2_3_high level_shifter_force0
xshift_trim3_0 vdd dvdd 0 force force_n 0 trim3_0_high level_shifter_force1
xshift_trim3_1 vdd dvdd 0 force force_n 0 trim3_1_high level_shifter_force1
xshift_trim3_2 vdd dvdd 0 force force_n 0 trim3_2_high level_shifter_force1
xshift_trim3_3 vdd dvdd 0 force force_n dvdd trim3_3_high level_shifter_force0
xshift_trim4_0 vdd dvdd 0 force force_n 0 trim4_0_high level_shifter_force1
xshift_trim4_1 vdd dvdd 0 force force_n 0 trim4_1_high level_shifter_force1
xshift_trim4_2 vdd dvdd 0 force force_n 0 trim4_2_high level_shifter_force1
xshift_trim4_3 vdd dvdd 0 force force_n dvdd trim4_3_high level_shifter_force0
xshift_trim5_0 vdd dvdd 0 force force_n 0 trim5_0_high level_shifter_force1
xshift_trim5_1 vdd dvdd 0 force force_n 0 trim5_1_high level_shifter_force1
xshift_trim5_2 vdd dvdd 0 force force_n 0 trim5_2_high level_shifter_force1
xshift_trim5_3 vdd dvdd 0 force force_n dvdd trim5_3_high level_shifter_force0
xshift_trim6_0 vdd dvdd 0 force force_n 0 trim6_0_high level_shifter_force1
xshift_trim6_1 vdd dvdd 0 force force_n 0 trim6_1_high level_shifter_force1
xshift_trim6_2 vdd dvdd 0 force force_n 0 trim6_2_high level_shifter_force1
xshift_trim6_3 vdd dvdd 0 force force_n dvdd trim6_3_high level_shifter_force0
xshift_trim7_0 vdd dvdd 0 force force_n 0 trim7_0_high level_shifter_force1
xshift_trim7_1 vdd dvdd 0 force force_n 0 trim7_1_high level_shifter_force1
xshift_trim7_2 vdd dvdd 0 force force_n 0 trim7_2_high level_shifter_force1
xshift_trim7_3 vdd dvdd 0 force force_n dvdd trim7_3_high level_shifter_force0
xshift_offset5 vdd dvdd 0 force force_n 0 offset5_high level_shifter_force1
xshift_offset4 vdd dvdd 0 force force_n dvdd offset4_high level_shifter_force0
xshift_offset3 vdd dvdd 0 force force_n dvdd offset3_high level_shifter_force0
xshift_offset2 vdd dvdd 0 force force_n dvdd offset2_high level_shifter_force0
xshift_offset1 vdd dvdd 0 force force_n dvdd offset1_high level_shifter_force0
xshift_offset0 vdd dvdd 0 force force_n dvdd offset0_high level_shifter_force0

* loads
xbuffer_code9 code9_high code9_buffer vdd 0 thermo_decoder_input
xbuffer_code8 code8_high code8_buffer vdd 0 thermo_decoder_input
xbuffer_code7 code7_high code7_buffer vdd 0 thermo_decoder_input
xbuffer_code6 code6_high code6_buffer vdd 0 thermo_decoder_input
xbuffer_code5 code5_high code5_buffer vdd 0 thermo_decoder_input
xbuffer_code4 code4_high code4_buffer vdd 0 thermo_decoder_input
xbuffer_code3 code3_high code3_buffer vdd 0 thermo_decoder_input
xbuffer_code2 code2_high code2_buffer vdd 0 thermo_decoder_input
xbuffer_code1 code1_high code1_buffer vdd 0 thermo_decoder_input
xbuffer_code0 code0_high code0_buffer vdd 0 thermo_decoder_input
cload_trim1_0 trim1_0_high 0 5f
cload_trim1_1 trim1_1_high 0 5f
cload_trim1_2 trim1_2_high 0 5f
cload_trim1_3 trim1_3_high 0 5f
cload_trim2_0 trim2_0_high 0 5f
cload_trim2_1 trim2_1_high 0 5f
cload_trim2_2 trim2_2_high 0 5f
cload_trim2_3 trim2_3_high 0 5f
cload_trim3_0 trim3_0_high 0 5f
cload_trim3_1 trim3_1_high 0 5f
cload_trim3_2 trim3_2_high 0 5f
cload_trim3_3 trim3_3_high 0 5f
cload_trim4_0 trim4_0_high 0 5f
cload_trim4_1 trim4_1_high 0 5f
cload_trim4_2 trim4_2_high 0 5f
cload_trim4_3 trim4_3_high 0 5f
cload_trim5_0 trim5_0_high 0 5f
cload_trim5_1 trim5_1_high 0 5f
cload_trim5_2 trim5_2_high 0 5f
cload_trim5_3 trim5_3_high 0 5f
cload_trim6_0 trim6_0_high 0 5f
cload_trim6_1 trim6_1_high 0 5f
cload_trim6_2 trim6_2_high 0 5f
cload_trim6_3 trim6_3_high 0 5f
cload_trim7_0 trim7_0_high 0 5f
cload_trim7_1 trim7_1_high 0 5f
cload_trim7_2 trim7_2_high 0 5f
cload_trim7_3 trim7_3_high 0 5f
cload_offset5 offset5_high 0 5f
cload_offset4 offset4_high 0 5f
cload_offset3 offset3_high 0 5f
cload_offset2 offset2_high 0 5f
cload_offset1 offset1_high 0 5f
cload_offset0 offset0_high 0 5f

.control
set reset_low = ( code9_high code8_high code7_high code6_high code5_high code4_high code3_high
+ code2_high code1_high code0_high trim1_3_high trim2_3_high trim3_3_high trim4_3_high trim5_3_high
+ trim6_3_high trim7_3_high offset4_high offset3_high offset2_high offset1_high offset0_high )
set reset_high = ( trim1_0_high trim1_1_high trim1_2_high trim2_0_high trim2_1_high trim2_2_high
+ trim3_0_high trim3_1_high trim3_2_high trim4_0_high trim4_1_high trim4_2_high trim5_0_high
+ trim5_1_high trim5_2_high trim6_0_high trim6_1_high trim6_2_high trim7_0_high trim7_1_high
+ trim7_2_high offset5_high )

* power-up
* The hold ends about 2 us after the supply passes its thresholds, which on this ramp comes before
* 11 us at ff. The reading is at 11 us or 200 ns before the hold ends, whichever is sooner.
tran 10n 14u 0 10n
let half = v(vdd) / 2
let wrong = 0 * time
foreach node $reset_low
  let wrong = wrong + (v($node) gt half)
end
foreach node $reset_high
  let wrong = wrong + (v($node) lt half)
end
let half_level = vecmax(v(vdd)) / 2
meas tran hold_end when v(force)=$&half_level fall=1
let read_at = min(11e-6, hold_end - 200e-9)
meas tran vdd_power_up find v(vdd) at=$&read_at
meas tran force_power_up find v(force) at=$&read_at
meas tran count_power_up find wrong at=$&read_at
let power_up_read_us = 1e6 * read_at
let force_power_up_v = force_power_up
print power_up_read_us force_power_up_v
if force_power_up gt (vdd_power_up / 2)
  let wrong_power_up = count_power_up
  print wrong_power_up
else
  echo force is low at the power-up reading
end

* pd entry
* From the operating point with every supply up and pd low, so the outputs start at their inputs.
alterparam vdd_start = 1
alterparam pd_at = 100n
reset
tran 0.1n 310n 0 0.5n
let half = v(vdd) / 2
let wrong = 0 * time
foreach node $reset_low
  let wrong = wrong + (v($node) gt half)
end
foreach node $reset_high
  let wrong = wrong + (v($node) lt half)
end
meas tran count_before_pd find wrong at=90n
meas tran vdd_pd_entry find v(vdd) at=300n
meas tran force_pd_entry find v(force) at=300n
meas tran count_pd_entry find wrong at=300n
let at_input_before_pd_entry = count_before_pd
let force_pd_entry_v = force_pd_entry
print at_input_before_pd_entry force_pd_entry_v
if (count_before_pd gt 43.5) and (force_pd_entry gt (vdd_pd_entry / 2))
  let wrong_pd_entry = count_pd_entry
  print wrong_pd_entry
else
  echo the outputs did not take their inputs before pd rose, or force is low at the reading
end
.endc
.end
