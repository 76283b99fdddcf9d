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

* hold capacitance, returned to vdd like the sources
* 24 x 24 um, about 1.2 pF
xch hold vdd sky130_fd_pr__cap_mim_m3_1 w=24 l=24
* 1200 um2 of pmos gate at the mim, depleted while hold is high and inverted as it falls, so the
* loop's gain constant drops where the range source takes over
xchmos vdd hold vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=15 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9

* balance source
* short and wide, so its gate rests 0.53 V or higher at a 12 uA mean at slow and -20 C,
* where the range source is still well below its sink
xmc mc_drain hold mc_source vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
* 4.4 kOhm of degeneration cuts mc's noise power by about 30% for 0.08 V of the gate range
xrmc vdd mc_source vss sky130_fd_pr__res_high_po w=0.35 l=3.5
* cascode on a vdd-referenced gate, so vdd no longer moves mc's drain-source voltage
xmcc pd vcp mc_drain vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* dummy source
* long enough, and degenerated by 22 kOhm, that md copies the replica within 2% whatever its drain is
* the replica then drops 1.37 V at slow and -20 C, which leaves its sink 0.25 V
xreplica dummy_gate dummy_gate replica_source vdd sky130_fd_pr__pfet_01v8 w=2.9 l=0.5 nf=1 ad=0.841 as=0.841 pd=6.38 ps=6.38
xrreplica vdd replica_source vss sky130_fd_pr__res_high_po w=0.35 l=22
xmd md_drain md_gate md_source vdd sky130_fd_pr__pfet_01v8 w=2.9 l=0.5 nf=1 ad=0.841 as=0.841 pd=6.38 ps=6.38
xrmd vdd md_source vss sky130_fd_pr__res_high_po w=0.35 l=22
* ties md's source to vdd above a few hundred mhz, since its 22 kOhm leaves it open to the
* wiring's pull toward vss and the replica gate, which let the supply reach pdd at fast
xcms md_source vdd sky130_fd_pr__cap_mim_m3_1 w=4 l=4
* same cascode as mc's, so pd and pdd see the same drain and the same supply path
xmdc pdd vcp md_drain vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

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

* cascode gate for mc and md
* about 25 kOhm at 10 uA and a diode at the cascodes' current density hold mc's drain about 0.25 V below its source
xrcp vdd vcp_top vss sky130_fd_pr__res_high_po w=0.35 l=24
xmcp vcp vcp vcp_top vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmcpsink vcp vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 0.5 pF to vdd keeps vcp on vdd above the diode's corner, which otherwise let 6 uA/V through near 40 MHz
xccp vcp vdd sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* range source
* long channel, so at a 12 uA mean it carries at most 53 uA (slow, -20 C), all taken by its sink,
* and wide enough, with its resistor, for a range beyond 300 uA at every corner
xmr mr_drain hold mr_source vdd sky130_fd_pr__pfet_01v8 w=280 l=0.5 nf=28 ad=40.6 as=43.5 pd=288.1 ps=308.7
* drawn as two 0.6 um segments, 0.4 to 0.5 kOhm with their heads, which bound its transconductance
xrmr vdd mr_source vss sky130_fd_pr__res_high_po w=2.85 l=1.2
* 80 uA sink, so the range source reaches pd only beyond that and stays off pd and silent at low light
xbleed mr_drain vbn vss vss sky130_fd_pr__nfet_01v8 w=32 l=1 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
* accumulation capacitor in its own well on vss, 0.2 pF with mr_drain near vss and 0.5 pF above 0.8 V,
* so less of vdd's pull on the range source's drain junction reaches pd through the range cascode's strips
xcmr vss mr_drain vss vss sky130_fd_pr__pfet_01v8 w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* hides the source's large drain from pd, and its gate level stops it conducting from pd into the sink
xmrc pd vcr mr_drain vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=20.58 ps=30.87
* copy on pdd, off, for the same junction and overlap
xmrcd pdd vcr vss vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=20.58 ps=30.87

* range cascode gate
* a replica of the tia input, less a pmos threshold and about 0.15 V, floored at vss at slow
xrepsource vrep vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* common-source device's current density at 10 uA
xrepinput vrep vrep vss vss sky130_fd_pr__nfet_01v8_lvt w=1.3 l=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18
* wide, in weak inversion, in its own well on vrep
xshift vcr vcr vrep vrep sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xshiftsink vcr vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xccr vcr vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8

.ends balance_gm
