# dac_core: trim range below the nominal code

## What failed

The trim section as first sized (a 3.2 kOhm section beside trim legs of 126, 63, 31.5 and 15.75 kOhm) reached only 0.47 % below code 7, against the required 0.5 % either side. The figure comes from `benches/trim_leg.sp` at tt with those lengths, and ss_hot and ff_hot gave 0.47 % and 0.46 %. The range above code 7 (0.56 %) and the largest step (0.091 %) were within their limits.

The runs were `signoff sim signoff/dac.toml trim_leg --corner tt` and the same at ss_hot and ff_hot, on the first-cut core before commit df0531f, which carries the resized section.

## Cause

The section was sized against an 80 kOhm leg. With the section and the switch the leg is about 83.2 kOhm, so every percentage shrinks by 4 %. The trim switches add about 2 % to each trim leg and weaken the trim a little more.

The margin cannot be won back by scaling the section alone. With a section Rs and trim legs of Rs/x, 2Rs/x and so on, the ratio of the range below code 7 to the first step is 8(1 + x) / ((1 + 7x)(1 + 15x)). At x = 0.025 that ratio is 5.1, so a 0.5 % range forces a first step of about 0.098 %.

## Fix

We lowered x to about 0.018 and lengthened the section, which gives a ratio near 5.8:

| Part | Before | After |
|---|---|---|
| section (res_high_po_1p41) | 3.2 kOhm | 4.65 kOhm |
| trim legs (res_high_po_0p35) | 126, 63, 31.5, 15.75 kOhm | 264, 132, 66, 33 kOhm |

`benches/trim_leg.sp` now gives the following.

| Corner | Above code 7 (%) | Below code 7 (%) | Largest step (%) |
|---|---|---|---|
| tt | 0.592 | 0.537 | 0.093 |
| ss_cold | 0.607 | 0.548 | 0.096 |
| ss_hot | 0.596 | 0.540 | 0.094 |
| ff_cold | 0.583 | 0.531 | 0.092 |
| ff_hot | 0.574 | 0.525 | 0.090 |

At code 7 the leg grows from 83.2 to 84.6 kOhm and carries 1.7 % less current. The feedback copies grow with it, so the output range does not change.
