# kadran-ladder datasheet

kadran-ladder is a 10-bit voltage-output DAC for image-sensor column readout in SKY130. A segmented, inverted R-2R ladder of res_high_po (R = 40 kOhm) steers a constant 100 uA drawn from vref into the summing node of a two-stage Miller op-amp or away to vret. Code[9:7] drives seven thermometer legs through a static 3-to-7 decoder, and code[6:0] drives a 7-bit binary segment. The feedback resistor is eight copies of a thermometer leg, so the output is vcm + 1 V x code / 1024.

Each thermometer leg has a 4-bit trim at its reference end. The trim codes are found once by the trim search in dac/trim.py at 27 C and 3.3 V, from the outputs of the zero code, each binary bit and each thermometer code, and then held on static pins.

## Ports

| Pin | Direction | Level | Function |
|---|---|---|---|
| vdd | supply | 3.0 to 3.6 V | analog and decoder supply |
| vss | ground | 0 V | ground and substrate |
| vref | input | 0.4 V | top of the ladder, sinks 100 uA |
| vcm | input | 1.4 V | op-amp non-inverting input, no DC current |
| vret | input | 1.4 V | return of the steered-away current, and the switches' isolated p-well and deep n-well |
| ibias | input | 10 uA | bias current into a diode-connected NMOS |
| code[9:0] | input | 3.3 V CMOS, static | code[9:7] to the decoder, code[6:0] to the binary legs |
| trim1[3:0] to trim7[3:0] | input | 3.3 V CMOS, static | trim of each thermometer leg, nominal code 7 |
| out | output | 1.400 to 2.399 V | buffered output for 10 pF |

The code and trim pins take vdd levels until the dvdd level shifters are added.

## Characteristics

The DAC is specified over five corners of process, supply and temperature, with the poly resistors and MIM capacitors moved with the devices.

| Corner | Devices | vdd | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| tt | typical | 3.3 V | 27 C | typical |
| ss_cold | slow | 3.0 V | -40 C | high |
| ss_hot | slow | 3.0 V | 125 C | high |
| ff_cold | fast | 3.6 V | -40 C | low |
| ff_hot | fast | 3.6 V | 125 C | low |

The worst, least and greatest figure of every row over these corners and the mismatch samples is in the results table of the README, which names its run. There the ladder core is its extracted layout and the op-amp and decoder are schematic. Linearity is taken on the network model after the trim, with the model's parameters extracted from the transistor circuit at the same corner and sample. doc/crossings.md adds the crossings that the locked corners leave out (slow devices at 3.6 V, fast devices at 3.0 V, and passives moved against the devices), at which every row is met too.

Two figures that the table does not carry:

| Parameter | Condition | Value | Run |
|---|---|---|---|
| Phase margin with the resistor perimeter capacitance | ff_hot, code 0 / code 1023, extracted core plus 21 fF a unit | 66.9 / 77.0 degrees | `make perimeter`, commit ae5216a |
| Trimmed INL with vcm 1 mV above vret | tt, 60 samples, model on the extracted core | 0.462 LSB worst | `signoff sim signoff/dac.toml linearity --corner tt --at vcm_offset=1m`, commit 2d11adc |

The combined device models give a res_high_po unit only its area capacitance and the extraction gives the resistor body none, so the first row adds the perimeter part that the kit's own device model has.

## Layout

![dac_core layout](dac_core_layout.png)

The ladder core (layout/dac_core.tcl, drawn by `make`) measures 318.5 x 554.5 um. Its 53 resistor units of 40 kOhm sit in one row with a dummy at each end. Each leg's two units, each feedback copy's two units and each binary bit's two units sit symmetrically about the row's centre, so a linear gradient in either axis cancels within a leg, and the seven single units of the binary segment take the middle places. The trim sections and trim legs sit above the row, in the same order as their legs. The switches sit below in one isolated p-well inside one deep n-well, both strapped to vret. The sum and vret buses run on metal3 and measure 0.352 and 0.350 Ohm from the farthest switch to the port (printed by the layout build). The op-amp and the decoder are not drawn.

## Transfer curve

![Transfer curve and INL at tt](ramp_tt.png)

The ramp bench sweeps all 1024 codes of the whole DAC on transistors at tt with every trim at code 7 (`make`, which runs `signoff sim signoff/dac.toml ramp --corner tt`, on the extracted core with the op-amp and decoder schematic). The INL stays within 0.02 LSB. The few-microvolt scatter from code to code is the simulator's tolerance (reltol = 1e-6 of about 2 V).

## Using the trim

The trim search needs the outputs at code 0, codes 1 to 64 one bit at a time, each multiple of 128, and leg 1 at every trim code, all at 27 C and 3.3 V. It takes the offset as the output at code 0 less vret, removes the offset and return-pin terms with the ladder's output conductance, and picks the seven codes together. A code at either end of the range is reported, since it means that the leg is outside the trim's reach.

vcm and vret are best taken from one 1.4 V source. At code 0 no current flows in Rf, so the ladder sees the summing node against vret, and any difference between vcm and vret acts as op-amp offset. The trim search removes it from the leg weights, but at the output it still meets the code-dependent noise gain and adds INL. Over 60 fixed-seed samples at tt on the model after trim, the worst INL is 0.348 LSB with vcm = vret, 0.744 LSB with vcm 3 mV above vret and 0.706 LSB with vcm 3 mV below, and the worst DNL of the three runs is 0.372 LSB, 3 mV below (`signoff sim signoff/dac.toml linearity --corner tt --samples 60`, and the same with `--at vcm_offset=-3m,3m`, on commit 830586e, schematic). So vcm - vret within +-3 mV keeps the INL inside its limit of 1 LSB. At the ideal ladder's 0.195 LSB per mV the limit would be reached near +4.3 mV and -4.5 mV, and by the same slope the stretch goal of 0.5 LSB allows only about 0.8 mV. With vcm 1 mV above vret the model agrees with the transistors within 0.0022 LSB (`signoff sim signoff/dac.toml agreement --corner tt --at vcm_offset=1m`, commit 6eabd84, schematic), and within 0.0017 LSB on the extracted core (the same command on commit 2d11adc).
