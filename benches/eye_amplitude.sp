receiver eye with prbs7 at 1.25 gb/s, 2 uA plus a swept swing
.param imean=12u
.param ipp=20u
.include benches/fixture.sp
vsupply vdd 0 {vdd}
.include benches/logic_idle.sp
.include benches/eye_pattern.sp
bphoto 0 light i = 2u + {ipp} * v(pattern)

.control
save outp outn
tran 2p 310n 0 10p
let vdiff = v(outp) - v(outn)
set wr_singlescale
option numdgt=7
wrdata eye.txt vdiff
.endc
.end
