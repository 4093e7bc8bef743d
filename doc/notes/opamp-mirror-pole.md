# Op-amp phase margin lost to the mirror pole

## What failed

The first cut of the op-amp had NMOS mirror loads of W/L = 20/20 um, a pair of 200/4 um at 10 uA per side and 5.7 pF of Miller capacitance. At code zero its phase margin was 52 degrees at tt and 49 degrees at ff_cold with no capacitor across Rf, and adding 1 pF there only brought tt to 54 degrees. These figures come from an early version of the stability bench (double-injection probe at the op-amp output, code zero, 10 pF load), which then carried 0.6 pF of estimated summing-node capacitance.

The runs were `signoff sim signoff/dac.toml stability` at tt and ff_cold on the first cut, before commit df0531f, which carries the shorter loads.

## Cause

The long loads were chosen for matching, but they put about 1.9 pF on the mirror node against a load gm of 42 uS (operating point at tt). That places the mirror pole near 3.7 MHz, right at the crossover. The mirror carries half of the signal, so the pole and its zero at twice the frequency cost about 17 degrees. The feedback-network pole was a smaller share of the loss.

## Fix

The mirror pole sits at roughly mu Vov / L^2, while the loads' share of the offset goes as 1/L for a fixed overdrive. So the loads were shortened to 24/8 um and the first stage was moved to 20 uA per side with a 400/2.5 um pair. The larger pair gm lowers the loads' offset share again, and the Miller capacitor was raised to 11 pF to keep the crossover near 3 MHz at ss_hot. From A_VT the offset sigma stays at 0.60 mV. The project's own spread of the offset is the offset_60 row, 60 mismatch samples at tt, in the README's results table.

The mirror pole is now near 19 MHz at tt (0.85 pF against 102 uS, from the operating point). The phase margins of today's design are the phase_margin rows of the README's results table.
