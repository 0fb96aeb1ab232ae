.subckt peak_detector tank vss
XM1 tank tank vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1
XM3 tank vss vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1
.ends
