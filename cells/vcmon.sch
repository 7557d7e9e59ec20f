v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vcmon: clocked comparators of vctrl against thresholds just outside vc_lo and vc_hi, with 2.5 mv of hysteresis set by resistor ratios} 0 -260 0 0 0.4 0.4 {}
C {ipin.sym} 0 -180 0 0 {name=p1 lab=vctrl}
C {ipin.sym} 120 -180 0 0 {name=p2 lab=vc_lo}
C {ipin.sym} 240 -180 0 0 {name=p3 lab=vc_hi}
C {ipin.sym} 360 -180 0 0 {name=p4 lab=ref}
C {opin.sym} 480 -180 0 0 {name=p5 lab=vc_low}
C {opin.sym} 600 -180 0 0 {name=p6 lab=vc_high}
C {iopin.sym} 720 -180 0 0 {name=p7 lab=vdd}
C {iopin.sym} 840 -180 0 0 {name=p8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=ref}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=refb}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {min: the only load on ref} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 0 0 0 {name=M2 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 -30 0 0 {name=l5 sig_type=std_logic lab=refb}
C {lab_pin.sym} 300 0 0 0 {name=l6 sig_type=std_logic lab=ref}
C {lab_pin.sym} 340 30 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 0 0 0 {name=l8 sig_type=std_logic lab=vss}
T {min: the only load on ref} 360 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 0 0 0 {name=M3 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 -30 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 0 0 0 {name=l10 sig_type=std_logic lab=refb}
C {lab_pin.sym} 660 30 0 0 {name=l11 sig_type=std_logic lab=clk}
C {lab_pin.sym} 660 0 0 0 {name=l12 sig_type=std_logic lab=vdd}
T {1/2 um: drives the nmos latch} 680 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 0 0 0 {name=M4 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 -30 0 0 {name=l13 sig_type=std_logic lab=clk}
C {lab_pin.sym} 940 0 0 0 {name=l14 sig_type=std_logic lab=refb}
C {lab_pin.sym} 980 30 0 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 0 0 0 {name=l16 sig_type=std_logic lab=vss}
T {1/2 um: drives the nmos latch} 1000 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1280 0 0 0 {name=R9 W=0.35 L=512 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1280 -30 0 0 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1260 0 0 0 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 30 0 0 {name=l19 sig_type=std_logic lab=nb}
T {510k high_po (179 um2), the loads' type: about 2 ua, so the load drop is a resistor ratio times vdd - vgs, 0.27 to 0.36 v at every corner} 1320 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=M6 W=1 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l21 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1580 0 0 0 {name=l22 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1620 30 0 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 0 0 0 {name=l24 sig_type=std_logic lab=vss}
T {bias diode 1/2} 1640 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M7 W=1 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l25 sig_type=std_logic lab=pb}
C {lab_pin.sym} -20 200 0 0 {name=l26 sig_type=std_logic lab=nb}
C {lab_pin.sym} 20 230 0 0 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 200 0 0 {name=l28 sig_type=std_logic lab=vss}
T {equal to the bias diode} 40 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 200 0 0 {name=M8 W=1 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 170 0 0 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 300 200 0 0 {name=l30 sig_type=std_logic lab=pb}
C {lab_pin.sym} 340 230 0 0 {name=l31 sig_type=std_logic lab=pb}
C {lab_pin.sym} 340 200 0 0 {name=l32 sig_type=std_logic lab=vdd}
T {pmos bias diode 1/2} 360 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 200 0 0 {name=M9 W=1 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 170 0 0 {name=l33 sig_type=std_logic lab=ht}
C {lab_pin.sym} 620 200 0 0 {name=l34 sig_type=std_logic lab=nb}
C {lab_pin.sym} 660 230 0 0 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 660 200 0 0 {name=l36 sig_type=std_logic lab=vss}
T {equal to the bias diode: 0.55 ua tail} 680 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 200 0 0 {name=M10 W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 170 0 0 {name=l37 sig_type=std_logic lab=hca}
C {lab_pin.sym} 940 200 0 0 {name=l38 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 980 230 0 0 {name=l39 sig_type=std_logic lab=ht}
C {lab_pin.sym} 980 200 0 0 {name=l40 sig_type=std_logic lab=vss}
T {4/1: weak inversion gain, a few mv of mismatch} 1000 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 200 0 0 {name=M11 W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 170 0 0 {name=l41 sig_type=std_logic lab=hcb}
C {lab_pin.sym} 1260 200 0 0 {name=l42 sig_type=std_logic lab=thi}
C {lab_pin.sym} 1300 230 0 0 {name=l43 sig_type=std_logic lab=ht}
C {lab_pin.sym} 1300 200 0 0 {name=l44 sig_type=std_logic lab=vss}
T {matches the vctrl device; gate at thi, above vc_hi} 1320 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 200 0 0 {name=M12 W=4 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 170 0 0 {name=l45 sig_type=std_logic lab=ha}
C {lab_pin.sym} 1580 200 0 0 {name=l46 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 230 0 0 {name=l47 sig_type=std_logic lab=hca}
C {lab_pin.sym} 1620 200 0 0 {name=l48 sig_type=std_logic lab=vss}
T {cascode, gate at vdd: shields vctrl from the latch} 1640 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=M13 W=4 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l49 sig_type=std_logic lab=hb}
C {lab_pin.sym} -20 400 0 0 {name=l50 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 430 0 0 {name=l51 sig_type=std_logic lab=hcb}
C {lab_pin.sym} 20 400 0 0 {name=l52 sig_type=std_logic lab=vss}
T {matches the other cascode} 40 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 320 400 0 0 {name=R1 W=0.35 L=307 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 320 370 0 0 {name=l53 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 430 0 0 {name=l54 sig_type=std_logic lab=ha}
C {lab_pin.sym} 300 400 0 0 {name=l55 sig_type=std_logic lab=vss}
T {306k high_po (107 um2), 0.6 of r9: gain 5 to 9, output 0.3 v below vdd; nearer the rail the latch pair sits in triode and decides against its input} 360 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 640 400 0 0 {name=R2 W=0.35 L=307 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 640 370 0 0 {name=l56 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 640 430 0 0 {name=l57 sig_type=std_logic lab=hb}
C {lab_pin.sym} 620 400 0 0 {name=l58 sig_type=std_logic lab=vss}
T {matches r1} 680 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 400 0 0 {name=M14 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 370 0 0 {name=l59 sig_type=std_logic lab=hs}
C {lab_pin.sym} 940 400 0 0 {name=l60 sig_type=std_logic lab=clk}
C {lab_pin.sym} 980 430 0 0 {name=l61 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 400 0 0 {name=l62 sig_type=std_logic lab=vss}
T {latch tail 1 um} 1000 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 400 0 0 {name=M15 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 370 0 0 {name=l63 sig_type=std_logic lab=hx1}
C {lab_pin.sym} 1260 400 0 0 {name=l64 sig_type=std_logic lab=hb}
C {lab_pin.sym} 1300 430 0 0 {name=l65 sig_type=std_logic lab=hs}
C {lab_pin.sym} 1300 400 0 0 {name=l66 sig_type=std_logic lab=vss}
T {latch input 1 um: small kick into the preamp} 1320 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 400 0 0 {name=M16 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 370 0 0 {name=l67 sig_type=std_logic lab=hx2}
C {lab_pin.sym} 1580 400 0 0 {name=l68 sig_type=std_logic lab=ha}
C {lab_pin.sym} 1620 430 0 0 {name=l69 sig_type=std_logic lab=hs}
C {lab_pin.sym} 1620 400 0 0 {name=l70 sig_type=std_logic lab=vss}
T {latch input 1 um: small kick into the preamp} 1640 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=M17 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l71 sig_type=std_logic lab=hop}
C {lab_pin.sym} -20 600 0 0 {name=l72 sig_type=std_logic lab=hon}
C {lab_pin.sym} 20 630 0 0 {name=l73 sig_type=std_logic lab=hx1}
C {lab_pin.sym} 20 600 0 0 {name=l74 sig_type=std_logic lab=vss}
T {cross-coupled 1 um} 40 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 600 0 0 {name=M18 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 570 0 0 {name=l75 sig_type=std_logic lab=hon}
C {lab_pin.sym} 300 600 0 0 {name=l76 sig_type=std_logic lab=hop}
C {lab_pin.sym} 340 630 0 0 {name=l77 sig_type=std_logic lab=hx2}
C {lab_pin.sym} 340 600 0 0 {name=l78 sig_type=std_logic lab=vss}
T {cross-coupled 1 um} 360 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 600 0 0 {name=M19 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 570 0 0 {name=l79 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 600 0 0 {name=l80 sig_type=std_logic lab=hon}
C {lab_pin.sym} 660 630 0 0 {name=l81 sig_type=std_logic lab=hop}
C {lab_pin.sym} 660 600 0 0 {name=l82 sig_type=std_logic lab=vdd}
T {cross-coupled 1 um} 680 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 600 0 0 {name=M20 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 570 0 0 {name=l83 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 940 600 0 0 {name=l84 sig_type=std_logic lab=hop}
C {lab_pin.sym} 980 630 0 0 {name=l85 sig_type=std_logic lab=hon}
C {lab_pin.sym} 980 600 0 0 {name=l86 sig_type=std_logic lab=vdd}
T {cross-coupled 1 um} 1000 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 600 0 0 {name=M21 W=0.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 570 0 0 {name=l87 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1260 600 0 0 {name=l88 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1300 630 0 0 {name=l89 sig_type=std_logic lab=hop}
C {lab_pin.sym} 1300 600 0 0 {name=l90 sig_type=std_logic lab=vdd}
T {reset, min} 1320 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 600 0 0 {name=M22 W=0.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 570 0 0 {name=l91 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 600 0 0 {name=l92 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1620 630 0 0 {name=l93 sig_type=std_logic lab=hon}
C {lab_pin.sym} 1620 600 0 0 {name=l94 sig_type=std_logic lab=vdd}
T {reset, min} 1640 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=M23 W=0.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l95 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 800 0 0 {name=l96 sig_type=std_logic lab=clk}
C {lab_pin.sym} 20 830 0 0 {name=l97 sig_type=std_logic lab=hx1}
C {lab_pin.sym} 20 800 0 0 {name=l98 sig_type=std_logic lab=vdd}
T {reset, min} 40 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 800 0 0 {name=M24 W=0.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 770 0 0 {name=l99 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 300 800 0 0 {name=l100 sig_type=std_logic lab=clk}
C {lab_pin.sym} 340 830 0 0 {name=l101 sig_type=std_logic lab=hx2}
C {lab_pin.sym} 340 800 0 0 {name=l102 sig_type=std_logic lab=vdd}
T {reset, min} 360 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 800 0 0 {name=M25 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 770 0 0 {name=l103 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 800 0 0 {name=l104 sig_type=std_logic lab=hop}
C {lab_pin.sym} 660 830 0 0 {name=l105 sig_type=std_logic lab=hsb}
C {lab_pin.sym} 660 800 0 0 {name=l106 sig_type=std_logic lab=vdd}
T {min: equal loads on both latch outputs} 680 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 800 0 0 {name=M26 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 770 0 0 {name=l107 sig_type=std_logic lab=hsb}
C {lab_pin.sym} 940 800 0 0 {name=l108 sig_type=std_logic lab=hop}
C {lab_pin.sym} 980 830 0 0 {name=l109 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 800 0 0 {name=l110 sig_type=std_logic lab=vss}
T {min: equal loads on both latch outputs} 1000 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 800 0 0 {name=M27 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 770 0 0 {name=l111 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1260 800 0 0 {name=l112 sig_type=std_logic lab=hon}
C {lab_pin.sym} 1300 830 0 0 {name=l113 sig_type=std_logic lab=hrb}
C {lab_pin.sym} 1300 800 0 0 {name=l114 sig_type=std_logic lab=vdd}
T {min: equal loads on both latch outputs} 1320 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 800 0 0 {name=M28 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 770 0 0 {name=l115 sig_type=std_logic lab=hrb}
C {lab_pin.sym} 1580 800 0 0 {name=l116 sig_type=std_logic lab=hon}
C {lab_pin.sym} 1620 830 0 0 {name=l117 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 800 0 0 {name=l118 sig_type=std_logic lab=vss}
T {min: equal loads on both latch outputs} 1640 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1000 0 0 {name=M29 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 970 0 0 {name=l119 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 1000 0 0 {name=l120 sig_type=std_logic lab=hsb}
C {lab_pin.sym} 20 1030 0 0 {name=l121 sig_type=std_logic lab=hqb_1}
C {lab_pin.sym} 20 1000 0 0 {name=l122 sig_type=std_logic lab=vdd}
T {set-reset latch, min: holds while the latch resets} 40 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 1000 0 0 {name=M30 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 970 0 0 {name=l123 sig_type=std_logic lab=hqb_1}
C {lab_pin.sym} 300 1000 0 0 {name=l124 sig_type=std_logic lab=hq}
C {lab_pin.sym} 340 1030 0 0 {name=l125 sig_type=std_logic lab=hqb}
C {lab_pin.sym} 340 1000 0 0 {name=l126 sig_type=std_logic lab=vdd}
T {set-reset latch, min: holds while the latch resets} 360 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 1000 0 0 {name=M31 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 970 0 0 {name=l127 sig_type=std_logic lab=hqb}
C {lab_pin.sym} 620 1000 0 0 {name=l128 sig_type=std_logic lab=hsb}
C {lab_pin.sym} 660 1030 0 0 {name=l129 sig_type=std_logic lab=vss}
C {lab_pin.sym} 660 1000 0 0 {name=l130 sig_type=std_logic lab=vss}
T {set-reset latch, min: holds while the latch resets} 680 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 1000 0 0 {name=M32 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 970 0 0 {name=l131 sig_type=std_logic lab=hqb}
C {lab_pin.sym} 940 1000 0 0 {name=l132 sig_type=std_logic lab=hq}
C {lab_pin.sym} 980 1030 0 0 {name=l133 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 1000 0 0 {name=l134 sig_type=std_logic lab=vss}
T {set-reset latch, min: holds while the latch resets} 1000 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 1000 0 0 {name=M33 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 970 0 0 {name=l135 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1260 1000 0 0 {name=l136 sig_type=std_logic lab=hrb}
C {lab_pin.sym} 1300 1030 0 0 {name=l137 sig_type=std_logic lab=hq_1}
C {lab_pin.sym} 1300 1000 0 0 {name=l138 sig_type=std_logic lab=vdd}
T {set-reset latch, min} 1320 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1000 0 0 {name=M34 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 970 0 0 {name=l139 sig_type=std_logic lab=hq_1}
C {lab_pin.sym} 1580 1000 0 0 {name=l140 sig_type=std_logic lab=hqb}
C {lab_pin.sym} 1620 1030 0 0 {name=l141 sig_type=std_logic lab=hq}
C {lab_pin.sym} 1620 1000 0 0 {name=l142 sig_type=std_logic lab=vdd}
T {set-reset latch, min} 1640 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=M35 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l143 sig_type=std_logic lab=hq}
C {lab_pin.sym} -20 1200 0 0 {name=l144 sig_type=std_logic lab=hrb}
C {lab_pin.sym} 20 1230 0 0 {name=l145 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1200 0 0 {name=l146 sig_type=std_logic lab=vss}
T {set-reset latch, min} 40 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 1200 0 0 {name=M36 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 1170 0 0 {name=l147 sig_type=std_logic lab=hq}
C {lab_pin.sym} 300 1200 0 0 {name=l148 sig_type=std_logic lab=hqb}
C {lab_pin.sym} 340 1230 0 0 {name=l149 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 1200 0 0 {name=l150 sig_type=std_logic lab=vss}
T {set-reset latch, min} 360 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 1200 0 0 {name=M37 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 1170 0 0 {name=l151 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 1200 0 0 {name=l152 sig_type=std_logic lab=hqb}
C {lab_pin.sym} 660 1230 0 0 {name=l153 sig_type=std_logic lab=vc_high}
C {lab_pin.sym} 660 1200 0 0 {name=l154 sig_type=std_logic lab=vdd}
T {min: drives a synchroniser input} 680 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 1200 0 0 {name=M38 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 1170 0 0 {name=l155 sig_type=std_logic lab=vc_high}
C {lab_pin.sym} 940 1200 0 0 {name=l156 sig_type=std_logic lab=hqb}
C {lab_pin.sym} 980 1230 0 0 {name=l157 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 1200 0 0 {name=l158 sig_type=std_logic lab=vss}
T {min: drives a synchroniser input} 1000 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 1200 0 0 {name=M39 W=1 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 1170 0 0 {name=l159 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1260 1200 0 0 {name=l160 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1300 1230 0 0 {name=l161 sig_type=std_logic lab=lt}
C {lab_pin.sym} 1300 1200 0 0 {name=l162 sig_type=std_logic lab=vdd}
T {equal to the pmos bias diode: 0.55 ua tail} 1320 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 1200 0 0 {name=M40 W=4 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 1170 0 0 {name=l163 sig_type=std_logic lab=lt}
C {lab_pin.sym} 1580 1200 0 0 {name=l164 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 1620 1230 0 0 {name=l165 sig_type=std_logic lab=lca}
C {lab_pin.sym} 1620 1200 0 0 {name=l166 sig_type=std_logic lab=lt}
T {lvt 4/1: input near 0.4 v, weak inversion gain} 1640 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1400 0 0 {name=M41 W=4 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1370 0 0 {name=l167 sig_type=std_logic lab=lt}
C {lab_pin.sym} -20 1400 0 0 {name=l168 sig_type=std_logic lab=tlo}
C {lab_pin.sym} 20 1430 0 0 {name=l169 sig_type=std_logic lab=lcb}
C {lab_pin.sym} 20 1400 0 0 {name=l170 sig_type=std_logic lab=lt}
T {matches the vctrl device; gate at tlo, below vc_lo} 40 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 1400 0 0 {name=M42 W=4 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 340 1370 0 0 {name=l171 sig_type=std_logic lab=lca}
C {lab_pin.sym} 300 1400 0 0 {name=l172 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 1430 0 0 {name=l173 sig_type=std_logic lab=la}
C {lab_pin.sym} 340 1400 0 0 {name=l174 sig_type=std_logic lab=vdd}
T {lvt cascode, gate at vss: shields vctrl from the latch} 360 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 1400 0 0 {name=M43 W=4 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 660 1370 0 0 {name=l175 sig_type=std_logic lab=lcb}
C {lab_pin.sym} 620 1400 0 0 {name=l176 sig_type=std_logic lab=vss}
C {lab_pin.sym} 660 1430 0 0 {name=l177 sig_type=std_logic lab=lb}
C {lab_pin.sym} 660 1400 0 0 {name=l178 sig_type=std_logic lab=vdd}
T {matches the other cascode} 680 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 960 1400 0 0 {name=R3 W=0.35 L=307 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 960 1370 0 0 {name=l179 sig_type=std_logic lab=la}
C {lab_pin.sym} 960 1430 0 0 {name=l180 sig_type=std_logic lab=vss}
C {lab_pin.sym} 940 1400 0 0 {name=l181 sig_type=std_logic lab=vss}
T {matches r1: output 0.3 v above vss} 1000 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1280 1400 0 0 {name=R4 W=0.35 L=307 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1280 1370 0 0 {name=l182 sig_type=std_logic lab=lb}
C {lab_pin.sym} 1280 1430 0 0 {name=l183 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1260 1400 0 0 {name=l184 sig_type=std_logic lab=vss}
T {matches r1} 1320 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1400 0 0 {name=M44 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1370 0 0 {name=l185 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 1400 0 0 {name=l186 sig_type=std_logic lab=refb}
C {lab_pin.sym} 1620 1430 0 0 {name=l187 sig_type=std_logic lab=ls}
C {lab_pin.sym} 1620 1400 0 0 {name=l188 sig_type=std_logic lab=vdd}
T {latch tail 2 um: pmos at twice the nmos width} 1640 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1600 0 0 {name=M45 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1570 0 0 {name=l189 sig_type=std_logic lab=ls}
C {lab_pin.sym} -20 1600 0 0 {name=l190 sig_type=std_logic lab=lb}
C {lab_pin.sym} 20 1630 0 0 {name=l191 sig_type=std_logic lab=lx1}
C {lab_pin.sym} 20 1600 0 0 {name=l192 sig_type=std_logic lab=vdd}
T {latch input 1 um: small kick into the preamp} 40 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 1600 0 0 {name=M46 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 1570 0 0 {name=l193 sig_type=std_logic lab=ls}
C {lab_pin.sym} 300 1600 0 0 {name=l194 sig_type=std_logic lab=la}
C {lab_pin.sym} 340 1630 0 0 {name=l195 sig_type=std_logic lab=lx2}
C {lab_pin.sym} 340 1600 0 0 {name=l196 sig_type=std_logic lab=vdd}
T {latch input 1 um: small kick into the preamp} 360 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 1600 0 0 {name=M47 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 1570 0 0 {name=l197 sig_type=std_logic lab=lx1}
C {lab_pin.sym} 620 1600 0 0 {name=l198 sig_type=std_logic lab=lon}
C {lab_pin.sym} 660 1630 0 0 {name=l199 sig_type=std_logic lab=lop}
C {lab_pin.sym} 660 1600 0 0 {name=l200 sig_type=std_logic lab=vdd}
T {cross-coupled 2 um} 680 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 1600 0 0 {name=M48 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 1570 0 0 {name=l201 sig_type=std_logic lab=lx2}
C {lab_pin.sym} 940 1600 0 0 {name=l202 sig_type=std_logic lab=lop}
C {lab_pin.sym} 980 1630 0 0 {name=l203 sig_type=std_logic lab=lon}
C {lab_pin.sym} 980 1600 0 0 {name=l204 sig_type=std_logic lab=vdd}
T {cross-coupled 2 um} 1000 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 1600 0 0 {name=M49 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 1570 0 0 {name=l205 sig_type=std_logic lab=lop}
C {lab_pin.sym} 1260 1600 0 0 {name=l206 sig_type=std_logic lab=lon}
C {lab_pin.sym} 1300 1630 0 0 {name=l207 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 1600 0 0 {name=l208 sig_type=std_logic lab=vss}
T {cross-coupled 1 um} 1320 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1600 0 0 {name=M50 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1570 0 0 {name=l209 sig_type=std_logic lab=lon}
C {lab_pin.sym} 1580 1600 0 0 {name=l210 sig_type=std_logic lab=lop}
C {lab_pin.sym} 1620 1630 0 0 {name=l211 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 1600 0 0 {name=l212 sig_type=std_logic lab=vss}
T {cross-coupled 1 um} 1640 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1800 0 0 {name=M51 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1770 0 0 {name=l213 sig_type=std_logic lab=lop}
C {lab_pin.sym} -20 1800 0 0 {name=l214 sig_type=std_logic lab=refb}
C {lab_pin.sym} 20 1830 0 0 {name=l215 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1800 0 0 {name=l216 sig_type=std_logic lab=vss}
T {reset, min} 40 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 1800 0 0 {name=M52 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 1770 0 0 {name=l217 sig_type=std_logic lab=lon}
C {lab_pin.sym} 300 1800 0 0 {name=l218 sig_type=std_logic lab=refb}
C {lab_pin.sym} 340 1830 0 0 {name=l219 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 1800 0 0 {name=l220 sig_type=std_logic lab=vss}
T {reset, min} 360 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 1800 0 0 {name=M53 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 1770 0 0 {name=l221 sig_type=std_logic lab=lx1}
C {lab_pin.sym} 620 1800 0 0 {name=l222 sig_type=std_logic lab=refb}
C {lab_pin.sym} 660 1830 0 0 {name=l223 sig_type=std_logic lab=vss}
C {lab_pin.sym} 660 1800 0 0 {name=l224 sig_type=std_logic lab=vss}
T {reset, min} 680 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 1800 0 0 {name=M54 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 1770 0 0 {name=l225 sig_type=std_logic lab=lx2}
C {lab_pin.sym} 940 1800 0 0 {name=l226 sig_type=std_logic lab=refb}
C {lab_pin.sym} 980 1830 0 0 {name=l227 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 1800 0 0 {name=l228 sig_type=std_logic lab=vss}
T {reset, min} 1000 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 1800 0 0 {name=M55 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 1770 0 0 {name=l229 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1260 1800 0 0 {name=l230 sig_type=std_logic lab=lop}
C {lab_pin.sym} 1300 1830 0 0 {name=l231 sig_type=std_logic lab=lsb}
C {lab_pin.sym} 1300 1800 0 0 {name=l232 sig_type=std_logic lab=vdd}
T {min: equal loads on both latch outputs} 1320 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1800 0 0 {name=M56 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1770 0 0 {name=l233 sig_type=std_logic lab=lsb}
C {lab_pin.sym} 1580 1800 0 0 {name=l234 sig_type=std_logic lab=lop}
C {lab_pin.sym} 1620 1830 0 0 {name=l235 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 1800 0 0 {name=l236 sig_type=std_logic lab=vss}
T {min: equal loads on both latch outputs} 1640 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2000 0 0 {name=M57 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1970 0 0 {name=l237 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 2000 0 0 {name=l238 sig_type=std_logic lab=lon}
C {lab_pin.sym} 20 2030 0 0 {name=l239 sig_type=std_logic lab=lrb}
C {lab_pin.sym} 20 2000 0 0 {name=l240 sig_type=std_logic lab=vdd}
T {min: equal loads on both latch outputs} 40 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 2000 0 0 {name=M58 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 1970 0 0 {name=l241 sig_type=std_logic lab=lrb}
C {lab_pin.sym} 300 2000 0 0 {name=l242 sig_type=std_logic lab=lon}
C {lab_pin.sym} 340 2030 0 0 {name=l243 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 2000 0 0 {name=l244 sig_type=std_logic lab=vss}
T {min: equal loads on both latch outputs} 360 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 2000 0 0 {name=M59 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 1970 0 0 {name=l245 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 2000 0 0 {name=l246 sig_type=std_logic lab=lsb}
C {lab_pin.sym} 660 2030 0 0 {name=l247 sig_type=std_logic lab=lq}
C {lab_pin.sym} 660 2000 0 0 {name=l248 sig_type=std_logic lab=vdd}
T {set-reset latch, min: holds while the latch resets} 680 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 2000 0 0 {name=M60 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 1970 0 0 {name=l249 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 940 2000 0 0 {name=l250 sig_type=std_logic lab=lqb}
C {lab_pin.sym} 980 2030 0 0 {name=l251 sig_type=std_logic lab=lq}
C {lab_pin.sym} 980 2000 0 0 {name=l252 sig_type=std_logic lab=vdd}
T {set-reset latch, min: holds while the latch resets} 1000 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 2000 0 0 {name=M61 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 1970 0 0 {name=l253 sig_type=std_logic lab=lq}
C {lab_pin.sym} 1260 2000 0 0 {name=l254 sig_type=std_logic lab=lsb}
C {lab_pin.sym} 1300 2030 0 0 {name=l255 sig_type=std_logic lab=lq_1}
C {lab_pin.sym} 1300 2000 0 0 {name=l256 sig_type=std_logic lab=vss}
T {set-reset latch, min: holds while the latch resets} 1320 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 2000 0 0 {name=M62 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1970 0 0 {name=l257 sig_type=std_logic lab=lq_1}
C {lab_pin.sym} 1580 2000 0 0 {name=l258 sig_type=std_logic lab=lqb}
C {lab_pin.sym} 1620 2030 0 0 {name=l259 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 2000 0 0 {name=l260 sig_type=std_logic lab=vss}
T {set-reset latch, min: holds while the latch resets} 1640 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2200 0 0 {name=M63 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2170 0 0 {name=l261 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 2200 0 0 {name=l262 sig_type=std_logic lab=lrb}
C {lab_pin.sym} 20 2230 0 0 {name=l263 sig_type=std_logic lab=lqb}
C {lab_pin.sym} 20 2200 0 0 {name=l264 sig_type=std_logic lab=vdd}
T {set-reset latch, min} 40 2240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 2200 0 0 {name=M64 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 2170 0 0 {name=l265 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 300 2200 0 0 {name=l266 sig_type=std_logic lab=lq}
C {lab_pin.sym} 340 2230 0 0 {name=l267 sig_type=std_logic lab=lqb}
C {lab_pin.sym} 340 2200 0 0 {name=l268 sig_type=std_logic lab=vdd}
T {set-reset latch, min} 360 2240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 2200 0 0 {name=M65 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 2170 0 0 {name=l269 sig_type=std_logic lab=lqb}
C {lab_pin.sym} 620 2200 0 0 {name=l270 sig_type=std_logic lab=lrb}
C {lab_pin.sym} 660 2230 0 0 {name=l271 sig_type=std_logic lab=lqb_1}
C {lab_pin.sym} 660 2200 0 0 {name=l272 sig_type=std_logic lab=vss}
T {set-reset latch, min} 680 2240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 2200 0 0 {name=M66 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 2170 0 0 {name=l273 sig_type=std_logic lab=lqb_1}
C {lab_pin.sym} 940 2200 0 0 {name=l274 sig_type=std_logic lab=lq}
C {lab_pin.sym} 980 2230 0 0 {name=l275 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 2200 0 0 {name=l276 sig_type=std_logic lab=vss}
T {set-reset latch, min} 1000 2240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 2200 0 0 {name=M67 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 2170 0 0 {name=l277 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1260 2200 0 0 {name=l278 sig_type=std_logic lab=lqb}
C {lab_pin.sym} 1300 2230 0 0 {name=l279 sig_type=std_logic lab=vc_low}
C {lab_pin.sym} 1300 2200 0 0 {name=l280 sig_type=std_logic lab=vdd}
T {min: drives a synchroniser input} 1320 2240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 2200 0 0 {name=M68 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 2170 0 0 {name=l281 sig_type=std_logic lab=vc_low}
C {lab_pin.sym} 1580 2200 0 0 {name=l282 sig_type=std_logic lab=lqb}
C {lab_pin.sym} 1620 2230 0 0 {name=l283 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 2200 0 0 {name=l284 sig_type=std_logic lab=vss}
T {min: drives a synchroniser input} 1640 2240 0 0 0.2 0.2 {}
C {capa.sym} 0 2400 0 0 {name=Cw1 value=2f m=1}
C {lab_pin.sym} 0 2370 0 0 {name=l285 sig_type=std_logic lab=clk}
C {lab_pin.sym} 0 2430 0 0 {name=l286 sig_type=std_logic lab=vss}
C {capa.sym} 320 2400 0 0 {name=Cw2 value=2f m=1}
C {lab_pin.sym} 320 2370 0 0 {name=l287 sig_type=std_logic lab=ha}
C {lab_pin.sym} 320 2430 0 0 {name=l288 sig_type=std_logic lab=vss}
C {capa.sym} 640 2400 0 0 {name=Cw3 value=2f m=1}
C {lab_pin.sym} 640 2370 0 0 {name=l289 sig_type=std_logic lab=hb}
C {lab_pin.sym} 640 2430 0 0 {name=l290 sig_type=std_logic lab=vss}
C {capa.sym} 960 2400 0 0 {name=Cw4 value=2f m=1}
C {lab_pin.sym} 960 2370 0 0 {name=l291 sig_type=std_logic lab=hca}
C {lab_pin.sym} 960 2430 0 0 {name=l292 sig_type=std_logic lab=vss}
C {capa.sym} 1280 2400 0 0 {name=Cw5 value=2f m=1}
C {lab_pin.sym} 1280 2370 0 0 {name=l293 sig_type=std_logic lab=hcb}
C {lab_pin.sym} 1280 2430 0 0 {name=l294 sig_type=std_logic lab=vss}
C {capa.sym} 1600 2400 0 0 {name=Cw6 value=2f m=1}
C {lab_pin.sym} 1600 2370 0 0 {name=l295 sig_type=std_logic lab=hon}
C {lab_pin.sym} 1600 2430 0 0 {name=l296 sig_type=std_logic lab=vss}
C {capa.sym} 0 2600 0 0 {name=Cw7 value=2f m=1}
C {lab_pin.sym} 0 2570 0 0 {name=l297 sig_type=std_logic lab=hop}
C {lab_pin.sym} 0 2630 0 0 {name=l298 sig_type=std_logic lab=vss}
C {capa.sym} 320 2600 0 0 {name=Cw8 value=2f m=1}
C {lab_pin.sym} 320 2570 0 0 {name=l299 sig_type=std_logic lab=hq}
C {lab_pin.sym} 320 2630 0 0 {name=l300 sig_type=std_logic lab=vss}
C {capa.sym} 640 2600 0 0 {name=Cw9 value=2f m=1}
C {lab_pin.sym} 640 2570 0 0 {name=l301 sig_type=std_logic lab=hq_1}
C {lab_pin.sym} 640 2630 0 0 {name=l302 sig_type=std_logic lab=vss}
C {capa.sym} 960 2600 0 0 {name=Cw10 value=2f m=1}
C {lab_pin.sym} 960 2570 0 0 {name=l303 sig_type=std_logic lab=hqb}
C {lab_pin.sym} 960 2630 0 0 {name=l304 sig_type=std_logic lab=vss}
C {capa.sym} 1280 2600 0 0 {name=Cw11 value=2f m=1}
C {lab_pin.sym} 1280 2570 0 0 {name=l305 sig_type=std_logic lab=hqb_1}
C {lab_pin.sym} 1280 2630 0 0 {name=l306 sig_type=std_logic lab=vss}
C {capa.sym} 1600 2600 0 0 {name=Cw12 value=2f m=1}
C {lab_pin.sym} 1600 2570 0 0 {name=l307 sig_type=std_logic lab=hrb}
C {lab_pin.sym} 1600 2630 0 0 {name=l308 sig_type=std_logic lab=vss}
C {capa.sym} 0 2800 0 0 {name=Cw13 value=2f m=1}
C {lab_pin.sym} 0 2770 0 0 {name=l309 sig_type=std_logic lab=hs}
C {lab_pin.sym} 0 2830 0 0 {name=l310 sig_type=std_logic lab=vss}
C {capa.sym} 320 2800 0 0 {name=Cw14 value=2f m=1}
C {lab_pin.sym} 320 2770 0 0 {name=l311 sig_type=std_logic lab=hsb}
C {lab_pin.sym} 320 2830 0 0 {name=l312 sig_type=std_logic lab=vss}
C {capa.sym} 640 2800 0 0 {name=Cw15 value=2f m=1}
C {lab_pin.sym} 640 2770 0 0 {name=l313 sig_type=std_logic lab=ht}
C {lab_pin.sym} 640 2830 0 0 {name=l314 sig_type=std_logic lab=vss}
C {capa.sym} 960 2800 0 0 {name=Cw16 value=2f m=1}
C {lab_pin.sym} 960 2770 0 0 {name=l315 sig_type=std_logic lab=hx1}
C {lab_pin.sym} 960 2830 0 0 {name=l316 sig_type=std_logic lab=vss}
C {capa.sym} 1280 2800 0 0 {name=Cw17 value=2f m=1}
C {lab_pin.sym} 1280 2770 0 0 {name=l317 sig_type=std_logic lab=hx2}
C {lab_pin.sym} 1280 2830 0 0 {name=l318 sig_type=std_logic lab=vss}
C {capa.sym} 1600 2800 0 0 {name=Cw18 value=2f m=1}
C {lab_pin.sym} 1600 2770 0 0 {name=l319 sig_type=std_logic lab=la}
C {lab_pin.sym} 1600 2830 0 0 {name=l320 sig_type=std_logic lab=vss}
C {capa.sym} 0 3000 0 0 {name=Cw19 value=2f m=1}
C {lab_pin.sym} 0 2970 0 0 {name=l321 sig_type=std_logic lab=lb}
C {lab_pin.sym} 0 3030 0 0 {name=l322 sig_type=std_logic lab=vss}
C {capa.sym} 320 3000 0 0 {name=Cw20 value=2f m=1}
C {lab_pin.sym} 320 2970 0 0 {name=l323 sig_type=std_logic lab=lca}
C {lab_pin.sym} 320 3030 0 0 {name=l324 sig_type=std_logic lab=vss}
C {capa.sym} 640 3000 0 0 {name=Cw21 value=2f m=1}
C {lab_pin.sym} 640 2970 0 0 {name=l325 sig_type=std_logic lab=lcb}
C {lab_pin.sym} 640 3030 0 0 {name=l326 sig_type=std_logic lab=vss}
C {capa.sym} 960 3000 0 0 {name=Cw22 value=2f m=1}
C {lab_pin.sym} 960 2970 0 0 {name=l327 sig_type=std_logic lab=lon}
C {lab_pin.sym} 960 3030 0 0 {name=l328 sig_type=std_logic lab=vss}
C {capa.sym} 1280 3000 0 0 {name=Cw23 value=2f m=1}
C {lab_pin.sym} 1280 2970 0 0 {name=l329 sig_type=std_logic lab=lop}
C {lab_pin.sym} 1280 3030 0 0 {name=l330 sig_type=std_logic lab=vss}
C {capa.sym} 1600 3000 0 0 {name=Cw24 value=2f m=1}
C {lab_pin.sym} 1600 2970 0 0 {name=l331 sig_type=std_logic lab=lq}
C {lab_pin.sym} 1600 3030 0 0 {name=l332 sig_type=std_logic lab=vss}
C {capa.sym} 0 3200 0 0 {name=Cw25 value=2f m=1}
C {lab_pin.sym} 0 3170 0 0 {name=l333 sig_type=std_logic lab=lq_1}
C {lab_pin.sym} 0 3230 0 0 {name=l334 sig_type=std_logic lab=vss}
C {capa.sym} 320 3200 0 0 {name=Cw26 value=2f m=1}
C {lab_pin.sym} 320 3170 0 0 {name=l335 sig_type=std_logic lab=lqb}
C {lab_pin.sym} 320 3230 0 0 {name=l336 sig_type=std_logic lab=vss}
C {capa.sym} 640 3200 0 0 {name=Cw27 value=2f m=1}
C {lab_pin.sym} 640 3170 0 0 {name=l337 sig_type=std_logic lab=lqb_1}
C {lab_pin.sym} 640 3230 0 0 {name=l338 sig_type=std_logic lab=vss}
C {capa.sym} 960 3200 0 0 {name=Cw28 value=2f m=1}
C {lab_pin.sym} 960 3170 0 0 {name=l339 sig_type=std_logic lab=lrb}
C {lab_pin.sym} 960 3230 0 0 {name=l340 sig_type=std_logic lab=vss}
C {capa.sym} 1280 3200 0 0 {name=Cw29 value=2f m=1}
C {lab_pin.sym} 1280 3170 0 0 {name=l341 sig_type=std_logic lab=ls}
C {lab_pin.sym} 1280 3230 0 0 {name=l342 sig_type=std_logic lab=vss}
C {capa.sym} 1600 3200 0 0 {name=Cw30 value=2f m=1}
C {lab_pin.sym} 1600 3170 0 0 {name=l343 sig_type=std_logic lab=lsb}
C {lab_pin.sym} 1600 3230 0 0 {name=l344 sig_type=std_logic lab=vss}
C {capa.sym} 0 3400 0 0 {name=Cw31 value=2f m=1}
C {lab_pin.sym} 0 3370 0 0 {name=l345 sig_type=std_logic lab=lt}
C {lab_pin.sym} 0 3430 0 0 {name=l346 sig_type=std_logic lab=vss}
C {capa.sym} 320 3400 0 0 {name=Cw32 value=2f m=1}
C {lab_pin.sym} 320 3370 0 0 {name=l347 sig_type=std_logic lab=lx1}
C {lab_pin.sym} 320 3430 0 0 {name=l348 sig_type=std_logic lab=vss}
C {capa.sym} 640 3400 0 0 {name=Cw33 value=2f m=1}
C {lab_pin.sym} 640 3370 0 0 {name=l349 sig_type=std_logic lab=lx2}
C {lab_pin.sym} 640 3430 0 0 {name=l350 sig_type=std_logic lab=vss}
C {capa.sym} 960 3400 0 0 {name=Cw34 value=2f m=1}
C {lab_pin.sym} 960 3370 0 0 {name=l351 sig_type=std_logic lab=nb}
C {lab_pin.sym} 960 3430 0 0 {name=l352 sig_type=std_logic lab=vss}
C {capa.sym} 1280 3400 0 0 {name=Cw35 value=2f m=1}
C {lab_pin.sym} 1280 3370 0 0 {name=l353 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1280 3430 0 0 {name=l354 sig_type=std_logic lab=vss}
C {capa.sym} 1600 3400 0 0 {name=Cw36 value=2f m=1}
C {lab_pin.sym} 1600 3370 0 0 {name=l355 sig_type=std_logic lab=ref}
C {lab_pin.sym} 1600 3430 0 0 {name=l356 sig_type=std_logic lab=vss}
C {capa.sym} 0 3600 0 0 {name=Cw37 value=2f m=1}
C {lab_pin.sym} 0 3570 0 0 {name=l357 sig_type=std_logic lab=refb}
C {lab_pin.sym} 0 3630 0 0 {name=l358 sig_type=std_logic lab=vss}
C {capa.sym} 320 3600 0 0 {name=Cw38 value=2f m=1}
C {lab_pin.sym} 320 3570 0 0 {name=l359 sig_type=std_logic lab=vc_hi}
C {lab_pin.sym} 320 3630 0 0 {name=l360 sig_type=std_logic lab=vss}
C {capa.sym} 640 3600 0 0 {name=Cw39 value=2f m=1}
C {lab_pin.sym} 640 3570 0 0 {name=l361 sig_type=std_logic lab=vc_high}
C {lab_pin.sym} 640 3630 0 0 {name=l362 sig_type=std_logic lab=vss}
C {capa.sym} 960 3600 0 0 {name=Cw40 value=2f m=1}
C {lab_pin.sym} 960 3570 0 0 {name=l363 sig_type=std_logic lab=vc_lo}
C {lab_pin.sym} 960 3630 0 0 {name=l364 sig_type=std_logic lab=vss}
C {capa.sym} 1280 3600 0 0 {name=Cw41 value=2f m=1}
C {lab_pin.sym} 1280 3570 0 0 {name=l365 sig_type=std_logic lab=vc_low}
C {lab_pin.sym} 1280 3630 0 0 {name=l366 sig_type=std_logic lab=vss}
C {capa.sym} 1600 3600 0 0 {name=Cw42 value=2f m=1}
C {lab_pin.sym} 1600 3570 0 0 {name=l367 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 1600 3630 0 0 {name=l368 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 3800 0 0 {name=R5 W=0.35 L=73 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 3770 0 0 {name=l369 sig_type=std_logic lab=thi}
C {lab_pin.sym} 0 3830 0 0 {name=l370 sig_type=std_logic lab=vc_hi}
C {lab_pin.sym} -20 3800 0 0 {name=l371 sig_type=std_logic lab=vss}
T {74k high_po: 1/16 of vdd - vc_hi, threshold 0.017 vdd above vc_hi, beyond the pair's offset} 40 3840 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 320 3800 0 0 {name=R6 W=0.35 L=1111 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 320 3770 0 0 {name=l372 sig_type=std_logic lab=ths}
C {lab_pin.sym} 320 3830 0 0 {name=l373 sig_type=std_logic lab=thi}
C {lab_pin.sym} 300 3800 0 0 {name=l374 sig_type=std_logic lab=vss}
T {15 x r5 (1.1 M, 389 um2): 0.42 ua, 1.6 mv on the tap; r6b adds to it while vc_high is set} 360 3840 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 640 3800 0 0 {name=R7 W=0.35 L=73 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 640 3770 0 0 {name=l375 sig_type=std_logic lab=vc_lo}
C {lab_pin.sym} 640 3830 0 0 {name=l376 sig_type=std_logic lab=tlo}
C {lab_pin.sym} 620 3800 0 0 {name=l377 sig_type=std_logic lab=vss}
T {74k high_po: 1/13 of vc_lo, threshold 0.017 vdd below vc_lo} 680 3840 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 960 3800 0 0 {name=R8 W=0.35 L=888 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 960 3770 0 0 {name=l378 sig_type=std_logic lab=tlo}
C {lab_pin.sym} 960 3830 0 0 {name=l379 sig_type=std_logic lab=tls}
C {lab_pin.sym} 940 3800 0 0 {name=l380 sig_type=std_logic lab=vss}
T {12 x r7 (884k, 311 um2); r8b adds to it while vc_low is set} 1000 3840 0 0 0.2 0.2 {}
C {capa.sym} 1280 3800 0 0 {name=Cw43 value=2f m=1}
C {lab_pin.sym} 1280 3770 0 0 {name=l381 sig_type=std_logic lab=thi}
C {lab_pin.sym} 1280 3830 0 0 {name=l382 sig_type=std_logic lab=vss}
C {capa.sym} 1600 3800 0 0 {name=Cw44 value=2f m=1}
C {lab_pin.sym} 1600 3770 0 0 {name=l383 sig_type=std_logic lab=tlo}
C {lab_pin.sym} 1600 3830 0 0 {name=l384 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 4000 0 0 {name=R8B W=0.35 L=80 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 3970 0 0 {name=l385 sig_type=std_logic lab=tls}
C {lab_pin.sym} 0 4030 0 0 {name=l386 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 4000 0 0 {name=l387 sig_type=std_logic lab=vss}
T {80k high_po, shorted by m69 while vc_low is clear: set at 0.017 vdd below vc_lo, released 0.0014 vdd (2.5 mv) nearer; a resistor ratio, so ratiometric at every corner, above the 0.8 mv a decision carries under trap and well inside the 20 mv margin} 40 4040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 4000 0 0 {name=M69 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 3970 0 0 {name=l388 sig_type=std_logic lab=tls}
C {lab_pin.sym} 300 4000 0 0 {name=l389 sig_type=std_logic lab=lqb}
C {lab_pin.sym} 340 4030 0 0 {name=l390 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 4000 0 0 {name=l391 sig_type=std_logic lab=vss}
T {hysteresis switch, 0.42/0.5: about 3k on (0.1 mv on the set threshold), L = 0.5 keeps its off leakage at ff_hot off the 30 mv across r8b} 360 4040 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 640 4000 0 0 {name=R6B W=0.35 L=96 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 640 3970 0 0 {name=l392 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 640 4030 0 0 {name=l393 sig_type=std_logic lab=ths}
C {lab_pin.sym} 620 4000 0 0 {name=l394 sig_type=std_logic lab=vss}
T {96k high_po, shorted by m70 while vc_high is clear: set at 0.017 vdd above vc_hi, released 0.0014 vdd (2.5 mv) nearer, as r8b} 680 4040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 4000 0 0 {name=M70 W=0.42 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 3970 0 0 {name=l395 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 940 4000 0 0 {name=l396 sig_type=std_logic lab=hq}
C {lab_pin.sym} 980 4030 0 0 {name=l397 sig_type=std_logic lab=ths}
C {lab_pin.sym} 980 4000 0 0 {name=l398 sig_type=std_logic lab=vdd}
T {hysteresis switch, 0.42/0.5: about 8k on (0.2 mv on the set threshold), leakage kept low as m69} 1000 4040 0 0 0.2 0.2 {}
C {capa.sym} 1280 4000 0 0 {name=Cw45 value=2f m=1}
C {lab_pin.sym} 1280 3970 0 0 {name=l399 sig_type=std_logic lab=tls}
C {lab_pin.sym} 1280 4030 0 0 {name=l400 sig_type=std_logic lab=vss}
C {capa.sym} 1600 4000 0 0 {name=Cw46 value=2f m=1}
C {lab_pin.sym} 1600 3970 0 0 {name=l401 sig_type=std_logic lab=ths}
C {lab_pin.sym} 1600 4030 0 0 {name=l402 sig_type=std_logic lab=vss}
