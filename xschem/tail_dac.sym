v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
T {@symname} -54 -6 0 0 0.3 0.3 {}
T {@name} 135 -152 0 0 0.2 0.2 {}
P 4 5 130 -140 -130 -140 -130 140 130 140 130 -140 {}
B 5 147.5 -132.5 152.5 -127.5 {name=vdd dir=inout}
L 7 130 -130 150 -130 {}
T {vdd} 125 -134 0 1 0.2 0.2 {}
B 5 147.5 -112.5 152.5 -107.5 {name=vss dir=inout}
L 7 130 -110 150 -110 {}
T {vss} 125 -114 0 1 0.2 0.2 {}
B 5 -152.5 -132.5 -147.5 -127.5 {name=iref dir=in}
L 4 -150 -130 -130 -130 {}
T {iref} -125 -134 0 0 0.2 0.2 {}
B 5 -152.5 -112.5 -147.5 -107.5 {name=base1 dir=in}
L 4 -150 -110 -130 -110 {}
T {base1} -125 -114 0 0 0.2 0.2 {}
B 5 -152.5 -92.5 -147.5 -87.5 {name=base2 dir=in}
L 4 -150 -90 -130 -90 {}
T {base2} -125 -94 0 0 0.2 0.2 {}
B 5 -152.5 -72.5 -147.5 -67.5 {name=extra1 dir=in}
L 4 -150 -70 -130 -70 {}
T {extra1} -125 -74 0 0 0.2 0.2 {}
B 5 -152.5 -52.5 -147.5 -47.5 {name=code1_0 dir=in}
L 4 -150 -50 -130 -50 {}
T {code1_0} -125 -54 0 0 0.2 0.2 {}
B 5 -152.5 -32.5 -147.5 -27.5 {name=code1_1 dir=in}
L 4 -150 -30 -130 -30 {}
T {code1_1} -125 -34 0 0 0.2 0.2 {}
B 5 -152.5 -12.5 -147.5 -7.5 {name=code1_2 dir=in}
L 4 -150 -10 -130 -10 {}
T {code1_2} -125 -14 0 0 0.2 0.2 {}
B 5 -152.5 7.5 -147.5 12.5 {name=code1_3 dir=in}
L 4 -150 10 -130 10 {}
T {code1_3} -125 6 0 0 0.2 0.2 {}
B 5 -152.5 27.5 -147.5 32.5 {name=code2_0 dir=in}
L 4 -150 30 -130 30 {}
T {code2_0} -125 26 0 0 0.2 0.2 {}
B 5 -152.5 47.5 -147.5 52.5 {name=code2_1 dir=in}
L 4 -150 50 -130 50 {}
T {code2_1} -125 46 0 0 0.2 0.2 {}
B 5 -152.5 67.5 -147.5 72.5 {name=code2_2 dir=in}
L 4 -150 70 -130 70 {}
T {code2_2} -125 66 0 0 0.2 0.2 {}
B 5 -152.5 87.5 -147.5 92.5 {name=code2_3 dir=in}
L 4 -150 90 -130 90 {}
T {code2_3} -125 86 0 0 0.2 0.2 {}
B 5 -152.5 107.5 -147.5 112.5 {name=bypass dir=in}
L 4 -150 110 -130 110 {}
T {bypass} -125 106 0 0 0.2 0.2 {}
B 5 -152.5 127.5 -147.5 132.5 {name=bypass_n dir=in}
L 4 -150 130 -130 130 {}
T {bypass_n} -125 126 0 0 0.2 0.2 {}
B 5 147.5 -92.5 152.5 -87.5 {name=tail1 dir=out}
L 4 130 -90 150 -90 {}
T {tail1} 125 -94 0 1 0.2 0.2 {}
B 5 147.5 -72.5 152.5 -67.5 {name=tail2 dir=out}
L 4 130 -70 150 -70 {}
T {tail2} 125 -74 0 1 0.2 0.2 {}
B 5 147.5 -52.5 152.5 -47.5 {name=vbn dir=out}
L 4 130 -50 150 -50 {}
T {vbn} 125 -54 0 1 0.2 0.2 {}
