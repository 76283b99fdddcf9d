# basepeak

basepeak is the receiver front end of a 1.25 Gb/s short-reach optical link on SKY130, built from 1.8 V devices on one 1.62 to 1.98 V supply. A slow on-chip photodiode, whose own bandwidth is 0.45 GHz, drives an under-damped shunt-feedback transimpedance amplifier (TIA). The TIA's damping factor is set near its floor, so its peaking lifts the response where the photodiode rolls off, and the receiver reaches 0.65 GHz and more with no equalizer. Each TIA half takes part of its current from a PMOS source on the bias line, which does not follow the supply, so its natural frequency spreads less over the corners. A matched TIA half on a dummy photodiode makes the output pseudo-differential. A DC-balancing loop cancels the mean photocurrent from the dark to 300 uA: a small source (Mc) carries the first tens of uA, and a wide, degenerated range source (Mr) takes over as the loop's hold node falls. A sink on the range source's drain and a cascode whose gate follows the TIA's input level keep it off pd at low light, and both inputs draw their balancing current through matched cascodes, so the supply reaches the input at 4.3 uA/V or less. Low-threshold source followers drive the data-recovery sampler. Each follower's gate is lifted about 0.25 V above its TIA output by a small current into a bypassed resistor, so the outputs can follow an overloaded zero and the balancing loop keeps the eye centred up to 400 uA peak-to-peak. A switched test-current injector with a small sequencer lets a production tester measure the transimpedance with no light.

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

## Results

The datasheet (doc/datasheet.md) gives every figure with its conditions, source and bench, and the records of the sweeps too long for CI.

The drawn core (both TIA halves and balance_gm) is simulated from its extracted layout in every receiver bench. The buffer, low-pass, injector and bias are schematic, with junction areas and estimated wire loads. Every figure below comes from `signoff run signoff/basepeak.toml` as CI runs it (build/signoff/basepeak/spec/values.csv), with the extracted core and the other blocks schematic. The typical column is tt, 1.8 V, 27 C. The last column gives the worst value over the slow and fast corners and, for the small-signal rows and the eye, over -20, 27 and 85 C.

| Figure | Typical | Limit | Worst over corners |
|---|---|---|---|
| Vertical eye, PRBS7 at 1.25 Gb/s, 2 to 22 uA | 54.1 mV | at least 10 mV | 51.3 mV (slow, -20 C) |
| Bit errors, every corner and both temperature ends | 0 | 0 | 0 |
| Total power | 3.26 mW | at most 10 mW | typical only |
| Mid-band transimpedance (50 MHz) | 70.5 dBOhm | at least 60 dBOhm | 68.9 dBOhm (fast, -20 C) |
| Bandwidth, photodiode attached | 0.899 GHz | at least 0.65 GHz | 0.751 GHz (slow, 85 C) |
| Peaking above mid-band | 0.61 dB | at most 3 dB | 2.19 dB (slow, 85 C) |
| Low cutoff of the balancing loop, 12 uA mean | 0.11 MHz | at most 2 MHz | 0.15 MHz (fast, 85 C) |
| Input-referred noise, 1 MHz to 1 GHz | 0.229 uA | at most 0.4 uA | 0.245 uA (typical, 85 C) |
| Balancing loop phase margin, 12 uA mean | 87 deg | at least 60 deg | 86.6 deg (fast, 85 C) |
| TIA loop phase margin | 30 deg | recorded | 27 deg (slow, -20 C) |
| Bias start-up time | 0.30 us | at most 2 us | 0.44 us (slow) |
| Test-mode transimpedance error, corners and both temperature ends | 0.8 % | at most 5 % | 1.6 % (fast, -20 C) |
| Output offset within 5 mV, 40 mismatch samples | | at least 0.95 | 1.0 (slow) |
| Largest mean with the offset within 5 mV | beyond 300 uA | at least 250 uA | beyond 300 uA (every corner and temperature) |
| Balancing loop phase margin, 250 uA mean | 64 deg | at least 60 deg | 62.2 deg (fast, 85 C) |
| Low cutoff, 250 uA mean | 0.80 MHz | at most 2 MHz | 1.00 MHz (fast, 85 C) |
| Supply sensitivity, 1 to 500 MHz, 12 uA mean | 1.9 uA/V | at most 5 uA/V | 4.2 uA/V (fast, -20 C) |
| Output common mode, 12 uA mean | 0.378 V | at least 0.25 V | 0.289 V (slow, -20 C) |
| Overload, PRBS7 from 2 to 402 uA, eye and errors | 414 mV, 0 (-20 C) | at least 10 mV, no errors | 193 mV, 0 (slow, -20 C) |
| Photodiode model alone into 50 Ohm | 0.451 GHz | 0.44 to 0.46 GHz | |
| Model bandwidth against the transistors | 0.16 % | at most 10 % | 1.32 % (fast) |
| Model SNR at 5 uA peak-to-peak | 22.7 | at least 20 | 21.1 (fast) |
| Sequencer testbench failures, unknown outputs after reset | 0, 0 | 0 | |
| Sequencer setup and hold slack, 5% derate | 12.05 ns, 0.16 ns | at least 0 | slow and fast cells |
| Sequencer routing violations | 0 | 0 | |

Every row of the specification and every row of the project's own is met. Every planted fault is caught, including range cascodes entered at a fifth of their width, which the range row catches at slow, the buffer's gate-lift capacitors left out, which the model's agreement row catches (565% at typical, the receiver falling to 0.14 GHz), and followers at a tenth of their width, which the output common-mode row catches (0.16 V at slow and -20 C against 0.25 V). signoff/pending is empty.

The bandwidth at slow and 85 C, the low edge of the window, keeps 15% above the limit on the extraction. At fast and -20 C, the high edge, the first -3 dB crossing is 1.04 GHz. The extracted capacitance from pd and fbp to tia_p is 0.45 fF, of which about 0.3 fF comes from the contacts of the overload clamps, against the 2 fF allowed. pd and fbp couple to pdd and fbn by 0.80 fF and tia_p to tia_n by 1.80 fF, within the 1 and 2 fF budgets. At slow the peaking figure is the TIA's own peak near 0.6 GHz. At typical and fast the response rises at most 0.7 dB. At a 250 uA mean the response peaks by 2.5 to 3.0 dB and the bandwidth is 0.715 to 0.856 GHz (ac bench at imean = 250u), which no row judges. The range cascode runs slightly into triode there, so pd sees the capacitor on the range source's drain through it.

Under overload the outputs can fall 0.29 V or more before the buffer's sinks saturate, about twice the room of unlifted followers, so the loop's average no longer asks for far more than the mean, and the worst eye is 193 mV with no errors (slow, -20 C). The bench lets the loop settle on 12 patterns before it judges two, and hold then moves 1.2 mV or less over the judged ones.

The output offset at slow has a three sigma of 3.8 mV about its mean over the 40 samples. The buffer's gate lift and its sinks lie inside the balancing loop, so their mismatch does not reach the output. At a 12 uA mean the range source carries 11 to 53 uA, all of it in its 80 uA sink, and its cascode passes at most 0.17 uA to pd (schematic operating points at every corner and both temperature ends). The step on the hold node when freeze is released is 4 to 8 mV.

At the 16 crossed corners and three temperatures the range stays beyond 300 uA, the bandwidth at 0.722 GHz or more, the supply figure at 4.24 uA/V or less, the overload eye at 191 mV or more with no errors at all 32 points, and the balancing loop's phase margin at 250 uA at 60.8 deg or more (datasheet, Crossed corners of the present design). The rest of the crossed-corner records and the other records were run on earlier designs and have not been run again. The datasheet gives them as they were.

CI (`.ci/run` on a fresh clone: pytest, then both configurations with the sequencer's flow and the planted faults) took 13 min 8 s and 14 min 57 s of wall time on 8 cores in two runs, the second with the gate-lift capacitor fault aimed at the model. It was not timed on 2 cores.

![eye at typical](doc/eye_typical.png) ![response over the corners](doc/response_corners.png)

The plots come from `make plots` (extracted core, the eye at typical, the response at every corner and temperature).

## Behavioural model

The model in model/ cascades the photodiode's transit-time pole (1 kOhm and 352 fF, 0.452 GHz) with the second-order shunt-feedback TIA of "A High-Speed CMOS Integrated Optical Receiver With an Under-Damped TIA" (section II-B), with the bridge capacitance Cb from the TIA input to its output across RF:

```
Z(s) = A0 RF / ((A0 + 1 + s/w0) (1 + s RF Cb) + s RF Cin (1 + s/w0))
```

With Cb at zero this is the paper's form, so zeta and fn follow its equations (3) and (4). The bench `model` (model/bench.py) takes every parameter from simulations of the extracted core at the corner it runs at, and then runs the receiver's own .ac (benches/ac.sp) on the same netlist. Its bandwidth is the first falling -3 dB crossing above 50 MHz, as in the ac bench.

| Parameter | Source |
|---|---|
| A0, RF | gain from pd to tia_p and tia_p's voltage over the current into fbp, at 10 kHz, with fbp held at AC ground and the DC loop closed through a choke (model/open_loop.sp) |
| w0 | one-pole fit to the complex gain of the same run from half to twice the natural frequency, where the closed-loop poles lie |
| Cin | least-squares capacitance of pd's admittance over the same band, less the bridge's Miller current |
| Cb | capacitors from pd and fbp to tia_p in the extracted core |
| circuit noise | .noise of the receiver from 1 MHz to 1 GHz at a 3 uA mean with the photodiode's shot noise silenced, over the 50 MHz transimpedance (model/noise.sp) |

A0 is the gain with RF's input end at AC ground, so RF loads the output as it does in the loop. The half's output resistance is comparable to RF, and with this gain the paper's form is exact for a single-stage half. The photodiode's noise is 2q times the mean photocurrent through its pole over 1 MHz to 1 GHz. The SNR is the peak-to-peak signal over the root-sum-square of the two noise currents, at 5 uA peak-to-peak with a 3 uA mean (the eye bench's 2 and 22 uA levels scaled to 0.5 and 5.5 uA). The eye is the eye bench's PRBS7 pattern at 1.25 Gb/s through the model, referred to the input, and the bit-error ratio is that of a slicer in the middle of the eye with the total noise on each sample.

The figures come from `signoff sim signoff/basepeak.toml model --corner CORNER`, each corner at its own temperature.

| Figure | Typical | Slow, -20 C | Fast, 85 C | Limit |
|---|---|---|---|---|
| Model bandwidth against the transistors | 0.16 % | 0.28 % | 1.32 % | at most 10 % |
| Model and transistor bandwidth | 0.901, 0.899 GHz | 0.813, 0.811 GHz | 0.950, 0.938 GHz | |
| Largest difference up to the transistors' crossing | 0.31 dB | 0.63 dB | 0.22 dB | |
| A0 | 16.33 | 17.17 | 13.81 | |
| w0 | 0.291 GHz | 0.228 GHz | 0.398 GHz | |
| RF | 4471 Ohm | 4949 Ohm | 3967 Ohm | |
| Cin | 273.3 fF | 273.5 fF | 272.9 fF | |
| Cb | 0.45 fF | 0.45 fF | 0.45 fF | |
| Damping factor, natural frequency | 0.265, 0.809 GHz | 0.252, 0.698 GHz | 0.298, 0.930 GHz | |
| Circuit noise, photodiode noise | 0.219, 0.022 uA | 0.188, 0.022 uA | 0.236, 0.022 uA | |
| SNR at 5 uA peak-to-peak | 22.71 | 26.39 | 21.12 | at least 20 (the project's snr row, and the stretch row) |
| Eye at 5 uA peak-to-peak, input-referred | 4.20 uA | 3.82 uA | 4.75 uA | |
| Bit-error ratio at 5 uA peak-to-peak | 7e-22 | 3e-24 | 6e-24 | |

The SNR goal is met at every corner. RF at 4.2 kOhm (4.0 to 4.9 kOhm over the corners, as the model reads it) and 3.3 kOhm for RL raise the transimpedance and the half's current, so the circuit's noise at a 3 uA mean falls from 0.250, 0.211 and 0.270 uA to 0.219, 0.188 and 0.236 uA (0.214, 0.184 and 0.227 uA before the buffer's gate lift, whose resistors add a little below 8 MHz). The model follows the differential output, which the rows judge.

## Layout

![core layout](doc/core_layout.png)

The core is 100.0 by 83.2 um. The two halves' common-source and cascode fingers share one diffusion in an A B B A pattern, and their PMOS sources share one n-well in the same pattern. The pd bus runs in met3 and the pdd bus in met1, with a grounded met2 track between them, and tia_p and tia_n are bussed the same way, so a riser of one half passes the other half's bus two metal levels away. RL and RF sit in one bank with a vss guard between every two rows, under the two mirrored output capacitors. Each RF is folded into two rows (RL, RF, RF, RF, RF, RL, mirrored between the halves), so that both of its heads end beside its two overload clamps. Under the TIA, the cascodes of Mc, Md and the range source form one row mirrored about the TIA's centre line, so pd and pdd see the same drains and wiring. The range source, its bleed sink and the source resistors lie below that row, and the balancing OTA's input pair is common-centroid. Md's gate filter is placed in the column beside the OTA. The MOS capacitor on hold fills the column on the right, under Ch and the cascode gate capacitors, and the cascode gate biases are placed above it. An accumulation capacitor on the range source's drain sits in its own vss well to the right of the range source, and a small MIM from Md's source to vdd, ringed in met4 on vdd, sits over the resistor bank. `make layout` writes build/gds/core.gds from layout/core.py, which reads every device size from the cell netlists, and `make layout-png` draws the picture above. signoff/core.toml runs Magic's and KLayout's DRC, netgen's LVS and the extraction, and holds the core's own transimpedance at 50 MHz (70.9 dBOhm or more over the corners) to the specification's limit.

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V, ground |
| pd | analog in | photodiode cathode, signal TIA input |
| pdd | analog in | dummy photodiode cathode, dummy TIA input |
| outp, outn | analog out | differential output to the sampler, outp rises with light; the common mode rests at 0.29 V (slow, -20 C) to 0.51 V (fast, 85 C), so the sampler's input pair must be PMOS |
| iref | analog in | 5 uA test reference, sourced by the tester into the pin; must be applied at least 5 us before TEST rises |
| freeze | logic in | 1 holds the balancing loop |
| code0, code1 | logic in | injector code, unit 5 uA drawn from pd |

The sequencer (rtl/sequencer.sv) has the ports clk (50 MHz tester clock), rst_n (asynchronous, active low), test (asynchronous), freeze, code[1:0] and strobe. After reset every output is 0. When the synchronised test rises, freeze is set, and four cycles later the codes 0, 1, 2 and 3 are applied in turn, each for four cycles with a one-cycle strobe in its last cycle. Code then returns to 0 with freeze held. When test falls, code returns to 0 first and freeze is released one cycle later.

## Building and checking

The project needs `signoff`, the sign-off command of this workplace, which judges every row of the specification. Only a run whose last line is SIGNOFF PASS is signed off. signoff/core.toml ends SIGNOFF PASS. signoff/basepeak.toml ends SIGNOFF PASS. It also needs ngspice 45 with XSPICE and its Icarus co-simulation (ivlng), Icarus Verilog, make, Python 3 with numpy, scipy, pytest, matplotlib and klayout, Magic and netgen for the drawn core, and the SKY130 PDK under $PDK_ROOT.

- `make eye` runs the whole receiver's eye bench at the typical corner and prints the eye, the bit errors and the power.
- `make test` is what CI runs: the pytest suite, then `signoff run` on each configuration in signoff/.
- `make plots` remakes the plots above and in the datasheet, and `make layout` the core's GDS.
- `make records` runs the sweeps too long for CI into build/records (records/records.toml): test mode over 40 mismatch samples at each corner, start-up over supply ramps from 10 ns to 1 ms, the balancing loop's range, the largest photocurrent swing and the crossed corners. Their results are in the datasheet.
- `make record-crossed` runs the benches at the crossings that the supply and temperature ranges allow (records/crossed.toml): ss, ff, sf and fs, each at 1.62 and 1.98 V with high and low resistance and capacitance, at -20, 27 and 85 C, and the offset and test mode over mismatch where they are tightest. `make record-crossed-sweeps` (records/crossed_records.toml) runs the start-up ramps, the balancing range and the swing sweep at the same points, and the offset over mismatch at 1.98 V.
- `make sequencer-bench` runs the sequencer's self-checking testbench and its reset test in Icarus, and prints the failed checks and the outputs left unknown after reset.

Single benches run with `signoff sim signoff/basepeak.toml BENCH --corner typical`, where BENCH is one of pd, ac, noise, loop, startup, eye, offset, testmode, balance_range, supply, overload and model, and `signoff sim signoff/core.toml core_ac --corner typical` runs the core's own bench. `signoff sim signoff/basepeak.toml sequencer` runs the sequencer's testbenches, and `signoff sim signoff/basepeak.toml flow` (or `make flow`) routes the sequencer and times it in about 2 minutes. Neither has a corner.

| Folder | Contents |
|---|---|
| cells/ | one subcircuit a file: tia_half, balance_gm, balance_lpf, buffer, injector, bias, and the levels core and basepeak |
| layout/ | the klayout.db script that draws core, and the script that draws its picture |
| benches/ | ngspice decks, the photodiode, sampler and tester models, the measurement scripts, and the runner of the sequencer's testbenches |
| rtl/, tb/ | the sequencer, its co-simulation wrapper, its self-checking testbench and its Icarus reset test |
| flow/ | the sequencer's ORFS configuration and SDC, and the script that routes it and times both corners |
| model/ | the behavioural model, its block decks and its command bench |
| tests/ | pytest for the measurements, the photodiode model, the behavioural model and the sequencer's runner, and the planted faults in tests/faults |
| signoff/ | the receiver's and the core's configurations, the locked limits and the pending list |
| doc/ | datasheet, design review, failure notes, plots |
