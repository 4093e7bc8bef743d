* Static code pins of the DAC at dvdd levels, from the parameter code, through 1 kOhm
.param code = 0
vcode9 code9_pin 0 {vdig * bit(code, 9)}
rcode9 code9_pin code9 1k
vcode8 code8_pin 0 {vdig * bit(code, 8)}
rcode8 code8_pin code8 1k
vcode7 code7_pin 0 {vdig * bit(code, 7)}
rcode7 code7_pin code7 1k
vcode6 code6_pin 0 {vdig * bit(code, 6)}
rcode6 code6_pin code6 1k
vcode5 code5_pin 0 {vdig * bit(code, 5)}
rcode5 code5_pin code5 1k
vcode4 code4_pin 0 {vdig * bit(code, 4)}
rcode4 code4_pin code4 1k
vcode3 code3_pin 0 {vdig * bit(code, 3)}
rcode3 code3_pin code3 1k
vcode2 code2_pin 0 {vdig * bit(code, 2)}
rcode2 code2_pin code2 1k
vcode1 code1_pin 0 {vdig * bit(code, 1)}
rcode1 code1_pin code1 1k
vcode0 code0_pin 0 {vdig * bit(code, 0)}
rcode0 code0_pin code0 1k
