v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {input coupling} 0 -460 0 0 0.25 0.25 {}
T {133 ff against about 10 ff of gate, bottom plate on the tank} 80 -370 0 0 0.2 0.2 {}
T {about 31k, corner with cc near 40 mhz} 340 -370 0 0 0.2 0.2 {}
T {followers} 0 0 0 0 0.25 0.25 {}
T {w/l 8 keeps the crest in weak inversion} 90 90 0 0 0.2 0.2 {}
T {bleed} 400 0 0 0 0.25 0.25 {}
T {three units in series, about 6 ua, for matching} 490 90 0 0 0.2 0.2 {}
T {0.25 pf, a 5% step settles well within 15 ns} 880 290 0 0 0.2 0.2 {}
T {replica} 1200 0 0 0 0.25 0.25 {}
T {same geometry as the followers} 1290 90 0 0 0.2 0.2 {}
T {one unit, 20 ua, 3.4x the follower density} 1690 90 0 0 0.2 0.2 {}
T {matches the hold cap for equal kickback} 1680 290 0 0 0.2 0.2 {}
T {wire loads} 800 -460 0 0 0.25 0.25 {}
C {iopin.sym} -400 -260 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -220 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -180 0 0 {name=p3 lab=inp}
C {ipin.sym} -400 -140 0 0 {name=p4 lab=inn}
C {ipin.sym} -400 -100 0 0 {name=p5 lab=vbias}
C {ipin.sym} -400 -60 0 0 {name=p6 lab=vtarget}
C {ipin.sym} -400 -20 0 0 {name=p7 lab=vbn}
C {opin.sym} -400 20 0 0 {name=p8 lab=det}
C {opin.sym} -400 60 0 0 {name=p9 lab=rep}
C {sky130_fd_pr/cap_mim_m3_1.sym} 40 -360 0 0 {name=C1 model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {lab_pin.sym} 40 -390 0 0 {name=l1 lab=gate_p}
C {lab_pin.sym} 40 -330 0 0 {name=l2 lab=inp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 40 -160 0 0 {name=C2 model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {lab_pin.sym} 40 -190 0 0 {name=l3 lab=gate_n}
C {lab_pin.sym} 40 -130 0 0 {name=l4 lab=inn}
C {sky130_fd_pr/res_high_po.sym} 300 -360 0 0 {name=R1 W=0.35 L=30 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 -390 0 0 {name=l5 lab=gate_p}
C {lab_pin.sym} 300 -330 0 0 {name=l6 lab=vbias}
C {lab_pin.sym} 280 -360 0 1 {name=l7 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 300 -160 0 0 {name=R2 W=0.35 L=30 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 -190 0 0 {name=l8 lab=gate_n}
C {lab_pin.sym} 300 -130 0 0 {name=l9 lab=vbias}
C {lab_pin.sym} 280 -160 0 1 {name=l10 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 20 100 0 0 {name=M1 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 40 70 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 40 130 0 0 {name=l12 lab=det}
C {lab_pin.sym} 0 100 0 1 {name=l13 lab=gate_p}
C {lab_pin.sym} 40 100 0 0 {name=l14 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 20 300 0 0 {name=M2 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 40 270 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 40 330 0 0 {name=l16 lab=det}
C {lab_pin.sym} 0 300 0 1 {name=l17 lab=gate_n}
C {lab_pin.sym} 40 300 0 0 {name=l18 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 420 100 0 0 {name=M5 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 70 0 0 {name=l19 lab=det}
C {lab_pin.sym} 440 130 0 0 {name=l20 lab=bleed_1}
C {lab_pin.sym} 400 100 0 1 {name=l21 lab=vbn}
C {lab_pin.sym} 440 100 0 0 {name=l22 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 420 300 0 0 {name=M6 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 270 0 0 {name=l23 lab=bleed_1}
C {lab_pin.sym} 440 330 0 0 {name=l24 lab=bleed_2}
C {lab_pin.sym} 400 300 0 1 {name=l25 lab=vbn}
C {lab_pin.sym} 440 300 0 0 {name=l26 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 420 500 0 0 {name=M7 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 470 0 0 {name=l27 lab=bleed_2}
C {lab_pin.sym} 440 530 0 0 {name=l28 lab=vss}
C {lab_pin.sym} 400 500 0 1 {name=l29 lab=vbn}
C {lab_pin.sym} 440 500 0 0 {name=l30 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 300 0 0 {name=C3 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {lab_pin.sym} 840 270 0 0 {name=l31 lab=det}
C {lab_pin.sym} 840 330 0 0 {name=l32 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1220 100 0 0 {name=M3 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1240 70 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 1240 130 0 0 {name=l34 lab=rep}
C {lab_pin.sym} 1200 100 0 1 {name=l35 lab=vtarget}
C {lab_pin.sym} 1240 100 0 0 {name=l36 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1220 300 0 0 {name=M4 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1240 270 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 1240 330 0 0 {name=l38 lab=rep}
C {lab_pin.sym} 1200 300 0 1 {name=l39 lab=vtarget}
C {lab_pin.sym} 1240 300 0 0 {name=l40 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1620 100 0 0 {name=M8 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1640 70 0 0 {name=l41 lab=rep}
C {lab_pin.sym} 1640 130 0 0 {name=l42 lab=vss}
C {lab_pin.sym} 1600 100 0 1 {name=l43 lab=vbn}
C {lab_pin.sym} 1640 100 0 0 {name=l44 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1640 300 0 0 {name=C4 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {lab_pin.sym} 1640 270 0 0 {name=l45 lab=rep}
C {lab_pin.sym} 1640 330 0 0 {name=l46 lab=vss}
C {capa.sym} 820 -360 0 0 {name=cw_gate_p m=1 value=1f}
C {lab_pin.sym} 820 -390 0 0 {name=l47 lab=gate_p}
C {lab_pin.sym} 820 -330 0 0 {name=l48 lab=vss}
C {capa.sym} 940 -360 0 0 {name=cw_gate_n m=1 value=1f}
C {lab_pin.sym} 940 -390 0 0 {name=l49 lab=gate_n}
C {lab_pin.sym} 940 -330 0 0 {name=l50 lab=vss}
C {capa.sym} 1060 -360 0 0 {name=cw_det m=1 value=5f}
C {lab_pin.sym} 1060 -390 0 0 {name=l51 lab=det}
C {lab_pin.sym} 1060 -330 0 0 {name=l52 lab=vss}
C {capa.sym} 1180 -360 0 0 {name=cw_rep m=1 value=5f}
C {lab_pin.sym} 1180 -390 0 0 {name=l53 lab=rep}
C {lab_pin.sym} 1180 -330 0 0 {name=l54 lab=vss}
