v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {unit cap of about 20 fF per side, repeated 1 2 4 8 times for matching} -400 -400 0 0 0.3 0.3 {}
C {iopin.sym} -400 -100 0 0 {name=p1 lab=p}
C {iopin.sym} -400 -60 0 0 {name=p2 lab=n}
C {ipin.sym} -400 -20 0 0 {name=p3 lab=c0}
C {ipin.sym} -400 20 0 0 {name=p4 lab=c1}
C {ipin.sym} -400 60 0 0 {name=p5 lab=c2}
C {ipin.sym} -400 100 0 0 {name=p6 lab=c3}
C {iopin.sym} -400 140 0 0 {name=p8 lab=vdd}
C {iopin.sym} -400 180 0 0 {name=p7 lab=vss}
T {bit 0} 0 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -200 0 0 {name=C0a model=cap_mim_m3_1 W=3.2 L=3.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -230 0 0 {name=l8 lab=p}
C {lab_pin.sym} 0 -170 0 0 {name=l9 lab=a0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -200 0 0 {name=C0b model=cap_mim_m3_1 W=3.2 L=3.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 -230 0 0 {name=l10 lab=n}
C {lab_pin.sym} 300 -170 0 0 {name=l11 lab=b0}
C {sky130_fd_pr/nfet_01v8.sym} 150 0 0 0 {name=M0 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 170 -30 0 0 {name=l12 lab=a0}
C {lab_pin.sym} 130 0 0 0 {name=l13 lab=g0}
C {lab_pin.sym} 170 30 0 0 {name=l14 lab=b0}
C {lab_pin.sym} 170 0 0 0 {name=l15 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 250 0 0 {name=R0a W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 220 0 0 {name=l16 lab=a0}
C {lab_pin.sym} 0 280 0 0 {name=l17 lab=vss}
C {lab_pin.sym} -20 250 0 0 {name=l18 lab=vss}
T {dc path to ground, 21k keeps it off the tank} 40 205 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 250 0 0 {name=R0b W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 220 0 0 {name=l19 lab=b0}
C {lab_pin.sym} 300 280 0 0 {name=l20 lab=vss}
C {lab_pin.sym} 280 250 0 0 {name=l21 lab=vss}
T {bit 1} 900 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 -200 0 0 {name=C1a model=cap_mim_m3_1 W=3.2 L=3.2 MF=2 spiceprefix=X}
C {lab_pin.sym} 900 -230 0 0 {name=l26 lab=p}
C {lab_pin.sym} 900 -170 0 0 {name=l27 lab=a1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 -200 0 0 {name=C1b model=cap_mim_m3_1 W=3.2 L=3.2 MF=2 spiceprefix=X}
C {lab_pin.sym} 1200 -230 0 0 {name=l28 lab=n}
C {lab_pin.sym} 1200 -170 0 0 {name=l29 lab=b1}
C {sky130_fd_pr/nfet_01v8.sym} 1050 0 0 0 {name=M1 L=0.15 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1070 -30 0 0 {name=l30 lab=a1}
C {lab_pin.sym} 1030 0 0 0 {name=l31 lab=g1}
C {lab_pin.sym} 1070 30 0 0 {name=l32 lab=b1}
C {lab_pin.sym} 1070 0 0 0 {name=l33 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 900 250 0 0 {name=R1a W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 900 220 0 0 {name=l34 lab=a1}
C {lab_pin.sym} 900 280 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 880 250 0 0 {name=l36 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1200 250 0 0 {name=R1b W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 220 0 0 {name=l37 lab=b1}
C {lab_pin.sym} 1200 280 0 0 {name=l38 lab=vss}
C {lab_pin.sym} 1180 250 0 0 {name=l39 lab=vss}
T {bit 2} 1800 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 -200 0 0 {name=C2a model=cap_mim_m3_1 W=3.2 L=3.2 MF=4 spiceprefix=X}
C {lab_pin.sym} 1800 -230 0 0 {name=l44 lab=p}
C {lab_pin.sym} 1800 -170 0 0 {name=l45 lab=a2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 -200 0 0 {name=C2b model=cap_mim_m3_1 W=3.2 L=3.2 MF=4 spiceprefix=X}
C {lab_pin.sym} 2100 -230 0 0 {name=l46 lab=n}
C {lab_pin.sym} 2100 -170 0 0 {name=l47 lab=b2}
C {sky130_fd_pr/nfet_01v8.sym} 1950 0 0 0 {name=M2 L=0.15 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1970 -30 0 0 {name=l48 lab=a2}
C {lab_pin.sym} 1930 0 0 0 {name=l49 lab=g2}
C {lab_pin.sym} 1970 30 0 0 {name=l50 lab=b2}
C {lab_pin.sym} 1970 0 0 0 {name=l51 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1800 250 0 0 {name=R2a W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1800 220 0 0 {name=l52 lab=a2}
C {lab_pin.sym} 1800 280 0 0 {name=l53 lab=vss}
C {lab_pin.sym} 1780 250 0 0 {name=l54 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2100 250 0 0 {name=R2b W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2100 220 0 0 {name=l55 lab=b2}
C {lab_pin.sym} 2100 280 0 0 {name=l56 lab=vss}
C {lab_pin.sym} 2080 250 0 0 {name=l57 lab=vss}
T {bit 3} 2700 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2700 -200 0 0 {name=C3a model=cap_mim_m3_1 W=3.2 L=3.2 MF=8 spiceprefix=X}
C {lab_pin.sym} 2700 -230 0 0 {name=l62 lab=p}
C {lab_pin.sym} 2700 -170 0 0 {name=l63 lab=a3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3000 -200 0 0 {name=C3b model=cap_mim_m3_1 W=3.2 L=3.2 MF=8 spiceprefix=X}
C {lab_pin.sym} 3000 -230 0 0 {name=l64 lab=n}
C {lab_pin.sym} 3000 -170 0 0 {name=l65 lab=b3}
C {sky130_fd_pr/nfet_01v8.sym} 2850 0 0 0 {name=M3 L=0.15 W=32 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2870 -30 0 0 {name=l66 lab=a3}
C {lab_pin.sym} 2830 0 0 0 {name=l67 lab=g3}
C {lab_pin.sym} 2870 30 0 0 {name=l68 lab=b3}
C {lab_pin.sym} 2870 0 0 0 {name=l69 lab=vss}
T {q of 30 at 5 GHz in series with the unit pair} 2890 -45 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2700 250 0 0 {name=R3a W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2700 220 0 0 {name=l70 lab=a3}
C {lab_pin.sym} 2700 280 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 2680 250 0 0 {name=l72 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3000 250 0 0 {name=R3b W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3000 220 0 0 {name=l73 lab=b3}
C {lab_pin.sym} 3000 280 0 0 {name=l74 lab=vss}
C {lab_pin.sym} 2980 250 0 0 {name=l75 lab=vss}
T {fixed part} -400 300 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -300 400 0 0 {name=C4 model=cap_mim_m3_1 W=9.25 L=9.25 MF=1 spiceprefix=X}
C {lab_pin.sym} -300 370 0 0 {name=l80 lab=p}
C {lab_pin.sym} -300 430 0 0 {name=l81 lab=n}
T {sets the top of the high band with 3 nH, trimmed on the extracted core} -260 355 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 250 0 0 {name=R0s W=0.35 L=4.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 220 0 0 {name=l301 lab=drive0}
C {sky130_stdcells/buf_4.sym} 600 120 0 0 {name=xdrive0 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 560 120 0 0 {name=l330 lab=c0}
C {lab_pin.sym} 640 120 0 1 {name=l331 lab=drive0}
T {kit buf_4, whose 1.2k output drops about 30 mV at the divider's 25 uA, where buf_1 would drop 150 mV} 540 60 0 0 0.2 0.2 {}
C {lab_pin.sym} 600 280 0 0 {name=l302 lab=g0}
C {lab_pin.sym} 580 250 0 0 {name=l303 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 750 250 0 0 {name=R0g W=0.35 L=54 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 750 220 0 0 {name=l304 lab=g0}
C {lab_pin.sym} 750 280 0 0 {name=l305 lab=vss}
C {lab_pin.sym} 730 250 0 0 {name=l306 lab=vss}
T {gate at 0.92 vdd, so the on switch stays within 1.98 V of its channel at the crests} 640 205 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1500 250 0 0 {name=R1s W=0.35 L=4.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 220 0 0 {name=l307 lab=drive1}
C {sky130_stdcells/buf_4.sym} 1500 120 0 0 {name=xdrive1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1460 120 0 0 {name=l332 lab=c1}
C {lab_pin.sym} 1540 120 0 1 {name=l333 lab=drive1}
C {lab_pin.sym} 1500 280 0 0 {name=l308 lab=g1}
C {lab_pin.sym} 1480 250 0 0 {name=l309 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1650 250 0 0 {name=R1g W=0.35 L=54 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1650 220 0 0 {name=l310 lab=g1}
C {lab_pin.sym} 1650 280 0 0 {name=l311 lab=vss}
C {lab_pin.sym} 1630 250 0 0 {name=l312 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2400 250 0 0 {name=R2s W=0.35 L=4.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2400 220 0 0 {name=l313 lab=drive2}
C {sky130_stdcells/buf_4.sym} 2400 120 0 0 {name=xdrive2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 2360 120 0 0 {name=l334 lab=c2}
C {lab_pin.sym} 2440 120 0 1 {name=l335 lab=drive2}
C {lab_pin.sym} 2400 280 0 0 {name=l314 lab=g2}
C {lab_pin.sym} 2380 250 0 0 {name=l315 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2550 250 0 0 {name=R2g W=0.35 L=54 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2550 220 0 0 {name=l316 lab=g2}
C {lab_pin.sym} 2550 280 0 0 {name=l317 lab=vss}
C {lab_pin.sym} 2530 250 0 0 {name=l318 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3300 250 0 0 {name=R3s W=0.35 L=4.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3300 220 0 0 {name=l319 lab=drive3}
C {sky130_stdcells/buf_4.sym} 3300 120 0 0 {name=xdrive3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 3260 120 0 0 {name=l336 lab=c3}
C {lab_pin.sym} 3340 120 0 1 {name=l337 lab=drive3}
C {lab_pin.sym} 3300 280 0 0 {name=l320 lab=g3}
C {lab_pin.sym} 3280 250 0 0 {name=l321 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3450 250 0 0 {name=R3g W=0.35 L=54 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3450 220 0 0 {name=l322 lab=g3}
C {lab_pin.sym} 3450 280 0 0 {name=l323 lab=vss}
C {lab_pin.sym} 3430 250 0 0 {name=l324 lab=vss}
