# Major-carry glitch of the switch drivers

## What failed

The steps bench steps the code through the decoder and measures the glitch impulse at 511 to 512 and at 512 to 511 (area of out less its final value over 1 us from the pin edge, 10 pF load). The glitch_carry stretch row allows 100 pV s. On main it was missed at ff_hot.

The run was `signoff sim signoff/dac.toml steps --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 1 --out build/glitch_before` on commit 3360bec, whose circuits are those of main (e1066aa). That commit only repairs benches/make_decks.py, in which the noise merge had turned the newline escapes into line breaks. steps.py imports it, so the same command on e1066aa simulated every corner but failed to post-process them (the three corners that finished after the repair gave the same figures as below).

| Corner | 511 to 512 | 512 to 511 | glitch_carry | Settling 511 to 512 | Settling 512 to 511 |
|---|---|---|---|---|---|
| tt | 11.3 pV s | 62.7 pV s | 62.7 pV s | 0.059 us | 0.068 us |
| ss_cold | 7.7 pV s | 89.4 pV s | 89.4 pV s | 0.015 us | 0.082 us |
| ss_hot | -43.0 pV s | 64.2 pV s | 64.2 pV s | 0.029 us | 0.056 us |
| ff_cold | 68.6 pV s | 70.1 pV s | 70.1 pV s | 0.094 us | 0.078 us |
| ff_hot | 294.0 pV s | 109.4 pV s | 294.0 pV s | 0.167 us | 0.113 us |

The full-scale settling rows were met with room (at most 0.96 us rising and 0.62 us falling, both at ss_hot).

## Cause

The gate timing was taken from a copy of the steps deck that signoff wrote (build/glitch_before/spec/steps/CORNER/run.sp), with every pair's sum and ret gates, the decoder outputs and the code rails saved. It is a debugging deck and is not kept as a bench. Its glitch figures equal the bench's, because the same post-processing reads them.

Times below are in ns after code9's shifted rail (code9_high) crosses vdd/2 at 511 to 512. The binary bits all move together within 0.2 ns, so b6 stands for them.

| Corner | Signal | t4 (turns on) | b6 (turns off) |
|---|---|---|---|
| tt | decoder output on_n at vdd/2 | 0.85 | 0.61 |
| tt | sum gate at vgate/2 | 1.08 | 1.36 |
| tt | ret gate at vgate/2 | 1.72 | 0.86 |
| tt | sum and ret cross | 1.32 | 1.05 |
| ff_hot | decoder output on_n at vdd/2 | 0.95 | 1.07 |
| ff_hot | sum gate at vgate/2 | 1.15 | 1.88 |
| ff_hot | ret gate at vgate/2 | 1.89 | 1.33 |
| ff_hot | sum and ret cross | 1.42 | 1.52 |

Three things add up.

1. Make-before-break within a pair. The side that turns on rises through its own pull-up as soon as on_n moves, and the side that turns off only falls once its partner is up. So a leg that turns on reaches sum early, and a leg that turns off leaves sum late, by 0.5 to 0.6 ns each at tt.
2. Thermometer against binary. code9 drives seven decode gates (33 um of l = 2 gate), while each binary rail drives one inverter (3 um). At tt the thermometer's on_n lags the binary ones by 0.24 ns at 511 to 512 and by 0.40 ns at 512 to 511.
3. Rising against falling code bits. At ff_hot the level shifters pass a rising bit 0.33 ns ahead of a falling one, and the rail inverter (Wp/Wn = 3) adds to that. c9 crossed vdd/2 at 0.38 ns while c8 and c7 fell only at 0.80 and 0.74 ns, so the decode stage saw code 7 for about 0.4 ns. Its l = 2 gates did not swallow that. on_t5_n fell to 1.28 V, sum_t5 rose to 3.4 V with ret_t5 still high, and sum_t7 reached 1.75 V. Leg 5 sent about half its current to sum for over 1 ns. Removing this runt alone (try 3 below) took the ff_hot figure from 294 to 66 pV s, so it is most of the glitch there. At tt the level shifters lean the other way (a falling bit 0.16 ns ahead), so no runt appeared there on main.

## Tries

Every try was simulated on the copied steps deck of main's circuits at tt and ff_hot, with the subcircuit edited in the copy by a script under build/ that is not kept. Figures are the 511 to 512 and 512 to 511 impulses in pV s.

| Try | Change | tt | ff_hot |
|---|---|---|---|
| main | | 11.3 / 62.7 | 294.0 / 109.4 |
| 1 | xsum_pa of thermo_decoder_driver w = 4 to 2 (the earlier quick try, now on vgate) | -33.9 / 21.7 | 180.4 / 74.9 |
| 2 | dummy gate loads on the binary rails (30 um) and on c7 (9 um), to match code9's load | not run | 384.6 / 65.3 |
| 3 | rail inverter pull-up w = 6 to 3 | -35.8 / 94.9 | 66.4 / 106.6 |
| 4 | tries 1 and 3 together | -73.7 / 80.6 | 8.1 / 72.3 |

Try 1 delays the sum side's turn-on, which brings the leg that turns on closer to the legs that turn off and makes the driver a slower filter for a short runt on on_n. It helped at tt and halved the ff_hot carry, but leg 5 still half turned on.

Try 2 slowed the binary rails too far. They then lagged code9 by 0.5 ns at ff_hot and leg 5 switched fully.

Try 3 makes a rising rail lag a falling one by about as much as the level shifters lead at ff_hot. There the runt on leg 5 shrank to 1.17 V on sum_t5, below the switch threshold. At tt, where the level shifters already lean towards falling bits, it made the opposite runt at 512 to 511: c9 fell 0.6 ns before c8 rose, the decode stage saw code 0, leg 3 half turned off and leg 1 began to.

Try 4 is the only one that met 100 pV s at both corners, and it is kept.

## Fix

| Device | Was | Now | Reason |
|---|---|---|---|
| thermo_decoder_rail xp | w = 6 | w = 3 | a rising code rail lags a falling one, against the level shifters' lead at ff_hot |
| thermo_decoder_driver xsum_pa | w = 4 | w = 2 | the sum side turns on later and a short runt on on_n does not lift sum |

## Result

With the fix, from `signoff sim signoff/dac.toml steps --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 2 --out build/glitch_after_steps` (the fix on top of commit 3360bec):

| Corner | 511 to 512 | 512 to 511 | glitch_carry | Settling 511 to 512 | Settling 512 to 511 | Full scale, rise / fall |
|---|---|---|---|---|---|---|
| tt | -73.7 pV s | 80.6 pV s | 80.6 pV s | 0.038 us | 0.087 us | 0.714 / 0.494 us |
| ss_cold | -85.8 pV s | 37.7 pV s | 85.8 pV s | 0.053 us | 0.029 us | 0.829 / 0.577 us |
| ss_hot | -150.1 pV s | 31.3 pV s | 150.1 pV s | 0.115 us | 0.028 us | 0.960 / 0.618 us |
| ff_cold | -16.2 pV s | 37.5 pV s | 37.5 pV s | 0.014 us | 0.052 us | 0.522 / 0.401 us |
| ff_hot | 8.1 pV s | 72.3 pV s | 72.3 pV s | 0.090 us | 0.087 us | 0.587 / 0.540 us |

The worst carry glitch fell from 294.0 pV s (ff_hot) to 150.1 pV s (ss_hot), so the stretch row is still missed. The settling rows stay met at every corner.

The copied deck at ss_hot with the fix shows why. There the level shifters pass a falling bit 0.25 ns early, and the weak rail pull-up adds to that, so c9 rose 0.85 ns after c6 fell. t4's sum and ret crossed about 1.2 ns after those of the binary bits, and the sum current lacked about 127 LSB for that long. At 512 to 511 legs 1 and 3 half turned off while the decode stage saw code 0. The level shifters' skew changes sign across the corners (a rising bit early by 0.33 ns at ff_hot, a falling bit early by 0.16 ns at tt and by 0.25 ns at ss_hot), so a fixed skew in the rail inverter cannot cancel it at every corner. A level shifter with equal rise and fall delays, or a decode stage slow enough to swallow 0.5 ns, would be the next thing to try.

The other rows that the decoder and drivers touch were rerun with the fix (`signoff sim signoff/dac.toml BENCH --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 2`, transfer at tt only). dac_core and its layout did not change, so there was no new extraction.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| decoder_crossing | at least 2.4 V | 2.745 V | 2.525 V | 2.525 V | 2.964 V | 2.986 V |
| settling | at most 2 us | 0.435 us | 0.522 us | 0.599 us | 0.322 us | 0.332 us |
| supply_rejection | at least 26 dB | 43.2 dB | 45.3 dB | 39.4 dB | 45.4 dB | 40.5 dB |

The decoder row was also run on main's circuits for comparison (`signoff sim signoff/dac.toml decoder --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 2 --out build/glitch_before_decoder` on commit 3360bec). The weaker sum pull-up lowers the crossing by about 0.15 V, which leaves 0.125 V of margin at ss_cold and ss_hot.

| Corner | decoder_crossing, main | decoder_crossing, fix | decoder_delay, main | decoder_delay, fix |
|---|---|---|---|---|
| tt | 2.900 V | 2.745 V | 4.94 ns | 5.14 ns |
| ss_cold | 2.674 V | 2.525 V | 5.69 ns | 5.66 ns |
| ss_hot | 2.641 V | 2.525 V | 7.17 ns | 7.82 ns |
| ff_cold | 3.127 V | 2.964 V | 3.54 ns | 3.56 ns |
| ff_hot | 3.111 V | 2.986 V | 5.04 ns | 5.04 ns |

The decoder bench was also run at the extra corners of doc/crossings.md with the fix (`signoff sim benches/crossings.toml decoder --corner ss_cold_3v6,ff_hot_3v0,ss_rc_low,ff_rc_high -j 2 --out build/glitch_after_crossings`). The column before the fix is from `make crossings` on commit 82cd333. doc/crossings.md holds the later run of commit 0bd4fc9 with the fix, which gave the same crossings as this one.

| Corner | decoder_crossing, commit 82cd333 | decoder_crossing, fix |
|---|---|---|
| ss_cold_3v6 | 3.189 V | 2.992 V |
| ff_hot_3v0 | 2.622 V | 2.497 V |
| ss_rc_low | 2.925 V | 2.752 V |
| ff_rc_high | 2.865 V | 2.740 V |

The row is met everywhere, but ff_hot_3v0 keeps only 0.097 V of margin, so a smaller xsum_pa than w = 2 should not be tried without a stronger pair pull-down.

The transfer bench at tt (`signoff sim signoff/dac.toml transfer --corner tt`) gave an error of 0.0099 LSB, a zero-scale error of -0.056 mV and a full-scale error of -1.24 mV, all met.

## Under the measure against one-LSB reference steps

Since commit 17f9b54 the steps bench measures the glitch differently. A clean first-order one-LSB step through the loop (time constant about 55 ns at tt) reads about 54 pV s by itself, and the 1 us window took as final a value that was still 0.011 to 0.015 LSB short of the settled output while the gate rail recharged. So the deck now adds a one-LSB reference step each way that moves bit 0 alone (512 to 513 rising, 513 to 512 falling), and holds each code from 511 on for 10 us, about four of the rail's 2.6 us time constants. Each step's area is that of out less its value at the end of its hold, over 1 us from the pin edge. The glitch of 511 to 512 is its area less that of 512 to 513, and the glitch of 512 to 511 its area less that of 513 to 512. The area from 1 us to the end of the hold, while the rail recharges, is printed apart as the rail's recovery (row gate_rail_recovery, reported only).

The run was `signoff sim signoff/dac.toml steps --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 2 --out build/steps_17f9b54` on commit 17f9b54, whose circuits carry the drivers' change above. Areas are in pV s.

| Corner | 511 to 512 | 512 to 513 | Glitch rising | 512 to 511 | 513 to 512 | Glitch falling | glitch_carry |
|---|---|---|---|---|---|---|---|
| tt | -70.9 | -182.3 | 111.4 | 81.7 | 121.6 | -39.9 | 111.4 |
| ss_cold | -84.0 | -170.1 | 86.1 | 35.2 | 114.8 | -79.6 | 86.1 |
| ss_hot | -148.4 | -224.7 | 76.3 | 32.0 | 145.2 | -113.2 | 113.2 |
| ff_cold | -15.7 | -152.2 | 136.5 | 36.2 | 105.9 | -69.7 | 136.5 |
| ff_hot | 9.4 | -195.9 | 205.3 | 70.5 | 130.9 | -60.5 | 205.3 |

Under the new measure the goal of 100 pV s is met at ss_cold only. The worst figure is 205.3 pV s at ff_hot, on the rising carry.

The reference steps are not clean. The rising step 512 to 513 first runs 0.81 to 1.17 LSB the wrong way (0.997 LSB at tt) and reads -152 to -225 pV s, about three times a clean step, and the falling step 513 to 512 overshoots by 0.24 to 0.62 LSB and reads 106 to 145 pV s. Bit 0's pair alone moves the summing node: as its sum-side gate rises to the rail, its gate charge enters the summing node, and the loop answers with a dip at out. At the carry, seven binary sum-side gates fall while t4's rises, so most of that charge cancels, and the carry's own areas are smaller than the reference's. Subtracting the reference then adds the reference's own kick, with the opposite sign, to the carry's figure: most of each rising figure above is the reference's -95 to -165 pV s beyond a clean step, not the carry's. Settling into 0.5 LSB takes 0.10 to 0.16 us for the reference steps, against 0.01 to 0.11 us for the carry steps.

The rail's recovery, from 1 us after the pin edge to the end of the 10 us hold, in pV s:

| Corner | 511 to 512 | 512 to 511 | gate_rail_recovery | 0 to 511 | 512 to 513 | 513 to 512 |
|---|---|---|---|---|---|---|
| tt | -41.3 | -49.6 | 49.6 | -84.3 | -5.7 | -5.6 |
| ss_cold | -32.1 | -26.8 | 32.1 | -68.3 | -5.0 | -4.3 |
| ss_hot | -32.9 | -37.3 | 37.3 | -71.1 | -5.5 | -4.4 |
| ff_cold | -42.0 | -37.5 | 42.0 | -76.1 | -5.2 | -5.8 |
| ff_hot | -51.8 | -42.2 | 51.8 | -91.4 | -6.2 | -6.6 |

Out sits low while the rail recharges, after either carry. Each step now starts from a recharged rail, so these figures hold one code change's droop alone. In the deck before commit 17f9b54 the carry came 3 us after 0 to 511, whose droop had not recovered. In a run of that deck at tt (`signoff sim signoff/dac.toml steps --corner tt --out build/steps_base` on commit 3493ee5) out less its value at the end of each 3 us hold followed the rail's 2.6 us time constant, about 0.041 LSB low at the carry's pin edge, which is about 100 pV s over 10 us.

The part of the rail's effect that falls inside the first microsecond stays in each step's area. Extrapolating each tail back to the pin edge with the rail's 2.6 us time constant puts it at about 13 to 24 pV s of each carry's area and 2 to 3 pV s of each reference's, all with out low. So it lowers the rising glitch and raises the falling glitch's magnitude by about 11 to 21 pV s.

The settling rows stay met at every corner in the same run, the slowest being 0.960 us (0 to 1023, ss_hot) and 0.113 us at the carry (511 to 512, ss_hot).

## The drivers' change under the new measure

To see what the drivers' change does under the measure against reference steps, the steps bench ran on the op-amp with the offset trim with and without it: `signoff sim signoff/dac.toml steps --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 3 --out build/steps_main` on commit 30b7bbb, and the same command on a scratch copy of that commit with the rail inverter's pull-up back at w = 6 and xsum_pa back at w = 4, the sizes before commit c139b97 (the copy was not kept). Areas are in pV s.

| Corner | Rising glitch, before | Rising glitch, with the change | Falling glitch, before | Falling glitch, with the change | glitch_carry, before | glitch_carry, with the change |
|---|---|---|---|---|---|---|
| tt | 195.8 | 112.1 | -61.9 | -38.9 | 195.8 | 112.1 |
| ss_cold | 180.1 | 86.4 | -28.3 | -79.6 | 180.1 | 86.4 |
| ss_hot | 184.1 | 77.3 | -84.9 | -112.0 | 184.1 | 112.0 |
| ff_cold | 221.8 | 137.0 | -38.3 | -69.5 | 221.8 | 137.0 |
| ff_hot | 494.9 | 207.5 | -21.9 | -60.9 | 494.9 | 207.5 |

The change lowers the rising carry's glitch by 84 to 287 pV s at every corner, as it did under the old measure. The falling carry's grows in magnitude by 27 to 51 pV s at four corners and shrinks by 23 pV s at tt. The worst figure falls from 494.9 to 207.5 pV s, both at ff_hot on the rising carry, and the goal of 100 pV s is met at ss_cold only. The reference steps read within 2 pV s of each other with and without the change. The op-amp with the offset trim and its six shifters moved each figure by at most 2.2 pV s against the run on commit 17f9b54 above. The rail's recovery was 31 to 66 pV s before the change and 32 to 52 pV s with it. The carry's settling stays within 0.17 us in every run.
