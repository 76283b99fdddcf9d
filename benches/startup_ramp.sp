bias start-up over one supply ramp, for the ramp sweep
.param imean=12u
.param ramp=1u
.param stop={1.2*ramp + 3u}
.include benches/fixture.sp
.include benches/logic_idle.sp
iphoto 0 light dc {imean}
vsupply vdd 0 dc {vdd} pwl(0 0 {ramp} {vdd})

* copies of the bias lines, read as a user block would
xcopy_n copy_n xdut.vbn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vcopy_n copy_n 0 0.5
xcopy_p copy_p xdut.vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
vcopy_p copy_p 0 0.5

* the step scales with the ramp, since ngspice caps its internal step at it
.tran {max(0.2n, ramp/2000)} {stop} uic

.control
set wr_singlescale
option numdgt=9
save vdd vcopy_n#branch vcopy_p#branch

op
let settled_n = -i(vcopy_n)
let settled_p = i(vcopy_p)
wrdata startup_op.txt settled_n settled_p

run
let copy_n = -i(vcopy_n)
let copy_p = i(vcopy_p)
wrdata startup_ramp.txt v(vdd) copy_n copy_p
.endc
.end
