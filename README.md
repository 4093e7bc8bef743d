# kadran-ladder

A 10-bit trimmed R-2R DAC for image-sensor column readout in SKY130 (sky130A). An inverted, segmented ladder of res_high_po resistors steers a constant 100 uA reference current into the summing node of a two-stage Miller op-amp or away to the return pin. Seven thermometer legs carry code[9:7] and a 7-bit binary R-2R segment carries code[6:0]. Each thermometer leg has a 4-bit trim at its reference end. The code and the seven trims are held by a small register block of sky130hd cells on the 1.8 V supply dvdd, and each of its 38 outputs reaches the analog macro through a level shifter to vdd. The output runs from vcm = 1.4 V to 2.399 V in steps of 0.977 mV into 10 pF.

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
   registers (dvdd) -> 38 level shifters (dvdd to vdd) -> code[9:7] -> [ 3-to-7 decoder ] -> [ make-before-break drivers ] -> switch pairs
                                                         -> code[6:0] ------------------------------------------>
                                                         -> trim1..7 -> trim switches
```

## Results

Every row of the specification and every row of our own, from `bash .ci/run` on a clean clone of commit f775889 with an empty HOME (build/signoff/dac/spec/table.md and build/signoff/dac_core/spec/table.md of that run). The run took 32 minutes on 8 cores, against the 30 minutes that CI aims at. Of that, the spec group of dac.toml took 1025 s, its three planted faults 783 s and the drawn core's configuration under 3 minutes. The linearity bench's 140 runs (20 samples at each corner and 60 at tt) are most of it, and the 38 level shifters made each transistor deck 40 to 50 % slower and the agreement sweep twice as slow (doc/notes/level-shifter-benches.md).

`signoff run` ended in SIGNOFF PASS on both configurations, and signoff/pending is empty. `signoff run --release` on the same commit also ended in SIGNOFF PASS on both configurations. The four planted faults were caught. The compensation slip failed phase_margin_zero (36.1 degrees at ff_hot), the half-length binary leg failed dnl_trimmed_60 (47.3 to 48.0 LSB in all 60 samples), the trim register without its reset failed logic_reset (4 unknown outputs), and the unit wired into the neighbouring leg failed LVS. The drawn core has zero DRC errors in the KLayout deck and in Magic's rules, an LVS match and an area of 176,610 um2. The whole-circuit bench took 1.6 to 3.9 minutes a corner in that run.

| Row | Limit | Worst | Where | Source |
|---|---|---|---|---|
| inl_trimmed | at most 1 LSB | 0.2777 LSB | ff_hot sample 19 | model, extracted core |
| dnl_trimmed | at most 0.5 LSB | 0.1906 LSB | ss_cold sample 4 | model, extracted core |
| inl_trimmed_stretch | at most 0.5 LSB | 0.2777 LSB | ff_hot sample 19 | model, extracted core |
| inl_untrimmed | reported | 0.2161 to 0.4998 LSB |  | model, extracted core |
| model_agreement | at most 0.25 LSB | 0.0018 LSB | tt sample 1 | model against transistors, extracted core |
| opamp_gain | at least 72 dB | 77.808 dB | ff_hot | extracted core |
| phase_margin_zero | at least 55 deg | 68.489 deg | ff_hot | extracted core |
| phase_margin_full | at least 55 deg | 79.169 deg | ff_hot | extracted core |
| settling | at most 2 us | 0.5985 us | ss_hot | extracted core |
| supply_current | at most 500 uA | 239 uA | tt | extracted core |
| transfer | at most 0.5 LSB | 0.065 LSB | ff_hot | extracted core |
| ramp | at most 0.5 LSB | 0.0167 LSB | tt | extracted core |
| logic_bench | at most 0 | 0 |  | RTL in Icarus |
| logic_reset | at most 0 | 0 |  | RTL in Icarus |
| logic_setup_slow | at least 0 ns | 13.541 ns | slow library | routed logic on sky130hd |
| logic_hold_slow | at least 0 ns | 0.953 ns | slow library | routed logic on sky130hd |
| logic_setup_fast | at least 0 ns | 15.022 ns | fast library | routed logic on sky130hd |
| logic_hold_fast | at least 0 ns | 0.107 ns | fast library | routed logic on sky130hd |
| logic_routing | at most 0 | 0 |  | routed logic on sky130hd |
| trim_range_up (own) | at least 0.5 % | 0.57516 % | ff_hot | extracted core |
| trim_range_down (own) | at least 0.5 % | 0.52565 % | ff_hot | extracted core |
| trim_step (own) | at most 0.1 % | 0.095971 % | ss_cold | extracted core |
| zero_scale (own) | at least -5, at most 5 mV | -0.131 mV | ff_hot | extracted core |
| full_scale (own) | at least -5, at most 5 mV | -1.6964 mV | ff_hot | extracted core |
| decoder_crossing (own) | at least 2.4 V | 2.7786 V | ss_cold | shifters and decoder, schematic |
| decoder_delay (own) | reported | 3.537 to 7.136 ns |  | shifters and decoder, schematic |
| decoder_idle_current (own) | reported | 2.4498e-07 to 0.016369 uA |  | shifters and decoder, schematic |
| opamp_headroom (own) | at least 0.1 V | 0.1684 V | ss_hot | extracted core |
| inl_trimmed_60 (own) | at most 1 LSB | 0.3203 LSB | tt sample 40 | model, extracted core |
| dnl_trimmed_60 (own) | at most 0.5 LSB | 0.1924 LSB | tt sample 26 | model, extracted core |
| offset_60 (own) | reported | 0.0011 to 1.8679 mV |  | model, extracted core |
| model_pins (own) | at most 0.25 LSB | 0.0031 LSB | tt | pin-driven model against transistors, extracted core |
| whole_code (own) | at most 0.5 LSB | 0.0005 LSB | tt | extracted core, registers on sky130hd cells |
| whole_reset (own) | at most 0 | 0 | tt | extracted core, registers on sky130hd cells |
| whole_loads (own) | at most 0 | 0 | tt | extracted core, registers on sky130hd cells |
| level_shifter_dvdd_min (own) | at most 1.45 V | 1.18 V | ss_cold | shifter, schematic |
| level_shifter_delay_rise (own) | reported | 0.4808 to 1.8394 ns |  | shifter, schematic |
| level_shifter_delay_fall (own) | reported | 0.81228 to 1.6343 ns |  | shifter, schematic |
| level_shifter_static_current (own) | reported | 2.1965e-05 to 2.3325 nA |  | shifter, schematic |
| trim_range_up (own, dac_core.toml) | at least 0.5 % | 0.57516 % | ff_hot | extracted core alone |
| trim_range_down (own, dac_core.toml) | at least 0.5 % | 0.52565 % | ff_hot | extracted core alone |
| trim_step (own, dac_core.toml) | at most 0.1 % | 0.095971 % | ss_cold | extracted core alone |

Rows marked (own) are ours. The others are the specification's, locked in signoff/dac.limits.toml. A row whose limit is "reported" gives the range over all its runs. "extracted core" means that the ladder core is simulated from its extracted layout and the op-amp, the decoder and the level shifters from their schematics, so signoff labels those rows "met on the schematic". The logic rows have no analog corner, and their slack is for the slow or the fast library that the row names.

The datasheet (doc/datasheet.md) gives the ports, the operation, the typical values and the main curves, doc/crossings.md the corners that the locked ones leave out, and doc/design_review.rst the review findings with the run that covers each.

## Commands

```
make          # set-up, build from source, and the main job: the ramp at tt and doc/ramp_tt.png
make test     # Python tests, then signoff run on each configuration in signoff/
```

`make` creates a local virtual environment (.venv) with the Python packages that the project imports (numpy, matplotlib for the plots, and pytest), compiles both Verilog-A views with OpenVAF, types out the generated netlists and decks, synthesises the register logic with the stock flow and types it out on the kit's cells, and draws the ladder core with Magic. More targets are run by hand, outside CI: `make crossings` (doc/crossings.md) and `make perimeter` (doc/datasheet.md). The datasheet's curves are drawn from a run's folder by `.venv/bin/python doc/plot_datasheet.py build/signoff/dac --run NAME`. CI runs `bash .ci/run`, which installs what is missing and calls `make test`.

The project needs ngspice, OpenVAF, Magic, Netgen, KLayout, Icarus Verilog, Yosys, OpenROAD with OpenSTA, OpenROAD-flow-scripts under `$FLOW_HOME`, the sky130A PDK under `$PDK_ROOT`, and `signoff`, the sign-off tool that judges every row of the specification. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, each with its reason.

## Layout of the repository

| Path | Content |
|---|---|
| circuits/ | dac_core (generated by dac_core.py), opamp, thermo_decoder, level_shifter and the top level dac10 |
| rtl/ | dac_registers, the register logic |
| flow/ | the stock flow's configuration, constraints and timing script for the register logic |
| layout/ | dac_core.tcl, the Magic script that draws the ladder core into build/layout |
| model/ | the Verilog-A network model, as a static view and a pin-driven view sharing one network |
| dac/ | measurement, trim search, model extraction and sweeps in Python |
| benches/ | ngspice decks and their post scripts, the command benches (linearity, agreement, model_pins, whole, logic_bench, logic_flow), the register testbench and the gate-level netlist writer |
| signoff/ | dac.toml (the whole DAC), dac_core.toml (the drawn core: DRC, LVS and its trim rows), the locked limits dac.limits.toml, and pending |
| tests/ | pytest tests of the measurement code, the layout's extraction and the logic bench, cases in tests/cases, planted faults in tests/faults |
| doc/ | datasheet, curves and their scripts, design review table, crossings, notes on design failures |
