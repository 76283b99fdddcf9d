core transimpedance at a 12 uA mean, at the tia outputs
.param imean=12u
.include benches/photodiode.sp
.include benches/sampler.sp

vsupply vdd 0 {vdd}
xcore pd pdd pd pdd tia_p tia_n lpp lpn freeze vcas vbp vbn vdd 0 core
rfreeze freeze 0 50

* bias lines from 10 uA references, drawn as the bias cell's own units
ivbp vbp 0 10u
xvbp vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
ivbn vdd vbn 10u
xvbn vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
ivcas vdd vcas 10u
xvcas vcas vcas foot 0 sky130_fd_pr__nfet_01v8 w=1.36 l=0.15 ad=0.39 as=0.39 pd=3.30 ps=3.30
xfoot foot 0 0 sky130_fd_pr__res_high_po w=1.41 l=92

* followers, low-pass and samplers close the balancing loop as the receiver does
xfollowp vdd tia_p outp 0 sky130_fd_pr__nfet_01v8_lvt w=96 l=0.15 nf=16 ad=13.92 as=15.66 pd=100.6 ps=113.2
xfollown vdd tia_n outn 0 sky130_fd_pr__nfet_01v8_lvt w=96 l=0.15 nf=16 ad=13.92 as=15.66 pd=100.6 ps=113.2
isinkp outp 0 200u
isinkn outn 0 200u
rlowp outp lpp 53k
clowp lpp 0 1p
rlown outn lpn 53k
clown lpn 0 1p
xsamplep outp 0 sampler
xsamplen outn 0 sampler

xphoto pd light 0 photodiode imean={imean}
xdummy pdd 0 photodiode_dummy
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
