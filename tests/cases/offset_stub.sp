* stand-in receiver with fixed voltages on the nodes that the offset bench reads
.param vdd=1.8
.include benches/tester.sp

.subckt core_stub vdd vss
vmc vdd xbalance_mc_source 0.031
vmd vdd xbalance_md_source 0.187
vhold xbalance_hold vss 0.9
.ends core_stub

.subckt basepeak vdd vss pd pdd outp outn iref freeze code0 code1
xcore vdd vss core_stub
voutp outp vss 0.1013
voutn outn vss 0.1
rpd pd vss 1k
.ends basepeak

xdut vdd 0 pd pdd outp outn iref freeze code0 code1 basepeak
rlight light pd 1
