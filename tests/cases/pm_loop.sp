loop of known gain broken as in the pm bench
* Two poles at 1 kHz and 2 MHz, a dc gain of 1000 and an inverting output behind 5 kOhm
* into 10 pF, with 10 pF of gate load on inn.
.param vinject=1 iinject=0
G1 n1 0 inn 0 1m
R1 n1 0 1meg
C1 n1 0 159.155p
G2 0 n2 n1 0 1m
R2 n2 0 1k
C2 n2 0 79.5775p
Eout x 0 n2 0 1
Rout x out 5k
Cload out 0 10p
Cin inn 0 10p
Vbreak inn out dc 0 ac {vinject}
Iinject 0 inn dc 0 ac {iinject}
.control
ac dec 50 1k 100meg
wrdata loop_voltage.txt v(out) v(inn)
alterparam vinject=0
alterparam iinject=1
reset
ac dec 50 1k 100meg
wrdata loop_current.txt i(vbreak)
.endc
.end
