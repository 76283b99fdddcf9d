receiver's own input noise, 1 mhz to 1 ghz, at the model's mean photocurrent
* the photodiode's shot noise is silenced, since the model adds its own for the same mean
.param imean=0
.include benches/fixture.sp
vsupply vdd 0 {vdd}
.include benches/logic_idle.sp
* mean is written in by model/bench.py
iphoto 0 light dc {mean} ac 1

.control
set wr_singlescale
option numdgt=9
op
ac lin 1 50e6 50e6
let zt_mid = mag(v(outp) - v(outn))
wrdata noise_mid.txt zt_mid
noise v(outp, outn) iphoto dec 20 1e6 1e9
setplot noise2
set filetype=ascii
write noise_total.raw onoise_total
.endc
.end
