.subckt balance_lpf inp inn outp outn vss

* positive leg
* about 20 kOhm and 1 pF, pole near 8 MHz, a few times above the balancing loop's crossover at 250 uA
xrp inp outp vss sky130_fd_pr__res_high_po w=0.35 l=20
xcp outp vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* negative leg
xrn inn outn vss sky130_fd_pr__res_high_po w=0.35 l=20
xcn outn vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* wiring
cw_outp outp vss 2f
cw_outn outn vss 2f

.ends balance_lpf
