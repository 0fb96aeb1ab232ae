v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {latch comparator} 0 -460 0 0 0.25 0.25 {}
T {the pmos side with the lower gate wins, so out_n rises when inp is above inn} 0 -430 0 0 0.2 0.2 {}
T {wide so the pair, not the tail, sets the current} 90 -370 0 0 0.2 0.2 {}
T {short l for headroom at ss_cold, area for 2.4 mv offset sigma} 90 -170 0 0 0.2 0.2 {}
T {short l for the lowest pmos vt} 90 30 0 0 0.2 0.2 {}
T {reset while clk is high} 800 -460 0 0 0.25 0.25 {}
T {output inverters} 800 0 0 0 0.25 0.25 {}
T {inverters keep the latch state off the comparator outputs, to avoid hysteresis} 800 30 0 0 0.2 0.2 {}
T {nand latch} 1400 -460 0 0 0.25 0.25 {}
T {wire loads} 0 440 0 0 0.25 0.25 {}
C {iopin.sym} -400 -260 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -220 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -180 0 0 {name=p3 lab=clk}
C {ipin.sym} -400 -140 0 0 {name=p4 lab=inp}
C {ipin.sym} -400 -100 0 0 {name=p5 lab=inn}
C {opin.sym} -400 -60 0 0 {name=p6 lab=above}
C {sky130_fd_pr/pfet_01v8.sym} 20 -360 0 0 {name=M0 L=0.15 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 40 -390 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 40 -330 0 0 {name=l2 lab=tail}
C {lab_pin.sym} 0 -360 0 1 {name=l3 lab=clk}
C {lab_pin.sym} 40 -360 0 0 {name=l4 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 20 -160 0 0 {name=M1 L=0.15 W=32 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 40 -190 0 0 {name=l5 lab=tail}
C {lab_pin.sym} 40 -130 0 0 {name=l6 lab=drain_p}
C {lab_pin.sym} 0 -160 0 1 {name=l7 lab=inp}
C {lab_pin.sym} 40 -160 0 0 {name=l8 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 420 -160 0 0 {name=M2 L=0.15 W=32 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 -190 0 0 {name=l9 lab=tail}
C {lab_pin.sym} 440 -130 0 0 {name=l10 lab=drain_n}
C {lab_pin.sym} 400 -160 0 1 {name=l11 lab=inn}
C {lab_pin.sym} 440 -160 0 0 {name=l12 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 20 40 0 0 {name=M3 L=0.15 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 40 10 0 0 {name=l13 lab=drain_p}
C {lab_pin.sym} 40 70 0 0 {name=l14 lab=out_p}
C {lab_pin.sym} 0 40 0 1 {name=l15 lab=out_n}
C {lab_pin.sym} 40 40 0 0 {name=l16 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 420 40 0 0 {name=M4 L=0.15 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 10 0 0 {name=l17 lab=drain_n}
C {lab_pin.sym} 440 70 0 0 {name=l18 lab=out_n}
C {lab_pin.sym} 400 40 0 1 {name=l19 lab=out_p}
C {lab_pin.sym} 440 40 0 0 {name=l20 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 20 240 0 0 {name=M5 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 40 210 0 0 {name=l21 lab=out_p}
C {lab_pin.sym} 40 270 0 0 {name=l22 lab=vss}
C {lab_pin.sym} 0 240 0 1 {name=l23 lab=out_n}
C {lab_pin.sym} 40 240 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 420 240 0 0 {name=M6 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 210 0 0 {name=l25 lab=out_n}
C {lab_pin.sym} 440 270 0 0 {name=l26 lab=vss}
C {lab_pin.sym} 400 240 0 1 {name=l27 lab=out_p}
C {lab_pin.sym} 440 240 0 0 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 820 -360 0 0 {name=M7 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 840 -390 0 0 {name=l29 lab=drain_p}
C {lab_pin.sym} 840 -330 0 0 {name=l30 lab=vss}
C {lab_pin.sym} 800 -360 0 1 {name=l31 lab=clk}
C {lab_pin.sym} 840 -360 0 0 {name=l32 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1020 -360 0 0 {name=M8 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1040 -390 0 0 {name=l33 lab=drain_n}
C {lab_pin.sym} 1040 -330 0 0 {name=l34 lab=vss}
C {lab_pin.sym} 1000 -360 0 1 {name=l35 lab=clk}
C {lab_pin.sym} 1040 -360 0 0 {name=l36 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 820 -160 0 0 {name=M9 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 840 -190 0 0 {name=l37 lab=out_p}
C {lab_pin.sym} 840 -130 0 0 {name=l38 lab=vss}
C {lab_pin.sym} 800 -160 0 1 {name=l39 lab=clk}
C {lab_pin.sym} 840 -160 0 0 {name=l40 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1020 -160 0 0 {name=M10 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1040 -190 0 0 {name=l41 lab=out_n}
C {lab_pin.sym} 1040 -130 0 0 {name=l42 lab=vss}
C {lab_pin.sym} 1000 -160 0 1 {name=l43 lab=clk}
C {lab_pin.sym} 1040 -160 0 0 {name=l44 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 820 100 0 0 {name=M11 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 840 70 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 840 130 0 0 {name=l46 lab=reset_b}
C {lab_pin.sym} 800 100 0 1 {name=l47 lab=out_p}
C {lab_pin.sym} 840 100 0 0 {name=l48 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 820 300 0 0 {name=M12 L=0.15 W=0.65 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 840 270 0 0 {name=l49 lab=reset_b}
C {lab_pin.sym} 840 330 0 0 {name=l50 lab=vss}
C {lab_pin.sym} 800 300 0 1 {name=l51 lab=out_p}
C {lab_pin.sym} 840 300 0 0 {name=l52 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1020 100 0 0 {name=M13 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1040 70 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} 1040 130 0 0 {name=l54 lab=set_b}
C {lab_pin.sym} 1000 100 0 1 {name=l55 lab=out_n}
C {lab_pin.sym} 1040 100 0 0 {name=l56 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1020 300 0 0 {name=M14 L=0.15 W=0.65 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1040 270 0 0 {name=l57 lab=set_b}
C {lab_pin.sym} 1040 330 0 0 {name=l58 lab=vss}
C {lab_pin.sym} 1000 300 0 1 {name=l59 lab=out_n}
C {lab_pin.sym} 1040 300 0 0 {name=l60 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1420 -360 0 0 {name=M15 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1440 -390 0 0 {name=l61 lab=vdd}
C {lab_pin.sym} 1440 -330 0 0 {name=l62 lab=above}
C {lab_pin.sym} 1400 -360 0 1 {name=l63 lab=set_b}
C {lab_pin.sym} 1440 -360 0 0 {name=l64 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1620 -360 0 0 {name=M16 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1640 -390 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} 1640 -330 0 0 {name=l66 lab=above}
C {lab_pin.sym} 1600 -360 0 1 {name=l67 lab=above_b}
C {lab_pin.sym} 1640 -360 0 0 {name=l68 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1420 -160 0 0 {name=M17 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1440 -190 0 0 {name=l69 lab=above}
C {lab_pin.sym} 1440 -130 0 0 {name=l70 lab=stack_a}
C {lab_pin.sym} 1400 -160 0 1 {name=l71 lab=set_b}
C {lab_pin.sym} 1440 -160 0 0 {name=l72 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1620 -160 0 0 {name=M18 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1640 -190 0 0 {name=l73 lab=stack_a}
C {lab_pin.sym} 1640 -130 0 0 {name=l74 lab=vss}
C {lab_pin.sym} 1600 -160 0 1 {name=l75 lab=above_b}
C {lab_pin.sym} 1640 -160 0 0 {name=l76 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1420 100 0 0 {name=M19 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1440 70 0 0 {name=l77 lab=vdd}
C {lab_pin.sym} 1440 130 0 0 {name=l78 lab=above_b}
C {lab_pin.sym} 1400 100 0 1 {name=l79 lab=reset_b}
C {lab_pin.sym} 1440 100 0 0 {name=l80 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1620 100 0 0 {name=M20 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1640 70 0 0 {name=l81 lab=vdd}
C {lab_pin.sym} 1640 130 0 0 {name=l82 lab=above_b}
C {lab_pin.sym} 1600 100 0 1 {name=l83 lab=above}
C {lab_pin.sym} 1640 100 0 0 {name=l84 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1420 300 0 0 {name=M21 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1440 270 0 0 {name=l85 lab=above_b}
C {lab_pin.sym} 1440 330 0 0 {name=l86 lab=stack_b}
C {lab_pin.sym} 1400 300 0 1 {name=l87 lab=reset_b}
C {lab_pin.sym} 1440 300 0 0 {name=l88 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1620 300 0 0 {name=M22 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1640 270 0 0 {name=l89 lab=stack_b}
C {lab_pin.sym} 1640 330 0 0 {name=l90 lab=vss}
C {lab_pin.sym} 1600 300 0 1 {name=l91 lab=above}
C {lab_pin.sym} 1640 300 0 0 {name=l92 lab=vss}
C {capa.sym} 20 540 0 0 {name=cw_tail m=1 value=2f}
C {lab_pin.sym} 20 510 0 0 {name=l93 lab=tail}
C {lab_pin.sym} 20 570 0 0 {name=l94 lab=vss}
C {capa.sym} 140 540 0 0 {name=cw_drain_p m=1 value=1f}
C {lab_pin.sym} 140 510 0 0 {name=l95 lab=drain_p}
C {lab_pin.sym} 140 570 0 0 {name=l96 lab=vss}
C {capa.sym} 260 540 0 0 {name=cw_drain_n m=1 value=1f}
C {lab_pin.sym} 260 510 0 0 {name=l97 lab=drain_n}
C {lab_pin.sym} 260 570 0 0 {name=l98 lab=vss}
C {capa.sym} 380 540 0 0 {name=cw_out_p m=1 value=1f}
C {lab_pin.sym} 380 510 0 0 {name=l99 lab=out_p}
C {lab_pin.sym} 380 570 0 0 {name=l100 lab=vss}
C {capa.sym} 500 540 0 0 {name=cw_out_n m=1 value=1f}
C {lab_pin.sym} 500 510 0 0 {name=l101 lab=out_n}
C {lab_pin.sym} 500 570 0 0 {name=l102 lab=vss}
C {capa.sym} 620 540 0 0 {name=cw_above m=1 value=2f}
C {lab_pin.sym} 620 510 0 0 {name=l103 lab=above}
C {lab_pin.sym} 620 570 0 0 {name=l104 lab=vss}
