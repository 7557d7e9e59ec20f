v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -1000 0 0 {name=p1 lab=vctrl}
C {ipin.sym} -400 -1060 0 0 {name=p3 lab=boost_en}
C {iopin.sym} -400 -1030 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 -970 0 0 {name=p2 lab=vss}
T {lf: loop filter, R + C1 series, C2 shunt; R is shunted to about 0.6 R while boost_en is high} -400 -1200 0 0 0.5 0.5 {}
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
T {boost shunt: while boost_en is high R1 is shunted by RS in series with a pass gate, so R falls to about 0.6 R and the boosted loop keeps its damping (model: lock_speedup, 0.55 to 0.65 R tried)} -400 100 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po.sym} 0 300 0 0 {name=RS W=1.41 L=5.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 270 0 0 {name=l15 lab=ns}
C {lab_pin.sym} 0 330 0 0 {name=l16 lab=nr}
C {lab_pin.sym} -20 300 0 0 {name=l17 lab=vss}
T {1.5 kOhm: R1 with RS plus the gate's 0.35 to 0.65 kOhm is 1.5 to 1.7 kOhm, R about 0.6 R; same type as R1 so the ratio holds at every corner} -40 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 300 0 0 {name=MSn W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 270 0 0 {name=l18 lab=vctrl}
C {lab_pin.sym} 620 300 0 0 {name=l19 lab=en_s}
C {lab_pin.sym} 660 330 0 0 {name=l20 lab=ns}
C {lab_pin.sym} 660 300 0 0 {name=l21 lab=vss}
T {nfet half: about 0.35 kOhm at VC_LO} 600 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1140 300 0 0 {name=MSp W=16 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1160 270 0 0 {name=l22 lab=ns}
C {lab_pin.sym} 1120 300 0 0 {name=l23 lab=en_sb}
C {lab_pin.sym} 1160 330 0 0 {name=l24 lab=vctrl}
C {lab_pin.sym} 1160 300 0 0 {name=l25 lab=vdd}
T {lvt pfet half: under 0.65 kOhm up to VC_HI, where the nfet is off} 1100 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MB1n W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l26 lab=enb0}
C {lab_pin.sym} -20 600 0 0 {name=l27 lab=boost_en}
C {lab_pin.sym} 20 630 0 0 {name=l28 lab=vss}
C {lab_pin.sym} 20 600 0 0 {name=l29 lab=vss}
T {boost_en buffer} 60 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 600 0 0 {name=MB1p W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 570 0 0 {name=l30 lab=vdd}
C {lab_pin.sym} 480 600 0 0 {name=l31 lab=boost_en}
C {lab_pin.sym} 520 630 0 0 {name=l32 lab=enb0}
C {lab_pin.sym} 520 600 0 0 {name=l33 lab=vdd}
T {boost_en buffer} 560 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 600 0 0 {name=MB2n W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 570 0 0 {name=l34 lab=en0}
C {lab_pin.sym} 980 600 0 0 {name=l35 lab=enb0}
C {lab_pin.sym} 1020 630 0 0 {name=l36 lab=vss}
C {lab_pin.sym} 1020 600 0 0 {name=l37 lab=vss}
T {boost_en buffer} 1060 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 600 0 0 {name=MB2p W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 570 0 0 {name=l38 lab=vdd}
C {lab_pin.sym} 1480 600 0 0 {name=l39 lab=enb0}
C {lab_pin.sym} 1520 630 0 0 {name=l40 lab=en0}
C {lab_pin.sym} 1520 600 0 0 {name=l41 lab=vdd}
T {boost_en buffer} 1560 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 900 0 0 {name=RGe W=0.35 L=254.25 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 870 0 0 {name=l42 lab=en0}
C {lab_pin.sym} 0 930 0 0 {name=l43 lab=en_s}
C {lab_pin.sym} -20 900 0 0 {name=l44 lab=vss}
T {254 k high_po with 0.25 pF: the steering switch's 50 ns slew (ctrl_vi's RSe), so the shunt follows the boost current} 60 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 900 0 0 {name=CGe model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {lab_pin.sym} 500 870 0 0 {name=l45 lab=en_s}
C {lab_pin.sym} 500 930 0 0 {name=l46 lab=vss}
T {0.25 pF} 560 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1000 900 0 0 {name=RGb W=0.35 L=254.25 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 870 0 0 {name=l47 lab=enb0}
C {lab_pin.sym} 1000 930 0 0 {name=l48 lab=en_sb}
C {lab_pin.sym} 980 900 0 0 {name=l49 lab=vss}
T {254 k, same slew for the complement} 1060 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 900 0 0 {name=CGb model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {lab_pin.sym} 1500 870 0 0 {name=l50 lab=en_sb}
C {lab_pin.sym} 1500 930 0 0 {name=l51 lab=vss}
T {0.25 pF} 1560 950 0 0 0.2 0.2 {}
C {capa.sym} 2000 300 0 0 {name=Cw3 value=2f m=1}
C {lab_pin.sym} 2000 270 0 0 {name=l52 lab=ns}
C {lab_pin.sym} 2000 330 0 0 {name=l53 lab=vss}
