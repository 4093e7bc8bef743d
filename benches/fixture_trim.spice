* Static trim pins of the DAC at dvdd levels, every leg at trim_code and the op-amp at offset_code, through 1 kOhm
.param trim_code = 7
.param offset_code = 32
vtrim1_0 trim1_0_pin 0 {vdig * bit(trim_code, 0)}
rtrim1_0 trim1_0_pin trim1_0 1k
vtrim1_1 trim1_1_pin 0 {vdig * bit(trim_code, 1)}
rtrim1_1 trim1_1_pin trim1_1 1k
vtrim1_2 trim1_2_pin 0 {vdig * bit(trim_code, 2)}
rtrim1_2 trim1_2_pin trim1_2 1k
vtrim1_3 trim1_3_pin 0 {vdig * bit(trim_code, 3)}
rtrim1_3 trim1_3_pin trim1_3 1k
vtrim2_0 trim2_0_pin 0 {vdig * bit(trim_code, 0)}
rtrim2_0 trim2_0_pin trim2_0 1k
vtrim2_1 trim2_1_pin 0 {vdig * bit(trim_code, 1)}
rtrim2_1 trim2_1_pin trim2_1 1k
vtrim2_2 trim2_2_pin 0 {vdig * bit(trim_code, 2)}
rtrim2_2 trim2_2_pin trim2_2 1k
vtrim2_3 trim2_3_pin 0 {vdig * bit(trim_code, 3)}
rtrim2_3 trim2_3_pin trim2_3 1k
vtrim3_0 trim3_0_pin 0 {vdig * bit(trim_code, 0)}
rtrim3_0 trim3_0_pin trim3_0 1k
vtrim3_1 trim3_1_pin 0 {vdig * bit(trim_code, 1)}
rtrim3_1 trim3_1_pin trim3_1 1k
vtrim3_2 trim3_2_pin 0 {vdig * bit(trim_code, 2)}
rtrim3_2 trim3_2_pin trim3_2 1k
vtrim3_3 trim3_3_pin 0 {vdig * bit(trim_code, 3)}
rtrim3_3 trim3_3_pin trim3_3 1k
vtrim4_0 trim4_0_pin 0 {vdig * bit(trim_code, 0)}
rtrim4_0 trim4_0_pin trim4_0 1k
vtrim4_1 trim4_1_pin 0 {vdig * bit(trim_code, 1)}
rtrim4_1 trim4_1_pin trim4_1 1k
vtrim4_2 trim4_2_pin 0 {vdig * bit(trim_code, 2)}
rtrim4_2 trim4_2_pin trim4_2 1k
vtrim4_3 trim4_3_pin 0 {vdig * bit(trim_code, 3)}
rtrim4_3 trim4_3_pin trim4_3 1k
vtrim5_0 trim5_0_pin 0 {vdig * bit(trim_code, 0)}
rtrim5_0 trim5_0_pin trim5_0 1k
vtrim5_1 trim5_1_pin 0 {vdig * bit(trim_code, 1)}
rtrim5_1 trim5_1_pin trim5_1 1k
vtrim5_2 trim5_2_pin 0 {vdig * bit(trim_code, 2)}
rtrim5_2 trim5_2_pin trim5_2 1k
vtrim5_3 trim5_3_pin 0 {vdig * bit(trim_code, 3)}
rtrim5_3 trim5_3_pin trim5_3 1k
vtrim6_0 trim6_0_pin 0 {vdig * bit(trim_code, 0)}
rtrim6_0 trim6_0_pin trim6_0 1k
vtrim6_1 trim6_1_pin 0 {vdig * bit(trim_code, 1)}
rtrim6_1 trim6_1_pin trim6_1 1k
vtrim6_2 trim6_2_pin 0 {vdig * bit(trim_code, 2)}
rtrim6_2 trim6_2_pin trim6_2 1k
vtrim6_3 trim6_3_pin 0 {vdig * bit(trim_code, 3)}
rtrim6_3 trim6_3_pin trim6_3 1k
vtrim7_0 trim7_0_pin 0 {vdig * bit(trim_code, 0)}
rtrim7_0 trim7_0_pin trim7_0 1k
vtrim7_1 trim7_1_pin 0 {vdig * bit(trim_code, 1)}
rtrim7_1 trim7_1_pin trim7_1 1k
vtrim7_2 trim7_2_pin 0 {vdig * bit(trim_code, 2)}
rtrim7_2 trim7_2_pin trim7_2 1k
vtrim7_3 trim7_3_pin 0 {vdig * bit(trim_code, 3)}
rtrim7_3 trim7_3_pin trim7_3 1k
voffset0 offset0_pin 0 {vdig * bit(offset_code, 0)}
roffset0 offset0_pin offset0 1k
voffset1 offset1_pin 0 {vdig * bit(offset_code, 1)}
roffset1 offset1_pin offset1 1k
voffset2 offset2_pin 0 {vdig * bit(offset_code, 2)}
roffset2 offset2_pin offset2 1k
voffset3 offset3_pin 0 {vdig * bit(offset_code, 3)}
roffset3 offset3_pin offset3 1k
voffset4 offset4_pin 0 {vdig * bit(offset_code, 4)}
roffset4 offset4_pin offset4 1k
voffset5 offset5_pin 0 {vdig * bit(offset_code, 5)}
roffset5 offset5_pin offset5 1k
