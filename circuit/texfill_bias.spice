.subckt texfill_bias vdd vss ib_gm1 ib_gm2 ib_out ib_rrl
* CORE
XMP1 nb pb p1m vdd sky130_fd_pr__pfet_01v8 w=8 l=12 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ two 8/12 in series, gm/Id near 6 at 1 uA, as the reference outputs
XMP1B p1m pb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=12 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMP2 pb pb p2m vdd sky130_fd_pr__pfet_01v8 w=8 l=12 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ diode that the reference outputs mirror
XMP2B p2m pb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=12 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMN1 nb nb vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ weak inversion at 1 uA, unit device
XMN2A pb nb rs vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ K = 4, four units
XMN2B pb nb rs vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMN2C pb nb rs vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMN2D pb nb rs vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58

* BETA RESISTOR
XR1 rs r1 vss sky130_fd_pr__res_high_po w=1.41 l=40 $ five segments near 50 kOhm in all, n Vt ln4 over 1 uA
XR2 r1 r2 vss sky130_fd_pr__res_high_po w=1.41 l=40
XR3 r2 r3 vss sky130_fd_pr__res_high_po w=1.41 l=40
XR4 r3 r4 vss sky130_fd_pr__res_high_po w=1.41 l=40
XR5 r4 vss vss sky130_fd_pr__res_high_po w=1.41 l=40

* START-UP
XMS1A sm vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ two in series for a weak pull-up near 0.3 uA
XMS1B st vss sm vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMS2 st nb vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ four times the W/L of XMN1, so st sits near vss once the core runs
XMS3 pb st vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ kicks pb low while the core is off

* REFERENCES
XMO1 ib_gm1 pb o1m vdd sky130_fd_pr__pfet_01v8 w=8 l=12 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches XMP2; the Gm1 and Gm2 outputs set the two tails against each other
XMO1B o1m pb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=12 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMO2 ib_gm2 pb o2m vdd sky130_fd_pr__pfet_01v8 w=8 l=12 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMO2B o2m pb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=12 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMO3 ib_out pb o3m vdd sky130_fd_pr__pfet_01v8 w=8 l=12 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMO3B o3m pb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=12 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMO4 ib_rrl pb o4m vdd sky130_fd_pr__pfet_01v8 w=8 l=12 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMO4B o4m pb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=12 ad=2.32 as=2.32 pd=16.58 ps=16.58

* WIRE LOAD
* 5 fF estimated wire load on each internal node
CWNB nb vss 5f
CWPB pb vss 5f
CWRS rs vss 5f
CWST st vss 5f
.ends
