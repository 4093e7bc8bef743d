# Benches with several DAC copies starved their bias

## What failed

The opamp_dc bench read an op-amp gain of 10.4 dB at full scale, at tt (`signoff sim signoff/dac.toml opamp_dc --corner tt`). The stability bench failed with "the loop gain is below 1 at the lowest frequency".

## Cause

Each of these benches holds more than one DAC (three in opamp_dc, two in stability), and all of them hung on the one 10 uA ibias source of benches/fixture.spice. So each op-amp's bias diode got a share of it, and the full-scale copy, which drives the most load, had too little current to hold its gain.

## Fix

Every extra copy now has its own ibias node and 10 uA source, as each DAC in use has. The same run then gave 87.9 dB at full scale, and the stability bench gave 85.8 and 90.2 degrees of phase margin at codes 0 and 1023.
