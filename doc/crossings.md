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

From `make crossings` on commit 830586e, on the schematic (the ladder core is not drawn yet). The whole run took about 90 s on two cores. Every row is met at every crossing.

| Row | Limit | ss_cold_3v6 | ff_hot_3v0 | ss_rc_low | ff_rc_high | Unit |
|---|---|---|---|---|---|---|
| opamp_gain | at least 72 | 93.60 | 76.85 | 85.52 | 89.06 | dB |
| opamp_headroom | at least 0.1 | 0.215 | 0.372 | 0.386 | 0.229 | V |
| phase_margin_zero | at least 55 | 99.2 | 73.1 | 77.5 | 94.1 | deg |
| phase_margin_full | at least 55 | 100.4 | 80.2 | 81.7 | 97.1 | deg |
| settling | at most 2 | 0.535 | 0.394 | 0.370 | 0.568 | us |
| decoder_crossing | at least 2.4 | 3.271 | 2.821 | 3.058 | 3.049 | V |
| decoder_delay | reported only | 3.42 | 5.39 | 4.57 | 3.92 | ns |
| decoder_idle_current | reported only | 2.7e-07 | 0.0132 | 1.6e-05 | 1.4e-04 | uA |
| trim_range_up | at least 0.5 | 0.610 | 0.570 | 0.602 | 0.581 | % |
| trim_range_down | at least 0.5 | 0.550 | 0.522 | 0.544 | 0.530 | % |
| trim_step | at most 0.1 | 0.0963 | 0.0895 | 0.0949 | 0.0912 | % |
| transfer | at most 0.5 | 0.0094 | 0.0541 | 0.0187 | 0.0157 | LSB |
| zero_scale | at least -5, at most 5 | -0.028 | -0.127 | -0.044 | -0.067 | mV |
| full_scale | at least -5, at most 5 | -1.054 | -1.651 | -1.425 | -1.122 | mV |

Fast devices at 125 C and 3.0 V give the lowest op-amp gain and phase margin of any corner run so far: 76.8 dB against 77.8 dB at ff_hot, and 73.1 degrees at code zero against 73.3. There the leg feet dip to 1.349 V (bit 1) across the 511 to 512 step of the transfer bench, where the design review table gives 1.375 V at ss_cold. The decoder crossing stays above the 2.80 V of ss_cold at every crossing. The trim step comes closest to its limit at ss_cold_3v6, 0.0963 % against 0.1 %, a little above the 0.0958 % of ss_cold. The op-amp's least saturation margin at the crossings is 0.215 V at ss_cold_3v6, above the 0.168 V of ss_hot. The locked corners' figures are those of the CI run of commit 07474a4.
