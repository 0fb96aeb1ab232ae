v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -100 0 0 {name=p1 lab=p}
C {iopin.sym} -400 -60 0 0 {name=p2 lab=n}
C {ipin.sym} -400 -20 0 0 {name=p3 lab=vtune}
C {ipin.sym} -400 20 0 0 {name=p4 lab=vbias}
C {iopin.sym} -400 60 0 0 {name=p5 lab=vss}
T {coupling} -100 -260 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -200 0 0 {name=C1 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -230 0 0 {name=l6 lab=p}
C {lab_pin.sym} 0 -170 0 0 {name=l7 lab=gp}
T {about 5x the varactor so most of its span reaches the tank} 40 -245 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -200 0 0 {name=C2 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 -230 0 0 {name=l8 lab=n}
C {lab_pin.sym} 300 -170 0 0 {name=l9 lab=gn}
T {matches C1} 340 -245 0 0 0.2 0.2 {}
T {varactors} -100 -60 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=0.5 W=36 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l10 lab=vtune}
C {lab_pin.sym} -20 0 0 0 {name=l11 lab=gp}
C {lab_pin.sym} 20 30 0 0 {name=l12 lab=vtune}
C {lab_pin.sym} 20 0 0 0 {name=l13 lab=vss}
T {about 60 fF of span per side after C1, L 0.5 for Q} 40 -45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M2 L=0.5 W=36 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l14 lab=vtune}
C {lab_pin.sym} 280 0 0 0 {name=l15 lab=gn}
C {lab_pin.sym} 320 30 0 0 {name=l16 lab=vtune}
C {lab_pin.sym} 320 0 0 0 {name=l17 lab=vss}
T {matches M1} 340 -45 0 0 0.2 0.2 {}
T {gate bias} -100 140 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 0 200 0 0 {name=R1 W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 170 0 0 {name=l18 lab=vbias}
C {lab_pin.sym} 0 230 0 0 {name=l19 lab=gp}
C {lab_pin.sym} -20 200 0 0 {name=l20 lab=vss}
T {21k, keeps the bias path off the tank} 40 155 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 200 0 0 {name=R2 W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 170 0 0 {name=l21 lab=vbias}
C {lab_pin.sym} 300 230 0 0 {name=l22 lab=gn}
C {lab_pin.sym} 280 200 0 0 {name=l23 lab=vss}
T {matches R1} 340 155 0 0 0.2 0.2 {}
