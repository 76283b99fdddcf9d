Design review
=============

The plan was reviewed before any circuit was designed, by worked cases against the specification alone, and again after the first transistor design changed it. Each row gives the failing case, its severity, the fix taken and the test or run that covers it. A cover that is not built yet says so. Figures quoted in the fixes come from schematic runs of the benches named in the last column, at the corner given.

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 26 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A five-transistor PMOS-input OTA on the 0.2 V follower outputs tops out near 0.8 V, while Mc's gate must reach 0.97 V at fast with a 12 uA mean and 1.03 V at typical in the dark. Mc then carries 36 uA instead of 20 uA and every bit slices as 0.
     - serious
     - Folded-cascode OTA whose output reaches vdd - 0.3 V at any input common mode.
     - eye, function and offset rows at every corner they run; the ac and offset benches print Mc's gate and its margins to 0.4 V and vdd - 0.3 V.
   * - 2
     - The common-source device's gate-drain capacitance across RF adds (A0 + 1) times itself to the damping term, so the bandwidth falls to 0.58 to 0.63 GHz at fast and at slow 85 C.
     - serious
     - Cascode on the common-source device; bridging capacitance from pd to tia_p held to 2 fF; A0 of 8 or more at slow.
     - bandwidth and peaking rows at every corner and temperature. The model bench prints the bridging capacitance (bridge_ff).
   * - 3
     - The OTA's input noise reaches pd through Mc's gm times the OTA gain, 214 to 436 nA over 1 MHz to 1 GHz.
     - serious
     - Ch at Mc's gate makes the OTA an integrator, so its noise reaches pd through a transconductance that falls above the crossover.
     - noise row at every corner and temperature; the noise bench lists the largest contributors.
   * - 4
     - A 5 uA reference through 1 MOhm loses 10 to 15% of every code current.
     - serious
     - The bench models the tester as 5 uA with 100 MOhm and 10 pF in parallel.
     - testmode row at every corner.
   * - 5
     - Switching the injector branches at their gates shares the mirror line with 0.94 pF of off gates, so the 2x branch carries almost nothing at the strobe.
     - serious
     - Branch gates stay on the mirror line, and code steers each branch's current into pd or vdd.
     - testmode row at every corner; the testmode bench prints the settling at each strobe. `make record-testmode` runs it over 40 mismatch samples at each corner (2.38% at the highest, slow; doc/datasheet.md).
   * - 6
     - The photodiode model's transit-time resistor adds 93 nA of noise, as much again from the dummy, and varies with temperature.
     - moderate
     - Noiseless transit-time and series resistors, a 1 mS transconductance, a silent dummy.
     - photodiode row; tests/test_photodiode.py holds the density to 2qI shaped by the pole at three temperatures and the dummy to no noise.
   * - 7
     - A dark loop gain of 20 with the RC pole dominant drops the phase margin to about 56 degrees.
     - moderate
     - The integrator at Ch sets the dominant pole.
     - balance_pm row at every corner and temperature; offset row.
   * - 8
     - The noise budget integrated over a 1 GHz brick wall, not the peaked TIA's noise bandwidth.
     - moderate
     - Budget restated at about 190 nA.
     - noise row.

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 26 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 9
     - The start-up time counted from the run's own final current, so a bias that never leaves its zero-current state read about 0 us and passed.
     - serious
     - The time is measured to 90% of the operating-point current at that corner, and a run whose current does not end within 10% of it fails.
     - startup row at every corner; tests/test_startup.py has a stuck bias that must fail and an operating point with no current that must fail.
   * - 10
     - The only start-up case was a 1 us supply ramp, whose capacitive kick starts the beta multiplier even without a start-up circuit.
     - serious
     - A second run at full supply holds vbp at vdd and vbn at 0 with bench switches until 10 ns; the slower of the two runs is reported.
     - startup row at every corner (startup_held_n_us and startup_held_p_us are printed beside the ramp figures). The planted fault circuit_no_startup removes the start-up device, and the startup row catches it.
   * - 11
     - A test program that switches iref on together with TEST leaves the 10 pF pin near 0.2 V when the strobes come, and a good part is rejected.
     - serious
     - iref must be applied at least 5 us before TEST rises (README, Ports). The testmode bench switches iref on from zero 5 us before TEST.
     - testmode row at every corner.

Review of the changed plan
--------------------------

The first transistor design moved the TIA to an nfet_01v8_lvt input device with a smaller RF, halved the follower current, used short Mc and Md devices and split the test-mode .ac into a second ngspice process. That plan was reviewed again in the same way.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 26 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 12
     - The lowest schematic bandwidth, 0.658 GHz at slow and 85 C, left no room for the 2 fF allowed from pd to tia_p and for wiring at pd and tia_p. With 2 fF alone it fell to 0.649 GHz, and fast at -20 C lost 9%.
     - serious
     - The 2 fF bridge is in the schematic, and the TIA was re-centred over every corner and temperature. The lowest bandwidth is now 0.68 GHz (slow, 85 C). Reaching 0.70 GHz at both ends is still open.
     - bandwidth row at every corner and temperature, on the extracted core since case 14.
   * - 13
     - The follower sinks at the edge of saturation made the transimpedance rise with the code, so the DC slope exceeded the mid-band value by 1.4 to 3.8% at slow, against 1% in the test-mode budget.
     - minor
     - The buffer biases its sinks from its own low-overdrive reference. The testmode bench prints the transimpedance of each code step.
     - testmode row at every corner (1.27% at slow) and testmode_temperature_ends (1.81% at slow and 85 C); `make record-testmode` over 40 mismatch samples at each corner (2.38% at the highest); `make record-crossed`, where ss at 1.62 V, low rc and 85 C read 3.16% until the sinks were cut to 0.15 mA, and now reads 2.34%.

Review of the first cut
-----------------------

The first transistor cut, which met every row on the schematic, was read as a designer would, netlists and waveforms, and its weak points were shown with short schematic runs at one corner each. Figures in the last column come from `signoff run signoff/basepeak.toml` with the extracted core unless they name another run.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 26 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 14
     - Extraction would take the bandwidth at slow and 85 C below 0.65 GHz. The response lost 5.2 MHz for each fF from pd to tia_p there, and the TIA current, set by (vdd - VGS) / RL, ran from 352 uA at slow to 683 uA at fast.
     - serious
     - Each half takes part of its current from a PMOS source on vbp beside a 4.6 kOhm RL, and the TIA was re-centred. RF is shielded from the pd and tia_p wiring by grounded guards in the drawn core.
     - bandwidth, transimpedance and peaking rows on the extracted core at every corner and temperature (0.764 GHz at slow and 85 C, 1.100 GHz at fast and -20 C), and `make record-crossed` at ss, ff, sf and fs with both supply ends and both rc corners (0.747 GHz at the lowest, ff, 1.62 V, high rc, 85 C). The extraction's bridge from pd and fbp to tia_p is 0.07 fF, which the model bench prints as bridge_ff.
   * - 15
     - The loop bench built the receiver from tia_half and balance_gm, so neither phase margin would see the extracted core.
     - moderate
     - core brings each RF's input end out as fbp and fbn, basepeak ties them to pd and pdd, and the loop bench instantiates core and opens the TIA loop between pd and fbp outside it.
     - balance_pm and tia_pm rows on the extracted core (75 deg and 27 deg at their lowest).
   * - 16
     - Mc, Md and Md's replica chain added about 130 nA rms at fast and 85 C, against 42 nA in the budget.
     - moderate
     - Md's gate is filtered (300 kOhm, 16 x 16 um MIM), and Mc, Md and the replica have source degeneration. A longer Mc was tried and was noisier within the OTA's range (doc/failures.md).
     - noise row at every corner and temperature; the noise bench lists its largest contributors. balance_gm's terms at fast and 85 C fell from 140 to 75 nA on the schematic.
   * - 17
     - At slow and -20 C Md gave 3.3 uA instead of 5 uA, set by DIBL, and about 1.5% of parts would drive Mc to cut-off in the dark.
     - minor
     - Md and its replica are L 0.5 um with 22 kOhm in their sources, and the replica sink is 0.73 of a vbn unit, so Is is 5.6 uA at slow and -20 C.
     - offset bench, which prints the dark drops across Mc's and Md's source resistors in each sample, mc_drop_dark_mv and md_drop_dark_mv (at slow, at least 17.1 mV across Mc's, and 139.4 mV on average across Md's with 108.2 mV in the lowest of 40 samples); offset row.
   * - 18
     - The ac bench took the bandwidth at the last falling -3 dB crossing, which overstates a response that dips below -3 dB and recovers.
     - moderate
     - benches/ac_post.py takes the first falling crossing above the 50 MHz mid-band point.
     - tests/test_ac.py, whose dipped response must give the first crossing; bandwidth row.
   * - 19
     - The photodiode's 100 Ohm series resistance was noiseless in both models.
     - minor
     - Noisy series resistance in both models; the transit-time resistor stays noiseless.
     - tests/test_photodiode.py at -20, 27 and 85 C; noise row.
   * - 20
     - The eye and function rows ran only at each corner's own temperature, so slow at 85 C and fast at -20 C never ran.
     - minor
     - The project's rows eye_temperature_ends and function_temperature_ends hold both at -20 and 85 C at every corner, and testmode_temperature_ends holds the test mode there.
     - those rows (33.6 mV at slow and -20 C at the lowest, no errors, test mode 1.81% at slow and 85 C).
   * - 21
     - The offset's sigma was 1.65 mV at slow and one of 40 samples sat at 5.02 mV.
     - minor
     - The offset bench prints the signed dark and light offsets. The OTA's input pair is W 80 um, L 1 um and its sinks W 3 um, L 15 um.
     - offset row (40 of 40 samples); the stretch row offset_light_3sigma (sigma 1.41 mV, three sigma 4.2 mV about a 0.21 mV mean).
   * - 22
     - The buffer's outputs rest at 0.10 to 0.17 V, which a sampler with an NMOS input could not use.
     - minor
     - The README's ports table states the range as a condition on the sampler.
     - the ac bench prints out_cm_v (0.11 V at slow and -20 C to 0.19 V at fast and 85 C).
   * - 23
     - The sequencer's outputs reach freeze and code straight from zero-impedance bridges with 100 ps edges.
     - minor
     - The kit's standard-cell buffers (sky130_fd_sc_hd__buf_2, from its transistor netlist) sit between the bridges and the pins, and the mid-band .ac of the same deck holds their inputs low.
     - testmode row at every corner; tests/test_testmode.py checks the mid-band deck.

Review of the widened window
----------------------------

The PMOS source in each half, the new RL, RF and output capacitor, the fbp and fbn ports and the first-crossing bandwidth were reviewed against the specification alone, by hand and with short schematic runs at one corner each.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 26 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 24
     - The half is no longer near a one-pole amplifier. Its open-loop gain A0 is 21 to 28, its gain's -3 dB point 67 to 75 MHz, and its input capacitance falls from 355 to 496 fF at 20 MHz to about 260 fF at 1 GHz. A model that reads A0, w0 and Cin at fixed frequencies lands 11 to 30% below the transistors' bandwidth, or 5 to 11% above, against the 10% of the model-agreement row.
     - moderate
     - The model is to take A0 and RF at DC and fit w0 and Cin to the half's own closed-loop response, and to compare with the transistors at the plateau as well as at the crossing.
     - model_agreement row at every corner (1.64, 1.89 and 2.06% at typical, slow and fast). A0 and RF are read with fbp at AC ground, the gain that the paper's form needs, and w0 and Cin are fitted to the half's open-loop gain and input admittance from half to twice the natural frequency (doc/failures.md). The bench prints the largest difference from the transistors up to their crossing (0.70 dB at the most).
   * - 25
     - A longer Mc breaks the balancing loop's range at slow and -20 C. At W 1 um, L 0.5 um Mc gives 14.1 of the 15.4 uA needed, and the output offset is 3.1 mV with no mismatch.
     - moderate
     - Mc stays at L 0.15 um and is widened to 2.9 um, with 4.4 kOhm of degeneration.
     - the ac and offset benches' margins of Mc's gate to 0.4 V (0.038 V at the lowest over 40 samples at slow with the extracted core, a thin margin that the offset row still passes with 40 of 40 samples); offset row.
   * - 26
     - In the drawn core pd and fbp are separate nets, so a bridge check on pd alone misses RF's input end, and the top-level join is not extracted. The bridge costs 6.2 MHz per fF at slow and 85 C and 31 to 40 MHz per fF at fast and -20 C.
     - minor
     - The bridge is taken as the sum of pd to tia_p and fbp to tia_p (0.040 and 0.027 fF in the extraction). basepeak carries 1 fF for each join.
     - bandwidth row on the extracted core. The model bench reads the bridge from the extracted core and prints it (0.067 fF).
   * - 27
     - Figures in the change's own text were wrong. The source carries 32 to 36 times the vbp unit current, not 24, because its L differs from the unit's. The two sources load vbp with 0.50 to 0.53 pF. The eye at fast and -20 C is 34.0 mV with the final source, not 38 mV. vbp reaches the differential output at 0.08 to 0.12 V/V at 50 MHz, so its noise is only partly common mode, and the bias block adds 18 to 30 nA.
     - minor
     - Corrected in these records and the README.
     - none needed; the noise row holds the bias block's term.
   * - 28
     - The noise budget of 190 nA was out of date. The measured total was 219 to 281 nA before balance_gm's noise was cut.
     - minor
     - Budget restated at 0.22 to 0.28 uA, led by RF, the common-source devices and balance_gm.
     - noise row (0.276 uA at the highest, fast and 85 C).
   * - 29
     - The offset budget of 1.3 mV was out of date. 40 samples at slow gave a sigma of 1.79 mV.
     - minor
     - The OTA's pair and sinks were resized (case 21).
     - offset row and offset_light_3sigma (1.41 mV on the extracted core).

Checked and found sound in the widened window: headroom at every corner and temperature (common-source device 0.11 V or more above saturation, cascode 0.23 V, PMOS source 0.71 V, buffer sinks 0.030 V at slow and 85 C), the balancing loop's range up to a 20 uA mean at slow and -20 C, start-up from a ramp and from the held zero-current state, stability (balancing loop 70.7 deg or more with a sensitivity peak of 2.0 dB or less) and a pessimistic extraction of 25 fF more on tia_p, 15 fF more on pd and 1 fF of bridge, which read 0.752 GHz at slow and 85 C.

Review of the landed receiver
-----------------------------

The receiver that first signed off with the core extracted was read device by device and bench by bench, with short scratch runs at one corner each. No serious fault was found.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 26 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 30
     - The supply reached the differential output at 0.02 to 0.03 V/V from 1 MHz to 500 MHz, 6 to 20 uA/V at the input, rising with the mean photocurrent. Mc, short and lightly degenerated, drew a supply-dependent current into pd that the long Md did not copy on pdd.
     - moderate
     - Mc and Md are cascoded alike on a vdd-referenced gate (vcp), and the range source's cascodes on pd and pdd share one gate (vcr).
     - supply bench and the supply_sensitivity row at every corner and temperature (5 uA/V at most from 1 to 500 MHz at a 12 uA mean). The row reads 1.1 to 4.2 uA/V on the extracted core once mr_drain and Md's source are tied down (case 57).
   * - 31
     - In the extracted core tia_p coupled to tia_n by 6.5 fF and pd and fbp to pdd and fbn by 3.4 fF, from parallel met2 buses, against a bridge of 0.07 fF within a half.
     - minor
     - pd and tia_p run in met3, pdd and tia_n in met1, with grounded met2 tracks between them and grounded guards between the resistor rows.
     - the model bench prints input_coupling_ff and output_coupling_ff beside bridge_ff from the extracted core (0.80 and 1.80 fF against budgets of 1 and 2 fF).
   * - 32
     - The loop bench rebuilt the top level by hand and left out basepeak's 1 fF joins on pd and pdd.
     - minor
     - The joins are in the loop bench.
     - loop bench.
   * - 33
     - The offset bench printed Mc's and Md's dark currents from copies of their source resistors at fixed drops, which neither sat at the real drop nor shared the real resistor's mismatch draw.
     - minor
     - The bench prints the dark drops across the real resistors (mc_drop_dark_mv, md_drop_dark_mv).
     - offset bench.
   * - 34
     - While freeze is high the OTA's output is cut from Ch and rails, and at release its node shares charge with Ch.
     - minor
     - The testmode bench releases freeze and prints the step on hold (hold_step_mv). It was -22 to -26 mV with the 1.2 pF hold alone, and is -4.3 to -8.2 mV with the MOS capacitor and the range source's gate on hold (extracted core), which the loop then removes.
     - testmode bench.
   * - 35
     - The bias cell called its start-up pull-down a limiter of overshoot, and the README quoted an older CI time.
     - minor
     - Both corrected.
     - reading.

Review of the input-range plan
------------------------------

The plan for a wider input range, the model's SNR goal and supply rejection was reviewed against the specification alone, by hand and with scratch runs on the schematic core, before any circuit was changed.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 26 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 36
     - A range source beside Mc driven from the hold node cannot meet the loop rows at slow. The hold node has about 0.3 V below its 12 uA level before the OTA's floor, so 210 uA more needs 0.6 to 0.7 mS at pd, and a stand-in read 31.6 deg at 1.82 MHz with a 200 uA mean.
     - serious
     - The loop's gain is bounded over the range: the range source is degenerated (about 0.55 kOhm), a MOS capacitor on hold inverts as hold falls, so the hold capacitance rises where the range source works, and the low-pass pole moves from 3 to 8 MHz.
     - balance_pm_range and balance_cutoff_range at a 250 uA mean, and balance_range, at every corner and temperature.
   * - 37
     - Md built like Mc for supply rejection no longer copies its replica, and its noise rises.
     - serious
     - Md stays long and degenerated, and both sources get the same cascode instead.
     - offset bench's Md drop; noise and snr rows.
   * - 38
     - A supply row to 1 GHz, above the receiver's -3 dB frequency, inflates any residue.
     - moderate
     - The row ends at 500 MHz.
     - supply_sensitivity row.
   * - 39
     - A noise budget of 0.26 uA at 12 uA leaves 0.2525 uA of circuit noise at 3 uA, a model SNR of 19.7.
     - moderate
     - The budget is 0.249 uA of circuit noise at 3 uA at every corner. The TIA's RF rises to 4.2 kOhm with RL at 3.3 kOhm, and the model reads 0.184 to 0.227 uA on the extracted core (SNR 21.9 to 26.9).
     - snr row; noise row.
   * - 40
     - At 400 uA peak-to-peak the TIA clips its zero level, so the loop is asked for more than the mean, and it settles only after several time constants.
     - moderate
     - The overload bench settles the loop on 12 patterns of PRBS7 before the two it judges, and prints hold's final level and drift.
     - overload_function and overload_eye at every corner and both temperature ends.
   * - 41
     - The model bench listed the blocks but not basepeak, so once the macro is drawn its response would miss the macro's wiring.
     - minor
     - The model bench lists basepeak among its cells once the macro is drawn.
     - not built yet (the macro is not drawn).

Review of the range source
--------------------------

The changed balancing source (an earlier candidate, in which a source follower lifted Mc's gate and the range source's cascode had its gate on vss) was reviewed against the specification alone, by hand and with small decks of the source branch. The candidate then changed as the fixes say.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 26 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 42
     - At slow and -20 C the range was reached only with hold 0.16 V below the OTA's 0.4 V design floor, and a 250 uA mean needed hold at 0.24 V.
     - serious
     - The range source is W 280 um with about 0.47 kOhm, and the range is beyond 300 uA at every corner and temperature on the extracted core. The range row itself measures where the offset leaves 5 mV, which includes the OTA's loss of gain near its floor.
     - balance_range at every corner and temperature.
   * - 43
     - With the zero level clipped, the balancing current is 402 uA less the clip level, more than the 250 uA that the range row holds.
     - serious
     - The range source covers more than 300 uA. The overload eye is centred once the buffer's gates are lifted (case 60).
     - overload_function and overload_eye, met once the buffer's gates are lifted (case 60).
   * - 44
     - A cascode with its gate on vss is in triode at 85 C, so the range source's drain junction sits on pd (15 to 46 fF at fast), and its dummy conducts in reverse.
     - serious
     - Both range cascodes take their gate from vcr, a replica of the TIA input less a PMOS threshold and about 0.15 V, floored at vss. An 80 uA sink on the range source's drain keeps its cascode off at low light.
     - model bench's input and output couplings and the bandwidth rows on the extracted core; the pd and pdd junctions are drawn alike.
   * - 45
     - Supply rejection at 500 MHz stays above 5 uA/V while the range source's leakage keeps its cascode conducting.
     - serious
     - The sink above keeps the cascode off, so the leakage never reaches pd.
     - supply_sensitivity row at every corner and temperature (met once mr_drain and Md's source are tied down, case 57).
   * - 46
     - With the follower, hold sat 0.11 V below the OTA's ceiling in the dark at fast and 85 C, too little for offsets of one sign.
     - moderate
     - The follower is dropped (doc/failures.md). At a 12 uA mean hold sits 0.45 V below the OTA's ceiling at fast and 85 C (ac bench).
     - offset bench's mc_gate_dark_top_margin_v in every sample.
   * - 47
     - The dummy's standing current and filter were not specified.
     - minor
     - Md, its replica and its 300 kOhm and 0.5 pF gate filter are kept.
     - offset bench's md_drop_dark_mv; noise row.

Checked and found sound in the range source: the loop's gain rises smoothly from the dark to 250 uA with no dip at the handover, the cascode costs only about 9 mV of hold at 250 uA at slow, start-up and power-up with light present have no latched state, and the new devices add little noise at a 3 uA mean.

Review of the overload and supply changes
-----------------------------------------

Once the range source had landed, the overload rows still failed at slow and typical and the supply row at slow and -20 C. The first candidate fix (native followers with the balancing low-pass tapped 0.35 V lower across a resistor under each output, and an accumulation capacitor on the range source's drain) was reviewed against the specification alone, with small decks of the buffer and the range branch. The candidate then changed as the fixes say.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 26 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 48
     - With the low-pass on taps below the outputs, the taps' I R mismatch (4% resistor and 1.1 to 1.4% sink sigma) lies outside the loop, which gives a 3 sigma output offset of 43 to 54 mV at slow.
     - serious
     - The low-pass stays on outp and outn. A scratch run of the candidate read 6 of 40 samples within 5 mV.
     - offset row (40 samples at slow) and its stretch row.
   * - 49
     - nfet_03v3_nvt is not in the specification's device set.
     - serious
     - The followers stay nfet_01v8_lvt, and their gates are lifted instead (cases 56 to 69).
     - every netlist uses nfet_01v8, nfet_01v8_lvt, pfet_01v8, res_high_po and cap_mim_m3_1 only.
   * - 50
     - The accumulation capacitor helps only while the range cascode is off. At sf, 1.62 V, -20 C the bleed is near its limit, the cascode conducts 0.18 uA, and mr_drain's supply ripple still reaches pd.
     - moderate
     - The crossed corner read 9.6 uA/V before, about 5.9 uA/V with the capacitor in an edited extraction, and 3.9 uA/V once a MIM also ties Md's source to vdd (case 57).
     - supply bench at the crossed corners (`make record-crossed`).
   * - 51
     - With 0.75 V native outputs the balancing pair's tail has about 0.27 V at slow and -20 C.
     - moderate
     - The lifted lvt followers rest at 0.25 to 0.49 V, which leaves the tail 0.37 V or more (ac bench's op at slow and -20 C).
     - ac and loop benches at slow and -20 C (low cutoff and phase margin).
   * - 52
     - The sinks below the tap resistors have least room at fast and 85 C, and the taps still clip on every overloaded zero.
     - moderate
     - Dropped with the taps. The sinks stay on the outputs.
     - overload rows at every corner and both temperature ends.
   * - 53
     - The tap resistor (w 0.35, l 2.7) is 3.2 to 4.1 kOhm over the corners, not 2.7 kOhm.
     - minor
     - Dropped with the taps.
     - none needed.
   * - 54
     - The accumulation capacitor is 0.21 pF at 0 V and 0.5 pF only above 0.8 V, and at the range source's handover it can cost phase margin.
     - minor
     - Kept, and its comment gives the spread. A sweep of the mean from 40 to 160 uA read a balancing phase margin of 62.5 to 68.7 deg at slow and fast, with no dip at the handover.
     - loop bench with `--at imean=40u,60u,80u,100u,120u,160u` at slow and fast (a record, not a row).
   * - 55
     - A native buffer needs thick-oxide layers and spacings that the drawing scripts do not have.
     - minor
     - Dropped with the native devices.
     - none needed.

Review of the gate lift
-----------------------

The final candidate keeps the lvt followers and lifts each follower's gate above its tia output with a vbp current into a resistor bypassed by a MIM. It was reviewed against the specification alone, with small decks of the buffer, the range branch and a hand model of the balancing loop.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 26 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 56
     - The lift network passes 0.992 of tia_p at dc and 0.943 above 10 MHz, so the buffer's dc gain sits 8% above its mid-band gain and the test mode, which steps codes at dc, reads 6.9 to 7.2% at fast.
     - serious
     - A 338 kOhm resistor from each gate to vss trims the dc gain to the capacitive divider's (a compensated divider). The test mode then reads 1.6% or less.
     - testmode rows at every corner and both temperature ends.
   * - 57
     - The supply row has little margin, and the lift sources hang from vdd.
     - serious
     - A 10 uA lift moved the supply figure at fast and -20 C by less than 0.01 uA/V against the unlifted buffer. The accumulation capacitor took the slow figure from 6.38 to 4.64 uA/V but left fast at 5.41, where it traced to Md's 22 kOhm source lagging vdd (doc/failures.md). A 4 x 4 um MIM from Md's source to vdd brings the row to 4.24 uA/V at worst in CI and over the crossed corners.
     - supply row at every corner and temperature, and the supply bench at the crossed corners; the drawn buffer is not built yet.
   * - 58
     - The accumulation capacitor may cut the balancing loop's phase margin just past the range source's handover.
     - moderate
     - The sweep of case 54 read 62.5 deg or more from 40 to 160 uA at slow and fast.
     - loop bench sweep (a record).
   * - 59
     - The capacitor, seen through the range cascode in triode, lowers the bandwidth at high means (1.002 to 0.815 GHz at fast and -20 C at 250 uA).
     - moderate
     - Accepted, because no row judges the bandwidth at 250 uA. The extracted core reads 0.714 GHz at slow and 85 C at 250 uA.
     - ac bench at 250 uA (balance_cutoff_range prints bw_ghz at that mean).
   * - 60
     - At slow and -20 C the sinks keep 95% of their current only down to 0.15 V, so a 0.27 V output leaves zeros 0.12 V of room.
     - moderate
     - The lift current is 15 uA, so the outputs rest 0.29 V above vss at slow and -20 C (0.51 V at fast and 85 C). The overload eye there is 190 mV with ones 47 mV above the slicer.
     - overload rows at slow and -20 C, and the output_common_mode row (at least 0.25 V) at every corner and temperature.
   * - 61
     - The low cutoff at 250 uA could reach the 2 MHz limit.
     - moderate
     - It reads 1.0 MHz or less at every corner and temperature.
     - balance_cutoff_range row.
   * - 62
     - The lift source leaves saturation when a tall one lifts the gate above 1.38 V at slow.
     - minor
     - Accepted. The gate droops about 20 mV over a run of seven ones, small against the overload eye.
     - overload rows.
   * - 63
     - The hold column of the plan's table does not give 12 uA through Mc and Mr as drawn.
     - minor
     - The balancing current is the loop's, including the range source's share below its bleed. The offset bench prints Mc's and Md's real drops.
     - offset bench.
   * - 64
     - The lift network adds 106 to 124 uV rms per output from 1 MHz to 1 GHz, mostly below 8 MHz.
     - minor
     - Accepted. The noise row reads 0.245 uA at worst (typical, 85 C).
     - noise row.
   * - 65
     - The lift mismatch (5 mV sigma) is nulled by the loop, which then needs time to settle in the offset run.
     - minor
     - The offset bench settles as before, and 40 of 40 samples read within 5 mV.
     - offset row.
   * - 66
     - The overload bench starts at the pattern's operating point and never acquires from another mean.
     - minor
     - Accepted. The overload rows judge the settled state, as the row says.
     - none.
   * - 67
     - Before vbp arrives the lift sources can drive both gates high and the outputs near 1.1 V, which turns the balancing pair off.
     - minor
     - Nothing latches. Start-up reads 0.44 us.
     - startup row.
   * - 68
     - Power at typical rises with the lift.
     - minor
     - The lift costs 54 uW.
     - power row.
   * - 69
     - The lift resistors and capacitors double the buffer's area.
     - minor
     - Accepted. The buffer is drawn with the macro.
     - not built yet (the buffer is not drawn).

Checked and found sound in the gate lift: the balancing pair's tail headroom (0.19 V needed against 0.37 V at slow and -20 C), the followers' drain headroom, the shelf's phase dip (1.5 deg near 8 MHz, far above the loop's crossover), the offset row (the lift mismatch is inside the loop), the MIM's bottom plate on the gate side, the vss well island, and start-up.
