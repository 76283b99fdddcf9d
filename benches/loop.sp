loop gains of the tia and the balancing loop at a 12 uA mean
.param imean=12u
.include benches/photodiode.sp
.include benches/sampler.sp
.include benches/tester.sp
.include benches/logic_idle.sp

* receiver around the core, with a probe in each loop
.include cells/core.sp
vsupply vdd 0 {vdd}
xcore pd pdd fb pdd tia_p tia_n lpp lpn freeze vcas vbp vbn vdd 0 core
xbuffer tia_p tia_n outp outn vbn vbp vdd 0 buffer
xlowpass lowpass_in outn lpp lpn 0 balance_lpf
xinjector iref code0 code1 pd pdd vdd 0 injector
xbias vdd 0 vbn vbp vcas bias
cw_tia_p tia_p 0 5f
cw_tia_n tia_n 0 5f
cw_vbn vbn 0 10f
cw_pd_join pd 0 1f
cw_pdd_join pdd 0 1f

* tia loop opened where RF meets the input
vtia pd fb dc 0 ac 0
itia 0 fb dc 0 ac 0

* balancing loop opened at the low-pass input
vbal lowpass_in outp dc 0 ac 0
ibal 0 outp dc 0 ac 0

xphoto pd light 0 photodiode imean={imean}
xdummy pdd 0 photodiode_dummy
xsamplep outp 0 sampler
xsamplen outn 0 sampler
iphoto 0 light dc {imean}

.control
set wr_singlescale
option numdgt=9
op

* the sweep starts above the balancing loop, which shares the tia's input below about 10 mhz
alter @vtia[acmag] = 1
ac dec 40 2e7 2e10
let vx = v(fb)
let ix = i(vtia)
wrdata tia_voltage.txt real(vx) imag(vx) real(ix) imag(ix)
alter @vtia[acmag] = 0
alter @itia[acmag] = 1
ac dec 40 2e7 2e10
let vx = v(fb)
let ix = i(vtia)
wrdata tia_current.txt real(vx) imag(vx) real(ix) imag(ix)
alter @itia[acmag] = 0

alter @vbal[acmag] = 1
ac dec 40 1e3 1e9
let vx = v(outp)
let ix = i(vbal)
wrdata balance_voltage.txt real(vx) imag(vx) real(ix) imag(ix)
alter @vbal[acmag] = 0
alter @ibal[acmag] = 1
ac dec 40 1e3 1e9
let vx = v(outp)
let ix = i(vbal)
wrdata balance_current.txt real(vx) imag(vx) real(ix) imag(ix)
.endc
.end
