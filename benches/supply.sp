* Supply current at full-scale code, averaged over a transient after start-up
.include ../circuits/dac10.spice
.include fixture.spice
.include fixture_trim.spice
.include fixture_code.spice
.param code = 1023

xdut vdd dvdd 0 vref vcm vret ibias pd out
+ code9 code8 code7 code6 code5 code4 code3 code2 code1 code0
+ trim1_0 trim1_1 trim1_2 trim1_3 trim2_0 trim2_1 trim2_2 trim2_3 trim3_0 trim3_1 trim3_2 trim3_3
+ trim4_0 trim4_1 trim4_2 trim4_3 trim5_0 trim5_1 trim5_2 trim5_3 trim6_0 trim6_1 trim6_2 trim6_3
+ trim7_0 trim7_1 trim7_2 trim7_3
+ offset5 offset4 offset3 offset2 offset1 offset0
+ dac10

.control
tran 10n 20u
meas tran supply_current avg i(vsupply) from=10u to=20u
let idd_ua = -1e6 * supply_current
print idd_ua
meas tran digital_current avg i(vdigital) from=10u to=20u
let idvdd_na = -1e9 * digital_current
print idvdd_na
.endc
.end
