.subckt texfill_gm2 vdd vss inp inn vm dump ib bias_en fill

* CONTROL INVERTERS
XIBEBN beb bias_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIBEBP beb bias_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIBETN bet beb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIBETP bet beb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIFLBN flb fill vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIFLBP flb fill vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIFLTN flt flb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIFLTP flt flb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* SWITCHED BIAS
* The 11 x step is made in its own mirror and filtered before it reaches the core, so the
* shared ib line never sees the switching.
XMBI ib ib vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ ib diode
XMBIDLE bp ib vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=8 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ 0.1 uA idle share, 1/10 of the diode
XMBSTEP bstep ib vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 1 uA step, so full is 11 x idle
XMBSW bp bet bstep vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ step switch
XMPS bp bp vdd vdd sky130_fd_pr__pfet_01v8 w=11 l=2 ad=3.19 as=3.19 pd=22.58 ps=22.58 $ isolating mirror, 0.1 or 1.1 uA
XRF bp bpf vss sky130_fd_pr__res_high_po w=1 l=312 $ 100 kOhm at about 320 ohm per square
XCF bpf vdd sky130_fd_pr__cap_mim_m3_1 w=44.7 l=44.7 $ 4 pF, tau 400 ns with XRF
XMPF ibs bpf vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 1 uA full, 0.09 uA idle into the core

* CORE BIAS
* From here on the devices are Gm1's, fed by the switched current ibs, except the tail and
* cascode-gate branches, which carry 7 x Gm1's current so that they follow the step.
XMB0 ibs ibs vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=8 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as Gm1's ib diode
XMB1A1 pt ibs b1m vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ seven fingers of Gm1's branch: the tail gate then follows the bias step as fast as the sinks
XMB1A2 pt ibs b1m vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMB1A3 pt ibs b1m vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMB1A4 pt ibs b1m vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMB1A5 pt ibs b1m vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMB1A6 pt ibs b1m vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMB1A7 pt ibs b1m vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMB1B1 b1m ibs vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMB1B2 b1m ibs vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMB1B3 b1m ibs vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMB1B4 b1m ibs vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMB1B5 b1m ibs vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMB1B6 b1m ibs vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMB1B7 b1m ibs vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPBD1 pt pt vdd vdd sky130_fd_pr__pfet_01v8 w=4.4 l=2 ad=1.276 as=1.276 pd=9.38 ps=9.38 $ seven fingers of Gm1's diode for the 7 x branch; fingers keep the kit's width bin
XMPBD2 pt pt vdd vdd sky130_fd_pr__pfet_01v8 w=4.4 l=2 ad=1.276 as=1.276 pd=9.38 ps=9.38
XMPBD3 pt pt vdd vdd sky130_fd_pr__pfet_01v8 w=4.4 l=2 ad=1.276 as=1.276 pd=9.38 ps=9.38
XMPBD4 pt pt vdd vdd sky130_fd_pr__pfet_01v8 w=4.4 l=2 ad=1.276 as=1.276 pd=9.38 ps=9.38
XMPBD5 pt pt vdd vdd sky130_fd_pr__pfet_01v8 w=4.4 l=2 ad=1.276 as=1.276 pd=9.38 ps=9.38
XMPBD6 pt pt vdd vdd sky130_fd_pr__pfet_01v8 w=4.4 l=2 ad=1.276 as=1.276 pd=9.38 ps=9.38
XMPBD7 pt pt vdd vdd sky130_fd_pr__pfet_01v8 w=4.4 l=2 ad=1.276 as=1.276 pd=9.38 ps=9.38
XMB2A1 pc ibs b2m vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ seven fingers of Gm1's branch, for the cascode gate
XMB2A2 pc ibs b2m vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMB2A3 pc ibs b2m vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMB2A4 pc ibs b2m vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMB2A5 pc ibs b2m vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMB2A6 pc ibs b2m vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMB2A7 pc ibs b2m vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMB2B1 b2m ibs vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMB2B2 b2m ibs vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMB2B3 b2m ibs vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMB2B4 b2m ibs vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMB2B5 b2m ibs vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMB2B6 b2m ibs vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMB2B7 b2m ibs vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPC1 pc pc vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ seven fingers of Gm1's diode, so pc sits where Gm1's does
XMPC2 pc pc vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPC3 pc pc vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPC4 pc pc vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPC5 pc pc vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPC6 pc pc vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPC7 pc pc vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPN nc pt vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=2 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ as Gm1
XMNCA nc nc ny vss sky130_fd_pr__nfet_01v8 w=0.42 l=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as Gm1
XMNCB1A ny nc cb1m vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ two l=10 in series stand for l=20, which fails to converge at ss, -40 C
XMNCB1B cb1m nc nz vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNCB2A nz nc cb2m vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNCB2B cb2m nc cb3m vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNCB3 cb3m nc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ fifth unit lifts the bottom folding node by 30 mV (297 mV at tt) for the sinks' Vdsat

* TAIL AND STEERING
XMTAIL ps pt vdd vdd sky130_fd_pr__pfet_01v8 w=207 l=2 ad=60.03 as=60.03 pd=414.58 ps=414.58 $ as Gm1
XMSD nd pc ps ps sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as Gm1
XMSL fl pc ps ps sky130_fd_pr__pfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ as Gm1
XMSR fr pc ps ps sky130_fd_pr__pfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ as Gm1
XMND nd nd vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNT ns nd vss vss sky130_fd_pr__nfet_01v8 w=24 l=4 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ as Gm1

* PMOS PAIR
XMPA1 fl inn ps ps sky130_fd_pr__pfet_01v8 w=120 l=1 ad=34.8 as=34.8 pd=240.58 ps=240.58 $ as Gm1, it sets sigma(Vos2)
XMPB1 fr inp ps ps sky130_fd_pr__pfet_01v8 w=120 l=1 ad=34.8 as=34.8 pd=240.58 ps=240.58
XMPB2 fr inp ps ps sky130_fd_pr__pfet_01v8 w=120 l=1 ad=34.8 as=34.8 pd=240.58 ps=240.58
XMPA2 fl inn ps ps sky130_fd_pr__pfet_01v8 w=120 l=1 ad=34.8 as=34.8 pd=240.58 ps=240.58

* NMOS PAIR
XMNA1 tl inn ns ns sky130_fd_pr__nfet_01v8 w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ as Gm1
XMNB1 tr inp ns ns sky130_fd_pr__nfet_01v8 w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
XMNB2 tr inp ns ns sky130_fd_pr__nfet_01v8 w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
XMNA2 tl inn ns ns sky130_fd_pr__nfet_01v8 w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58

* TOP MIRROR
XMTL tl g vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as Gm1
XMTR tr g vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XCG g vdd sky130_fd_pr__cap_mim_m3_1 w=12.2 l=12.2 $ 0.3 pF: makes g the mirror loop's dominant pole; without it the loop peaks at 16 MHz

* CASCODES
XMCL g pc tl vdd sky130_fd_pr__pfet_01v8 w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ as Gm1
XMCR pr pc tr vdd sky130_fd_pr__pfet_01v8 w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58
XMCNL g nc fl vss sky130_fd_pr__nfet_01v8 w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as Gm1
XMCNR pr nc fr vss sky130_fd_pr__nfet_01v8 w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58

* BOTTOM SINKS
XMKL1 fl ibs vss vss sky130_fd_pr__nfet_01v8 w=2.15 l=8 ad=0.6235 as=0.6235 pd=4.88 ps=4.88 $ as Gm1
XMKL2 fl ibs vss vss sky130_fd_pr__nfet_01v8 w=2.15 l=8 ad=0.6235 as=0.6235 pd=4.88 ps=4.88
XMKR1 fr ibs vss vss sky130_fd_pr__nfet_01v8 w=2.15 l=8 ad=0.6235 as=0.6235 pd=4.88 ps=4.88
XMKR2 fr ibs vss vss sky130_fd_pr__nfet_01v8 w=2.15 l=8 ad=0.6235 as=0.6235 pd=4.88 ps=4.88

* OUTPUT STEERING
* Opposite to Gm1: vm while fill is high, dump otherwise.
XSVN pr flt vm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSVP pr flb vm vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSDN pr flb dump vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSDP pr flt dump vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* WIRE LOAD
* 5 fF estimated wire load on each internal node
CWg g vss 5f
CWpr pr vss 5f
CWtl tl vss 5f
CWtr tr vss 5f
CWfl fl vss 5f
CWfr fr vss 5f
CWps ps vss 5f
CWns ns vss 5f
CWnd nd vss 5f
CWpt pt vss 5f
CWpc pc vss 5f
CWnc nc vss 5f
CWbp bp vss 5f
CWbpf bpf vss 5f
CWibs ibs vss 5f
.ends
