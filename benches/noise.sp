input-referred noise from 1 mhz to 1 ghz at a 12 uA mean
.param imean=12u
.include benches/fixture.sp
vsupply vdd 0 {vdd}
.include benches/logic_idle.sp
iphoto 0 light dc {imean} ac 1

.control
set wr_singlescale
option numdgt=9
op
ac lin 1 50e6 50e6
let zt_mid = mag(v(outp) - v(outn))
let zt_mid_ohm = zt_mid
wrdata noise_ac.txt zt_mid
echo "zt_mid_ohm = $&zt_mid_ohm"
set midband = $&zt_mid_ohm

noise v(outp, outn) iphoto dec 20 1e6 1e9 1
setplot noise1
wrdata noise_density.txt inoise_spectrum
setplot noise2
let irn_ua = onoise_total / $midband * 1e6
echo "irn_ua = $&irn_ua"
set filetype=ascii
write noise_total.raw
.endc
.end
