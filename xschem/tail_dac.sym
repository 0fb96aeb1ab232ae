v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
T {@symname} -54 -6 0 0 0.3 0.3 {}
T {@name} 135 -102 0 0 0.2 0.2 {}
P 4 5 130 -90 -130 -90 -130 90 130 90 130 -90 {}
B 5 147.5 -82.5 152.5 -77.5 {name=vdd dir=inout}
L 7 130 -80 150 -80 {}
T {vdd} 125 -84 0 1 0.2 0.2 {}
B 5 147.5 -62.5 152.5 -57.5 {name=vss dir=inout}
L 7 130 -60 150 -60 {}
T {vss} 125 -64 0 1 0.2 0.2 {}
B 5 -152.5 -82.5 -147.5 -77.5 {name=iref dir=in}
L 4 -150 -80 -130 -80 {}
T {iref} -125 -84 0 0 0.2 0.2 {}
B 5 -152.5 -62.5 -147.5 -57.5 {name=osc_on dir=in}
L 4 -150 -60 -130 -60 {}
T {osc_on} -125 -64 0 0 0.2 0.2 {}
B 5 -152.5 -42.5 -147.5 -37.5 {name=band dir=in}
L 4 -150 -40 -130 -40 {}
T {band} -125 -44 0 0 0.2 0.2 {}
B 5 -152.5 -22.5 -147.5 -17.5 {name=t0 dir=in}
L 4 -150 -20 -130 -20 {}
T {t0} -125 -24 0 0 0.2 0.2 {}
B 5 -152.5 -2.5 -147.5 2.5 {name=t1 dir=in}
L 4 -150 0 -130 0 {}
T {t1} -125 -4 0 0 0.2 0.2 {}
B 5 -152.5 17.5 -147.5 22.5 {name=t2 dir=in}
L 4 -150 20 -130 20 {}
T {t2} -125 16 0 0 0.2 0.2 {}
B 5 -152.5 37.5 -147.5 42.5 {name=t3 dir=in}
L 4 -150 40 -130 40 {}
T {t3} -125 36 0 0 0.2 0.2 {}
B 5 147.5 -42.5 152.5 -37.5 {name=tail1 dir=out}
L 4 130 -40 150 -40 {}
T {tail1} 125 -44 0 1 0.2 0.2 {}
B 5 147.5 -22.5 152.5 -17.5 {name=tail2 dir=out}
L 4 130 -20 150 -20 {}
T {tail2} 125 -24 0 1 0.2 0.2 {}
B 5 147.5 -2.5 152.5 2.5 {name=vbn dir=out}
L 4 130 0 150 0 {}
T {vbn} 125 -4 0 1 0.2 0.2 {}
B 5 -152.5 57.5 -147.5 62.5 {name=c2 dir=in}
L 4 -150 60 -130 60 {}
T {c2} -125 56 0 0 0.2 0.2 {}
B 5 -152.5 77.5 -147.5 82.5 {name=c3 dir=in}
L 4 -150 80 -130 80 {}
T {c3} -125 76 0 0 0.2 0.2 {}
