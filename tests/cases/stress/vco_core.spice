.subckt vco_core tank vdd vss
XM1 tank gate vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29'
XM2 vdd tank mid vss sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1
XC1 tank vss sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1
.ends
