mean photocurrent that the balancing loop cancels, swept upward from the dark
.param imean=0
.include benches/fixture.sp
vsupply vdd 0 {vdd}
.include benches/logic_idle.sp
iphoto 0 light dc 0

.control
save outp outn xdut.xcore.xbalance_hold
dc iphoto 0 300u 20u
let offset = v(outp) - v(outn)
let mc_gate = v(xdut.xcore.xbalance_hold)
set wr_singlescale
option numdgt=7
wrdata balance_range.txt offset mc_gate
.endc
.end
