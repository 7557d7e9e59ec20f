v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -1000 0 0 {name=p1 lab=vctrl}
C {iopin.sym} -400 -970 0 0 {name=p2 lab=vss}
T {lf: loop filter, R + C1 series, C2 shunt} -400 -1200 0 0 0.5 0.5 {}
T {zero resistor R = 15.8 kOhm: two equal res_high_po segments (325 ohm/sq body plus head), 1.41 um wide} -400 -810 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po.sym} 0 -700 0 0 {name=R1 W=1.41 L=33.14 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -730 0 0 {name=l1 lab=vctrl}
C {lab_pin.sym} 0 -670 0 0 {name=l2 lab=nr}
C {lab_pin.sym} -20 -700 0 0 {name=l3 lab=vss}
T {1.41 x 33.14 um: 7.9 kOhm, half of R; the bias reference uses the same resistor type} -40 -650 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 640 -700 0 0 {name=R2 W=1.41 L=33.14 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 640 -730 0 0 {name=l4 lab=nr}
C {lab_pin.sym} 640 -670 0 0 {name=l5 lab=nc}
C {lab_pin.sym} 620 -700 0 0 {name=l6 lab=vss}
T {equal to R1: R = 15.80 kOhm at tt (AC check in the pump bench)} 600 -650 0 0 0.2 0.2 {}
T {capacitors: 21 equal cap_mim_m3_1 units of 0.850 pF (2 fF/um2 on the drawn size plus 0.15 um); C1 = 20 units, C2 = 1 unit} -400 -510 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -400 0 0 {name=C1 model=cap_mim_m3_1 W=20.47 L=20.47 MF=20 spiceprefix=X}
C {lab_pin.sym} 0 -430 0 0 {name=l7 lab=nc}
C {lab_pin.sym} 0 -370 0 0 {name=l8 lab=vss}
T {C1 = 20 units = 17.0 pF: the loop zero with R} -40 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 -400 0 0 {name=C2 model=cap_mim_m3_1 W=20.47 L=20.47 MF=1 spiceprefix=X}
C {lab_pin.sym} 640 -430 0 0 {name=l9 lab=vctrl}
C {lab_pin.sym} 640 -370 0 0 {name=l10 lab=vss}
T {C2 = one unit = 0.85 pF = C1/20, ratio exact by construction} 600 -350 0 0 0.2 0.2 {}
T {wire loads (2 fF a net, 5 fF for runs over 50 um)} -400 -210 0 0 0.4 0.4 {}
C {capa.sym} 0 -100 0 0 {name=Cw1 value=5f m=1}
C {lab_pin.sym} 0 -130 0 0 {name=l11 lab=nc}
C {lab_pin.sym} 0 -70 0 0 {name=l12 lab=vss}
C {capa.sym} 640 -100 0 0 {name=Cw2 value=2f m=1}
C {lab_pin.sym} 640 -130 0 0 {name=l13 lab=nr}
C {lab_pin.sym} 640 -70 0 0 {name=l14 lab=vss}
