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

Every row of the specification and every row of our own, from `bash .ci/run` on a clean clone of commit 4c10bb6 with an empty HOME (build/signoff/dac/spec/table.md and build/signoff/dac_core/spec/table.md of that run, which took 24 minutes on 8 cores). The ladder core is drawn, and every bench simulates its extracted netlist, with the op-amp and the decoder on their schematics. signoff labels such rows "on the schematic" because two of the three blocks are schematic; the Source column says what each figure comes from. `signoff run signoff/dac.toml` ended in SIGNOFF OPEN: the seven logic rows are not measured because the register logic is not built yet, and they are listed in signoff/pending with the level shifters. Every analog row is met over the five corners and, where it has them, the mismatch samples. `signoff run signoff/dac_core.toml` ended in SIGNOFF PASS, with zero DRC errors in the KLayout deck and in Magic's rules, an LVS match and an area of 176,610 um2. The three planted faults were caught: the compensation slip by phase_margin_zero (36.1 degrees at ff_hot), the half-length binary leg by dnl_trimmed (47.0 to 48.3 LSB) and the unit wired into the neighbouring leg by LVS.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | Source |
|---|---|---|---|---|---|---|---|---|
| INL after trim, model, fixed-seed mismatch | at most 1 | 0.2777 | LSB | ff_hot sample 19 | 0.0783 | 0.2777 | met | model, extracted core |
| DNL after trim, model, fixed-seed mismatch | at most 0.5 | 0.1906 | LSB | ss_cold sample 4 | 0.0405 | 0.1906 | met | model, extracted core |
| INL after trim, stretch goal, model, fixed-seed mismatch | at most 0.5 | 0.2777 | LSB | ff_hot sample 19 | 0.0783 | 0.2777 | met (stretch) | model, extracted core |
| INL with every trim at its nominal code, reported beside the trimmed INL | no limit | 0.3782 | LSB | tt sample 1 | 0.2161 | 0.4998 | measured (stretch) | model, extracted core |
| largest INL difference between model and transistors over all codes, each sample with its own trim code | at most 0.25 | 0.0018 | LSB | tt sample 1 | 0.0016 | 0.0018 | met | model against transistors, extracted core |
| op-amp DC gain, ladder and feedback resistor as load at full-scale code | at least 72 | 77.808 | dB | ff_hot | 77.808 | 93.456 | met | extracted core, op-amp and decoder schematic |
| loop phase margin at code zero, 10 pF load | at least 55 | 68.489 | deg | ff_hot | 68.489 | 92.723 | met | extracted core, op-amp and decoder schematic |
| loop phase margin at full-scale code, 10 pF load | at least 55 | 79.169 | deg | ff_hot | 79.169 | 97.098 | met | extracted core, op-amp and decoder schematic |
| settling from code zero to midscale within 0.5 LSB, 10 pF load | at most 2 | 0.5982 | us | ss_hot | 0.321 | 0.5982 | met | extracted core, op-amp and decoder schematic |
| supply-pin current at full-scale code, reference input excluded | at most 500 | 239 | uA | tt | 239 | 239 | met | extracted core, op-amp and decoder schematic |
| largest error from the endpoint line over the major-carry codes, whole DAC stepped through its decoder | at most 0.5 | 0.065 | LSB | ff_hot | 0.004 | 0.065 | met | extracted core, op-amp and decoder schematic |
| INL over all 1024 codes, whole DAC on transistors, every trim at its nominal code | at most 0.5 | 0.0167 | LSB | tt | 0.0167 | 0.0167 | met | extracted core, op-amp and decoder schematic |
| failures of the self-checking bench of the register logic | at most 0 |  |  |  |  |  | not measured | not built |
| outputs of the register logic still unknown after reset | at most 0 |  |  |  |  |  | not measured | not built |
| worst setup slack of the routed register logic at the slow corner, 5% derate | at least 0 |  | ns |  |  |  | not measured | not built |
| worst hold slack of the routed register logic at the slow corner, 5% derate | at least 0 |  | ns |  |  |  | not measured | not built |
| worst setup slack of the routed register logic at the fast corner, 5% derate | at least 0 |  | ns |  |  |  | not measured | not built |
| worst hold slack of the routed register logic at the fast corner, 5% derate | at least 0 |  | ns |  |  |  | not measured | not built |
| routing violations of the register logic after detailed routing | at most 0 |  |  |  |  |  | not measured | not built |
| leg resistance at trim code 0 above the nominal code 7 | at least 0.5 | 0.57516 | % | ff_hot | 0.57516 | 0.60799 | met | extracted core |
| leg resistance at trim code 15 below the nominal code 7 | at least 0.5 | 0.52565 | % | ff_hot | 0.52565 | 0.54843 | met | extracted core |
| largest step of leg resistance between adjacent trim codes | at most 0.1 | 0.095971 | % | ss_cold | 0.090266 | 0.095971 | met | extracted core |
| output at code 0 less vcm, whole DAC on transistors | at least -5, at most 5 | -0.131 | mV | ff_hot | -0.131 | -0.028 | met | extracted core, op-amp and decoder schematic |
| output at code 1023 less vcm + 1023/1024 V, whole DAC on transistors | at least -5, at most 5 | -1.6964 | mV | ff_hot | -1.6964 | -1.0084 | met | extracted core, op-amp and decoder schematic |
| lowest voltage at which the two gate signals of a switch pair cross, every leg and bit stepped both ways, switch gates as load | at least 2.4 | 2.8032 | V | ss_cold | 2.8032 | 3.3766 | met | decoder schematic |
| largest delay from a code pin's 50 % point to the later gate signal of a pair within 10 % of vdd, reported only | no limit | 4.251 | ns | tt | 2.94 | 6.282 | measured (stretch) | decoder schematic |
| decoder supply current with the code static, from a transient, reported only | no limit | 4.7739e-05 | uA | tt | 2.5768e-07 | 0.016369 | measured (stretch) | decoder schematic |
| least saturation margin (Vds less Vdsat) of the op-amp's tail, input pair and cascodes at code 0 | at least 0.1 | 0.1684 | V | ss_hot | 0.1684 | 0.43338 | met | extracted core, op-amp and decoder schematic |
| INL after trim, model, 60 fixed-seed mismatch samples at the typical corner | at most 1 | 0.3203 | LSB | tt sample 40 | 0.0505 | 0.3203 | met | model, extracted core |
| DNL after trim, model, 60 fixed-seed mismatch samples at the typical corner | at most 0.5 | 0.1924 | LSB | tt sample 26 | 0.0386 | 0.1924 | met | model, extracted core |
| op-amp offset magnitude from the model extraction, 60 fixed-seed mismatch samples at the typical corner, reported beside the trimmed INL | no limit | 0.2112 | mV | tt sample 1 | 0.0011 | 1.8679 | measured (stretch) | model, extracted core |
| leg resistance at trim code 0 above the nominal code 7, extracted core | at least 0.5 | 0.57516 | % | ff_hot | 0.57516 | 0.60799 | met | dac_core.toml, extracted core |
| leg resistance at trim code 15 below the nominal code 7, extracted core | at least 0.5 | 0.52565 | % | ff_hot | 0.52565 | 0.54843 | met | dac_core.toml, extracted core |
| largest step of leg resistance between adjacent trim codes, extracted core | at most 0.1 | 0.095971 | % | ss_cold | 0.090266 | 0.095971 | met | dac_core.toml, extracted core |

Rows without a limit show signoff's first sample under Worst. The largest offset of the 60 samples is the Greatest of offset_60, 1.868 mV at sample 40, which is also the sample with the worst trimmed INL of inl_trimmed_60.

The datasheet (doc/datasheet.md) gives the ports, the layout and the main curves, doc/crossings.md the corners that the locked ones leave out, and doc/design_review.rst the review findings with the run that covers each.

## Commands

```
make          # set-up, build from source, and the main job: the ramp at tt and doc/ramp_tt.png
make test     # Python tests, then signoff run on each configuration in signoff/
```

`make` creates a local virtual environment (.venv) with the Python packages that the project imports, compiles the Verilog-A model with OpenVAF, types out the generated netlists and decks, and draws the ladder core with Magic. Two more targets are run by hand, outside CI: `make crossings` (doc/crossings.md) and `make perimeter` (doc/design_review.rst). CI runs `bash .ci/run`, which installs what is missing and calls `make test`.

The project needs ngspice, OpenVAF, Magic, Netgen, KLayout, the sky130A PDK under `$PDK_ROOT`, and `signoff`, the sign-off tool that judges every row of the specification. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, each with its reason.

## Layout of the repository

| Path | Content |
|---|---|
| circuits/ | dac_core (generated by dac_core.py), opamp, thermo_decoder and the top level dac10 |
| layout/ | dac_core.tcl, the Magic script that draws the ladder core into build/layout |
| model/ | static Verilog-A network model of the DAC |
| dac/ | measurement, trim search, model extraction and sweeps in Python |
| benches/ | ngspice decks, their post scripts and the command benches linearity and agreement |
| signoff/ | dac.toml (the whole DAC), dac_core.toml (the drawn core: DRC, LVS and its trim rows), the locked limits dac.limits.toml, and pending |
| tests/ | pytest tests of the measurement code and the layout's extraction, cases in tests/cases, planted faults in tests/faults |
| doc/ | datasheet, design review table, notes on design failures |
