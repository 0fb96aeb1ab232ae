v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -500 -100 0 0 {name=p1 lab=vdd}
C {iopin.sym} -500 -60 0 0 {name=p2 lab=vss}
C {ipin.sym} -500 -20 0 0 {name=p3 lab=inp}
C {ipin.sym} -500 20 0 0 {name=p4 lab=inn}
C {ipin.sym} -500 60 0 0 {name=p5 lab=vbn}
C {opin.sym} -500 100 0 0 {name=p6 lab=outp}
C {opin.sym} -500 140 0 0 {name=p7 lab=outn}
T {cml pair, gates on the primary} -100 -360 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 0 -200 0 0 {name=R1 W=2.85 L=0.9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -230 0 0 {name=l8 lab=vdd}
C {lab_pin.sym} 0 -170 0 0 {name=l9 lab=outn}
C {lab_pin.sym} -20 -200 0 0 {name=l10 lab=vss}
T {about 250 ohm, 0.4 V peak differential at 2 mA} 40 -245 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 -200 0 0 {name=R2 W=2.85 L=0.9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 -230 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 300 -170 0 0 {name=l12 lab=outp}
C {lab_pin.sym} 280 -200 0 0 {name=l13 lab=vss}
T {matches R1} 340 -245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l14 lab=outn}
C {lab_pin.sym} -20 0 0 0 {name=l15 lab=inp}
C {lab_pin.sym} 20 30 0 0 {name=l16 lab=src}
C {lab_pin.sym} 20 0 0 0 {name=l17 lab=vss}
T {steers all 2 mA with 0.3 V on the gates, about 12 fF on the tank} 40 -45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M2 L=0.15 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l18 lab=outp}
C {lab_pin.sym} 280 0 0 0 {name=l19 lab=inn}
C {lab_pin.sym} 320 30 0 0 {name=l20 lab=src}
C {lab_pin.sym} 320 0 0 0 {name=l21 lab=vss}
T {matches M1} 340 -45 0 0 0.2 0.2 {}
T {tail, 100 units of vbn} -100 140 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 150 250 0 0 {name=M3 L=0.5 W=400 nf=40 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 170 220 0 0 {name=l22 lab=src}
C {lab_pin.sym} 130 250 0 0 {name=l23 lab=vbn}
C {lab_pin.sym} 170 280 0 0 {name=l24 lab=vss}
C {lab_pin.sym} 170 250 0 0 {name=l25 lab=vss}
T {100 units of 20 uA at the dac unit density} 190 205 0 0 0.2 0.2 {}
T {wire loads} 600 -60 0 0 0.3 0.3 {}
C {capa.sym} 600 0 0 0 {name=cw_outp value=10f}
C {lab_pin.sym} 600 -30 0 0 {name=l26 lab=outp}
C {lab_pin.sym} 600 30 0 0 {name=l27 lab=vss}
C {capa.sym} 750 0 0 0 {name=cw_outn value=10f}
C {lab_pin.sym} 750 -30 0 0 {name=l28 lab=outn}
C {lab_pin.sym} 750 30 0 0 {name=l29 lab=vss}
C {capa.sym} 900 0 0 0 {name=cw_src value=5f}
C {lab_pin.sym} 900 -30 0 0 {name=l30 lab=src}
C {lab_pin.sym} 900 30 0 0 {name=l31 lab=vss}
