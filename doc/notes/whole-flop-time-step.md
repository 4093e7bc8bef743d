# Whole circuit: kit flops and the time step

The whole-circuit bench simulates the register logic on the kit's cells (84 cells typed out from sky130_fd_sc_hd.spice) together with the DAC on transistors. Each load is a 10 ns clock pulse with 5 ns edges through 1 kOhm.

## What failed

| Run | Integration | Result |
|---|---|---|
| `signoff sim signoff/dac.toml whole --corner tt`, first cut of the bench | trapezoidal | 210 wrong register and shifter outputs, every flop at 0 after the falling clock edge of the load of 1023 |
| `signoff sim benches/crossings.toml whole --corner fs_cold`, commit 99454bc | gear, 20 ns maximum step | no code loaded, out at 1.400 V at every check, whole_code 1021.9 LSB, whole_loads 62 |

We took the first failure for trapezoidal ringing and switched the deck to gear, after which CI passed at its five corners. The second run shows that gear was no cure, and that the pass rested on where the solver happened to put its steps.

## Cause

The kit's cell netlists give their MOS no junction areas and carry no wiring capacitance, so a latch node inside a flop holds about 1 fF, a few fC at 1.8 V. ngspice's truncation-error test floors each charge's tolerance at chgtol (1e-14 C by default), so it does not see these nodes at all. Nothing limits the step across a clock edge except the maximum step and the breakpoints. The clock inverters and the latches inside a flop switch within a few hundred ps, and a step of 1 ns spans all of it. The implicit solve at the end of such a step can land on either state of a latch. In a dump of one dfrtp_1 at fs_cold with gear at 1 ns, the master latch flipped during the rising clock edge, so the slave took the inverse of its data.

`signoff sim benches/crossings.toml flop_step --corner fs_cold,sf_hot,tt` runs one dfrtp_1 and one dfstp_1, each into a shifter, through a 1 and then a 0 and counts the loads that went wrong:

| Integration and maximum step | fs_cold | sf_hot | tt |
|---|---|---|---|
| gear, 1 ns | 2 | 0 | 0 |
| gear, 0.5 ns | 0 | 0 | 0 |
| gear, 0.2 ns | 0 | 0 | 0 |
| gear, 0.1 ns | 0 | 0 | 0 |
| trapezoidal, 1 ns | 0 | 0 | 1 |
| gear, 1 ns, chgtol 1e-17 | 0 | 0 | 0 |

Which method misses at which corner depends on where the steps fall, and both miss at 1 ns. With chgtol far below a latch node's charge the step control sees the nodes, and every load comes out right at 1 ns.

## Fix

The clock source of the whole bench carries a PWL corner every 0.5 ns from the start of each clock edge, and of the reset release, to 2 ns past its end. Each corner is a breakpoint, and after a breakpoint ngspice restarts at a tenth of the gap and at most doubles its step, so the step stays under 0.2 ns there (0.05, 0.1, 0.2 and 0.15 ns in each gap). Elsewhere it may grow to 20 ns. The data and enable edges come while the clock is low, where the master latch of each flop passes its input and holds no state of its own. Their own PWL corners are breakpoints as well.

We kept gear. A lower chgtol would also work, but in one trial at fs_cold, on a hand-edited copy of the deck, it took longer than the breakpoints. The decks use KLU, which took about a third off a hand run of the guard's own deck at fs_cold with the same time points, since the kit cells make the matrix large.

| Run | whole_code | whole_loads | Transient |
|---|---|---|---|
| `make crossings` on commit 0bd4fc9, whole at fs_cold | 0.0327 LSB | 0 | 122 s |
| the same, at sf_hot | 0.0257 LSB | 0 | 113 s |

Before the gate rail, a run of the same deck (not kept) gave 0.0003 and 0.0005 LSB. We take the few hundredths of an LSB now to be the gate rail still recovering from a load's droop at the check, as the gate-rail runs showed an output drift of the same size (doc/notes/supply-rejection-gate-rail.md), but we did not separate the two.

## Guard

The bench whole_step loads the same codes and trims into the registers and the 38 shifters alone, each shifter into its decoder input buffer or its trim switch gate. It runs them once at the bench's step bounds and once with the maximum step and the breakpoint spacing divided by ten (2 ns and 0.05 ns). The registers need no settling time between loads, so the guard spaces them 150 ns apart with the same edges and windows. Its row whole_step counts the register and shifter outputs whose level differs between the two runs at the seven checks, at most 0 at every corner.

| Run | whole_step | Own run | Finer run |
|---|---|---|---|
| `make crossings` on commit 0bd4fc9, whole_step at fs_cold | 0 | 54 s | 252 s |
| the same, at sf_hot | 0 | 56 s | 255 s |
