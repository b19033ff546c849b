v {xschem version=3.4.4 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -80 -10 80 -10 80 180 -80 180 -80 -10 {}
B 5 -102.5 7.5 -97.5 12.5 {name=vdd dir=inout}
B 5 -102.5 27.5 -97.5 32.5 {name=vss dir=inout}
B 5 -102.5 47.5 -97.5 52.5 {name=inp dir=in}
B 5 -102.5 67.5 -97.5 72.5 {name=inn dir=in}
B 5 97.5 7.5 102.5 12.5 {name=vm dir=out}
B 5 97.5 27.5 102.5 32.5 {name=dump dir=out}
B 5 -102.5 87.5 -97.5 92.5 {name=ib dir=in}
B 5 -102.5 107.5 -97.5 112.5 {name=bias_en dir=in}
B 5 -102.5 127.5 -97.5 132.5 {name=fill dir=in}
B 5 -102.5 147.5 -97.5 152.5 {name=rrl_fast dir=in}
L 4 -100 10 -80 10 {}
T {vdd} -75 4 0 0 0.2 0.2 {}
L 4 -100 30 -80 30 {}
T {vss} -75 24 0 0 0.2 0.2 {}
L 4 -100 50 -80 50 {}
T {inp} -75 44 0 0 0.2 0.2 {}
L 4 -100 70 -80 70 {}
T {inn} -75 64 0 0 0.2 0.2 {}
L 4 -100 90 -80 90 {}
T {ib} -75 84 0 0 0.2 0.2 {}
L 4 -100 110 -80 110 {}
T {bias_en} -75 104 0 0 0.2 0.2 {}
L 4 -100 130 -80 130 {}
T {fill} -75 124 0 0 0.2 0.2 {}
L 4 -100 150 -80 150 {}
T {rrl_fast} -75 144 0 0 0.2 0.2 {}
L 4 80 10 100 10 {}
T {vm} 75 4 0 1 0.2 0.2 {}
L 4 80 30 100 30 {}
T {dump} 75 24 0 1 0.2 0.2 {}
T {@symname} 0 -30 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 185 0 0 0.25 0.25 {hcenter=true}
