# CI time with the level shifters and the register logic

## What failed

The first CI run with the shifters, the register logic and the whole-circuit bench (commit 503781d) took 62 minutes on 8 cores, against 24 minutes before them and the 30 minutes that CI aims at. Its spec group took 1235 s and its planted faults 2339 s.

## Cause

Each of the 38 shifters is a latch in every transistor deck, and each deck became 40 to 50 % slower. The linearity bench runs 140 times in the spec group, and the binary-leg fault ran it 100 more times, at two runs at a time, since signoff reruns a fault's row at every corner and sample with two jobs. In the trim deck each of the 31 outputs was its own operating point at reltol 1e-6, about 0.5 s each.

## Fix

The trim deck now takes its outputs from two DC sweeps of index sources, which gives the same outputs within 12 nV and takes about a third less time. The binary-leg fault is judged on dnl_trimmed_60, 60 samples at tt. The fault moves that row by 47 LSB, as it moves dnl_trimmed. The CI run of commit f775889 took 32 minutes, still 2 minutes over the aim. The 140 linearity runs are most of what is left. By our estimate, moving the 40 extra samples of the 60-sample rows to a make target would take about 3 minutes off. We keep them in CI, because they show the offset tail that the 20 locked samples miss.
