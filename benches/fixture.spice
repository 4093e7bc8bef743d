* Bench supplies, references and load of the DAC
* 100 GOhm from every node to ground lets the operating point's gmin steps pass the power
* control's nA-level nodes. It leaks at most 36 pA from a node at vdd.
.option rshunt=1e11
.param vdig = {dvdd}
.func bit(value, position) {floor(value / pow(2, position)) - 2 * floor(value / pow(2, position + 1))}

* supplies and references through their source impedances
vsupply vdd 0 {vdd}
vdigital digital 0 {dvdd}
rdigital digital dvdd 1
vreference reference 0 0.4
.param reference_resistance = 10
rreference reference vref {reference_resistance}
* vcm_offset lifts vcm above vret, which acts on the ladder as an op-amp offset does
.param vcm_offset = 0
vcommon common 0 {1.4 + vcm_offset}
rcommon common vcm 10
vreturn return 0 1.4
.param return_resistance = 1
rreturn return vret {return_resistance}
ibiassource 0 ibias 10u
* pd held low through a driver's 1 kOhm
vpowerdown powerdown 0 0
rpowerdown powerdown pd 1k

cload out 0 10p
