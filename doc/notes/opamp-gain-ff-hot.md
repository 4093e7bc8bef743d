# Op-amp gain at full scale, ff_hot

## What failed

With mirror loads of 16/8 um and an output NMOS (xdrive) of 100/1 um, the DC gain at full scale was 72.3 dB at ff_hot, just above the 72 dB limit. It was taken from the opamp_dc bench, whose load at the time was Rf and a resistor stand-in for the ladder, with a large inductor between the summing node and the inverting input.

The run was `signoff sim signoff/dac.toml opamp_dc --corner ff_hot` on the first cut, before commit df0531f, which carries the resized loads.

## Cause

The first-stage output sits at the gate voltage of xdrive, which is lowest at ff_hot (0.75 V with 74 uA in xdrive at full scale). xload_o then had 0.28 V above its vdsat of 0.46 V and sat close to its knee, with an output conductance of 0.83 uS instead of about 0.15 uS. That cut the first-stage gain to about 50 dB.

## Fix

The loads were widened to 24/8 um, which lowers their vdsat, and xdrive was narrowed to 50/1 um, which raises its gate voltage. This gives xload_o more margin at ff_hot, and the opamp_gain row of the README's results table is today's full-scale gain. The narrower xdrive lowers the second pole a little, which the phase_margin rows cover.
