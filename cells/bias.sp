.subckt bias vdd vss vbn vbp vcas

* beta multiplier
* 10 uA unit, same size as every vbn copy
xmn1 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* four units, sets the loop gain with rs
xmn2 vbp vbn src vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=4 ad=2.32 as=3.48 pd=9.16 ps=13.74
* 10 uA unit, same size as every vbp copy
xmp1 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* mirror of xmp1 into xmn1
xmp2 vbn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 6.85 kOhm for 10 uA at typical
xrs src vss vss sky130_fd_pr__res_high_po w=1.41 l=28.5

* cascode gate replica
* 10 uA copy of the vbp unit
xmp3 vcas vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 1/50 of the tia cascode, same current density
xmn3 vcas vcas foot vss sky130_fd_pr__nfet_01v8 w=1.36 l=0.15 nf=1 ad=0.39 as=0.39 pd=3.30 ps=3.30
* 21.5 kOhm, about 0.24 V at 10 uA
xrc foot vss vss sky130_fd_pr__res_high_po w=1.41 l=92
* about 2 pf of gate on vcas, so the cascodes' shared gate does not follow tia_p
xcvcas vss vcas vss vss sky130_fd_pr__nfet_01v8 w=16 l=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* start-up
* weak pull-up, nearly off once vbn is up (30 nA typical)
xms1 kick vbn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* vbn sense, outweighs the pull-up once vbn is up
xms2 kick vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* starts the mirror by pulling vbp down while vbn is low
xms3 vbp kick vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* wiring
cw_vbn vbn vss 5f
cw_vbp vbp vss 5f
cw_vcas vcas vss 3f
cw_src src vss 2f
cw_foot foot vss 2f
cw_kick kick vss 2f
.ends bias
