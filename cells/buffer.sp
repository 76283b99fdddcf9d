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
xmsp outp sink_gate vss vss sky130_fd_pr__nfet_01v8 w=104 l=0.5 nf=13 ad=16.24 as=16.24 pd=116.0 ps=116.0
xmsn outn sink_gate vss vss sky130_fd_pr__nfet_01v8 w=104 l=0.5 nf=13 ad=16.24 as=16.24 pd=116.0 ps=116.0
* 13 times the reference, 0.13 mA each. Less current lifts the outputs away from
* the sinks' saturation edge at slow and 85 C, where each test code now moves outp
* 18 mV; 0.15 mA made the test-mode slope 2.4% high there and 0.13 mA 2.1%

* wiring
cw_outp outp vss 8f
cw_outn outn vss 8f
cw_sink_gate sink_gate vss 5f
.ends buffer
