.subckt varactor_pair tank vss
XR1 tank vss vss sky130_fd_pr__res_high_po W=0.35 L=20
.ends
