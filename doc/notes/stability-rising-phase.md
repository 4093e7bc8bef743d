# Phase margin read from a rising phase

## What failed

One compensation slip tried for the planted fault returned the Miller network to the mirror's diode node (xrz from mirror to zero instead of from first). On that scratch copy the stability bench at ff_hot printed pm_zero_deg = 341.99 and pm_full_deg = 346.2, so both phase-margin rows read as met (`signoff sim signoff/dac.toml stability --corner ff_hot`, schematic). The settling bench on the same copy at ff_hot showed the loop oscillating, its output swinging between about 0.08 and 3.1 V (settle_us = 5.9991, final_v = 0.096058).

## Cause

The loop gain's phase rose from its low-frequency value toward the crossover instead of falling: +90 degrees by 10 kHz and +162 degrees at the 17.6 MHz crossing at code zero. A phase that leads like this is what an open-loop right-half-plane pole gives, and a margin read at one crossing means nothing for such a loop. phase_margin in dac/loop.py adds 180 degrees to the unwrapped phase at the crossing whatever its sign, so the lead shows up as a margin above 180 degrees and passes the row.

## Fix

Not made yet. phase_margin should refuse a margin outside 0 to 180 degrees, or a phase that rises well above its low-frequency value before the crossing, and a test with a loop gain of known phase lead should fail. The planted compensation fault uses a different slip (nulling resistor left out), which the present measurement reads correctly.
