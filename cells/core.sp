.subckt core pd pdd fbp fbn tia_p tia_n lpp lpn freeze vcas vbp vbn vdd vss

* signal and dummy halves
xsignal pd fbp tia_p vcas vbp vdd vss tia_half
xdummy pdd fbn tia_n vcas vbp vdd vss tia_half

* balancing transconductor
xbalance lpp lpn freeze pd pdd vbp vbn vdd vss balance_gm
.ends core
