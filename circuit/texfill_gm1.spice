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
XMB0 ib ib vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=8 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ ib diode at W/L 0.19, so the sinks it mirrors run deeper in inversion
XMB1A pt ib b1m vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ tail reference branch; two L = 8 in series hold its current as the diode's W/L halves
XMB1B b1m ib vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPB pt pt vdd vdd sky130_fd_pr__pfet_01v8 w=4.4 l=2 ad=1.276 as=1.276 pd=9.38 ps=9.38 $ tail density, weak inversion
XMB2A pc ib b2m vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ cascode gate branch, stacked as XMB1
XMB2B b2m ib vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPC pc pc vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ sets top folding node headroom
XMPN nc pt vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=2 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ NMOS cascode gate branch
XMNCA nc nc ny vss sky130_fd_pr__nfet_01v8 w=0.42 l=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ cascode density
XMNCB1A ny nc cb1m vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ triode, sets bottom folding node level; two l=10 in series, as l=20 at w=0.42 gives no operating point at ss, -40 C
XMNCB1B cb1m nc nz vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNCB2A nz nc cb2m vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNCB2B cb2m nc cb3m vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNCB3 cb3m nc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ fifth unit lifts the bottom folding node by 30 mV (297 mV at tt) for the sinks' Vdsat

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
XMTAIL ps pt vdd vdd sky130_fd_pr__pfet_01v8 w=207 l=2 ad=60.03 as=60.03 pd=414.58 ps=414.58 $ 4 uA
XMSD nd pc ps ps sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ steering share for the NMOS tail
XMSL corp pc ps ps sky130_fd_pr__pfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ steering share kept in the folding node
XMSR corn pc ps ps sky130_fd_pr__pfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ steering share kept in the folding node
XMND nd nd vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNT ns nd vss vss sky130_fd_pr__nfet_01v8 w=24 l=4 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ NMOS tail

* PMOS PAIR
XMPA1 corp gl ps ps sky130_fd_pr__pfet_01v8 w=120 l=1 ad=34.8 as=34.8 pd=240.58 ps=240.58 $ gm/Id near 20
XMPB1 corn gr ps ps sky130_fd_pr__pfet_01v8 w=120 l=1 ad=34.8 as=34.8 pd=240.58 ps=240.58 $ gm/Id near 20
XMPB2 corn gr ps ps sky130_fd_pr__pfet_01v8 w=120 l=1 ad=34.8 as=34.8 pd=240.58 ps=240.58 $ gm/Id near 20
XMPA2 corp gl ps ps sky130_fd_pr__pfet_01v8 w=120 l=1 ad=34.8 as=34.8 pd=240.58 ps=240.58 $ gm/Id near 20

* NMOS PAIR
XMNA1 tl gl ns ns sky130_fd_pr__nfet_01v8 w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ gm/Id near 25
XMNB1 tr gr ns ns sky130_fd_pr__nfet_01v8 w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ gm/Id near 25
XMNB2 tr gr ns ns sky130_fd_pr__nfet_01v8 w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ gm/Id near 25
XMNA2 tl gl ns ns sky130_fd_pr__nfet_01v8 w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ gm/Id near 25

* TOP MIRROR
XMTL tl g vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 0.125 uA/um like the output device
XMTR tr g vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 0.125 uA/um like the output device
XCG g vdd sky130_fd_pr__cap_mim_m3_1 w=12.2 l=12.2 $ 0.3 pF: makes g the mirror loop's dominant pole; without it the loop peaks at 16 MHz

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
XMCNL nl nc corp vss sky130_fd_pr__nfet_01v8 w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMCNR nr nc corn vss sky130_fd_pr__nfet_01v8 w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58

* BOTTOM SINKS
XMKL1 corp ib vss vss sky130_fd_pr__nfet_01v8 w=2.15 l=8 ad=0.6235 as=0.6235 pd=4.88 ps=4.88 $ W/L 0.27: 1.43 uA at gm/Id near 8 keeps the sinks' noise down
XMKL2 corp ib vss vss sky130_fd_pr__nfet_01v8 w=2.15 l=8 ad=0.6235 as=0.6235 pd=4.88 ps=4.88 $ W/L 0.27: 1.43 uA at gm/Id near 8 keeps the sinks' noise down
XMKR1 corn ib vss vss sky130_fd_pr__nfet_01v8 w=2.15 l=8 ad=0.6235 as=0.6235 pd=4.88 ps=4.88 $ W/L 0.27: 1.43 uA at gm/Id near 8 keeps the sinks' noise down
XMKR2 corn ib vss vss sky130_fd_pr__nfet_01v8 w=2.15 l=8 ad=0.6235 as=0.6235 pd=4.88 ps=4.88 $ W/L 0.27: 1.43 uA at gm/Id near 8 keeps the sinks' noise down

* CORRECTION INPUTS
* corp and corn land directly on the bottom folding nodes

* OUTPUT STEERING
XSVN pr flb vm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSVP pr flt vm vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSDN pr flt dump vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSDP pr flb dump vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* WIRE LOAD
* 5 fF estimated wire load on each internal node
CWg g vss 5f
CWpr pr vss 5f
CWtl tl vss 5f
CWtr tr vss 5f
CWsl sl vss 5f
CWsr sr vss 5f
CWnl nl vss 5f
CWnr nr vss 5f
CWcorp corp vss 5f
CWcorn corn vss 5f
CWps ps vss 5f
CWns ns vss 5f
CWgl gl vss 5f
CWgr gr vss 5f
CWnd nd vss 5f
CWpt pt vss 5f
CWpc pc vss 5f
CWnc nc vss 5f
.ends
