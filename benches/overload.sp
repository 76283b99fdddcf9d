receiver eye with prbs7 at 1.25 gb/s, 2 to 402 uA, after the balancing loop settles
.param imean=12u
.include benches/fixture.sp
vsupply vdd 0 {vdd}
.include benches/logic_idle.sp
.include benches/overload_light.sp

.control
save outp outn xdut.xcore.xbalance_hold
* the saved part starts eleven patterns before the loop is taken as settled, for the post's drift figures
tran 2p 1.53u 0.1u 100p
let vdiff = v(outp) - v(outn)
let hold = v(xdut.xcore.xbalance_hold)
set wr_singlescale
option numdgt=7
wrdata overload.txt vdiff hold
.endc
.end
