# dac_core: summing-node capacitance

## What failed

With unit switches of W/L = 1 um / 1 um, dac_core put 0.85 pF on the summing node at code 0 and 2.03 pF at code 1023. This was measured with an AC run of dac_core alone at tt, with the summing node driven at 100 kHz and vref, vret and out held by ideal sources. The op-amp input pair adds about 0.8 pF, and the feedback-network pole was budgeted for about 1.3 pF in all, so the ladder should bring about 0.5 pF at code 0.

## Cause

Most of the load is the gate and junction capacitance of the switches on the summing node. The eight feedback switches are always on and hold 128 units between them, and every leg steered to sum adds its own 16 units.

## Fix

The unit switch is now W/L = 0.5 um / 0.5 um, the shortest thick-oxide channel. It keeps W/L = 1 and a quarter of the gate area, and its on-resistance at tt is 7.8 kOhm against 8.3 kOhm before. The same AC run gives:

| Corner | Code 0 (pF) | Code 1023 (pF) |
|---|---|---|
| tt | 0.40 | 1.12 |
| ss_cold | 0.44 | 1.26 |
| ss_hot | 0.44 | 1.27 |
| ff_cold | 0.36 | 0.97 |
| ff_hot | 0.37 | 0.98 |

At code 1023 the load is still above 0.5 pF. Most of the rise from code 0 comes from the binary segment (0.44 pF with all seven bits on sum), whose whole R-2R network then hangs on the summing node. The loop then runs at a feedback factor of 0.5, and a kit capacitor across the feedback resistor covers it if needed.

The smaller unit has more threshold mismatch. In one mismatch sample at tt the switch drops spread by 0.12 mV out of 5.8 mV, which moves a leg by less than 0.01 %.
