# Trim picker stalled when it started from the nominal codes

## What failed

The picker searches the seven leg codes together, taking single-leg and paired moves while the score (the worse of INL and twice DNL) falls. Started from code 7 on every leg, it could stop with a low leg left untrimmed.

No record of the run that showed the stall was kept. The fix is in commit c4429f1, and the picker tests named below cover it.

## Cause

With one leg low, moving the legs before it toward the low leg lowers the score first. Once they have moved, moving the low leg itself no longer lowers the score on its own, so the search stops in a local minimum.

## Fix

The search now starts from each leg's own nearest code (the weight closest to the binary segment's full scale plus one LSB) and then improves the codes together. The picker tests in tests/test_model.py (a leg made 0.3 % high or low on an ideal ladder with 1 mV of offset) check that the leg gets a correcting code of the right sign and at least three steps.
