.subckt basepeak vdd vss pd pdd outp outn iref freeze code0 code1

xcore pd pdd pd pdd tia_p tia_n lpp lpn freeze vcas vbp vbn vdd vss core
xbuffer tia_p tia_n outp outn vbn vbp vdd vss buffer
xlowpass outp outn lpp lpn vss balance_lpf
xinjector iref code0 code1 pd pdd vdd vss injector
xbias vdd vss vbn vbp vcas bias

* top-level wiring
cw_tia_p tia_p vss 5f
cw_tia_n tia_n vss 5f
cw_vbn vbn vss 10f
* joins of each rf input end to its tia input, outside the drawn core
cw_pd_join pd vss 1f
cw_pdd_join pdd vss 1f
.ends basepeak
