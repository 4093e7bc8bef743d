# Noise bench: the kit's switch noise

## What failed

The noise bench's known-answer deck puts one 16-unit leg switch (W/L = 8/0.5, nf = 16) at its leg current of 12.5 uA, gate at vdd and source at 1.4 V, behind an ideal current source, and compares the noise at its drain with 4kT Re(Z) of the drain. It prints the kit's own figure as switch_kit_ratio, which came out at 0.511 at tt (`signoff sim signoff/dac.toml noise --corner tt` on commit e1066aa) and at -0.52 at ff_cold in an earlier run of the same deck at the five corners (before commit 7fd3768, not kept). A sweep of a lone switch over tt, ss and ff at -40, 27 and 125 C, in a scratch deck that was not kept, gave between -6.3 and 0.74 times 4kT gds, most negative with a large gate drive at -40 C. One res_high_po unit gives 4kTR within 0.01 % (resistor_ratio, 1.0000 at tt in the run above).

## Cause

The g5v0d10v5 models use tnoimod = 1, whose channel thermal noise ("id" in ngspice's noise output) is wrong for a device deep in triode. A fully-on switch has Vds of a few mV, where its channel noise must be 4kT gds. Every code has such switches in series with Rf and the legs, and the decoder and level shifters are full of fully-on devices with Vds = 0.

## Fix

The bench keeps the kit for everything but the channel thermal noise of devices in triode (|Vds| below |Vdsat| at the code's operating point, 760 to 816 devices). Each MOS of the netlist gets a plain resistor of 1/gds across its drain and source with a noiseless resistor of -1/gds in parallel, so the pair adds 4kT gds of noise and no conductance. The kit's "id" term of those devices is then left out of the sum. The bench fails when the sources do not add up to ngspice's output spectrum, when any group's noise is negative or not finite, when an operating point fell back to a transient one, when the solver is not Sparse (KLU refuses .noise), or when out and the summing node are not where the code puts them.

The generator sits across the terminals, outside the kit's own series resistance, so the corrected switch reads 1.08 to 1.25 times 4kT Re(Z) over the corners, which the bench accepts up to 1.35. The switches carry under 0.5 % of the output noise, so this adds well under 0.2 % to the integral.
