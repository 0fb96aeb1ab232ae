v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -200 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -160 0 0 {name=p2 lab=vss}
C {ipin.sym} -600 -120 0 0 {name=p3 lab=iref}
C {ipin.sym} -600 -80 0 0 {name=p4 lab=base1}
C {ipin.sym} -600 -40 0 0 {name=p5 lab=base2}
C {ipin.sym} -600 0 0 0 {name=p6 lab=extra1}
C {ipin.sym} -600 40 0 0 {name=p7 lab=code1_0}
C {ipin.sym} -600 80 0 0 {name=p8 lab=code1_1}
C {ipin.sym} -600 120 0 0 {name=p9 lab=code1_2}
C {ipin.sym} -600 160 0 0 {name=p10 lab=code1_3}
C {ipin.sym} -600 200 0 0 {name=p11 lab=code2_0}
C {ipin.sym} -600 240 0 0 {name=p12 lab=code2_1}
C {ipin.sym} -600 280 0 0 {name=p13 lab=code2_2}
C {ipin.sym} -600 320 0 0 {name=p14 lab=code2_3}
C {ipin.sym} -600 360 0 0 {name=p15 lab=bypass}
C {ipin.sym} -600 400 0 0 {name=p16 lab=bypass_n}
C {opin.sym} -600 440 0 0 {name=p17 lab=tail1}
C {opin.sym} -600 480 0 0 {name=p18 lab=tail2}
C {opin.sym} -600 520 0 0 {name=p19 lab=vbn}
T {reference and pmos mirror} -300 -620 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} -200 -450 0 0 {name=Riso W=1.41 L=19.7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -200 -480 0 1 {name=l1 lab=iref}
C {lab_pin.sym} -200 -420 0 1 {name=l2 lab=vbn}
C {lab_pin.sym} -220 -450 0 0 {name=l3 lab=vss}
T {about 5 kohm at the kit's 1.41 um width, keeps the diode loop damped under the vbn load} -160 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -100 -350 0 0 {name=Miref L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 -380 0 1 {name=l4 lab=iref}
C {lab_pin.sym} -80 -320 0 1 {name=l5 lab=vss}
C {lab_pin.sym} -120 -350 0 0 {name=l6 lab=vbn}
C {lab_pin.sym} -80 -350 0 1 {name=l7 lab=vss}
T {unit, vbn is its gate} -40 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -350 0 0 {name=Mfeed L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -380 0 1 {name=l8 lab=pdiode}
C {lab_pin.sym} 220 -320 0 1 {name=l9 lab=vss}
C {lab_pin.sym} 180 -350 0 0 {name=l10 lab=vbn}
C {lab_pin.sym} 220 -350 0 1 {name=l11 lab=vss}
T {unit, copies iref, 5% low at ss_cold where the pmos diode leaves it 0.4 V} 260 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -520 0 0 {name=Mpdiode L=1 W=40 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -550 0 1 {name=l12 lab=vdd}
C {lab_pin.sym} 220 -490 0 1 {name=l13 lab=pdiode}
C {lab_pin.sym} 180 -520 0 0 {name=l14 lab=pdiode}
C {lab_pin.sym} 220 -520 0 1 {name=l15 lab=vdd}
T {weak inversion, still 1.2 V of vsg at ss_cold} 260 -530 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 700 -520 0 0 {name=Rpgate W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 700 -550 0 1 {name=l16 lab=pdiode}
C {lab_pin.sym} 700 -490 0 1 {name=l17 lab=pgate}
C {lab_pin.sym} 680 -520 0 0 {name=l18 lab=vss}
T {100 kohm and mcpgate put a pole near 200 khz, pgate carries no code steps} 740 -530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -520 0 0 {name=Mcpgate L=10 W=100 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -550 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 1120 -490 0 1 {name=l20 lab=vdd}
C {lab_pin.sym} 1080 -520 0 0 {name=l21 lab=pgate}
C {lab_pin.sym} 1120 -520 0 1 {name=l22 lab=vdd}
T {about 8 pf of gate to vdd, the mirror sources' rail} 1160 -530 0 0 0.2 0.2 {}
T {local diodes and the base line filter} -300 -250 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 -150 0 0 {name=Mplocal L=1 W=400 nf=80 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 -180 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} -180 -120 0 1 {name=l24 lab=vgl}
C {lab_pin.sym} -220 -150 0 0 {name=l25 lab=pgate}
C {lab_pin.sym} -180 -150 0 1 {name=l26 lab=vdd}
T {ten times the diode, 0.2 mA} -140 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 20 0 0 {name=Mlocal L=1 W=40 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 -10 0 1 {name=l27 lab=vgl}
C {lab_pin.sym} -180 50 0 1 {name=l28 lab=vss}
C {lab_pin.sym} -220 20 0 0 {name=l29 lab=vgl}
C {lab_pin.sym} -180 20 0 1 {name=l30 lab=vss}
T {10 units drive the code legs only, so their gate line stays fast} -140 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -150 0 0 {name=Mplocal2 L=1 W=400 nf=80 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -180 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 420 -120 0 1 {name=l32 lab=vgd}
C {lab_pin.sym} 380 -150 0 0 {name=l33 lab=pgate}
C {lab_pin.sym} 420 -150 0 1 {name=l34 lab=vdd}
T {second copy of mplocal, 0.2 mA for the base line's own diode} 460 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 20 0 0 {name=Mlocal2 L=1 W=40 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -10 0 1 {name=l35 lab=vgd}
C {lab_pin.sym} 420 50 0 1 {name=l36 lab=vss}
C {lab_pin.sym} 380 20 0 0 {name=l37 lab=vgd}
C {lab_pin.sym} 420 20 0 1 {name=l38 lab=vss}
T {10 units, the base line's own source, which code steps never load} 460 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1000 -150 0 0 {name=Rbase W=0.35 L=500 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 -180 0 1 {name=l39 lab=vgd}
C {lab_pin.sym} 1000 -120 0 1 {name=l40 lab=vbase}
C {lab_pin.sym} 980 -150 0 0 {name=l41 lab=vss}
T {500 kohm and mcbase put a pole near 20 khz, the base legs carry no code steps} 1040 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 20 0 0 {name=Mcbase L=10 W=200 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -10 0 1 {name=l42 lab=vss}
C {lab_pin.sym} 1020 50 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 980 20 0 0 {name=l44 lab=vbase}
C {lab_pin.sym} 1020 20 0 1 {name=l45 lab=vss}
T {about 15 pf of gate to vss, the legs' sources} 1060 10 0 0 0.2 0.2 {}
T {base line bypass} 1600 -620 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -520 0 0 {name=Mbypass_n L=0.15 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 -550 0 1 {name=l46 lab=vgd}
C {lab_pin.sym} 1720 -490 0 1 {name=l47 lab=vbase}
C {lab_pin.sym} 1680 -520 0 0 {name=l48 lab=bypass_gate}
C {lab_pin.sym} 1720 -520 0 1 {name=l49 lab=vss}
T {ties vbase to its diode while base legs switch, then opens} 1760 -530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -350 0 0 {name=Mbypass_p L=0.15 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 -380 0 1 {name=l50 lab=vgd}
C {lab_pin.sym} 1720 -320 0 1 {name=l51 lab=vbase}
C {lab_pin.sym} 1680 -350 0 0 {name=l52 lab=bypass_n_gate}
C {lab_pin.sym} 1720 -350 0 1 {name=l53 lab=vgd}
T {well on vgd, so it still conducts at ss_cold} 1760 -360 0 0 0.2 0.2 {}
T {tail1 legs} -300 100 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 220 0 0 {name=Msw1base L=0.15 W=66 nf=22 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 190 0 1 {name=l97 lab=tail1}
C {lab_pin.sym} -180 250 0 1 {name=l98 lab=d1base}
C {lab_pin.sym} -220 220 0 0 {name=l99 lab=base1_gate}
C {lab_pin.sym} -180 220 0 1 {name=l100 lab=vss}
T {1 um of 0.15 switch per unit, about 21 mV at a 0.3 V tail at ss_cold} -140 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 340 0 0 {name=M1base L=1 W=264 nf=66 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 310 0 1 {name=l101 lab=d1base}
C {lab_pin.sym} -180 370 0 1 {name=l102 lab=vss}
C {lab_pin.sym} -220 340 0 0 {name=l103 lab=vbase}
C {lab_pin.sym} -180 340 0 1 {name=l104 lab=vss}
T {66 units on the filtered base line, unit 4/1 has twice the area and half the gm of 4/0.5, so a quarter of the flicker noise} -140 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 220 0 0 {name=Msw1low L=0.15 W=30 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 190 0 1 {name=l105 lab=tail1}
C {lab_pin.sym} 120 250 0 1 {name=l106 lab=d1low}
C {lab_pin.sym} 80 220 0 0 {name=l107 lab=extra1_gate}
C {lab_pin.sym} 120 220 0 1 {name=l108 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 100 340 0 0 {name=M1low L=1 W=120 nf=30 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 310 0 1 {name=l109 lab=d1low}
C {lab_pin.sym} 120 370 0 1 {name=l110 lab=vss}
C {lab_pin.sym} 80 340 0 0 {name=l111 lab=vbase}
C {lab_pin.sym} 120 340 0 1 {name=l112 lab=vss}
T {30 units on the base line, gm1 alone drives the low band} 160 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 220 0 0 {name=Msw1b0 L=0.15 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 190 0 1 {name=l113 lab=tail1}
C {lab_pin.sym} 420 250 0 1 {name=l114 lab=d1b0}
C {lab_pin.sym} 380 220 0 0 {name=l115 lab=code1_0_gate}
C {lab_pin.sym} 420 220 0 1 {name=l116 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 340 0 0 {name=M1b0 L=1 W=32 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 310 0 1 {name=l117 lab=d1b0}
C {lab_pin.sym} 420 370 0 1 {name=l118 lab=vss}
C {lab_pin.sym} 380 340 0 0 {name=l119 lab=vgl}
C {lab_pin.sym} 420 340 0 1 {name=l120 lab=vss}
T {8 units, a step of about 8% in amplitude, unit 4/1 as in every leg} 460 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 220 0 0 {name=Msw1b1 L=0.15 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 190 0 1 {name=l121 lab=tail1}
C {lab_pin.sym} 720 250 0 1 {name=l122 lab=d1b1}
C {lab_pin.sym} 680 220 0 0 {name=l123 lab=code1_1_gate}
C {lab_pin.sym} 720 220 0 1 {name=l124 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 700 340 0 0 {name=M1b1 L=1 W=64 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 310 0 1 {name=l125 lab=d1b1}
C {lab_pin.sym} 720 370 0 1 {name=l126 lab=vss}
C {lab_pin.sym} 680 340 0 0 {name=l127 lab=vgl}
C {lab_pin.sym} 720 340 0 1 {name=l128 lab=vss}
T {16 units} 760 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 220 0 0 {name=Msw1b2 L=0.15 W=32 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 190 0 1 {name=l129 lab=tail1}
C {lab_pin.sym} 1020 250 0 1 {name=l130 lab=d1b2}
C {lab_pin.sym} 980 220 0 0 {name=l131 lab=code1_2_gate}
C {lab_pin.sym} 1020 220 0 1 {name=l132 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 340 0 0 {name=M1b2 L=1 W=128 nf=32 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 310 0 1 {name=l133 lab=d1b2}
C {lab_pin.sym} 1020 370 0 1 {name=l134 lab=vss}
C {lab_pin.sym} 980 340 0 0 {name=l135 lab=vgl}
C {lab_pin.sym} 1020 340 0 1 {name=l136 lab=vss}
T {32 units} 1060 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 220 0 0 {name=Msw1b3 L=0.15 W=64 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 190 0 1 {name=l137 lab=tail1}
C {lab_pin.sym} 1320 250 0 1 {name=l138 lab=d1b3}
C {lab_pin.sym} 1280 220 0 0 {name=l139 lab=code1_3_gate}
C {lab_pin.sym} 1320 220 0 1 {name=l140 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1300 340 0 0 {name=M1b3 L=1 W=256 nf=64 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 310 0 1 {name=l141 lab=d1b3}
C {lab_pin.sym} 1320 370 0 1 {name=l142 lab=vss}
C {lab_pin.sym} 1280 340 0 0 {name=l143 lab=vgl}
C {lab_pin.sym} 1320 340 0 1 {name=l144 lab=vss}
T {64 units} 1360 330 0 0 0.2 0.2 {}
T {tail2 legs} -300 460 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 580 0 0 {name=Msw2base L=0.15 W=66 nf=22 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 550 0 1 {name=l145 lab=tail2}
C {lab_pin.sym} -180 610 0 1 {name=l146 lab=d2base}
C {lab_pin.sym} -220 580 0 0 {name=l147 lab=base2_gate}
C {lab_pin.sym} -180 580 0 1 {name=l148 lab=vss}
T {1 um of 0.15 switch per unit, about 21 mV at a 0.3 V tail at ss_cold} -140 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 700 0 0 {name=M2base L=1 W=264 nf=66 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 670 0 1 {name=l149 lab=d2base}
C {lab_pin.sym} -180 730 0 1 {name=l150 lab=vss}
C {lab_pin.sym} -220 700 0 0 {name=l151 lab=vbase}
C {lab_pin.sym} -180 700 0 1 {name=l152 lab=vss}
T {66 units on the filtered base line, unit 4/1 has twice the area and half the gm of 4/0.5, so a quarter of the flicker noise} -140 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 580 0 0 {name=Msw2b0 L=0.15 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 550 0 1 {name=l153 lab=tail2}
C {lab_pin.sym} 120 610 0 1 {name=l154 lab=d2b0}
C {lab_pin.sym} 80 580 0 0 {name=l155 lab=code2_0_gate}
C {lab_pin.sym} 120 580 0 1 {name=l156 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 100 700 0 0 {name=M2b0 L=1 W=32 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 670 0 1 {name=l157 lab=d2b0}
C {lab_pin.sym} 120 730 0 1 {name=l158 lab=vss}
C {lab_pin.sym} 80 700 0 0 {name=l159 lab=vgl}
C {lab_pin.sym} 120 700 0 1 {name=l160 lab=vss}
T {8 units, a step of about 8% in amplitude, unit 4/1 as in every leg} 160 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 580 0 0 {name=Msw2b1 L=0.15 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 550 0 1 {name=l161 lab=tail2}
C {lab_pin.sym} 420 610 0 1 {name=l162 lab=d2b1}
C {lab_pin.sym} 380 580 0 0 {name=l163 lab=code2_1_gate}
C {lab_pin.sym} 420 580 0 1 {name=l164 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 700 0 0 {name=M2b1 L=1 W=64 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 670 0 1 {name=l165 lab=d2b1}
C {lab_pin.sym} 420 730 0 1 {name=l166 lab=vss}
C {lab_pin.sym} 380 700 0 0 {name=l167 lab=vgl}
C {lab_pin.sym} 420 700 0 1 {name=l168 lab=vss}
T {16 units} 460 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 580 0 0 {name=Msw2b2 L=0.15 W=32 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 550 0 1 {name=l169 lab=tail2}
C {lab_pin.sym} 720 610 0 1 {name=l170 lab=d2b2}
C {lab_pin.sym} 680 580 0 0 {name=l171 lab=code2_2_gate}
C {lab_pin.sym} 720 580 0 1 {name=l172 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 700 700 0 0 {name=M2b2 L=1 W=128 nf=32 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 670 0 1 {name=l173 lab=d2b2}
C {lab_pin.sym} 720 730 0 1 {name=l174 lab=vss}
C {lab_pin.sym} 680 700 0 0 {name=l175 lab=vgl}
C {lab_pin.sym} 720 700 0 1 {name=l176 lab=vss}
T {32 units} 760 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 580 0 0 {name=Msw2b3 L=0.15 W=64 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 550 0 1 {name=l177 lab=tail2}
C {lab_pin.sym} 1020 610 0 1 {name=l178 lab=d2b3}
C {lab_pin.sym} 980 580 0 0 {name=l179 lab=code2_3_gate}
C {lab_pin.sym} 1020 580 0 1 {name=l180 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 700 0 0 {name=M2b3 L=1 W=256 nf=64 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 670 0 1 {name=l181 lab=d2b3}
C {lab_pin.sym} 1020 730 0 1 {name=l182 lab=vss}
C {lab_pin.sym} 980 700 0 0 {name=l183 lab=vgl}
C {lab_pin.sym} 1020 700 0 1 {name=l184 lab=vss}
T {64 units} 1060 690 0 0 0.2 0.2 {}
T {switch drive} -300 820 0 0 0.3 0.3 {}
C {sky130_stdcells/buf_4.sym} -100 900 0 0 {name=xbase1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -140 900 0 0 {name=l185 lab=base1}
C {lab_pin.sym} -60 900 0 1 {name=l186 lab=base1_gate}
T {buf_4, 66 um base switch, the largest gate} -140 930 0 0 0.2 0.2 {}
C {sky130_stdcells/buf_4.sym} 400 900 0 0 {name=xbase2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 360 900 0 0 {name=l187 lab=base2}
C {lab_pin.sym} 440 900 0 1 {name=l188 lab=base2_gate}
T {buf_4, 66 um base switch, the largest gate} 360 930 0 0 0.2 0.2 {}
C {sky130_stdcells/buf_2.sym} 900 900 0 0 {name=xextra1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 860 900 0 0 {name=l189 lab=extra1}
C {lab_pin.sym} 940 900 0 1 {name=l190 lab=extra1_gate}
T {buf_2, 30 um extra-leg switch} 860 930 0 0 0.2 0.2 {}
C {sky130_stdcells/buf_1.sym} 1400 900 0 0 {name=xcode1_0 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1360 900 0 0 {name=l191 lab=code1_0}
C {lab_pin.sym} 1440 900 0 1 {name=l192 lab=code1_0_gate}
T {buf_1, 8 um switch} 1360 930 0 0 0.2 0.2 {}
C {sky130_stdcells/buf_1.sym} -100 1050 0 0 {name=xcode1_1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -140 1050 0 0 {name=l193 lab=code1_1}
C {lab_pin.sym} -60 1050 0 1 {name=l194 lab=code1_1_gate}
T {buf_1, 16 um switch} -140 1080 0 0 0.2 0.2 {}
C {sky130_stdcells/buf_2.sym} 400 1050 0 0 {name=xcode1_2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 360 1050 0 0 {name=l195 lab=code1_2}
C {lab_pin.sym} 440 1050 0 1 {name=l196 lab=code1_2_gate}
T {buf_2, 32 um switch} 360 1080 0 0 0.2 0.2 {}
C {sky130_stdcells/buf_4.sym} 900 1050 0 0 {name=xcode1_3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 860 1050 0 0 {name=l197 lab=code1_3}
C {lab_pin.sym} 940 1050 0 1 {name=l198 lab=code1_3_gate}
T {buf_4, 64 um switch} 860 1080 0 0 0.2 0.2 {}
C {sky130_stdcells/buf_1.sym} 1400 1050 0 0 {name=xcode2_0 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1360 1050 0 0 {name=l199 lab=code2_0}
C {lab_pin.sym} 1440 1050 0 1 {name=l200 lab=code2_0_gate}
T {buf_1, 8 um switch} 1360 1080 0 0 0.2 0.2 {}
C {sky130_stdcells/buf_1.sym} -100 1200 0 0 {name=xcode2_1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -140 1200 0 0 {name=l201 lab=code2_1}
C {lab_pin.sym} -60 1200 0 1 {name=l202 lab=code2_1_gate}
T {buf_1, 16 um switch} -140 1230 0 0 0.2 0.2 {}
C {sky130_stdcells/buf_2.sym} 400 1200 0 0 {name=xcode2_2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 360 1200 0 0 {name=l203 lab=code2_2}
C {lab_pin.sym} 440 1200 0 1 {name=l204 lab=code2_2_gate}
T {buf_2, 32 um switch} 360 1230 0 0 0.2 0.2 {}
C {sky130_stdcells/buf_4.sym} 900 1200 0 0 {name=xcode2_3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 860 1200 0 0 {name=l205 lab=code2_3}
C {lab_pin.sym} 940 1200 0 1 {name=l206 lab=code2_3_gate}
T {buf_4, 64 um switch} 860 1230 0 0 0.2 0.2 {}
C {sky130_stdcells/buf_1.sym} 1400 1200 0 0 {name=xbypass VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1360 1200 0 0 {name=l207 lab=bypass}
C {lab_pin.sym} 1440 1200 0 1 {name=l208 lab=bypass_gate}
T {buf_1, 20 um bypass gate} 1360 1230 0 0 0.2 0.2 {}
C {sky130_stdcells/buf_1.sym} -100 1350 0 0 {name=xbypass_n VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -140 1350 0 0 {name=l209 lab=bypass_n}
C {lab_pin.sym} -60 1350 0 1 {name=l210 lab=bypass_n_gate}
T {buf_1, 20 um bypass gate} -140 1380 0 0 0.2 0.2 {}
T {every switch gate within 10% of its rail 2 ns after its line at ss_cold, extracted} -100 1500 0 0 0.2 0.2 {}
