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
XIRFBN rfb rrl_fast vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIRFBP rfb rrl_fast vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* SENSE SLOT
* dn decays from vdd through an RC once bias_en is high, and the slot opens when it passes
* the NMOS threshold, so Gm2 is sensed only after its bias has settled. The RC spreads far
* less over the corners than a current from ib, and the threshold enters only through a
* logarithm.
XDLP dn bias_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDLN dn bias_en dm1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRDL1 dm1 dr1 vss sky130_fd_pr__res_high_po w=0.35 l=200 $ 14 segments, 2.7 MOhm
XRDL2 dr1 dr2 vss sky130_fd_pr__res_high_po w=0.35 l=200
XRDL3 dr2 dr3 vss sky130_fd_pr__res_high_po w=0.35 l=200
XRDL4 dr3 dr4 vss sky130_fd_pr__res_high_po w=0.35 l=200
XRDL5 dr4 dr5 vss sky130_fd_pr__res_high_po w=0.35 l=200
XRDL6 dr5 dr6 vss sky130_fd_pr__res_high_po w=0.35 l=200
XRDL7 dr6 dr7 vss sky130_fd_pr__res_high_po w=0.35 l=200
XRDL8 dr7 dr8 vss sky130_fd_pr__res_high_po w=0.35 l=200
XRDL9 dr8 dr9 vss sky130_fd_pr__res_high_po w=0.35 l=200
XRDL10 dr9 dr10 vss sky130_fd_pr__res_high_po w=0.35 l=200
XRDL11 dr10 dr11 vss sky130_fd_pr__res_high_po w=0.35 l=200
XRDL12 dr11 dr12 vss sky130_fd_pr__res_high_po w=0.35 l=200
XRDL13 dr12 dr13 vss sky130_fd_pr__res_high_po w=0.35 l=200
XRDL14 dr13 vss vss sky130_fd_pr__res_high_po w=0.35 l=200
XCDL dn vss sky130_fd_pr__cap_mim_m3_1 w=19 l=19 $ 0.72 pF, tau near 2 us, the slot opens 6 to 8.5 T into the lead
XDTP dl dn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up, so dl trips near the NMOS threshold and the slow ramp draws little crowbar current
XDTN dl dn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* senb = NAND(dl, flb), dpt = NOR(flt, sen)
XGSN1 senb dl gs1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGSN2 gs1 flb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGSP1 senb dl vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XGSP2 senb flb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XISEN sen senb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XISEP sen senb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XGDN1 dpt flt vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGDN2 dpt sen vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGDP1 gd1 flt vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XGDP2 dpt sen gd1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIDPN dpb dpt vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIDPP dpb dpt vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* FAST MODE
* q is held at vdd while rrl_fast is high and loses a fifth of its charge to XCQP in every
* window after that. The fast mode lasts until q falls past the NMOS threshold, some
* windows after rrl_fast, because the ripple loop's fast mode leaves an input error that
* the fast null must not keep.
XQRP1 q rfb qr vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ two long devices in series, as a short one leaks enough at 85 C to refill q between windows
XQRP2 qr rfb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XQSN q flt qp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XQSP q flb qp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XQDN qp flb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCQ q vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ 0.39 pF
XCQP qp vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 98 fF, a fifth of q's charge per window
XQTP dq q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up, as XDTP
XQTN dq q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* mft = NAND(rfb, dq), high in fast mode
XGMN1 mft rfb gm1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGMN2 gm1 dq vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGMP1 mft rfb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XGMP2 mft dq vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIMFN mfb mft vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIMFP mfb mft vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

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
XMPKC nk bp vdd vdd sky130_fd_pr__pfet_01v8 w=2.42 l=4 ad=0.7018 as=0.7018 pd=5.42 ps=5.42 $ lets the sinks carry the correction pair's tail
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
* Opposite to Gm1: vm while fill is high, the nulling integrator x in the sense slot, dump
* otherwise.
XSVN pr flt vm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSVP pr flb vm vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSDN pr dpt dump vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSDP pr dpb dump vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSXN pr sen x vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSXP pr senb x vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* NULLING INTEGRATORS
* In fast mode x feeds hf directly, hr is parked on dump and the slow integrator is
* reset. After it, hf holds the fast null and x feeds the slow integrator, whose output o
* moves hr through the divider XCC and XCHR.
XSFN x mft hf vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L=0.5 for low leakage out of the held nodes
XSFP x mfb hf vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSSN x mfb vg vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSSP x mft vg vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSRN vg mft o vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSRP vg mfb o vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSPN hr mft dump vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSPP hr mfb dump vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCHF1 hf dump sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ two plates, 3.6 pF
XCHF2 hf dump sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCHR hr dump sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCC o hr sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ 18 fF against the 2 pF on hr, so o moves hr a hundredth as far
XCI1 o vg sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ four plates, 7.2 pF, sets the slow bandwidth
XCI2 o vg sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCI3 o vg sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCI4 o vg sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* SLOW INTEGRATOR AMPLIFIER
* It holds vg on dump, so pr sees the same voltage in the sense slot as in the window and
* its capacitance moves no charge when the slot opens.
XOT1 ot ib otm1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ eight in series, near 30 nA
XOT2 otm1 ib otm2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XOT3 otm2 ib otm3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XOT4 otm3 ib otm4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XOT5 otm4 ib otm5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XOT6 otm5 ib otm6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XOT7 otm6 ib otm7 vss sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XOT8 otm7 ib vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XOA od dump ot vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XOB o vg ot vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XOMA od od vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XOMB o od vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* CORRECTION PAIR
* The tail runs on bp, so the correction scales with Gm2's own bias.
XMCT ca bp vdd vdd sky130_fd_pr__pfet_01v8 w=14.5 l=4 ad=4.205 as=4.205 pd=29.58 ps=29.58 $ near 0.37 uA at full bias, gm near a twelfth of gm2
XMCA fr hf ca vdd sky130_fd_pr__pfet_01v8 w=43 l=0.5 ad=12.47 as=12.47 pd=86.58 ps=86.58
XMCB fl hr ca vdd sky130_fd_pr__pfet_01v8 w=43 l=0.5 ad=12.47 as=12.47 pd=86.58 ps=86.58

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
CWx x vss 5f
CWhf hf vss 5f
CWvg vg vss 5f
CWo o vss 5f
CWhr hr vss 5f
CWod od vss 5f
CWot ot vss 5f
CWca ca vss 5f
CWdl dl vss 5f
CWq q vss 5f
CWqp qp vss 5f
CWdq dq vss 5f
CWmft mft vss 5f
.ends
