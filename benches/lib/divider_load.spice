* input of the quadrature divider that follows the vco: the clock pairs of two cml latches
.subckt divider_load inp inn vdd vss
xm1 d1 inp s1 vss sky130_fd_pr__nfet_01v8 l=0.15 w=6 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xm2 d2 inn s1 vss sky130_fd_pr__nfet_01v8 l=0.15 w=6 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xm3 d3 inp s2 vss sky130_fd_pr__nfet_01v8 l=0.15 w=6 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xm4 d4 inn s2 vss sky130_fd_pr__nfet_01v8 l=0.15 w=6 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xr1 d1 vdd vss sky130_fd_pr__res_high_po w=2.85 l=1.5
xr2 d2 vdd vss sky130_fd_pr__res_high_po w=2.85 l=1.5
xr3 d3 vdd vss sky130_fd_pr__res_high_po w=2.85 l=1.5
xr4 d4 vdd vss sky130_fd_pr__res_high_po w=2.85 l=1.5
xr5 s1 vss vss sky130_fd_pr__res_high_po w=2.85 l=3
xr6 s2 vss vss sky130_fd_pr__res_high_po w=2.85 l=3

* wire from the buffer to the divider
cw_inp inp vss 15f
cw_inn inn vss 15f
.ends divider_load
