half with rf opened at fbp, at a 12 uA mean
.param imean=12u
.include benches/photodiode.sp
.include benches/sampler.sp
.include benches/tester.sp
.include benches/logic_idle.sp

* receiver around the core, rf's input end brought out
.include cells/core.sp
vsupply vdd 0 {vdd}
xcore pd pdd fbp pdd tia_p tia_n lpp lpn freeze vcas vbp vbn vdd 0 core
xbuffer tia_p tia_n outp outn vbn vbp vdd 0 buffer
xlowpass outp outn lpp lpn 0 balance_lpf
xinjector iref code0 code1 pd pdd vdd 0 injector
xbias vdd 0 vbn vbp vcas bias
cw_tia_p tia_p 0 5f
cw_tia_n tia_n 0 5f
cw_vbn vbn 0 10f
cw_pd_join pd 0 1f
cw_pdd_join pdd 0 1f

xphoto pd light 0 photodiode imean={imean}
xdummy pdd 0 photodiode_dummy
xsamplep outp 0 sampler
xsamplen outn 0 sampler
iphoto 0 light dc {imean}

* the choke keeps the loop closed at dc, so the operating point is the receiver's
* above a few hz rf's input end sits at ac ground and pd is driven alone
vsense fbp rf_end 0
lchoke rf_end pd 1meg
cground rf_end 0 1
vdrive drive 0 dc 0 ac 1
cdrive drive pd 1

.control
set wr_singlescale
option numdgt=9
op
ac dec 50 1e4 1e10
let gain = -v(tia_p) / v(pd)
let admittance = -i(vdrive) / v(pd)
let feedback = (v(tia_p) - v(fbp)) / i(vsense)
wrdata open_loop.txt real(gain) imag(gain) real(admittance) imag(admittance) real(feedback) imag(feedback)
.endc
.end
