# kadran-ladder

A 10-bit trimmed R-2R DAC for image-sensor column readout in SKY130 (sky130A). An inverted, segmented ladder of res_high_po resistors steers a constant 100 uA reference current into the summing node of a two-stage Miller op-amp or away to the return pin. Seven thermometer legs carry code[9:7] and a 7-bit binary R-2R segment carries code[6:0]. Each thermometer leg has a 4-bit trim at its reference end, set by static pins. The output runs from vcm = 1.4 V to 2.399 V in steps of 0.977 mV into 10 pF.

```
             vref (0.4 V)
                  |
   +--------+-----+-----+- ... -+----------------+
   |        |           |       |                |
 trim1    trim2  ...  trim7     R (series)       |
   |        |           |       |                |
  2R       2R          2R     7-bit R-2R      termination
   |        |           |       |  |  ...  |     |
  [sw]     [sw]        [sw]   [sw][sw]   [sw]   [on] --- vret (1.4 V)
   \________\___________\______\__\_______\
                  |   summing node
                  +------[ Rf = 8 leg copies || Cf ]------+
                  |                                        |
        vcm --(+) |                                        |
             [ two-stage Miller op-amp ]-------------------+---- out (1.4 to 2.4 V, 10 pF)
                  ^
   code[9:7] -> [ 3-to-7 thermometer decoder ] -> [ make-before-break drivers ] -> switch pairs
   code[6:0] ----------------------------------->
```

## Results

Every row of the specification, from `signoff run signoff/dac.toml` as called by `bash .ci/run` on a clean clone of commit 07474a4 (build/signoff/dac/spec/table.md of that run). The run ended in SIGNOFF OPEN: the seven logic rows are not measured because the register logic is not built yet, and they are listed in signoff/pending with the other parts still to come. Every analog row is met over the five corners and, where it has them, the 20 mismatch samples. All figures are on the schematic, since the ladder core is not drawn yet.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| INL after trim, model, fixed-seed mismatch | at most 1 | 0.2033 | LSB | ff_cold sample 18 | 0.0667 | 0.2033 | met on the schematic |
| DNL after trim, model, fixed-seed mismatch | at most 0.5 | 0.163 | LSB | ff_cold sample 20 | 0.0384 | 0.163 | met on the schematic |
| INL after trim, stretch goal, model, fixed-seed mismatch | at most 0.5 | 0.2033 | LSB | ff_cold sample 18 | 0.0667 | 0.2033 | met on the schematic (stretch) |
| INL with every trim at its nominal code, reported beside the trimmed INL | no limit | 0.2165 | LSB | tt sample 1 | 0.1367 | 0.4862 | measured on the schematic (stretch) |
| largest INL difference between model and transistors over all codes, each sample with its own trim code | at most 0.25 | 0.0016 | LSB | tt sample 1 | 0.0016 | 0.0016 | met on the schematic |
| op-amp DC gain, ladder and feedback resistor as load at full-scale code | at least 72 | 77.819 | dB | ff_hot | 77.819 | 93.457 | met on the schematic |
| loop phase margin at code zero, 10 pF load | at least 55 | 73.312 | deg | ff_hot | 73.312 | 98.161 | met on the schematic |
| loop phase margin at full-scale code, 10 pF load | at least 55 | 80.916 | deg | ff_hot | 80.916 | 99.174 | met on the schematic |
| settling from code zero to midscale within 0.5 LSB, 10 pF load | at most 2 | 0.6335 | us | ss_hot | 0.3502 | 0.6335 | met on the schematic |
| supply-pin current at full-scale code, reference input excluded | at most 500 | 239 | uA | tt | 239 | 239 | met on the schematic |
| largest error from the endpoint line over the major-carry codes, whole DAC stepped through its decoder | at most 0.5 | 0.0628 | LSB | ff_hot | 0.0063 | 0.0628 | met on the schematic |
| INL over all 1024 codes, whole DAC on transistors, every trim at its nominal code | at most 0.5 | 0.0165 | LSB | tt | 0.0165 | 0.0165 | met on the schematic |
| failures of the self-checking bench of the register logic | at most 0 |  |  |  |  |  | not measured |
| outputs of the register logic still unknown after reset | at most 0 |  |  |  |  |  | not measured |
| worst setup slack of the routed register logic at the slow corner, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| worst hold slack of the routed register logic at the slow corner, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| worst setup slack of the routed register logic at the fast corner, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| worst hold slack of the routed register logic at the fast corner, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| routing violations of the register logic after detailed routing | at most 0 |  |  |  |  |  | not measured |
| leg resistance at trim code 0 above the nominal code 7 | at least 0.5 | 0.57414 | % | ff_hot | 0.57414 | 0.60726 | met on the schematic |
| leg resistance at trim code 15 below the nominal code 7 | at least 0.5 | 0.52486 | % | ff_hot | 0.52486 | 0.54794 | met on the schematic |
| largest step of leg resistance between adjacent trim codes | at most 0.1 | 0.095838 | % | ss_cold | 0.090101 | 0.095838 | met on the schematic |
| output at code 0 less vcm, whole DAC on transistors | at least -5, at most 5 | -0.131 | mV | ff_hot | -0.131 | -0.028 | met on the schematic |
| output at code 1023 less vcm + 1023/1024 V, whole DAC on transistors | at least -5, at most 5 | -1.6994 | mV | ff_hot | -1.6994 | -1.0214 | met on the schematic |
| lowest voltage at which the two gate signals of a switch pair cross, every leg and bit stepped both ways, switch gates as load | at least 2.4 | 2.8032 | V | ss_cold | 2.8032 | 3.3766 | met on the schematic |
| largest delay from a code pin's 50 % point to the later gate signal of a pair within 10 % of vdd, reported only | no limit | 4.251 | ns | tt | 2.94 | 6.282 | measured on the schematic (stretch) |
| decoder supply current with the code static, from a transient, reported only | no limit | 4.7739e-05 | uA | tt | 2.5768e-07 | 0.016369 | measured on the schematic (stretch) |
| least saturation margin (Vds less Vdsat) of the op-amp's tail, input pair and cascodes at code 0 | at least 0.1 | 0.1684 | V | ss_hot | 0.1684 | 0.43338 | met on the schematic |

The datasheet (doc/datasheet.md) gives the ports and the main curves, and doc/design_review.rst the review findings with the run that covers each.

## Commands

```
make          # set-up, build from source, and the main job: the ramp at tt and doc/ramp_tt.png
make test     # Python tests, then signoff run on each configuration in signoff/
```

`make` creates a local virtual environment (.venv) with the Python packages that the project imports, compiles the Verilog-A model with OpenVAF and types out the generated netlists and decks. CI runs `bash .ci/run`, which installs what is missing and calls `make test`.

The project needs ngspice, OpenVAF, the sky130A PDK under `$PDK_ROOT`, and `signoff`, the sign-off tool that judges every row of the specification. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, each with its reason.

## Layout of the repository

| Path | Content |
|---|---|
| circuits/ | dac_core (generated by dac_core.py), opamp, thermo_decoder and the top level dac10 |
| model/ | static Verilog-A network model of the DAC |
| dac/ | measurement, trim search, model extraction and sweeps in Python |
| benches/ | ngspice decks, their post scripts and the command benches linearity and agreement |
| signoff/ | dac.toml, the locked limits dac.limits.toml, and pending |
| tests/ | pytest tests of the measurement code |
| doc/ | datasheet, design review table, notes on design failures |
