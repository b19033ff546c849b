v {xschem version=3.4.4 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -80 -10 80 -10 80 100 -80 100 -80 -10 {}
B 5 -102.5 7.5 -97.5 12.5 {name=vdd dir=inout}
B 5 -102.5 27.5 -97.5 32.5 {name=vss dir=inout}
B 5 97.5 7.5 102.5 12.5 {name=ib_gm1 dir=out}
B 5 97.5 27.5 102.5 32.5 {name=ib_gm2 dir=out}
B 5 97.5 47.5 102.5 52.5 {name=ib_out dir=out}
B 5 97.5 67.5 102.5 72.5 {name=ib_rrl dir=out}
L 4 -100 10 -80 10 {}
T {vdd} -75 4 0 0 0.2 0.2 {}
L 4 -100 30 -80 30 {}
T {vss} -75 24 0 0 0.2 0.2 {}
L 4 80 10 100 10 {}
T {ib_gm1} 75 4 0 1 0.2 0.2 {}
L 4 80 30 100 30 {}
T {ib_gm2} 75 24 0 1 0.2 0.2 {}
L 4 80 50 100 50 {}
T {ib_out} 75 44 0 1 0.2 0.2 {}
L 4 80 70 100 70 {}
T {ib_rrl} 75 64 0 1 0.2 0.2 {}
T {@symname} 0 -30 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 105 0 0 0.25 0.25 {hcenter=true}
