# The model's defaults were those of the first ladder

## What failed

model/dac10_model.va still defaulted to the first cut's network: a 3.2 kOhm trim section with trim legs of 126, 63, 31.5 and 15.75 kOhm, 600 Ohm on every switch whatever its size, Rf of 10.3 kOhm, a gain of 1e4 and 100 Ohm of output resistance. A netlist that places the model without the extraction's parameters got a DAC that is not ours. At the nominal trim the defaults gave 0.55 LSB of INL, 0.62 LSB of DNL and a full scale 11 mV low.

## Cause

The trim section grew to 4.65 kOhm with its trim legs (dac_core-trim-range.md) and each switch was sized for its leg's current, but nothing read the defaults, since dac/extract.py passes every parameter at run time.

## Fix

Every default is now the value that the model extraction reads at tt and 27 C without mismatch, rounded to three or four digits. The network, its parameters and defaults now sit in model/dac10_network.vams, which the static and the pin-driven views both include.

| Parameter | Old | New |
|---|---|---|
| t*_section | 3.2 kOhm | 4.65 kOhm |
| t*_trim0 to t*_trim3 | 126, 63, 31.5, 15.75 kOhm | 269, 134.5, 67.3, 33.6 kOhm (with their switches) |
| t*_sum, t*_ret | 600 Ohm | 465 Ohm |
| b6_sum to b0_sum, b*_ret | 600 Ohm | 930 Ohm to 59.4 kOhm, doubling per bit |
| top_series | 42.7 kOhm | 44.15 kOhm |
| termination_switch | 600 Ohm | 59.4 kOhm |
| feedback | 10.3 kOhm | 10.58 kOhm |
| gain | 1e4 | 19.1e3 |
| rout | 100 Ohm | 1 mOhm |

With the new defaults the model gives 0.019 LSB of INL and 0.009 LSB of DNL at the nominal trim. `signoff sim signoff/dac.toml agreement --corner tt --samples 2` printed inl_error_lsb 0.0016 and 0.0018 both before and after, and the model's and the transistors' outputs of both samples were identical to the last digit.
