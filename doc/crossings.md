# Crossings of the corners

The locked corners pair slow devices with low supply and fast devices with high supply, and move the resistors and capacitors with the devices. The specification's ranges also allow the other pairings, so the shortest bench of each block is run once at four more corners, outside CI. Two more corners skew NMOS against PMOS at the ends of temperature and supply, and there the whole circuit, its time-step guard and the level shifter run:

| Corner | Devices | Supply | Temperature | Resistors and capacitors | dvdd |
|---|---|---|---|---|---|
| ss_cold_3v6 | ss | 3.6 V | -40 C | high | 1.62 V |
| ff_hot_3v0 | ff | 3.0 V | 125 C | low | 1.98 V |
| ss_rc_low | ss | 3.3 V | 27 C | low | 1.8 V |
| ff_rc_high | ff | 3.3 V | 27 C | high | 1.8 V |
| fs_cold | fs | 3.6 V | -40 C | typical | 1.98 V |
| sf_hot | sf | 3.0 V | 125 C | typical | 1.62 V |

The corners are defined in benches/crossings.toml, which includes signoff/dac.toml and so judges every figure against the same row and limit as CI. It lies outside signoff/, so CI's `signoff run` does not pick it up. `make crossings` runs

```
signoff sim benches/crossings.toml opamp_dc stability settling decoder trim_leg transfer --corner ss_cold_3v6,ff_hot_3v0,ss_rc_low,ff_rc_high -j 2
signoff sim benches/crossings.toml whole whole_step level_shifter --corner fs_cold,sf_hot -j 2
```

and writes every printed figure, the row tables and each value, failures included, to build/crossings/crossings.md, then prints that file. It exits non-zero when signoff does or when no values were written.

## Results

From `make crossings` on commit 0bd4fc9, where the ladder core is its extracted layout, the op-amp, decoder and level shifters are schematic, and every code pin is driven at dvdd through its shifter. Every row of the benches that ran is met at every crossing. No other bench ran at these corners.

| Row | Limit | ss_cold_3v6 | ff_hot_3v0 | ss_rc_low | ff_rc_high | Unit |
|---|---|---|---|---|---|---|
| opamp_gain | at least 72 | 93.60 | 76.83 | 85.52 | 89.05 | dB |
| opamp_headroom | at least 0.1 | 0.215 | 0.372 | 0.386 | 0.229 | V |
| phase_margin_zero | at least 55 | 93.6 | 68.2 | 72.3 | 88.6 | deg |
| phase_margin_full | at least 55 | 98.2 | 78.4 | 79.8 | 95.0 | deg |
| settling | at most 2 | 0.511 | 0.339 | 0.332 | 0.540 | us |
| decoder_crossing | at least 2.4 | 2.992 | 2.497 | 2.752 | 2.740 | V |
| decoder_delay | reported only | 5.04 | 5.90 | 6.05 | 4.37 | ns |
| decoder_idle_current | reported only | 3.7e-07 | 0.013 | 1.6e-05 | 0.00014 | uA |
| trim_range_up | at least 0.5 | 0.611 | 0.572 | 0.603 | 0.581 | % |
| trim_range_down | at least 0.5 | 0.551 | 0.523 | 0.545 | 0.530 | % |
| trim_step | at most 0.1 | 0.0965 | 0.0897 | 0.0951 | 0.0913 | % |
| trim_wrong_steps | at most 0 | 0 | 0 | 0 | 0 | |
| transfer | at most 0.5 | 0.0066 | 0.0524 | 0.0119 | 0.0088 | LSB |
| zero_scale | at least -5, at most 5 | -0.028 | -0.127 | -0.044 | -0.067 | mV |
| full_scale | at least -5, at most 5 | -1.051 | -1.658 | -1.415 | -1.124 | mV |

| Row | Limit | fs_cold | sf_hot | Unit |
|---|---|---|---|---|
| whole_code | at most 0.5 | 0.0327 | 0.0257 | LSB |
| whole_reset | at most 0 | 0 | 0 | |
| whole_loads | at most 0 | 0 | 0 | |
| whole_step | at most 0 | 0 | 0 | |
| level_shifter_dvdd_min | at most 1.45 | 1.24 | 0.8 (the sweep's floor) | V |
| level_shifter_delay_rise | reported only | 1.258 | 0.898 | ns |
| level_shifter_delay_fall | reported only | 0.663 | 1.136 | ns |
| level_shifter_static_current | reported only | 2.0e-05 | 5.05 | nA |

Fast devices at 125 C and 3.0 V give the lowest op-amp gain and phase margin of the crossings, 76.8 dB and 68.2 degrees at code zero. The phase margin is lower than on the schematic core (73.1 degrees there, in an earlier run) because the extracted wiring adds about 0.2 pF to the summing node. The same corner gives the lowest crossing of a pair's gate signals, 2.497 V, only 0.1 V above its limit. The gate rail sags most with fast devices at the low supply (doc/notes/supply-rejection-gate-rail.md), and the weaker sum-side pull-up of the drivers takes about 0.15 V more (doc/notes/steps-carry-glitch.md). A smaller margin than this would call for a stronger pull-down in the drivers. The trim step comes closest to its limit at ss_cold_3v6, 0.0965 % against 0.1 %. The decoder delay runs from the dvdd pin and so includes the shifter.

The kit's fs corner of the g5v0d10v5 devices slows the NMOS and speeds the PMOS, which is the hard case for a shifter whose pull-downs fight the cross-coupled loads. At fs_cold its lowest working dvdd is 1.24 V, the highest of any corner and 0.21 V below the 1.45 V limit. At sf_hot the shifter still flips at 0.8 V, where the bench's sweep stops. At both skewed corners the whole circuit loads every code and trim, and the guard finds no output that moves with a ten times smaller time step (doc/notes/whole-flop-time-step.md).

Earlier runs met every row of the first six benches too: commit 82cd333 before the drivers' change (lowest crossing 2.622 V at ff_hot_3v0), commit 18d7901 before the gate rail, commit 2d11adc with the pins driven at vdd and no shifters, and commit 830586e with the ladder core still schematic.
