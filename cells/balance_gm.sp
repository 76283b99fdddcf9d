.subckt balance_gm inp inn freeze pd pdd vbp vbn vdd vss

* tail
* five vbp copies in series, about 1.8 uA
xtail1 tail_1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtail2 tail_2 vbp tail_1 vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtail3 tail_3 vbp tail_2 vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtail4 tail_4 vbp tail_3 vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtail5 tail vbp tail_4 vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* input pair
* 80 um2 for offset, weak inversion keeps vsg low at 1.62 V
* the gates load the low-pass capacitors, so a larger pair costs phase margin
xinp foldb inp tail tail sky130_fd_pr__pfet_01v8 w=80 l=1 nf=8 ad=23.2 as=23.2 pd=164.64 ps=164.64
xinn folda inn tail tail sky130_fd_pr__pfet_01v8 w=80 l=1 nf=8 ad=23.2 as=23.2 pd=164.64 ps=164.64

* top sources
* ten L 2 um devices on vbp in series, about 0.4 uA a side, so their gm and offset share stay small
xsourcea1 sourcea_1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsourcea2 sourcea_2 vbp sourcea_1 vdd sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsourcea3 sourcea_3 vbp sourcea_2 vdd sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsourcea4 sourcea_4 vbp sourcea_3 vdd sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsourcea5 sourcea_5 vbp sourcea_4 vdd sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsourcea6 sourcea_6 vbp sourcea_5 vdd sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsourcea7 sourcea_7 vbp sourcea_6 vdd sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsourcea8 sourcea_8 vbp sourcea_7 vdd sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsourcea9 sourcea_9 vbp sourcea_8 vdd sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsourcea10 mirror vbp sourcea_9 vdd sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsourceb1 sourceb_1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsourceb2 sourceb_2 vbp sourceb_1 vdd sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsourceb3 sourceb_3 vbp sourceb_2 vdd sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsourceb4 sourceb_4 vbp sourceb_3 vdd sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsourceb5 sourceb_5 vbp sourceb_4 vdd sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsourceb6 sourceb_6 vbp sourceb_5 vdd sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsourceb7 sourceb_7 vbp sourceb_6 vdd sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsourceb8 sourceb_8 vbp sourceb_7 vdd sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsourceb9 sourceb_9 vbp sourceb_8 vdd sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsourceb10 out vbp sourceb_9 vdd sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* folding cascodes
* weak inversion at about 0.4 uA, small vds
xcasa mirror ncas folda vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcasb out ncas foldb vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* sink mirror
* about 0.2 V overdrive, so their gm and offset share stay below the pair's
* kept to 45 um2, because their gates set the mirror pole, which must stay a few times above the crossover
xsinka folda mirror vss vss sky130_fd_pr__nfet_01v8 w=3 l=15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsinkb foldb mirror vss vss sky130_fd_pr__nfet_01v8 w=3 l=15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* cascode bias
* five vbp copies in series, about 1.8 uA
xbias1 bias_1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbias2 bias_2 vbp bias_1 vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbias3 bias_3 vbp bias_2 vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbias4 bias_4 vbp bias_3 vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbias5 ncas vbp bias_4 vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* large overdrive puts the fold nodes near 0.3 V
xcasbias ncas ncas vss vss sky130_fd_pr__nfet_01v8 w=1 l=10 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* freeze drivers, minimum size
xfreezen freeze_b freeze vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfreezep freeze_b freeze vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdelayn freeze_d freeze_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdelayp freeze_d freeze_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* hold switch
* minimum size for low charge injection
xswitchn out freeze_b hold vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xswitchp out freeze_d hold vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* hold capacitor, returned to vdd like the mc source
* 24 x 24 um, about 1.2 pF, holds the crossover near 0.5 MHz at fast and -20 C
xch hold vdd sky130_fd_pr__cap_mim_m3_1 w=24 l=24

* balance source
* minimum length, since a longer pfet has about 1.1 V of threshold at slow and -20 C, no overdrive
* left above the ota's 0.4 V floor, and more noise at fast and 85 C once widened to fit
* the width puts the gate 0.1 V above that floor at 17.5 uA, slow and -20 C
xmc pd hold mc_source vdd sky130_fd_pr__pfet_01v8 w=2.9 l=0.15 nf=1 ad=0.841 as=0.841 pd=6.38 ps=6.38
* 4.4 kOhm of degeneration cuts mc's noise power by about 30% for 0.08 V of the gate range
xrmc vdd mc_source vss sky130_fd_pr__res_high_po w=0.35 l=3.5

* dummy source
* same width and drain as xmc, so pd and pdd see the same capacitance
* long enough, and degenerated by 22 kOhm, that md copies the replica within 2% whatever pdd is
* the replica then drops 1.37 V at slow and -20 C, which leaves its sink 0.25 V
xreplica dummy_gate dummy_gate replica_source vdd sky130_fd_pr__pfet_01v8 w=2.9 l=0.5 nf=1 ad=0.841 as=0.841 pd=6.38 ps=6.38
xrreplica vdd replica_source vss sky130_fd_pr__res_high_po w=0.35 l=22
xmd pdd md_gate md_source vdd sky130_fd_pr__pfet_01v8 w=2.9 l=0.5 nf=1 ad=0.841 as=0.841 pd=6.38 ps=6.38
xrmd vdd md_source vss sky130_fd_pr__res_high_po w=0.35 l=22

* md gate filter
* 300 kOhm and 0.5 pF, a pole near 1 MHz that keeps the replica's noise off pdd
xrfilter dummy_gate md_gate vss sky130_fd_pr__res_high_po w=0.35 l=300
xcfilter md_gate vdd sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* replica sink
* one vbn copy over four in parallel, 0.73 of the unit, about 5.7 uA at slow and -20 C
xreplicasink1 dummy_gate vbn replica_foot vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xreplicasink2 replica_foot vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xreplicasink3 replica_foot vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xreplicasink4 replica_foot vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xreplicasink5 replica_foot vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends balance_gm
