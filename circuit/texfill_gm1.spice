.subckt texfill_gm1 vdd vss inp inn vm dump corp corn ib phi1 phi2 fill

* CONTROL INVERTERS
XIP1BN p1b phi1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIP1BP p1b phi1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIP1TN p1t p1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIP1TP p1t p1b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIP2BN p2b phi2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIP2BP p2b phi2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIP2TN p2t p2b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIP2TP p2t p2b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIFLBN flb fill vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIFLBP flb fill vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIFLTN flt flb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIFLTP flt flb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* BIAS
XMB0 ib ib b0m1 vss sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ strong inversion at 160 um2 keeps the tail reference within 0.2 % of Gm2's
XMB0B b0m1 ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMB2 pc ib b2m1 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ quarter width, 0.2 uA, for the cascode gate
XMB2B b2m1 ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPC pc pc vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=10 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ long diode puts the PMOS cascode sources 0.15 to 0.25 V under vdd
XMPN nc pc vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=11 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ about 0.17 uA into the cascode gate stack

* NMOS CASCODE GATE
XMNCA nc nc ny vss sky130_fd_pr__nfet_01v8 w=0.42 l=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NMOS cascode replica
XMNCB1A ny nc cb1m vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ the triode stack under the replica sets the bottom folding node near 0.39 V
XMNCB1B cb1m nc nz vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNCB2A nz nc cb2m vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNCB2B cb2m nc cb3m vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNCB3 cb3m nc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* STEERING REFERENCE
* vs sits one pair Vsg and 0.17 V under vdd, so the steering takes over before the tail
* runs out of room.
XRS1 vdd rs1 vss sky130_fd_pr__res_high_po w=0.35 l=90 $ four segments near 0.36 MOhm give the tail 0.17 V of room at 0.47 uA
XRS2 rs1 rs2 vss sky130_fd_pr__res_high_po w=0.35 l=90
XRS3 rs2 rs3 vss sky130_fd_pr__res_high_po w=0.35 l=90
XRS4 rs3 vr vss sky130_fd_pr__res_high_po w=0.35 l=90
XMSR vs vs vr vr sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ pair replica at the steering device's current density
XMB3 vs ib b3m1 vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ steering reference branch, 0.47 uA
XMB3B b3m1 ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58

* TAIL REFERENCE
XMB1 pt ib b1m1 vss sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1:1 copy of ib for the tail diode
XMB1B b1m1 ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPT1 pt pt pt1m1 vdd sky130_fd_pr__pfet_01v8 w=36 l=4 ad=10.44 as=10.44 pd=72.58 ps=72.58 $ two series pairs of tail units, so 1 uA runs at the tail's density
XMPT1B pt1m1 pt vdd vdd sky130_fd_pr__pfet_01v8 w=36 l=4 ad=10.44 as=10.44 pd=72.58 ps=72.58
XMPT2 pt pt pt2m1 vdd sky130_fd_pr__pfet_01v8 w=36 l=4 ad=10.44 as=10.44 pd=72.58 ps=72.58
XMPT2B pt2m1 pt vdd vdd sky130_fd_pr__pfet_01v8 w=36 l=4 ad=10.44 as=10.44 pd=72.58 ps=72.58

* INPUT CHOPPER
XCI1AN inp p1t gr vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCI1AP inp p1b gr vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCI1BN inn p1t gl vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCI1BP inn p1b gl vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCI2AN inp p2t gl vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCI2AP inp p2b gl vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCI2BN inn p2t gr vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCI2BP inn p2b gr vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* TAIL AND STEERING
XMTAIL1 ps pt vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ four 1 uA units; W/L 10 keeps Vdsat under 80 mV for the headroom at ss_cold
XMTAIL2 ps pt vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMTAIL3 ps pt vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMTAIL4 ps pt vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMSD1 nd vs ps ps sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ at the pair's density, it takes the tail current once ps reaches vs plus one Vsg
XMSD2 nd vs ps ps sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMSD3 nd vs ps ps sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMSD4 nd vs ps ps sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMND1 nd nd vss vss sky130_fd_pr__nfet_01v8 w=20 l=5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ steered current, four units
XMND2 nd nd vss vss sky130_fd_pr__nfet_01v8 w=20 l=5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMND3 nd nd vss vss sky130_fd_pr__nfet_01v8 w=20 l=5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMND4 nd nd vss vss sky130_fd_pr__nfet_01v8 w=20 l=5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMNT1 ns nd vss vss sky130_fd_pr__nfet_01v8 w=20 l=5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ three units, because the NMOS pair's gm/Id is near 1.3 times the PMOS pair's
XMNT2 ns nd vss vss sky130_fd_pr__nfet_01v8 w=20 l=5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMNT3 ns nd vss vss sky130_fd_pr__nfet_01v8 w=20 l=5 ad=5.8 as=5.8 pd=40.58 ps=40.58

* SINK REFERENCE
* The sinks carry the cascode branch current plus the PMOS pair's share, which the steered
* current takes away as the common mode rises; the correction is common to both sides.
XMPK nk pt vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ one tail unit into the sink reference
XMNK nk nd vss vss sky130_fd_pr__nfet_01v8 w=13.3 l=5 ad=3.857 as=3.857 pd=27.18 ps=27.18 $ a sixth of the steered current, so the sinks give up what the PMOS pair loses
XMKD nk nk kdm1 vss sky130_fd_pr__nfet_01v8 w=3 l=12 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ one sink unit
XMKDB kdm1 nk vss vss sky130_fd_pr__nfet_01v8 w=3 l=12 ad=0.87 as=0.87 pd=6.58 ps=6.58

* PMOS PAIR
XMPA1 corp gl ps ps sky130_fd_pr__pfet_01v8 w=35 l=0.5 ad=10.15 as=10.15 pd=70.58 ps=70.58 $ eight 35/0.5 a side, gm/Id near 19; L=0.5 halves the gate charge the input chopper swaps
XMPB1 corn gr ps ps sky130_fd_pr__pfet_01v8 w=35 l=0.5 ad=10.15 as=10.15 pd=70.58 ps=70.58
XMPB2 corn gr ps ps sky130_fd_pr__pfet_01v8 w=35 l=0.5 ad=10.15 as=10.15 pd=70.58 ps=70.58
XMPA2 corp gl ps ps sky130_fd_pr__pfet_01v8 w=35 l=0.5 ad=10.15 as=10.15 pd=70.58 ps=70.58
XMPA3 corp gl ps ps sky130_fd_pr__pfet_01v8 w=35 l=0.5 ad=10.15 as=10.15 pd=70.58 ps=70.58
XMPB3 corn gr ps ps sky130_fd_pr__pfet_01v8 w=35 l=0.5 ad=10.15 as=10.15 pd=70.58 ps=70.58
XMPB4 corn gr ps ps sky130_fd_pr__pfet_01v8 w=35 l=0.5 ad=10.15 as=10.15 pd=70.58 ps=70.58
XMPA4 corp gl ps ps sky130_fd_pr__pfet_01v8 w=35 l=0.5 ad=10.15 as=10.15 pd=70.58 ps=70.58
XMPA5 corp gl ps ps sky130_fd_pr__pfet_01v8 w=35 l=0.5 ad=10.15 as=10.15 pd=70.58 ps=70.58
XMPB5 corn gr ps ps sky130_fd_pr__pfet_01v8 w=35 l=0.5 ad=10.15 as=10.15 pd=70.58 ps=70.58
XMPB6 corn gr ps ps sky130_fd_pr__pfet_01v8 w=35 l=0.5 ad=10.15 as=10.15 pd=70.58 ps=70.58
XMPA6 corp gl ps ps sky130_fd_pr__pfet_01v8 w=35 l=0.5 ad=10.15 as=10.15 pd=70.58 ps=70.58
XMPA7 corp gl ps ps sky130_fd_pr__pfet_01v8 w=35 l=0.5 ad=10.15 as=10.15 pd=70.58 ps=70.58
XMPB7 corn gr ps ps sky130_fd_pr__pfet_01v8 w=35 l=0.5 ad=10.15 as=10.15 pd=70.58 ps=70.58
XMPB8 corn gr ps ps sky130_fd_pr__pfet_01v8 w=35 l=0.5 ad=10.15 as=10.15 pd=70.58 ps=70.58
XMPA8 corp gl ps ps sky130_fd_pr__pfet_01v8 w=35 l=0.5 ad=10.15 as=10.15 pd=70.58 ps=70.58

* NMOS PAIR
XMNA1 tl gl ns ns sky130_fd_pr__nfet_01v8 w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ eight 24/0.5 a side, deep weak inversion for a low Vgs at 0.8 V
XMNB1 tr gr ns ns sky130_fd_pr__nfet_01v8 w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMNB2 tr gr ns ns sky130_fd_pr__nfet_01v8 w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMNA2 tl gl ns ns sky130_fd_pr__nfet_01v8 w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMNA3 tl gl ns ns sky130_fd_pr__nfet_01v8 w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMNB3 tr gr ns ns sky130_fd_pr__nfet_01v8 w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMNB4 tr gr ns ns sky130_fd_pr__nfet_01v8 w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMNA4 tl gl ns ns sky130_fd_pr__nfet_01v8 w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMNA5 tl gl ns ns sky130_fd_pr__nfet_01v8 w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMNB5 tr gr ns ns sky130_fd_pr__nfet_01v8 w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMNB6 tr gr ns ns sky130_fd_pr__nfet_01v8 w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMNA6 tl gl ns ns sky130_fd_pr__nfet_01v8 w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMNA7 tl gl ns ns sky130_fd_pr__nfet_01v8 w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMNB7 tr gr ns ns sky130_fd_pr__nfet_01v8 w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMNB8 tr gr ns ns sky130_fd_pr__nfet_01v8 w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMNA8 tl gl ns ns sky130_fd_pr__nfet_01v8 w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58

* TOP MIRROR
XMTL1 tl g vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=1.4 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ W/L 17 at 1 uA keeps g within 40 mV of the output device's Vsg; 34 um2 a side for the offset
XMTL2 tl g vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=1.4 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMTR1 tr g vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=1.4 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMTR2 tr g vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=1.4 ad=3.48 as=3.48 pd=24.58 ps=24.58

* FOLDING NODE CHOPPER
XCF1LN tl p2b sl vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCF1LP tl p2t sl vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCF1RN tr p2b sr vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCF1RP tr p2t sr vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCF2LN tl p1b sr vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCF2LP tl p1t sr vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCF2RN tr p1b sl vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCF2RP tr p1t sl vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* PMOS CASCODES
XMCL g pc sl vdd sky130_fd_pr__pfet_01v8 w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58
XMCR pr pc sr vdd sky130_fd_pr__pfet_01v8 w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58

* MIRROR CHOPPER
XCM1LN g p1t nl vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCM1LP g p1b nl vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCM1RN pr p1t nr vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCM1RP pr p1b nr vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCM2LN g p2t nr vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCM2LP g p2b nr vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCM2RN pr p2t nl vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCM2RP pr p2b nl vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* NMOS CASCODES
XMCNL nl nc corp vss sky130_fd_pr__nfet_01v8 w=12 l=8 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ L=8 for the gain under the output
XMCNR nr nc corn vss sky130_fd_pr__nfet_01v8 w=12 l=8 ad=3.48 as=3.48 pd=24.58 ps=24.58

* BOTTOM SINKS
XMKL1 corp nk kl1m1 vss sky130_fd_pr__nfet_01v8 w=3 l=12 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ three units a side of two 3/12 in series, gm/Id near 7 at 1 uA a unit for low noise
XMKL1B kl1m1 nk vss vss sky130_fd_pr__nfet_01v8 w=3 l=12 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMKL2 corp nk kl2m1 vss sky130_fd_pr__nfet_01v8 w=3 l=12 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMKL2B kl2m1 nk vss vss sky130_fd_pr__nfet_01v8 w=3 l=12 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMKL3 corp nk kl3m1 vss sky130_fd_pr__nfet_01v8 w=3 l=12 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMKL3B kl3m1 nk vss vss sky130_fd_pr__nfet_01v8 w=3 l=12 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMKR1 corn nk kr1m1 vss sky130_fd_pr__nfet_01v8 w=3 l=12 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMKR1B kr1m1 nk vss vss sky130_fd_pr__nfet_01v8 w=3 l=12 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMKR2 corn nk kr2m1 vss sky130_fd_pr__nfet_01v8 w=3 l=12 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMKR2B kr2m1 nk vss vss sky130_fd_pr__nfet_01v8 w=3 l=12 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMKR3 corn nk kr3m1 vss sky130_fd_pr__nfet_01v8 w=3 l=12 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMKR3B kr3m1 nk vss vss sky130_fd_pr__nfet_01v8 w=3 l=12 ad=0.87 as=0.87 pd=6.58 ps=6.58

* OUTPUT STEERING
XSVN pr flb vm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSVP pr flt vm vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSDN pr flt dump vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSDP pr flb dump vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends
