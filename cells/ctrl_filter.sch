v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=up}
C {ipin.sym} -400 60 0 0 {name=p2 lab=dn}
C {ipin.sym} -400 120 0 0 {name=p3 lab=hold}
C {ipin.sym} -400 180 0 0 {name=p4 lab=icopy}
C {ipin.sym} -400 240 0 0 {name=p5 lab=vcm}
C {opin.sym} -400 300 0 0 {name=p6 lab=vf}
C {opin.sym} -400 360 0 0 {name=p7 lab=vfr}
C {iopin.sym} -400 420 0 0 {name=p8 lab=vdd}
C {iopin.sym} -400 480 0 0 {name=p9 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MIhn W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=holdb}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=hold}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vss}
T {hold inverted once, drives two nand inputs} 60 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 0 0 0 {name=MIhp W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -30 0 0 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 480 0 0 0 {name=l6 sig_type=std_logic lab=hold}
C {lab_pin.sym} 520 30 0 0 {name=l7 sig_type=std_logic lab=holdb}
C {lab_pin.sym} 520 0 0 0 {name=l8 sig_type=std_logic lab=vdd}
T {hold inverted once, drives two nand inputs} 560 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=MGuna W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l9 sig_type=std_logic lab=upb_e}
C {lab_pin.sym} 980 0 0 0 {name=l10 sig_type=std_logic lab=up}
C {lab_pin.sym} 1020 30 0 0 {name=l11 sig_type=std_logic lab=Gu_x}
C {lab_pin.sym} 1020 0 0 0 {name=l12 sig_type=std_logic lab=vss}
T {up blocked while hold, sized for 200 ps pulses} 1060 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=MGunb W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l13 sig_type=std_logic lab=Gu_x}
C {lab_pin.sym} 1480 0 0 0 {name=l14 sig_type=std_logic lab=holdb}
C {lab_pin.sym} 1520 30 0 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 0 0 0 {name=l16 sig_type=std_logic lab=vss}
T {up blocked while hold, sized for 200 ps pulses} 1560 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 0 0 0 {name=MGupa W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 0 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1980 0 0 0 {name=l18 sig_type=std_logic lab=up}
C {lab_pin.sym} 2020 30 0 0 {name=l19 sig_type=std_logic lab=upb_e}
C {lab_pin.sym} 2020 0 0 0 {name=l20 sig_type=std_logic lab=vdd}
T {up blocked while hold, sized for 200 ps pulses} 2060 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 0 0 0 {name=MGupb W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 -30 0 0 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2480 0 0 0 {name=l22 sig_type=std_logic lab=holdb}
C {lab_pin.sym} 2520 30 0 0 {name=l23 sig_type=std_logic lab=upb_e}
C {lab_pin.sym} 2520 0 0 0 {name=l24 sig_type=std_logic lab=vdd}
T {up blocked while hold, sized for 200 ps pulses} 2560 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 0 0 0 {name=MIun W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 -30 0 0 {name=l25 sig_type=std_logic lab=up_e}
C {lab_pin.sym} 2980 0 0 0 {name=l26 sig_type=std_logic lab=upb_e}
C {lab_pin.sym} 3020 30 0 0 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3020 0 0 0 {name=l28 sig_type=std_logic lab=vss}
T {drives the dump switch} 3060 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3500 0 0 0 {name=MIup W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3520 -30 0 0 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3480 0 0 0 {name=l30 sig_type=std_logic lab=upb_e}
C {lab_pin.sym} 3520 30 0 0 {name=l31 sig_type=std_logic lab=up_e}
C {lab_pin.sym} 3520 0 0 0 {name=l32 sig_type=std_logic lab=vdd}
T {drives the dump switch} 3560 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MTun W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l33 sig_type=std_logic lab=upb_e}
C {lab_pin.sym} -20 300 0 0 {name=l34 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 330 0 0 {name=l35 sig_type=std_logic lab=upb_d}
C {lab_pin.sym} 20 300 0 0 {name=l36 sig_type=std_logic lab=vss}
T {pass gate as slow as the inverter beside it} 60 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 300 0 0 {name=MTup W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 270 0 0 {name=l37 sig_type=std_logic lab=upb_d}
C {lab_pin.sym} 480 300 0 0 {name=l38 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 330 0 0 {name=l39 sig_type=std_logic lab=upb_e}
C {lab_pin.sym} 520 300 0 0 {name=l40 sig_type=std_logic lab=vdd}
T {so both switch gates cross together} 560 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 300 0 0 {name=MGdna W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 270 0 0 {name=l41 sig_type=std_logic lab=dnb_e}
C {lab_pin.sym} 980 300 0 0 {name=l42 sig_type=std_logic lab=dn}
C {lab_pin.sym} 1020 330 0 0 {name=l43 sig_type=std_logic lab=Gd_x}
C {lab_pin.sym} 1020 300 0 0 {name=l44 sig_type=std_logic lab=vss}
T {dn blocked while hold, sized for 200 ps pulses} 1060 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 300 0 0 {name=MGdnb W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 270 0 0 {name=l45 sig_type=std_logic lab=Gd_x}
C {lab_pin.sym} 1480 300 0 0 {name=l46 sig_type=std_logic lab=holdb}
C {lab_pin.sym} 1520 330 0 0 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 300 0 0 {name=l48 sig_type=std_logic lab=vss}
T {dn blocked while hold, sized for 200 ps pulses} 1560 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 300 0 0 {name=MGdpa W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 270 0 0 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1980 300 0 0 {name=l50 sig_type=std_logic lab=dn}
C {lab_pin.sym} 2020 330 0 0 {name=l51 sig_type=std_logic lab=dnb_e}
C {lab_pin.sym} 2020 300 0 0 {name=l52 sig_type=std_logic lab=vdd}
T {dn blocked while hold, sized for 200 ps pulses} 2060 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 300 0 0 {name=MGdpb W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 270 0 0 {name=l53 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2480 300 0 0 {name=l54 sig_type=std_logic lab=holdb}
C {lab_pin.sym} 2520 330 0 0 {name=l55 sig_type=std_logic lab=dnb_e}
C {lab_pin.sym} 2520 300 0 0 {name=l56 sig_type=std_logic lab=vdd}
T {dn blocked while hold, sized for 200 ps pulses} 2560 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 300 0 0 {name=MIdn W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 270 0 0 {name=l57 sig_type=std_logic lab=dnb_x}
C {lab_pin.sym} 2980 300 0 0 {name=l58 sig_type=std_logic lab=dn0}
C {lab_pin.sym} 3020 330 0 0 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3020 300 0 0 {name=l60 sig_type=std_logic lab=vss}
T {drives the dump switch, as on the up side} 3060 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3500 300 0 0 {name=MIdp W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3520 270 0 0 {name=l61 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3480 300 0 0 {name=l62 sig_type=std_logic lab=dn0}
C {lab_pin.sym} 3520 330 0 0 {name=l63 sig_type=std_logic lab=dnb_x}
C {lab_pin.sym} 3520 300 0 0 {name=l64 sig_type=std_logic lab=vdd}
T {drives the dump switch, as on the up side} 3560 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MTdn W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l65 sig_type=std_logic lab=dn0}
C {lab_pin.sym} -20 600 0 0 {name=l66 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 630 0 0 {name=l67 sig_type=std_logic lab=dn_d}
C {lab_pin.sym} 20 600 0 0 {name=l68 sig_type=std_logic lab=vss}
T {pass gate as slow as the inverter beside it} 60 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 600 0 0 {name=MTdp W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 570 0 0 {name=l69 sig_type=std_logic lab=dn_d}
C {lab_pin.sym} 480 600 0 0 {name=l70 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 630 0 0 {name=l71 sig_type=std_logic lab=dn0}
C {lab_pin.sym} 520 600 0 0 {name=l72 sig_type=std_logic lab=vdd}
T {so both switch gates cross together; the filter switch is on the pass gate on both sides} 560 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 600 0 0 {name=MBp W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 570 0 0 {name=l73 sig_type=std_logic lab=pbf}
C {lab_pin.sym} 980 600 0 0 {name=l74 sig_type=std_logic lab=icopy}
C {lab_pin.sym} 1020 630 0 0 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 600 0 0 {name=l76 sig_type=std_logic lab=vss}
T {4/1 as the pump diode: I_CP/4 into the pfet diode} 1060 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 600 0 0 {name=MPd W=4 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 570 0 0 {name=l77 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1480 600 0 0 {name=l78 sig_type=std_logic lab=pbf}
C {lab_pin.sym} 1520 630 0 0 {name=l79 sig_type=std_logic lab=pbf}
C {lab_pin.sym} 1520 600 0 0 {name=l80 sig_type=std_logic lab=vdd}
T {pfet diode for the up source, 4/1 unit} 1560 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 600 0 0 {name=MPu W=4 L=1 nf=1 mult=4 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 570 0 0 {name=l81 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1980 600 0 0 {name=l82 sig_type=std_logic lab=pbf}
C {lab_pin.sym} 2020 630 0 0 {name=l83 sig_type=std_logic lab=sp}
C {lab_pin.sym} 2020 600 0 0 {name=l84 sig_type=std_logic lab=vdd}
T {4 units: I_max = I_CP up} 2060 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 600 0 0 {name=MNd W=4 L=1 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 570 0 0 {name=l85 sig_type=std_logic lab=sn}
C {lab_pin.sym} 2480 600 0 0 {name=l86 sig_type=std_logic lab=icopy}
C {lab_pin.sym} 2520 630 0 0 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2520 600 0 0 {name=l88 sig_type=std_logic lab=vss}
T {4 units: I_max = I_CP down} 2560 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3000 600 0 0 {name=MSu1 W=2 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3020 570 0 0 {name=l89 sig_type=std_logic lab=sp}
C {lab_pin.sym} 2980 600 0 0 {name=l90 sig_type=std_logic lab=upb_d}
C {lab_pin.sym} 3020 630 0 0 {name=l91 sig_type=std_logic lab=vfil}
C {lab_pin.sym} 3020 600 0 0 {name=l92 sig_type=std_logic lab=vdd}
T {lvt: conducts with its source near 0.6 V} 3060 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3500 600 0 0 {name=MSu2 W=2 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3520 570 0 0 {name=l93 sig_type=std_logic lab=sp}
C {lab_pin.sym} 3480 600 0 0 {name=l94 sig_type=std_logic lab=up_e}
C {lab_pin.sym} 3520 630 0 0 {name=l95 sig_type=std_logic lab=vcmb}
C {lab_pin.sym} 3520 600 0 0 {name=l96 sig_type=std_logic lab=vdd}
T {dump side matches the filter side} 3560 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 900 0 0 {name=MSd1 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 870 0 0 {name=l97 sig_type=std_logic lab=vfil}
C {lab_pin.sym} -20 900 0 0 {name=l98 sig_type=std_logic lab=dn_d}
C {lab_pin.sym} 20 930 0 0 {name=l99 sig_type=std_logic lab=sn}
C {lab_pin.sym} 20 900 0 0 {name=l100 sig_type=std_logic lab=vss}
T {short switch, small charge} 60 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 900 0 0 {name=MSd2 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 870 0 0 {name=l101 sig_type=std_logic lab=vcmb}
C {lab_pin.sym} 480 900 0 0 {name=l102 sig_type=std_logic lab=dnb_x}
C {lab_pin.sym} 520 930 0 0 {name=l103 sig_type=std_logic lab=sn}
C {lab_pin.sym} 520 900 0 0 {name=l104 sig_type=std_logic lab=vss}
T {dump side matches the filter side} 560 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1000 900 0 0 {name=RF W=1 L=44 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 870 0 0 {name=l105 sig_type=std_logic lab=vfil}
C {lab_pin.sym} 1000 930 0 0 {name=l106 sig_type=std_logic lab=vcmb}
C {lab_pin.sym} 980 900 0 0 {name=l107 sig_type=std_logic lab=vss}
T {15 k: I_CP*R_F/T = 28 mV per ns of error} 1060 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 900 0 0 {name=CF model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 1500 870 0 0 {name=l108 sig_type=std_logic lab=vfil}
C {lab_pin.sym} 1500 930 0 0 {name=l109 sig_type=std_logic lab=vcmb}
T {1.0 pF: pole 10 MHz with R_F} 1560 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 900 0 0 {name=MH W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 870 0 0 {name=l110 sig_type=std_logic lab=vfil}
C {lab_pin.sym} 1980 900 0 0 {name=l111 sig_type=std_logic lab=hold}
C {lab_pin.sym} 2020 930 0 0 {name=l112 sig_type=std_logic lab=vcmb}
C {lab_pin.sym} 2020 900 0 0 {name=l113 sig_type=std_logic lab=vss}
T {hold clamp, 2 k on} 2060 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 900 0 0 {name=MBt W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 870 0 0 {name=l114 sig_type=std_logic lab=bt}
C {lab_pin.sym} 2480 900 0 0 {name=l115 sig_type=std_logic lab=icopy}
C {lab_pin.sym} 2520 930 0 0 {name=l116 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2520 900 0 0 {name=l117 sig_type=std_logic lab=vss}
T {tail I_CP/4} 2560 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3000 900 0 0 {name=MB1 W=4 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3020 870 0 0 {name=l118 sig_type=std_logic lab=b1}
C {lab_pin.sym} 2980 900 0 0 {name=l119 sig_type=std_logic lab=vcmb}
C {lab_pin.sym} 3020 930 0 0 {name=l120 sig_type=std_logic lab=bt}
C {lab_pin.sym} 3020 900 0 0 {name=l121 sig_type=std_logic lab=vss}
T {lvt pair: tail headroom at 0.85 V input} 3060 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3500 900 0 0 {name=MB2 W=4 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3520 870 0 0 {name=l122 sig_type=std_logic lab=b2}
C {lab_pin.sym} 3480 900 0 0 {name=l123 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 3520 930 0 0 {name=l124 sig_type=std_logic lab=bt}
C {lab_pin.sym} 3520 900 0 0 {name=l125 sig_type=std_logic lab=vss}
T {lvt pair, vcm is a gate load only} 3560 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=MB3 W=4 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l126 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 1200 0 0 {name=l127 sig_type=std_logic lab=b1}
C {lab_pin.sym} 20 1230 0 0 {name=l128 sig_type=std_logic lab=b1}
C {lab_pin.sym} 20 1200 0 0 {name=l129 sig_type=std_logic lab=vdd}
T {mirror load, same density as MB5} 60 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 1200 0 0 {name=MB4 W=4 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 1170 0 0 {name=l130 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 480 1200 0 0 {name=l131 sig_type=std_logic lab=b1}
C {lab_pin.sym} 520 1230 0 0 {name=l132 sig_type=std_logic lab=b2}
C {lab_pin.sym} 520 1200 0 0 {name=l133 sig_type=std_logic lab=vdd}
T {mirror load} 560 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1200 0 0 {name=MB5 W=4 L=1 nf=1 mult=4 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1170 0 0 {name=l134 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 1200 0 0 {name=l135 sig_type=std_logic lab=b2}
C {lab_pin.sym} 1020 1230 0 0 {name=l136 sig_type=std_logic lab=vcmb}
C {lab_pin.sym} 1020 1200 0 0 {name=l137 sig_type=std_logic lab=vdd}
T {4x the load: no systematic offset at 4 units} 1060 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1200 0 0 {name=MB6 W=4 L=1 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 1170 0 0 {name=l138 sig_type=std_logic lab=vcmb}
C {lab_pin.sym} 1480 1200 0 0 {name=l139 sig_type=std_logic lab=icopy}
C {lab_pin.sym} 1520 1230 0 0 {name=l140 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 1200 0 0 {name=l141 sig_type=std_logic lab=vss}
T {output stage bias I_CP/2} 1560 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 1200 0 0 {name=RZ W=1 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 1170 0 0 {name=l142 sig_type=std_logic lab=b2}
C {lab_pin.sym} 2000 1230 0 0 {name=l143 sig_type=std_logic lab=bz}
C {lab_pin.sym} 1980 1200 0 0 {name=l144 sig_type=std_logic lab=vss}
T {7 k nulling resistor} 2060 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2500 1200 0 0 {name=CC model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {lab_pin.sym} 2500 1170 0 0 {name=l145 sig_type=std_logic lab=bz}
C {lab_pin.sym} 2500 1230 0 0 {name=l146 sig_type=std_logic lab=vcmb}
T {0.5 pF miller cap} 2560 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3000 1200 0 0 {name=CD model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {lab_pin.sym} 3000 1170 0 0 {name=l147 sig_type=std_logic lab=vcmb}
C {lab_pin.sym} 3000 1230 0 0 {name=l148 sig_type=std_logic lab=vss}
T {0.5 pF absorbs the steering glitches} 3060 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 3500 1200 0 0 {name=MFf W=10 L=0.6 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 3520 1170 0 0 {name=l149 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3480 1200 0 0 {name=l150 sig_type=std_logic lab=vfil}
C {lab_pin.sym} 3520 1230 0 0 {name=l151 sig_type=std_logic lab=vf}
C {lab_pin.sym} 3520 1200 0 0 {name=l152 sig_type=std_logic lab=vss}
T {native: vf near 0.85 V for the pd pairs} 3560 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1500 0 0 {name=MFfs W=4 L=1 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1470 0 0 {name=l153 sig_type=std_logic lab=vf}
C {lab_pin.sym} -20 1500 0 0 {name=l154 sig_type=std_logic lab=icopy}
C {lab_pin.sym} 20 1530 0 0 {name=l155 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1500 0 0 {name=l156 sig_type=std_logic lab=vss}
T {I_CP/2 follower bias} 60 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 500 1500 0 0 {name=MFr W=10 L=0.6 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 520 1470 0 0 {name=l157 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 480 1500 0 0 {name=l158 sig_type=std_logic lab=vcmb}
C {lab_pin.sym} 520 1530 0 0 {name=l159 sig_type=std_logic lab=vfr}
C {lab_pin.sym} 520 1500 0 0 {name=l160 sig_type=std_logic lab=vss}
T {duplicate of MFf on the buffered vcm: buffer ripple cancels} 560 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1500 0 0 {name=MFrs W=4 L=1 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1470 0 0 {name=l161 sig_type=std_logic lab=vfr}
C {lab_pin.sym} 980 1500 0 0 {name=l162 sig_type=std_logic lab=icopy}
C {lab_pin.sym} 1020 1530 0 0 {name=l163 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 1500 0 0 {name=l164 sig_type=std_logic lab=vss}
T {duplicate of MFfs} 1060 1430 0 0 0.2 0.2 {}
C {capa.sym} 0 2000 0 0 {name=Cw1 value=2f m=1}
C {lab_pin.sym} 0 1970 0 0 {name=l165 sig_type=std_logic lab=holdb}
C {lab_pin.sym} 0 2030 0 0 {name=l166 sig_type=std_logic lab=vss}
C {capa.sym} 120 2000 0 0 {name=Cw2 value=2f m=1}
C {lab_pin.sym} 120 1970 0 0 {name=l167 sig_type=std_logic lab=upb_e}
C {lab_pin.sym} 120 2030 0 0 {name=l168 sig_type=std_logic lab=vss}
C {capa.sym} 240 2000 0 0 {name=Cw3 value=2f m=1}
C {lab_pin.sym} 240 1970 0 0 {name=l169 sig_type=std_logic lab=Gu_x}
C {lab_pin.sym} 240 2030 0 0 {name=l170 sig_type=std_logic lab=vss}
C {capa.sym} 360 2000 0 0 {name=Cw4 value=2f m=1}
C {lab_pin.sym} 360 1970 0 0 {name=l171 sig_type=std_logic lab=up_e}
C {lab_pin.sym} 360 2030 0 0 {name=l172 sig_type=std_logic lab=vss}
C {capa.sym} 480 2000 0 0 {name=Cw5 value=2f m=1}
C {lab_pin.sym} 480 1970 0 0 {name=l173 sig_type=std_logic lab=upb_d}
C {lab_pin.sym} 480 2030 0 0 {name=l174 sig_type=std_logic lab=vss}
C {capa.sym} 600 2000 0 0 {name=Cw6 value=2f m=1}
C {lab_pin.sym} 600 1970 0 0 {name=l175 sig_type=std_logic lab=dnb_e}
C {lab_pin.sym} 600 2030 0 0 {name=l176 sig_type=std_logic lab=vss}
C {capa.sym} 720 2000 0 0 {name=Cw7 value=2f m=1}
C {lab_pin.sym} 720 1970 0 0 {name=l177 sig_type=std_logic lab=Gd_x}
C {lab_pin.sym} 720 2030 0 0 {name=l178 sig_type=std_logic lab=vss}
C {capa.sym} 840 2000 0 0 {name=Cw8 value=2f m=1}
C {lab_pin.sym} 840 1970 0 0 {name=l179 sig_type=std_logic lab=dnb_x}
C {lab_pin.sym} 840 2030 0 0 {name=l180 sig_type=std_logic lab=vss}
C {capa.sym} 960 2000 0 0 {name=Cw9 value=2f m=1}
C {lab_pin.sym} 960 1970 0 0 {name=l181 sig_type=std_logic lab=dn_d}
C {lab_pin.sym} 960 2030 0 0 {name=l182 sig_type=std_logic lab=vss}
C {capa.sym} 1080 2000 0 0 {name=Cw10 value=2f m=1}
C {lab_pin.sym} 1080 1970 0 0 {name=l183 sig_type=std_logic lab=pbf}
C {lab_pin.sym} 1080 2030 0 0 {name=l184 sig_type=std_logic lab=vss}
C {capa.sym} 1200 2000 0 0 {name=Cw11 value=2f m=1}
C {lab_pin.sym} 1200 1970 0 0 {name=l185 sig_type=std_logic lab=sp}
C {lab_pin.sym} 1200 2030 0 0 {name=l186 sig_type=std_logic lab=vss}
C {capa.sym} 1320 2000 0 0 {name=Cw12 value=2f m=1}
C {lab_pin.sym} 1320 1970 0 0 {name=l187 sig_type=std_logic lab=sn}
C {lab_pin.sym} 1320 2030 0 0 {name=l188 sig_type=std_logic lab=vss}
C {capa.sym} 1440 2000 0 0 {name=Cw13 value=2f m=1}
C {lab_pin.sym} 1440 1970 0 0 {name=l189 sig_type=std_logic lab=vfil}
C {lab_pin.sym} 1440 2030 0 0 {name=l190 sig_type=std_logic lab=vss}
C {capa.sym} 1560 2000 0 0 {name=Cw14 value=2f m=1}
C {lab_pin.sym} 1560 1970 0 0 {name=l191 sig_type=std_logic lab=vcmb}
C {lab_pin.sym} 1560 2030 0 0 {name=l192 sig_type=std_logic lab=vss}
C {capa.sym} 1680 2000 0 0 {name=Cw15 value=2f m=1}
C {lab_pin.sym} 1680 1970 0 0 {name=l193 sig_type=std_logic lab=bt}
C {lab_pin.sym} 1680 2030 0 0 {name=l194 sig_type=std_logic lab=vss}
C {capa.sym} 1800 2000 0 0 {name=Cw16 value=2f m=1}
C {lab_pin.sym} 1800 1970 0 0 {name=l195 sig_type=std_logic lab=b1}
C {lab_pin.sym} 1800 2030 0 0 {name=l196 sig_type=std_logic lab=vss}
C {capa.sym} 1920 2000 0 0 {name=Cw17 value=2f m=1}
C {lab_pin.sym} 1920 1970 0 0 {name=l197 sig_type=std_logic lab=b2}
C {lab_pin.sym} 1920 2030 0 0 {name=l198 sig_type=std_logic lab=vss}
C {capa.sym} 2040 2000 0 0 {name=Cw18 value=2f m=1}
C {lab_pin.sym} 2040 1970 0 0 {name=l199 sig_type=std_logic lab=bz}
C {lab_pin.sym} 2040 2030 0 0 {name=l200 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 2300 0 0 {name=MI0n W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2270 0 0 {name=l201 sig_type=std_logic lab=dn0}
C {lab_pin.sym} -20 2300 0 0 {name=l202 sig_type=std_logic lab=dnb_e}
C {lab_pin.sym} 20 2330 0 0 {name=l203 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 2300 0 0 {name=l204 sig_type=std_logic lab=vss}
T {dn made active high, so its filter switch is driven through the pass gate like up's: with the inverter there the dn tail opened a gap at every pulse start and vfil took about 80 ps of extra dn charge each cycle} 60 2230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 2300 0 0 {name=MI0p W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 2270 0 0 {name=l205 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 480 2300 0 0 {name=l206 sig_type=std_logic lab=dnb_e}
C {lab_pin.sym} 520 2330 0 0 {name=l207 sig_type=std_logic lab=dn0}
C {lab_pin.sym} 520 2300 0 0 {name=l208 sig_type=std_logic lab=vdd}
T {as MIdp} 560 2230 0 0 0.2 0.2 {}
C {capa.sym} 1000 2300 0 0 {name=Cw19 value=2f m=1}
C {lab_pin.sym} 1000 2270 0 0 {name=l209 sig_type=std_logic lab=dn0}
C {lab_pin.sym} 1000 2330 0 0 {name=l210 sig_type=std_logic lab=vss}
