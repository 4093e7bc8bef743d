# Model extraction by device name

## What failed

dac/extract.py read each branch current by the schematic's device name, for example `@r.xdut.xloop.xcore.xrt1_u1.x0.rbody[i]`. An extracted dac_core is flat, keeps only labelled nets and numbers its devices X0, X1 in Magic's order, so none of these names exists there. A resistor's two ends also come in whatever order the layout has, which flips the sign of its current. The linearity and agreement benches would stop at every corner once dac.toml simulates the core's layout.

The failure was seen on the working tree before commit 8175d0d, which carries the fix. The scratch configuration was not kept.

## Cause

The extraction named devices where the layout only guarantees nets. On a drawn slice of three res_high_po_1p41 units (`signoff extract` on a scratch configuration) Magic wrote the unit that runs from the middle net to the labelled end b as `X1 b mid vss sky130_fd_pr__res_high_po_1p41 l=10`, the reverse of the schematic's `xr2 mid b`. The dummy, drawn first on the left, came out last as `X2 vss vss vss ...` and the wire capacitances as `Cw0`, `Cw1` and so on.

## Fix

The extraction reads the dac_core subcircuit of the netlist being simulated ($SIGNOFF_NETLIST), finds each branch's resistor by the two labelled nets that it joins and by its kit model, and negates the current where the resistor's first end is on the far net. A pair of nets joined by no resistor, or by other than exactly one resistor of the expected model, stops the bench with the branch's name. On the schematic every probe expression, and so the whole extraction deck, is the same text as before.

As a check on the full DAC, the netlist of linearity sample 1 at tt was rewritten in the extracted form (devices renamed X0 to X221 in their order, 37 of the 80 probed resistors reversed, three capacitors added) and the extraction deck run on it. All 96 printed values agreed with those of the original netlist to 1.7e-11 relative. tests/test_extract.py holds the schematic, a hand-written extracted leg in tests/cases/ and the failures. Its test_every_branch_resolves_on_the_extracted_core reads build/extracted/dac_core.spice and fails while the layout is not built.
