.subckt texfill_bias vdd vss ib_gm1 ib_gm2 ib_out ib_rrl
* CORE
XMP1 nb pb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ long L keeps the 1:1 ratio against unequal drain levels
XMP2 pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ same as XMP1
XMN1 nb nb vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ weak inversion at 1 uA, unit device
XMN2A pb nb rs vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ K = 4, four units
XMN2B pb nb rs vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMN2C pb nb rs vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMN2D pb nb rs vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58

* BETA RESISTOR
XR1 rs r1 vss sky130_fd_pr__res_high_po w=1 l=30 $ 5 segments near 50 kOhm total, n Vt ln4 over 1 uA
XR2 r1 r2 vss sky130_fd_pr__res_high_po w=1 l=30
XR3 r2 r3 vss sky130_fd_pr__res_high_po w=1 l=30
XR4 r3 r4 vss sky130_fd_pr__res_high_po w=1 l=30
XR5 r4 vss vss sky130_fd_pr__res_high_po w=1 l=30

* START-UP
XMS1A sm vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ two in series for a weak pull-up near 0.1 uA
XMS1B st vss sm vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMS2 st nb vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ four times the W/L of XMN1, so st sits near vss once the core runs
XMS3 pb st vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ kicks pb low while the core is off

* REFERENCES
XMO1 ib_gm1 pb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches XMP2
XMO2 ib_gm2 pb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMO3 ib_out pb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMO4 ib_rrl pb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* WIRE LOAD
* 5 fF estimated wire load on each internal node
CWNB nb vss 5f
CWPB pb vss 5f
CWRS rs vss 5f
CWST st vss 5f
.ends
