* photodiode bench models

* light is the intrinsic photocurrent, driven into the port by the bench
.subckt photodiode pd light vss imean=12u
* rtransit belongs to the model and stays silent, rseries is a real resistor and keeps its thermal noise
rtransit light vss 1k noisy=0
ctransit light vss 352f
gphoto junction vss light vss 1m
cjunction junction vss 150f
rseries junction pd 100

* shot noise 2q*imean, copied from a resistor whose noise temperature is fixed at 300.15 K
* ngspice reads an instance temp of a resistor as an offset from the nominal 27 C, so temp=0 pins it
rshot shot vss {2*1.380649e-23*300.15/(1.602176634e-19*max(imean, 1e-18))} temp=0
vshot shot vss 0
fshot vss light vshot 1
.ends photodiode

.subckt photodiode_dummy pd vss
rtransit light vss 1k noisy=0
ctransit light vss 352f
gphoto junction vss light vss 1m
cjunction junction vss 150f
rseries junction pd 100
.ends photodiode_dummy
