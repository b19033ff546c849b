.subckt texfill_rrl vdd vss inp inn corp corn ib phi1 phi2 rrl_fast rrl_reset

* CONTROL BUFFERS
XMIph1A phi1_b phi1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ L=0.5 keeps ff hot leakage in pA
XMIph1B phi1_b phi1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum-length pfet leaks 50 nA at ff hot
XMIph1C ph1 phi1_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMIph1D ph1 phi1_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIph2A phi2_b phi2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ L=0.5 keeps ff hot leakage in pA
XMIph2B phi2_b phi2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum-length pfet leaks 50 nA at ff hot
XMIph2C ph2 phi2_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMIph2D ph2 phi2_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIfastA fast_b rrl_fast vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ L=0.5 keeps ff hot leakage in pA
XMIfastB fast_b rrl_fast vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum-length pfet leaks 50 nA at ff hot
XMIfastC fast fast_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMIfastD fast fast_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIresetA reset_b rrl_reset vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ L=0.5 keeps ff hot leakage in pA
XMIresetB reset_b rrl_reset vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum-length pfet leaks 50 nA at ff hot
XMIresetC reset reset_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMIresetD reset reset_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* RELEASE HOLD
* For about 5 us after rrl_fast falls, while Gm3's bias decays, the demodulator is held
* open. Otherwise Gm3's offset, still at part of its fast gm, would keep integrating past
* the mean of its triangle. hx is held high in fast mode and then run down by a current.
XMHP hx fast_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds hx high against the 50 nA in fast mode
XMHS hx ib vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ about 50 nA runs hx down in about 5 us
XCH hx vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12 $ 0.3 pF
XMHIA hxb hx vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L=1 limits the crowbar current on the slow edge
XMHIB hxb hx vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* hold = NOR(fast, hxb), hold_b = NOT hold
XMHGA hold fast vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ gates sized as the control buffers
XMHGB hold hxb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMHGC hold fast hn1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMHGD hn1 hxb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMHGE hold_b hold vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMHGF hold_b hold vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Demodulator phases: ph1d_b = NAND(ph1, hold_b) for the pfet switches, ph1d its inverse.
XMD1A ph1d_b ph1 dn1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMD1B dn1 hold_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMD1C ph1d_b ph1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD1D ph1d_b hold_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD1E ph1d ph1d_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMD1F ph1d ph1d_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD2A ph2d_b ph2 dn2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMD2B dn2 hold_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMD2C ph2d_b ph2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD2D ph2d_b hold_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD2E ph2d ph2d_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMD2F ph2d ph2d_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* REFERENCE DIVIDER
XMB1 ib ib vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ ten units of 100 nA
XMB2 ib ib vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMB3 ib ib vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMB4 ib ib vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMB5 ib ib vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMB6 ib ib vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMB7 ib ib vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMB8 ib ib vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMB9 ib ib vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMB10 ib ib vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* An eight-unit series stack against the ten-unit diode gives 1/80 of ib (12.5 nA).
XMR1 ref ib stack1 vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit of the ib diode
XMR2 stack1 ib stack2 vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMR3 stack2 ib stack3 vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMR4 stack3 ib stack4 vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMR5 stack4 ib stack5 vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMR6 stack5 ib stack6 vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMR7 stack6 ib stack7 vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMR8 stack7 ib vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* Twenty-four units join the stack while rrl_fast is high, a bias step near 190. The pfet
* pair's gm/Id falls from 28 to 19 across it, so Gm3's gm steps near 130.
XMF1 fast_src ib vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit of the ib diode, 2.4 uA in all
XMF2 fast_src ib vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMF3 fast_src ib vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMF4 fast_src ib vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMF5 fast_src ib vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMF6 fast_src ib vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMF7 fast_src ib vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMF8 fast_src ib vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMF9 fast_src ib vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMF10 fast_src ib vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMF11 fast_src ib vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMF12 fast_src ib vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMF13 fast_src ib vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMF14 fast_src ib vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMF15 fast_src ib vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMF16 fast_src ib vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMF17 fast_src ib vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMF18 fast_src ib vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMF19 fast_src ib vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMF20 fast_src ib vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMF21 fast_src ib vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMF22 fast_src ib vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMF23 fast_src ib vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMF24 fast_src ib vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMFN ref fast fast_src vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ L=0.5, so the open switch leaks little at ff hot
XMFP ref fast_b fast_src vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMG1 rrl_bias ib rrl_g vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ two units in series, 50 nA
XMG2 rrl_g ib vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMRS1 cmref ib vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ two units, 200 nA for the common-mode replica
XMRS2 cmref ib vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* GM3 BIAS
* Every Gm3 current is a unit of ref, 3.1 nA, or 600 nA while rrl_fast is high.
XMPD1 ref ref vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ four units take the stack's current; L=4 has the kit's highest pfet gm ro
XMPD2 ref ref vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMPD3 ref ref vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMPD4 ref ref vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMPNB nbias ref vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ pfet unit
XMNB nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ nfet unit of Gm3
* Each folding branch has a small cascode ahead of the demodulator and the output cascode
* after it. Each gate comes from a replica over a triode device. The first replica sets the
* source or sink below it to 0.15 to 0.3 V, and the second one stands on the first one's
* triode node, so it sets the small cascode's Vds. In fast mode a second triode device is
* switched in, or the margins would grow to 0.5 V and crowd the output.
XMNPP ppre nbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ nfet unit, one folding current
XMPPB1 ppre ppre pcx vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ replica of XMPPA
XMPPB2 pcx ppre pcs1 vdd sky130_fd_pr__pfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two in series, 1/256 of the replica W/L
XMPPB3 pcs1 ppre vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPPB4 pcx ppre pcf1 vdd sky130_fd_pr__pfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fast-mode triode
XMPPB5 pcf1 fast_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNPC pcas nbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMPCB1A pcas pcas pcy vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ replica of the output cascode XMPCPA to XMPCPC
XMPCB1B pcas pcas pcy vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMPCB1C pcas pcas pcy vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMPCB2 pcy pcas pcs3 vdd sky130_fd_pr__pfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two in series, 1/192 of the replica W/L
XMPCB3 pcs3 pcas pcx vdd sky130_fd_pr__pfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPCB4 pcy pcas pcf2 vdd sky130_fd_pr__pfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fast-mode triode
XMPCB5 pcf2 fast_b pcx vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPNP npre ref vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ pfet unit, one folding current
XMNPB1 npre npre ncx vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ replica of XMNPA
XMNPB2 ncx npre ncs1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ two in series, 1/600 of the replica W/L
XMNPB3 ncs1 npre vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNPB4 ncx npre ncf1 vss sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fast-mode triode
XMNPB5 ncf1 fast vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPNC ncas ref vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMNCB1 ncas ncas ncy vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ replica of XMNCP
XMNCB2 ncy ncas ncs2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ two in series, 1/76 of the replica W/L
XMNCB3 ncs2 ncas ncx vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNCB4 ncy ncas ncf2 vss sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fast-mode triode
XMNCB5 ncf2 fast ncx vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* GM3 INPUT PAIRS
XMPT1 tailp ref vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ two units
XMPT2 tailp ref vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMP1A bota inp tailp tailp sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ eight fingers, W/L 64 for weak inversion in fast mode
XMP1B bota inp tailp tailp sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMP1C bota inp tailp tailp sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMP1D bota inp tailp tailp sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMP1E bota inp tailp tailp sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMP1F bota inp tailp tailp sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMP1G bota inp tailp tailp sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMP1H bota inp tailp tailp sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMP2A botb inn tailp tailp sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMP2B botb inn tailp tailp sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMP2C botb inn tailp tailp sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMP2D botb inn tailp tailp sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMP2E botb inn tailp tailp sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMP2F botb inn tailp tailp sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMP2G botb inn tailp tailp sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMP2H botb inn tailp tailp sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* The PMOS tail moves to the NMOS pair as tailp rises past cmref by a pfet's Vsg. cmref lies
* a GmRRL Vsg and 0.55 V below vdd, so the hand-over comes before the tail loses its
* headroom, near 0.6 V of common mode at tt, and gm3 holds within 3 % from 0.4 to 0.8 V.
XMPSA steer cmref tailp tailp sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ four fingers
XMPSB steer cmref tailp tailp sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMPSC steer cmref tailp tailp sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMPSD steer cmref tailp tailp sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMNSD steer steer vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ nfet unit
XMNT tailn steer vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ NMOS tail takes the steered current
XMN1A topa inp tailn vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ four fingers, W/L 32 for weak inversion in fast mode
XMN1B topa inp tailn vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMN1C topa inp tailn vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMN1D topa inp tailn vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMN2A topb inn tailn vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMN2B topb inn tailn vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMN2C topb inn tailn vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMN2D topb inn tailn vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* STEERING COMPENSATION
* Half the steered current enters each folding node, top and bottom. The sinks then carry
* the same current at any input common mode, and the CMFB stays near its balance.
XMNC comp steer vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ copies the steered current
XMPK1 comp comp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ two units, so each output takes half
XMPK2 comp comp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMPKTA topa comp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ pfet unit
XMPKTB topb comp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMPKBA bota comp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMPKBB botb comp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* GM3 FOLDING SOURCES AND SINKS
XMPUA topa ref vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ one unit
XMPUB topb ref vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMNKA1 bota ncmfb vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ two units a side, set by the CMFB
XMNKA2 bota ncmfb vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMNKB1 botb ncmfb vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMNKB2 botb ncmfb vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58

* SMALL CASCODES
* They hide the pairs, sources and sinks behind them, so the demodulator switches about
* 10 fF. At every transition each switched node moves between the two output cascodes'
* sources, which differ by the cascodes' Vt mismatch, and that charge is the floor the
* demodulator leaves.
XMPPA ta ppre topa vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ W/L 8, weak inversion in fast mode
XMPPB tb ppre topb vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNPA ba npre bota vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ W/L 8, weak inversion in fast mode
XMNPB bb npre botb vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* DEMODULATOR
* Break-before-make at the output cascodes' sources. In phi1 topa and bota feed intn.
XMDT1 ta ph1d_b tsn vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size for least charge
XMDT2 tb ph1d_b tsp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDT3 ta ph2d_b tsp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDT4 tb ph2d_b tsn vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDB1 ba ph1d bsn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size for least charge
XMDB2 bb ph1d bsp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDB3 ba ph2d bsp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDB4 bb ph2d bsn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* OUTPUT CASCODES
XMPCPA intp pcas tsp vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ three fingers, 96 um2 for the Vt match after the demodulator
XMPCPB intp pcas tsp vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMPCPC intp pcas tsp vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMPCNA intn pcas tsn vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMPCNB intn pcas tsn vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMPCNC intn pcas tsn vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMNCP intp ncas bsp vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 64 um2 for the Vt match after the demodulator
XMNCN intn ncas bsn vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58

* GM3 CMFB
* Senses the integration capacitors through the followers against cmref, so GmRRL's gates
* sit at cmref, and sets the sinks.
XMCTA cma ref vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ pfet unit
XMCTB cmb ref vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMCA1 vss gp cma cma sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ weak inversion up to 300 nA
XMCA2 ncmfb cmref cma cma sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMCB1 vss gn cmb cmb sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMCB2 ncmfb cmref cmb cmb sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMCD ncmfb ncmfb vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ half the sink, so the pairs balance

* INTEGRATOR
XCP1 intp vss sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7 $ nine plates of 1.66 pF make 15 pF
XCP2 intp vss sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
XCP3 intp vss sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
XCP4 intp vss sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
XCP5 intp vss sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
XCP6 intp vss sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
XCP7 intp vss sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
XCP8 intp vss sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
XCP9 intp vss sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
XCN1 intn vss sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7 $ nine plates of 1.66 pF make 15 pF
XCN2 intn vss sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
XCN3 intn vss sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
XCN4 intn vss sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
XCN5 intn vss sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
XCN6 intn vss sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
XCN7 intn vss sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
XCN8 intn vss sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
XCN9 intn vss sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
* The integrator rests near mid-supply, so both open gates sit far past their thresholds and
* the switch leaks nothing across the capacitors at ff hot, even at minimum length.
XMZN intp reset intn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ short, as it is held far off when open
XMZP intp reset_b intn vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ carries the reset at ss_cold, where the nfet has little Vgs

* LEVEL SHIFT
* NMOS followers put GmRRL's gates a Vgs below the integrator, which leaves the bottom
* cascodes their headroom at ss_cold.
XMSFPA vdd intp gp vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ four fingers, weak inversion at 50 nA for low noise
XMSFPB vdd intp gp vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMSFPC vdd intp gp vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMSFPD vdd intp gp vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMSFNA vdd intn gn vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMSFNB vdd intn gn vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMSFNC vdd intn gn vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMSFND vdd intn gn vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMSKP gp ib vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ half an ib unit, 50 nA
XMSKN gn ib vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* SAMPLE AND HOLD
* GmRRL reads the followers through a ping-pong hold. In phi1 hs1 tracks and GmRRL reads
* hs2, which holds the level at the last transition, and in phi2 the other way round. The
* correction is then constant in each half-period, Gm3's offset ramps Cint in straight
* lines, and the middle of the half-period, where rrl_fast falls, is the ramp's mean. With
* the correction following Cint, the fast loop bent the ramps and left 18 uV for each mV
* of Gm3 offset at the release. In reset the hold is bypassed, so every node has a level.
XMST1P gp ph1 hs1p vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size for least charge
XMSR1P hs1p ph2 gpr vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMST2P gp ph2 hs2p vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSR2P hs2p ph1 gpr vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSDP gp reset gpr vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCHS1PA hs1p vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ two plates, 2 pF for kT/C near 45 uV
XCHS1PB hs1p vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCHS2PA hs2p vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCHS2PB hs2p vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XMST1N gn ph1 hs1n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSR1N hs1n ph2 gnr vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMST2N gn ph2 hs2n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSR2N hs2n ph1 gnr vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSDN gn reset gnr vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCHS1NA hs1n vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCHS1NB hs1n vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCHS2NA hs2n vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCHS2NB hs2n vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* COMMON-MODE REPLICA
* A replica of one GmRRL device at the same density, with its degeneration and a margin
* resistor, puts GmRRL's tail 0.4 V below vdd when its gates sit at cmref. The margin
* also sets the integrator's common mode, a follower's Vgs above cmref.
XRM1 vdd cmm1 vss sky130_fd_pr__res_high_po w=0.35 l=250 $ eight segments, 2 MOhm, 0.4 V at 200 nA
XRM2 cmm1 cmm2 vss sky130_fd_pr__res_high_po w=0.35 l=250
XRM3 cmm2 cmm3 vss sky130_fd_pr__res_high_po w=0.35 l=250
XRM4 cmm3 cmm4 vss sky130_fd_pr__res_high_po w=0.35 l=250
XRM5 cmm4 cmm5 vss sky130_fd_pr__res_high_po w=0.35 l=250
XRM6 cmm5 cmm6 vss sky130_fd_pr__res_high_po w=0.35 l=250
XRM7 cmm6 cmm7 vss sky130_fd_pr__res_high_po w=0.35 l=250
XRM8 cmm7 cmtail vss sky130_fd_pr__res_high_po w=0.35 l=250
XRD1 cmtail cmd1 vss sky130_fd_pr__res_high_po w=0.35 l=125 $ three segments, 3/4 of the GmRRL degeneration at 4/3 of its current
XRD2 cmd1 cmd2 vss sky130_fd_pr__res_high_po w=0.35 l=125
XRD3 cmd2 cmsrc vss sky130_fd_pr__res_high_po w=0.35 l=125
XMQR1 cmref cmref cmsrc cmtail sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ four GmRRL fingers at 50 nA each
XMQR2 cmref cmref cmsrc cmtail sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMQR3 cmref cmref cmsrc cmtail sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMQR4 cmref cmref cmsrc cmtail sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* GMRRL
XMQD1 rrl_bias rrl_bias rrl_d vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ two units in series at 50 nA, so each tail unit takes 100 nA
XMQD2 rrl_d rrl_bias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMQT1 rrl_tail rrl_bias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ three units, 300 nA tail
XMQT2 rrl_tail rrl_bias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMQT3 rrl_tail rrl_bias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRA1 rrl_tail rrl_ra1 vss sky130_fd_pr__res_high_po w=0.35 l=125 $ four segments, 0.5 MOhm of degeneration for 0.8 uS behind the followers
XRA2 rrl_ra1 rrl_ra2 vss sky130_fd_pr__res_high_po w=0.35 l=125
XRA3 rrl_ra2 rrl_ra3 vss sky130_fd_pr__res_high_po w=0.35 l=125
XRA4 rrl_ra3 rrl_srca vss sky130_fd_pr__res_high_po w=0.35 l=125
XRB1 rrl_tail rrl_rb1 vss sky130_fd_pr__res_high_po w=0.35 l=125
XRB2 rrl_rb1 rrl_rb2 vss sky130_fd_pr__res_high_po w=0.35 l=125
XRB3 rrl_rb2 rrl_rb3 vss sky130_fd_pr__res_high_po w=0.35 l=125
XRB4 rrl_rb3 rrl_srcb vss sky130_fd_pr__res_high_po w=0.35 l=125
XMQ1A corp gnr rrl_srca rrl_tail sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ three fingers, weak inversion at 150 nA
XMQ1B corp gnr rrl_srca rrl_tail sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMQ1C corp gnr rrl_srca rrl_tail sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMQ2A corn gpr rrl_srcb rrl_tail sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMQ2B corn gpr rrl_srcb rrl_tail sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMQ2C corn gpr rrl_srcb rrl_tail sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* COMMON-MODE RETURN
* About 110 nA a side of GmRRL's common-mode current leaves corp and corn again through two
* sinks. Gm1's folding cascodes then keep about the current they had with a 100 nA GmRRL,
* and with it their pole: without the return pm_gm1 fell to 53 deg at ff hot. Each sink is
* degenerated for low noise, and they are separate, as a resistor pair from corp to corn
* moved the nominal offset by 5 uV at ss_cold.
XMCRS1 crd rrl_bias crs vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ two units in series, 50 nA
XMCRS2 crs rrl_bias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMCRD1 crd crd crdm vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ two in series at 50 nA, a sink's density at 100 nA
XMCRD2 crdm crd crdr vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRCD1 crdr crd1 vss sky130_fd_pr__res_high_po w=0.35 l=250 $ twelve segments, 3 MOhm, the sinks' 0.15 V at 50 nA
XRCD2 crd1 crd2 vss sky130_fd_pr__res_high_po w=0.35 l=250
XRCD3 crd2 crd3 vss sky130_fd_pr__res_high_po w=0.35 l=250
XRCD4 crd3 crd4 vss sky130_fd_pr__res_high_po w=0.35 l=250
XRCD5 crd4 crd5 vss sky130_fd_pr__res_high_po w=0.35 l=250
XRCD6 crd5 crd6 vss sky130_fd_pr__res_high_po w=0.35 l=250
XRCD7 crd6 crd7 vss sky130_fd_pr__res_high_po w=0.35 l=250
XRCD8 crd7 crd8 vss sky130_fd_pr__res_high_po w=0.35 l=250
XRCD9 crd8 crd9 vss sky130_fd_pr__res_high_po w=0.35 l=250
XRCD10 crd9 crd10 vss sky130_fd_pr__res_high_po w=0.35 l=250
XRCD11 crd10 crd11 vss sky130_fd_pr__res_high_po w=0.35 l=250
XRCD12 crd11 vss vss sky130_fd_pr__res_high_po w=0.35 l=250
XMCRP corp crd crpr vss sky130_fd_pr__nfet_01v8 w=9 l=2 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ a ninth wider than the replica, near 110 nA
XRCP1 crpr crp1 vss sky130_fd_pr__res_high_po w=0.35 l=250 $ six segments, 1.5 MOhm
XRCP2 crp1 crp2 vss sky130_fd_pr__res_high_po w=0.35 l=250
XRCP3 crp2 crp3 vss sky130_fd_pr__res_high_po w=0.35 l=250
XRCP4 crp3 crp4 vss sky130_fd_pr__res_high_po w=0.35 l=250
XRCP5 crp4 crp5 vss sky130_fd_pr__res_high_po w=0.35 l=250
XRCP6 crp5 vss vss sky130_fd_pr__res_high_po w=0.35 l=250
XMCRN corn crd crnr vss sky130_fd_pr__nfet_01v8 w=9 l=2 ad=2.61 as=2.61 pd=18.58 ps=18.58
XRCN1 crnr crn1 vss sky130_fd_pr__res_high_po w=0.35 l=250
XRCN2 crn1 crn2 vss sky130_fd_pr__res_high_po w=0.35 l=250
XRCN3 crn2 crn3 vss sky130_fd_pr__res_high_po w=0.35 l=250
XRCN4 crn3 crn4 vss sky130_fd_pr__res_high_po w=0.35 l=250
XRCN5 crn4 crn5 vss sky130_fd_pr__res_high_po w=0.35 l=250
XRCN6 crn5 vss vss sky130_fd_pr__res_high_po w=0.35 l=250

* WIRE LOAD
* 5 fF estimated wire load on each internal node
CWref ref vss 5f
CWnbias nbias vss 5f
CWppre ppre vss 5f
CWpcx pcx vss 5f
CWpcs1 pcs1 vss 5f
CWpcf1 pcf1 vss 5f
CWpcas pcas vss 5f
CWpcy pcy vss 5f
CWpcs3 pcs3 vss 5f
CWpcf2 pcf2 vss 5f
CWnpre npre vss 5f
CWncx ncx vss 5f
CWncs1 ncs1 vss 5f
CWncf1 ncf1 vss 5f
CWncas ncas vss 5f
CWncy ncy vss 5f
CWncs2 ncs2 vss 5f
CWncf2 ncf2 vss 5f
CWtailp tailp vss 5f
CWtailn tailn vss 5f
CWsteer steer vss 5f
CWcomp comp vss 5f
CWtopa topa vss 5f
CWtopb topb vss 5f
CWbota bota vss 5f
CWbotb botb vss 5f
CWta ta vss 5f
CWtb tb vss 5f
CWba ba vss 5f
CWbb bb vss 5f
CWtsp tsp vss 5f
CWtsn tsn vss 5f
CWbsp bsp vss 5f
CWbsn bsn vss 5f
CWncmfb ncmfb vss 5f
CWcma cma vss 5f
CWcmb cmb vss 5f
CWgp gp vss 5f
CWgn gn vss 5f
CWcmref cmref vss 5f
CWcmtail cmtail vss 5f
CWcmm1 cmm1 vss 5f
CWcmm2 cmm2 vss 5f
CWcmm3 cmm3 vss 5f
CWcmm4 cmm4 vss 5f
CWcmm5 cmm5 vss 5f
CWcmm6 cmm6 vss 5f
CWcmm7 cmm7 vss 5f
CWcmsrc cmsrc vss 5f
CWrrl_bias rrl_bias vss 5f
CWrrl_g rrl_g vss 5f
CWrrl_d rrl_d vss 5f
CWrrl_tail rrl_tail vss 5f
CWrrl_srca rrl_srca vss 5f
CWrrl_srcb rrl_srcb vss 5f
CWcrd crd vss 5f
CWcrs crs vss 5f
CWcrdm crdm vss 5f
CWcrdr crdr vss 5f
CWcrpr crpr vss 5f
CWcrnr crnr vss 5f
CWfast_src fast_src vss 5f
CWhx hx vss 5f
CWgpr gpr vss 5f
CWgnr gnr vss 5f
.ends
