# Negative op-amp gain from the model extraction

## What failed

The model extraction fitted the op-amp as out = gain (vcm + vos - sum) - rout i_load from the operating points at codes 0, 512 and 1023, as three equations in three unknowns. On the whole DAC at tt it returned a negative gain, and the linearity bench stopped with "the op-amp's fitted gain is ..., not positive".

The run was `signoff sim signoff/dac.toml linearity --corner tt` before commit 0891901, which carries the least-squares fit.

## Cause

The load current into the ladder and feedback resistor rises with the code almost exactly as the output does, so the columns for gain and for rout are nearly parallel. A few microvolts of solver noise in sum - vcm then move the solution anywhere, sign included.

## Fix

dac/extract.py now fits the gain and the offset alone, by least squares over the three codes, and holds the model's output resistance at 1 mOhm. The fitted gain is the loaded gain, which is what sets the closed-loop error. tests/test_benches.py checks that the fit returns a known gain and offset of either sign and refuses a negative gain. At tt the linearity bench then reports an op-amp gain of 85.3 to 85.9 dB over its 20 samples, and the model agrees with the transistors to 0.0016 LSB (`signoff sim signoff/dac.toml linearity --corner tt`, `... agreement --corner tt`).
