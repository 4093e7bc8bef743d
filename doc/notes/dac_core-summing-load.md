# dac_core: summing-node capacitance

## What failed

With unit switches of W/L = 1 um / 1 um, the ladder put more capacitance on the summing node than the feedback-network pole allowed. The op-amp input pair adds about 0.8 pF, and the pole was budgeted for about 1.3 pF in all, so the ladder should bring about 0.5 pF at code 0. An AC probe of dac_core alone at tt, made while sizing and not kept as a bench, showed well above that at every code.

That probe ran on the first-cut core before commit df0531f and was not kept, so its figure cannot be rerun as it stood. Since then the stability rows at every corner carry the summing-node load.

## Cause

Most of the load is the gate and junction capacitance of the switches on the summing node. The eight feedback switches are always on and hold 128 units between them, and every leg steered to sum adds its own 16 units.

## Fix

The unit switch is now W/L = 0.5 um / 0.5 um, the shortest thick-oxide channel. It keeps W/L = 1 and a quarter of the gate area, so the on-resistance hardly moves.

At code 1023 the load is still above 0.5 pF. Most of the rise from code 0 comes from the binary segment, whose whole R-2R network then hangs on the summing node. The loop then runs at a feedback factor of 0.5, and a kit capacitor across the feedback resistor covers it. The phase_margin_full row, on the extracted core, is the check that counts.

The smaller unit has more threshold mismatch. It acts on the leg through the switch drop, which the trim legs' mismatch samples include.
