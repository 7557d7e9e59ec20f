v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=vpd}
C {ipin.sym} -400 60 0 0 {name=p2 lab=vcm}
C {ipin.sym} -400 120 0 0 {name=p3 lab=boost_en}
C {ipin.sym} -400 180 0 0 {name=p4 lab=icopy}
C {iopin.sym} -400 240 0 0 {name=p5 lab=vctrl}
C {iopin.sym} -400 300 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 360 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MT1 W=6 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=t1}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=icopy}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vss}
T {1.5 units: 3 I_CP/8 a side} 60 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 0 0 0 {name=MT2 W=6 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -30 0 0 {name=l5 sig_type=std_logic lab=t2}
C {lab_pin.sym} 480 0 0 0 {name=l6 sig_type=std_logic lab=icopy}
C {lab_pin.sym} 520 30 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 0 0 0 {name=l8 sig_type=std_logic lab=vss}
T {1.5 units: 3 I_CP/8 a side} 560 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1000 0 0 0 {name=MG1 W=10 L=0.9 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l9 sig_type=std_logic lab=g1}
C {lab_pin.sym} 980 0 0 0 {name=l10 sig_type=std_logic lab=vpd}
C {lab_pin.sym} 1020 30 0 0 {name=l11 sig_type=std_logic lab=t1}
C {lab_pin.sym} 1020 0 0 0 {name=l12 sig_type=std_logic lab=vss}
T {native: linear for vpd 0.3 to 1.2 V} 1060 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1500 0 0 0 {name=MG2 W=10 L=0.9 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l13 sig_type=std_logic lab=g2}
C {lab_pin.sym} 1480 0 0 0 {name=l14 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1520 30 0 0 {name=l15 sig_type=std_logic lab=t2}
C {lab_pin.sym} 1520 0 0 0 {name=l16 sig_type=std_logic lab=vss}
T {native, vcm is a gate load only} 1560 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 2000 0 0 0 {name=RG W=1 L=13 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 -30 0 0 {name=l17 sig_type=std_logic lab=t1}
C {lab_pin.sym} 2000 30 0 0 {name=l18 sig_type=std_logic lab=t2}
C {lab_pin.sym} 1980 0 0 0 {name=l19 sig_type=std_logic lab=vss}
T {26 k: 1.4 times the first 41 k's gain, with R shunted to 0.6 R during boost (model: lock_speedup); stays xhigh_po: its flat model holds the V/I's gain and source bound at ff_hot, where a high_po of the same value loses 5.5 and 4 % (lock_speedup 1.04 to 1.02)} 2060 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2500 0 0 0 {name=MP1 W=16 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2520 -30 0 0 {name=l20 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2480 0 0 0 {name=l21 sig_type=std_logic lab=g1}
C {lab_pin.sym} 2520 30 0 0 {name=l22 sig_type=std_logic lab=g1}
C {lab_pin.sym} 2520 0 0 0 {name=l23 sig_type=std_logic lab=vdd}
T {lvt diode keeps the native drains high, long for the mirror accuracy} 2560 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3000 0 0 0 {name=MP2 W=16 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3020 -30 0 0 {name=l24 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2980 0 0 0 {name=l25 sig_type=std_logic lab=g2}
C {lab_pin.sym} 3020 30 0 0 {name=l26 sig_type=std_logic lab=g2}
C {lab_pin.sym} 3020 0 0 0 {name=l27 sig_type=std_logic lab=vdd}
T {lvt diode} 3060 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3500 0 0 0 {name=MO1 W=16 L=2 nf=1 mult=4 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3520 -30 0 0 {name=l28 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3480 0 0 0 {name=l29 sig_type=std_logic lab=g1}
C {lab_pin.sym} 3520 30 0 0 {name=l30 sig_type=std_logic lab=x}
C {lab_pin.sym} 3520 0 0 0 {name=l31 sig_type=std_logic lab=vdd}
T {x4: up to 3 I_CP sourced} 3560 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 300 0 0 {name=MP3 W=16 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l32 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 300 0 0 {name=l33 sig_type=std_logic lab=g2}
C {lab_pin.sym} 20 330 0 0 {name=l34 sig_type=std_logic lab=n2}
C {lab_pin.sym} 20 300 0 0 {name=l35 sig_type=std_logic lab=vdd}
T {copy of i2 to the nfet mirror} 60 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 300 0 0 {name=MN2 W=12 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 270 0 0 {name=l36 sig_type=std_logic lab=n2}
C {lab_pin.sym} 480 300 0 0 {name=l37 sig_type=std_logic lab=n2}
C {lab_pin.sym} 520 330 0 0 {name=l38 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 300 0 0 {name=l39 sig_type=std_logic lab=vss}
T {diode, same density as the tails} 560 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 300 0 0 {name=MO2 W=11.75 L=2 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 270 0 0 {name=l40 sig_type=std_logic lab=x}
C {lab_pin.sym} 980 300 0 0 {name=l41 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1020 330 0 0 {name=l42 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 300 0 0 {name=l43 sig_type=std_logic lab=vss}
T {x4, 2 % narrow for the drain voltage of the copy chain} 1060 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 300 0 0 {name=MIe1n W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 270 0 0 {name=l44 sig_type=std_logic lab=enb0}
C {lab_pin.sym} 1480 300 0 0 {name=l45 sig_type=std_logic lab=boost_en}
C {lab_pin.sym} 1520 330 0 0 {name=l46 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 300 0 0 {name=l47 sig_type=std_logic lab=vss}
T {boost_en buffer} 1560 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 300 0 0 {name=MIe1p W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 270 0 0 {name=l48 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1980 300 0 0 {name=l49 sig_type=std_logic lab=boost_en}
C {lab_pin.sym} 2020 330 0 0 {name=l50 sig_type=std_logic lab=enb0}
C {lab_pin.sym} 2020 300 0 0 {name=l51 sig_type=std_logic lab=vdd}
T {boost_en buffer} 2060 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 300 0 0 {name=MIe2n W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 270 0 0 {name=l52 sig_type=std_logic lab=en0}
C {lab_pin.sym} 2480 300 0 0 {name=l53 sig_type=std_logic lab=enb0}
C {lab_pin.sym} 2520 330 0 0 {name=l54 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2520 300 0 0 {name=l55 sig_type=std_logic lab=vss}
T {boost_en buffer} 2560 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 300 0 0 {name=MIe2p W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 270 0 0 {name=l56 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2980 300 0 0 {name=l57 sig_type=std_logic lab=enb0}
C {lab_pin.sym} 3020 330 0 0 {name=l58 sig_type=std_logic lab=en0}
C {lab_pin.sym} 3020 300 0 0 {name=l59 sig_type=std_logic lab=vdd}
T {boost_en buffer} 3060 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3500 300 0 0 {name=RSe W=0.35 L=254.25 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3500 270 0 0 {name=l60 sig_type=std_logic lab=en0}
C {lab_pin.sym} 3500 330 0 0 {name=l61 sig_type=std_logic lab=en_s}
C {lab_pin.sym} 3480 300 0 0 {name=l62 sig_type=std_logic lab=vss}
T {254 k high_po with 0.25 pF: 50 ns slew, its own 4 fF at en_s counted, so tt is as before} 3560 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 600 0 0 {name=CSe model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 570 0 0 {name=l63 sig_type=std_logic lab=en_s}
C {lab_pin.sym} 0 630 0 0 {name=l64 sig_type=std_logic lab=vss}
T {0.25 pF} 60 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 500 600 0 0 {name=RSb W=0.35 L=254.25 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 500 570 0 0 {name=l65 sig_type=std_logic lab=enb0}
C {lab_pin.sym} 500 630 0 0 {name=l66 sig_type=std_logic lab=en_sb}
C {lab_pin.sym} 480 600 0 0 {name=l67 sig_type=std_logic lab=vss}
T {254 k, same slew for the complement} 560 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 600 0 0 {name=CSb model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 570 0 0 {name=l68 sig_type=std_logic lab=en_sb}
C {lab_pin.sym} 1000 630 0 0 {name=l69 sig_type=std_logic lab=vss}
T {0.25 pF} 1060 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 600 0 0 {name=MS1n W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 570 0 0 {name=l70 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 1480 600 0 0 {name=l71 sig_type=std_logic lab=en_s}
C {lab_pin.sym} 1520 630 0 0 {name=l72 sig_type=std_logic lab=x}
C {lab_pin.sym} 1520 600 0 0 {name=l73 sig_type=std_logic lab=vss}
T {on path, 111 uA at a few tens of mV} 1560 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 600 0 0 {name=MS1p W=8 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 570 0 0 {name=l74 sig_type=std_logic lab=x}
C {lab_pin.sym} 1980 600 0 0 {name=l75 sig_type=std_logic lab=en_sb}
C {lab_pin.sym} 2020 630 0 0 {name=l76 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 2020 600 0 0 {name=l77 sig_type=std_logic lab=vdd}
T {lvt half for vctrl up to 1.3 V} 2060 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 600 0 0 {name=MS2n W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 570 0 0 {name=l78 sig_type=std_logic lab=dump}
C {lab_pin.sym} 2480 600 0 0 {name=l79 sig_type=std_logic lab=en_sb}
C {lab_pin.sym} 2520 630 0 0 {name=l80 sig_type=std_logic lab=x}
C {lab_pin.sym} 2520 600 0 0 {name=l81 sig_type=std_logic lab=vss}
T {dump path, same as the on path} 2560 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3000 600 0 0 {name=MS2p W=8 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3020 570 0 0 {name=l82 sig_type=std_logic lab=x}
C {lab_pin.sym} 2980 600 0 0 {name=l83 sig_type=std_logic lab=en_s}
C {lab_pin.sym} 3020 630 0 0 {name=l84 sig_type=std_logic lab=dump}
C {lab_pin.sym} 3020 600 0 0 {name=l85 sig_type=std_logic lab=vdd}
T {dump path} 3060 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 600 0 0 {name=MFt W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3520 570 0 0 {name=l86 sig_type=std_logic lab=ft}
C {lab_pin.sym} 3480 600 0 0 {name=l87 sig_type=std_logic lab=icopy}
C {lab_pin.sym} 3520 630 0 0 {name=l88 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3520 600 0 0 {name=l89 sig_type=std_logic lab=vss}
T {tail I_CP/4} 3560 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 0 900 0 0 {name=MF1 W=10 L=0.9 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 20 870 0 0 {name=l90 sig_type=std_logic lab=f1}
C {lab_pin.sym} -20 900 0 0 {name=l91 sig_type=std_logic lab=dump}
C {lab_pin.sym} 20 930 0 0 {name=l92 sig_type=std_logic lab=ft}
C {lab_pin.sym} 20 900 0 0 {name=l93 sig_type=std_logic lab=vss}
T {native pair: works for vctrl 0.4 to 1.3 V} 60 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 500 900 0 0 {name=MF2 W=10 L=0.9 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 520 870 0 0 {name=l94 sig_type=std_logic lab=o1}
C {lab_pin.sym} 480 900 0 0 {name=l95 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 520 930 0 0 {name=l96 sig_type=std_logic lab=ft}
C {lab_pin.sym} 520 900 0 0 {name=l97 sig_type=std_logic lab=vss}
T {vctrl is a gate load only} 560 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 900 0 0 {name=MF3 W=2 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 870 0 0 {name=l98 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 900 0 0 {name=l99 sig_type=std_logic lab=f1}
C {lab_pin.sym} 1020 930 0 0 {name=l100 sig_type=std_logic lab=f1}
C {lab_pin.sym} 1020 900 0 0 {name=l101 sig_type=std_logic lab=vdd}
T {lvt mirror, density of MF5 at 120 uA} 1060 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 900 0 0 {name=MF4 W=2 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 870 0 0 {name=l102 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1480 900 0 0 {name=l103 sig_type=std_logic lab=f1}
C {lab_pin.sym} 1520 930 0 0 {name=l104 sig_type=std_logic lab=o1}
C {lab_pin.sym} 1520 900 0 0 {name=l105 sig_type=std_logic lab=vdd}
T {lvt mirror} 1560 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 900 0 0 {name=MF5 W=2 L=0.5 nf=1 mult=26 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 870 0 0 {name=l106 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1980 900 0 0 {name=l107 sig_type=std_logic lab=o1}
C {lab_pin.sym} 2020 930 0 0 {name=l108 sig_type=std_logic lab=dump}
C {lab_pin.sym} 2020 900 0 0 {name=l109 sig_type=std_logic lab=vdd}
T {26 x the load: 120 uA at zero offset} 2060 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 900 0 0 {name=MF6 W=4 L=1 nf=1 mult=13 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 870 0 0 {name=l110 sig_type=std_logic lab=dump}
C {lab_pin.sym} 2480 900 0 0 {name=l111 sig_type=std_logic lab=icopy}
C {lab_pin.sym} 2520 930 0 0 {name=l112 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2520 900 0 0 {name=l113 sig_type=std_logic lab=vss}
T {class a bias 13 I_CP/4, above 3 I_CP} 2560 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3000 900 0 0 {name=RFz W=0.35 L=5.45 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3000 870 0 0 {name=l114 sig_type=std_logic lab=o1}
C {lab_pin.sym} 3000 930 0 0 {name=l115 sig_type=std_logic lab=fz}
C {lab_pin.sym} 2980 900 0 0 {name=l116 sig_type=std_logic lab=vss}
T {6.4 k nulling resistor, high_po} 3060 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3500 900 0 0 {name=CFc model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
C {lab_pin.sym} 3500 870 0 0 {name=l117 sig_type=std_logic lab=fz}
C {lab_pin.sym} 3500 930 0 0 {name=l118 sig_type=std_logic lab=dump}
T {0.3 pF miller cap} 3560 830 0 0 0.2 0.2 {}
C {capa.sym} 0 1400 0 0 {name=Cw1 value=2f m=1}
C {lab_pin.sym} 0 1370 0 0 {name=l119 sig_type=std_logic lab=t1}
C {lab_pin.sym} 0 1430 0 0 {name=l120 sig_type=std_logic lab=vss}
C {capa.sym} 120 1400 0 0 {name=Cw2 value=2f m=1}
C {lab_pin.sym} 120 1370 0 0 {name=l121 sig_type=std_logic lab=t2}
C {lab_pin.sym} 120 1430 0 0 {name=l122 sig_type=std_logic lab=vss}
C {capa.sym} 240 1400 0 0 {name=Cw3 value=2f m=1}
C {lab_pin.sym} 240 1370 0 0 {name=l123 sig_type=std_logic lab=g1}
C {lab_pin.sym} 240 1430 0 0 {name=l124 sig_type=std_logic lab=vss}
C {capa.sym} 360 1400 0 0 {name=Cw4 value=2f m=1}
C {lab_pin.sym} 360 1370 0 0 {name=l125 sig_type=std_logic lab=g2}
C {lab_pin.sym} 360 1430 0 0 {name=l126 sig_type=std_logic lab=vss}
C {capa.sym} 480 1400 0 0 {name=Cw5 value=5f m=1}
C {lab_pin.sym} 480 1370 0 0 {name=l127 sig_type=std_logic lab=x}
C {lab_pin.sym} 480 1430 0 0 {name=l128 sig_type=std_logic lab=vss}
C {capa.sym} 600 1400 0 0 {name=Cw6 value=2f m=1}
C {lab_pin.sym} 600 1370 0 0 {name=l129 sig_type=std_logic lab=n2}
C {lab_pin.sym} 600 1430 0 0 {name=l130 sig_type=std_logic lab=vss}
C {capa.sym} 720 1400 0 0 {name=Cw7 value=2f m=1}
C {lab_pin.sym} 720 1370 0 0 {name=l131 sig_type=std_logic lab=enb0}
C {lab_pin.sym} 720 1430 0 0 {name=l132 sig_type=std_logic lab=vss}
C {capa.sym} 840 1400 0 0 {name=Cw8 value=2f m=1}
C {lab_pin.sym} 840 1370 0 0 {name=l133 sig_type=std_logic lab=en0}
C {lab_pin.sym} 840 1430 0 0 {name=l134 sig_type=std_logic lab=vss}
C {capa.sym} 960 1400 0 0 {name=Cw9 value=2f m=1}
C {lab_pin.sym} 960 1370 0 0 {name=l135 sig_type=std_logic lab=en_s}
C {lab_pin.sym} 960 1430 0 0 {name=l136 sig_type=std_logic lab=vss}
C {capa.sym} 1080 1400 0 0 {name=Cw10 value=2f m=1}
C {lab_pin.sym} 1080 1370 0 0 {name=l137 sig_type=std_logic lab=en_sb}
C {lab_pin.sym} 1080 1430 0 0 {name=l138 sig_type=std_logic lab=vss}
C {capa.sym} 1200 1400 0 0 {name=Cw11 value=2f m=1}
C {lab_pin.sym} 1200 1370 0 0 {name=l139 sig_type=std_logic lab=dump}
C {lab_pin.sym} 1200 1430 0 0 {name=l140 sig_type=std_logic lab=vss}
C {capa.sym} 1320 1400 0 0 {name=Cw12 value=2f m=1}
C {lab_pin.sym} 1320 1370 0 0 {name=l141 sig_type=std_logic lab=ft}
C {lab_pin.sym} 1320 1430 0 0 {name=l142 sig_type=std_logic lab=vss}
C {capa.sym} 1440 1400 0 0 {name=Cw13 value=2f m=1}
C {lab_pin.sym} 1440 1370 0 0 {name=l143 sig_type=std_logic lab=f1}
C {lab_pin.sym} 1440 1430 0 0 {name=l144 sig_type=std_logic lab=vss}
C {capa.sym} 1560 1400 0 0 {name=Cw14 value=2f m=1}
C {lab_pin.sym} 1560 1370 0 0 {name=l145 sig_type=std_logic lab=o1}
C {lab_pin.sym} 1560 1430 0 0 {name=l146 sig_type=std_logic lab=vss}
C {capa.sym} 1680 1400 0 0 {name=Cw15 value=2f m=1}
C {lab_pin.sym} 1680 1370 0 0 {name=l147 sig_type=std_logic lab=fz}
C {lab_pin.sym} 1680 1430 0 0 {name=l148 sig_type=std_logic lab=vss}
