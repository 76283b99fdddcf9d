.subckt buffer inp inn outp outn vbn vbp vdd vss

* gate shifts
* 15 uA from vbp into 20 kOhm lifts each follower's gate about 0.25 V above its tia output, so the
* outputs rest 0.29 to 0.51 V above vss and an overloaded zero does not clip at the sinks first
xshiftsourcep gatep vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xshiftsourcen gaten vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xrshiftp gatep inp vss sky130_fd_pr__res_high_po w=0.35 l=20
xrshiftn gaten inn vss sky130_fd_pr__res_high_po w=0.35 l=20
* 338 kOhm to vss trims the dc gain to the capacitive divider's, so the code steps of the test mode
* see the mid-band gain
xrtrimp gatep vss vss sky130_fd_pr__res_high_po w=0.35 l=338
xrtrimn gaten vss vss sky130_fd_pr__res_high_po w=0.35 l=338
* about 1 pF across each resistor carries the signal above 8 MHz, bottom plate on the gate side
xcshiftp inp gatep sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcshiftn inn gaten sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* followers
xmfp vdd gatep outp vss sky130_fd_pr__nfet_01v8_lvt w=96 l=0.15 nf=16 ad=13.92 as=15.66 pd=100.6 ps=113.2
xmfn vdd gaten outn vss sky130_fd_pr__nfet_01v8_lvt w=96 l=0.15 nf=16 ad=13.92 as=15.66 pd=100.6 ps=113.2
* wide lvt in weak inversion

* sink reference
xmref_source sink_gate vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* one 10 uA unit from vbp
xmref sink_gate sink_gate vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
* wide and short for a low overdrive

* sinks
xmsp outp sink_gate vss vss sky130_fd_pr__nfet_01v8 w=104 l=0.5 nf=13 ad=16.24 as=16.24 pd=116.0 ps=116.0
xmsn outn sink_gate vss vss sky130_fd_pr__nfet_01v8 w=104 l=0.5 nf=13 ad=16.24 as=16.24 pd=116.0 ps=116.0
* 13 times the reference, 0.13 mA each

* wiring
cw_outp outp vss 8f
cw_outn outn vss 8f
cw_gatep gatep vss 4f
cw_gaten gaten vss 4f
cw_sink_gate sink_gate vss 5f
.ends buffer
