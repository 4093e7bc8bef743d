# kadran-ladder datasheet

kadran-ladder is a 10-bit voltage-output DAC for image-sensor column readout in SKY130. A segmented, inverted R-2R ladder of res_high_po (R = 40 kOhm) steers a constant 100 uA drawn from vref into the summing node of a two-stage Miller op-amp or away to vret. Code[9:7] drives seven thermometer legs through a static 3-to-7 decoder, and code[6:0] drives a 7-bit binary segment. The feedback resistor is eight copies of a thermometer leg, so the output is vcm + 1 V x code / 1024.

Each thermometer leg has a 4-bit trim at its reference end, and the op-amp has a 6-bit offset trim. The offset trim is a small PMOS pair beside the input pair, at an eighth of its size and current, whose gates take two taps of a res_high_po string from vret to vref. The code sets the voltage between the taps to (code - 32) times about 0.9 mV, which the pair refers to the input as about 0.11 mV a step, so the correction is a ratio of resistors times vret - vref and a ratio of two pairs at one current density, and it holds over temperature (doc/notes/offset-trim-drift.md). The trim codes are found once by the trim search in dac/trim.py at 27 C, 3.3 V and dvdd 1.8 V, from the outputs of the zero code at every offset code, each binary bit and each thermometer code, and then written into the register logic.

The code, the seven trims and the op-amp's 6-bit offset trim are held by dac_registers, a small block of sky130hd cells on the 1.8 V core supply dvdd. Each of its outputs reaches the analog macro through its own level shifter from dvdd to vdd.

## Ports

The analog macro dac10:

| Pin | Direction | Level | Source impedance | Function |
|---|---|---|---|---|
| vdd | supply | 3.0 to 3.6 V | | analog, decoder and level-shifter supply |
| dvdd | supply | 1.62 to 1.98 V | | input side of the level shifters |
| vss | ground | 0 V | | ground and substrate |
| vref | input | 0.4 V | at most 10 Ohm | top of the ladder through the series switch (2.1 to 4.7 Ohm over the corners), sinks a constant 100 uA and about 1 uA from the offset-trim string, nothing in power-down |
| vcm | input | 1.4 V, within +-1.5 mV of vret, held after the trim | | op-amp non-inverting input, no DC current |
| vret | input | 1.4 V | at most 1 Ohm with its wiring | return of the steered-away current (0 to 100 uA with the code), top of the offset-trim string (about 1 uA), the switches' isolated p-well and deep n-well, and the n-well of the offset-trim switches |
| ibias | input | 10 uA | | bias current into a diode-connected NMOS, held at vss in power-down |
| pd | input | vdd CMOS, or open | vdd-level or open-drain driver | power-down while high or open. An internal pull-up of 0.17 to 0.55 uA and 3.2 pF to vdd hold it high when undriven |
| code[9:0] | input | dvdd CMOS, static | | through level shifters, code[9:7] to the decoder, code[6:0] to the binary legs |
| trim1[3:0] to trim7[3:0] | input | dvdd CMOS, static | | through level shifters, trim of each thermometer leg, nominal code 7 |
| offset[5:0] | input | dvdd CMOS, static | | through level shifters, op-amp offset trim, middle code 32 |
| out | output | 1.400 to 2.399 V | | buffered output for 10 pF |

The source limits come from runs at tt on the extracted core (commit 1dbc279). vref carries a constant 100 uA, so its source resistance is a gain error only: the full-scale error was -0.29, -1.24, -2.18 and -4.99 mV with 0, 10, 20 and 50 Ohm, about 1 LSB for every 10 Ohm (`signoff sim signoff/dac.toml transfer --corner tt --at reference_resistance=0.001,10,20,50`). vret carries 0 to 100 uA with the code, and its drop meets the ladder's code-dependent output conductance as an offset does. Over four mismatch samples the worst trimmed INL was 0.177, 0.188, 0.198 and 0.236 LSB with 0, 1, 2 and 5 Ohm (`signoff sim signoff/dac.toml linearity --corner tt --samples 4 --at return_resistance=0.001,1,2,5`), so we keep vret at 1 Ohm with its wiring, as the bench drives it. A difference between vcm and vret acts as op-amp offset, and the offset trim removes it with the op-amp's own offset as long as the two together stay within the trim's reach of about 3.3 mV either way. Over four mismatch samples with vcm 1.5 mV above or below vret, every trimmed offset stayed at or under 0.045 mV and the worst trimmed INL was 0.091 LSB. With vcm 3 mV below vret one sample needed 4.2 mV, its offset code ran to the end of its range (63, which the search reports) and it kept 0.70 mV, against the 0.25 mV row, although its trimmed INL of 0.134 LSB was still far inside its limit (`signoff sim signoff/dac.toml linearity --corner tt --samples 4 --at vcm_offset=-3m,-1.5m,1.5m,3m` on commit df4c3f5, schematic op-amp and extracted core). So we ask for vcm within +-1.5 mV of vret. A change of vcm - vret after the trim is not removed, and it costs about 0.195 LSB of INL per mV, as an op-amp offset does on an ideal ladder (tests/test_model.py).

The register logic dac_registers (rtl/dac_registers.sv), on dvdd:

| Pin | Direction | Function |
|---|---|---|
| clk | input | register clock, rising edge |
| rst_n | input | asynchronous reset, asserted low |
| code_in[9:0], code_load | input | next code and its load enable |
| trim_in[3:0], trim_select[2:0], trim_load | input | next trim, its leg (1 to 7), and its load enable |
| offset_in[5:0], offset_load | input | next offset trim and its load enable |
| code[9:0], trim1[3:0] to trim7[3:0] | output | to the code and trim pins of dac10 |
| offset[5:0] | output | to the offset pins of dac10 (offset5 to offset0), middle code 32 |

## Operation

While rst_n is low the code is 0, every trim is 7 and the offset is 32, with or without a clock. Power-down (below) forces the same values on the shifters' outputs, so the DAC comes out of power-down at those values if the registers were reset meanwhile, and at the registers' values otherwise. On a rising clk edge with code_load high the code register takes code_in, so all ten bits move on one edge. On a rising edge with trim_load high the leg named by trim_select takes trim_in. A select of 0 writes no leg. On a rising edge with offset_load high the offset register takes offset_in. The three loads are independent, so any of them can be written on the same edge.

The logic is timed for a 20 ns clock (50 MHz), with 4 ns of input and output delay on every port, 0.25 ns of clock uncertainty and a 5 % derate, at the slow (ss, 100 C and -40 C, 1.60 V) and the fast (ff, -40 C, 1.95 V) libraries of sky130_fd_sc_hd. The stock OpenROAD flow (`benches/logic_flow.sh`, configuration in flow/) synthesises it to 97 cells: 22 flops with reset, 22 with set for the trim and offset bits at 1, 44 multiplexers, 7 decode gates and 2 buffers. Routed, with its port buffers and taps, it is 247 cells with 2781 um2 of cell area on a die of 4551 um2 (`signoff sim signoff/dac.toml logic_flow` on commit 9f16a37).

Each switch pair is driven by a make-before-break driver in the decoder, whose high level is the gate rail vgate rather than vdd. The rail is vdd through 132 kOhm of res_high_po into 20 pF of MIM capacitance, a corner near 60 kHz, and the eight always-on feedback switches take their gates from it too. Every switch that conducts couples its gate into the summing node, so without the rail vdd ripple near 1 MHz reached the output 36.8 to 37.9 dB down at full scale (supply_rejection bench at the five corners on commit 77cc522, extracted core). A full-scale code change draws about 1.6 pC from the rail, and the steps bench reports how far it sags (doc/notes/supply-rejection-gate-rail.md). It recovers with a 2.6 us time constant, and the settling rows of the steps bench run with the rail in place.

A shifter is eleven MOS: an input inverter on dvdd, a cross-coupled g5v0d10v5 stage, an output inverter on vdd, and the three devices that force it (a forcing NMOS on one side of the latch and a series NMOS under each input pull-down). It draws no static current in either state. The forcing NMOS sits on set in the 22 shifters whose reset value is 0 and on set_n in the 22 whose reset value is 1.

## Power modes

pd high, or left open, powers the DAC down. So does dvdd below about 1.1 V (1.02 to 1.19 V rising over the corners), and so does the power-on hold while the gate rail is less than a unit switch's threshold above vret. In power-down every shifter output is forced to its reset value (code 0, trim 7, offset 32), so each pair's sum-side switch is open while its return-side switch and the termination stay closed and every leg foot stays at vret. A series switch between the vref pin and the ladder then opens, which stops the ladder's 100 uA and the offset-trim string's 1 uA, the op-amp's bias is cut (ibias held at vss and pbias at vdd), and out is parked at vcm through a switch of about 0.3 kOhm. The gate rail stays charged throughout.

| Signal or transition | Behaviour |
|---|---|
| pd | vdd-level input. Logic on dvdd cannot drive it: while dvdd is down its drain diode would clamp pd near 0.6 V, which reads low, and its 1.62 V high does not read high against vdd at 3.6 V. Use a vdd-level or open-drain driver. The pull-up draws 0.17 to 0.55 uA from vdd while pd is held low |
| Entry | pd rising forces code 0 at once. About 2 us later (1.6 to 2.6 us over the corners), when out has settled at vcm, the bias is cut, out parked and the series switch opened. A pd pulse shorter than that only forces code 0 and lets it go again |
| Power-down | vdd, vref and vret currents below (rows power_down_*) |
| Wake-up | pd falling restores the bias and closes the series switch at once, with out parked and code 0. At least 1 us later (1.6 to 2.5 us) out is unparked and about 100 ns after that the code is released, so out settles within 0.5 LSB of the code's level 2.0 to 3.7 us after pd falls |
| dvdd absent | the same power-down, with the registers' outputs ignored |
| Power-on | the hold keeps the power-down state until the gate rail is up, then a normal wake-up follows if pd is low and dvdd present |

The figures in this section without a run of their own are the worst over the five corners in the CI run of commit c4b7a47, on transistors with the ladder core extracted and the other blocks from their schematics.

Apply vdd and dvdd in either order, and the references (vref, vcm, vret and ibias) only once vdd is at its level. Hold pd high from the start until the references are up. The power-on hold compares the gate rail with vret, which is still at 0 V before the references arrive, so with dvdd present the hold releases the code as soon as vdd is up. References that rise after that release meet a running loop. They pull out below vret - 0.5 V and the summing node more than 0.3 V below vret until they have settled, and this case fails the power-on limits of the Characteristics table.

With the references up while vdd is still at 0 V, out sits at 0.70 V and vret feeds 9.6 uA into the vdd pin through the feedback resistor's feet and the output stage's drain, and nothing into vref, since the series switch is open. When vdd then ramps from 0 to 3.3 V in 10 us with pd low and the code at 0, out rises to 1.97 V (7.0 us into the ramp), falls to 0.76 V and settles within 0.5 LSB of 1.40 V 10.1 us after the ramp starts (power_up deck at tt, extracted core, `signoff sim benches/power_up.toml power_up --corner tt` on commit 1127cc5).

The power_on rows run power-on from zero at every corner, with the references rising after vdd, pd low or open, dvdd first or last, and vdd ramps of 10 us and 1 ms. From zero until the code is released, where each row ends, they hold the lowest leg foot and summing node within 0.3 V of vret and out between vret - 0.5 V and 2.45 V. These limits hold through the whole power-on when pd is held high until the references are up (as with pd open), or when the references are up before the code is released (as with dvdd last). With pd low and dvdd first the code is released before the references rise, so those cases end before the case above and do not show it. The undriven case was run with 1 pF on pd, and the internal 3.2 pF lifts pd with a fast vdd ramp against that.

At each wake-up the ladder, which floats at vret in power-down, is pulled down to vref through the series switch, so vref sees a short pulse of up to 1255 uA on top of its 100 uA (row power_on_vref_peak). The series switch adds its on-resistance to vref's source resistance, 2.1 to 4.7 Ohm over the corners from -40 to 125 C, about a third of an LSB of gain error at most, and the model's vref resistance takes the figure that the model extraction measures at each corner.

## Characteristics

The DAC is specified over five corners of process, supply and temperature, with the poly resistors and MIM capacitors moved with the devices.

| Corner | Devices | vdd | dvdd | Temperature | Resistors and capacitors |
|---|---|---|---|---|---|
| tt | typical | 3.3 V | 1.8 V | 27 C | typical |
| ss_cold | slow | 3.0 V | 1.62 V | -40 C | high |
| ss_hot | slow | 3.0 V | 1.62 V | 125 C | high |
| ff_cold | fast | 3.6 V | 1.98 V | -40 C | low |
| ff_hot | fast | 3.6 V | 1.98 V | 125 C | low |

The table gives each characteristic with its limit, which holds at every corner unless the condition says otherwise. Limits marked S are the specification's, and those marked P are our own. The README's results table gives the measured figures of the run that it names: the worst value over the corners and mismatch samples with where it occurs, and the value at tt (the median where the row has mismatch samples). There the ladder core is its extracted layout and the op-amp, decoder and level shifters are schematic. Linearity is taken on the network model after the trim, with the model's parameters extracted from the transistor circuit at the same corner and sample.

| Characteristic | Condition | Limit |
|---|---|---|
| Resolution | | 10 bits (S) |
| INL after trim | model, 20 mismatch samples a corner | at most 1 LSB (S), goal 0.5 LSB (S) |
| DNL after trim | model, 20 mismatch samples a corner | at most 0.5 LSB (S) |
| INL with every trim at 7 | model, 20 mismatch samples a corner | reported (S) |
| INL and DNL after trim, 60 samples | model, tt | at most 1 and 0.5 LSB (P), INL goal 0.25 LSB (P) |
| Model against transistors | INL over all codes, 2 samples | at most 0.25 LSB (S) |
| Pin-driven model against transistors | transfer codes, pins at dvdd | at most 0.25 LSB (P) |
| Endpoint error at the major carries | whole DAC through its decoder | at most 0.5 LSB (S) |
| INL over all 1024 codes on transistors | every trim at 7 | at most 0.5 LSB (S) |
| Output at code 0 less vcm | | -5 to 5 mV (P) |
| Output at code 1023 less vcm + 1023/1024 V | | -5 to 5 mV (P) |
| Settling, code 0 to 512, within 0.5 LSB | 10 pF | at most 2 us (S) |
| Op-amp DC gain | ladder and Rf as load, code 1023 | at least 72 dB (S), at least 84 dB (P) |
| Loop phase margin | 10 pF, code 0 / code 1023 | at least 55 degrees (S) |
| Op-amp saturation margin | tails, input and trim pairs, cascodes and mirror, codes 0 and 1023 | at least 0.1 V (P) |
| Offset trim range | output at code 0, offset code 63 above and code 0 below code 32, op-amp alone | at least 3 mV (P) |
| Offset trim step | adjacent offset codes, in magnitude | at most 0.15 mV (P) |
| Offset steps that fail to raise the output | adjacent offset codes | none (P) |
| Trimmed offset, output less vret at code 0 | trim codes from 27 C and 3.3 V, 20 mismatch samples a corner and 60 at tt | at most 0.25 mV (P) |
| Untrimmed offset | 27 C and 3.3 V, 60 samples at tt | reported (P) |
| vdd current | code 1023, vref excluded | at most 500 uA (S) |
| Trim range of a leg | code 0 above and code 15 below code 7 | at least 0.5 % (P) |
| Trim step | adjacent codes, in magnitude | at most 0.1 % (P) |
| Trim steps that fail to lower the leg | adjacent codes | none (P) |
| Crossing of a switch pair's gate signals | every leg and bit, both ways | at least 2.4 V (P) |
| Lowest dvdd at which a shifter flips | vdd 3.6 V at every corner | at most 1.45 V (P) |
| Shifter delay, rising / falling | corner's dvdd, vdd 3.6 V | reported (P) |
| Supply rejection, vdd to out | DC to 1 MHz, codes 0, 512 and 1023 | at least 26 dB (P), goal 38 dB (P) |
| Output noise, 1 Hz to 1 MHz | codes 0, 512 and 1023, 10 pF, channel noise of devices in triode set to 4kT gds | at most 244 uV rms (P), goal 61 uV rms (P) |
| Settling within 0.5 LSB | 0 to 1023, 1023 to 0, 511 to 512 and 512 to 511 through the decoder, 10 pF | at most 2 us (P) |
| Glitch impulse at the major carry | 511 to 512 and 512 to 511, 10 pF, area over 1 us against the output settled at the end of a 10 us hold, less that of a one-LSB step the same way that moves bit 0 alone | goal 100 pV s (P) |
| Gate rail droop | full-scale step either way | reported (P) |
| Output's area while the gate rail recharges | 511 to 512 and 512 to 511, from 1 us to 10 us after the pin edge | reported (P) |
| Whole circuit, output against its static value | registers load 0, 1023, a trim, an offset code, 512 and 0 | at most 0.5 LSB (P) |
| Whole circuit, wrong register or shifter outputs | after reset and after each load | none (P) |
| Registers and shifters alone, outputs that differ with a ten times smaller time step | the whole circuit's loads | none (P) |
| vdd, vref and vret current in power-down | pd high, dvdd up or down | at most 1 uA each (P) |
| Out less vcm in power-down | steady | at most 50 mV (P) |
| Lowest leg foot or summing node less vret | pd entry and power-down, wake-up until the code's release, and power-on from zero with pd high until the references are up or the references up before the code's release | at least -0.3 V (P) |
| Wake-up, pd falling to out within 0.5 LSB | codes 1023 and 512 | at most 10 us (P) |
| Out through wake-up and power-on | power-on with pd high until the references are up or the references up before the code's release | vret - 0.5 V to 2.45 V (P) |
| pd pull-up current | pd held low | at most 1 uA (P) |
| Bias's return to out unparked, and to the code's release over pd pulses of 50 ns to 3.4 us | power control alone | at least 1 us (P) |
| dvdd-present threshold | dvdd rising, power control alone | 0.9 to 1.45 V (P) |
| Rail hold threshold, vgate - vret | power control alone | 0.3 to 1.2 V (P) |
| Shifter outputs not at their reset value | power-up and pd entry, every input opposite, 5 mismatch samples a corner | none (P) |
| Register logic, testbench failures and unknown outputs after reset | Icarus | none (S) |
| Register logic, setup and hold slack | routed, slow libraries at 100 C and -40 C and the fast library, 5 % derate | at least 0 (S) |
| Register logic, routing violations | detailed routing | none (S) |

The shifter's hard case is slow NMOS against fast PMOS at -40 C. The kit's fs corner there (fs_cold of doc/crossings.md, outside CI) gave 1.24 V for the lowest dvdd, which leaves about 0.2 V below the 1.45 V limit for mismatch.

doc/crossings.md adds the crossings that the locked corners leave out (slow devices at 3.6 V, fast devices at 3.0 V, passives moved against the devices, and NMOS skewed against PMOS). Only the benches that it names ran there, and their rows are met.

Two figures that the tables do not carry:

| Parameter | Condition | Value | Run |
|---|---|---|---|
| Phase margin with the resistor perimeter capacitance | ff_hot, code 0 / code 1023, extracted core plus 21 fF a unit | 69.9 / 78.6 degrees | `make perimeter`, commit 4767eaa |
| Trimmed INL with vcm 1 mV above vret, before the offset trim | tt, 60 samples, model on the extracted core | 0.462 LSB worst | `signoff sim signoff/dac.toml linearity --corner tt --at vcm_offset=1m`, commit 2d11adc |

The combined device models give a res_high_po unit only its area capacitance and the extraction gives the resistor body none, so the first row adds the perimeter part that the kit's own device model has. The second run predates the level shifters, the offset trim and the op-amp's cascode mirror.

## Curves

The curves are drawn by doc/plot_datasheet.py from the folder of a `signoff run` (`.venv/bin/python doc/plot_datasheet.py build/signoff/dac --run NAME`), and each title names its run and says whether it shows the model, the extracted core or a schematic.

![INL and DNL against code](inl_dnl.png)

INL and DNL against code on the model, after the trim and with every trim at 7, for the sample whose trimmed INL is the largest of the run. Before the trim the thermometer carries stand out, and after it what is left is mostly the op-amp offset meeting the code-dependent noise gain.

![Settling at every corner](settling.png)

The output stepping from code 0 to 512 into 10 pF at each corner, and below it the error in LSB against the final value. The slew takes most of the time, and the slow, hot corner is the last to enter the 0.5 LSB band.

![Loop gain and phase](loop.png)

Loop gain at code 0 (feedback factor 1) and code 1023 (about 0.5) at each corner, from the stability bench's double-injection probe.

![Leg resistance against trim code](trim_leg.png)

Thermometer leg 1 against its trim code at each corner. The trim moves the leg by 0.07 to 0.09 % a step, nearly the same at every corner, while the absolute value follows the poly corner.

![Supply rejection against frequency](supply_rejection.png)

Rejection from vdd to out at codes 0, 512 and 1023 at each corner. It is highest at DC, where the loop gain holds the output, and falls with the loop gain from a few hundred hertz on. Full scale is the worst code, since the most switches then conduct into the summing node. The gate rail keeps their gates off vdd above its 60 kHz corner, so what is left near 1 MHz is mostly the op-amp's own supply path (doc/notes/supply-rejection-gate-rail.md). The solid black line is the 26 dB limit and the dashed one the 38 dB goal.

![Output noise density](noise.png)

Noise density at out at code 512 at each corner, and at tt the shares of the op-amp, the feedback resistor and the ladder. The op-amp's flicker noise dominates up to about 10 kHz and the op-amp remains the largest share of the integral from 1 Hz to 1 MHz. The kit gives a fully-on g5v0d10v5 device a wrong channel noise (0.51 times 4kT gds at tt and -0.52 times at ff_cold, the noise bench's switch_kit_ratio on the circuits of commit 82cd333, extracted core), so the noise bench sets the channel noise of every device in triode to 4kT gds by hand and leaves the kit's own term out (doc/notes/noise-switch-kit.md). The switches then carry under 1 % of the output noise at every corner.

![Code steps](steps.png)

Out less its final value after the steps from 0 to 1023 and back (above) and from 511 to 512 and back (below), into 10 pF at each corner. The full-scale steps slew and then settle within 1 us. At the major carry the switch pairs of the thermometer legs and of the binary bits do not change at the same moment. Measured against a one-LSB step that moves bit 0 alone, the glitch impulse misses the 100 pV s goal at every corner but ss_cold, by most at ff_hot with 205 pV s, and most of each rising figure is the reference step's own kick of about 1 LSB the wrong way (steps bench at the five corners on commit 17f9b54, doc/notes/steps-carry-glitch.md).

![Transfer curve and INL at tt](ramp_tt.png)

The ramp bench sweeps all 1024 codes of the whole DAC on transistors at tt with every trim at code 7 (`make`, which runs `signoff sim signoff/dac.toml ramp --corner tt`). The few-microvolt scatter from code to code is the simulator's tolerance (reltol = 1e-6 of about 2 V).

## Layout

![dac_core layout](dac_core_layout.png)

The ladder core (layout/dac_core.tcl, drawn by `make`) measures 318.5 x 554.5 um. Its 53 resistor units of 40 kOhm sit in one row with a dummy at each end. Each leg's two units, each feedback copy's two units and each binary bit's two units sit symmetrically about the row's centre, so a linear gradient in either axis cancels within a leg, and the seven single units of the binary segment take the middle places. The trim sections and trim legs sit above the row, in the same order as their legs. The switches sit below in one isolated p-well inside one deep n-well, both strapped to vret. The sum and vret buses run on metal3 and measure 0.352 and 0.350 Ohm from the farthest switch to the port (printed by the layout build). The op-amp, the decoder and the level shifters are not drawn.

## Using the trim

The trim search needs the outputs at code 0 for every ninth offset code (0, 9, ..., 63) and for every code of the group of nine in which the output crosses vret, and at the middle offset code the outputs at code 0, codes 1 to 64 one bit at a time, each multiple of 128, and leg 1 at every trim code, all at 27 C, 3.3 V and dvdd 1.8 V. It picks the measured offset code whose output at code 0 lies nearest vret. Each offset code moves the output by the same step in the same direction, so that code is the nearest of all 64. It takes the offset at the middle code as the output at code 0 less vret, removes the offset and return-pin terms from the weights with the ladder's output conductance, and picks the seven leg codes together, against the share of each output that the chosen offset code leaves. A code at either end of its range is reported, since it means that the leg or the offset is outside the trim's reach. For example, a sample at tt whose op-amp sat 1.18 mV low at the middle code got offset code 42 and kept -0.04 mV (`signoff sim signoff/dac.toml linearity --corner tt --samples 2`, sample 1, on commit 8359324, schematic op-amp and extracted core).

vcm and vret are best taken from one 1.4 V source. At code 0 no current flows in Rf, so the ladder sees the summing node against vret, and any difference between vcm and vret acts as op-amp offset. The offset code removes a difference that is there at the trim, within the limits given under Ports, while a difference that appears after it meets the code-dependent noise gain and adds INL. Before the offset trim existed, 3 mV either way raised the worst trimmed INL over 60 samples at tt from 0.348 to 0.744 LSB (`signoff sim signoff/dac.toml linearity --corner tt --samples 60 --at vcm_offset=-3m,3m` on commit 830586e, schematic), which is about the size of a change after the trim. With vcm 1 mV above vret the model agreed with the transistors within 0.0017 LSB on the extracted core (`signoff sim signoff/dac.toml agreement --corner tt --at vcm_offset=1m`, commit 2d11adc).
