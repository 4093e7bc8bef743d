# dac_core: first layout build against DRC and LVS

## What failed

The first full build of layout/dac_core.tcl failed both checks of `signoff run signoff/dac_core.toml --only drc,lvs`. LVS found 16 trim switches with their drains off vref, and 5 and 6 ladder switches with their drains off sum and vret. DRC found four kinds of error in both engines: metal1 spacing (0.13 um) between each trim switch's source bar and the guard ring of the trim leg below it, metal3 islands under the 0.24 um2 minimum area at every metal1-to-metal4 via stack, HV n-implant spacing (0.68 um against 0.7 um) between abutted ladder switches, and, once that was fixed, thick-oxide spacing (0.54 um) at the corner between the termination switch and the first feedback switch.

The run was on the first draw of layout/dac_core.tcl, before commit 83a30d3, which carries the fixes below.

## Cause

Every switch with a single drain stripe (one or two fingers in parallel, and every series chain) had a via2 area of 0.2 um by 0.4 um under the bus, narrower than the 0.28 um that Magic needs before it writes a via2 cut, so the drain was never joined to its bus. The trim switches sat 3.5 um above their legs' top pads, which put the source bar 0.13 um from the legs' guard-ring metal1. The via stacks carried only the metal3 of the via2 and via3 cells, about 0.16 um2. Abutted switches share their guard ring, but their HV implants then sit 2 x 0.34 um apart. The termination switch has nothing below it in the sum row, so its thick-oxide corner came within 0.7 um of the next switch diagonally.

## Fix

Drain bars reach 0.3 um past their outer drain stripe and the via2 area 0.2 um, so a single stripe gets a 0.4 um via. The trim switches sit 3.7 um above the pads. Each via stack gets a 0.5 um by 0.5 um metal3 patch. Ladder switches keep 1 um apart, with their guard rings bridged on metal1, and the first feedback switch starts 2 um after the termination. With these changes DRC (KLayout deck and Magic full rules) and LVS pass on the whole core.
