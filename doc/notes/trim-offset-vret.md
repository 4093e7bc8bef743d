# Trim and model ignored the difference between vcm and vret

## What failed

`signoff sim signoff/dac.toml agreement --corner tt --at vcm_offset=1m` and `... linearity --corner tt --at vcm_offset=1m`, run on commit e1b5dd6, printed the same figures as runs without the parameter: agreement 0.0016 LSB on both samples, trimmed INL 0.0725 to 0.1988 LSB over 20 samples on the model. The trim log shows trim_vcm = 1.400 V, so vcm never moved in the command benches. The design review of the landed circuits (finding 2) reports what this hides: with vcm really 1 mV above vret, the trimmed INL of sample 1 on the transistors rose from 0.154 to 0.282 LSB, and the model missed the transistors by 0.164 LSB at code 43.

## Cause

Three faults acted together.

1. signoff passes a run's parameter to a deck as a `.param` card in the header and again at the end of the deck, where the last card counts, so decks that include benches/fixture.spice follow it. A command bench only gets it as SIGNOFF_VCM_OFFSET in the environment and its header, and the fixture's own `.param vcm_offset = 0` comes after that header. dac/flow.py forwarded return_resistance alone.
2. The trim search took the op-amp offset as the output at code 0 less vcm. At code 0 no current flows in Rf, and the ladder sees the summing node against vret, so a vcm above vret is an offset that the search never removed from the weights.
3. The model deck held its vcm and vret sources both at 1.4 V, so the model could not show vcm above vret even when the transistors did.

## Fix

The Bench reads SIGNOFF_VCM_OFFSET (SPICE scales such as 1m are accepted, anything else fails the bench) and sets it in the fixture text of every transistor deck and in the model deck's vcm source. The trim deck prints v(vret) at code 0, and the offset is the output at code 0 less that voltage. The return term now counts the rise of vret above its code-0 value as the code rises, which meets code/128 - Gout. The op-amp fit in the model extraction needs no change, since it reads v(vcm) from its own deck and so returns the op-amp's own offset whatever vcm is.

After the fix, on commit 6eabd84 at tt with vcm 1 mV above vret, the agreement bench gives 0.0021 and 0.0022 LSB. The trimmed INL on the transistors is 0.317 LSB for sample 1 (0.319 on the model), and 0.142 to 0.319 LSB over the 20 samples on the model. Sample 1 is now higher than the 0.282 LSB of the faulty trim, which had folded the unremoved offset into the leg weights and so cancelled part of the offset's INL by accident. Scoring the picker on the output with the offset term included was tried on those 20 samples with the model and gave no consistent gain (sample 1 rose to 0.345 LSB, others fell by up to 0.04 LSB), so the picker still scores the offset-free levels. The tests in tests/test_model.py check that vcm 1 mV above or below vret with no op-amp offset keeps every leg at the nominal code, that the offset is taken against vret with a known answer, and that a garbled vret fails.
