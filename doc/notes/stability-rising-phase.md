# Phase margin read from a rising phase

## What failed

One compensation slip tried for the planted fault returned the Miller network to the mirror's diode node (xrz from mirror to zero instead of from first). On that scratch copy the stability bench at ff_hot printed pm_zero_deg = 341.99 and pm_full_deg = 346.2, so both phase-margin rows read as met (`signoff sim signoff/dac.toml stability --corner ff_hot`, schematic). The settling bench on the same copy at ff_hot showed the loop oscillating, its output swinging between about 0.08 and 3.1 V (settle_us = 5.9991, final_v = 0.096058).

## Cause

The loop gain's phase rose from its low-frequency value toward the crossover instead of falling: +90 degrees by 10 kHz and +162 degrees at the 17.6 MHz crossing at code zero. A phase that leads like this is what an open-loop right-half-plane pole gives, and a margin read at one crossing means nothing for such a loop. phase_margin in dac/loop.py adds 180 degrees to the unwrapped phase at the crossing whatever its sign, so the lead shows up as a margin above 180 degrees and passes the row.

## Fix

phase_margin in dac/loop.py now refuses a loop whose phase leads its low-frequency value by more than 30 degrees anywhere up to the crossing, so the stability bench fails instead of printing a margin. On the same slip at ff_hot it stops with "the loop phase leads by 151 degrees before the crossing", and both phase-margin rows read as not measured, which fails them. The clean circuit is unchanged (73.8 and 81.1 degrees at ff_hot, `signoff sim signoff/dac.toml stability --corner ff_hot`, schematic). `tests/test_waveform_loop.py::test_loop_with_a_leading_phase_fails` gives it a loop with an open-loop right-half-plane pole. The planted compensation fault uses another slip (nulling resistor left out), which the measurement reads as a low margin.
