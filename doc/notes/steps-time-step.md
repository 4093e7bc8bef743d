# Steps bench: glitch impulse set by the time step

## What failed

The first steps bench ran under `.tran 1n ... 0 2n`, as the settling bench does. At ss_hot it gave 629 pV s at 511 to 512 and 168 pV s at 512 to 511 (`signoff sim signoff/dac.toml steps --corner ss_hot` on commit 59d59af), close to the 650 pV s of an earlier first run. The same deck cut to the two carry steps with a 0.1 ns maximum step gave -82.5 and +14.7 pV s at ss_hot, and -17.8 and +28.5 pV s at tt, where the 2 ns step had given 81 and 81.

## Cause

The gate signals of the switches move in about 0.5 ns, a few ns after the pin edge. With a 2 ns maximum step the solver crossed those edges in steps of 0.6 to 0.8 ns, and the charge that the switches moved into the summing node came out wrong by up to eight times. The output itself is smooth, so nothing in the waveform showed it.

## Fix

Since commit b82685b, benches/steps.sp carries a source of breakpoints every 0.1 ns for 30 ns after each pin edge. With it the carry steps gave -82.5 and +13.6 pV s at ss_hot and -22.6 and +19.9 pV s at tt, within 10 pV s of the 0.1 ns run, for about 20 % more run time. Breakpoints at 0.05 ns, or for 100 ns, moved the figures by under 1 pV s.
