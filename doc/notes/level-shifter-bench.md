# Level shifter bench: supply override and control-language comparisons

Two faults of the first draft of benches/level_shifter.sp made it report a dvdd that the shifter does not reach. Both showed in `signoff sim signoff/dac.toml level_shifter --corner ss_cold` on the draft, before commit f583920, which carries the fixes.

The first draft set `.param vdd=3.6` in the deck. signoff writes the corner's `.param vdd` and `.param dvdd` cards after the deck's own lines as well as before them, and the last card counts, so the shifter ran at the corner's vdd. The bench now sets vdd with `alterparam vdd = 3.6` and `reset` in its control section, and prints `vdd_used_v` as the mean of the supply node over the first run.

The second fault was in the pass test of the dvdd sweep. In ngspice's control language `<` and `>` inside `let` redirect input and output, so `let passed = (a < b) & (c > d)` writes a file and leaves `passed` at a value that has nothing to do with the comparison. The ss_cold run of the draft passed every step down to the 0.8 V floor, although the output stopped rising near 1.18 V. The bench compares with `lt`, `gt` and `and`, and prints nothing for `dvdd_min_v` when no step passes.

## Process corner of the hard case

For the g5v0d10v5 devices, the kit's `fs` corner file slows the NMOS (vth0 +45 mV, u0 -5 %) and speeds the PMOS, the reverse of what its name suggests next to the thin-oxide devices. That is the worst case for a shifter whose pull-downs fight the cross-coupled loads. We first ran the bench at fs and sf, -40 C, from a configuration that was not kept. The corners fs_cold (-40 C) and sf_hot (125 C) of benches/crossings.toml now hold that case, and `make crossings` on commit 0bd4fc9 gave 1.24 V for dvdd_min_v at fs_cold, the highest of any corner (1.18 V at ss_cold in CI), so the 1.45 V limit still keeps about 0.2 V for mismatch.
