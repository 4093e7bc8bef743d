# Drift of the trimmed op-amp offset

The offset trim is found at 27 C and 3.3 V and held from -40 to 125 C, so what matters is how far the trimmed offset walks over temperature. We checked it on the op-amp alone before wiring the trim into the DAC, with the block bench benches/offset_trim.sp (a unity-gain follower at vcm = vret = 1.4 V that sweeps all 64 offset codes and prints the output less vret at each).

The run was `signoff sim signoff/dac.toml offset_trim --corner tt --samples 60 --at temp=-40,27,125 -j 5`, on the op-amp as committed with this note (string units of res_high_po_2p85 at l = 6.5 um). For each sample we took the code nearest zero at 27 C and read the same code at -40 and 125 C.

| Figure, 60 samples at tt | -40 C | 27 C | 125 C |
|---|---|---|---|
| largest trimmed offset | 0.099 mV | 0.053 mV | 0.096 mV |
| largest change of the trimmed offset from 27 C | 0.076 mV | | 0.058 mV |
| sigma of that change | 0.032 mV | | 0.020 mV |
| sigma of the change at the middle code, untrimmed | 0.033 mV | | 0.022 mV |
| mean trim span, code 0 to 63 | 6.974 mV | 6.970 mV | 6.941 mV |

The untrimmed offset had a sigma of 0.69 mV and a largest value of 1.42 mV, which the codes 19 to 45 removed. The change over temperature with the trim applied is the same as without it, so the correction itself hardly drifts. That is the point of the scheme: the correction is (gm_trim / gm_main) times a tap voltage, the first a ratio of two pairs at one current density and the second a ratio of resistors times vret - vref. Its span moves by 0.4 % from 27 to 125 C, about 15 uV on the largest correction that the samples needed. The drift that is left belongs to the op-amp's own offset.

## A first string that drifted more

The first string had units of res_high_po_1p41 at l = 3.9 um. In the kit's model every res_high_po carries a head resistance of about 346 Ohm um / (W + 0.156 um) with no temperature coefficient, beside a body of about +514 ppm/K. A short 1p41 unit is about a quarter head while the string's foot is almost all body, so delta, the drop across one unit, falls with temperature (about -1.3 % from 27 to 125 C at l = 2.6 um). The same units also gave 1.166 mV a unit instead of 0.9 mV, which made the step 0.147 mV at tt (`signoff sim signoff/dac.toml offset_trim --corner tt`), too close to its 0.15 mV row. The units are now 2p85 at l = 6.5 um, about 0.9 kOhm with a head share near 12 %, which gives 0.108 to 0.116 mV a step and a span of at least 3.34 mV either way over the five corners (`signoff sim signoff/dac.toml offset_trim --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 5`).

## A correction by unbalanced currents

A trim that injects a fixed current into the first stage's load would be referred to the input through the main pair's gm, whose gm/Id runs from 18.7 per volt at ss_cold to 13.2 per volt at ff_hot (operating point of the opamp_dc bench). It would leave about a quarter of its correction at the temperature ends, about 0.45 mV of the 1.9 mV that the worst of 60 earlier samples needed, against the 0.25 mV row. We did not build it.
