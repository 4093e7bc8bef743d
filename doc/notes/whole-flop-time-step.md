# Whole circuit: flops flipped by trapezoidal steps

## What failed

The first run of the whole-circuit bench at tt (`signoff sim signoff/dac.toml whole --corner tt`) loaded code 0 and code 512 but not 1023, and printed 210 wrong register and shifter outputs. At the falling clock edge after the load of 1023, one time step of 1.5 ns took every register output to 0, the code flops that had just taken 1 and the trim flops that held 7 alike, and the output stayed at vcm.

## Cause

The clock reaches the 38 flops through 1 kOhm with a 5 ns edge, so the solver takes steps of 1 to 1.5 ns across it. With trapezoidal integration such a step jumped over the flops' internal transition and landed on a wrong state of the latches. After it the register nodes rang by about 1 mV on alternate steps, which is the usual mark of trapezoidal ringing. Nothing in the cells or the logic is at fault: the same deck with smaller steps (reltol 1e-4) loads every code.

## Fix

The whole-circuit deck runs with `.option method=gear`. It then loads every code and trim at tt, with the output within 0.002 LSB of its static value. At tt the gear run took about 4 minutes, where reltol 1e-4 with trapezoidal steps took longer for a fifth of the sequence.
