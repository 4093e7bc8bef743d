# Supply rejection and the filtered gate rail

## What failed

The supply_rejection bench (AC from the vdd source to out at codes 0, 512 and 1023, extracted core) missed the 38 dB stretch row at every corner before the gate rail existed. The run was `signoff sim signoff/dac.toml supply_rejection --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 2` on commit 77cc522, whose circuits are those of main. The 26 dB row was met.

| Corner | Code 0 | Code 512 | Code 1023 |
|---|---|---|---|
| tt | 40.9 dB | 38.7 dB | 37.3 dB |
| ss_cold | 40.7 dB | 38.2 dB | 36.8 dB |
| ss_hot | 40.9 dB | 38.4 dB | 37.5 dB |
| ff_cold | 42.2 dB | 39.7 dB | 37.9 dB |
| ff_hot | 41.6 dB | 39.3 dB | 37.3 dB |

Each figure is the least rejection from 0.1 Hz to 1 MHz, and in every case it falls at 1 MHz.

## Cause

Every switch that conducts into the summing node couples its gate to that node through its channel. The eight feedback switches (128 units) had their gates on vdd, and every sum-side switch that is on had its gate pulled to vdd by its driver. At code 1023 that is about 270 units. The summing node turns the injected current into output through Rf, so this path grows with frequency and with the code. The metal3 strap that brought vdd to the feedback gates also ran 0.45 um from the sum bus.

The op-amp has a path of its own. A debugging deck made while sizing (not kept as a bench) gave the op-amp and the decoder separate supplies and drove each alone at 1 MHz, with the gate rail below in place:

| Ripple on | tt, code 0 | tt, code 1023 | ss_hot, code 0 | ss_hot, code 1023 |
|---|---|---|---|---|
| op-amp supply | 57.9 dB | 44.1 dB | 49.2 dB | 39.8 dB |
| decoder supply, through the gate rail | 66.1 dB | 60.6 dB | 67.0 dB | 62.2 dB |
| everything else on vdd (level shifters) | 138 dB | 92.7 dB | 131 dB | 87.3 dB |

So the op-amp sets the floor once the gates are quiet.

## Fix

The drivers' pull-ups and the core's always-on gates (feedback switches, termination and the binary head's held-on trim switches) now take their high level from vgate, a rail inside thermo_decoder that is brought out to dac_core in place of vdd. The pull-ups' n-wells sit on vgate as well, because a drain junction to vdd would carry ripple straight into a switch gate.

| Part | Device | Value at tt |
|---|---|---|
| series resistor | res_high_po_0p35, l = 131.7 um | 132 kOhm |
| reservoir | cap_mim_m3_1, 100 x 100 um, metal3 plate on vss | 20.1 pF (17.8 pF with cap low, 22.4 pF with cap high) |
| corner frequency | | 60 kHz, 24.5 dB down at 1 MHz |
| charge per full-scale step | 14 sum or ret outputs and their crossover current | about 1.6 pC |

The capacitor is sized by the charge. A full-scale step switches all fourteen pairs at once. Each rising output charges its switch gates, its own drains and the partner NAND's gates, and the cross-coupled pair draws some crossover current as well. A first run of the rail_droop bench at tt with a 70 x 70 um capacitor (about 10 pF) drooped by 153 mV, about 1.5 pC. We chose 20 pF to keep the droop near 3 % of vdd at every corner, and then the resistor for a corner well below 1 MHz. A larger resistor would filter more, but the drivers' mean current flows through it when the code changes often.

The droop hardly moves the output. Every conducting switch in the ladder and in the feedback copies sees the same gate level, so their on-resistances move together and the ratios hold.

The rail_droop bench steps the code from 0 to 1023 and back and prints each step's droop below the rail's level just before it, and the output's drift at code 1023 from 2 us after the step to the end of the 4 us hold, while the rail recovers by about a quarter of the droop (`signoff sim signoff/dac.toml rail_droop --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 2`):

| Corner | Droop at 0 to 1023 | Droop at 1023 to 0 | DC drop from vdd | Output drift |
|---|---|---|---|---|
| tt | 78.4 mV | 72.5 mV | 0.02 mV | -0.019 LSB |
| ss_cold | 60.2 mV | 55.0 mV | 0.02 mV | -0.009 LSB |
| ss_hot | 56.3 mV | 52.9 mV | 0.09 mV | -0.006 LSB |
| ff_cold | 105.8 mV | 98.6 mV | 0.02 mV | -0.029 LSB |
| ff_hot | 109.0 mV | 90.3 mV | 0.39 mV | -0.031 LSB |

The rail also sags on average when the code changes often, by the drivers' mean current times 132 kOhm. A full-scale step every 2 us, as fast as the output settles, would hold it about 0.1 V low (1.6 pC / 2 us x 132 kOhm). The decoder bench steps its code every 200 ns, so its rail sags further, and the lowest crossing of a pair's gate signals dropped against main (`signoff sim signoff/dac.toml decoder --corner tt,ss_cold,ss_hot -j 2`, run on both):

| Corner | Main | Gate rail |
|---|---|---|
| tt | 3.016 V | 2.900 V |
| ss_cold | 2.779 V | 2.674 V |
| ss_hot | 2.806 V | 2.641 V |

The decoder_crossing row needs 2.4 V, so 0.24 V of margin is left at ss_hot.

In the layout the vdd port of dac_core became vgate. The feedback switches' gate strap now runs over their gate bars, and a 0.5 um vret track on metal3 takes its old place beside the sum bus, 0.42 um from it (the wide-metal spacing), tied to the vret bus on metal4. The extracted core keeps 13.8 fF from sum to vgate, close to eight times the 1.33 fF that each pair switch shows between its own gate and sum, and that coupling now sees the filtered rail.

## Result

From `signoff sim signoff/dac.toml supply_rejection rail_droop --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 2` with the gate rail and the shield, on the circuits and layout of commit 242d8e0:

| Corner | Code 0 | Code 512 | Code 1023 |
|---|---|---|---|
| tt | 55.2 dB | 49.2 dB | 43.2 dB |
| ss_cold | 55.9 dB | 51.0 dB | 45.3 dB |
| ss_hot | 48.4 dB | 44.7 dB | 39.4 dB |
| ff_cold | 58.3 dB | 52.1 dB | 45.4 dB |
| ff_hot | 52.4 dB | 46.5 dB | 40.5 dB |

The DC figures did not change (109.6, 97.4 and 86.7 dB at tt). The worst case is now code 1023 at ss_hot, 1.4 dB above the 38 dB stretch row, where the op-amp's own supply path alone gives 39.8 dB. A stiffer rail cannot help there, so more margin for the 12-bit mode has to come from the op-amp.

## The droop's figure and the time step

The rail_droop bench ran under a 1 ns maximum step, which made it the slowest deck of CI after the guard of the whole bench. Its steps are the full-scale steps of the steps bench, which already holds the time step to 0.1 ns for 30 ns after each pin edge, so the steps bench now saves the rail and prints its droop on both full-scale steps, and the rail_droop deck is gone. The droop's figure depends on the step at each edge. At tt the larger droop read 84.1 mV under a 10 ns maximum step (a hand edit of the deck, not kept), 76.1 mV under 1 ns (the CI run of commit f29bad3) and 69.1 mV with the steps bench's breakpoints (`signoff sim signoff/dac.toml steps --corner tt,ff_hot -j 2`, 86.4 mV at ff_hot), so the figures in the tables above, taken under 1 ns, read about 10 % high. The steps bench prints the output's drift from 2 us after each full-scale step to the end of its 3 us hold as drift_lsb_rise_full and drift_lsb_fall_full (0.009 and 0.007 LSB at tt).
