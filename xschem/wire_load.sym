v {xschem version=3.4.4 file_version=1.2}
G {}
K {type=capacitor
format="@name @pinlist @value"
template="name=CW1 value=20f"
}
V {}
S {}
E {}
L 4 0 -30 0 -5 {}
L 4 0 5 0 30 {}
L 4 -10 -5 10 -5 {}
L 4 -10 5 10 5 {}
B 5 -2.5 -32.5 2.5 -27.5 {name=p dir=inout}
B 5 -2.5 27.5 2.5 32.5 {name=m dir=inout}
T {@name @value} 15 -10 0 0 0.2 0.2 {}
