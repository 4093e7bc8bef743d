# Op-amp gain at full scale, ff_hot

## What failed

With mirror loads of 16/8 um and an output NMOS (xdrive) of 100/1 um, the DC gain at full scale was 72.3 dB at ff_hot, just above the 72 dB limit. It was taken from the full-scale gain deck, which has Rf and the ladder stand-in as the load and a large inductor between the summing node and the inverting input.

## Cause

The first-stage output sits at the gate voltage of xdrive, which is lowest at ff_hot (0.75 V with 74 uA in xdrive at full scale). xload_o then had 0.28 V above its vdsat of 0.46 V and sat close to its knee, with an output conductance of 0.83 uS instead of about 0.15 uS. That cut the first-stage gain to about 50 dB.

## Fix

The loads were widened to 24/8 um, which lowers their vdsat, and xdrive was narrowed to 50/1 um, which raises its gate voltage. xload_o now has 0.43 V of margin at ff_hot, and the full-scale gain in the same deck is 76.7 dB at ff_hot and 87.0 dB at tt. The narrower xdrive lowers the second pole a little. Phase margin at code zero in the loop-gain deck stays above 71 degrees at every corner.
