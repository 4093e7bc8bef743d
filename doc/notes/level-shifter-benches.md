# Level shifters in every bench

dac10 and dac10_loop take a dvdd pin after vdd, and each of the 38 code and trim pins reaches the decoder or the core through its own level_shifter. The fixture drives every pin from dvdd through 1 kOhm, with a dvdd source of 1 Ohm from the corner's parameter. The decoder bench drives its ten code pins through shifters in the same way, and the trim and extraction decks set dvdd to 1.8 V with the other trim conditions and read it back from their log.

## Operating points

Every shifter input is driven, so each latch has one operating point and no deck needed a nodeset. No log of the runs below shows gmin or source stepping or a failed step, and every figure at tt came back as before, apart from those listed below.

The shifters sit after the decoder, core and op-amp in dac10_loop. Placed first, they took the first mismatch draws of each sample, and every later block drew other values: at tt, the op-amp offset of sample 1 went from 0.211 to 0.116 mV and its untrimmed INL from 0.378 to 0.240 LSB. Placed last, both samples give the same linearity figures as before.

## Wall time at tt

Each bench ran alone with one thread, before the change on commit ca289a6 and after it, on the same drawn core. linearity and agreement ran two samples, since signoff takes no sample count of 1.

| Bench | Before (s) | After (s) | Change |
|---|---|---|---|
| opamp_dc | 30 | 42 | +38 % |
| stability | 28 | 33 | +20 % |
| settling | 39 | 57 | +49 % |
| supply | 34 | 45 | +33 % |
| transfer | 55 | 81 | +48 % |
| ramp | 192 | 281 | +46 % |
| decoder | 25 | 41 | +61 % |
| trim_leg | 25 | 27 | +11 % |
| linearity | 55 | 78 | +40 % |
| agreement | 371 | 723 | +95 % |

The shifters add 304 MOS to each DAC, about as many as it had, so a transient or an AC run takes about half as long again. The DC sweeps of all 1024 codes pay more, since most code steps flip some latch and the solver needs more iterations there. Agreement's sweep on transistors went from about 160 to 330 s a sample. trim_leg simulates the core alone and changed only by its start-up.

## Figures that moved

| Bench | Figure | Before | After | Why |
|---|---|---|---|---|
| decoder | crossing_min_v | 3.0447 V (t5, 512 to 640) | 3.0157 V (t1, 0 to 128) | the decoder inputs now switch with the shifters' fast edges at vdd |
| decoder | delay_max_ns | 4.251 ns | 4.920 ns | taken from the dvdd pin, so it holds the shifter's delay |
| decoder at ss_cold | crossing_min_v | 2.8032 V (t3, 256 to 384) | 2.7786 V (t1, 0 to 128) | as at tt |
| decoder at ss_cold | delay_max_ns | 4.417 ns | 5.670 ns | as at tt |
| transfer | lowest_foot_v | 1.3737 V (b5) | 1.3763 V (t4) | the pairs change over with other skews |
| settling | settle_us | 0.4345 us | 0.4346 us | the shifter's delay |
| supply | idvdd_na | none | 7.5 nA | new, the input inverters' leakage from dvdd |

The decoder's figures at ss_cold before the change are those of the CI run of commit 4c10bb6, whose circuits are those of ca289a6. The crossing keeps 0.38 V above its limit of 2.4 V there.
