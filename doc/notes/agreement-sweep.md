# The agreement bench spent ten minutes a sample on its transistor sweep

## What failed

The agreement bench sweeps the whole DAC on transistors over all 1024 codes at each sample's trim codes. It set each code with `alter` on ten static pin sources and ran a separate `op`. At tt a sample took 9 min 50 s (`signoff sim signoff/dac.toml agreement --corner tt`), although its log shows no gmin or source stepping.

## Cause

About 0.57 s per separate operating point of the 1500-device circuit. Where that time goes inside ngspice was not looked into; the ramp bench, a DC sweep of the same circuit, takes 50 s for all codes.

## Fix

The transistor sweep now drives the code pins from B-sources that follow a swept source vindex (one code a volt, the same pins as benches/ramp.sp, through the same 1 kOhm) and runs one `dc vindex 0 1023 1`. The same run took 50 s for both samples, with the same figures as before to the printed digit (inl_error_lsb = 0.0016 at code 256).
