v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=vf}
C {ipin.sym} -400 60 0 0 {name=p2 lab=vfr}
C {ipin.sym} -400 120 0 0 {name=p3 lab=kp1}
C {ipin.sym} -400 180 0 0 {name=p4 lab=kp0}
C {ipin.sym} -400 240 0 0 {name=p5 lab=kd1}
C {ipin.sym} -400 300 0 0 {name=p6 lab=kd0}
C {ipin.sym} -400 360 0 0 {name=p7 lab=icopy}
C {opin.sym} -400 420 0 0 {name=p8 lab=vpd}
C {iopin.sym} -400 480 0 0 {name=p9 lab=vdd}
C {iopin.sym} -400 540 0 0 {name=p10 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MB0 W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=pb}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=icopy}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vss}
T {I_CP/4 into the pfet diode} 60 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 0 0 0 {name=MB1 W=1 L=1 nf=1 mult=4 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -30 0 0 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 480 0 0 0 {name=l6 sig_type=std_logic lab=pb}
C {lab_pin.sym} 520 30 0 0 {name=l7 sig_type=std_logic lab=pb}
C {lab_pin.sym} 520 0 0 0 {name=l8 sig_type=std_logic lab=vdd}
T {four 1/1 units, the tail unit is one of them} 560 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=MIkp0n W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l9 sig_type=std_logic lab=kp0b}
C {lab_pin.sym} 980 0 0 0 {name=l10 sig_type=std_logic lab=kp0}
C {lab_pin.sym} 1020 30 0 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 0 0 0 {name=l12 sig_type=std_logic lab=vss}
T {code select} 1060 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=MIkp0p W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1480 0 0 0 {name=l14 sig_type=std_logic lab=kp0}
C {lab_pin.sym} 1520 30 0 0 {name=l15 sig_type=std_logic lab=kp0b}
C {lab_pin.sym} 1520 0 0 0 {name=l16 sig_type=std_logic lab=vdd}
T {code select} 1560 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=MIkp1n W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 0 {name=l17 sig_type=std_logic lab=kp1b}
C {lab_pin.sym} 1980 0 0 0 {name=l18 sig_type=std_logic lab=kp1}
C {lab_pin.sym} 2020 30 0 0 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 0 0 0 {name=l20 sig_type=std_logic lab=vss}
T {code select} 2060 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 0 0 0 {name=MIkp1p W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 -30 0 0 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2480 0 0 0 {name=l22 sig_type=std_logic lab=kp1}
C {lab_pin.sym} 2520 30 0 0 {name=l23 sig_type=std_logic lab=kp1b}
C {lab_pin.sym} 2520 0 0 0 {name=l24 sig_type=std_logic lab=vdd}
T {code select} 2560 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 0 0 0 {name=MIkd0n W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 -30 0 0 {name=l25 sig_type=std_logic lab=kd0b}
C {lab_pin.sym} 2980 0 0 0 {name=l26 sig_type=std_logic lab=kd0}
C {lab_pin.sym} 3020 30 0 0 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3020 0 0 0 {name=l28 sig_type=std_logic lab=vss}
T {code select} 3060 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3500 0 0 0 {name=MIkd0p W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3520 -30 0 0 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3480 0 0 0 {name=l30 sig_type=std_logic lab=kd0}
C {lab_pin.sym} 3520 30 0 0 {name=l31 sig_type=std_logic lab=kd0b}
C {lab_pin.sym} 3520 0 0 0 {name=l32 sig_type=std_logic lab=vdd}
T {code select} 3560 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MIkd1n W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l33 sig_type=std_logic lab=kd1b}
C {lab_pin.sym} -20 300 0 0 {name=l34 sig_type=std_logic lab=kd1}
C {lab_pin.sym} 20 330 0 0 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 300 0 0 {name=l36 sig_type=std_logic lab=vss}
T {code select} 60 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 300 0 0 {name=MIkd1p W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 270 0 0 {name=l37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 480 300 0 0 {name=l38 sig_type=std_logic lab=kd1}
C {lab_pin.sym} 520 330 0 0 {name=l39 sig_type=std_logic lab=kd1b}
C {lab_pin.sym} 520 300 0 0 {name=l40 sig_type=std_logic lab=vdd}
T {code select} 560 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 300 0 0 {name=MTp3a W=1 L=1 nf=1 mult=3 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 270 0 0 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 300 0 0 {name=l42 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1020 330 0 0 {name=l43 sig_type=std_logic lab=sp3a}
C {lab_pin.sym} 1020 300 0 0 {name=l44 sig_type=std_logic lab=vdd}
T {split tail, 3 units} 1060 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 300 0 0 {name=MTp3b W=1 L=1 nf=1 mult=3 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 270 0 0 {name=l45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1480 300 0 0 {name=l46 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1520 330 0 0 {name=l47 sig_type=std_logic lab=sp3b}
C {lab_pin.sym} 1520 300 0 0 {name=l48 sig_type=std_logic lab=vdd}
T {split tail, 3 units} 1560 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 300 0 0 {name=MIp3a W=2 L=1 nf=1 mult=3 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 270 0 0 {name=l49 sig_type=std_logic lab=sp3a}
C {lab_pin.sym} 1980 300 0 0 {name=l50 sig_type=std_logic lab=vf}
C {lab_pin.sym} 2020 330 0 0 {name=l51 sig_type=std_logic lab=vpdn}
C {lab_pin.sym} 2020 300 0 0 {name=l52 sig_type=std_logic lab=sp3a}
T {lvt pair, body tied: input near 0.85 V} 2060 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2500 300 0 0 {name=MIp3b W=2 L=1 nf=1 mult=3 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2520 270 0 0 {name=l53 sig_type=std_logic lab=sp3b}
C {lab_pin.sym} 2480 300 0 0 {name=l54 sig_type=std_logic lab=vfr}
C {lab_pin.sym} 2520 330 0 0 {name=l55 sig_type=std_logic lab=vpd}
C {lab_pin.sym} 2520 300 0 0 {name=l56 sig_type=std_logic lab=sp3b}
T {vfr side drives vpd} 2560 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3000 300 0 0 {name=RSp3 W=0.35 L=39.83 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3000 270 0 0 {name=l57 sig_type=std_logic lab=sp3a}
C {lab_pin.sym} 3000 330 0 0 {name=l58 sig_type=std_logic lab=sp3b}
C {lab_pin.sym} 2980 300 0 0 {name=l59 sig_type=std_logic lab=vss}
T {40.6 k: 3 units of 122 k; high_po of the old xhigh_po value, so gain (R_L over R_S) and clipping stay} 3060 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 300 0 0 {name=MXp2e W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3520 270 0 0 {name=l60 sig_type=std_logic lab=vf}
C {lab_pin.sym} 3480 300 0 0 {name=l61 sig_type=std_logic lab=kp0}
C {lab_pin.sym} 3520 330 0 0 {name=l62 sig_type=std_logic lab=xp2}
C {lab_pin.sym} 3520 300 0 0 {name=l63 sig_type=std_logic lab=vss}
T {input when the code bit is set} 3560 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MXp2d W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l64 sig_type=std_logic lab=vfr}
C {lab_pin.sym} -20 600 0 0 {name=l65 sig_type=std_logic lab=kp0b}
C {lab_pin.sym} 20 630 0 0 {name=l66 sig_type=std_logic lab=xp2}
C {lab_pin.sym} 20 600 0 0 {name=l67 sig_type=std_logic lab=vss}
T {unit balanced, current kept} 60 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 600 0 0 {name=MTp2a W=1 L=1 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 570 0 0 {name=l68 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 480 600 0 0 {name=l69 sig_type=std_logic lab=pb}
C {lab_pin.sym} 520 630 0 0 {name=l70 sig_type=std_logic lab=sp2a}
C {lab_pin.sym} 520 600 0 0 {name=l71 sig_type=std_logic lab=vdd}
T {split tail, 2 units} 560 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 600 0 0 {name=MTp2b W=1 L=1 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 570 0 0 {name=l72 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 600 0 0 {name=l73 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1020 630 0 0 {name=l74 sig_type=std_logic lab=sp2b}
C {lab_pin.sym} 1020 600 0 0 {name=l75 sig_type=std_logic lab=vdd}
T {split tail, 2 units} 1060 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 600 0 0 {name=MIp2a W=2 L=1 nf=1 mult=2 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 570 0 0 {name=l76 sig_type=std_logic lab=sp2a}
C {lab_pin.sym} 1480 600 0 0 {name=l77 sig_type=std_logic lab=xp2}
C {lab_pin.sym} 1520 630 0 0 {name=l78 sig_type=std_logic lab=vpdn}
C {lab_pin.sym} 1520 600 0 0 {name=l79 sig_type=std_logic lab=sp2a}
T {lvt pair, body tied: input near 0.85 V} 1560 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 600 0 0 {name=MIp2b W=2 L=1 nf=1 mult=2 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 570 0 0 {name=l80 sig_type=std_logic lab=sp2b}
C {lab_pin.sym} 1980 600 0 0 {name=l81 sig_type=std_logic lab=vfr}
C {lab_pin.sym} 2020 630 0 0 {name=l82 sig_type=std_logic lab=vpd}
C {lab_pin.sym} 2020 600 0 0 {name=l83 sig_type=std_logic lab=sp2b}
T {vfr side drives vpd} 2060 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2500 600 0 0 {name=RSp2 W=0.35 L=60.26 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2500 570 0 0 {name=l84 sig_type=std_logic lab=sp2a}
C {lab_pin.sym} 2500 630 0 0 {name=l85 sig_type=std_logic lab=sp2b}
C {lab_pin.sym} 2480 600 0 0 {name=l86 sig_type=std_logic lab=vss}
T {60.9 k: 2 units, high_po as R_L} 2560 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 600 0 0 {name=MXp4e W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 570 0 0 {name=l87 sig_type=std_logic lab=vf}
C {lab_pin.sym} 2980 600 0 0 {name=l88 sig_type=std_logic lab=kp1}
C {lab_pin.sym} 3020 630 0 0 {name=l89 sig_type=std_logic lab=xp4}
C {lab_pin.sym} 3020 600 0 0 {name=l90 sig_type=std_logic lab=vss}
T {input when the code bit is set} 3060 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 600 0 0 {name=MXp4d W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3520 570 0 0 {name=l91 sig_type=std_logic lab=vfr}
C {lab_pin.sym} 3480 600 0 0 {name=l92 sig_type=std_logic lab=kp1b}
C {lab_pin.sym} 3520 630 0 0 {name=l93 sig_type=std_logic lab=xp4}
C {lab_pin.sym} 3520 600 0 0 {name=l94 sig_type=std_logic lab=vss}
T {unit balanced, current kept} 3560 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 900 0 0 {name=MTp4a W=1 L=1 nf=1 mult=4 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 870 0 0 {name=l95 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 900 0 0 {name=l96 sig_type=std_logic lab=pb}
C {lab_pin.sym} 20 930 0 0 {name=l97 sig_type=std_logic lab=sp4a}
C {lab_pin.sym} 20 900 0 0 {name=l98 sig_type=std_logic lab=vdd}
T {split tail, 4 units} 60 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 900 0 0 {name=MTp4b W=1 L=1 nf=1 mult=4 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 870 0 0 {name=l99 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 480 900 0 0 {name=l100 sig_type=std_logic lab=pb}
C {lab_pin.sym} 520 930 0 0 {name=l101 sig_type=std_logic lab=sp4b}
C {lab_pin.sym} 520 900 0 0 {name=l102 sig_type=std_logic lab=vdd}
T {split tail, 4 units} 560 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 900 0 0 {name=MIp4a W=2 L=1 nf=1 mult=4 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 870 0 0 {name=l103 sig_type=std_logic lab=sp4a}
C {lab_pin.sym} 980 900 0 0 {name=l104 sig_type=std_logic lab=xp4}
C {lab_pin.sym} 1020 930 0 0 {name=l105 sig_type=std_logic lab=vpdn}
C {lab_pin.sym} 1020 900 0 0 {name=l106 sig_type=std_logic lab=sp4a}
T {lvt pair, body tied: input near 0.85 V} 1060 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 900 0 0 {name=MIp4b W=2 L=1 nf=1 mult=4 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 870 0 0 {name=l107 sig_type=std_logic lab=sp4b}
C {lab_pin.sym} 1480 900 0 0 {name=l108 sig_type=std_logic lab=vfr}
C {lab_pin.sym} 1520 930 0 0 {name=l109 sig_type=std_logic lab=vpd}
C {lab_pin.sym} 1520 900 0 0 {name=l110 sig_type=std_logic lab=sp4b}
T {vfr side drives vpd} 1560 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 900 0 0 {name=RSp4 W=0.35 L=29.67 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 870 0 0 {name=l111 sig_type=std_logic lab=sp4a}
C {lab_pin.sym} 2000 930 0 0 {name=l112 sig_type=std_logic lab=sp4b}
C {lab_pin.sym} 1980 900 0 0 {name=l113 sig_type=std_logic lab=vss}
T {30.5 k: 4 units, high_po as R_L} 2060 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2500 900 0 0 {name=CD model=cap_mim_m3_1 W=15.5 L=15.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 2500 870 0 0 {name=l114 sig_type=std_logic lab=vf}
C {lab_pin.sym} 2500 930 0 0 {name=l115 sig_type=std_logic lab=vd}
T {0.5 pF} 2560 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3000 900 0 0 {name=RD W=1 L=47.85 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3000 870 0 0 {name=l116 sig_type=std_logic lab=vd}
C {lab_pin.sym} 3000 930 0 0 {name=l117 sig_type=std_logic lab=vfr}
C {lab_pin.sym} 2980 900 0 0 {name=l118 sig_type=std_logic lab=vss}
T {15.9 k: tau_D about 10 ns with the follower outputs; high_po, since vd has no other dc path and xhigh_po's voltage term turns negative far out, which gave the operating point a false root} 3060 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3500 900 0 0 {name=MTd3a W=1 L=1 nf=1 mult=6 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3520 870 0 0 {name=l119 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3480 900 0 0 {name=l120 sig_type=std_logic lab=pb}
C {lab_pin.sym} 3520 930 0 0 {name=l121 sig_type=std_logic lab=sd3a}
C {lab_pin.sym} 3520 900 0 0 {name=l122 sig_type=std_logic lab=vdd}
T {split tail, 6 units} 3560 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=MTd3b W=1 L=1 nf=1 mult=6 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l123 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 1200 0 0 {name=l124 sig_type=std_logic lab=pb}
C {lab_pin.sym} 20 1230 0 0 {name=l125 sig_type=std_logic lab=sd3b}
C {lab_pin.sym} 20 1200 0 0 {name=l126 sig_type=std_logic lab=vdd}
T {split tail, 6 units} 60 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 1200 0 0 {name=MId3a W=2 L=1 nf=1 mult=3 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 1170 0 0 {name=l127 sig_type=std_logic lab=sd3a}
C {lab_pin.sym} 480 1200 0 0 {name=l128 sig_type=std_logic lab=vd}
C {lab_pin.sym} 520 1230 0 0 {name=l129 sig_type=std_logic lab=vpdn}
C {lab_pin.sym} 520 1200 0 0 {name=l130 sig_type=std_logic lab=sd3a}
T {lvt pair, body tied: input near 0.85 V} 560 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 1200 0 0 {name=MId3b W=2 L=1 nf=1 mult=3 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 1170 0 0 {name=l131 sig_type=std_logic lab=sd3b}
C {lab_pin.sym} 980 1200 0 0 {name=l132 sig_type=std_logic lab=vfr}
C {lab_pin.sym} 1020 1230 0 0 {name=l133 sig_type=std_logic lab=vpd}
C {lab_pin.sym} 1020 1200 0 0 {name=l134 sig_type=std_logic lab=sd3b}
T {vfr side drives vpd} 1060 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1500 1200 0 0 {name=RSd3 W=0.35 L=10.03 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 1170 0 0 {name=l135 sig_type=std_logic lab=sd3a}
C {lab_pin.sym} 1500 1230 0 0 {name=l136 sig_type=std_logic lab=sd3b}
C {lab_pin.sym} 1480 1200 0 0 {name=l137 sig_type=std_logic lab=vss}
T {10.9 k: 3 units of 33 k, high_po as R_L} 1560 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1200 0 0 {name=MXd2e W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1170 0 0 {name=l138 sig_type=std_logic lab=vd}
C {lab_pin.sym} 1980 1200 0 0 {name=l139 sig_type=std_logic lab=kd0}
C {lab_pin.sym} 2020 1230 0 0 {name=l140 sig_type=std_logic lab=xd2}
C {lab_pin.sym} 2020 1200 0 0 {name=l141 sig_type=std_logic lab=vss}
T {input when the code bit is set} 2060 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 1200 0 0 {name=MXd2d W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 1170 0 0 {name=l142 sig_type=std_logic lab=vfr}
C {lab_pin.sym} 2480 1200 0 0 {name=l143 sig_type=std_logic lab=kd0b}
C {lab_pin.sym} 2520 1230 0 0 {name=l144 sig_type=std_logic lab=xd2}
C {lab_pin.sym} 2520 1200 0 0 {name=l145 sig_type=std_logic lab=vss}
T {unit balanced, current kept} 2560 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 1200 0 0 {name=MTd2a W=1 L=1 nf=1 mult=4 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 1170 0 0 {name=l146 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2980 1200 0 0 {name=l147 sig_type=std_logic lab=pb}
C {lab_pin.sym} 3020 1230 0 0 {name=l148 sig_type=std_logic lab=sd2a}
C {lab_pin.sym} 3020 1200 0 0 {name=l149 sig_type=std_logic lab=vdd}
T {split tail, 4 units} 3060 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3500 1200 0 0 {name=MTd2b W=1 L=1 nf=1 mult=4 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3520 1170 0 0 {name=l150 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3480 1200 0 0 {name=l151 sig_type=std_logic lab=pb}
C {lab_pin.sym} 3520 1230 0 0 {name=l152 sig_type=std_logic lab=sd2b}
C {lab_pin.sym} 3520 1200 0 0 {name=l153 sig_type=std_logic lab=vdd}
T {split tail, 4 units} 3560 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1500 0 0 {name=MId2a W=2 L=1 nf=1 mult=2 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1470 0 0 {name=l154 sig_type=std_logic lab=sd2a}
C {lab_pin.sym} -20 1500 0 0 {name=l155 sig_type=std_logic lab=xd2}
C {lab_pin.sym} 20 1530 0 0 {name=l156 sig_type=std_logic lab=vpdn}
C {lab_pin.sym} 20 1500 0 0 {name=l157 sig_type=std_logic lab=sd2a}
T {lvt pair, body tied: input near 0.85 V} 60 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 1500 0 0 {name=MId2b W=2 L=1 nf=1 mult=2 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 1470 0 0 {name=l158 sig_type=std_logic lab=sd2b}
C {lab_pin.sym} 480 1500 0 0 {name=l159 sig_type=std_logic lab=vfr}
C {lab_pin.sym} 520 1530 0 0 {name=l160 sig_type=std_logic lab=vpd}
C {lab_pin.sym} 520 1500 0 0 {name=l161 sig_type=std_logic lab=sd2b}
T {vfr side drives vpd} 560 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1000 1500 0 0 {name=RSd2 W=0.35 L=15.56 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 1470 0 0 {name=l162 sig_type=std_logic lab=sd2a}
C {lab_pin.sym} 1000 1530 0 0 {name=l163 sig_type=std_logic lab=sd2b}
C {lab_pin.sym} 980 1500 0 0 {name=l164 sig_type=std_logic lab=vss}
T {16.4 k: 2 units, high_po as R_L} 1060 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1500 0 0 {name=MXd4e W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 1470 0 0 {name=l165 sig_type=std_logic lab=vd}
C {lab_pin.sym} 1480 1500 0 0 {name=l166 sig_type=std_logic lab=kd1}
C {lab_pin.sym} 1520 1530 0 0 {name=l167 sig_type=std_logic lab=xd4}
C {lab_pin.sym} 1520 1500 0 0 {name=l168 sig_type=std_logic lab=vss}
T {input when the code bit is set} 1560 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1500 0 0 {name=MXd4d W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1470 0 0 {name=l169 sig_type=std_logic lab=vfr}
C {lab_pin.sym} 1980 1500 0 0 {name=l170 sig_type=std_logic lab=kd1b}
C {lab_pin.sym} 2020 1530 0 0 {name=l171 sig_type=std_logic lab=xd4}
C {lab_pin.sym} 2020 1500 0 0 {name=l172 sig_type=std_logic lab=vss}
T {unit balanced, current kept} 2060 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 1500 0 0 {name=MTd4a W=1 L=1 nf=1 mult=8 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 1470 0 0 {name=l173 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2480 1500 0 0 {name=l174 sig_type=std_logic lab=pb}
C {lab_pin.sym} 2520 1530 0 0 {name=l175 sig_type=std_logic lab=sd4a}
C {lab_pin.sym} 2520 1500 0 0 {name=l176 sig_type=std_logic lab=vdd}
T {split tail, 8 units} 2560 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 1500 0 0 {name=MTd4b W=1 L=1 nf=1 mult=8 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 1470 0 0 {name=l177 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2980 1500 0 0 {name=l178 sig_type=std_logic lab=pb}
C {lab_pin.sym} 3020 1530 0 0 {name=l179 sig_type=std_logic lab=sd4b}
C {lab_pin.sym} 3020 1500 0 0 {name=l180 sig_type=std_logic lab=vdd}
T {split tail, 8 units} 3060 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3500 1500 0 0 {name=MId4a W=2 L=1 nf=1 mult=4 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3520 1470 0 0 {name=l181 sig_type=std_logic lab=sd4a}
C {lab_pin.sym} 3480 1500 0 0 {name=l182 sig_type=std_logic lab=xd4}
C {lab_pin.sym} 3520 1530 0 0 {name=l183 sig_type=std_logic lab=vpdn}
C {lab_pin.sym} 3520 1500 0 0 {name=l184 sig_type=std_logic lab=sd4a}
T {lvt pair, body tied: input near 0.85 V} 3560 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1800 0 0 {name=MId4b W=2 L=1 nf=1 mult=4 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1770 0 0 {name=l185 sig_type=std_logic lab=sd4b}
C {lab_pin.sym} -20 1800 0 0 {name=l186 sig_type=std_logic lab=vfr}
C {lab_pin.sym} 20 1830 0 0 {name=l187 sig_type=std_logic lab=vpd}
C {lab_pin.sym} 20 1800 0 0 {name=l188 sig_type=std_logic lab=sd4b}
T {vfr side drives vpd} 60 1730 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 500 1800 0 0 {name=RSd4 W=0.35 L=7.32 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 500 1770 0 0 {name=l189 sig_type=std_logic lab=sd4a}
C {lab_pin.sym} 500 1830 0 0 {name=l190 sig_type=std_logic lab=sd4b}
C {lab_pin.sym} 480 1800 0 0 {name=l191 sig_type=std_logic lab=vss}
T {8.25 k: 4 units, high_po as R_L} 560 1730 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1000 1800 0 0 {name=RLp W=0.35 L=58.66 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 1770 0 0 {name=l192 sig_type=std_logic lab=vpd}
C {lab_pin.sym} 1000 1830 0 0 {name=l193 sig_type=std_logic lab=h}
C {lab_pin.sym} 980 1800 0 0 {name=l194 sig_type=std_logic lab=vss}
T {R_L 59.3 k: K_P 0.9 at kp = 1; high_po, one material with R_S, so the gain is their ratio} 1060 1730 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1500 1800 0 0 {name=RLn W=0.35 L=58.66 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 1770 0 0 {name=l195 sig_type=std_logic lab=vpdn}
C {lab_pin.sym} 1500 1830 0 0 {name=l196 sig_type=std_logic lab=h}
C {lab_pin.sym} 1480 1800 0 0 {name=l197 sig_type=std_logic lab=vss}
T {R_L 59.3 k, its midpoint h is the output common mode} 1560 1730 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1800 0 0 {name=MKp W=27 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1770 0 0 {name=l198 sig_type=std_logic lab=vpd}
C {lab_pin.sym} 1980 1800 0 0 {name=l199 sig_type=std_logic lab=ncm}
C {lab_pin.sym} 2020 1830 0 0 {name=l200 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 1800 0 0 {name=l201 sig_type=std_logic lab=vss}
T {sinks the 62 uA of the half tails} 2060 1730 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 1800 0 0 {name=MKn W=27 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 1770 0 0 {name=l202 sig_type=std_logic lab=vpdn}
C {lab_pin.sym} 2480 1800 0 0 {name=l203 sig_type=std_logic lab=ncm}
C {lab_pin.sym} 2520 1830 0 0 {name=l204 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2520 1800 0 0 {name=l205 sig_type=std_logic lab=vss}
T {sinks the 62 uA of the half tails} 2560 1730 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 3000 1800 0 0 {name=MR W=10 L=0.6 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 3020 1770 0 0 {name=l206 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2980 1800 0 0 {name=l207 sig_type=std_logic lab=h}
C {lab_pin.sym} 3020 1830 0 0 {name=l208 sig_type=std_logic lab=s}
C {lab_pin.sym} 3020 1800 0 0 {name=l209 sig_type=std_logic lab=vss}
T {replica of the filter followers: h = vcm when s = vfr} 3060 1730 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 1800 0 0 {name=MRs W=4 L=1 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3520 1770 0 0 {name=l210 sig_type=std_logic lab=s}
C {lab_pin.sym} 3480 1800 0 0 {name=l211 sig_type=std_logic lab=icopy}
C {lab_pin.sym} 3520 1830 0 0 {name=l212 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3520 1800 0 0 {name=l213 sig_type=std_logic lab=vss}
T {same I_CP/2 as the filter followers} 3560 1730 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2100 0 0 {name=MCt W=1 L=1 nf=1 mult=4 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2070 0 0 {name=l214 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 2100 0 0 {name=l215 sig_type=std_logic lab=pb}
C {lab_pin.sym} 20 2130 0 0 {name=l216 sig_type=std_logic lab=sc}
C {lab_pin.sym} 20 2100 0 0 {name=l217 sig_type=std_logic lab=vdd}
T {cmfb tail I_CP/4} 60 2030 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 2100 0 0 {name=MC1 W=4 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 2070 0 0 {name=l218 sig_type=std_logic lab=sc}
C {lab_pin.sym} 480 2100 0 0 {name=l219 sig_type=std_logic lab=s}
C {lab_pin.sym} 520 2130 0 0 {name=l220 sig_type=std_logic lab=c1}
C {lab_pin.sym} 520 2100 0 0 {name=l221 sig_type=std_logic lab=vdd}
T {cmfb pair} 560 2030 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 2100 0 0 {name=MC2 W=4 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 2070 0 0 {name=l222 sig_type=std_logic lab=sc}
C {lab_pin.sym} 980 2100 0 0 {name=l223 sig_type=std_logic lab=vfr}
C {lab_pin.sym} 1020 2130 0 0 {name=l224 sig_type=std_logic lab=ncm}
C {lab_pin.sym} 1020 2100 0 0 {name=l225 sig_type=std_logic lab=vdd}
T {cmfb pair} 1060 2030 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 2100 0 0 {name=MC3 W=3.4 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 2070 0 0 {name=l226 sig_type=std_logic lab=c1}
C {lab_pin.sym} 1480 2100 0 0 {name=l227 sig_type=std_logic lab=c1}
C {lab_pin.sym} 1520 2130 0 0 {name=l228 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 2100 0 0 {name=l229 sig_type=std_logic lab=vss}
T {3.4/2: diode at the sink gate voltage, no systematic offset} 1560 2030 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 2100 0 0 {name=MC4 W=3.4 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 2070 0 0 {name=l230 sig_type=std_logic lab=ncm}
C {lab_pin.sym} 1980 2100 0 0 {name=l231 sig_type=std_logic lab=c1}
C {lab_pin.sym} 2020 2130 0 0 {name=l232 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 2100 0 0 {name=l233 sig_type=std_logic lab=vss}
T {load} 2060 2030 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2500 2100 0 0 {name=CM model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 2500 2070 0 0 {name=l234 sig_type=std_logic lab=h}
C {lab_pin.sym} 2500 2130 0 0 {name=l235 sig_type=std_logic lab=ncm}
T {0.1 pF miller on the common mode only: h does not move with the signal} 2560 2030 0 0 0.2 0.2 {}
C {capa.sym} 0 2600 0 0 {name=Cw1 value=2f m=1}
C {lab_pin.sym} 0 2570 0 0 {name=l236 sig_type=std_logic lab=pb}
C {lab_pin.sym} 0 2630 0 0 {name=l237 sig_type=std_logic lab=vss}
C {capa.sym} 120 2600 0 0 {name=Cw2 value=2f m=1}
C {lab_pin.sym} 120 2570 0 0 {name=l238 sig_type=std_logic lab=kp0b}
C {lab_pin.sym} 120 2630 0 0 {name=l239 sig_type=std_logic lab=vss}
C {capa.sym} 240 2600 0 0 {name=Cw3 value=2f m=1}
C {lab_pin.sym} 240 2570 0 0 {name=l240 sig_type=std_logic lab=kp1b}
C {lab_pin.sym} 240 2630 0 0 {name=l241 sig_type=std_logic lab=vss}
C {capa.sym} 360 2600 0 0 {name=Cw4 value=2f m=1}
C {lab_pin.sym} 360 2570 0 0 {name=l242 sig_type=std_logic lab=kd0b}
C {lab_pin.sym} 360 2630 0 0 {name=l243 sig_type=std_logic lab=vss}
C {capa.sym} 480 2600 0 0 {name=Cw5 value=2f m=1}
C {lab_pin.sym} 480 2570 0 0 {name=l244 sig_type=std_logic lab=kd1b}
C {lab_pin.sym} 480 2630 0 0 {name=l245 sig_type=std_logic lab=vss}
C {capa.sym} 600 2600 0 0 {name=Cw6 value=2f m=1}
C {lab_pin.sym} 600 2570 0 0 {name=l246 sig_type=std_logic lab=sp3a}
C {lab_pin.sym} 600 2630 0 0 {name=l247 sig_type=std_logic lab=vss}
C {capa.sym} 720 2600 0 0 {name=Cw7 value=2f m=1}
C {lab_pin.sym} 720 2570 0 0 {name=l248 sig_type=std_logic lab=sp3b}
C {lab_pin.sym} 720 2630 0 0 {name=l249 sig_type=std_logic lab=vss}
C {capa.sym} 840 2600 0 0 {name=Cw8 value=2f m=1}
C {lab_pin.sym} 840 2570 0 0 {name=l250 sig_type=std_logic lab=vpdn}
C {lab_pin.sym} 840 2630 0 0 {name=l251 sig_type=std_logic lab=vss}
C {capa.sym} 960 2600 0 0 {name=Cw9 value=2f m=1}
C {lab_pin.sym} 960 2570 0 0 {name=l252 sig_type=std_logic lab=xp2}
C {lab_pin.sym} 960 2630 0 0 {name=l253 sig_type=std_logic lab=vss}
C {capa.sym} 1080 2600 0 0 {name=Cw10 value=2f m=1}
C {lab_pin.sym} 1080 2570 0 0 {name=l254 sig_type=std_logic lab=sp2a}
C {lab_pin.sym} 1080 2630 0 0 {name=l255 sig_type=std_logic lab=vss}
C {capa.sym} 1200 2600 0 0 {name=Cw11 value=2f m=1}
C {lab_pin.sym} 1200 2570 0 0 {name=l256 sig_type=std_logic lab=sp2b}
C {lab_pin.sym} 1200 2630 0 0 {name=l257 sig_type=std_logic lab=vss}
C {capa.sym} 1320 2600 0 0 {name=Cw12 value=2f m=1}
C {lab_pin.sym} 1320 2570 0 0 {name=l258 sig_type=std_logic lab=xp4}
C {lab_pin.sym} 1320 2630 0 0 {name=l259 sig_type=std_logic lab=vss}
C {capa.sym} 1440 2600 0 0 {name=Cw13 value=2f m=1}
C {lab_pin.sym} 1440 2570 0 0 {name=l260 sig_type=std_logic lab=sp4a}
C {lab_pin.sym} 1440 2630 0 0 {name=l261 sig_type=std_logic lab=vss}
C {capa.sym} 1560 2600 0 0 {name=Cw14 value=2f m=1}
C {lab_pin.sym} 1560 2570 0 0 {name=l262 sig_type=std_logic lab=sp4b}
C {lab_pin.sym} 1560 2630 0 0 {name=l263 sig_type=std_logic lab=vss}
C {capa.sym} 1680 2600 0 0 {name=Cw15 value=2f m=1}
C {lab_pin.sym} 1680 2570 0 0 {name=l264 sig_type=std_logic lab=vd}
C {lab_pin.sym} 1680 2630 0 0 {name=l265 sig_type=std_logic lab=vss}
C {capa.sym} 1800 2600 0 0 {name=Cw16 value=2f m=1}
C {lab_pin.sym} 1800 2570 0 0 {name=l266 sig_type=std_logic lab=sd3a}
C {lab_pin.sym} 1800 2630 0 0 {name=l267 sig_type=std_logic lab=vss}
C {capa.sym} 1920 2600 0 0 {name=Cw17 value=2f m=1}
C {lab_pin.sym} 1920 2570 0 0 {name=l268 sig_type=std_logic lab=sd3b}
C {lab_pin.sym} 1920 2630 0 0 {name=l269 sig_type=std_logic lab=vss}
C {capa.sym} 2040 2600 0 0 {name=Cw18 value=2f m=1}
C {lab_pin.sym} 2040 2570 0 0 {name=l270 sig_type=std_logic lab=xd2}
C {lab_pin.sym} 2040 2630 0 0 {name=l271 sig_type=std_logic lab=vss}
C {capa.sym} 2160 2600 0 0 {name=Cw19 value=2f m=1}
C {lab_pin.sym} 2160 2570 0 0 {name=l272 sig_type=std_logic lab=sd2a}
C {lab_pin.sym} 2160 2630 0 0 {name=l273 sig_type=std_logic lab=vss}
C {capa.sym} 2280 2600 0 0 {name=Cw20 value=2f m=1}
C {lab_pin.sym} 2280 2570 0 0 {name=l274 sig_type=std_logic lab=sd2b}
C {lab_pin.sym} 2280 2630 0 0 {name=l275 sig_type=std_logic lab=vss}
C {capa.sym} 0 2750 0 0 {name=Cw21 value=2f m=1}
C {lab_pin.sym} 0 2720 0 0 {name=l276 sig_type=std_logic lab=xd4}
C {lab_pin.sym} 0 2780 0 0 {name=l277 sig_type=std_logic lab=vss}
C {capa.sym} 120 2750 0 0 {name=Cw22 value=2f m=1}
C {lab_pin.sym} 120 2720 0 0 {name=l278 sig_type=std_logic lab=sd4a}
C {lab_pin.sym} 120 2780 0 0 {name=l279 sig_type=std_logic lab=vss}
C {capa.sym} 240 2750 0 0 {name=Cw23 value=2f m=1}
C {lab_pin.sym} 240 2720 0 0 {name=l280 sig_type=std_logic lab=sd4b}
C {lab_pin.sym} 240 2780 0 0 {name=l281 sig_type=std_logic lab=vss}
C {capa.sym} 360 2750 0 0 {name=Cw24 value=2f m=1}
C {lab_pin.sym} 360 2720 0 0 {name=l282 sig_type=std_logic lab=h}
C {lab_pin.sym} 360 2780 0 0 {name=l283 sig_type=std_logic lab=vss}
C {capa.sym} 480 2750 0 0 {name=Cw25 value=2f m=1}
C {lab_pin.sym} 480 2720 0 0 {name=l284 sig_type=std_logic lab=ncm}
C {lab_pin.sym} 480 2780 0 0 {name=l285 sig_type=std_logic lab=vss}
C {capa.sym} 600 2750 0 0 {name=Cw26 value=2f m=1}
C {lab_pin.sym} 600 2720 0 0 {name=l286 sig_type=std_logic lab=s}
C {lab_pin.sym} 600 2780 0 0 {name=l287 sig_type=std_logic lab=vss}
C {capa.sym} 720 2750 0 0 {name=Cw27 value=2f m=1}
C {lab_pin.sym} 720 2720 0 0 {name=l288 sig_type=std_logic lab=sc}
C {lab_pin.sym} 720 2780 0 0 {name=l289 sig_type=std_logic lab=vss}
C {capa.sym} 840 2750 0 0 {name=Cw28 value=2f m=1}
C {lab_pin.sym} 840 2720 0 0 {name=l290 sig_type=std_logic lab=c1}
C {lab_pin.sym} 840 2780 0 0 {name=l291 sig_type=std_logic lab=vss}
