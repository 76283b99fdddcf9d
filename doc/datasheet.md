# basepeak

basepeak is the receiver front end of a 1.25 Gb/s short-reach optical link on SKY130. It turns the current of a slow on-chip photodiode (0.45 GHz on its own) into a differential voltage for a data-recovery sampler. An under-damped shunt-feedback transimpedance amplifier (TIA) lifts the response where the photodiode rolls off, so the receiver's bandwidth reaches 0.75 GHz or more at every corner with no equalizer. It is built from 1.8 V devices (nfet_01v8, nfet_01v8_lvt, pfet_01v8, res_high_po and cap_mim_m3_1) on one 1.62 to 1.98 V supply, over -20 to 85 C.

## Block diagram

```
            vdd
             |
 photodiode  |   tia_half (signal)                        buffer                  sampler
 (bench) ---pd--[lvt CS, cascode, RL, Isrc, RF, CL]--tia_p--[lift, lvt follower]--outp--|| 50 fF
             |                                                                     |
  injector --+    balance_gm <---- balance_lpf <-----------------------------------+
  (iref,     |    (OTA, freeze,     (RC, 8 MHz)                                    |
   code)     |     Ch, Mc, Mr, Md)                                                 |
 dummy pd --pdd-[lvt CS, cascode, RL, Isrc, RF, CL]--tia_n--[lift, lvt follower]--outn--|| 50 fF
                  tia_half (dummy)
            bias (beta multiplier with start-up): vbn, vbp, vcas
            core (drawn): both tia_half instances and balance_gm
 sequencer.sv: clk, rst_n, test -> freeze, code[1:0], strobe
```

Each TIA half is a cascoded common-source stage on an nfet_01v8_lvt device (W 68 um, L 0.15 um) with a 4.2 kOhm feedback resistor and a 0.13 pF output capacitor. Its current comes partly from a 3.3 kOhm load resistor and partly from a PMOS source on the bias line, which does not follow the supply, so the natural frequency spreads less over the corners. Two minimum lvt diodes across the feedback resistor stay off within about 0.3 V and limit the swing under overload. The second half sees only a dummy photodiode and gives the reference output. The balancing loop low-passes both buffer outputs, and a folded-cascode OTA integrates onto the hold node, whose capacitance is a 1.2 pF MIM and a MOS capacitor that inverts as the hold node falls. The hold node drives Mc, which sources the first tens of uA into pd, and the range source Mr (W 280 um, L 0.5 um, about 0.47 kOhm), which takes over above that. An 80 uA sink on Mr's drain takes its current at low light, and a cascode whose gate is one PMOS threshold below a replica of the TIA's input passes the rest to pd. Mc and the fixed source Md on pdd reach their inputs through matched cascodes on a vdd-referenced gate, and a copy of Mr's cascode loads pdd, so both inputs see the same junctions and the same supply path. The buffer's low-threshold source followers drive the sampler. Each follower's gate sits about 0.25 V above its TIA output, lifted by 15 uA from vbp into 20 kOhm, which a 1 pF MIM bypasses above 8 MHz and a 338 kOhm resistor to vss trims to the same gain at dc. The outputs then rest 0.29 V or more above vss, so an overloaded zero does not clip at the sinks before the TIA clips, and the loop, which averages the outputs, keeps the eye centred. An accumulation capacitor on Mr's drain keeps that node quiet at high frequency, so the supply does not reach pd through the range cascode's strips, and a small MIM ties Md's source to vdd, so Md's current does not follow the supply above a few hundred MHz. In test mode the injector draws 0, 5, 10 or 15 uA from pd, mirrored from the tester's reference current, so a tester can measure the transimpedance with no light.

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V, ground |
| pd | analog in | photodiode cathode, signal TIA input; light draws current out of pd |
| pdd | analog in | dummy photodiode cathode, dummy TIA input |
| outp, outn | analog out | differential output to the sampler, outp rises with light. The common mode rests at 0.29 V (slow, -20 C) to 0.51 V (fast, 85 C), which are also its extremes over the crossed corners, so the sampler's input pair must be PMOS. Each output is specified into 50 fF. |
| iref | analog in | 5 uA test reference current, sourced by the tester into the pin. It must be applied at least 5 us before TEST rises, so that the pin and the mirror have settled. |
| freeze | logic in | 1 holds the balancing loop (Ch keeps the hold node, which drives Mc and the range source) |
| code0, code1 | logic in | injector code, 5 uA a unit drawn from pd |

## Test sequencer

The sequencer (rtl/sequencer.sv, synthesised to sky130_fd_sc_hd) turns the tester's TEST into the freeze and code steps. Its ports are clk (the tester's 50 MHz clock), rst_n (asynchronous, active low), test (asynchronous), freeze, code[1:0] and strobe. After reset every output is 0. test passes a two-flop synchroniser, so freeze rises on the second or third clock edge after test. Counting clock cycles from the edge that sets freeze:

| Cycles | code | strobe | freeze |
|---|---|---|---|
| 0 to 3 | 0 | 0 | 1 |
| 4 to 7 | 0 | 1 in cycle 7 | 1 |
| 8 to 11 | 1 | 1 in cycle 11 | 1 |
| 12 to 15 | 2 | 1 in cycle 15 | 1 |
| 16 to 19 | 3 | 1 in cycle 19 | 1 |
| 20 until test falls | 0 | 0 | 1 |

When the synchronised test falls, at any point of the sequence, code returns to 0 on the next edge and freeze is released one cycle later. A tester reads outp - outn while strobe is high and takes the transimpedance as the slope of the four readings against 0, 5, 10 and 15 uA. An asserted rst_n clears every output at once. The sequencer's outputs reach the freeze and code pins through standard-cell buffers.

## Electrical characteristics

The conditions are those of the benches unless a row says otherwise: the photodiode bench model on pd and its dark copy on pdd, 50 fF on each output, a 12 uA mean photocurrent, the tester idle (freeze and code low through 50 Ohm, no reference current). Typical is tt, 1.8 V, 27 C. The worst column covers slow (ss, 1.62 V, high resistance and capacitance) and fast (ff, 1.98 V, low resistance and capacitance), each at -20, 27 and 85 C where the row says so, and otherwise slow at -20 C and fast at 85 C. In the source column, extracted means the drawn core (both TIA halves and balance_gm) from its Magic extraction, with the buffer, low-pass, injector and bias from their schematics with junction areas and estimated wire loads. Model means the behavioural model with parameters from the extracted core at the same corner. Every figure comes from `signoff run signoff/basepeak.toml` as CI runs it (build/signoff/basepeak/spec/values.csv), except the core's own row, which comes from `signoff run signoff/core.toml`.

| Parameter | Conditions | Typical | Worst over corners | Limit | Source | Bench |
|---|---|---|---|---|---|---|
| Bandwidth, photodiode attached | first -3 dB crossing above 50 MHz, three temperatures | 0.899 GHz | 0.751 GHz (slow, 85 C) | at least 0.65 GHz | extracted | ac |
| Mid-band transimpedance | 50 MHz, photocurrent to outp - outn, three temperatures | 70.5 dBOhm | 68.9 dBOhm (fast, -20 C) | at least 60 dBOhm | extracted | ac |
| Peaking above mid-band | whole response, three temperatures | 0.61 dB | 2.19 dB (slow, 85 C) | at most 3 dB | extracted | ac |
| Low cutoff | balancing loop, 12 uA mean, three temperatures | 0.11 MHz | 0.15 MHz (fast, 85 C) | at most 2 MHz | extracted | ac |
| Low cutoff at 250 uA | balancing loop, 250 uA mean, three temperatures | 0.80 MHz | 1.00 MHz (fast, 85 C) | at most 2 MHz | extracted | ac |
| Input-referred noise | 1 MHz to 1 GHz, .noise, three temperatures | 0.229 uA | 0.245 uA (typical, 85 C) | at most 0.4 uA | extracted | noise |
| Vertical eye | PRBS7 at 1.25 Gb/s, 2 to 22 uA, -20 and 85 C as well | 54.1 mV | 51.3 mV (slow, -20 C) | at least 10 mV | extracted | eye |
| Bit errors | as the eye | 0 | 0 | 0 | extracted | eye |
| Total power | during the eye run | 3.26 mW | | at most 10 mW | extracted | eye |
| Output common mode | (outp + outn) / 2, three temperatures | 0.378 V | 0.289 to 0.506 V | at least 0.25 V (project's row) | extracted | ac |
| Input range | largest mean with the output offset within 5 mV, dc sweep to 300 uA, three temperatures | beyond 300 uA | beyond 300 uA | at least 250 uA | extracted | balance_range |
| Supply sensitivity | input-referred current per volt on vdd, 1 to 500 MHz, 12 uA mean, three temperatures | 1.9 uA/V | 4.2 uA/V (fast, -20 C, near 10 MHz) | at most 5 uA/V | extracted | supply |
| Overload eye and errors | PRBS7 from 2 to 402 uA after the loop settles, -20 and 85 C | 414 mV, 0 (-20 C) | 193 mV, 0 (slow, -20 C) | at least 10 mV, no errors | extracted | overload |
| Balancing loop phase margin | loop broken at the low-pass inputs, 12 uA mean, three temperatures | 87 deg | 86.6 deg (fast, 85 C) | at least 60 deg | extracted | loop |
| Balancing loop phase margin at 250 uA | as above, 250 uA mean | 64 deg | 62.2 deg (fast, 85 C) | at least 60 deg | extracted | loop |
| TIA loop phase margin | loop broken between pd and fbp, three temperatures | 30 deg | 27 deg (slow, -20 C) | recorded | extracted | loop |
| Bias start-up time | 1 us supply ramp, and full supply from the zero-current state | 0.30 us | 0.44 us (slow) | at most 2 us | extracted | startup |
| Test-mode transimpedance error | dark, sequencer in Icarus, against the 50 MHz value, -20 and 85 C as well | 0.80 % | 1.61 % (fast, -20 C) | at most 5 % | extracted | testmode |
| Hold step at the release of freeze | testmode bench, -20 and 85 C as well | -6.0 mV | -8.1 mV (fast, 85 C) | | extracted | testmode |
| Output offset within 5 mV | slow, 40 mismatch samples, dark and 12 uA | | 40 of 40 | at least 95 % | extracted | offset |
| Output offset, three sigma | slow, 40 mismatch samples, 12 uA, about the mean | | -3.55 to 3.78 mV | within 5 mV (project's stretch row, met) | extracted | offset |
| Core transimpedance | tia_p - tia_n at 50 MHz, core alone with its bias from references, three temperatures | 72.4 dBOhm | 70.9 dBOhm (fast, -20 C) | at least 60 dBOhm | extracted | core_ac |
| Photodiode model bandwidth | alone into 50 Ohm | 0.451 GHz | 0.451 GHz | 0.44 to 0.46 GHz | bench model | pd |
| Model bandwidth against the transistors | model against the ac bench at the same corner | 0.16 % | 1.32 % (fast) | at most 10 % | model | model |
| Model SNR | 5 uA peak-to-peak, 3 uA mean | 22.71 | 21.12 (fast) | at least 20 (project's snr row and the stretch row, met) | model | model |
| Sequencer setup slack | routed, ss 100 C 1.60 V cells, 5% derate, 20 ns clock | 12.05 ns | | at least 0 | routed netlist | flow |
| Sequencer hold slack | routed, ff -40 C 1.95 V cells, 5% derate | 0.16 ns | | at least 0 | routed netlist | flow |
| Sequencer routing violations | detailed routing | 0 | | 0 | routed layout | flow |
| Sequencer testbench failures | self-checking testbench against a reference model | 0 | | 0 | RTL | sequencer |
| Sequencer outputs unknown after reset | Icarus reset test | 0 | | 0 | RTL | sequencer |

At slow the peaking is the TIA's own peak near 0.6 GHz, because the half's open-loop gain is highest there and its damping lowest. The TIA loop's phase margin is low by design, since the damping factor of 0.25 to 0.30 is what lifts the photodiode's roll-off. At a 250 uA mean the response peaks by 2.5 to 3.0 dB and the bandwidth is 0.715 to 0.856 GHz, which no row judges. The supply figure is 4.24 uA/V at worst in CI and over the crossed corners.

## Typical performance

![response over the corners](response_corners.png)

The receiver's response at every corner and temperature, extracted core (`make plots`, from `signoff sim signoff/basepeak.toml ac noise --corner typical,slow,fast`).

![response at 12 and 250 uA](response_range.png)

The response at slow with a 12 uA and a 250 uA mean, at -20, 27 and 85 C, extracted core (`make plots`, from the ac bench). At 250 uA the range source carries the light, the low cutoff moves up to about 0.66 MHz, and the balancing loop's bump near 2 MHz reaches about 2.5 dB. Above 200 MHz the TIA's peak is about 1.5 dB lower than at 12 uA, because pd sees the capacitor on the range source's drain through the range cascode, which runs slightly into triode there, and the bandwidth at 85 C is 0.715 GHz against 0.751 GHz.

![eye at typical](eye_typical.png)

The eye at typical for PRBS7 at 1.25 Gb/s and 2 to 22 uA, extracted core (`make plots`, from the eye bench at typical).

![noise density](noise_density.png)

The input-referred noise density at a 12 uA mean, extracted core (`make plots`, from the noise bench). The rise below 3 MHz is the balancing loop's noise near its crossover, and the rise near 1 GHz is the TIA's input capacitance against RF's noise.

![model bit-error ratio](model_ber.png)

The model's bit-error ratio against the peak-to-peak photocurrent, with the light's levels scaled from the eye bench's (mean 0.6 of the swing), and parameters from the extracted core at each corner (`make plots`, from the model bench). A ratio of 1e-12 needs about 3.5 uA (slow, fast) to 3.7 uA (typical) peak-to-peak, read from the plot.

## Behavioural model

The model (model/receiver.py) cascades the photodiode's transit-time pole (1 kOhm and 352 fF, 0.452 GHz) with the second-order shunt-feedback TIA of "A High-Speed CMOS Integrated Optical Receiver With an Under-Damped TIA" (section II-B), with the bridge capacitance Cb from the input to the output across RF. The model bench (model/bench.py) takes A0 and RF at 10 kHz with RF's input end at AC ground, fits w0 to the half's open-loop gain and Cin to pd's input admittance from half to twice the natural frequency, reads Cb from the extracted core, and takes the circuit's noise from a .noise of the receiver. The SNR is the peak-to-peak signal over the root-sum-square of the photodiode's shot noise (2q times the mean through its pole) and the circuit's noise.

| Parameter | Typical | Slow, -20 C | Fast, 85 C |
|---|---|---|---|
| A0 | 16.33 | 17.17 | 13.81 |
| w0 | 0.291 GHz | 0.228 GHz | 0.398 GHz |
| RF | 4471 Ohm | 4949 Ohm | 3967 Ohm |
| Cin | 273.3 fF | 273.5 fF | 272.9 fF |
| Cb | 0.45 fF | 0.45 fF | 0.45 fF |
| Damping factor | 0.265 | 0.252 | 0.298 |
| Natural frequency | 0.809 GHz | 0.698 GHz | 0.930 GHz |
| Model and transistor bandwidth | 0.901, 0.899 GHz | 0.813, 0.811 GHz | 0.950, 0.938 GHz |
| Circuit noise at a 3 uA mean | 0.219 uA | 0.188 uA | 0.236 uA |

## Layout

![core layout](core_layout.png)

The drawn core holds both TIA halves and balance_gm in 100.0 by 83.2 um (`make layout` writes build/gds/core.gds from layout/core.py, and `make layout-png` draws the picture). The two halves' common-source and cascode fingers share one diffusion in an A B B A pattern, and their PMOS sources share one n-well in the same pattern. RL and RF of both halves lie in one bank, with a grounded guard between every two rows, under the two mirrored output capacitors, whose top plates are the outputs. Each RF is folded into two rows, so that its heads end together beside the two overload clamps of its half. Each pair of half buses (pd and pdd, tia_p and tia_n) runs in met3 and met1 astride a grounded met2 track. The cascodes of Mc, Md and the range source form one row under the TIA, mirrored about its centre line. The OTA's input pair is common-centroid. The MOS capacitor on hold fills the column on the right under Ch and the cascode gate capacitors, with the cascode gate biases above it. `signoff run signoff/core.toml` finds no error in Magic's or KLayout's DRC and matches the layout to the schematic in netgen. In the extraction (`signoff extract signoff/core.toml core`), the capacitance from pd and fbp to tia_p is 0.45 fF against the 2 fF allowed, most of it between the contacts of the two clamps, from pd and fbp to pdd and fbn 0.80 fF (at most 1 fF) and from tia_p to tia_n 1.80 fF (at most 2 fF). pd carries 9.7 fF of wiring, pdd 10.2 fF, fbp and fbn 2.3 fF each and tia_p 36.9 fF, part of which is Magic's plate capacitance of the output MIM, which the kit probably counts twice.

## Records

These sweeps are too long for CI. They run once with `make records` (records/records.toml, the same receiver with the extracted core), and their logs go to build/records. The first table below is of the present design. The others come from that run on an earlier design, before the range source, the cascoded balancing sources, the overload clamps, the TIA with RF at 4.2 kOhm and the buffer's gate lift, and the sweeps have not been run again on the present design. The balancing range and the supply and overload figures of the present design are in the electrical characteristics above.

### Crossed corners of the present design

The rows below ran at the 16 crossings of records/crossed_corners.toml (ss, ff, sf and fs at 1.62 and 1.98 V with high and low resistance and capacitance), at -20, 27 and 85 C, with `signoff sim records/crossed.toml ac loop supply overload balance_range --corner ...` on the present design (extracted core, the other blocks schematic). The supply bench ran again once Md's source had its MIM. In that run the overload bench settled on 16 patterns and the range sweep stepped 10 uA, against 12 patterns and 20 uA steps in CI. The rest of `make record-crossed` and `make record-crossed-sweeps` has not been run on it.

| Figure | Worst over the crossings | Where | Worst in CI | Limit |
|---|---|---|---|---|
| Largest mean with the offset within 5 mV | beyond 300 uA at all 48 points | | beyond 300 uA | at least 250 uA |
| Balancing loop phase margin, 250 uA mean | 60.8 deg | fs, 1.98 V, high rc, 85 C | 62.2 deg | at least 60 deg |
| Low cutoff, 250 uA mean | 1.06 MHz | fs, 1.98 V, low rc, 85 C | 1.00 MHz | at most 2 MHz |
| Supply sensitivity, 1 to 500 MHz | 4.24 uA/V | ff, 1.98 V, low rc, -20 C | 4.24 uA/V | at most 5 uA/V |
| Overload, PRBS7 from 2 to 402 uA | no errors at all 32 points, eye 191 mV | ss, 1.62 V, high rc, -20 C | 193 mV | no errors, at least 10 mV |
| Bandwidth, 12 uA mean | 0.722 GHz | ff, 1.62 V, high rc, 85 C | 0.751 GHz | at least 0.65 GHz |
| Peaking, 12 uA mean | 2.19 dB | ss, 1.62 V, high rc, 85 C | 2.19 dB | at most 3 dB |
| Mid-band transimpedance | 68.8 dBOhm | ff, 1.62 V, low rc, -20 C | 68.9 dBOhm | at least 60 dBOhm |
| Balancing loop phase margin, 12 uA mean | 81.2 deg | sf, 1.62 V, high rc, -20 C | 86.6 deg | at least 60 deg |
| TIA loop phase margin | 25.8 deg | ss, 1.98 V, high rc, -20 C | 27.3 deg | recorded |

Every row holds at every crossing. The balancing loop's phase margin at 250 uA keeps 0.8 deg at its worst crossing, and the bandwidth keeps 6% above the 0.683 GHz that the design aims for after the macro is drawn.

### Test mode over mismatch

`make record-testmode` runs the testmode bench over 40 mismatch samples at each corner (fixed seeds), with the sequencer in Icarus and the dark photodiode.

| Corner | Transimpedance error, lowest to highest | Sigma | Limit |
|---|---|---|---|
| Typical | 0.13 to 1.93 % | 0.45 % | at most 5 % |
| Slow | 0.23 to 2.38 % | 0.51 % | at most 5 % |
| Fast | 0.00 to 1.48 % | 0.39 % | at most 5 % |

Every sample meets the 5% limit. The settling at each strobe stays below 0.12% of a code step.

### Start-up over supply ramps

`make record-startup` ramps the supply from 0 in 10 ns to 1 ms at each corner and takes the time from 90% supply to 90% of the settled bias current (the slower of the vbn and vbp lines). A negative time means that the bias had settled before the supply reached 90%.

| Ramp | Typical | Slow | Fast |
|---|---|---|---|
| 10 ns | 0.34 us | 0.47 us | 0.30 us |
| 100 ns | 0.35 us | 0.48 us | 0.30 us |
| 1 us | 0.33 us | 0.50 us | 0.20 us |
| 10 us | settled before (-1.0 us) | settled before (-0.1 us) | settled before (-2.0 us) |
| 100 us | settled before (-12 us) | settled before (-4.5 us) | settled before (-17 us) |
| 1 ms | settled before (-124 us) | settled before (-46 us) | settled before (-174 us) |

Every ramp meets the 2 us limit.

### Range of the balancing loop

`make record-balance` sweeps the mean photocurrent from the dark to 300 uA in 1 uA steps and records the first mean at which the output offset leaves 5 mV. The same bench runs in CI for the balance_range row. A sweep whose offset stays within 5 mV prints its end, 300 uA, as the range with range_beyond_sweep = 1, since the true range is then larger.

| Corner | Largest mean cancelled | Mc's gate there |
|---|---|---|
| Typical | 73.1 uA | 0.20 V |
| Slow | 41.7 uA | 0.15 V |
| Fast | 110.2 uA | 0.27 V |

The range ends when Mc's gate has fallen to about 0.15 to 0.27 V and Mc leaves saturation.

### Largest photocurrent swing

`make record-swing` runs the eye bench with the light's low level at 2 uA and a swing of 20, 50, 100, 200 and 400 uA peak-to-peak, so the mean rises with the swing (2 uA plus half the swing, roughly).

| Swing | Typical | Slow | Fast |
|---|---|---|---|
| 20 uA | 37.4 mV, 0 errors | 33.6 mV, 0 errors | 38.2 mV, 0 errors |
| 50 uA | 92.8 mV, 0 errors | 84.8 mV, 0 errors | 95.0 mV, 0 errors |
| 100 uA | 179.4 mV, 0 errors | 181.7 mV, 0 errors | 187.6 mV, 0 errors |
| 200 uA | 346.5 mV, 0 errors | 244.0 mV, 10 errors | 346.6 mV, 0 errors |
| 400 uA | 376.5 mV, 10 errors | -206.4 mV, 74 errors | 654.5 mV, 0 errors |

The largest swing with an open eye and no errors is 400 uA at fast, the largest tested, 200 uA at typical and 100 uA at slow. Where the mean (2 uA plus half the swing) exceeds the loop's range, 41.7 uA at slow and 73 uA at typical, the output carries an offset and bits slice wrong although the eye is still open. At typical and 400 uA the TIA also compresses (the eye grows from 347 to 377 mV only). With 0.2 mA follower sinks, typical at 400 uA read no errors (388.7 mV), so that point lies at the edge.

### Crossed corners

`make record-crossed` runs the benches at the crossings that the supply, temperature and process ranges allow, beyond the three corners of CI (records/crossed.toml for the receiver and records/crossed_core.toml for the core alone, both on the corners of records/crossed_corners.toml). Like the other records, it simulates the extracted core with the buffer, low-pass, injector and bias from their schematics. Each of ss, ff, sf and fs is taken at 1.62 and 1.98 V with high and with low resistance and capacitance, at -20, 27 and 85 C, which makes 48 points a bench. The model and the power are taken at 27 C only. The output offset runs over 40 mismatch samples at five crossings at 1.62 V, and test mode over 40 samples where it reads highest. `make record-crossed-sweeps` (records/crossed_records.toml) takes the start-up ramps, the balancing range and the swing sweep of the records above to the same 48 points, and the output offset over 40 samples to the eight crossings at 1.98 V, at -20 and 85 C.

| Figure | Worst over the crossings | Where | Worst in CI | Limit |
|---|---|---|---|---|
| Bandwidth | 0.747 GHz | ff, 1.62 V, high rc, 85 C | 0.764 GHz | at least 0.65 GHz |
| Peaking | 1.86 dB | ss, 1.98 V, high rc, 85 C | 1.82 dB | at most 3 dB |
| Mid-band transimpedance | 65.2 dBOhm | ss, 1.62 V, low rc, -20 C | 65.6 dBOhm | at least 60 dBOhm |
| Low cutoff | 0.42 MHz | ss, 1.98 V, low rc, -20 C | 0.37 MHz | at most 2 MHz |
| Core transimpedance, core alone | 67.0 dBOhm | ss, 1.62 V, low rc, -20 C | 67.1 dBOhm | at least 60 dBOhm |
| Input-referred noise | 0.295 uA | ss, 1.62 V, low rc, 85 C | 0.277 uA | at most 0.4 uA |
| Vertical eye | 33.5 mV | ss, 1.98 V, high rc, 27 C | 33.6 mV | at least 10 mV |
| Bit errors | 0 | every point | 0 | 0 |
| Balancing loop phase margin | 74.0 deg | ss, 1.98 V, low rc, 85 C | 75.2 deg | at least 60 deg |
| TIA loop phase margin | 25.6 deg | ss, 1.98 V, high rc, -20 C | 27.0 deg | recorded |
| Bias start-up time | 0.55 us | sf, 1.62 V, high rc, -20 C | 0.50 us | at most 2 us |
| Bias start-up time, supply ramps of 10 ns to 1 ms | 0.53 us (1 us ramp) | sf, 1.62 V, high rc, -20 C | 0.50 us (slow, record) | at most 2 us |
| Test-mode transimpedance error | 2.34 % | ss, 1.62 V, low rc, 85 C | 1.81 % | at most 5 % |
| Test-mode error, 40 mismatch samples | 1.25 to 3.43 % (sigma 0.47 %) | ss, 1.62 V, low rc, 85 C | | at most 5 % |
| Output offset within 5 mV, 40 mismatch samples | 40 of 40 at each | five crossings at 1.62 V | 40 of 40 | at least 95 % |
| Output offset within 5 mV, 40 mismatch samples, 1.98 V | 40 of 40 at each (largest 3.45 mV) | eight crossings at -20 and 85 C | | |
| Output offset, three sigma at 12 uA | 4.50 mV | sf, 1.62 V, high rc, -20 C | 4.45 mV | within 5 mV (stretch) |
| Largest mean that the balancing loop cancels | 41.1 uA | sf, 1.62 V, high rc, -20 C | 41.7 uA (slow, record) | |
| Largest swing with an open eye and no errors | 100 uA | ss and sf, 1.62 V, high rc, -20 C | 100 uA (slow, record) | |
| Output common mode | 0.115 to 0.206 V | ss, 1.62 V, low rc, -20 C and ff, 1.98 V, high rc, 85 C | 0.117 to 0.202 V | |
| Model bandwidth against the transistors | 2.81 % | ff, 1.98 V, high rc, 27 C | 2.35 % | at most 10 % |
| Total power | 4.14 mW | fs, 1.98 V, low rc, 27 C | 2.85 mW (typical) | at most 10 mW (typical) |

Every point meets every binding row and the project's own rows. The model's SNR, a stretch goal, reads 19.07 to 22.97 and misses 20 at 6 of the 16 crossings, as it does at typical and fast. The sequencer's testbench has no transistor corner, and its flow times the standard cells' own slow and fast corners, so neither was crossed. The lowest bandwidth is at ff and 1.62 V with high resistance and capacitance, 2% below the slow corner's at 85 C. In the offset run at sf, 1.62 V, high rc and -20 C, the lowest samples give 4.14 uA from Md and 3.27 uA through Mc in the dark, and Mc's gate keeps 0.037 V above its 0.4 V floor at 12 uA, against 4.43 uA, 3.68 uA and 0.038 V at slow. The test-mode error read 3.16% at ss, 1.62 V, low rc and 85 C before the follower sinks were cut to 0.15 mA (doc/failures.md), and the test-mode row now runs at -20 and 85 C at each corner in CI as well.

The balancing range follows the supply. It is 41 to 67 uA at 1.62 V and 79 to 110 uA at 1.98 V. The swing sweep follows the resistance and capacitance corner. With low rc every crossing takes 400 uA with no errors. With high rc the largest clean swing is 200 uA, and 100 uA at ss and sf at 1.62 V and -20 C, as at the slow corner. Beyond the loop's range the rest of the mean offsets the output, and more so with high rc. At a 200 uA mean the balancing-range sweep reads 366 mV with high rc against 257 mV with low rc at ss and 1.62 V, and 242 against 140 mV at ff and 1.98 V (27 C). At 1.98 V the lowest Md sample gives 4.74 uA and Mc keeps at least 4.06 uA in the dark (sf, high rc, -20 C). Mc's gate keeps 0.144 V below its vdd - 0.3 V ceiling in the dark at ff, high rc and 85 C, its closest approach, and 0.42 V above its floor at 12 uA.
