.subckt tia_half in fb out vcas vbp vdd vss

* gain stage
xmcs drain in vss vss sky130_fd_pr__nfet_01v8_lvt w=68 l=0.15 nf=8 ad=9.86 as=12.32 pd=70.3 ps=87.9
* lvt for a low input level; gm near 11 mS at 0.7 mA
xmcas out vcas drain vss sky130_fd_pr__nfet_01v8 w=68 l=0.15 nf=8 ad=9.86 as=12.32 pd=70.3 ps=87.9
* same density as the common-source device; hides its gate-drain capacitance from RF

* loads
xsrc out vbp vdd vdd sky130_fd_pr__pfet_01v8 w=96 l=0.5 nf=12 ad=13.92 as=16.24 pd=103 ps=120.1
* 24 vbp units, 0.36 mA at typical; its share of the current does not follow the supply
* and rises with temperature, which narrows the spread of the natural frequency
xrl vdd out vss sky130_fd_pr__res_high_po w=1.41 l=13.5
* 3.3 kOhm carries the rest, 0.25 to 0.47 mA from slow to fast, and sets A0 with RF
* the extra current raises gm and the damping, which lowers the noise peak near 1 GHz
xrf out fb vss sky130_fd_pr__res_high_po w=1.41 l=17
* 4.2 kOhm, transimpedance and the damping floor; its own noise current falls as it grows,
* but the balancing loop's gain rises with it, and so does its bump near 1 MHz
* fb is its own port only so the loop bench can open RF; core brings it out
xcl out vss sky130_fd_pr__cap_mim_m3_1 w=6.5 l=10
* 0.13 pF output pole, which centres the bandwidth window for this RF
* out is the top plate, so the bottom plate's substrate capacitance stays off it
* keep l at 10 um or more, since a shorter one brings the core's vss strap across the vdd riser

* overload clamps across rf
* minimum lvt diodes, off within 0.3 V of the input; above about 0.5 V they shunt rf, so a
* 400 uA swing no longer drives the half deep into saturation and the balancing loop centres the eye
* each adds about 0.3 fF of bridge, which costs some 20 MHz at fast and -20 C
xclampup out out fb vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclampdown fb fb out vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends tia_half
