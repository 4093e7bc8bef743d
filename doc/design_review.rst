Design review table
===================

Each finding of the plan's design review, and each case of the second review, is kept here with the case that fails, its severity, what the design does about it and the test or run that covers it. Figures name the command that made them. ``signoff sim signoff/dac.toml BENCH --corner C`` is written as ``sim BENCH C``, and every such run up to the second review is on the schematic, before the ladder core was drawn. The README's results table gives the same rows from the CI run that it names, on the extracted core.

Serious findings
----------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 33 33

   * - No.
     - Case
     - Severity
     - Fix
     - Covered by
   * - 1
     - An op-amp offset meets a noise gain that changes with code, so 1 mV costs 0.195 LSB of INL at code 43 and 0.084 LSB of DNL at each 127 to 128 carry.
     - serious
     - PMOS input pair of 400/2.5 um (1000 um2 a device) with its n-well on the tail, giving 0.54 mV of offset sigma from the pair and about 0.6 mV with the loads. The trim and the model both carry the offset.
     - ``tests/test_model.py::test_one_millivolt_of_offset_costs_known_inl_and_dnl`` (0.195 and 0.084 LSB on an ideal ladder). ``sim ramp tt --at vcm_offset=3m`` gives 0.498 LSB of INL at code 43 on transistors, against 0.0165 LSB with vcm = vret and 0.585 LSB on the ideal ladder.
   * - 2
     - A model that sums bit weights cannot show the offset's code-dependent gain, so linearity passes on a circuit that misses it.
     - serious
     - model/dac10_model.va is the resistor network, with separate summing and return nodes and the op-amp as gain, output resistance and offset, all from block simulations at the corner and sample.
     - ``test_offset_meets_the_code_dependent_noise_gain`` (3 mV gives 1, 1.083, 1.206 and 1.125 times 3 mV at codes 0, 1, 127 and 128, within 1 uV). ``sim agreement tt``: 0.0016 LSB over two samples.
   * - 3
     - The offset term biases the measured leg weights, so every leg is moved four steps at 1 mV.
     - serious
     - The trim takes Vos from code 0 and removes Vos (1 + Rf Gout) with the ratio model's Gout before the ratios are formed. The seven codes are chosen together, a code at a range end is reported and a non-finite output fails.
     - ``test_picker_keeps_the_nominal_code_on_an_ideal_ladder_with_offset`` (+-1 and +-3 mV), ``test_picker_corrects_a_leg_with_the_right_sign`` (0.3 % high and low), ``test_nan_output_fails``.
   * - 4
     - A short trim section gives too little range and too coarse a step.
     - serious
     - Section of 4.65 kOhm with trim legs of 264, 132, 66 and 33 kOhm, nominal code 7.
     - Bench trim_leg with own rows trim_range_up, trim_range_down (at least 0.5 %) and trim_step (at most 0.1 %). At tt +0.592 / -0.537 % with a largest step of 0.093 %. Over all five corners the smallest range is 0.525 % (ff_hot) and the largest step 0.096 % (ss_cold).
   * - 5
     - Trim switches in the feedback copies would sit on the output node and lose drive above 1.7 V.
     - serious
     - The eight feedback copies are wired at the nominal trim code with no trim switch, and carry their one switch at the summing-node end.
     - Row ramp, ``sim ramp tt``: 0.0165 LSB INL over all 1024 codes.
   * - 6
     - The feedback network's pole costs phase margin at code zero.
     - serious
     - Units of W = 1.41 um, and a 30 x 30 um MIM capacitor across Rf.
     - Rows phase_margin_zero and phase_margin_full at every corner. The extracted wiring adds about 0.2 pF to the summing node, which takes the lowest margin at code zero from 73.3 degrees on the schematic to 68.5 degrees (ff_hot, CI run of commit 4c10bb6).
   * - 7
     - The return path was neither budgeted nor modelled; 10 Ohm on vret gives 0.19 LSB at code 43.
     - serious
     - The bench drives vret through 1 Ohm, and the model and the trim carry the return resistance (the drop meets Gout - code/128).
     - ``test_return_resistance_moves_inl_as_the_ratio_model_says`` (0.19 LSB at code 43 with 10 Ohm). ``sim agreement tt --at return_resistance=R``: model and transistors agree within 0.0016 LSB with 1 mOhm and with 1 Ohm, and within 0.0018 LSB with 10 Ohm, where the trimmed INL of sample 1 rises from 0.146 to 0.289 LSB on both.
   * - 8
     - The trim search can run at the corner's temperature and supply instead of 27 C and 3.3 V.
     - serious
     - The trim deck places ``.temp 27`` and ``.param vdd=3.3`` after the header and reads the analysis temperature and the supply back from its own log, failing on a mismatch.
     - ``tests/test_benches.py::test_trim_log_at_a_corner_is_refused`` (a log at -40 C, at 3.0 V, and at both, must fail). The linearity bench prints trim_temperature_c = 27 and trim_supply_v = 3.3 at every corner.
   * - 9
     - The 1.8 V register logic cannot drive the 3.3 V decoder and trim pins.
     - serious
     - A level shifter per code and trim pin (circuits/level_shifter.spice, 38 in dac10) from dvdd to vdd, with the register logic on dvdd.
     - Every bench drives the code and trim pins at dvdd through 1 kOhm with 5 ns edges, the decoder bench through shifters. The whole bench loads codes and a trim from the registers on the kit's cells at every corner (rows whole_code, whole_reset and whole_loads).

Minor findings
--------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Case
     - Fix
     - Covered by
   * - Plain complementary drivers leave both switches of a pair off during an edge.
     - Each pair is driven by a cross-coupled pair of gates, so the turning-on gate rises before the other falls (make before break).
     - The transfer bench prints the lowest leg-foot voltage across 511 to 512, 1.344 V at ff_cold against vret = 1.4 V for a few nanoseconds (CI run of commit f775889). The transfer row holds at every corner.
   * - The transfer bench missed the carries 383/384, 639/640 and 895/896.
     - They are stepped with the other major carries.
     - Row transfer at every corner.
   * - An inductor between out and Rf would hide the load.
     - The DC loop closes through an inductor between the summing node and the inverting input.
     - benches/opamp_dc.sp.
   * - The op-amp's gain changes with the code-dependent load.
     - opamp_dc prints the gain at codes 0, 512 and 1023. The model's op-amp gain is fitted to the loaded operating points at those codes, and its output resistance is held at 1 mOhm because a three-way fit is ill-conditioned (doc/notes/extract-opamp-fit.md).
     - Row opamp_gain, lowest 77.8 dB at full scale at ff_hot. Agreement at tt.
   * - Choosing each leg's code alone leaves up to 0.22 LSB at midscale.
     - The codes are chosen together, starting from each leg's own nearest code (doc/notes/trim-picker-start.md).
     - Linearity rows at every corner, trimmed INL at most 0.203 LSB (ff_cold).
   * - Settling must take the later of the last crossings of the two band edges.
     - The settling post script takes the last sample outside the band on either side, and fails if the response ends outside it.
     - ``tests/test_waveform_loop.py`` (ringing in both directions, a response ending outside the band).
   * - A deep n-well on vdd would be forward-biased by a vret that rises first.
     - The switches' isolated p-well and deep n-well are both tied to vret.
     - Drawn in layout/dac_core.tcl, with both wells strapped to vret on metal. LVS of the drawn core (``signoff run signoff/dac_core.toml``) sees the switches' body on vret.
   * - Slewing takes 0.2 to 0.3 us.
     - Settling is budgeted at about 1 us.
     - Row settling, 0.35 to 0.63 us over the corners (ss_hot slowest).

Held without change
-------------------

Supply current is 239 uA at tt against 500 uA (``sim supply tt``). The op-amp gain is at least 77.8 dB against 72 dB. The whole CI run took 24 minutes before the level shifters and the register logic (commit 4c10bb6, 8 cores) and 32 minutes with them (commit f775889), against the review's estimate that the shifters would roughly double it. The README gives the split.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 33 33

   * - No.
     - Case
     - Fix
     - Covered by
   * - 1
     - Every linearity figure is taken from the circuit's own end points, so a wrong full scale (nine feedback copies give 2.288 V at code 1023) passes every row.
     - The transfer bench compares code 0 with vcm and code 1023 with vcm + 1023/1024 V.
     - Own rows zero_scale and full_scale, within +-5 mV at every corner. Zero-scale error is -0.03 to -0.13 mV and full-scale error -1.02 to -1.70 mV (``sim transfer`` at each corner). Nine copies would be 111 mV low.
   * - 2
     - An NMOS pair in an isolated p-well recovers only about 30 mV of tail headroom at ss_cold and 3.0 V.
     - The op-amp uses a PMOS pair whose n-well sits on the tail, sized at 1000 um2 a device for the offset.
     - opamp_dc prints the saturation margin (Vds less Vdsat) of the tail, the pair and the cascodes, under the own row opamp_headroom (at least 0.1 V). The least is 0.168 V on the input pair at ss_hot, and 0.216 V on the tail at ss_cold (the CI run of commit 07474a4).

Review of the landed circuits
-----------------------------

These cases come from a reading of the landed netlists, decks and waveforms with a few runs. Figures marked extracted are on the drawn ladder core, with the op-amp and decoder on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 4 30 33 33

   * - No.
     - Case
     - Fix
     - Covered by
   * - 1
     - The 20 fixed seeds of the locked rows hide the offset tail. Every one of them holds the offset under 0.76 mV against a sigma near 0.6 mV.
     - Own rows inl_trimmed_60 and dnl_trimmed_60 at tt over 60 samples, and the stretch row offset_60, which prints each sample's offset magnitude from the model extraction beside its INL. The locked rows stay at 20 samples.
     - Rows inl_trimmed_60 and dnl_trimmed_60 in the CI run of commit 4c10bb6 (model on the extracted core): trimmed INL at most 0.320 LSB and DNL at most 0.192 LSB. The largest offset of the 60 samples is 1.868 mV, at sample 40, which also gives the worst INL. The 20 locked samples give at most 0.278 LSB over the five corners.
   * - 2
     - The trim and the model ignored vcm - vret, so vcm 1 mV above vret raised the model-to-transistor error to 0.164 LSB.
     - The trim takes the offset as the output at code 0 less vret. The model carries vcm and vret as separate pins, and ``--at vcm_offset`` now reaches the command benches, the model deck and the model extraction.
     - ``tests/test_model.py`` (known answers of the offset against vret). With vcm 1 mV above vret, ``sim agreement tt`` gives 0.0017 LSB and ``sim linearity tt`` at most 0.462 LSB over 60 samples (extracted, commit 2d11adc).
   * - 3
     - The combined models give a res_high_po_1p41 unit only its area capacitance (26 fF), against 47 fF with the perimeter in the kit's own device model.
     - The extraction gives the resistor body no capacitance either, so the perimeter part is missing from every run. ``make perimeter`` adds 10.5 fF at each end of every unit to the extracted stability run at ff_hot.
     - ``make perimeter`` (commit ae5216a, extracted): the phase margin at code zero falls from 68.5 to 66.9 degrees and at full scale from 79.2 to 77.0 degrees, against 55.
   * - 4
     - The feedback capacitor's bottom plate (metal3) sat on the summing node.
     - The capacitor is turned round (``xcf sum out``), so the op-amp drives the bottom plate.
     - LVS of the drawn core, in which the MIM's second terminal is on out (``signoff run signoff/dac_core.toml``).

Review of the plan's additions
------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 33 33

   * - No.
     - Case
     - Fix
     - Covered by
   * - 1
     - The model extraction read each branch current by device name, which the extracted netlist does not keep.
     - layout/dac_core.tcl labels every net that a bench or the extraction probes, and dac/extract.py finds each resistor by the two nets it joins in the netlist being simulated, with its orientation. A branch joined by no resistor, or by more than one, fails.
     - ``tests/test_extract.py``, including ``test_every_branch_resolves_on_the_extracted_core`` on build/extracted/dac_core.spice. Linearity and agreement at every corner in CI (extracted).
   * - 2
     - The level shifter's hard case (dvdd 1.62 V against vdd 3.6 V at ss and -40 C) lies on no locked corner.
     - A shifter bench that sets vdd to 3.6 V at every corner, loaded by a decoder input and the largest trim switch gate, which lowers dvdd in 10 mV steps until an edge fails.
     - Row level_shifter_dvdd_min (at most 1.45 V) at every corner in CI. The bench sets vdd with ``alterparam`` inside its control section, because signoff's corner cards follow the deck, and prints the supply it used. Outside CI the kit's fs and sf corners at -40 C gave 1.24 V and 1.01 V (doc/notes/level-shifter-bench.md).
   * - 3
     - A binary-leg fault written as one dropped unit crashes the model extraction instead of moving its DNL.
     - The fault draws both units of bit 6 at half length (86.25 um) and keeps every name and net.
     - ``[[fault]]`` tests/faults/binary_leg_half_length.patch, which must fail dnl_trimmed_60 (60 samples at tt). It gave 47.3 to 48.0 LSB of DNL in all 60 samples (CI run of commit f775889), and 47.0 to 48.3 LSB in all 100 runs of dnl_trimmed (commit 503781d).
   * - 4
     - Bus resistance was guarded by a hand count only, and a narrow metal1 bus would hide several ohms on vret.
     - The layout script computes the resistance of the sum and vret buses from their drawn widths and lengths, from the farthest switch to the port, and fails the build above 0.5 Ohm.
     - ``make layout`` prints 0.352 Ohm for sum (metal3, 18 um wide) and 0.350 Ohm for vret (metal3, 10 um wide). Vias are not counted. ``tests/test_layout.py`` checks the printed lines.
   * - 5
     - A floating deep n-well passes DRC and LVS.
     - The deep n-well's ring and the isolated p-well's guard rings are strapped to vret on metal. The layout build fails on the generators' "must be at least" message.
     - ``tests/test_layout.py`` fails on any extracted net whose name ends in ``dw`` and on a missing extraction.

The register-logic cases of this review are covered as follows. Power-up in either supply order is run by the level-shifter bench, which ramps each supply first in turn and finds no static path and an output that ends low (doc/notes/level-shifter-bench.md). The whole circuit under its logic is the whole bench, with rst_n low from t = 0. It simulates the flow's synthesised netlist of dac_registers on the kit's cells (84 cells) with the DAC and its 38 shifters on transistors, and it runs in less time a corner than the review's estimate of 6 to 9 minutes (the README gives the time). The reset test of the register logic in Icarus fails on any unknown output, and the planted fault tests/faults/register_reset.patch (leg 4's trim without its reset) must fail it.

The layout fault of the plan, a unit wired into the neighbouring leg, is the ``[[fault]]`` tests/faults/layout_unit_wrong_leg.patch of signoff/dac_core.toml, which LVS must catch. The compensation slip is the ``[[fault]]`` tests/faults/compensation_slip.patch of signoff/dac.toml. It leaves out the nulling resistor, which gave a phase margin of 39.3 degrees at code zero at ff_hot on the schematic. Halving the Miller capacitor gave 51.0 degrees there, also below 55, but with less room. A slip that returned the Miller network to the mirror node made the loop oscillate while the phase-margin measurement still printed 342 degrees. The measurement now refuses a loop whose phase leads before the crossing (doc/notes/stability-rising-phase.md).

Before the corners were taken as closed, the shortest bench of each block ran once at the crossings that the locked corners leave out (slow devices at 3.6 V and -40 C, fast devices at 3.0 V and 125 C, and the passives moved against the devices). The rows of the six benches that ran there (opamp_dc, stability, settling, decoder, trim_leg and transfer) are met on the extracted core (``make crossings``, doc/crossings.md). The other benches did not run at those corners. The lowest figures are the op-amp gain, 76.8 dB, and the phase margin at code zero, 68.3 degrees, both with fast devices at 125 C and 3.0 V.

Review of the signed-off main and held-out runs
-----------------------------------------------

These cases come from a reading of the signed-off circuits, layout, extracted netlist and benches, with single runs at one corner. The two cases of the review of the plan beyond the specification that the integration work answers are rows B2 and B4. Cases 4 (no defined state without dvdd, and no power-down) and 7 (the layout's area and one-dimensional centroid) are still open and have no row yet.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 31 31

   * - No.
     - Case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The whole-circuit bench's pass rested on the time step. At fs, -40 C, vdd 3.6 V, dvdd 1.98 V it loaded no code (code error 1021.9 LSB, 62 load errors), and one dfrtp_1 alone missed a 10 ns clock pulse there and at sf, 125 C, with gear at the default maximum step.
     - serious
     - The kit's latch nodes hold a few fC, below the step control's charge floor, so nothing but the maximum step and the breakpoints bounds a step across a clock edge (doc/notes/whole-flop-time-step.md). The clock source of the whole bench carries a breakpoint every 0.5 ns from each clock edge to 2 ns past it. The own bench whole_step loads the same codes and trims into the registers and shifters alone, at the bench's step bounds and with both divided by ten, and its row counts the outputs that differ (at most 0).
     - Row whole_step at every corner (README results table). ``make crossings`` on commit 0bd4fc9 (doc/crossings.md): at fs_cold and sf_hot the whole bench loaded every code and trim (whole_code 0.0327 and 0.0257 LSB, no wrong output) and whole_step found no difference.
   * - 2
     - Supply rejection was unmeasured. At tt, code 512, on the extracted core it was 39 dB at 1 MHz, because every conducting switch coupled its gate, held at vdd, into the summing node.
     - minor
     - The own bench supply_rejection runs AC from vdd to out at codes 0, 512 and 1023. The drivers' high level and the always-on gates come from the gate rail vgate (132 kOhm of res_high_po into 20 pF of MIM), and a vret track shields the sum bus in the layout (doc/notes/supply-rejection-gate-rail.md).
     - Rows supply_rejection (at least 26 dB) and supply_rejection_12bit (goal 38 dB) at every corner, and gate_rail_droop reported (README results table). Before the rail the worst figures to 1 MHz were 36.8 to 37.9 dB, with it 39.4 to 45.4 dB (the note's runs on commits 77cc522 and 242d8e0).
   * - 3
     - Code changes were judged only from 0 to 512. At ss_hot a first run showed about 650 pV s at 511 to 512, the summing node 0.63 V off vcm on full-scale steps and 0.957 us to settle rising from 0 to 1023.
     - minor
     - The own bench steps runs the four steps into 10 pF and prints each one's settling, glitch impulse, peak excursion and the summing node's excursion. The rail inverters' pull-ups were halved, so that a rising code rail lags a falling one, and so was the drivers' sum-side pull-up, so that a short runt on a decoder output cannot lift a sum gate (doc/notes/steps-carry-glitch.md). The worst carry glitch fell from 294 pV s (ff_hot) to 150 pV s (ss_hot). The goal of 100 pV s is still missed, because the level shifters pass a rising bit early at ff_hot and a falling one early at ss_hot, and it stays in signoff/pending.
     - Rows settling_full_rise, settling_full_fall, settling_carry_rise and settling_carry_fall (at most 2 us) and the goal row glitch_carry (100 pV s) at every corner (README results table). The note's runs of ``sim steps`` at the five corners on commit 3360bec and with the fix, which also reran decoder, settling and supply_rejection at every corner (the lowest pair crossing fell from 2.641 to 2.525 V at ss_hot, against 2.4 V).
   * - 5
     - Output noise was unmeasured.
     - minor
     - The own bench noise runs .noise at codes 0, 512 and 1023 and prints the density at 1 kHz and 100 kHz, the integral from 1 Hz to 1 MHz and each device group's share.
     - Rows noise_integral (at most 244 uV rms) and noise_integral_stretch (61 uV rms) at every corner (README results table). At tt the integral was 17.4, 23.4 and 30.5 uV rms at codes 0, 512 and 1023, the op-amp 42 to 64 % of it and the feedback resistor most of the rest (``sim noise tt`` on commit e1066aa, extracted core).
   * - 6
     - The port table gave no source impedance, while each 10 Ohm on vref moves full scale by about 1 LSB and 10 Ohm on vret had raised trimmed INL from 0.146 to 0.289 LSB.
     - minor
     - The fixture gives vref's source resistance a parameter, and the port tables of the README and the datasheet carry the limits: vref at most 10 Ohm, vret at most 1 Ohm with its wiring, vcm within +-3 mV of vret.
     - Runs at tt on commit 1dbc279 (extracted core), in the datasheet under Ports: ``sim transfer tt --at reference_resistance=0.001,10,20,50`` (full-scale error -0.29 to -4.99 mV) and ``sim linearity tt --samples 4`` with ``--at return_resistance=0.001,1,2,5`` (worst trimmed INL 0.177 to 0.236 LSB) and ``--at vcm_offset=-3m,-1m,1m,3m`` (0.225 to 0.638 LSB).
   * - 8
     - Documents named no run for some figures, claimed the crossings for every row where six benches ran, and carried shifter figures from an uncommitted configuration. A check of the generated netlists could not fail, ``make`` rewrote a committed curve, trim_step was blind to a step of the wrong sign, and the slow library was timed at 100 C only.
     - minor
     - The README's results table is written by doc/results_table.py from the run's reports. Each note names the run that showed its failure, or says that it was not kept. The crossings are claimed for the benches that ran there. The build no longer rewrites the generated files, which a test compares with a fresh generation made apart. ``make`` draws its curve into build/, and ``make curves`` redraws the committed ones with the run's name in their titles, the layout plot included. trim_step takes each step's magnitude, and the own row trim_wrong_steps counts steps that fail to lower the leg. The flow times the slow library at -40 C beside 100 C, and each slow logic row takes the worse of the two. The shifter's fs and sf figures come from the corners fs_cold and sf_hot of benches/crossings.toml. requirements.txt pins every version.
     - ``tests/test_results_table.py``, ``tests/test_benches.py::test_generated_netlists_are_current``, ``tests/test_logic_flow.py``, and ``make crossings`` (doc/crossings.md). With trim bits 0 and 3 swapped in the trim_leg deck, ``sim trim_leg tt`` printed trim_wrong_steps = 7 and a step of 0.98 %, both rows failing (a scratch edit, not kept).
   * - B2
     - The 12-bit supply-rejection goal of 38 dB fails at full scale, and a shield alone cannot fix it, since about 210 fF of switch gates couple vdd into the summing node at code 4095.
     - serious
     - The gate rail of row 2 takes the gates off vdd. With it the op-amp's own supply path sets the floor (39.8 dB at ss_hot, code 1023, in a debugging deck), so more margin must come from the op-amp.
     - Row supply_rejection_12bit at every corner on the 10-bit product (README results table). The 12-bit product has no bench yet.
   * - B4
     - The kit gives a fully-on g5v0d10v5 negative or low channel thermal noise, so a noise row could pass falsely.
     - serious
     - The noise bench gives every device in triode the channel noise 4kT gds by hand (a resistor of 1/gds in parallel with a noiseless one of -1/gds) and leaves the kit's term out (doc/notes/noise-switch-kit.md). It fails when a group's share is negative or not finite, or when the groups do not add up to the simulator's total.
     - The bench's known answers at every corner: one res_high_po unit against 4kTR (1.0000 at tt) and one on-switch at its leg current against 4kT Re(Z) (1.151 by hand against 0.511 from the kit at tt, ``sim noise tt`` on commit e1066aa, extracted core). tests/test_noise.py checks the measurement code with known spectra.

Offset trim and first-stage gain: the plan
------------------------------------------

The op-amp is shared by the 10-bit and 12-bit products. It gains an offset trim, found by the trim search at 27 C and 3.3 V and held at every corner, and a first stage with enough gain for 84 dB at every corner with the ladder and Rf as load. This is the scheme as it was put to review. The review's findings follow it in their own table.

Offset trim. A second, smaller PMOS pair (the trim pair) shares the first stage's load with the main pair. Its devices are an eighth of a main device (50/2.5 um in two fingers) on an eighth of the tail current (5 uA from pbias), so both pairs run at the same current density and the ratio of their gm is fixed by geometry. The trim pair's drains join the main pair's drains below the PMOS cascodes, where the nodes are low in impedance. Its gates take two taps of a res_high_po string that runs from vret to vref and carries about 2 uA. The string is 56 equal units of about 450 Ohm above a bottom resistor that sets the current, so each unit drops delta = (vret - vref) R_unit / R_string, about 0.9 mV, a ratio of resistors times the 1 V between the two reference pins. One gate takes a coarse tap (units 0, 8, ..., 56 below vret, chosen by offset[5:3]) and the other a fine tap (units 24 to 31, chosen by offset[2:0]), so the trim pair sees (code - 32) delta across its gates for code 0 to 63, and zero at the reset code 32. Each tap is picked by a binary tree of NMOS switches (14 a tree) whose gates come from the six offset shifters and six inverters. The switches carry no DC current, so their on-resistance and its drift do not enter the correction.

Referred to the input, the correction is (gm_trim / gm_main) (code - 32) delta, about 0.11 mV a step and -3.6 to +3.5 mV over the codes. Neither factor drifts with temperature to first order: delta is a resistor ratio times vret - vref, and the gm ratio is a ratio of two pairs of one device type at one current density. The main pair's gm changes by about 24 % between -40 and 125 C (gm/Id from 18.7 to 13.2 per volt), which is why a fixed current injected into the load would drift, while here the injected current scales with the trim pair's own gm. What does drift is the trim pair's large-signal compression. At the ends of the range it sees about 28 mV across its gates, which compresses its current by about 1.7 % at tt, 2.3 % at ss_cold and 1.1 % at ff_hot (tanh of the gate voltage over twice the pair's Id/gm). That moves a full-range correction by about 20 uV over temperature, and the 1.9 mV corrections that the 60 samples need by about 8 uV. The trim pair's own mismatch adds about 0.19 mV of offset sigma (an eighth of the area gives sqrt(8) times the main pair's 0.54 mV, divided by 8), which the trim removes with the rest.

The trim search sweeps the offset code over all 64 values at code 0 in the trim deck, takes V(0) - V(vret) at each, and picks the code that brings it nearest zero. The leg weights are measured in the same run at code 32, with that code's offset removed through the ratio model as before, and the leg codes are picked against the offset that the chosen code leaves, so the leg codes and the offset code are found together in one run at 27 C and 3.3 V. The model carries the offset code as an instance parameter, with the step per code and the offset at the chosen code taken from the model extraction at the corner. The register logic gains a 6-bit offset register with its own load, reset to 32, and six more level shifters take it to vdd.

First-stage gain. Today the first stage is a PMOS pair with PMOS cascodes into a plain NMOS mirror (24/8 um). At ff_hot and full scale its output resistance is set by the output-side load at 2.6 MOhm (0.39 uS, with 0.44 V above its vdsat of 0.38 V), against about 69 MOhm looking into the PMOS cascode, so the first stage gives 57 dB, the loaded output stage 22 dB, and the total is 77.8 dB (``sim opamp_dc ff_hot``, operating point of the full-scale copy). The output stage cannot give more: gm2 meets a 20 kOhm load, so doubling its current buys under 6 dB and the locked 500 uA row stops a larger one. So the NMOS mirror becomes a self-biased wide-swing cascode mirror. A resistor of about 20 kOhm in the diode side, carrying that side's 20 uA, sets the cascode gates about 0.4 V above the load gates, which holds both loads about 0.4 V above their sources at equal drain voltages. The loads shorten to about 24/4 um, which lowers their vdsat to about 0.27 V at ff_hot and halves the mirror node's capacitance, since the trim now removes the offset that their length used to hold down. Looking into the NMOS cascode then gives tens of MOhm, and the first stage about 80 dB at ff_hot, for about 100 dB in all. No bias current is added, so the supply current rises only by the trim pair's 5 uA, to about 245 uA at tt against our 250 uA.

Headroom. The first-stage output sits at the output NMOS's gate voltage, lowest at ff_hot (0.82 V at full scale). Under it the cascode needs its own vdsat and the load about 0.4 V, so the margin is about 0.15 V there. At ss_cold and 3.0 V the tail sits at 2.61 V with 0.39 V to vdd against a vdsat of 0.17 V, and the mirror's diode side rises from 1.19 V to about 1.6 V, under the PMOS cascodes' sources at about 2.26 V. The opamp_headroom row adds the new devices.

Stability. The Miller capacitor and the nulling resistor stay, so the unity-gain frequency (gm_main over Cc) stays near 3 MHz at ss_hot. The dominant pole moves down with the first stage's higher resistance, which changes nothing above it. The cascode mirror adds the node at the cascode gates, driven through the 20 kOhm resistor, and shorter loads move the mirror pole up, so the mirror's pole-zero pair is expected to cost no more than today's. The trim pair adds about 0.1 pF to the pair's drains, which sit at about 1/gm of the cascodes. Both phase margins are checked at every corner, at code 0 and full scale.

Rows, all our own in signoff/dac.toml: the trimmed offset from the model extraction at most 0.25 mV at every corner over 20 samples and at tt over 60; the offset trim's range (at least 3 mV either way of code 32) and largest step (at most 0.15 mV) from a block bench at every corner; the op-amp gain at least 84 dB beside the locked 72 dB; and the stretch row of trimmed INL over the 60 samples at tt at most 0.25 LSB.

Review of the offset-trim and gain plan
---------------------------------------

One reviewer who had no part in the plan read the specification, the architecture and the plan above, and ran the op-amp alone in a deck of their own at the five corners (feedback and ladder as 10 kOhm resistors, 1.3 pF on the summing node, 10 pF load, the kit's mismatch model). By the time of those runs the netlist already carried the scheme, so some cases are on the netlist rather than the plan.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 29 29

   * - No.
     - Case
     - Severity
     - Fix
     - Covered by
   * - T1
     - The tap string runs from vret to vref and nothing opens it, so it would keep drawing about 1 uA from each pin in a power-down whose vret and vref currents must each stay under 1 uA (1.16 uA at ff and -40 C).
     - serious
     - The string's foot hangs on the ladder side of the vref series switch (vref_ladder), so power-down stops its current with the ladder's. Its 0.3 mV across the switch costs delta about 0.03 %.
     - Rows power_down_vref_dvdd_on, power_down_vret_dvdd_on and the same with dvdd down (README results table).
   * - T2
     - The first netlist's string (1p41 units at l = 3.9 um, 1178 Ohm each) gave delta = 1.166 mV and, with a gm ratio of 0.129 rather than 1/8, a step of 0.151 mV at ss and -40 C with no mismatch, and up to 0.166 mV over 60 samples.
     - serious
     - String units of res_high_po_2p85 at l = 6.5 um (about 0.9 kOhm) over four 0p35 foot units of l = 236 um, about 1 uA (doc/notes/offset-trim-drift.md).
     - Rows offset_trim_up, offset_trim_down, offset_trim_step and offset_trim_wrong_steps at every corner. ``sim offset_trim`` at the five corners gives 0.108 to 0.116 mV a step and at least 3.34 mV either way.
   * - T3
     - delta drifts, because each res_high_po has a head resistance with no temperature coefficient, about half of a short unit and none of the long foot. The plan's 450 Ohm unit gives -2.7 % from 27 to 125 C, 126 uV on a full-range correction, against the plan's 20 uV.
     - minor
     - Wide units, whose head is about 12 % of each. The plan's claim that delta holds over temperature is replaced by the measured drift.
     - ``sim offset_trim tt --samples 60 --at temp=-40,27,125``: the mean span moves 0.4 % from 27 to 125 C, and the trimmed offset changes by at most 0.076 mV, as much as the untrimmed one does (doc/notes/offset-trim-drift.md). Rows offset_trimmed and offset_trimmed_60.

The reviewer checked and found to hold: every device at least 0.17 V out of triode at ss, -40 C, 3.0 V and at ff, 125 C, 3.6 V, full scale (first-stage output 0.827 V); a gain of 95.8 dB at ff, 125 C against 78.6 dB for the old op-amp in the same load; phase margins at least the old op-amp's at every corner and both codes, the least 71.9 degrees; a trim range of at least 3.25 mV either way over 20 samples; a worst trimmed offset of 0.135 mV over 60 samples at tt; an untrimmed offset sigma of 0.69 mV; the trim pair's current density and its own 0.19 mV of offset sigma; and 244 uA of supply current at tt and full scale. Noise, slewing, settling and start-up were not checked by the reviewer, and are covered by the noise, steps and settling rows.

Three details were built differently from the plan. The tree switches are PMOS in an n-well tied to vret, where the taps leave them no body effect, rather than NMOS with their body on vss. The string carries about 1 uA rather than 2 uA. And the trim deck measures the offset at every ninth code (0, 9, ..., 63) and then at every code of the group in which it changes sign, 18 codes rather than 64. The offset falls by one string unit times the gm ratio at each code, so it is monotonic and the nearest code lies in that group. On the nominal run and two samples at tt the search picked the same codes as with all 64, and the trim deck took 11.8 s rather than 21.8 s (``sim linearity tt --samples 2``).

Review of the integration work
------------------------------

These cases come from a reading of the integration work (the gate rail, the drivers' change and the steps, noise, supply-rejection and step-guard benches) with two runs at tt, and from the logs of the CI run of commit 36c91cd. Cases 1 and 2 are faults of the power-down, which the power modes answer. Only the datasheet's power-up sentence, which they showed to be wrong, is answered here, as row I1.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 29 29

   * - No.
     - Case
     - Severity
     - Fix
     - Covered by
   * - I1
     - The datasheet said that out sits between about 1.4 and 2.4 V until both supplies are up. With vdd absent and the references up, out sits at 0.70 V while vret feeds the leg feet, and a 10 us vdd ramp swings out from 0.70 to 1.74 V and back before it settles.
     - minor
     - The datasheet gives the power-up deck's figures at tt: 0.70 V and 46.9 uA from vret with vdd at 0 V, and on the 10 us ramp a peak of 1.74 V at 7.0 us, a low of 0.69 V and settling within 0.5 LSB at 10.1 us. The power-down that stops this current is open with the power modes.
     - benches/power_up.sp with its post script and tests/test_power_up.py, run by hand: ``signoff sim benches/power_up.toml power_up --corner tt`` on commit 0484413.
   * - I3
     - The glitch figure counted the ideal one-LSB step. A clean first-order step through the loop (time constant about 55 ns) read about 54 pV s in the 1 us window, which also took as final a value 0.011 to 0.015 LSB short of the settled output, while the gate rail's recovery adds about 100 pV s over 10 us.
     - minor
     - The glitch is the carry step's area less that of a one-LSB reference step in the same direction that moves bit 0 alone (512 to 513 rising, 513 to 512 falling), each against the output at the end of a 10 us hold. The area after the first microsecond is printed apart as the rail's recovery, in the own row gate_rail_recovery (doc/notes/steps-carry-glitch.md).
     - ``tests/test_steps.py::test_first_order_steps_read_no_glitch_either_way``, ``test_planted_runts_read_their_area_with_sign_and_the_larger_counts``, ``test_runt_on_the_reference_counts_against_the_carry`` and ``test_rail_tail_of_each_carry_and_the_larger``. The goal row glitch_carry at every corner (README results table) stays in signoff/pending.
   * - I4
     - In the CI run of commit 36c91cd, 39 of the 141 linearity runs fell back to a transient operating point in their trim or extraction deck after gmin and source stepping failed, and took 76 s on average against 29 s. The fallback is not a DC solution. It put every later output of tt sample 7's trim deck 6.5 uV high, and that sample's trimmed INL is 0.2435 LSB, not the 0.2865 LSB reported.
     - serious
     - Every DC deck of the whole DAC runs KLU with a junction gmin of 1e-11 S, which lets the decoder's floating PMOS stack nodes settle, and starts out at the level of its first code. dac/spice.py fails any run whose log shows a transient operating point, and the trim deck reads the supplies from its sweep's first point rather than from a separate operating point (doc/notes/ci-time.md).
     - ``tests/test_benches.py::test_run_fails_on_a_transient_operating_point`` and ``test_dc_decks_carry_the_convergence_aids_and_start_out_at_the_first_code``. ``sim linearity`` at the five corners with 20 samples on commit a70d500 logged no transient operating point in 105 runs (doc/notes/ci-time.md), and the linearity rows of every CI run since rest on such decks.
   * - N1
     - The 84 dB for the 12-bit mode must come from the first stage. The output stage's gain is gm2 against the 20 kOhm load, so doubling its current buys under 6 dB, and 2.5 times its current would break the 500 uA row.
     - serious
     - The first stage's NMOS mirror became a self-biased wide-swing cascode mirror (the plan above), with no added bias current.
     - Own row opamp_gain_84 beside the locked opamp_gain at every corner, opamp_headroom with the new devices at ss_cold and 3.0 V, and supply_rejection (README results table).

Power modes: the earlier reviews' findings
------------------------------------------

The reviews of the plan beyond the specification, of the integration work and of the corrected power-mode plan showed these faults of the power-down before it was built. Each row gives what was built for it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 29 29

   * - No.
     - Case
     - Severity
     - Fix
     - Covered by
   * - M1
     - The pd pin had no valid driver while dvdd is absent, so pd floated or came from a random shifter (plan beyond the specification, 5).
     - serious
     - A weak internal pull-up on pd with 3.2 pF to vdd, a dvdd-present term on vdd that enters the same power-down, and shifters forced to their reset values.
     - Rows power_dvdd_threshold, power_pd_pullup, forced_power_up, and power_on_* with pd open.
   * - M2
     - Collapsing the gate rail made wake-up and power-up slow and wild: out at 3.3 V for 4 us and the summing node at 0.87 V at tt (integration work, 1).
     - serious
     - The rail is never collapsed. Power-down forces the code, cuts the bias and parks out, and the rail's capacitor stays charged. A power-on hold keeps the power-down state until the rail is up.
     - Rows power_wake_lowest, power_wake_full, power_wake_mid, power_wake_rail_min and power_on_*.
   * - M3
     - Opening every switch in power-down forward-biases each leg foot into the vret p-well, 36.5 uA from vret at tt (integration work, 2).
     - serious
     - The return-side switches and the termination stay closed and one series switch at the vref pin stops the ladder's current.
     - Rows power_entry_lowest and power_down_vref_* and power_down_vret_* with dvdd up and down.
   * - M4
     - A wake-up released all at once drives the summing node onto its junctions for about 0.5 us (corrected power-mode plan, 1).
     - serious
     - Sequenced entry and wake-up: code 0 first and the rest about 2 us later, the bias and series switch back with out parked at code 0, out unparked at least 1 us later, then the code.
     - Rows power_wake_lowest, power_wake_unpark, power_pulse_release and power_pulse_unsafe.
   * - M5
     - Blocking the shifters' pull-downs forces nothing (corrected power-mode plan, 2).
     - serious
     - Two shifter cells with a forcing NMOS on set or set_n by reset value and a series NMOS under each pull-down.
     - Rows forced_power_up and forced_pd_entry, 5 mismatch samples at every corner.
   * - M6
     - A rail-ready test against vdd is always true on a normal ramp (corrected power-mode plan, 3).
     - serious
     - The hold senses the rail less vret with a replica unit switch in the vret p-well at about 100 nA, into a Schmitt trigger. The replica's gate takes a copy of the rail with the rail's time constant, unloaded, since the loaded rail closed a loop through the DAC that its operating points could not solve (doc/notes/power-control-first-cut.md).
     - Row power_hold_rail and the power_on rows.
   * - M7
     - The series switch's gate on the gate rail would pull the rail down to about 2.33 V at each wake-up at ss_cold (corrected power-mode plan, 4).
     - serious
     - Its gate comes from vdd through the power control, its body is on vss, and it is 800 um wide (2.1 to 4.7 Ohm over the corners).
     - Rows power_wake_rail_min and power_series_resistance.
   * - M8
     - Smaller: the falling carry's reference must fall too; pulling pbias alone leaves 10 uA from vdd; pd from dvdd logic cannot work while dvdd is down.
     - minor
     - The falling reference step (513 to 512) in the steps bench; ibias is held at vss as well; the datasheet asks for a vdd-level or open-drain driver.
     - Row glitch_carry (pending), rows power_down_vdd_*, and doc/datasheet.md, Power modes.

Power modes: the plan
---------------------

This is the power-mode scheme as it was put to review, worked node by node. Its review follows in its own table.

The DAC gains a vdd-level pin pd. A long-channel PMOS stack from vdd holds pd high when nothing drives it, and costs at most 1 uA when pd is held low. The DAC is powered down whenever off = pd or absent or hold is high, where absent is a dvdd-present detector on vdd and hold is the power-on hold. All of the power-mode logic sits on vdd, in one new block (power_control), and is static CMOS of g5v0d10v5 devices.

Signals of power_control. Each of them is low when every node of the block is at 0 V, and each signal whose low state is unsafe is made from the others so that a short glitch on off cannot assert it.

.. list-table::
   :header-rows: 1
   :widths: 14 46 40

   * - Signal
     - Made by
     - Drives
   * - absent
     - a ratioed inverter on vdd (NMOS gated by dvdd, long PMOS load of about 0.1 uA), then an inverter. It switches at dvdd of about 1.2 V, and draws nothing while dvdd is down.
     - off
   * - hold
     - a replica of one unit ladder switch (0.5/0.5 um) in the vret p-well, gate on vgate and source on vret, fed about 100 nA from a long PMOS, into a Schmitt trigger. It is high while vgate - vret is below the threshold of a unit switch carrying 100 nA.
     - off
   * - run
     - not off
     - everything below
   * - run_late
     - run through an RC of about 100 ns (res_high_po and MIM) into a Schmitt trigger
     - bias_on, connect
   * - bias_on
     - run or run_late. It rises with run and falls about 100 ns after it.
     - op-amp bias (cut = not bias_on)
   * - connect
     - bias_on and run_late, buffered. It rises about 100 ns after run and falls about 100 ns after it, so a glitch on run shorter than that never closes the switch.
     - series switch gate
   * - ready
     - bias_on through about 1 MOhm into 2 pF (about 2 us) into a Schmitt trigger, with an NMOS that empties the capacitor while bias_on is low
     - park = not ready
   * - release
     - run and ready_late, where ready_late is ready through a second 100 ns RC and Schmitt trigger
     - force = not release, to every level shifter

The level shifters become two cells. The forcing-0 cell has an NMOS from set to vss gated by force, the forcing-1 cell one from set_n to vss, each 0.42/0.5 um against a 0.42/1 um PMOS load with the full vdd on its gate. Under each of the two input pull-downs of both cells sits a series NMOS gated by force_n (2/0.5 um), so a pull-down cannot fight the forcing device, and both edges keep the same delay. The reset values are code 0, trim 7 (bits 0 to 2 high, bit 3 low) and offset code 32 (offset5 high), so 22 shifters force 0 and 22 force 1.

The op-amp gains three switches driven by cut and cut_n: an NMOS from ibias to vss, a PMOS from vdd to pbias, and an NMOS from the first-stage output to vss, so that the output NMOS cannot pull out down against the park switch while the bias dies. The offset-trim string's foot moves to the ladder side of the series switch (vref_ladder). A park switch (NMOS g5v0d10v5, body on vss, about 4/0.5 um) joins out to vcm while park is high. The series switch is an NMOS (body on vss, gate from connect on vdd, about 5 Ohm) between the vref pin and vref_ladder, which feeds every leg, trim leg and the string. Its gate is about 1 pF, driven from vdd, not from vgate.

Node states. Normal is pd low with both supplies up; power-down is pd high, dvdd down, or the hold.

.. list-table::
   :header-rows: 1
   :widths: 16 18 22 44

   * - Node
     - Normal
     - Power-down
     - Entry, wake-up and power-up
   * - shifter outputs
     - register values
     - forced: code 0, trim 7, offset 32
     - Entry: forced at once. Wake: released last, after unpark. Power-up: forced while vdd logic works; below that every vdd node is near 0 V, which is code 0 at the decoder.
   * - sum_* (sum-side gates)
     - by code, high at vgate
     - low (code 0)
     - Low from entry to the end of wake-up.
   * - ret_* (return-side gates), always-on gates
     - by code, at vgate
     - high at vgate
     - Never collapsed, so the feet stay at vret through entry and wake-up.
   * - vgate
     - about vdd through 132 kOhm and 20 pF
     - stays charged, leakage only
     - Wake: no switch gate on it changes except the decoders' at the code's release, the droop printed. Power-up: lags vdd by about 2.6 us times its slope.
   * - vref_ladder
     - vref plus 0.5 mV (5 Ohm)
     - floats to vret through the closed return switches, no current
     - Entry: after the code is 0, so the feet never see vref without a return path. Wake: closes with out still parked and code 0, so the ladder's current goes to vret.
   * - leg feet
     - at vret or the summing node
     - at vret through the return switches
     - At vret throughout. Power-up: float (series switch open) until vgate exceeds vret by a unit threshold, then held.
   * - sum
     - vcm (virtual ground)
     - at out = vcm through Rf, every sum-side switch open
     - Entry: code 0 first, then bias cut and park, so the node goes from virtual ground to vcm through Rf. Wake: the op-amp wakes in a loop that the park switch loads, at code 0, so sum stays at vcm.
   * - out
     - vcm to vcm + 1 V
     - parked at vcm within 50 mV
     - Entry: falls with the code for about 100 ns, then parked. Wake: parked for at least 1 us after the bias returns, then released at code 0 (which is vcm), then the code step.
   * - pbias, ibias, first-stage output
     - biased
     - vdd, vss, vss
     - Wake: the bias needs about 0.6 us, well inside the 1 us park.
   * - offset string
     - 1 uA from vret to vref_ladder
     - no current, at vret
     - Follows vref_ladder.
   * - pd
     - driven low
     - driven high or undriven (pull-up)
     - Power-up with pd undriven: held high from vdd of about 1 V, so the DAC stays down until pd is driven low.

Power-up in either supply order. The references are expected with vdd or after it, never before (see below). With vdd first, absent is high until dvdd passes about 1.2 V, so the DAC holds the power-down state, and dvdd's arrival starts a normal wake-up. With dvdd first, every vdd node is at 0 V while dvdd is up. The shifters' input pull-downs then see dvdd, but each sits over a series NMOS whose gate (force_n) is at 0 V, so no latch is set. As vdd rises, hold is high until the rail passes its threshold, which keeps force, cut and park. Hold is released only when vgate - vret exceeds a unit switch's threshold at 100 nA, so every return switch conducts when the series switch closes. On a 1 ms ramp the rail lags vdd by about 9 mV, so the release comes at vdd of about vret + 1 V, and on a 10 us ramp about 0.9 V later. The series switch closes only after run_late, about 100 ns after run, and out is parked for at least 1 us more.

With the references up before vdd, nothing is driven. The series switch's gate is at 0 V and stops the ladder's path to vref, but the feedback resistor's feet still see vret through their junctions and out sees vdd (at 0 V) through the output PMOS's drain, so vret can feed a current into vdd through two junctions and Rf. The datasheet gives that current and out's level from a run, and asks for vdd before the references.

Currents in power-down. vref and vret carry only leakage, since the ladder and string float at vret with the series switch open. vdd carries the detector's load (about 0.1 uA with dvdd up, none with it down), the replica's 100 nA, and leakage. pd held low adds its pull-up. The user's 10 uA into ibias goes to vss while ibias is shorted, and the datasheet says so.

Rows, all our own in signoff/dac.toml: the vdd, vref and vret currents in power-down with dvdd up and down (at most 1 uA each); the lowest leg foot and summing node less vret in power-down and through entry, wake-up and power-up (at least -0.3 V); out parked within 50 mV of vcm; wake-up from pd falling to out within 0.5 LSB from codes 1023 and 512 (at most 10 us) with out between vret - 0.5 V and 2.45 V on the way; the rail's minimum at wake-up (printed); power-up with pd low and undriven, either supply first, on 10 us and 1 ms ramps (the same voltages and the peak vret and vref currents); the forced state over 5 mismatch samples with every register bit opposite to its reset value, at power-up and at pd entry (no wrong bit); and the series switch's on-resistance from -40 to 125 C against the full-scale row.

Review of the power-mode plan
-----------------------------

One reviewer who had no part in the plan read the specification, the architecture and the plan above, and checked it by hand and with single-device decks of the kit at the five corners (a unit switch, the park and series switches, a Schmitt trigger and a shifter latch). The fixes below are built into the circuit in place of the plan's text where they differ.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 29 29

   * - No.
     - Case
     - Severity
     - Fix
     - Covered by
   * - P1
     - The hold ends power-down as soon as the rail clears vret by a unit switch's threshold. On a 1 ms vdd ramp with the references up that comes at vdd of 1.83 V (ff, 125 C) to 2.32 V (ss, -40 C), where the op-amp's PMOS pair has no headroom (it needs vdd of about 2.45 to 2.85 V). At ff, 125 C and code 1023 the summing node would sit 0.33 V below vret for about 190 us.
     - serious
     - The supply order: vdd and dvdd in either order, and the references only once vdd is at its level, with pd held high until they are up (row P10), as the datasheet asks. With the references at 0 V while vdd ramps, the ladder carries no current when the hold ends, and once they rise the op-amp has its headroom. A second hold term, vdd against vcm from a small PMOS with its gate on vcm, was built first and taken out again, because its weak node made the whole DAC's operating point fail its gmin steps at ss_cold and ss_hot (doc/notes/power-control-first-cut.md). Falling vdd with the references up is outside the operating conditions in the same way.
     - Rows power_on_lowest, power_on_out_low and power_on_out_high on 10 us and 1 ms ramps at every corner, references after vdd, and power_hold_rail for the rail term.
   * - P2
     - The replica's drain swings between vret and vdd, not vss and vdd, so a Schmitt trigger on it never sees a low input. At 1.405 V it does not switch at four of five corners and draws 11 to 56 uA, also through power-down.
     - serious
     - The replica's drain drives a PMOS against a long NMOS sink whose gate is on the same node, so the sink is weak exactly while the PMOS conducts. That node swings from vss to vdd and feeds the Schmitt trigger.
     - The power-down vdd current rows of the power_modes bench, and the block bench's thresholds.
   * - P3
     - An off pulse of 100 to 140 ns cut the bias for a few tens of ns but left the ready capacitor above its threshold, so the code came back at once and the series switch closed again at code 1023 while the bias restarted, the clamp case of the plan itself.
     - serious
     - The ready capacitor is emptied by off itself, not by the bias cut, and release needs run, run_late and ready_late. Any off pulse that reaches the logic then restarts the whole wake sequence.
     - The power_control block bench sweeps pd pulses of 50 ns to 3.4 us (rows power_pulse_release, at least 1 us from the bias's return to the code's release, and power_pulse_unsafe), and the planted fault tests/faults/release_without_ready.patch.
   * - P4
     - A 4/0.5 um park switch is 2.15 to 3.12 kOhm at 3.0 V, so it holds out within 50 mV only against about 20 uA, far less than the output stage can push while it wakes.
     - minor
     - The park switch is 40/0.5 um, about 0.3 kOhm at ss, 125 C and 3.0 V. The 50 mV row applies to steady power-down, and out's excursion through wake-up is its own printed row.
     - Rows power_out_parked, power_wake_low and power_wake_high.
   * - P5
     - With pd held low and dvdd down, the pull-up's current adds to the power-down current and can pass 1 uA at ff.
     - minor
     - The dvdd-down row is taken with pd undriven, the case it exists for. The pull-up is two 0.75/100 um PMOS in series, 0.47 uA at ff, -40 C and 3.6 V, and counts in the supply current with pd low.
     - Rows power_down_vdd_dvdd_off and supply_current.
   * - P6
     - The plan's dvdd detector, a ratioed inverter and then an inverter, had its polarity backwards and no hysteresis, so a slow dvdd ramp could chatter into off.
     - minor
     - The ratioed node feeds a Schmitt trigger directly. Its load is a long PMOS whose gate is on dvdd, so it draws nearly nothing with dvdd up. The detector switches at dvdd of 1.07 to 1.19 V rising (tt, ss and ff at both temperature ends).
     - The block bench prints the detector's thresholds at every corner (row power_dvdd_threshold).
   * - P7
     - Wake-up from 1023 ends with a full-scale step, whose summing-node excursion is not a power-mode fault and could fail the -0.3 V row.
     - minor
     - The lowest foot and summing node through wake-up are taken until the code is released. The code step after it is the steps and settling benches' case.
     - Row power_wake_lowest.
   * - P8
     - Found by the block bench, not the reviewer. With the code released by run, bias_on and ready_late, a pd pulse just longer than the entry delay cut the bias for about 65 ns at ff_hot, emptied ready, and the code came back 0.3 ns after the bias did, because ready_late lags ready by about 100 ns.
     - serious
     - ready itself takes part in the release (doc/notes/power-control-first-cut.md).
     - Row power_pulse_release at every corner, and the planted fault tests/faults/release_without_ready.patch.
   * - P9
     - Found by the power-on bench, not the reviewer. With pd undriven on 1 pF and dvdd first, the pull-up could not lift pd with a 10 us vdd ramp, so the DAC woke at code 1023, out swung to 2.41 V and the summing node fell 0.35 V below vret at ss_cold before pd arrived and powered it down.
     - serious
     - A 3.2 pF MIM capacitor from vdd to pd lifts an undriven pd with the ramp, and the datasheet limits the pin's own capacitance (doc/notes/power-control-first-cut.md).
     - Rows power_on_lowest, power_on_out_low and power_on_out_high with pd open, on 10 us and 1 ms ramps, either supply first.
   * - P10
     - With dvdd up, the hold releases the code before the references rise, and they pull out and the summing node below their limits.
     - serious
     - pd high until the references are up.
     - Nothing. The power_on rows end at the release.

Three details were built differently from the plan. Entry waits about 2 us (1.6 to 2.5 us over the corners), not 100 ns, before the bias is cut, out parked and the series switch opened, so that out has settled at vcm when the park switch closes. A park switch of 40 um closing on an output still near 2.4 V would pull it down in a few ns and couple about half of that step into the summing node through the feedback capacitor. A pd pulse shorter than that delay therefore only forces code 0 and lets it go again, with the bias, the series switch and the output untouched. The series switch closes with the bias (connect is bias_on buffered), since at code 0 and with out parked nothing can pull the summing node. Each long device is a stack of 0.42/20 um devices, the longest that the simulation models bin. And the rail hold's replica takes its gate from an unloaded copy of the rail with the same time constant, not from the rail.

The reviewer checked and found to hold: the forcing NMOS flips a latch in 0.9 to 1.2 ns at -40 C and 3.0 V and still flips it at vdd 1.4 V; the shifter with the series NMOS switches at dvdd 1.45 V against vdd 3.6 V; about 885 um of series switch gives 5.0 Ohm at ss, 125 C and 3.0 V with 0.95 pF of gate; the return switches at the hold's release leave the feet 0.11 to 0.18 V below vret; the vref and vret power-down currents are leakage only; the entry order; a wake-up of about 3.2 to 4.1 us; connect stays low from vdd 0.8 to 2 V while the hold is asserted; and no node floats in power-down. The op-amp's own wake transient, the references arriving with vdd, the pd pin's capacitance, mismatch and the 12-bit product were not checked by the reviewer.
