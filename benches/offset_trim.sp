* Offset trim of the op-amp alone: range and steps over the 64 codes, unity-gain follower

.include ../circuits/dac10.spice

* supplies and references through their source impedances
vsupply vdd 0 {vdd}
vreference reference 0 0.4
rreference reference vref 10
vcommon common 0 1.4
rcommon common vcm 10
vreturn return 0 1.4
rreturn return vret 1
ibiassource 0 ibias 10u

* The follower takes the DAC's place at code 0, where Rf carries no current and the output is
* the summing node.
xdut vdd 0 vcm out out ibias vret vref 0 vdd offset5 offset4 offset3 offset2 offset1 offset0 opamp
cload out 0 10p

* offset pins at vdd levels through 1 kOhm, following vindex, one code a volt
vindex index 0 32
.func offset_pin(position) {vdd * (floor((v(index) + 0.5) / pow(2, position)) - 2 * floor((v(index) + 0.5) / pow(2, position + 1)))}
boffset5 offset5_pin 0 v = offset_pin(5)
roffset5 offset5_pin offset5 1k
boffset4 offset4_pin 0 v = offset_pin(4)
roffset4 offset4_pin offset4 1k
boffset3 offset3_pin 0 v = offset_pin(3)
roffset3 offset3_pin offset3 1k
boffset2 offset2_pin 0 v = offset_pin(2)
roffset2 offset2_pin offset2 1k
boffset1 offset1_pin 0 v = offset_pin(1)
roffset1 offset1_pin offset1 1k
boffset0 offset0_pin 0 v = offset_pin(0)
roffset0 offset0_pin offset0 1k

.option reltol=1e-6 vntol=1e-9

.control
dc vindex 0 63 1
* output against vret in mV, one entry a code
let offset = 1e3 * (v(out) - v(vret))
print offset
let offset_native_mv = offset[32]
let offset_trim_up_mv = offset[63] - offset[32]
let offset_trim_down_mv = offset[32] - offset[0]
let steps = offset[1,63] - offset[0,62]
let offset_step_max_mv = vecmax(abs(steps))
let offset_step_min_mv = vecmin(steps)
* a rising code must raise the output, so a step at or below zero is a bit wired the wrong way or dead
let wrong = steps le 0
let offset_wrong_steps = mean(wrong) * length(wrong)
echo "offset_native_mv = $&offset_native_mv"
echo "offset_trim_up_mv = $&offset_trim_up_mv"
echo "offset_trim_down_mv = $&offset_trim_down_mv"
echo "offset_step_max_mv = $&offset_step_max_mv"
echo "offset_step_min_mv = $&offset_step_min_mv"
echo "offset_wrong_steps = $&offset_wrong_steps"
.endc

.end
