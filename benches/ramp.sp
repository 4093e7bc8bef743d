* Ramp: DC output of every code, whole DAC on transistors, every trim at its nominal code
.include ../circuits/dac10.spice
.include fixture.spice
.include fixture_trim.spice
.option reltol=1e-6 vntol=1e-9 abstol=1e-13 klu gmin=1e-11
* The DC decks' convergence aids of dac/deck.py (DC_AIDS, start_guess and POWER_GUESS): a junction
* gmin of 1e-11 S, out at code 0's level for the sweep's first point, and the power control's
* outputs in normal operation at every code (doc/notes/ci-time.md).
.nodeset v(out)=1.4
.nodeset v(xdut.xloop.force)=0 v(xdut.xloop.force_n)={vdd} v(xdut.xloop.cut)=0 v(xdut.xloop.cut_n)={vdd}

xdut vdd dvdd 0 vref vcm vret ibias pd out
+ code9 code8 code7 code6 code5 code4 code3 code2 code1 code0
+ trim1_0 trim1_1 trim1_2 trim1_3 trim2_0 trim2_1 trim2_2 trim2_3 trim3_0 trim3_1 trim3_2 trim3_3
+ trim4_0 trim4_1 trim4_2 trim4_3 trim5_0 trim5_1 trim5_2 trim5_3 trim6_0 trim6_1 trim6_2 trim6_3
+ trim7_0 trim7_1 trim7_2 trim7_3
+ offset5 offset4 offset3 offset2 offset1 offset0
+ dac10

* Code pins follow the swept source vindex, one code a step. One DC sweep of all codes takes
* under a minute, where 1024 separate operating points took ten (doc/notes/agreement-sweep.md).
vindex index 0 0
.func pin(position) {vdig * (floor((v(index) + 0.5) / pow(2, position)) - 2 * floor((v(index) + 0.5) / pow(2, position + 1)))}
bcode9 code9_pin 0 v = pin(9)
bcode8 code8_pin 0 v = pin(8)
bcode7 code7_pin 0 v = pin(7)
bcode6 code6_pin 0 v = pin(6)
bcode5 code5_pin 0 v = pin(5)
bcode4 code4_pin 0 v = pin(4)
bcode3 code3_pin 0 v = pin(3)
bcode2 code2_pin 0 v = pin(2)
bcode1 code1_pin 0 v = pin(1)
bcode0 code0_pin 0 v = pin(0)
rcode9 code9_pin code9 1k
rcode8 code8_pin code8 1k
rcode7 code7_pin code7 1k
rcode6 code6_pin code6 1k
rcode5 code5_pin code5 1k
rcode4 code4_pin code4 1k
rcode3 code3_pin code3 1k
rcode2 code2_pin code2 1k
rcode1 code1_pin code1 1k
rcode0 code0_pin code0 1k

.control
set wr_singlescale
dc vindex 0 1023 1
wrdata ramp.txt v(out)
.endc
.end
