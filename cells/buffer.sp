.subckt buffer inp inn outp outn vbn vbp vdd vss

* followers
xmfp vdd inp outp vss sky130_fd_pr__nfet_01v8_lvt w=96 l=0.15 nf=16 ad=13.92 as=15.66 pd=100.6 ps=113.2
xmfn vdd inn outn vss sky130_fd_pr__nfet_01v8_lvt w=96 l=0.15 nf=16 ad=13.92 as=15.66 pd=100.6 ps=113.2
* wide lvt in weak inversion, so a 0.67 V input leaves the output near 0.15 V

* sink reference
xmref_source sink_gate vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* one 10 uA unit from vbp
xmref sink_gate sink_gate vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
* wide and short for a low overdrive, since the outputs sit near 0.1 V at slow

* sinks
xmsp outp sink_gate vss vss sky130_fd_pr__nfet_01v8 w=120 l=0.5 nf=15 ad=18.56 as=18.56 pd=132.6 ps=132.6
xmsn outn sink_gate vss vss sky130_fd_pr__nfet_01v8 w=120 l=0.5 nf=15 ad=18.56 as=18.56 pd=132.6 ps=132.6
* 15 times the reference, 0.15 mA each. Less current lifts the outputs by
* about 13 mV, away from the sinks' saturation edge at slow, low rc and 85 C,
* where 0.2 mA made the test-mode slope 3.2% high

* wiring
cw_outp outp vss 8f
cw_outn outn vss 8f
cw_sink_gate sink_gate vss 5f
.ends buffer
