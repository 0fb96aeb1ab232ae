v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -500 -100 0 0 {name=p1 lab=p1}
C {iopin.sym} -500 -60 0 0 {name=p2 lab=n1}
C {iopin.sym} -500 -20 0 0 {name=p3 lab=p2}
C {iopin.sym} -500 20 0 0 {name=p4 lab=n2}
C {iopin.sym} -500 60 0 0 {name=p5 lab=tail1}
C {iopin.sym} -500 100 0 0 {name=p6 lab=tail2}
C {ipin.sym} -500 140 0 0 {name=p7 lab=band}
C {iopin.sym} -500 180 0 0 {name=p8 lab=vdd}
C {iopin.sym} -500 220 0 0 {name=p9 lab=vss}
T {gm1, cross-coupled on the primary} -100 -160 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1a L=0.15 W=32 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l10 lab=p1}
C {lab_pin.sym} -20 0 0 0 {name=l11 lab=n1}
C {lab_pin.sym} 20 30 0 0 {name=l12 lab=tail1}
C {lab_pin.sym} 20 0 0 0 {name=l13 lab=vss}
T {gm/ID about 13 at tt at the high-band base of 0.66 mA a side} 40 -45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M1b L=0.15 W=32 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l14 lab=n1}
C {lab_pin.sym} 280 0 0 0 {name=l15 lab=p1}
C {lab_pin.sym} 320 30 0 0 {name=l16 lab=tail1}
C {lab_pin.sym} 320 0 0 0 {name=l17 lab=vss}
T {matches M1a} 340 -45 0 0 0.2 0.2 {}
T {gm2, primary to secondary in antiphase} 700 -160 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=M2a L=0.15 W=32 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l18 lab=p2}
C {lab_pin.sym} 780 0 0 0 {name=l19 lab=p1}
C {lab_pin.sym} 820 30 0 0 {name=l20 lab=tail2}
C {lab_pin.sym} 820 0 0 0 {name=l21 lab=vss}
T {equal to gm1 so the even mode has no net gain} 840 -45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 0 0 0 {name=M2b L=0.15 W=32 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -30 0 0 {name=l22 lab=n2}
C {lab_pin.sym} 1080 0 0 0 {name=l23 lab=n1}
C {lab_pin.sym} 1120 30 0 0 {name=l24 lab=tail2}
C {lab_pin.sym} 1120 0 0 0 {name=l25 lab=vss}
T {matches M2a} 1140 -45 0 0 0.2 0.2 {}
T {balance load on the secondary} -100 240 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=M3a L=0.15 W=32 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l26 lab=p2}
C {lab_pin.sym} -20 400 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 20 430 0 0 {name=l28 lab=vss}
C {lab_pin.sym} 20 400 0 0 {name=l29 lab=vss}
T {gm1 drain junction, held off} 40 355 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 400 0 0 {name=M3b L=0.15 W=32 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 370 0 0 {name=l30 lab=n2}
C {lab_pin.sym} 280 400 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 320 430 0 0 {name=l32 lab=vss}
C {lab_pin.sym} 320 400 0 0 {name=l33 lab=vss}
T {matches M3a} 340 355 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 400 0 0 {name=M4a L=0.15 W=32 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 370 0 0 {name=l34 lab=vss}
C {lab_pin.sym} 580 400 0 0 {name=l35 lab=p2}
C {lab_pin.sym} 620 430 0 0 {name=l36 lab=vss}
C {lab_pin.sym} 620 400 0 0 {name=l37 lab=vss}
T {gate of gm1 and of the sense devices, as an inverted channel} 640 355 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 400 0 0 {name=M4b L=0.15 W=32 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 370 0 0 {name=l38 lab=vss}
C {lab_pin.sym} 880 400 0 0 {name=l39 lab=n2}
C {lab_pin.sym} 920 430 0 0 {name=l40 lab=vss}
C {lab_pin.sym} 920 400 0 0 {name=l41 lab=vss}
T {matches M4a} 940 355 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 400 0 0 {name=C1 model=cap_mim_m3_1 W=4.5 L=4.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 370 0 0 {name=l42 lab=p2}
C {lab_pin.sym} 1200 430 0 0 {name=l43 lab=vss}
T {trim that levels v2/v1 in the odd mode} 1240 355 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 400 0 0 {name=C2 model=cap_mim_m3_1 W=4.5 L=4.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1400 370 0 0 {name=l44 lab=n2}
C {lab_pin.sym} 1400 430 0 0 {name=l45 lab=vss}
T {matches C1} 1440 355 0 0 0.2 0.2 {}
T {low-band link between the windings} -100 640 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=M5a L=0.15 W=24 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 830 0 0 {name=l46 lab=p1}
C {lab_pin.sym} -20 800 0 0 {name=l47 lab=band}
C {lab_pin.sym} 20 770 0 0 {name=l48 lab=p2}
C {lab_pin.sym} 20 800 0 0 {name=l49 lab=vdd}
T {about 75 ohm when on, damps the odd mode, which alone puts full voltage across it} 40 755 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 800 0 0 {name=M5b L=0.15 W=24 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 830 0 0 {name=l50 lab=n1}
C {lab_pin.sym} 280 800 0 0 {name=l51 lab=band}
C {lab_pin.sym} 320 770 0 0 {name=l52 lab=n2}
C {lab_pin.sym} 320 800 0 0 {name=l53 lab=vdd}
T {matches M5a} 340 755 0 0 0.2 0.2 {}
T {wire loads} 1600 240 0 0 0.3 0.3 {}
C {capa.sym} 1600 400 0 0 {name=cw_p1 value=8f}
C {lab_pin.sym} 1600 370 0 0 {name=l54 lab=p1}
C {lab_pin.sym} 1600 430 0 0 {name=l55 lab=vss}
C {capa.sym} 1750 400 0 0 {name=cw_n1 value=8f}
C {lab_pin.sym} 1750 370 0 0 {name=l56 lab=n1}
C {lab_pin.sym} 1750 430 0 0 {name=l57 lab=vss}
C {capa.sym} 1900 400 0 0 {name=cw_p2 value=8f}
C {lab_pin.sym} 1900 370 0 0 {name=l58 lab=p2}
C {lab_pin.sym} 1900 430 0 0 {name=l59 lab=vss}
C {capa.sym} 2050 400 0 0 {name=cw_n2 value=8f}
C {lab_pin.sym} 2050 370 0 0 {name=l60 lab=n2}
C {lab_pin.sym} 2050 430 0 0 {name=l61 lab=vss}
C {capa.sym} 2200 400 0 0 {name=cw_tail1 value=10f}
C {lab_pin.sym} 2200 370 0 0 {name=l62 lab=tail1}
C {lab_pin.sym} 2200 430 0 0 {name=l63 lab=vss}
C {capa.sym} 2350 400 0 0 {name=cw_tail2 value=10f}
C {lab_pin.sym} 2350 370 0 0 {name=l64 lab=tail2}
C {lab_pin.sym} 2350 430 0 0 {name=l65 lab=vss}
