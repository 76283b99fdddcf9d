# basepeak

basepeak is the receiver front end of a 1.25 Gb/s short-reach optical link on SKY130, built from 1.8 V devices on one 1.62 to 1.98 V supply. A slow on-chip photodiode, whose own bandwidth is 0.45 GHz, drives an under-damped shunt-feedback transimpedance amplifier (TIA). The TIA's damping factor is set near its floor, so its peaking lifts the response where the photodiode rolls off, and the receiver reaches 0.65 GHz and more with no equalizer. Each TIA half takes part of its current from a PMOS source on the bias line, which does not follow the supply, so its natural frequency spreads less over the corners. A matched TIA half on a dummy photodiode makes the output pseudo-differential. A DC-balancing loop cancels the mean photocurrent from the dark to 300 uA: a small source (Mc) carries the first tens of uA, and a wide, degenerated range source (Mr) takes over as the loop's hold node falls. A sink on the range source's drain and a cascode whose gate follows the TIA's input level keep it off pd at low light, and both inputs draw their balancing current through matched cascodes, so the supply reaches the input at 5 uA/V or less. Low-threshold source followers drive the data-recovery sampler, and a switched test-current injector with a small sequencer lets a production tester measure the transimpedance with no light.

```
            vdd
             |
 photodiode  |   tia_half (signal)                       buffer             sampler
 (bench) ---pd--[lvt CS, cascode, RL, Isrc, RF, CL]--tia_p--[lvt follower]--outp--|| 50 fF
             |                                                     |
  injector --+    balance_gm <---- balance_lpf <-------------------+
  (iref,     |    (OTA, freeze,     (RC, 8 MHz)                    |
   code)     |     Ch, Mc, Mr, Md)                                 |
 dummy pd --pdd-[lvt CS, cascode, RL, Isrc, RF, CL]--tia_n--[lvt follower]--outn--|| 50 fF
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
| Vertical eye, PRBS7 at 1.25 Gb/s, 2 to 22 uA | 37.4 mV | at least 10 mV | 33.6 mV (slow, -20 C) |
| Bit errors, every corner and both temperature ends | 0 | 0 | 0 |
| Total power | 2.85 mW | at most 10 mW | typical only |
| Mid-band transimpedance (50 MHz) | 67.0 dBOhm | at least 60 dBOhm | 65.6 dBOhm (fast, -20 C) |
| Bandwidth, photodiode attached | 0.926 GHz | at least 0.65 GHz | 0.764 GHz (slow, 85 C) |
| Peaking above mid-band | 1.55 dB | at most 3 dB | 1.82 dB (slow, 85 C) |
| Low cutoff of the balancing loop | 0.30 MHz | at most 2 MHz | 0.37 MHz (fast, 85 C) |
| Input-referred noise, 1 MHz to 1 GHz | 0.258 uA | at most 0.4 uA | 0.277 uA (fast, 85 C) |
| Balancing loop phase margin | 76 deg | at least 60 deg | 75 deg (fast, 85 C) |
| TIA loop phase margin | 29 deg | recorded | 27 deg (slow, -20 C) |
| Bias start-up time | 0.33 us | at most 2 us | 0.50 us (slow) |
| Test-mode transimpedance error, corners and both temperature ends | 1.0 % | at most 5 % | 1.8 % (slow, 85 C) |
| Output offset within 5 mV, 40 mismatch samples | | at least 0.95 | 1.0 (slow) |
| Photodiode model alone into 50 Ohm | 0.451 GHz | 0.44 to 0.46 GHz | |
| Model bandwidth against the transistors | 1.95 % | at most 10 % | 2.35 % (fast) |
| Model SNR at 5 uA peak-to-peak (stretch) | 19.96 | at least 20 | 18.43 (fast), missed |
| Sequencer testbench failures, unknown outputs after reset | 0, 0 | 0 | |
| Sequencer setup and hold slack, 5% derate | 12.05 ns, 0.16 ns | at least 0 | slow and fast cells |
| Sequencer routing violations | 0 | 0 | |

At fast and -20 C, the highest bandwidth of the window, the response holds between -1.5 and -2.0 dB from 0.5 to 1.0 GHz before it falls, so its first -3 dB crossing is 1.100 GHz. The bandwidth at slow and 85 C, the low edge, keeps 17.5% above the limit on the extraction. The extracted capacitance from pd and fbp to tia_p is 0.07 fF, against the 2 fF allowed. At typical and fast the peaking figure is the balancing loop's bump near 1 MHz (1.5 to 1.7 dB), and the high-frequency response rises at most 0.6 dB. At slow the TIA's own peak near 0.6 GHz is the larger, 1.72 to 1.82 dB, since the half's open-loop gain is highest there and its damping lowest.

The output offset at slow has a sigma of 1.41 mV over the 40 samples (mean 0.21 mV), so three sigma is 4.2 mV. The standing current Is of Md is 5.66 uA on average at slow (one of the 40 samples reads 4.43 uA), and Mc still carries at least 3.68 uA in the dark in every sample.

Beyond these corners, `make record-crossed` runs the benches, with the same extracted core and schematic blocks, at every crossing of ss, ff, sf and fs with both supply ends, both resistance and capacitance corners and -20, 27 and 85 C. Every binding row and every row of the project's own holds at all 48 points. The lowest bandwidth there is 0.747 GHz (ff, 1.62 V, high rc, 85 C) and the highest test-mode error 2.34% (ss, 1.62 V, low rc, 85 C). `make record-crossed-sweeps` takes the start-up ramps, the balancing range and the swing sweep to the same points (0.53 us, 41.1 uA and 100 uA at their worst, all at sf, 1.62 V, high rc, -20 C), and the offset over mismatch to the crossings at 1.98 V (40 of 40 at each). The datasheet lists the rest.

CI (`.ci/run` on a fresh clone: pytest, then both configurations with the sequencer's flow and the four planted faults) took 5 min 11 s of wall time on 8 cores, and 12 min 4 s when held to 2 of them with taskset.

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
| Model bandwidth against the transistors | 1.95 % | 2.25 % | 2.35 % | at most 10 % |
| Model and transistor bandwidth | 0.945, 0.926 GHz | 0.842, 0.824 GHz | 1.023, 1.000 GHz | |
| Largest difference up to the transistors' crossing | 0.41 dB | 0.56 dB | 0.33 dB | |
| A0 | 14.10 | 14.43 | 12.30 | |
| w0 | 0.232 GHz | 0.184 GHz | 0.315 GHz | |
| RF | 2926 Ohm | 3238 Ohm | 2597 Ohm | |
| Cin | 260.8 fF | 261.0 fF | 259.4 fF | |
| Cb | 0.067 fF | 0.067 fF | 0.067 fF | |
| Damping factor, natural frequency | 0.258, 0.854 GHz | 0.255, 0.731 GHz | 0.277, 0.995 GHz | |
| Circuit noise, photodiode noise | 0.250, 0.022 uA | 0.211, 0.022 uA | 0.270, 0.022 uA | |
| SNR at 5 uA peak-to-peak | 19.96 | 23.57 | 18.43 | at least 20 (stretch) |
| Eye at 5 uA peak-to-peak, input-referred | 4.41 uA | 3.73 uA | 4.90 uA | |
| Bit-error ratio at 5 uA peak-to-peak | 7e-19 | 7e-19 | 8e-20 | |

The SNR goal is missed at typical (19.96) and fast (18.43). The circuit's own noise dominates there, and alone it would give 20.04 and 18.49. At the two ends of the bandwidth window the model reads 1.131 GHz against the transistors' 1.100 GHz (fast, -20 C) and 0.784 against 0.764 GHz (slow, 85 C), with `--at temp=-20` and `--at temp=85`. The model follows the differential output, which the rows judge.

## Layout

![core layout](doc/core_layout.png)

The core is 100.0 by 83.2 um. The two halves' common-source and cascode fingers share one diffusion in an A B B A pattern, and their PMOS sources share one n-well in the same pattern. The pd bus runs in met3 and the pdd bus in met1, with a grounded met2 track between them, and tia_p and tia_n are bussed the same way, so a riser of one half passes the other half's bus two metal levels away. RL and RF sit in one bank with a vss guard between every two rows, under the two mirrored output capacitors. Each RF is folded into two rows (RL, RF, RF, RF, RF, RL, mirrored between the halves), so that both of its heads end beside its two overload clamps. Under the TIA, the cascodes of Mc, Md and the range source form one row mirrored about the TIA's centre line, so pd and pdd see the same drains and wiring. The range source, its bleed sink and the source resistors lie below that row, and the balancing OTA's input pair is common-centroid. Md's gate filter is placed in the column beside the OTA. The MOS capacitor on hold fills the column on the right, under Ch and the cascode gate capacitors, and the cascode gate biases are placed above it. `make layout` writes build/gds/core.gds from layout/core.py, which reads every device size from the cell netlists, and `make layout-png` draws the picture above. signoff/core.toml runs Magic's and KLayout's DRC, netgen's LVS and the extraction, and holds the core's own transimpedance at 50 MHz (70.9 dBOhm or more over the corners) to the specification's limit.

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V, ground |
| pd | analog in | photodiode cathode, signal TIA input |
| pdd | analog in | dummy photodiode cathode, dummy TIA input |
| outp, outn | analog out | differential output to the sampler, outp rises with light; the common mode rests at 0.12 V (slow, -20 C) to 0.20 V (fast, 85 C), so the sampler's input pair must be PMOS |
| iref | analog in | 5 uA test reference, sourced by the tester into the pin; must be applied at least 5 us before TEST rises |
| freeze | logic in | 1 holds the balancing loop |
| code0, code1 | logic in | injector code, unit 5 uA drawn from pd |

The sequencer (rtl/sequencer.sv) has the ports clk (50 MHz tester clock), rst_n (asynchronous, active low), test (asynchronous), freeze, code[1:0] and strobe. After reset every output is 0. When the synchronised test rises, freeze is set, and four cycles later the codes 0, 1, 2 and 3 are applied in turn, each for four cycles with a one-cycle strobe in its last cycle. Code then returns to 0 with freeze held. When test falls, code returns to 0 first and freeze is released one cycle later.

## Building and checking

The project needs `signoff`, the sign-off command of this workplace, which judges every row of the specification. Only a run whose last line is SIGNOFF PASS is signed off. Both configurations end SIGNOFF PASS, and signoff/pending is empty. The model's SNR goal, a stretch row that gates nothing, is missed at typical and fast. It also needs ngspice 45 with XSPICE and its Icarus co-simulation (ivlng), Icarus Verilog, make, Python 3 with numpy, scipy, pytest, matplotlib and klayout, Magic and netgen for the drawn core, and the SKY130 PDK under $PDK_ROOT.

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
