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

# DC decks that went on after a failed operating point

## What failed

In the clean-clone CI run of commit 36c91cd, 39 of the 141 linearity runs logged failed gmin and source stepping and then a transient operating point in their trim or extraction deck (ff_cold sample 3 and tt samples 7, 19 and 49 among them), and those runs took 76 s on average against 29 s for the rest. The decks went on from that point. The same happened here in `signoff sim signoff/dac.toml linearity --corner tt --samples 20 -j 2 --out build/lin_tt_before` on commit 3493ee5 (trim decks of samples 7, 14 and 19, extraction decks of samples 7 and 19) and in `signoff sim signoff/dac.toml linearity --corner ff_cold --samples 5 -j 3 --out build/lin_ffcold_before` (trim decks of samples 3, 4 and 5; this run was made on commit e84a677 with dac/spice.py as at 3493ee5, whose decks are those of 3493ee5, since the check below would have stopped the failing samples).

ngspice 45 writes these lines on stderr, which dac/spice.py appends to the log after stdout, so the log does not show where they belong:

```
Note: Starting dynamic gmin stepping
Warning: Dynamic gmin stepping failed
Note: Starting true gmin stepping
Warning: True gmin stepping failed
Note: Starting source stepping
Warning: source stepping failed
Note: Transient op started
Note: Transient op finished successfully
```

## Cause

Running the logged decks again by hand with stdout and stderr in one stream (`stdbuf -oL -eL ngspice -b`) placed each failure.

- The first operating point never failed. In the trim deck of tt sample 7 a later point of the first DC sweep failed: sweeping to each point in turn, the sweep to code 896 was the first to fall back. In the extraction deck of sample 7 the second `op` failed, at code 1023 with every trim at 15.
- An `op` after `alter` does not start from the previous solution. A second `op` with nothing altered took 22 Newton iterations again, as many as the first. A DC sweep gains nothing either: each point of a sweep whose pins do not change took 24 iterations, as many as an `op` from zero, and a sweep of one sky130 nfet_g5v0d10v5 took 5 iterations at every point, as many as its first (a diode took 8, then about 3).
- The level shifters were not the cause. On the failing `op` of tt sample 7 (code 1023, every trim at 15), `.nodeset` cards on the set, set_n and out nodes of all 38 shifters at their states for that code still ended in the transient fallback, and so did cards on all 623 circuit nodes at the solution itself.
- With gmin and source stepping off and the transient fallback deselected (`.option gminsteps=0 srcsteps=0` and `optran 1 0 0 0 10u 0`), ngspice printed the last Newton iterate and marked one node unconverged: xdut.xloop.xdecoder.xdec_t3.x at 3.29999 V, the node between the PMOS devices of leg t3's AOI gate. At codes 896 to 1023 every device on it is off, and only the junctions' gmin (1e-12 S) holds it, about 10 uV below vdd, where the iteration does not settle within reltol = 1e-6. The same `op` converged in 30 iterations at reltol = 1e-5 and in 29 at gmin = 1e-11 S with reltol = 1e-6. gmin = 1e-15 S left more such nodes unconverged, by millivolts.
- At ff_cold the extraction deck's every `op` from zero needed gmin stepping. There the last iterate of the `op` at code 0 had the summing node at 0.62 V and out at 2.19 V: the loop had wandered off. `.nodeset v(out)=1.4` alone let all five operating points of ff_cold sample 3 converge directly.

The transient fallback is not a DC solution, and it spoiled more than its own point. In the trim deck of tt sample 7 the fallback put out at code 896 68 uV low, and every later output of that ngspice run 6.5 uV high: out_0128 and table_07 are the same circuit state and differed by 6.48 uV, against 0.003 uV in a run without a fallback. In the extraction deck of sample 7, out at code 1023 came 75 uV low. So the linearity figures of the samples with a fallback were wrong. With the fix below, tt sample 7's trimmed INL is 0.2435 LSB, not the 0.2865 LSB that the CI run of 36c91cd gave as the worst at tt, and samples 14 and 19 take other trim codes.

## Fix

Since commit a70d500 every DC deck of the whole DAC that dac/deck.py writes (trim, extraction, all codes, model_pins, the whole bench's static deck) carries `gmin=1e-11` with KLU, and a `.nodeset` that puts out at the ideal level of the code of its first operating point (0 in every deck today). benches/ramp.sp carries both by hand. The noise deck keeps the default solver and gmin, as before. The trim deck reads the supplies, vret and vcm from the first point of its sweep (code 0) in place of an `op` at the same state.

Since commit e7a5048 dac/spice.py fails every run whose log holds "Note: Transient op started", naming the steppings that failed, and the noise bench uses the same check. Only the tests' ideal model ladder is let through (its 1 mOhm switches beside 1e-12 S off switches leave a few codes to the fallback, which for a network without capacitors is the DC solution). signoff itself only notes a transient operating point in the runs of the plain decks. So every plain deck of the whole DAC (ramp, steps, supply_rejection, opamp_dc, stability, settling, supply, transfer and the power-up deck) has a post script that reads signoff's ngspice log, run.log, and fails the run on the same line. Those without a figure of their own to compute use benches/operating_point.py.

## Result

`signoff sim signoff/dac.toml linearity --corner tt --samples 20 -j 2 --out build/lin_tt_after`, `... --corner ff_cold --samples 20 -j 2 --out build/lin_ffcold_after` and `... --corner ss_cold,ss_hot,ff_hot --samples 20 -j 3 --out build/lin_rest_after` on commit a70d500 logged no transient operating point in any of their 105 runs. Some decks still needed gmin stepping at one or two points, which completed there, so those points are DC solutions: the trim decks of tt samples 9, 10 and 19, ff_cold samples 5 and 9, ss_cold and ss_hot samples 1, 8 and 12 and ff_hot samples 5 and 9, and the extraction decks of ff_cold's nominal run, ss_hot's nominal run and samples 5, 7 and 13, and ff_hot sample 16. At ss_cold every extraction deck took gmin stepping at four or five of its five operating points. There the last Newton iterate of the `op` at code 0 from zero had out at 0.025 V and the summing node at 0.065 V, with or without the guess for out and one for the summing node. Guesses for the nine internal nodes of the op-amp, each about 0.1 V from the solution (tail 2.5 V, pbias 1.7 V, the pair's drains 2.2 V, cbias 0.8 V, its divider 0.4 V, mirror 1.1 V, first and zero 1.0 V), let that `op` converge directly (ss_cold sample 1). They are not in the decks, because they name the op-amp's internal nodes and would have to follow each change of its netlist.

CPU seconds (user) of each deck, run again by hand from its run folder, the deck before and the deck after side by side on the same machine:

| Deck | tt 1 | tt 7 | tt 14 | tt 19 | ff_cold 1 | ff_cold 3 | ff_cold 5 |
|---|---|---|---|---|---|---|---|
| trim, before | 6.6 | 23.7 * | 18.6 * | 25.1 * | 5.6 | 25.7 * | 37.5 * |
| trim, after | 5.9 | 4.8 | 5.5 | 7.0 | 5.5 | 5.9 | 10.5 |
| extraction, before | 2.0 | 22.8 * | 2.7 | 21.6 * | 7.8 | 10.3 | 13.8 |
| extraction, after | 2.0 | 3.2 | 2.0 | 2.5 | 3.0 | 2.9 | 3.3 |

A star marks a deck with a transient operating point. The extraction decks of ff_cold before took gmin stepping at four or five of their five operating points. The 14 decks took 224 s before and 65 s after. The whole linearity bench at tt, 20 samples with two jobs, took 415 s of user time before and 288 s after.

For the samples that had no fallback and kept their trim codes, the largest change of out was 0.12 uV in the trim decks and 0.09 uV in the op-amp's operating points of the extraction decks, and no linearity figure moved by more than 0.0001 LSB, the printed resolution. A branch resistance read from two internal nodes moved by at most 1.2 parts in 10^4 (b4_sum of tt sample 11, 3810.95 against 3811.39 Ohm, 24 mV across it), which is the 1e-6 reltol of those nodes' 1.4 V on a different path of iterations.

## Profile of the DC decks

- Trim: about 2.4 s of set-up and 3.4 ms a Newton iteration, and 24 to 44 iterations at each of its 31 points, from zero or from the previous point alike. Dropping the separate `op` saves one of 32 solutions.
- Extraction: five operating points of 24 to 34 iterations, 2 to 3 s in all once none falls back.
- model_trimmed and model_untrimmed: 1.6 s each, three iterations an operating point of the network model; nothing worth changing.
- Ramp: `signoff sim signoff/dac.toml ramp --corner tt --out build/ramp_before` (deck of commit 3493ee5) took 237 s of user time and `--out build/ramp_after` on commit a70d500 203 s. Its 1024 outputs moved by at most 0.052 uV, and INL and DNL stayed 0.0167 and 0.0052 LSB. Both runs needed gmin stepping at two or three points, which completed.

# CI time with the offset trim, the first stage and the power modes

## What was run

The clean-clone CI run of commit fea948d (the offset trim, the cascode mirror and the glitch measure, empty HOME, 8 cores) took 28 min 30 s of wall time and 11,259 s of CPU (10,896 s user and 363 s system, /usr/bin/time), against 12,100 s for the integration work. Every row of its spec group was met, but it ended in SIGNOFF FAIL, because the compensation-slip fault's patch no longer applied to the op-amp's netlist, which the offset trim had changed. The patch was written again on the present netlist, and tests/test_faults.py now checks that every planted fault's patch applies and begins as a deliberate test bug.

The offset search that measures 18 offset codes in place of 64 (commit 30b7bbb) is what kept the CPU time from growing with the offset trim: the trim deck took 11.8 s rather than 21.8 s at tt.

## The power modes

The first clean-clone run with the power modes (commit 1127cc5) was stopped after 50 minutes, with 90 of the 141 linearity runs started: each trim deck took about 200 s of CPU against about 12 s, because the rail hold closed a loop through the DAC that each new code's operating point could not solve without gmin steps (doc/notes/power-control-first-cut.md). With the rail hold on its own copy of the rail, the clean-clone run of commit c4b7a47 (empty HOME, 8 cores) took 51 min 12 s of wall time and 23,133 s of CPU (22,746 s user and 387 s system). Its spec group took 2864 s against 1559 s, and its four faults 142 s. That is over the 20,000 s budget, and over the 30 minutes that CI aims at, though within the 120 minutes that a CI run may take on 8 cores. It ended in SIGNOFF FAIL, with model_agreement's sweep of all 1024 codes past its 600 s limit in both runs.

Two causes are known. The all-code DC sweeps of the whole DAC take longer with the power control than without it: the first 64 codes of the agreement bench's sweep took 30 s of CPU against 19 s with the power control's outputs held by sources, on an idle machine, with or without hysteresis in its Schmitt triggers. The first sweep of a trim deck took 8.8 s against 7.6 s, so the trim decks are not the cause. Without the fixture's rshunt the same 64 codes took 65 s and needed gmin steps at ten of them. And the new benches add runs: power_on runs 8 cases at each of the five corners, forced_state 5 samples at each corner. The next step is to find what in the power control still costs Newton iterations at each code, before any bench is added.

## The clean-clone runs of commits 2cc5784 and d130ae0

The clean-clone CI run of commit 2cc5784, whose circuits, benches and decks are those of c4b7a47 (the commits between change documents and where one parameter name is defined), took 1 h 30 min 38 s of wall time and 40,472 s of CPU (39,933 s user and 539 s system) on 8 cores with an empty HOME. That is twice the 20,000 s budget. It ended in SIGNOFF FAIL on dac.toml with 66 of the 71 spec items met, and every failure was a time-out. The all-code sweep of model_agreement ran past 600 s at both samples, as it did in the c4b7a47 run. The ramp had not finished after 30 minutes, and the trim deck of linearity at ss_hot sample 3 ran past 600 s, which left inl_trimmed, dnl_trimmed and offset_trimmed without one of their 100 values. The four planted faults were caught, and dac_core.toml ended in SIGNOFF PASS.

The same decks took about 1.75 times the CPU time of the c4b7a47 run, and the time-outs do not come from the load of CI alone. With the machine otherwise idle, `signoff sim signoff/dac.toml agreement --corner tt` and `signoff sim signoff/dac.toml ramp --corner tt` were run side by side. The agreement bench's all-code sweep again ran past 600 s (1016 s of wall time for the bench), and the ramp, which is also the main job of `make`, had not finished after 30 minutes (1774 s of user time), with 183 dynamic gmin steppings in its log against 193 in CI. A trim deck of tt sample 1, run again by hand from its folder, took 46 and 72 s of wall time. The DC sweeps of the whole DAC are still the cost to remove, before any bench is added.

The last clean-clone run, of commit d130ae0 (which adds only this section's first two paragraphs and a sentence of signoff/pending), ran with the shared folder beside the clone, an empty HOME and CI=true. It took 1 h 12 min 23 s of wall time and 32,829 s of CPU (32,338 s user and 491 s system), over the 20,000 s budget. The lock comparison passed, and dac.toml ended in SIGNOFF FAIL with 69 of the 71 spec items met: the ramp again had not finished after 30 minutes, and model_agreement's all-code sweep ran past 600 s at both samples. Every linearity run gave its value this time, the four planted faults were caught, and dac_core.toml ended in SIGNOFF PASS.

# The power control's outputs as a starting guess for the DC decks

## What failed

The ramp and the agreement bench's all-code sweep ran past their limits in both clean-clone CI runs above and alone on an idle machine, and the trim deck of one linearity run ran past 600 s. With signoff's ngspice start-up file, the ramp deck as signoff writes it, cut to its first 64 codes and ended with `rusage all`, took 20,888 Newton iterations, 326 a code, and dynamic gmin steps at 15 of the 64 codes: 111.9 s of analysis.

## Cause

Each code's operating point had to resolve the power control's outputs again. force, force_n, cut and cut_n come through chains of Schmitt triggers and gates, and force_n feeds the series pull-downs of all 44 shifters. On a deck of the first 16 codes with the schematic core (faster to run), the power control took 2022 iterations and one gmin step; with its four outputs held by sources at their normal-operation levels, 870 and none; with the shifters of before the power modes, which have no forced pull-downs, 731; with the guess below, 868 and none.

Runs by hand need signoff's start-up file (build/signoff/dac/spice/.spiceinit). Without its `ngbehavior=hsa` the same decks took other numbers of iterations (9268 and no gmin step on the 64-code ramp deck) and about 40 s more to read, so figures from such runs do not carry over.

## Tried

- A DC sweep nested under one point of a source that drives nothing, which starts every point from the devices' junction guesses. Without signoff's start-up file it cut the iterations threefold; with it the nested and the plain sweep took the same 20,888 iterations. Not kept.
- A lower `itl2`, without signoff's start-up file: ngspice raises any limit under 100 to 100, and the counts did not move.

## Fix

Every DC deck of the whole DAC holds pd low with dvdd and the references present, so the power control is in normal operation at each of its points. dac/deck.py gives those decks (trim, extraction, all codes, model_pins, the whole bench's static deck) the starting guess POWER_GUESS, force and cut at 0 and force_n and cut_n at vdd, and benches/ramp.sp carries the same card. A starting guess is released after the first iterations and changes no solution where the solution is unique, as it is in normal operation. The transient and power-mode decks do not carry it.

## Result

The runs below simulate the ladder core extracted and the other blocks from their schematics, as signoff runs them. The linearity bench's INL figures come from the model fitted to those transistors, the ramp's and the agreement sweep's from the transistors themselves.

The same 64-code ramp deck took 3206 iterations, 50 a code, with no gmin step: 33.8 s of analysis, and its outputs moved by at most 0.2 nV.

`signoff sim signoff/dac.toml linearity --corner tt --samples 2 -j 2`, run beside the ramp and agreement benches, took 153 s of user time and 105 s of wall time, against 605 s and 392 s for the same run without the guess (with the nested sweep above, which made no difference there). Its figures are those of the d130ae0 CI run to the printed digit (trimmed INL 0.0617 and 0.0704 LSB at samples 1 and 2). The trim decks' outputs moved by at most 0.18 nV, and the extraction deck's branch resistances by at most 2 parts in 10^8. The gmin steps in the trim decks of the nominal run and of sample 2 went from 19 and 49 to none; sample 1's trim deck took one.

`signoff sim signoff/dac.toml ramp --corner tt`, run beside the other two, finished in 492 s of wall time (489 s of user time), with gmin steps at three codes: INL 0.0192 LSB at code 23 and DNL 0.0142 LSB. Before, it had not finished after 30 minutes.

The agreement bench's all-code sweep at tt sample 1 finished within its 600 s limit with no gmin step; that of sample 2 ran past it, and run again by hand alone it took 634 s, with gmin steps at 34 codes. The last Newton iterate of the first of them (code 5, an operating point from zero with gmin and source stepping and the transient fallback turned off) had vref's ladder side at 251.6 V and the ladder's nodes at about 238 V. A Newton step that lifts that node past the series switch's gate less a threshold turns the switch off, and the node is then held only through the ladder. A guess of 0.4 V on that node let code 5 converge directly, but the whole sweep still took gmin steps at as many codes (15 against 17 by code 598), at others, so it was not kept. The sweep of all codes now has a limit of 1500 s of its own (ALL_CODES_TIMEOUT in dac/flow.py), and the agreement bench 30 minutes a run in signoff/dac.toml, as the whole bench has.

The clean-clone CI run of commit 0e5f777, with the shared folder beside the clone, an empty HOME and CI=true, took 46 min 6 s of wall time and 19,990 s of CPU (19,545 s user and 445 s system, /usr/bin/time), within the 20,000 s budget with almost nothing to spare, against 32,829 s for the d130ae0 run. 367 tests passed and the lock comparison passed. dac.toml ended in SIGNOFF PASS, with all 71 spec items met in 2492 s and the four planted faults caught in 184 s; dac_core.toml ended in SIGNOFF PASS. The ramp gave 0.0192 LSB and model_agreement 0.0119 and 0.012 LSB. The 20,000 s budget is meant for the 10-bit and the 12-bit product together, and the 10-bit one alone now takes all of it; the wall time is also over the 30 minutes that CI aims at. The decks must get cheaper still before the 12-bit product adds any.

The last clean-clone run, of commit 05e3e9b (which changes only how Bench.run hands its time-out to spice.run), with the shared folder beside the clone, an empty HOME and CI=true, took 49 min 35 s of wall time and 21,831 s of CPU (21,370 s user and 460 s system). That is 1,831 s over the 20,000 s budget with the same decks as 0e5f777, so the margin of that run was the machine's variation, not a saving. 367 tests and the lock comparison passed, dac.toml ended in SIGNOFF PASS with its 71 spec items met in 2712 s and its four planted faults caught in 181 s, and dac_core.toml in SIGNOFF PASS. CI is over its CPU budget until the decks get cheaper; linearity's trim decks, whole_step and power_on are the largest costs.
