# Steps bench: glitch impulse set by the time step

## What failed

The first steps bench ran under `.tran 1n ... 0 2n`, as the settling bench does. At ss_hot it gave 629 pV s at 511 to 512 and 168 pV s at 512 to 511 (`signoff sim signoff/dac.toml steps --corner ss_hot` on commit 59d59af), close to the 650 pV s of an earlier first run. The same deck cut to the two carry steps with a 0.1 ns maximum step gave -82.5 and +14.7 pV s at ss_hot, and -17.8 and +28.5 pV s at tt, where the 2 ns step had given 81 and 81.

## Cause

The gate signals of the switches move in about 0.5 ns, a few ns after the pin edge. With a 2 ns maximum step the solver crossed those edges in steps of 0.6 to 0.8 ns, and the charge that the switches moved into the summing node came out wrong by up to eight times. The output itself is smooth, so nothing in the waveform showed it.

## Fix

Since commit b82685b, benches/steps.sp carries a source of breakpoints every 0.1 ns for 30 ns after each pin edge. With it the carry steps gave -82.5 and +13.6 pV s at ss_hot and -22.6 and +19.9 pV s at tt, within 10 pV s of the 0.1 ns run, for about 20 % more run time. Breakpoints at 0.05 ns, or for 100 ns, moved the figures by under 1 pV s.

## Maximum step outside the breakpoints

Since commit 17f9b54 the deck holds each code from 511 on for 10 us and has seven steps, 57 us in all. Under the 2 ns maximum step that would have cost 2.5 times the old deck, so the maximum step is now 10 ns, and the breakpoints still hold the step near 0.1 ns for 30 ns after each pin edge.

The deck of commit 17f9b54 at tt, run by hand from the run.sp that `signoff sim signoff/dac.toml steps --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 2 --out build/steps_17f9b54` wrote, with its .tran line set to a 2 ns maximum step, against the same deck as committed:

| Figure | 2 ns | 10 ns |
|---|---|---|
| glitch, 511 to 512 | 111.378 pV s | 111.376 pV s |
| glitch, 512 to 511 | -39.941 pV s | -39.941 pV s |
| rail's recovery, 512 to 511 | -49.562 pV s | -49.557 pV s |
| settling, 0 to 1023 | 0.7139 us | 0.7134 us |
| settling, 1023 to 0 | 0.4937 us | 0.4931 us |
| settling, 511 to 512 / 512 to 511 | 0.0349 / 0.0898 us | 0.0349 / 0.0899 us |
| summing node's peak, 1023 to 0 | 659.33 mV | 659.66 mV |
| gate rail droop | 69.057 mV | 69.057 mV |
| CPU time (user) | 385 s | 166 s |

Every area of the carry and reference steps moved by under 0.01 pV s and every settling time by under 1 ns. The excursions during the full-scale steps, which no row judges, moved by up to 0.1 LSB and 0.33 mV. A 20 ns maximum step moved the full-scale settling by up to 4 ns and the fall's lowest point by 1.2 LSB (an earlier copy of the same deck, which differed only in two comment lines), so 10 ns is kept. The deck of commit 3493ee5 (16 us, 2 ns) took 151 s on the machine at the same time as the two runs above, so the new deck costs about 10 % more for two more steps and the settled holds.
