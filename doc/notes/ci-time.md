# CI time with the level shifters and the register logic

## What failed

The first CI run with the shifters, the register logic and the whole-circuit bench (commit 503781d) took 62 minutes on 8 cores, against 24 minutes before them and the 30 minutes that CI aims at. Its spec group took 1235 s and its planted faults 2339 s.

## Cause

Each of the 38 shifters is a latch in every transistor deck, and each deck became 40 to 50 % slower. The linearity bench runs 140 times in the spec group, and the binary-leg fault ran it 100 more times, at two runs at a time, since signoff reruns a fault's row at every corner and sample with two jobs. In the trim deck each of the 31 outputs was its own operating point at reltol 1e-6, about 0.5 s each.

## Fix

The trim deck now takes its outputs from two DC sweeps of index sources, which gives the same outputs within 12 nV and takes about a third less time. The binary-leg fault is judged on dnl_trimmed_60, 60 samples at tt. The fault moves that row by 47 LSB, as it moves dnl_trimmed. The CI run of commit f775889 took 32 minutes, still 2 minutes over the aim. The 140 linearity runs are most of what is left. By our estimate, moving the 40 extra samples of the 60-sample rows to a make target would take about 3 minutes off. We keep them in CI, because they show the offset tail that the 20 locked samples miss.

# CI time with the integration benches

## What failed

The first clean-clone CI run with the integration benches (commit f29bad3, empty HOME, 8 cores) ended in SIGNOFF PASS on both configurations but took 32 min 17 s. Set-up and the Python tests took 80 s, the spec group of dac.toml 1679 s, its three planted faults 99 s and dac_core.toml 78 s. The binary-leg fault, now judged on one nominal linearity run at tt, took the faults from 783 s to 99 s, but the new benches added about 3400 s of simulation: whole_step 1464 s over its five corners, steps 792 s, rail_droop 652 s and noise 425 s.

## Cause

Three things. The rail_droop deck stepped the code 0 to 1023 and back under a 1 ns maximum step for 9 us, which the steps bench already does with breakpoints only where the switches move. signoff starts the mismatch benches first and the rest in the order of signoff/dac.toml, where the new, longest benches came last, so for the last 200 s of the spec group only four to six of the eight workers were busy. And dac_core.toml ran after dac.toml, on one core.

## Fix

The steps bench saves the gate rail and prints its droop (doc/notes/supply-rejection-gate-rail.md), and the rail_droop deck is gone. The longest benches (ramp, whole, whole_step, steps, noise, supply_rejection) come first in signoff/dac.toml. `make signoff` runs dac_core.toml beside dac.toml and prints its log after the DAC's.

The CI run of commit a2b88cf with these changes took 30 min 8 s, still just over the aim: the spec group took 1630 s, because the runs themselves came out a few per cent slower than in the run before. The decks of the whole DAC on transistors that run DC analyses (the trim, parameter and all-code decks of the linearity, agreement, model_pins and whole benches, and the ramp) then moved from ngspice's default sparse solver to KLU. One trim deck took 16 s with KLU against 31 s without on the same machine, and its outputs moved by at most 13 nV (tt sample 3). The noise deck keeps the default solver, since KLU refuses .noise.

KLU is not neutral for the trim search. At tt sample 1 the search picked code 7 for leg 7 where it had picked 6, and the sample's trimmed INL went from 0.197 to 0.161 LSB, with the untrimmed INL moving from 0.3133 to 0.3142 LSB (`signoff sim signoff/dac.toml linearity --corner tt --samples 2`, against the CI run of commit a2b88cf). So the measured outputs differ by more than the 13 nV of the sample above, within what reltol = 1e-6 allows, and the search's choice between two codes can rest on such a difference. Both choices are far inside the limits.

With KLU, the clean-clone CI run of commit 36c91cd (empty HOME, 8 cores) took 27 min 43 s and ended in SIGNOFF PASS on both configurations. The spec group took 1474 s and the faults 101 s.

The last clean-clone run before submission, of commit 506f191 (which changes only two documentation scripts against 36c91cd), took 27 min 12 s and ended in SIGNOFF PASS on both configurations.
