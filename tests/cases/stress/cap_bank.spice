.subckt cap_bank tank vdd vss
XR1 tank vss vss sky130_fd_pr__res_high_po W=0.35 L=20
XM0 a gate b vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1
xdrive0 vdd vss vss vdd vdd drive sky130_fd_sc_hd__buf_4
XR0s gate drive vss sky130_fd_pr__res_high_po W=0.35 L=4.8
.ends
