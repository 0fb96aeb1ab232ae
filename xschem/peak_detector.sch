v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {input coupling} 0 -460 0 0 0.25 0.25 {}
T {133 ff against about 15 ff at the gate, bottom plate on the tank} 80 -370 0 0 0.2 0.2 {}
T {trough clamps} 400 -460 0 0 0.25 0.25 {}
T {each gate swings up from a trough held by its clamp, so the crest sits at the clamp line less one clamp drop} 400 -430 0 0 0.2 0.2 {}
T {plus the peak-to-peak swing, which the common-mode ripple at twice the carrier does not change} 400 -410 0 0 0.2 0.2 {}
T {lvt, so the clamp line stays 0.14 v under vdd at ss_cold} 490 -370 0 0 0.2 0.2 {}
T {gate pull-down} 800 -460 0 0 0.25 0.25 {}
T {about 3 ua sets the clamp current, and a trough 0.15 v high falls back within 8 ns} 880 -100 0 0 0.2 0.2 {}
T {clamp line} 1400 -460 0 0 0.25 0.25 {}
T {same geometry as the clamps at about twice their mean current, so the drops cancel from -40 to 125 c} 1490 -370 0 0 0.2 0.2 {}
T {wide, because only 0.14 v is left across m19 at ss_cold} 1490 -100 0 0 0.2 0.2 {}
T {three units in series, about 6 ua, sunk by vtarget} 1490 300 0 0 0.2 0.2 {}
T {followers} 0 0 0 0 0.25 0.25 {}
T {w/l 8 keeps the crest in weak inversion} 90 90 0 0 0.2 0.2 {}
T {bleed} 400 0 0 0 0.25 0.25 {}
T {three units in series, about 6 ua, for matching} 490 90 0 0 0.2 0.2 {}
T {0.25 pf, a 5% step settles well within 15 ns} 880 290 0 0 0.2 0.2 {}
T {replica} 1800 0 0 0 0.25 0.25 {}
T {same geometry as the followers, gates at vbias} 1890 90 0 0 0.2 0.2 {}
T {one unit, 20 ua, 3.4x the follower density} 2290 90 0 0 0.2 0.2 {}
T {matches the hold cap for equal kickback} 2280 290 0 0 0.2 0.2 {}
T {wire loads} 2600 -460 0 0 0.25 0.25 {}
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 -360 0 0 {name=M9 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 440 -390 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 440 -330 0 0 {name=l6 lab=gate_p}
C {lab_pin.sym} 400 -360 0 1 {name=l7 lab=clamp}
C {lab_pin.sym} 440 -360 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 -160 0 0 {name=M10 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 440 -190 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 440 -130 0 0 {name=l10 lab=gate_n}
C {lab_pin.sym} 400 -160 0 1 {name=l11 lab=clamp}
C {lab_pin.sym} 440 -160 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 820 -360 0 0 {name=M11 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 840 -390 0 0 {name=l13 lab=gate_p}
C {lab_pin.sym} 840 -330 0 0 {name=l14 lab=pull_p1}
C {lab_pin.sym} 800 -360 0 1 {name=l15 lab=vbn}
C {lab_pin.sym} 840 -360 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 820 -260 0 0 {name=M12 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 840 -290 0 0 {name=l17 lab=pull_p1}
C {lab_pin.sym} 840 -230 0 0 {name=l18 lab=pull_p2}
C {lab_pin.sym} 800 -260 0 1 {name=l19 lab=vbn}
C {lab_pin.sym} 840 -260 0 0 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 820 -160 0 0 {name=M13 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 840 -190 0 0 {name=l21 lab=pull_p2}
C {lab_pin.sym} 840 -130 0 0 {name=l22 lab=vss}
C {lab_pin.sym} 800 -160 0 1 {name=l23 lab=vbn}
C {lab_pin.sym} 840 -160 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1020 -360 0 0 {name=M14 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1040 -390 0 0 {name=l25 lab=gate_n}
C {lab_pin.sym} 1040 -330 0 0 {name=l26 lab=pull_n1}
C {lab_pin.sym} 1000 -360 0 1 {name=l27 lab=vbn}
C {lab_pin.sym} 1040 -360 0 0 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1020 -260 0 0 {name=M15 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1040 -290 0 0 {name=l29 lab=pull_n1}
C {lab_pin.sym} 1040 -230 0 0 {name=l30 lab=pull_n2}
C {lab_pin.sym} 1000 -260 0 1 {name=l31 lab=vbn}
C {lab_pin.sym} 1040 -260 0 0 {name=l32 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1020 -160 0 0 {name=M16 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1040 -190 0 0 {name=l33 lab=pull_n2}
C {lab_pin.sym} 1040 -130 0 0 {name=l34 lab=vss}
C {lab_pin.sym} 1000 -160 0 1 {name=l35 lab=vbn}
C {lab_pin.sym} 1040 -160 0 0 {name=l36 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1420 -360 0 0 {name=M17 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1440 -390 0 0 {name=l37 lab=clamp}
C {lab_pin.sym} 1440 -330 0 0 {name=l38 lab=vtarget}
C {lab_pin.sym} 1400 -360 0 1 {name=l39 lab=clamp}
C {lab_pin.sym} 1440 -360 0 0 {name=l40 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1420 -160 0 0 {name=M18 L=0.5 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1440 -190 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 1440 -130 0 0 {name=l42 lab=mirror}
C {lab_pin.sym} 1400 -160 0 1 {name=l43 lab=mirror}
C {lab_pin.sym} 1440 -160 0 0 {name=l44 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1620 -160 0 0 {name=M19 L=0.5 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1640 -190 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 1640 -130 0 0 {name=l46 lab=clamp}
C {lab_pin.sym} 1600 -160 0 1 {name=l47 lab=mirror}
C {lab_pin.sym} 1640 -160 0 0 {name=l48 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1420 40 0 0 {name=M20 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1440 10 0 0 {name=l49 lab=mirror}
C {lab_pin.sym} 1440 70 0 0 {name=l50 lab=feed_1}
C {lab_pin.sym} 1400 40 0 1 {name=l51 lab=vbn}
C {lab_pin.sym} 1440 40 0 0 {name=l52 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1420 140 0 0 {name=M21 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1440 110 0 0 {name=l53 lab=feed_1}
C {lab_pin.sym} 1440 170 0 0 {name=l54 lab=feed_2}
C {lab_pin.sym} 1400 140 0 1 {name=l55 lab=vbn}
C {lab_pin.sym} 1440 140 0 0 {name=l56 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1420 240 0 0 {name=M22 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1440 210 0 0 {name=l57 lab=feed_2}
C {lab_pin.sym} 1440 270 0 0 {name=l58 lab=vss}
C {lab_pin.sym} 1400 240 0 1 {name=l59 lab=vbn}
C {lab_pin.sym} 1440 240 0 0 {name=l60 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 20 100 0 0 {name=M1 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 40 70 0 0 {name=l61 lab=vdd}
C {lab_pin.sym} 40 130 0 0 {name=l62 lab=det}
C {lab_pin.sym} 0 100 0 1 {name=l63 lab=gate_p}
C {lab_pin.sym} 40 100 0 0 {name=l64 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 20 300 0 0 {name=M2 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 40 270 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} 40 330 0 0 {name=l66 lab=det}
C {lab_pin.sym} 0 300 0 1 {name=l67 lab=gate_n}
C {lab_pin.sym} 40 300 0 0 {name=l68 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 420 100 0 0 {name=M5 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 70 0 0 {name=l69 lab=det}
C {lab_pin.sym} 440 130 0 0 {name=l70 lab=bleed_1}
C {lab_pin.sym} 400 100 0 1 {name=l71 lab=vbn}
C {lab_pin.sym} 440 100 0 0 {name=l72 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 420 300 0 0 {name=M6 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 270 0 0 {name=l73 lab=bleed_1}
C {lab_pin.sym} 440 330 0 0 {name=l74 lab=bleed_2}
C {lab_pin.sym} 400 300 0 1 {name=l75 lab=vbn}
C {lab_pin.sym} 440 300 0 0 {name=l76 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 420 500 0 0 {name=M7 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 470 0 0 {name=l77 lab=bleed_2}
C {lab_pin.sym} 440 530 0 0 {name=l78 lab=vss}
C {lab_pin.sym} 400 500 0 1 {name=l79 lab=vbn}
C {lab_pin.sym} 440 500 0 0 {name=l80 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 300 0 0 {name=C3 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {lab_pin.sym} 840 270 0 0 {name=l81 lab=det}
C {lab_pin.sym} 840 330 0 0 {name=l82 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1820 100 0 0 {name=M3 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1840 70 0 0 {name=l83 lab=vdd}
C {lab_pin.sym} 1840 130 0 0 {name=l84 lab=rep}
C {lab_pin.sym} 1800 100 0 1 {name=l85 lab=vbias}
C {lab_pin.sym} 1840 100 0 0 {name=l86 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1820 300 0 0 {name=M4 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1840 270 0 0 {name=l87 lab=vdd}
C {lab_pin.sym} 1840 330 0 0 {name=l88 lab=rep}
C {lab_pin.sym} 1800 300 0 1 {name=l89 lab=vbias}
C {lab_pin.sym} 1840 300 0 0 {name=l90 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2220 100 0 0 {name=M8 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2240 70 0 0 {name=l91 lab=rep}
C {lab_pin.sym} 2240 130 0 0 {name=l92 lab=vss}
C {lab_pin.sym} 2200 100 0 1 {name=l93 lab=vbn}
C {lab_pin.sym} 2240 100 0 0 {name=l94 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2240 300 0 0 {name=C4 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {lab_pin.sym} 2240 270 0 0 {name=l95 lab=rep}
C {lab_pin.sym} 2240 330 0 0 {name=l96 lab=vss}
C {capa.sym} 2620 -360 0 0 {name=cw_gate_p m=1 value=1f}
C {lab_pin.sym} 2620 -390 0 0 {name=l97 lab=gate_p}
C {lab_pin.sym} 2620 -330 0 0 {name=l98 lab=vss}
C {capa.sym} 2740 -360 0 0 {name=cw_gate_n m=1 value=1f}
C {lab_pin.sym} 2740 -390 0 0 {name=l99 lab=gate_n}
C {lab_pin.sym} 2740 -330 0 0 {name=l100 lab=vss}
C {capa.sym} 2860 -360 0 0 {name=cw_det m=1 value=5f}
C {lab_pin.sym} 2860 -390 0 0 {name=l101 lab=det}
C {lab_pin.sym} 2860 -330 0 0 {name=l102 lab=vss}
C {capa.sym} 2980 -360 0 0 {name=cw_rep m=1 value=5f}
C {lab_pin.sym} 2980 -390 0 0 {name=l103 lab=rep}
C {lab_pin.sym} 2980 -330 0 0 {name=l104 lab=vss}
C {capa.sym} 3100 -360 0 0 {name=cw_clamp m=1 value=2f}
C {lab_pin.sym} 3100 -390 0 0 {name=l105 lab=clamp}
C {lab_pin.sym} 3100 -330 0 0 {name=l106 lab=vss}
