supply sensitivity at a 12 uA mean, output from vdd against output from the photocurrent
.param imean=12u
.include benches/fixture.sp
vsupply vdd 0 dc {vdd} ac 0
.include benches/logic_idle.sp
iphoto 0 light dc {imean} ac 0

.control
save outp outn
set wr_singlescale
option numdgt=9
op

alter @vsupply[acmag] = 1
ac dec 20 1e6 500e6
let gain = mag(v(outp) - v(outn))
wrdata supply_vdd.txt gain
alter @vsupply[acmag] = 0

alter @iphoto[acmag] = 1
ac dec 20 1e6 500e6
let gain = mag(v(outp) - v(outn))
wrdata supply_photo.txt gain
.endc
.end
