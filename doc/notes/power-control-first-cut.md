# Power control: failures of the first cut

Three faults of circuits/power_control.spice were found before it reached a row, and one by its own bench.

## The rail hold's Schmitt trigger at vret

The replica switch's source is on vret, so its drain falls to about 1.4 V, never to vss, once the rail is up. In the first cut that node fed a Schmitt trigger directly, which then sat with both input devices on and drew about 26 uA from vdd at tt, in power-down too (a deck of the block alone with the kit's sky130.lib.spice models). The review of the plan found the same case at every corner (row P2 of doc/design_review.rst).

Fix: the replica's drain drives a PMOS over a long NMOS sink whose gate is on the same node. The sink is nearly off while the PMOS conducts, and the node between them swings from vss to vdd. The block then drew 0.2 to 0.5 uA of vdd in power-down over the five corners.

## Devices longer than the models' bins

The weak pull-ups and sinks were first drawn as single devices 100 um long. They simulated with the kit's sky130.lib.spice, whose g5v0d10v5 bins reach 100 um, but signoff's models (libs.tech/combined) bin them only up to 20.2 um, and every whole-DAC deck stopped with "could not find a valid modelname" for xpd_pull1.

Fix: every long device is a stack of 0.42/20 um devices, and the ratios were set again on the stacks. The headroom hold's first stacked sizes (two PMOS over four NMOS) released at vdd 2.97 V at tt, which would leave no margin at ss_cold and 3.0 V. One PMOS over six NMOS gives 2.72 V at tt (power_control bench).

## The code back after a short cut of the bias

The power_control bench sweeps pd pulses across the entry delay. With the code released by run, bias_on and ready_late, ff_hot read a wait of 0.3 ns from the bias's return to the code's release (`signoff sim signoff/dac.toml power_control --corner ff_hot`). A pulse of 1.65 us, just past the 1.58 us entry delay there, cut the bias for about 65 ns. That emptied ready at once, but ready_late, which lags ready by about 100 ns on both edges, was still high when run came back, so the code returned while the bias restarted. This is the clamp case of review row P3 by another path.

Fix: ready itself takes part in the release, so the release needs run, bias_on, ready and ready_late. The same bench then read 1.76 us at ff_hot and 2.24 us at tt. The slip is kept as the planted fault tests/faults/release_without_ready.patch, which the power_pulse_release row catches.

## An undriven pd behind a fast vdd ramp

The power_on bench leaves pd open on 1 pF of pin capacitance. With dvdd first and a 10 us vdd ramp, the pull-up, about 0.3 uA at full vdd and far less during the ramp, could not keep pd above the Schmitt trigger's threshold. The DAC woke at code 1023 with the references up, and went down again when pd arrived, so out swung to 2.41 V and the summing node fell 0.31 V below vret at tt and 0.35 V at ss_cold (`signoff sim signoff/dac.toml power_on --corner tt,ss_cold,ff_hot`).

Fix: a 3.2 pF MIM capacitor from vdd to pd lifts an undriven pd with the ramp (to about three quarters of vdd against 1 pF outside), and the pull-up holds it from there. A driver holding pd low through 1 kOhm overrides the capacitor at once. The same case then kept the summing node within 0.011 V of vret and out at vcm at the three corners. The datasheet gives the pin capacitance that this allows.

## The operating point and the weak nodes

A second hold term compared vdd with vcm through a small PMOS with its gate on vcm, so that the hold would end only once the op-amp's input pair had its headroom. Its node, held by a few tens of nA, made the operating point of the whole DAC fall back to a transient one at ss_hot in the settling bench and at ss_cold in the power_modes bench. ngspice's gmin steps shunt every node, so a node held by nA sits near vss until the last steps. Where vss on such a node meant "hold", the whole DAC switched from its power-down state to normal operation between two gmin steps, and the stepping failed. Nodesets for every node of the block, a higher gmin, KLU and more iterations each helped one deck and broke another. Turning the headroom node's polarity round through a mirror was not enough either, since its pull-up and the mirror then raced each other through the steps.

Fix: every weak node of the block sits where normal operation wants it when pulled to vss (the replica's drain, the detector's node, and the delays, whose capacitors now fill when the bias is cut and drain while it runs). The headroom term is gone, and the supply order that the datasheet gives (the references only once vdd is up, with pd held high until they are) covers its case. Without it the operating points of the failing decks converged (settling at ss_hot and power_modes at ss_cold, ss_hot, ff_cold and tt, by hand from their run folders).

## The rail hold inside the operating point at each code

With the replica switch's gate on the gate rail itself, every DC sweep of the whole DAC needed gmin steps at almost every new code, and the trim deck of one linearity run took 202 s of CPU against about 12 s before (tt sample 1 of the clean-clone CI run of commit 1127cc5, stopped after 50 minutes with 90 of the 141 linearity runs started). A short deck of the trim deck's first sweep took 67 s with the power control and 8 s with its outputs held by sources, and 10 s with only the rail hold's outputs held. The rail carries the decoder's drivers, so within each Newton iteration a change of code moved the rail, the hold's Schmitt trigger answered with the whole power-down state, and the iteration could not settle. A longer replica, a degenerated one, a plain inverter for the Schmitt trigger and more iterations did not help.

Fix: the replica's gate takes its own copy of the rail, 330 kOhm into 8 pF from vdd, the rail's 2.6 us time constant with no load on it. At power-up it rises as the rail does, which is what the hold is for, and the loop through the DAC is gone. The same short deck took 14 s while CI ran beside it and 8.8 s on an idle machine, against 7.6 s with the power control's outputs held by sources, and the linearity bench at ss_cold with no samples took 69 s with no gmin step in its trim deck.
