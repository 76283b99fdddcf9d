# Design failure notes

Each note gives what failed, its cause and its fix. Figures come from schematic runs of the benches named.

## TIA bandwidth stuck near 0.69 GHz with an nfet_01v8 input device

What failed: sweeps of tia_half with an nfet_01v8 common-source device, RL, RF and the output capacitor (scratch ngspice runs at typical with the photodiode model attached) never passed 0.69 GHz for the receiver, against about 0.85 GHz in the plan.

Cause: the plan counted A0 as gm times RL. RF loads the output, so the open-loop gain is (gm - 1/RF) times RL in parallel with RF. With the input and output resting at the nfet_01v8's VGS of 0.82 V, only about 1.0 V is left across RL, and the effective A0 was about 6. The damping floor 1/sqrt(A0 + 1) was then 0.37 and the peaking could not lift the photodiode's pole far enough.

Fix: the common-source device is an nfet_01v8_lvt (W 68 um, L 0.15 um), which rests 0.15 V lower and runs at a higher gm/Id, so RL drops 1.1 V. The loop bench reads a TIA loop gain of 12.5 or more at 20 MHz at every corner. With the values of the next note the receiver reaches 0.86 GHz at typical in the ac bench. The cost is noise (0.24 uA instead of 0.19 uA at typical), because RF is 2.6 kOhm rather than 3 kOhm.

## Follower sinks in triode

What failed: lvt followers of W 24 um with 0.3 mA sinks put outp and outn at 0.075 V at typical, so the W 4 um, L 1 um sink units sat in triode and the follower gain fell to 0.6.

Cause: the lvt follower needs about 0.59 V of VGS at that density, against an input of 0.67 V.

Fix: W 96 um followers in weak inversion and 0.2 mA sinks. The outputs rest at 0.14 V (typical), 0.10 V (slow) and 0.21 V (fast). The next-but-one note lowers the sinks' saturation voltage as well.

## Sequencer counting two clock edges per period in ngspice

What failed: in the first co-simulation the codes stepped every 40 ns instead of every 80 ns.

Cause: the adc_bridge had separate low and high thresholds (0.6 V and 1.2 V), so each clock edge passed through x. In Verilog both 0 to x and x to 1 are positive edges.

Fix: the bench's adc_bridge uses one threshold (0.9 V for both).

## Icarus runs once per ngspice process

What failed: the testmode deck ran .op, then .ac, then the transient in one ngspice process, and the co-simulation stopped with "This VVP simulation has already run and can not be reused" and mismatched port counts.

Cause: ivlng loads the compiled sequencer as a library that can be started only once in a process, and every analysis starts the XSPICE instances again.

Fix: the testmode deck runs only the transient. Its post script runs the same deck again in a second ngspice process, with the sequencer and its bridges replaced by an idle tester and the control block replaced by the mid-band .ac.

## Photodiode shot noise 9% high

What failed: the photodiode model's noise density came out 1.09 times 2qI.

Cause: the noise resistor carried temp=27, and ngspice takes a resistor's instance temperature as an offset from the nominal 27 C, so the resistor sat at 327.15 K.

Fix: temp=0, which holds the resistor at 300.15 K at every bench temperature. tests/test_photodiode.py compares the density with 2qI shaped by the transit-time pole at -20, 27 and 85 C.

## Peaking read as a small negative number

What failed: with no peaking the ac bench printed -0.0001 dB, because the largest response above 50 MHz was taken from a grid that does not hold 50 MHz. A lone maximum met only by a negative figure does not count as met.

Fix: the mid-band point belongs to the range, so the bench takes the larger of the two and a flat response reads 0 dB.

## TIA phase margin of 403 degrees at fast and -20 C

What failed: the loop bench printed 402.6 degrees for the TIA at one temperature.

Cause: the TIA sweep started at 1 MHz, where the balancing loop shares the TIA input and turns the probed gain's phase past 100 degrees. Unwrapping from there added a full turn.

Fix: the TIA sweep starts at 20 MHz, and the phase margin measurement refuses a sweep whose first point is not within 90 degrees of negative feedback.

## Peaking of 1.4 dB where the plan expected none

What failed: the ac bench reads 1.36 dB of peaking at typical and 1.58 dB at fast and -20 C, where the plan expected a flat response.

Cause: the peak is not the TIA's. It sits near 1 MHz, just above the balancing loop's crossover, where the loop gain has fallen to about 0.5 while the low-pass adds phase lag beyond 90 degrees, so the response rises above its mid-band value (|1/(1 + T)| above 1). The high-frequency response itself is flat to within 0.01 dB before it rolls off.

Fix: none needed against the 3 dB limit. The figure is kept as measured over the whole response, since the specification bounds peaking without naming a band. A larger ratio between the low-pass pole and the crossover would shrink it.

## Bandwidth at slow and 85 C with no room for the 2 fF bridge

What failed: a review of the changed plan showed that the lowest bandwidth, 0.658 GHz at slow and 85 C, left no margin for the 2 fF that the plan allows from pd to tia_p. With that capacitance in the schematic the ac bench read 0.649 GHz there and 0.81 GHz at fast and -20 C (first design: RL 2.4 kOhm, RF 2.2 kOhm, 380 fF).

Cause: the TIA's natural frequency was 0.76 GHz at typical, below the 0.9 to 1.0 GHz where the receiver's bandwidth peaks for a damping factor of 0.33. The natural frequency spreads by a factor of about 1.8 from slow and 85 C to fast and -20 C, so the slow end fell below 0.65 GHz.

Fix: the bridge is in the schematic as cw_bridge, and the TIA was re-centred on a sweep of RL, RF and the output capacitor over every corner and temperature (RL 2.3 kOhm, RF 2.6 kOhm, 300 fF). The ac bench now reads 0.68 GHz at slow and 85 C, 0.78 GHz at fast and -20 C and 0.86 GHz at typical. No point of that sweep reached 0.70 GHz at both ends, so extraction margin remains a watch item for the drawn core.

## Test-mode transimpedance rising with the code

What failed: at slow the testmode bench read 2.46% error, and the transimpedance of each code step rose from 2072 to 2142 Ohm.

Cause: the follower outputs sit near 0.10 V at slow, where the sinks, biased at the overdrive of the W 4 um, L 1 um vbn unit, were at the edge of saturation. Each code lifts outp by about 10 mV and the follower gain changed with it.

Fix: the buffer makes its own sink gate from one vbp unit into a W 8 um, L 0.5 um diode, and the sinks are W 160 um, L 0.5 um. The error at slow is now 1.45% and the steps differ by 1.2%.

## Resistor noise missing from the contributor list

What failed: the first list of the noise bench's largest contributors showed no RF or RL, although RF is the largest source.

Cause: ngspice names a resistor's integrated noise onoise_total_r... with an underscore, where MOSFETs get onoise_total.m..., and the reader only took the dotted form.

Fix: the reader takes both forms and sums only leaf sources per instance. tests/test_noise.py holds a case with both kinds.

## Damping window too narrow for extraction

What failed: the first cut read 0.679 GHz at slow and 85 C and 0.784 GHz at fast and -20 C in the ac bench, and every change of RL, RF or the output capacitor that raised one edge lowered the other.

Cause: the TIA current was set only by (vdd - VGS) / RL, so it ran from 352 uA (slow) to 683 uA (fast), and with it the natural frequency. At fast and -20 C a higher natural frequency lets the photodiode pole pull the response below -3 dB before the TIA peak lifts it.

Fix: each half takes part of its current from a PMOS source on vbp (W 96 um, L 0.5 um) beside a 4.6 kOhm RL. The source's share does not follow the supply and rises with temperature, so the half current now runs from 432 uA (slow, -20 C) to 877 uA (fast, 85 C), and 521 uA at slow and 85 C against 747 uA at fast and -20 C. With RF 2.9 kOhm and an 11 x 11 um output MIM the ac bench reads 0.790 GHz at slow and 85 C and 1.077 GHz at fast and -20 C on the schematic. At fast and -20 C the response holds near -2.5 dB from 0.7 to 1.0 GHz before it falls, so a shallower plateau was kept in preference to a higher slow edge.

## Longer Mc noisier within the OTA's range

What failed: lengthening Mc to 0.25 to 1 um, with its gate held 0.1 V above the OTA's 0.4 V floor at slow and -20 C, raised Mc's noise at fast and 85 C from 1.75 to 2.0 to 2.2 pA/rtHz (scratch device runs at 21.5 uA).

Cause: a long pfet's threshold at slow and -20 C is about 1.1 V, so it has to run near threshold and be 7 to 140 um wide. The minimum-length device's threshold falls from 0.87 V to 0.39 V at fast and 85 C, which leaves it 0.36 V of overdrive.

Fix: Mc stays at L 0.15 um, W 2.9 um, with 4.4 kOhm of source degeneration, which cuts its noise power by about 30%. Md and its replica are L 0.5 um with 22 kOhm in their sources, and Md's gate is filtered (300 kOhm, 16 x 16 um). The noise bench's balance_gm terms at fast and 85 C fell from 140 to 75 nA.

## Balancing bump grew with the offset fixes

What failed: a W 80 um, L 2 um OTA input pair raised the peaking at fast and -20 C from 1.89 to 2.49 dB and cut the balancing phase margin from 72 to 67 degrees.

Cause: the pair's gates load the low-pass capacitors, and the sink mirror's gates with the cascodes' weak gm put the mirror pole near the loop's crossover.

Fix: pair W 80 um, L 1 um, Ch 24 x 24 um and sinks W 3 um, L 15 um. The ac bench reads 1.80 dB at most and the loop bench 73.5 degrees or more. The offset's sigma at slow fell from 1.82 to 1.24 mV over 40 samples.

## Photodiode noise test that could not fail

What failed: the photodiode noise test passed although the density at 10 GHz was 0.53 of the expected value.

Cause: np.allclose was called with its default absolute tolerance of 1e-8, while the densities are near 1e-24 A2/Hz, and the expected curve left out the series resistance and junction.

Fix: the test uses no absolute tolerance and includes the series section in the expected curve for both noise sources. It fails on a silent or halved series resistance, doubled shot noise and a resistor pinned at 27 C.

## Start-up fault read as an error, not a miss

What failed: with the start-up device removed from the bias cell, signoff's fault run reported that no item of the startup row went from pass to fail. The start-up post script had exited with an error, which counts as a run with no value and not as a catch.

Cause: a bias stuck in its zero-current state made the measurement raise an error instead of giving a time.

Fix: a bias current that has not settled within 10% of its operating-point value when the run ends reads as not settled, and the time is reported as the run's length from release (about 4 us), a bound that fails the 2 us limit. The post refuses a run shorter than the limit, so the bound cannot pass. tests/test_startup.py holds both cases.

## Layout rules that the first drawing of the core missed

What failed: the first klayout.db drawing of the core stopped in Magic's DRC and in LVS on a handful of rules that the KLayout deck did not flag, and LVS refused the cell netlists.

Cause: Magic keeps a standard-threshold gate 0.415 um from lvtn along the channel (lvtn.3b), so the strip between an lvt gate and a standard gate in one diffusion must be 0.6 um or more, while KLayout asks only the 0.18 um enclosure. Two lvt gates on either side of a 0.40 um strip left a 0.04 um lvtn gap (lvtn.2). A p+ diffusion that reached out of its n-well read in LVS as pd shorted to the substrate. A gate without a 0.13 um poly end cap on one side gave poly.7 and poly.8, and Magic asks 0.12 um of tap past a tap contact (licon.7). The estimated wire-load capacitors in tia_half and balance_gm are ideal elements, which LVS refuses.

Fix: layout/core.py widens the shared strip between the common-source and cascode gates, covers every lvt strip with lvtn, keeps p+ diffusion 0.18 um inside its well and gives every gate its end caps. The wire-load capacitors left the two drawn cells, since the extraction now gives those loads. Magic's DRC log reports coordinates in a moved frame (27 um up here), while signoff's summary uses the layout's own.

## Model bandwidth 28 to 38% low with RF left floating

What failed: a model whose A0 and w0 were read from the half with RF's input end floating (A0 29.8 and a -3 dB point of 46 MHz at typical), and whose Cin was read at 20 MHz, 0.1 GHz or 1 GHz (392, 319 and 267 fF), gave 0.57 to 0.67 GHz at typical against the transistors' 0.930 GHz (scratch runs of model/open_loop.sp).

Cause: the paper's form assumes that the core amplifier drives RF from no output resistance. The half's output resistance is comparable to RF, so in the loop RF halves the gain (14.1 against 29.8 at typical) and moves its pole up. Below about 30 MHz the reading of Cin also holds the balancing loop's reaction through Mc.

Fix: A0 and RF are read with RF's input end at AC ground while a choke keeps the DC loop closed. With that gain the form A RF / (1 + A + s RF Cin) is exact for a single-stage half. w0 and Cin are fitted from half to twice the natural frequency, and the model lies within 1.2% of the transistors at the three corners. With the fit band fixed anywhere from 0.05 to 1 GHz to 0.5 to 2 GHz instead, it stays within 3.5%.

## Signal half narrower than the receiver

What failed: the model's bandwidth lay within 1.2% of the receiver's at every corner, but up to 18% above the signal half's own response at tia_p. With fbp tied to pd, tia_p reads 0.938 GHz against 1.105 GHz at the output at fast and -20 C, 0.896 against 1.004 GHz at fast and 85 C, and 0.891 against 0.930 GHz at typical (scratch runs).

Cause: vcas comes from a diode-connected W 1.36 um device over a 21.5 kOhm foot with no bypass, so its source impedance is some 25 kOhm. The cascodes' gate-drain capacitance ties it to tia_p, and it follows tia_p at about 0.2 V/V from 0.1 to 1 GHz. vcas moves both cascodes alike, so the current that it induces lowers the gain at tia_p but mostly cancels in the difference of the outputs. tia_n carries about a quarter of tia_p's swing near 1 GHz (fast, 85 C).

Fix: the bias cell puts about 2 pF of nfet_01v8 gate (W 16 um, L 16 um) on vcas, so the halves no longer couple through it and the dummy half stays quiet. In scratch runs a 2 pF capacitor brought the half to 1.110 GHz against the receiver's 1.104 GHz at fast and -20 C. The differential response barely moved (0.7658 against 0.7662 GHz at slow and 85 C in the ac bench), and the start-up time at slow read 0.50 us against 0.53 us before. The TIA loop's phase margin, which is recorded only, fell from 31 to 39 deg to 27 to 33 deg (loop bench, `signoff run signoff/basepeak.toml`), since the vcas line had damped the cascodes a little.

## Model SNR just short of its goal

What failed: the model bench reads an SNR of 19.96 at typical and 18.43 at fast at 5 uA peak-to-peak, against the goal of 20 (a stretch row, which gates nothing). Slow reads 23.57.

Cause: the circuit's own input noise, 0.25 uA at typical and 0.27 uA at fast from 1 MHz to 1 GHz, dominates the photodiode's 0.022 uA at a 3 uA mean. RF of both halves and the common-source devices make most of it, and the peaked response carries their noise up to 1 GHz.

Fix: none taken. A larger RF or a lower natural frequency would cut the noise but would narrow the damping window that the bandwidth rows depend on. The model's bit-error ratio at 5 uA is still below 1e-18 at every corner.

## Record sweeps that stalled or gave no value

What failed: the start-up record at a 1 ms ramp ran for over ten minutes without ending, and the balancing-range record at fast voided its run with a failed measure.

Cause: the ramp deck gave .tran a 1 ns step at every ramp, and ngspice caps its internal step at that, so the 1 ms ramp took over a million steps. At fast the offset never left 5 mV within the first 100 uA sweep, so the .meas found no crossing and the lines after it used a missing value.

Fix: the ramp deck's step scales with the ramp (a two-thousandth of it, 0.2 ns at least), and the balancing range is read by benches/balance_range_post.py over a sweep to 300 uA. A sweep that never leaves 5 mV prints its end as a bound, and tests/test_balance_range.py holds both cases.

## Test-mode slope high at slow, low rc and 85 C

What failed: the crossed-corner record (`make record-crossed`, extracted core) read a test-mode error of 3.16% at ss, 1.62 V, low resistance and capacitance and 85 C, and 4.36% in the worst of 40 mismatch samples there, against 1.50% at the slow corner in CI. Every row still held.

Cause: the injector drew 4.99, 9.98 and 14.96 uA and tia_p moved 11.7 mV for each code, so the TIA and the injector were linear. The follower gain rose from 0.78 to 0.81 over the codes. The outputs rested at 0.116 V, within four thermal voltages of the 0.2 mA sinks' saturation edge in weak inversion, so the sinks' conductance fell as each code lifted outp.

Fix: the sinks carry 0.15 mA (W 120 um), which lifts the outputs by about 13 mV. At that crossing, trial runs of the testmode and ac benches on the extracted core read 2.34% with 0.15 mA sinks, 1.78% with 0.1 mA sinks and 1.40% with followers of twice the width. The two larger changes cost 9 and 28 MHz of the lowest bandwidth (ff, 1.62 V, high rc, 85 C), and the wider followers raised the peaking at slow and 85 C from 1.87 to 2.36 dB. The 0.15 mA sinks cost 2.5 MHz there. They also moved the largest-swing record at typical and 400 uA, where the mean is beyond the balancing loop's range, from no errors to 10 errors.

## Range source beside Mc on at a 12 uA mean

What failed: a pfet_01v8 range source (W 40 um, L 0.25 um, about 1 kOhm to vdd) with its gate on the hold node carried 4 to 11 uA at a 12 uA mean, where it adds its shot noise, and still cancelled only 210 uA at slow and -20 C. A fixed shift of 0.2 to 0.35 V between hold and its gate (an ideal source, scratch runs) kept it off at fast but cut the range at slow and -20 C to 80 to 180 uA. These are dc sweeps of the mean to 400 uA on the schematic core at every corner and both temperature ends.

Cause: at slow and -20 C the hold node rests at 0.53 to 0.64 V at a 12 uA mean, only 0.4 to 0.5 V above the level where the OTA's output loses its gain (0.1 to 0.15 V). Any source that is off at 12 uA must reach 200 uA or more inside that span, and a PMOS at 1.62 V and -20 C needs 1.2 to 1.4 V of gate drive for it.

Fix: the range source is allowed to conduct at low light, and an 80 uA sink on its drain takes that current, so it reaches pd only through its cascode and only beyond the sink's current. At a 12 uA mean it carries 11 to 53 uA, all in the sink, and its cascode passes at most 0.17 uA (schematic op runs at every corner and both temperature ends). The trials below led there.

## Follower's body effect let the supply reach Mc

What failed: a trial that drove Mc's gate from hold through an nfet_01v8_lvt source follower, to lift Mc's working range above the range source's, read 15 to 20 uA/V at -20 C and 64 to 85 uA/V at 85 C on the supply bench (schematic core). Probes in series with each source gave 15.5 uA/V through Mc alone at fast and 85 C, 1 MHz.

Cause: the hold node follows vdd within 5% through Ch, but a source follower with its body on vss passes only about 85% of its gate's ripple, so Mc's gate moved 0.15 V for each volt on vdd.

Fix: with the follower's body tied to its source Mc's share fell to 2.8 uA/V, but that needs an isolated p-well, a device outside the kit list of the design. The follower was dropped. Mc keeps its gate on hold and is widened to W 12 um, which lifts hold at a 12 uA mean by about 0.1 V at slow, enough for the range source's sink.

## Dummy range source that did not copy the real one

What failed: with only a cascode on pdd as the dummy of the range source, gate and source on vdd, the supply figure rose with frequency to 95 uA/V at 500 MHz (fast, 85 C). A full copy of the range source on pdd, its gate on vdd, brought it to 19 to 31 uA/V, still above 5 uA/V from about 150 MHz up. A 2.5 uA sink on each range-source drain then gave 4.6 to 6.3 uA/V at -20 C but 45 to 61 uA/V at 85 C.

Cause: the bare dummy coupled pdd to vdd through its gate overlap, where the real cascode couples pd to vss. With the full copy, the range source's own leakage at 85 C (1 to 3.5 uA) kept its cascode conducting, and vdd reached pd through the range source's large drain junction. With the small sinks, both cascodes' gates sat at vss, so at 85 C the dummy's cascode conducted 2.7 uA in reverse from pdd into its sink.

Fix: both range cascodes take their gate from vcr, a replica of the TIA's input level less a PMOS threshold and about 0.15 V, floored at vss at slow. Neither then conducts in reverse (0.17 uA at most, at fast and 85 C). The sink is 100 uA, so the real cascode stays off at low light, and the dummy is the cascode alone with its source on vss. Mc and Md get matched cascodes on a vdd-referenced gate (vcp), which took the supply figure's flat part from 12 to 2 uA/V. A 0.5 pF capacitor from vcp to vdd removed a 6 uA/V hump near 40 MHz. The supply bench then reads 4.1 uA/V at the worst (fast, -20 C) on the schematic core.

## Overload errors

What failed: the overload bench (PRBS7 from 2 to 402 uA after the loop settles) read 56 and 64 errors at slow (eye 1.2 and -7.2 mV at -20 and 85 C) and 8 and 16 errors at typical on the extracted core. Fast read none.

Cause: the followers' outputs rested about 0.15 V above vss at slow, so an overloaded zero clipped where the sinks left saturation, about 0.14 V below rest, while ones rose 0.3 to 0.55 V. The loop centres the mean of outp and outn, so it drove the balancing current to about 350 uA against the 202 uA mean. During zeros that pushed pd to 1.1 V and tia_p to 0.07 V, and the first one after a run of zeros came out below zero. The settling square wave of the bench hid part of this, because it left hold 20 to 70 mV below the level that the pattern holds it at. With the pattern itself settling the loop, slow still read 72 to 96 errors on the schematic core.

Fix: each follower's gate is lifted about 0.25 V above its tia output by 15 uA from vbp into 20 kOhm, bypassed by 1 pF and trimmed by 338 kOhm to vss (Test-mode error from the buffer's gate lift, below). The outputs then rest 0.29 to 0.51 V above vss, an overloaded zero no longer clips at the sinks first, and the bench reads no errors and a 193 to 644 mV eye at every corner and both temperature ends (`signoff sim signoff/basepeak.toml overload`, extracted core, schematic buffer). The bench settles on 12 whole patterns, after which hold moves by 1.2 mV or less over the judged patterns. Attempts on the way:

- Clamps across RF (W 1, 2, 4 and 8 um, in both directions and in the zero direction only): the eye opened to 103 mV with W 8 in the zero direction, but it stayed off zero and errors remained. W 1 is kept for typical.
- A limiter of two lvt diodes between the midpoints of the split low-pass resistors: no change, since the outputs' difference stays below its knee.
- A fixed balancing current at slow and 85 C read eyes of 414, 290 and 109 mV (the last with errors) at 230, 260 and 290 uA, so a source that saturates just above the 250 uA range would need a window far narrower than the process spread.
- Native followers (nfet_03v3_nvt) rest about 0.6 V higher, and on the schematic core the bench read no errors and a 454 to 596 mV eye at slow. The specification's device set does not include them, and their 0.70 to 0.78 V outputs starved the balancing pair's tail at slow and -20 C, where the low cutoff fell below 10 kHz.
- Native followers with the low-pass tapped 0.35 V lower across a resistor below each output: the offset row fell to 6 of 40 samples, because the taps' I R mismatch lies outside the loop.
- A 2.1 kOhm resistor between each follower and its output, bypassed by 2 pF: offset and overload passed, but the low-pass's 20 kOhm load on the resistor took 0.8 dB off the mid-band transimpedance and raised peaking to 2.36 dB.

## Larger RF against overload

What failed: the TIA with RF raised from 2.9 to 4.2 kOhm, which brings the model's circuit noise at a 3 uA mean to 0.219 to 0.232 uA, read 14 and 24 errors at typical on the overload bench, where the previous TIA read none.

Cause: with the larger RF the same 400 uA swing drives the half deeper into saturation at the zero level. A single one after six zeros then reaches only -158 mV, because the half has not recovered within one bit.

Fix: the clamps across RF above. RF 3.5 kOhm was also tried (typical clean without clamps, slow 12 and 24 errors), but it let the bandwidth at fast and -20 C dip below -3 dB at 0.65 GHz with the output capacitor it needed.

## Supply sensitivity of the extracted core

What failed: the supply row read 6.38 uA/V at slow and -20 C, at 500 MHz, on the extracted core, against 4.1 uA/V or less on the schematic core. Once that was fixed, it read 5.41, 5.22 and 5.08 uA/V at fast and -20, 27 and 85 C.

Cause: the range cascode's interleaved strips put 1.23 fF from pd to mr_drain in the extraction, where the dummy cascode's strips put the same coupling from pdd to vss. At a 12 uA mean mr_drain follows vdd above 100 MHz through the range source's large drain junction to its vdd well. Setting that one coupling to zero in the extracted netlist gave 4.37 uA/V at slow and -20 C. At fast the same pickup had cancelled another of the opposite sign. Dropping groups of the balancing source's extracted wiring capacitances in an edited netlist traced that one to Md's source, which hangs from vdd through 22 kOhm: its 0.33 fF to vss and 0.41 fF to the replica's gate let it lag vdd, so Md's current followed the supply. Dropping those two alone gave 4.71 and 4.93 uA/V at fast and -20 C.

Fix: an accumulation capacitor (PMOS W 8 L 8, gate on mr_drain, its own well on vss) keeps mr_drain quiet, and a 4 x 4 um MIM from Md's source to vdd ties that node to the supply above a few hundred MHz. The MIM is ringed in met4 and floored in met3 on vdd, because its first drawing added 0.7 fF from the source to the substrate and gave almost nothing. The drawn core reads 4.24, 3.97 and 3.70 uA/V at fast, 2.83, 1.54 and 1.07 uA/V at slow, and 4.24 uA/V at worst over the 48 crossed points (`signoff sim records/crossed.toml supply`). The noise at typical and 85 C rose from 0.244 to 0.245 uA. At a 250 uA mean, where the range cascode conducts slightly into triode, the accumulation capacitor lowers the extracted bandwidth from 0.727 to 0.715 GHz at slow and 85 C and from 1.002 to 0.819 GHz at fast and -20 C, which no row judges. Attempts on the way:

- A dummy range source and cascode on pdd (notes above), which left the dummy's own paths.
- The accumulation capacitor alone, at other sizes in edited extractions: an ideal 0.03 to 0.15 pF traded fast against slow (4.70 and 5.78 uA/V at 0.03 pF, 5.15 and 4.98 at 0.15 pF, fast and slow at -20 C), and L 4 to 6 um read 5.09 to 5.27 at fast.
- Equalising single couplings of the two halves in edited extractions (tia_p and tia_n to vdd, vss and vbp, pd and pdd to vss and vcas, Mc's drain-source coupling against Md's) moved fast and -20 C by 0.15 uA/V at most.
- A larger bleed (100 or 120 uA) at sf, 1.62 V, high rc and -20 C, where the range cascode conducted 0.18 uA, brought that crossed point only from 5.9 to 5.6 uA/V. The MIM on Md's source brought it to 3.9 uA/V.

## Test-mode error from the buffer's gate lift

What failed: with the gate lift as first built (10 uA into 20 kOhm, bypassed by 1 pF), the test mode read 6.9 and 7.2% at fast, against 5%.

Cause: the lift passes 0.992 of tia_p at dc, set by the lift source's output conductance against 20 kOhm, and 0.943 above 10 MHz, set by the gate's own capacitance against the 1 pF. The test mode steps its codes at dc and compares them with the mid-band transimpedance, so the 5% shelf lands in its error.

Fix: a 338 kOhm resistor from each gate to vss trims the dc gain to the capacitive divider's, and the lift current rose to 15 uA to keep the lift. The test mode reads 1.6% or less.

## Planted fault for the range source not drawn

What failed: three slips of the range source were tried as a planted fault caught by balance_range. A range source entered at W 28 or 140 um, at L 2 um, or its resistor at w 0.35 um or l 6 um made layout/core.py draw a core whose extraction shorted two ports or lost the hold net. A sink at L 0.25 or 0.15 um instead of 1 um took several times its current, but the range source still covered 295 uA or more at slow. A range cascode of W 1.68 um shorted pd to the substrate.

Cause: the drawing places the range source, its resistor and the right-hand column from the present sizes, and a smaller device leaves straps that no longer land. The range source has a wide margin once its resistor is 0.47 kOhm.

Fix: both range cascodes at W 4 um instead of 20 um draw cleanly and cap the range at 175 to 200 uA at slow, so balance_range catches them (tests/faults/range_cascode_narrow.patch).

## Range source's resistor weaker when drawn

What failed: with the range source's resistor at w 1.41 um and l 1.2 um, the extracted core cancelled only 210 uA at slow and 85 C (230 to 241 uA with an 80 uA sink reduced to 60 uA), against 290 uA on the schematic (balance_range bench, scratch runs).

Cause: layout/core.py draws every resistor as at least two segments, so a 1.2 um resistor gets a second pair of heads. At w 1.41 um the heads dominate, and the drawn resistor is 0.93 kOhm at slow against 0.62 kOhm for one piece.

Fix: the resistor is w 2.85 um, 0.47 kOhm as drawn, laid flat beside the replica chain. The extracted range is beyond 300 uA at every corner and temperature. The cell's comment gives the drawn value, since the schematic's single piece reads lower.

## Balancing loop phase margin at 250 uA after the TIA change

What failed: with RF at 4.2 kOhm and the range source at W 280 um, the loop read 55 deg at a 250 uA mean at fast and 85 C (schematic core), below 60 deg at six of nine points.

Cause: the loop's gain constant grows with RF, by about 3 dB, and the wider range source has more transconductance.

Fix: the MOS capacitor on hold was doubled to 1200 um2, which gave 67.7 deg on the schematic and 61.0 deg on the extracted core (fast, 85 C), with 59.6 deg at one crossed corner. The margin is thin.

## Doubled output capacitor fault not drawable

What failed: the planted fault that doubled each half's output MIM (13 x 10 or 6.5 x 20 um) made layout/core.py draw vias across the output risers, and the extraction shorted tia_p, tia_n and vss, so the bandwidth row would have failed for the wrong reason.

Cause: the new bank leaves the output capacitors only their own footprint.

Fix: the circuit fault is now a buffer whose followers are entered at a tenth of their width, which the model agreement row catches (22% at fast against 10%). The buffer is not drawn, so the fault needs no layout.

## Narrow follower fault no longer caught by the model

What failed: the planted fault that enters both buffer followers at a tenth of their width (W 9.6 um) was caught by model_agreement before the gate lift. With the lift it reads a model error of 2.3, 2.5 and 6.5% at typical, slow and fast against the 10% limit.

Cause: with the gates lifted, the narrow followers run in strong inversion with room above the sinks at rest, so the outputs' pole stays near 2.5 GHz and the receiver loses only about 3% of its bandwidth at fast.

Fix: the narrow followers' larger gate-source drop takes back most of the room that the lift gives the outputs, whose common mode falls from 0.289 to 0.164 V at slow and -20 C, and the overload bench then reads 53 and 16 errors at slow (eye -5.2 and 56 mV at -20 and 85 C). Naming overload_function for the fault caught it, but the fault reruns that bench at every corner two runs at a time, and CI took 25 min. A row of the project's own, output_common_mode, holds the outputs' rest level at 0.25 V or more at every corner and temperature from the short ac bench, and the fault names it. A second fault, the two gate-lift capacitors left out, guards the lift itself and is caught by model_agreement (565% at typical, where the receiver falls to 0.14 GHz), so one circuit fault still moves a figure of the model.
