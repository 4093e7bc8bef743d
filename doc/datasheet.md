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

Over the corners tt (3.3 V, 27 C), ss_cold (3.0 V, -40 C), ss_hot (3.0 V, 125 C), ff_cold (3.6 V, -40 C) and ff_hot (3.6 V, 125 C), on the schematic, from the CI run of commit 07474a4 (`signoff run signoff/dac.toml`). Linearity is taken on the network model after the trim, over 20 fixed-seed mismatch samples at each corner.

| Parameter | Condition | Value | Limit |
|---|---|---|---|
| Resolution | | 10 bit, 0.977 mV | |
| INL after trim | model, 5 corners x 20 samples | 0.203 LSB worst | 1 LSB |
| DNL after trim | model, 5 corners x 20 samples | 0.163 LSB worst | 0.5 LSB |
| INL before trim | model, every trim at code 7 | 0.137 to 0.486 LSB | |
| Model against transistors | INL, tt, 2 samples | 0.0016 LSB | 0.25 LSB |
| INL, transistors | all codes, tt, trim at code 7 | 0.0165 LSB | 0.5 LSB |
| Major-carry error | transistors, 5 corners | 0.063 LSB worst | 0.5 LSB |
| Zero-scale error | code 0 less vcm | -0.03 to -0.13 mV | +-5 mV |
| Full-scale error | code 1023 less vcm + 1023/1024 V | -1.02 to -1.70 mV | +-5 mV |
| Settling | code 0 to 512, 0.5 LSB, 10 pF | 0.35 to 0.63 us | 2 us |
| Phase margin | code 0 / code 1023, 10 pF | 73.3 / 80.9 degrees worst (ff_hot) | 55 degrees |
| Op-amp DC gain | loaded, code 1023 | 77.8 dB worst (ff_hot) | 72 dB |
| Supply current | vdd, code 1023, tt | 239 uA | 500 uA |
| Trim range | leg resistance about code 7 | +0.574 / -0.525 % worst | +-0.5 % |
| Trim step | largest | 0.096 % | 0.1 % |

## Transfer curve

![Transfer curve and INL at tt](ramp_tt.png)

The ramp bench sweeps all 1024 codes of the whole DAC on transistors at tt with every trim at code 7 (`make`, which runs `signoff sim signoff/dac.toml ramp --corner tt`). The INL stays within 0.02 LSB. The few-microvolt scatter from code to code is the simulator's tolerance (reltol = 1e-6 of about 2 V).

## Using the trim

The trim search needs the outputs at code 0, codes 1 to 64 one bit at a time, each multiple of 128, and leg 1 at every trim code, all at 27 C and 3.3 V. It takes the offset as the output at code 0 less vret, removes the offset and return-pin terms with the ladder's output conductance, and picks the seven codes together. A code at either end of the range is reported, since it means that the leg is outside the trim's reach.

vcm and vret are best taken from one 1.4 V source. At code 0 no current flows in Rf, so the ladder sees the summing node against vret, and any difference between vcm and vret acts as op-amp offset. The trim search removes it from the leg weights, but at the output it still meets the code-dependent noise gain and adds INL. Over 60 fixed-seed samples at tt on the model after trim, the worst INL is 0.348 LSB with vcm = vret, 0.744 LSB with vcm 3 mV above vret and 0.706 LSB with vcm 3 mV below, and the worst DNL of the three runs is 0.372 LSB, 3 mV below (`signoff sim signoff/dac.toml linearity --corner tt --samples 60`, and the same with `--at vcm_offset=-3m,3m`, on commit 830586e, schematic). So vcm - vret within +-3 mV keeps the INL inside its limit of 1 LSB. At the ideal ladder's 0.195 LSB per mV the limit would be reached near +4.3 mV and -4.5 mV, and by the same slope the stretch goal of 0.5 LSB allows only about 0.8 mV. With vcm 1 mV above vret the model agrees with the transistors within 0.0022 LSB (`signoff sim signoff/dac.toml agreement --corner tt --at vcm_offset=1m`, commit 6eabd84).
