.subckt texfill_gm2 vdd vss inp inn vm dump ib bias_en fill rrl_fast

* CONTROL INVERTERS
XIBEBN beb bias_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIBEBP beb bias_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIBETN bet beb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIBETP bet beb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIFLBN flb fill vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIFLBP flb fill vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIFLTN flt flb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIFLTP flt flb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* STATIC BIAS
XMB0 ib ib b0m1 vss sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ strong inversion at 160 um2, as in Gm1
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
XRS1 vdd rs1 vss sky130_fd_pr__res_high_po w=0.35 l=90 $ four segments near 0.36 MOhm give the tail 0.17 V of room at 0.47 uA
XRS2 rs1 rs2 vss sky130_fd_pr__res_high_po w=0.35 l=90
XRS3 rs2 rs3 vss sky130_fd_pr__res_high_po w=0.35 l=90
XRS4 rs3 vr vss sky130_fd_pr__res_high_po w=0.35 l=90
XMSR vs vs vr vr sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ pair replica at the steering device's current density
XMB3 vs ib b3m1 vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ steering reference branch, 0.47 uA
XMB3B b3m1 ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58

* SWITCHED BIAS
* Only the tails and the sinks step. The cascode gates and the steering reference stay on
* the static branches above.
XMBS bsm ib bsx1 vss sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1:1 copy of ib, the full bias
XMBSB bsx1 ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMBSW bp bet bsm vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBI bim ib bix1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=11.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ a tenth of the full bias at W = 0.42 in four pieces, so idle is one eleventh
XMBIB bix1 ib bix2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=11.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMBIC bix2 ib bix3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=11.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMBID bix3 ib vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=11.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMBIW bp beb bim vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPS1 bp bp ps1m1 vdd sky130_fd_pr__pfet_01v8 w=36 l=4 ad=10.44 as=10.44 pd=72.58 ps=72.58 $ isolating diode, as Gm1's tail diode
XMPS1B ps1m1 bp vdd vdd sky130_fd_pr__pfet_01v8 w=36 l=4 ad=10.44 as=10.44 pd=72.58 ps=72.58
XMPS2 bp bp ps2m1 vdd sky130_fd_pr__pfet_01v8 w=36 l=4 ad=10.44 as=10.44 pd=72.58 ps=72.58
XMPS2B ps2m1 bp vdd vdd sky130_fd_pr__pfet_01v8 w=36 l=4 ad=10.44 as=10.44 pd=72.58 ps=72.58

* BIAS FILTER
XRF1 bp rf1 vss sky130_fd_pr__res_high_po w=1.41 l=110 $ four 1.41/110 segments, 100 kOhm
XRF2 rf1 rf2 vss sky130_fd_pr__res_high_po w=1.41 l=110
XRF3 rf2 rf3 vss sky130_fd_pr__res_high_po w=1.41 l=110
XRF4 rf3 bpf vss sky130_fd_pr__res_high_po w=1.41 l=110
XCF1 bpf vdd sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 $ 1 pF; with the 5.4 pF of the tail and sink-reference gates it sets tau near 0.65 us

* TAIL AND STEERING
XMTAIL1 ps bpf vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ as Gm1, on the filtered gate
XMTAIL2 ps bpf vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMTAIL3 ps bpf vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMTAIL4 ps bpf vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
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
XMPK nk bp vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ as Gm1, on the unfiltered gate so the sinks lead the tail slightly
XMNK nk nd vss vss sky130_fd_pr__nfet_01v8 w=13.3 l=5 ad=3.857 as=3.857 pd=27.18 ps=27.18 $ a sixth of the steered current, so the sinks give up what the PMOS pair loses
XMKD nk nk kdm1 vss sky130_fd_pr__nfet_01v8 w=3 l=12 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ one sink unit
XMKDB kdm1 nk vss vss sky130_fd_pr__nfet_01v8 w=3 l=12 ad=0.87 as=0.87 pd=6.58 ps=6.58

* PMOS PAIR
XMPA1 fl inn ps ps sky130_fd_pr__pfet_01v8 w=35 l=0.5 ad=10.15 as=10.15 pd=70.58 ps=70.58 $ as Gm1
XMPB1 fr inp ps ps sky130_fd_pr__pfet_01v8 w=35 l=0.5 ad=10.15 as=10.15 pd=70.58 ps=70.58
XMPB2 fr inp ps ps sky130_fd_pr__pfet_01v8 w=35 l=0.5 ad=10.15 as=10.15 pd=70.58 ps=70.58
XMPA2 fl inn ps ps sky130_fd_pr__pfet_01v8 w=35 l=0.5 ad=10.15 as=10.15 pd=70.58 ps=70.58
XMPA3 fl inn ps ps sky130_fd_pr__pfet_01v8 w=35 l=0.5 ad=10.15 as=10.15 pd=70.58 ps=70.58
XMPB3 fr inp ps ps sky130_fd_pr__pfet_01v8 w=35 l=0.5 ad=10.15 as=10.15 pd=70.58 ps=70.58
XMPB4 fr inp ps ps sky130_fd_pr__pfet_01v8 w=35 l=0.5 ad=10.15 as=10.15 pd=70.58 ps=70.58
XMPA4 fl inn ps ps sky130_fd_pr__pfet_01v8 w=35 l=0.5 ad=10.15 as=10.15 pd=70.58 ps=70.58
XMPA5 fl inn ps ps sky130_fd_pr__pfet_01v8 w=35 l=0.5 ad=10.15 as=10.15 pd=70.58 ps=70.58
XMPB5 fr inp ps ps sky130_fd_pr__pfet_01v8 w=35 l=0.5 ad=10.15 as=10.15 pd=70.58 ps=70.58
XMPB6 fr inp ps ps sky130_fd_pr__pfet_01v8 w=35 l=0.5 ad=10.15 as=10.15 pd=70.58 ps=70.58
XMPA6 fl inn ps ps sky130_fd_pr__pfet_01v8 w=35 l=0.5 ad=10.15 as=10.15 pd=70.58 ps=70.58
XMPA7 fl inn ps ps sky130_fd_pr__pfet_01v8 w=35 l=0.5 ad=10.15 as=10.15 pd=70.58 ps=70.58
XMPB7 fr inp ps ps sky130_fd_pr__pfet_01v8 w=35 l=0.5 ad=10.15 as=10.15 pd=70.58 ps=70.58
XMPB8 fr inp ps ps sky130_fd_pr__pfet_01v8 w=35 l=0.5 ad=10.15 as=10.15 pd=70.58 ps=70.58
XMPA8 fl inn ps ps sky130_fd_pr__pfet_01v8 w=35 l=0.5 ad=10.15 as=10.15 pd=70.58 ps=70.58

* NMOS PAIR
XMNA1 tl inn ns ns sky130_fd_pr__nfet_01v8 w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ as Gm1
XMNB1 tr inp ns ns sky130_fd_pr__nfet_01v8 w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMNB2 tr inp ns ns sky130_fd_pr__nfet_01v8 w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMNA2 tl inn ns ns sky130_fd_pr__nfet_01v8 w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMNA3 tl inn ns ns sky130_fd_pr__nfet_01v8 w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMNB3 tr inp ns ns sky130_fd_pr__nfet_01v8 w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMNB4 tr inp ns ns sky130_fd_pr__nfet_01v8 w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMNA4 tl inn ns ns sky130_fd_pr__nfet_01v8 w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMNA5 tl inn ns ns sky130_fd_pr__nfet_01v8 w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMNB5 tr inp ns ns sky130_fd_pr__nfet_01v8 w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMNB6 tr inp ns ns sky130_fd_pr__nfet_01v8 w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMNA6 tl inn ns ns sky130_fd_pr__nfet_01v8 w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMNA7 tl inn ns ns sky130_fd_pr__nfet_01v8 w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMNB7 tr inp ns ns sky130_fd_pr__nfet_01v8 w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMNB8 tr inp ns ns sky130_fd_pr__nfet_01v8 w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMNA8 tl inn ns ns sky130_fd_pr__nfet_01v8 w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58

* TOP MIRROR
XMTL1 tl g vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=1.4 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ as Gm1
XMTL2 tl g vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=1.4 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMTR1 tr g vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=1.4 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMTR2 tr g vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=1.4 ad=3.48 as=3.48 pd=24.58 ps=24.58

* CASCODES
XDFLN tl vdd sl vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ always on: matches the resistance of Gm1's folding node chopper
XDFLP tl vss sl vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDFRN tr vdd sr vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDFRP tr vss sr vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCL g pc sl vdd sky130_fd_pr__pfet_01v8 w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58
XMCR pr pc sr vdd sky130_fd_pr__pfet_01v8 w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58
XMCNL g nc fl vss sky130_fd_pr__nfet_01v8 w=12 l=8 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ L=8 for the gain under the output
XMCNR pr nc fr vss sky130_fd_pr__nfet_01v8 w=12 l=8 ad=3.48 as=3.48 pd=24.58 ps=24.58

* BOTTOM SINKS
XMKL1 fl nk kl1m1 vss sky130_fd_pr__nfet_01v8 w=3 l=12 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as Gm1
XMKL1B kl1m1 nk vss vss sky130_fd_pr__nfet_01v8 w=3 l=12 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMKL2 fl nk kl2m1 vss sky130_fd_pr__nfet_01v8 w=3 l=12 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMKL2B kl2m1 nk vss vss sky130_fd_pr__nfet_01v8 w=3 l=12 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMKL3 fl nk kl3m1 vss sky130_fd_pr__nfet_01v8 w=3 l=12 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMKL3B kl3m1 nk vss vss sky130_fd_pr__nfet_01v8 w=3 l=12 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMKR1 fr nk kr1m1 vss sky130_fd_pr__nfet_01v8 w=3 l=12 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMKR1B kr1m1 nk vss vss sky130_fd_pr__nfet_01v8 w=3 l=12 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMKR2 fr nk kr2m1 vss sky130_fd_pr__nfet_01v8 w=3 l=12 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMKR2B kr2m1 nk vss vss sky130_fd_pr__nfet_01v8 w=3 l=12 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMKR3 fr nk kr3m1 vss sky130_fd_pr__nfet_01v8 w=3 l=12 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMKR3B kr3m1 nk vss vss sky130_fd_pr__nfet_01v8 w=3 l=12 ad=0.87 as=0.87 pd=6.58 ps=6.58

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
CWbp bp vss 5f
CWbpf bpf vss 5f
CWpc pc vss 5f
CWnc nc vss 5f
CWnk nk vss 5f
CWvs vs vss 5f
.ends
