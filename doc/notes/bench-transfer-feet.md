# Transfer bench measured leg feet that do not exist

## What failed

The transfer bench stopped at tt with "no such vector as 'v(xdut.xloop.xcore.foot_t4)'" for all eight foot measures (`signoff sim signoff/dac.toml transfer --corner tt`). After the names were corrected, the post script still reported no value for them.

## Cause

The measures used foot_t4 and foot_b0 to foot_b6, but the ladder's nodes are named t4_foot and b0_foot to b6_foot. Then the log reader in dac/spice.py accepted only "name = value" lines, while a min measure prints "name = value at= time".

## Fix

benches/make_decks.py and benches/transfer.py use the netlist's names, and the reader accepts an optional "at=" time after the value. tests/test_benches.py reads both forms. The bench then met its row at tt with 0.0163 LSB and printed the lowest foot, 1.371 V.
