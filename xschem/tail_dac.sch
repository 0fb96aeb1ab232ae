v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -200 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -160 0 0 {name=p2 lab=vss}
C {ipin.sym} -600 -120 0 0 {name=p3 lab=iref}
C {ipin.sym} -600 -80 0 0 {name=p4 lab=osc_on}
C {ipin.sym} -600 -40 0 0 {name=p5 lab=band}
C {ipin.sym} -600 0 0 0 {name=p6 lab=t0}
C {ipin.sym} -600 40 0 0 {name=p7 lab=t1}
C {ipin.sym} -600 80 0 0 {name=p8 lab=t2}
C {ipin.sym} -600 120 0 0 {name=p9 lab=t3}
C {opin.sym} -600 160 0 0 {name=p10 lab=tail1}
C {opin.sym} -600 200 0 0 {name=p11 lab=tail2}
C {opin.sym} -600 240 0 0 {name=p12 lab=vbn}
T {reference and local diode} -300 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} -200 -250 0 0 {name=Riso W=1 L=14 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -200 -280 0 1 {name=l1 lab=iref}
C {lab_pin.sym} -200 -220 0 1 {name=l2 lab=vbn}
C {lab_pin.sym} -220 -250 0 0 {name=l3 lab=vss}
T {about 5 kohm, keeps the diode loop damped under the vbn load} -160 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -100 -150 0 0 {name=Miref L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 -180 0 1 {name=l4 lab=iref}
C {lab_pin.sym} -80 -120 0 1 {name=l5 lab=vss}
C {lab_pin.sym} -120 -150 0 0 {name=l6 lab=vbn}
C {lab_pin.sym} -80 -150 0 1 {name=l7 lab=vss}
T {unit, vbn is its gate} -40 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -150 0 0 {name=Mfeed L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -180 0 1 {name=l8 lab=pgate}
C {lab_pin.sym} 220 -120 0 1 {name=l9 lab=vss}
C {lab_pin.sym} 180 -150 0 0 {name=l10 lab=vbn}
C {lab_pin.sym} 220 -150 0 1 {name=l11 lab=vss}
T {unit, copies iref, 5% low at ss_cold where the pmos diode leaves it 0.4 V} 260 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -320 0 0 {name=Mpdiode L=1 W=40 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -350 0 1 {name=l12 lab=vdd}
C {lab_pin.sym} 220 -290 0 1 {name=l13 lab=pgate}
C {lab_pin.sym} 180 -320 0 0 {name=l14 lab=pgate}
C {lab_pin.sym} 220 -320 0 1 {name=l15 lab=vdd}
T {weak inversion, still 1.2 V of vsg at ss_cold} 260 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -320 0 0 {name=Mplocal L=1 W=400 nf=80 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -350 0 1 {name=l16 lab=vdd}
C {lab_pin.sym} 920 -290 0 1 {name=l17 lab=vgl}
C {lab_pin.sym} 880 -320 0 0 {name=l18 lab=pgate}
C {lab_pin.sym} 920 -320 0 1 {name=l19 lab=vdd}
T {ten times the diode, 0.2 mA} 960 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -60 0 0 {name=Mlocal L=0.5 W=40 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -90 0 1 {name=l20 lab=vgl}
C {lab_pin.sym} 920 -30 0 1 {name=l21 lab=vss}
C {lab_pin.sym} 880 -60 0 0 {name=l22 lab=vgl}
C {lab_pin.sym} 920 -60 0 1 {name=l23 lab=vss}
T {10 units at 0.2 mA drive the gate line of 402} 960 -70 0 0 0.2 0.2 {}
T {tail1 legs} -300 100 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 220 0 0 {name=Msw1base L=0.15 W=66 nf=22 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 190 0 1 {name=l24 lab=tail1}
C {lab_pin.sym} -180 250 0 1 {name=l25 lab=d1base}
C {lab_pin.sym} -220 220 0 0 {name=l26 lab=on1}
C {lab_pin.sym} -180 220 0 1 {name=l27 lab=vss}
T {1 um of 0.15 switch per unit, about 21 mV at a 0.3 V tail at ss_cold} -140 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 340 0 0 {name=M1base L=0.5 W=264 nf=66 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 310 0 1 {name=l28 lab=d1base}
C {lab_pin.sym} -180 370 0 1 {name=l29 lab=vss}
C {lab_pin.sym} -220 340 0 0 {name=l30 lab=vgl}
C {lab_pin.sym} -180 340 0 1 {name=l31 lab=vss}
T {66 units, starts both bands at ss_hot and keeps code 0 under the target at ff_cold} -140 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 220 0 0 {name=Msw1low L=0.15 W=30 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 190 0 1 {name=l32 lab=tail1}
C {lab_pin.sym} 120 250 0 1 {name=l33 lab=d1low}
C {lab_pin.sym} 80 220 0 0 {name=l34 lab=low1}
C {lab_pin.sym} 120 220 0 1 {name=l35 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 100 340 0 0 {name=M1low L=0.5 W=120 nf=30 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 310 0 1 {name=l36 lab=d1low}
C {lab_pin.sym} 120 370 0 1 {name=l37 lab=vss}
C {lab_pin.sym} 80 340 0 0 {name=l38 lab=vgl}
C {lab_pin.sym} 120 340 0 1 {name=l39 lab=vss}
T {30 units, gm1 alone drives the low band} 160 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 220 0 0 {name=Msw1b0 L=0.15 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 190 0 1 {name=l40 lab=tail1}
C {lab_pin.sym} 420 250 0 1 {name=l41 lab=d1b0}
C {lab_pin.sym} 380 220 0 0 {name=l42 lab=s1_0}
C {lab_pin.sym} 420 220 0 1 {name=l43 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 340 0 0 {name=M1b0 L=0.5 W=32 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 310 0 1 {name=l44 lab=d1b0}
C {lab_pin.sym} 420 370 0 1 {name=l45 lab=vss}
C {lab_pin.sym} 380 340 0 0 {name=l46 lab=vgl}
C {lab_pin.sym} 420 340 0 1 {name=l47 lab=vss}
T {8 units, a step of about 8% in amplitude} 460 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 220 0 0 {name=Msw1b1 L=0.15 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 190 0 1 {name=l48 lab=tail1}
C {lab_pin.sym} 720 250 0 1 {name=l49 lab=d1b1}
C {lab_pin.sym} 680 220 0 0 {name=l50 lab=s1_1}
C {lab_pin.sym} 720 220 0 1 {name=l51 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 700 340 0 0 {name=M1b1 L=0.5 W=64 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 310 0 1 {name=l52 lab=d1b1}
C {lab_pin.sym} 720 370 0 1 {name=l53 lab=vss}
C {lab_pin.sym} 680 340 0 0 {name=l54 lab=vgl}
C {lab_pin.sym} 720 340 0 1 {name=l55 lab=vss}
T {16 units} 760 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 220 0 0 {name=Msw1b2 L=0.15 W=32 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 190 0 1 {name=l56 lab=tail1}
C {lab_pin.sym} 1020 250 0 1 {name=l57 lab=d1b2}
C {lab_pin.sym} 980 220 0 0 {name=l58 lab=s1_2}
C {lab_pin.sym} 1020 220 0 1 {name=l59 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 340 0 0 {name=M1b2 L=0.5 W=128 nf=32 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 310 0 1 {name=l60 lab=d1b2}
C {lab_pin.sym} 1020 370 0 1 {name=l61 lab=vss}
C {lab_pin.sym} 980 340 0 0 {name=l62 lab=vgl}
C {lab_pin.sym} 1020 340 0 1 {name=l63 lab=vss}
T {32 units} 1060 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 220 0 0 {name=Msw1b3 L=0.15 W=64 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 190 0 1 {name=l64 lab=tail1}
C {lab_pin.sym} 1320 250 0 1 {name=l65 lab=d1b3}
C {lab_pin.sym} 1280 220 0 0 {name=l66 lab=s1_3}
C {lab_pin.sym} 1320 220 0 1 {name=l67 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1300 340 0 0 {name=M1b3 L=0.5 W=256 nf=64 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 310 0 1 {name=l68 lab=d1b3}
C {lab_pin.sym} 1320 370 0 1 {name=l69 lab=vss}
C {lab_pin.sym} 1280 340 0 0 {name=l70 lab=vgl}
C {lab_pin.sym} 1320 340 0 1 {name=l71 lab=vss}
T {64 units} 1360 330 0 0 0.2 0.2 {}
T {tail2 legs} -300 460 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 580 0 0 {name=Msw2base L=0.15 W=66 nf=22 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 550 0 1 {name=l72 lab=tail2}
C {lab_pin.sym} -180 610 0 1 {name=l73 lab=d2base}
C {lab_pin.sym} -220 580 0 0 {name=l74 lab=high}
C {lab_pin.sym} -180 580 0 1 {name=l75 lab=vss}
T {1 um of 0.15 switch per unit, about 21 mV at a 0.3 V tail at ss_cold} -140 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 700 0 0 {name=M2base L=0.5 W=264 nf=66 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 670 0 1 {name=l76 lab=d2base}
C {lab_pin.sym} -180 730 0 1 {name=l77 lab=vss}
C {lab_pin.sym} -220 700 0 0 {name=l78 lab=vgl}
C {lab_pin.sym} -180 700 0 1 {name=l79 lab=vss}
T {66 units, starts both bands at ss_hot and keeps code 0 under the target at ff_cold} -140 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 580 0 0 {name=Msw2b0 L=0.15 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 550 0 1 {name=l80 lab=tail2}
C {lab_pin.sym} 120 610 0 1 {name=l81 lab=d2b0}
C {lab_pin.sym} 80 580 0 0 {name=l82 lab=s2_0}
C {lab_pin.sym} 120 580 0 1 {name=l83 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 100 700 0 0 {name=M2b0 L=0.5 W=32 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 670 0 1 {name=l84 lab=d2b0}
C {lab_pin.sym} 120 730 0 1 {name=l85 lab=vss}
C {lab_pin.sym} 80 700 0 0 {name=l86 lab=vgl}
C {lab_pin.sym} 120 700 0 1 {name=l87 lab=vss}
T {8 units, a step of about 8% in amplitude} 160 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 580 0 0 {name=Msw2b1 L=0.15 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 550 0 1 {name=l88 lab=tail2}
C {lab_pin.sym} 420 610 0 1 {name=l89 lab=d2b1}
C {lab_pin.sym} 380 580 0 0 {name=l90 lab=s2_1}
C {lab_pin.sym} 420 580 0 1 {name=l91 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 700 0 0 {name=M2b1 L=0.5 W=64 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 670 0 1 {name=l92 lab=d2b1}
C {lab_pin.sym} 420 730 0 1 {name=l93 lab=vss}
C {lab_pin.sym} 380 700 0 0 {name=l94 lab=vgl}
C {lab_pin.sym} 420 700 0 1 {name=l95 lab=vss}
T {16 units} 460 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 580 0 0 {name=Msw2b2 L=0.15 W=32 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 550 0 1 {name=l96 lab=tail2}
C {lab_pin.sym} 720 610 0 1 {name=l97 lab=d2b2}
C {lab_pin.sym} 680 580 0 0 {name=l98 lab=s2_2}
C {lab_pin.sym} 720 580 0 1 {name=l99 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 700 700 0 0 {name=M2b2 L=0.5 W=128 nf=32 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 670 0 1 {name=l100 lab=d2b2}
C {lab_pin.sym} 720 730 0 1 {name=l101 lab=vss}
C {lab_pin.sym} 680 700 0 0 {name=l102 lab=vgl}
C {lab_pin.sym} 720 700 0 1 {name=l103 lab=vss}
T {32 units} 760 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 580 0 0 {name=Msw2b3 L=0.15 W=64 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 550 0 1 {name=l104 lab=tail2}
C {lab_pin.sym} 1020 610 0 1 {name=l105 lab=d2b3}
C {lab_pin.sym} 980 580 0 0 {name=l106 lab=s2_3}
C {lab_pin.sym} 1020 580 0 1 {name=l107 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 700 0 0 {name=M2b3 L=0.5 W=256 nf=64 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 670 0 1 {name=l108 lab=d2b3}
C {lab_pin.sym} 1020 730 0 1 {name=l109 lab=vss}
C {lab_pin.sym} 980 700 0 0 {name=l110 lab=vgl}
C {lab_pin.sym} 1020 700 0 1 {name=l111 lab=vss}
T {64 units} 1060 690 0 0 0.2 0.2 {}
T {switch drive} -300 820 0 0 0.3 0.3 {}
C {sky130_stdcells/buf_1.sym} -100 900 0 0 {name=xon1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -140 900 0 0 {name=l112 lab=osc_on}
C {lab_pin.sym} -60 900 0 1 {name=l113 lab=on1}
C {sky130_stdcells/and2b_1.sym} 150 900 0 0 {name=xlow1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 90 880 0 0 {name=l114 lab=band}
C {lab_pin.sym} 90 920 0 0 {name=l115 lab=osc_on}
C {lab_pin.sym} 210 900 0 1 {name=l116 lab=low1}
C {sky130_stdcells/and2_1.sym} 400 900 0 0 {name=xhigh VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 340 880 0 0 {name=l117 lab=band}
C {lab_pin.sym} 340 920 0 0 {name=l118 lab=osc_on}
C {lab_pin.sym} 460 900 0 1 {name=l119 lab=high}
C {sky130_stdcells/and2_1.sym} -100 1050 0 0 {name=xs1_0 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -160 1030 0 0 {name=l120 lab=t0}
C {lab_pin.sym} -160 1070 0 0 {name=l121 lab=osc_on}
C {lab_pin.sym} -40 1050 0 1 {name=l122 lab=s1_0}
C {sky130_stdcells/and2_1.sym} -100 1200 0 0 {name=xs2_0 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -160 1180 0 0 {name=l123 lab=t0}
C {lab_pin.sym} -160 1220 0 0 {name=l124 lab=high}
C {lab_pin.sym} -40 1200 0 1 {name=l125 lab=s2_0}
C {sky130_stdcells/and2_1.sym} 150 1050 0 0 {name=xs1_1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 90 1030 0 0 {name=l126 lab=t1}
C {lab_pin.sym} 90 1070 0 0 {name=l127 lab=osc_on}
C {lab_pin.sym} 210 1050 0 1 {name=l128 lab=s1_1}
C {sky130_stdcells/and2_1.sym} 150 1200 0 0 {name=xs2_1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 90 1180 0 0 {name=l129 lab=t1}
C {lab_pin.sym} 90 1220 0 0 {name=l130 lab=high}
C {lab_pin.sym} 210 1200 0 1 {name=l131 lab=s2_1}
C {sky130_stdcells/and2_1.sym} 400 1050 0 0 {name=xs1_2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 340 1030 0 0 {name=l132 lab=t2}
C {lab_pin.sym} 340 1070 0 0 {name=l133 lab=osc_on}
C {lab_pin.sym} 460 1050 0 1 {name=l134 lab=s1_2}
C {sky130_stdcells/and2_1.sym} 400 1200 0 0 {name=xs2_2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 340 1180 0 0 {name=l135 lab=t2}
C {lab_pin.sym} 340 1220 0 0 {name=l136 lab=high}
C {lab_pin.sym} 460 1200 0 1 {name=l137 lab=s2_2}
C {sky130_stdcells/and2_1.sym} 650 1050 0 0 {name=xs1_3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 590 1030 0 0 {name=l138 lab=t3}
C {lab_pin.sym} 590 1070 0 0 {name=l139 lab=osc_on}
C {lab_pin.sym} 710 1050 0 1 {name=l140 lab=s1_3}
C {sky130_stdcells/and2_1.sym} 650 1200 0 0 {name=xs2_3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 590 1180 0 0 {name=l141 lab=t3}
C {lab_pin.sym} 590 1220 0 0 {name=l142 lab=high}
C {lab_pin.sym} 710 1200 0 1 {name=l143 lab=s2_3}
T {wire loads} 1500 -420 0 0 0.3 0.3 {}
C {capa.sym} 1500 -300 0 0 {name=cw_vgl m=1 value=20f}
C {lab_pin.sym} 1500 -330 0 1 {name=l144 lab=vgl}
C {lab_pin.sym} 1500 -270 0 1 {name=l145 lab=vss}
C {capa.sym} 1620 -300 0 0 {name=cw_vbn m=1 value=10f}
C {lab_pin.sym} 1620 -330 0 1 {name=l146 lab=vbn}
C {lab_pin.sym} 1620 -270 0 1 {name=l147 lab=vss}
C {capa.sym} 1740 -300 0 0 {name=cw_pgate m=1 value=3f}
C {lab_pin.sym} 1740 -330 0 1 {name=l148 lab=pgate}
C {lab_pin.sym} 1740 -270 0 1 {name=l149 lab=vss}
C {capa.sym} 1860 -300 0 0 {name=cw_tail1 m=1 value=10f}
C {lab_pin.sym} 1860 -330 0 1 {name=l150 lab=tail1}
C {lab_pin.sym} 1860 -270 0 1 {name=l151 lab=vss}
C {capa.sym} 1980 -300 0 0 {name=cw_tail2 m=1 value=10f}
C {lab_pin.sym} 1980 -330 0 1 {name=l152 lab=tail2}
C {lab_pin.sym} 1980 -270 0 1 {name=l153 lab=vss}
