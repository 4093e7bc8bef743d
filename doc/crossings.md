# Crossings of the corners

The locked corners pair slow devices with low supply and fast devices with high supply, and move the resistors and capacitors with the devices. The specification's ranges also allow the other pairings, so the shortest bench of each block is run once at four more corners, outside CI:

| Corner | Devices | Supply | Temperature | Resistors and capacitors | dvdd |
|---|---|---|---|---|---|
| ss_cold_3v6 | ss | 3.6 V | -40 C | high | 1.62 V |
| ff_hot_3v0 | ff | 3.0 V | 125 C | low | 1.98 V |
| ss_rc_low | ss | 3.3 V | 27 C | low | 1.8 V |
| ff_rc_high | ff | 3.3 V | 27 C | high | 1.8 V |

The corners are defined in benches/crossings.toml, which includes signoff/dac.toml and so judges every figure against the same row and limit as CI. It lies outside signoff/, so CI's `signoff run` does not pick it up. `make crossings` runs

```
signoff sim benches/crossings.toml opamp_dc stability settling decoder trim_leg transfer --corner ss_cold_3v6,ff_hot_3v0,ss_rc_low,ff_rc_high -j 2
```

and writes every printed figure, the row table and each value, failures included, to build/crossings/crossings.md, then prints that file. It exits non-zero when signoff does or when no values were written.

## Results

From `make crossings` on commit 18d7901, where the ladder core is its extracted layout, the op-amp, decoder and level shifters are schematic, and every code pin is driven at dvdd through its shifter. Every row of those six benches is met at every crossing. No other bench ran at these corners.

| Row | Limit | ss_cold_3v6 | ff_hot_3v0 | ss_rc_low | ff_rc_high | Unit |
|---|---|---|---|---|---|---|
| opamp_gain | at least 72 | 93.60 | 76.83 | 85.52 | 89.05 | dB |
| opamp_headroom | at least 0.1 | 0.215 | 0.372 | 0.386 | 0.230 | V |
| phase_margin_zero | at least 55 | 93.7 | 68.3 | 72.5 | 88.8 | deg |
| phase_margin_full | at least 55 | 98.2 | 78.5 | 79.9 | 95.1 | deg |
| settling | at most 2 | 0.510 | 0.340 | 0.332 | 0.540 | us |
| decoder_crossing | at least 2.4 | 3.264 | 2.812 | 3.041 | 3.039 | V |
| decoder_delay | reported only | 4.74 | 6.10 | 5.62 | 4.49 | ns |
| decoder_idle_current | reported only | 2.8e-07 | 0.013 | 1.6e-05 | 0.00014 | uA |
| trim_range_up | at least 0.5 | 0.611 | 0.572 | 0.603 | 0.581 | % |
| trim_range_down | at least 0.5 | 0.551 | 0.523 | 0.545 | 0.530 | % |
| trim_step | at most 0.1 | 0.0965 | 0.0897 | 0.0951 | 0.0913 | % |
| transfer | at most 0.5 | 0.0083 | 0.0593 | 0.0168 | 0.0161 | LSB |
| zero_scale | at least -5, at most 5 | -0.028 | -0.127 | -0.044 | -0.067 | mV |
| full_scale | at least -5, at most 5 | -1.046 | -1.656 | -1.414 | -1.119 | mV |

Fast devices at 125 C and 3.0 V give the lowest op-amp gain and phase margin of the crossings, 76.8 dB and 68.3 degrees at code zero. The phase margin is lower than on the schematic core (73.1 degrees there) because the extracted wiring adds about 0.2 pF to the summing node, which at ff_hot pulls the feedback network's -3 dB point at code zero from 9.26 MHz to 6.38 MHz (stability bench). The trim step comes closest to its limit at ss_cold_3v6, 0.0965 % against 0.1 %. The decoder delay now runs from the dvdd pin and so includes the shifter. The level shifter's own hard case, slow devices at -40 C against vdd 3.6 V, is its bench at ss_cold, since that bench sets vdd to 3.6 V at every corner.

Two earlier runs met every row too, on commit 2d11adc with the pins driven at vdd and no shifters, and on commit 830586e with the ladder core still schematic.
