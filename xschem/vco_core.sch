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
C {lab_pin.sym} 20 370 0 0 {name=l101 lab=p2}
C {lab_pin.sym} -20 400 0 0 {name=l102 lab=tail1}
C {lab_pin.sym} 20 430 0 0 {name=l103 lab=tail1}
C {lab_pin.sym} 20 400 0 0 {name=l104 lab=vss}
T {gm1 drain junction, held off with gate and source on tail1} 40 355 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 400 0 0 {name=M3b L=0.15 W=32 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 370 0 0 {name=l105 lab=n2}
C {lab_pin.sym} 280 400 0 0 {name=l106 lab=tail1}
C {lab_pin.sym} 320 430 0 0 {name=l107 lab=tail1}
C {lab_pin.sym} 320 400 0 0 {name=l108 lab=vss}
T {matches M3a} 340 355 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 400 0 0 {name=M4a L=0.15 W=32 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 370 0 0 {name=l109 lab=tail1}
C {lab_pin.sym} 580 400 0 0 {name=l110 lab=p2}
C {lab_pin.sym} 620 430 0 0 {name=l111 lab=tail1}
C {lab_pin.sym} 620 400 0 0 {name=l112 lab=vss}
T {gate of gm1 and of the sense devices, channel on tail1 as in gm1} 640 355 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 400 0 0 {name=M4b L=0.15 W=32 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 370 0 0 {name=l113 lab=tail1}
C {lab_pin.sym} 880 400 0 0 {name=l114 lab=n2}
C {lab_pin.sym} 920 430 0 0 {name=l115 lab=tail1}
C {lab_pin.sym} 920 400 0 0 {name=l116 lab=vss}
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
T {two in series, so in the high band the midpoint charges to a crest less a threshold and holds the other device off} -100 670 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=M5a L=0.15 W=24 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 830 0 0 {name=l117 lab=p1}
C {lab_pin.sym} -20 800 0 0 {name=l118 lab=glink}
C {lab_pin.sym} 20 770 0 0 {name=l119 lab=mp}
C {lab_pin.sym} 20 800 0 0 {name=l120 lab=vdd}
T {damps the odd mode, which alone puts voltage across the link, 24 um because more costs start-up at ss_hot} 40 755 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 800 0 0 {name=M5c L=0.15 W=24 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 830 0 0 {name=l121 lab=mp}
C {lab_pin.sym} 280 800 0 0 {name=l122 lab=glink}
C {lab_pin.sym} 320 770 0 0 {name=l123 lab=p2}
C {lab_pin.sym} 320 800 0 0 {name=l124 lab=vdd}
T {matches M5a} 340 755 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 800 0 0 {name=M5b L=0.15 W=24 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 830 0 0 {name=l125 lab=n1}
C {lab_pin.sym} 580 800 0 0 {name=l126 lab=glink}
C {lab_pin.sym} 620 770 0 0 {name=l127 lab=mn}
C {lab_pin.sym} 620 800 0 0 {name=l128 lab=vdd}
T {matches M5a} 640 755 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 800 0 0 {name=M5d L=0.15 W=24 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 830 0 0 {name=l129 lab=mn}
C {lab_pin.sym} 880 800 0 0 {name=l130 lab=glink}
C {lab_pin.sym} 920 770 0 0 {name=l131 lab=n2}
C {lab_pin.sym} 920 800 0 0 {name=l132 lab=vdd}
T {matches M5a} 940 755 0 0 0.2 0.2 {}
T {link gate drive} -100 940 0 0 0.3 0.3 {}
T {rails vhi and vlo, so no driver sees the full supply against a node that rings above it} -100 970 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1100 0 0 {name=M6p L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1130 0 0 {name=l133 lab=bandb}
C {lab_pin.sym} -20 1100 0 0 {name=l134 lab=band}
C {lab_pin.sym} 20 1070 0 0 {name=l135 lab=vhi}
C {lab_pin.sym} 20 1100 0 0 {name=l136 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 1100 0 0 {name=M6n L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1070 0 0 {name=l137 lab=bandb}
C {lab_pin.sym} 280 1100 0 0 {name=l138 lab=band}
C {lab_pin.sym} 320 1130 0 0 {name=l139 lab=vlo}
C {lab_pin.sym} 320 1100 0 0 {name=l140 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 1100 0 0 {name=M7p L=0.15 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1130 0 0 {name=l141 lab=glink}
C {lab_pin.sym} 580 1100 0 0 {name=l142 lab=bandb}
C {lab_pin.sym} 620 1070 0 0 {name=l143 lab=vdd}
C {lab_pin.sym} 620 1100 0 0 {name=l144 lab=vdd}
T {high band, holds glink at vdd whatever the band pin's level} 640 1055 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1100 0 0 {name=M7n L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1070 0 0 {name=l145 lab=glink}
C {lab_pin.sym} 880 1100 0 0 {name=l146 lab=bandb}
C {lab_pin.sym} 920 1130 0 0 {name=l147 lab=vlo}
C {lab_pin.sym} 920 1100 0 0 {name=l148 lab=vss}
T {low band, gate at vlo so the crest stays within 1.98 V of it} 940 1055 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 1100 0 0 {name=R1 W=0.35 L=14 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 1070 0 0 {name=l149 lab=vdd}
C {lab_pin.sym} 1200 1130 0 0 {name=l150 lab=vhi}
C {lab_pin.sym} 1180 1100 0 0 {name=l151 lab=vss}
T {vhi about 0.85 vdd, vlo about 0.3 vdd, 20 uA} 1240 1055 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1400 1100 0 0 {name=R2 W=0.35 L=28 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1400 1070 0 0 {name=l152 lab=vlo}
C {lab_pin.sym} 1400 1130 0 0 {name=l153 lab=vss}
C {lab_pin.sym} 1380 1100 0 0 {name=l154 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1600 1100 0 0 {name=R3 W=0.35 L=52 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 1070 0 0 {name=l200 lab=vhi}
C {lab_pin.sym} 1600 1130 0 0 {name=l201 lab=vlo}
C {lab_pin.sym} 1580 1100 0 0 {name=l202 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 1100 0 0 {name=C3 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 1800 1070 0 0 {name=l203 lab=glink}
C {lab_pin.sym} 1800 1130 0 0 {name=l204 lab=vss}
T {holds glink against the tank's common-mode steps through the link's gates} 1840 1055 0 0 0.2 0.2 {}
