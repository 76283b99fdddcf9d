core transimpedance at a 12 uA mean, at the tia outputs
.param imean=12u
.include benches/photodiode.sp
.include benches/sampler.sp

* core with its bias, buffer and balancing low-pass around it
vsupply vdd 0 {vdd}
xcore pd pdd pd pdd tia_p tia_n lpp lpn freeze vcas vbp vbn vdd 0 core
xbuffer tia_p tia_n outp outn vbn vbp vdd 0 buffer
xlowpass outp outn lpp lpn 0 balance_lpf
xbias vdd 0 vbn vbp vcas bias
rfreeze freeze 0 50

xphoto pd light 0 photodiode imean={imean}
xdummy pdd 0 photodiode_dummy
xsamplep outp 0 sampler
xsamplen outn 0 sampler
iphoto 0 light dc {imean} ac 1

.control
op
ac dec 20 1e6 1e9
let zt = mag(v(tia_p) - v(tia_n))
meas ac zt_core find zt at=50e6
let zt_dbohm = db(zt_core)
echo "zt_dbohm = $&zt_dbohm"
.endc
.end
