# Every operating point of the closed DAC loop needed gmin stepping

## What failed

The ramp bench (a DC sweep of all 1024 codes of the whole DAC at tt) ran for about 20 minutes. Its log showed "Starting dynamic gmin stepping" at every sweep point, about 0.6 s each. A sweep over one code that does not change the circuit (`dc vindex 0 0.3 0.1`) did the same, so the plain Newton solve failed even when it started from a converged solution.

The run was `signoff sim signoff/dac.toml ramp --corner tt` before commit 0573f64, which carries the fix. The cut-down decks below were scratch decks and were not kept.

## Cause

Found by cutting the circuit down, one block at a time, at tt in scratch decks:

- the decoder alone and the ladder core alone (ideal gate drives, summing node held at 1.4 V) converge without gmin stepping;
- the op-amp alone as a unity-gain follower at 1.4 V needs gmin stepping at every point, with the default tolerances as well as with reltol = 1e-6, with itl1 = itl2 = 3000, with KLU, and with other pivot tolerances. It converges when the cascode gate bias is an ideal source, or when the cascode bias PMOS is 10 um wide instead of 20 um;
- the op-amp with the 10 um bias device, closed around the ladder core, fails again;
- the same runs without ngspice's HSPICE compatibility mode converge, but the kit is read in that mode.

So the plain Newton iteration from ngspice's initial guess does not settle on the op-amp's bias network in the kit's compatibility mode. The exact mechanism inside the simulator was not found.

## Fix

`.nodeset` starting guesses inside circuits/opamp.spice for the bias, tail, cascode and first-stage nodes (from the tt operating point), and one for the summing node at 1.4 V in dac10_loop. The circuit and its sizes are unchanged. With both, the ramp at tt runs with no gmin stepping and takes 50 s (`signoff sim signoff/dac.toml ramp --corner tt`). Its INL is the same 0.0165 LSB as the run with gmin stepping. On ten codes the two solutions differ by 36 nV, the residue of the gmin steps. Where a corner moves the operating point far from the guesses, ngspice falls back to gmin stepping, which is slower but gives the same answer.
