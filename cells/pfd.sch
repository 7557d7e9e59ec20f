v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -1000 0 0 {name=p1 lab=ref}
C {ipin.sym} -400 -970 0 0 {name=p2 lab=fb}
C {opin.sym} -400 -940 0 0 {name=p3 lab=up}
C {opin.sym} -400 -910 0 0 {name=p4 lab=upb}
C {opin.sym} -400 -880 0 0 {name=p5 lab=dn}
C {opin.sym} -400 -850 0 0 {name=p6 lab=dnb}
C {iopin.sym} -400 -820 0 0 {name=p7 lab=vdd}
C {iopin.sym} -400 -790 0 0 {name=p8 lab=vss}
T {pfd: two static D = 1 flops with a self-timed NAND reset, aligned complementary outputs} -400 -1200 0 0 0.5 0.5 {}
T {flop on ref: au armed while ref is low; zu falls when ref rises while armed; qu = nor(rst, zu) holds it; rst clears au and qu} -400 -810 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -700 0 0 {name=AUNA W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -730 0 1 {name=l1 lab=au}
C {lab_pin.sym} -20 -700 0 0 {name=l2 lab=ref}
C {lab_pin.sym} 20 -670 0 1 {name=l3 lab=aux}
C {lab_pin.sym} 20 -700 0 1 {name=l4 lab=vss}
T {au = !((ref & abu) | rst): static, minimum series pair} -40 -650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 -700 0 0 {name=AUNB W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 -730 0 1 {name=l5 lab=aux}
C {lab_pin.sym} 620 -700 0 0 {name=l6 lab=abu}
C {lab_pin.sym} 660 -670 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 660 -700 0 1 {name=l8 lab=vss}
T {series pair} 600 -650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 -700 0 0 {name=AUNC W=5.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 -730 0 1 {name=l9 lab=au}
C {lab_pin.sym} 1260 -700 0 0 {name=l10 lab=rst}
C {lab_pin.sym} 1300 -670 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 1300 -700 0 1 {name=l12 lab=vss}
T {5.0 um reset leg: clears the armed latch early in the reset pulse} 1240 -650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1920 -700 0 0 {name=AUPA W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1940 -730 0 1 {name=l13 lab=auy}
C {lab_pin.sym} 1900 -700 0 0 {name=l14 lab=ref}
C {lab_pin.sym} 1940 -670 0 1 {name=l15 lab=au}
C {lab_pin.sym} 1940 -700 0 1 {name=l16 lab=vdd}
T {pull-up, in series with the third input} 1880 -650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -460 0 0 {name=AUPB W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -490 0 1 {name=l17 lab=auy}
C {lab_pin.sym} -20 -460 0 0 {name=l18 lab=abu}
C {lab_pin.sym} 20 -430 0 1 {name=l19 lab=au}
C {lab_pin.sym} 20 -460 0 1 {name=l20 lab=vdd}
T {pull-up} -40 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 -460 0 0 {name=AUPC W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 -490 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 620 -460 0 0 {name=l22 lab=rst}
C {lab_pin.sym} 660 -430 0 1 {name=l23 lab=auy}
C {lab_pin.sym} 660 -460 0 1 {name=l24 lab=vdd}
T {third input pmos} 600 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 -460 0 0 {name=IAUP W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 -490 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 1260 -460 0 0 {name=l26 lab=au}
C {lab_pin.sym} 1300 -430 0 1 {name=l27 lab=abu}
C {lab_pin.sym} 1300 -460 0 1 {name=l28 lab=vdd}
T {keeper inverter, minimum} 1240 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1920 -460 0 0 {name=IAUN W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1940 -490 0 1 {name=l29 lab=abu}
C {lab_pin.sym} 1900 -460 0 0 {name=l30 lab=au}
C {lab_pin.sym} 1940 -430 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 1940 -460 0 1 {name=l32 lab=vss}
T {keeper inverter, minimum} 1880 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -220 0 0 {name=ZUNA W=2.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -250 0 1 {name=l33 lab=zu}
C {lab_pin.sym} -20 -220 0 0 {name=l34 lab=ref}
C {lab_pin.sym} 20 -190 0 1 {name=l35 lab=zux}
C {lab_pin.sym} 20 -220 0 1 {name=l36 lab=vss}
T {zu = !((ref & au) | qu): 2.0 um set stack, zu falls fast on the edge} -40 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 -220 0 0 {name=ZUNB W=2.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 -250 0 1 {name=l37 lab=zux}
C {lab_pin.sym} 620 -220 0 0 {name=l38 lab=au}
C {lab_pin.sym} 660 -190 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 660 -220 0 1 {name=l40 lab=vss}
T {series pair} 600 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 -220 0 0 {name=ZUNC W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 -250 0 1 {name=l41 lab=zu}
C {lab_pin.sym} 1260 -220 0 0 {name=l42 lab=qu}
C {lab_pin.sym} 1300 -190 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 1300 -220 0 1 {name=l44 lab=vss}
T {holding leg, minimum} 1240 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1920 -220 0 0 {name=ZUPA W=5.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1940 -250 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 1900 -220 0 0 {name=l46 lab=ref}
C {lab_pin.sym} 1940 -190 0 1 {name=l47 lab=zuy}
C {lab_pin.sym} 1940 -220 0 1 {name=l48 lab=vdd}
T {5.0 um pull-up from vdd: z rises well inside the reset pulse} 1880 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 20 0 0 {name=ZUPB W=5.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -10 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} -20 20 0 0 {name=l50 lab=au}
C {lab_pin.sym} 20 50 0 1 {name=l51 lab=zuy}
C {lab_pin.sym} 20 20 0 1 {name=l52 lab=vdd}
T {5.0 um pull-up from vdd} -40 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 20 0 0 {name=ZUPC W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 -10 0 1 {name=l53 lab=zuy}
C {lab_pin.sym} 620 20 0 0 {name=l54 lab=qu}
C {lab_pin.sym} 660 50 0 1 {name=l55 lab=zu}
C {lab_pin.sym} 660 20 0 1 {name=l56 lab=vdd}
T {third input pmos at the output side: no pulse-width memory} 600 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 20 0 0 {name=ZRU W=5.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 -10 0 1 {name=l57 lab=zuy}
C {lab_pin.sym} 1260 20 0 0 {name=l58 lab=rstb}
C {lab_pin.sym} 1300 50 0 1 {name=l59 lab=zu}
C {lab_pin.sym} 1300 20 0 1 {name=l60 lab=vdd}
T {5.0 um reset pull-up of zu beside the qu pmos: the same start on both sides whatever the pulse width} 1240 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1920 20 0 0 {name=QUP1 W=1.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1940 -10 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 1900 20 0 0 {name=l62 lab=rst}
C {lab_pin.sym} 1940 50 0 1 {name=l63 lab=quy}
C {lab_pin.sym} 1940 20 0 1 {name=l64 lab=vdd}
T {qu = nor(rst, zu): light, it only holds zu} 1880 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 260 0 0 {name=QUP2 W=1.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l65 lab=quy}
C {lab_pin.sym} -20 260 0 0 {name=l66 lab=zu}
C {lab_pin.sym} 20 290 0 1 {name=l67 lab=qu}
C {lab_pin.sym} 20 260 0 1 {name=l68 lab=vdd}
T {series pmos} -40 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 260 0 0 {name=QUN1 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 230 0 1 {name=l69 lab=qu}
C {lab_pin.sym} 620 260 0 0 {name=l70 lab=rst}
C {lab_pin.sym} 660 290 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 660 260 0 1 {name=l72 lab=vss}
T {reset pull-down} 600 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 260 0 0 {name=QUN2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 230 0 1 {name=l73 lab=qu}
C {lab_pin.sym} 1260 260 0 0 {name=l74 lab=zu}
C {lab_pin.sym} 1300 290 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 1300 260 0 1 {name=l76 lab=vss}
T {minimum} 1240 310 0 0 0.2 0.2 {}
T {up/upb from zu: n1u = !zu; up through two more inverters, upb through an always-on transmission gate (delay of an inverter) and one inverter} -400 450 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 560 0 0 {name=BU1P W=5.2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 530 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} -20 560 0 0 {name=l78 lab=zu}
C {lab_pin.sym} 20 590 0 1 {name=l79 lab=n1u}
C {lab_pin.sym} 20 560 0 1 {name=l80 lab=vdd}
T {2.6/5.2: fast rise on the edge; also the reset nand input} -40 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 560 0 0 {name=BU1N W=2.6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 530 0 1 {name=l81 lab=n1u}
C {lab_pin.sym} 620 560 0 0 {name=l82 lab=zu}
C {lab_pin.sym} 660 590 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 660 560 0 1 {name=l84 lab=vss}
T {2.6/5.2: fast rise on the edge; also the reset nand input} 600 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 560 0 0 {name=BU2P W=3.6 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 530 0 1 {name=l85 lab=vdd}
C {lab_pin.sym} 1260 560 0 0 {name=l86 lab=n1u}
C {lab_pin.sym} 1300 590 0 1 {name=l87 lab=n2u}
C {lab_pin.sym} 1300 560 0 1 {name=l88 lab=vdd}
T {1.8/3.6 inverter leg: with the gate leg it sets the up/upb skew (under 6 ps)} 1240 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1920 560 0 0 {name=BU2N W=1.8 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1940 530 0 1 {name=l89 lab=n2u}
C {lab_pin.sym} 1900 560 0 0 {name=l90 lab=n1u}
C {lab_pin.sym} 1940 590 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 1940 560 0 1 {name=l92 lab=vss}
T {1.8/3.6 inverter leg: with the gate leg it sets the up/upb skew (under 6 ps)} 1880 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=TUN W=0.7 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l93 lab=n3u}
C {lab_pin.sym} -20 800 0 0 {name=l94 lab=vdd}
C {lab_pin.sym} 20 830 0 1 {name=l95 lab=n1u}
C {lab_pin.sym} 20 800 0 1 {name=l96 lab=vss}
T {0.7/1.4 transmission gate, always on: delay equal to the inverter leg} -40 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 800 0 0 {name=TUP W=1.4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 770 0 1 {name=l97 lab=n1u}
C {lab_pin.sym} 620 800 0 0 {name=l98 lab=vss}
C {lab_pin.sym} 660 830 0 1 {name=l99 lab=n3u}
C {lab_pin.sym} 660 800 0 1 {name=l100 lab=vdd}
T {transmission gate leg} 600 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 800 0 0 {name=BU3P W=4.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 770 0 1 {name=l101 lab=vdd}
C {lab_pin.sym} 1260 800 0 0 {name=l102 lab=n2u}
C {lab_pin.sym} 1300 830 0 1 {name=l103 lab=up}
C {lab_pin.sym} 1300 800 0 1 {name=l104 lab=vdd}
T {2.4/4.0: drives up, the pump input (7 fF) plus 10 fF} 1240 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1920 800 0 0 {name=BU3N W=2.4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1940 770 0 1 {name=l105 lab=up}
C {lab_pin.sym} 1900 800 0 0 {name=l106 lab=n2u}
C {lab_pin.sym} 1940 830 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 1940 800 0 1 {name=l108 lab=vss}
T {2.4/4.0: drives up, the pump input (7 fF) plus 10 fF} 1880 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1040 0 0 {name=BU4P W=2.4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1010 0 1 {name=l109 lab=vdd}
C {lab_pin.sym} -20 1040 0 0 {name=l110 lab=n3u}
C {lab_pin.sym} 20 1070 0 1 {name=l111 lab=upb}
C {lab_pin.sym} 20 1040 0 1 {name=l112 lab=vdd}
T {1.2/2.4: drives upb, the pump input (7 fF)} -40 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 1040 0 0 {name=BU4N W=1.2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 1010 0 1 {name=l113 lab=upb}
C {lab_pin.sym} 620 1040 0 0 {name=l114 lab=n3u}
C {lab_pin.sym} 660 1070 0 1 {name=l115 lab=vss}
C {lab_pin.sym} 660 1040 0 1 {name=l116 lab=vss}
T {1.2/2.4: drives upb, the pump input (7 fF)} 600 1090 0 0 0.2 0.2 {}
T {flop on fb: ad armed while fb is low; zd falls when fb rises while armed; qd = nor(rst, zd) holds it; rst clears ad and qd} -400 1230 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1340 0 0 {name=ADNA W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1310 0 1 {name=l117 lab=ad}
C {lab_pin.sym} -20 1340 0 0 {name=l118 lab=fb}
C {lab_pin.sym} 20 1370 0 1 {name=l119 lab=adx}
C {lab_pin.sym} 20 1340 0 1 {name=l120 lab=vss}
T {ad = !((fb & abd) | rst): static, minimum series pair} -40 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 1340 0 0 {name=ADNB W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 1310 0 1 {name=l121 lab=adx}
C {lab_pin.sym} 620 1340 0 0 {name=l122 lab=abd}
C {lab_pin.sym} 660 1370 0 1 {name=l123 lab=vss}
C {lab_pin.sym} 660 1340 0 1 {name=l124 lab=vss}
T {series pair} 600 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 1340 0 0 {name=ADNC W=5.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 1310 0 1 {name=l125 lab=ad}
C {lab_pin.sym} 1260 1340 0 0 {name=l126 lab=rst}
C {lab_pin.sym} 1300 1370 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 1300 1340 0 1 {name=l128 lab=vss}
T {5.0 um reset leg: clears the armed latch early in the reset pulse} 1240 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1920 1340 0 0 {name=ADPA W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1940 1310 0 1 {name=l129 lab=ady}
C {lab_pin.sym} 1900 1340 0 0 {name=l130 lab=fb}
C {lab_pin.sym} 1940 1370 0 1 {name=l131 lab=ad}
C {lab_pin.sym} 1940 1340 0 1 {name=l132 lab=vdd}
T {pull-up, in series with the third input} 1880 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1580 0 0 {name=ADPB W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1550 0 1 {name=l133 lab=ady}
C {lab_pin.sym} -20 1580 0 0 {name=l134 lab=abd}
C {lab_pin.sym} 20 1610 0 1 {name=l135 lab=ad}
C {lab_pin.sym} 20 1580 0 1 {name=l136 lab=vdd}
T {pull-up} -40 1630 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 1580 0 0 {name=ADPC W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 1550 0 1 {name=l137 lab=vdd}
C {lab_pin.sym} 620 1580 0 0 {name=l138 lab=rst}
C {lab_pin.sym} 660 1610 0 1 {name=l139 lab=ady}
C {lab_pin.sym} 660 1580 0 1 {name=l140 lab=vdd}
T {third input pmos} 600 1630 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 1580 0 0 {name=IADP W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 1550 0 1 {name=l141 lab=vdd}
C {lab_pin.sym} 1260 1580 0 0 {name=l142 lab=ad}
C {lab_pin.sym} 1300 1610 0 1 {name=l143 lab=abd}
C {lab_pin.sym} 1300 1580 0 1 {name=l144 lab=vdd}
T {keeper inverter, minimum} 1240 1630 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1920 1580 0 0 {name=IADN W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1940 1550 0 1 {name=l145 lab=abd}
C {lab_pin.sym} 1900 1580 0 0 {name=l146 lab=ad}
C {lab_pin.sym} 1940 1610 0 1 {name=l147 lab=vss}
C {lab_pin.sym} 1940 1580 0 1 {name=l148 lab=vss}
T {keeper inverter, minimum} 1880 1630 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1820 0 0 {name=ZDNA W=2.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1790 0 1 {name=l149 lab=zd}
C {lab_pin.sym} -20 1820 0 0 {name=l150 lab=fb}
C {lab_pin.sym} 20 1850 0 1 {name=l151 lab=zdx}
C {lab_pin.sym} 20 1820 0 1 {name=l152 lab=vss}
T {zd = !((fb & ad) | qd): 2.0 um set stack, zd falls fast on the edge} -40 1870 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 1820 0 0 {name=ZDNB W=2.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 1790 0 1 {name=l153 lab=zdx}
C {lab_pin.sym} 620 1820 0 0 {name=l154 lab=ad}
C {lab_pin.sym} 660 1850 0 1 {name=l155 lab=vss}
C {lab_pin.sym} 660 1820 0 1 {name=l156 lab=vss}
T {series pair} 600 1870 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 1820 0 0 {name=ZDNC W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 1790 0 1 {name=l157 lab=zd}
C {lab_pin.sym} 1260 1820 0 0 {name=l158 lab=qd}
C {lab_pin.sym} 1300 1850 0 1 {name=l159 lab=vss}
C {lab_pin.sym} 1300 1820 0 1 {name=l160 lab=vss}
T {holding leg, minimum} 1240 1870 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1920 1820 0 0 {name=ZDPA W=5.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1940 1790 0 1 {name=l161 lab=vdd}
C {lab_pin.sym} 1900 1820 0 0 {name=l162 lab=fb}
C {lab_pin.sym} 1940 1850 0 1 {name=l163 lab=zdy}
C {lab_pin.sym} 1940 1820 0 1 {name=l164 lab=vdd}
T {5.0 um pull-up from vdd: z rises well inside the reset pulse} 1880 1870 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2060 0 0 {name=ZDPB W=5.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2030 0 1 {name=l165 lab=vdd}
C {lab_pin.sym} -20 2060 0 0 {name=l166 lab=ad}
C {lab_pin.sym} 20 2090 0 1 {name=l167 lab=zdy}
C {lab_pin.sym} 20 2060 0 1 {name=l168 lab=vdd}
T {5.0 um pull-up from vdd} -40 2110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 2060 0 0 {name=ZDPC W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 2030 0 1 {name=l169 lab=zdy}
C {lab_pin.sym} 620 2060 0 0 {name=l170 lab=qd}
C {lab_pin.sym} 660 2090 0 1 {name=l171 lab=zd}
C {lab_pin.sym} 660 2060 0 1 {name=l172 lab=vdd}
T {third input pmos at the output side: no pulse-width memory} 600 2110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 2060 0 0 {name=ZRD W=5.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 2030 0 1 {name=l173 lab=zdy}
C {lab_pin.sym} 1260 2060 0 0 {name=l174 lab=rstb}
C {lab_pin.sym} 1300 2090 0 1 {name=l175 lab=zd}
C {lab_pin.sym} 1300 2060 0 1 {name=l176 lab=vdd}
T {5.0 um reset pull-up of zd beside the qd pmos: the same start on both sides whatever the pulse width} 1240 2110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1920 2060 0 0 {name=QDP1 W=1.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1940 2030 0 1 {name=l177 lab=vdd}
C {lab_pin.sym} 1900 2060 0 0 {name=l178 lab=rst}
C {lab_pin.sym} 1940 2090 0 1 {name=l179 lab=qdy}
C {lab_pin.sym} 1940 2060 0 1 {name=l180 lab=vdd}
T {qd = nor(rst, zd): light, it only holds zd} 1880 2110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2300 0 0 {name=QDP2 W=1.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2270 0 1 {name=l181 lab=qdy}
C {lab_pin.sym} -20 2300 0 0 {name=l182 lab=zd}
C {lab_pin.sym} 20 2330 0 1 {name=l183 lab=qd}
C {lab_pin.sym} 20 2300 0 1 {name=l184 lab=vdd}
T {series pmos} -40 2350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 2300 0 0 {name=QDN1 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 2270 0 1 {name=l185 lab=qd}
C {lab_pin.sym} 620 2300 0 0 {name=l186 lab=rst}
C {lab_pin.sym} 660 2330 0 1 {name=l187 lab=vss}
C {lab_pin.sym} 660 2300 0 1 {name=l188 lab=vss}
T {reset pull-down} 600 2350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 2300 0 0 {name=QDN2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 2270 0 1 {name=l189 lab=qd}
C {lab_pin.sym} 1260 2300 0 0 {name=l190 lab=zd}
C {lab_pin.sym} 1300 2330 0 1 {name=l191 lab=vss}
C {lab_pin.sym} 1300 2300 0 1 {name=l192 lab=vss}
T {minimum} 1240 2350 0 0 0.2 0.2 {}
T {dn/dnb from zd: n1d = !zd; dn through two more inverters, dnb through an always-on transmission gate (delay of an inverter) and one inverter} -400 2490 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2600 0 0 {name=BD1P W=5.2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2570 0 1 {name=l193 lab=vdd}
C {lab_pin.sym} -20 2600 0 0 {name=l194 lab=zd}
C {lab_pin.sym} 20 2630 0 1 {name=l195 lab=n1d}
C {lab_pin.sym} 20 2600 0 1 {name=l196 lab=vdd}
T {2.6/5.2: fast rise on the edge; also the reset nand input} -40 2650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 2600 0 0 {name=BD1N W=2.6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 2570 0 1 {name=l197 lab=n1d}
C {lab_pin.sym} 620 2600 0 0 {name=l198 lab=zd}
C {lab_pin.sym} 660 2630 0 1 {name=l199 lab=vss}
C {lab_pin.sym} 660 2600 0 1 {name=l200 lab=vss}
T {2.6/5.2: fast rise on the edge; also the reset nand input} 600 2650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 2600 0 0 {name=BD2P W=3.6 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 2570 0 1 {name=l201 lab=vdd}
C {lab_pin.sym} 1260 2600 0 0 {name=l202 lab=n1d}
C {lab_pin.sym} 1300 2630 0 1 {name=l203 lab=n2d}
C {lab_pin.sym} 1300 2600 0 1 {name=l204 lab=vdd}
T {1.8/3.6 inverter leg: with the gate leg it sets the dn/dnb skew (under 6 ps)} 1240 2650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1920 2600 0 0 {name=BD2N W=1.8 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1940 2570 0 1 {name=l205 lab=n2d}
C {lab_pin.sym} 1900 2600 0 0 {name=l206 lab=n1d}
C {lab_pin.sym} 1940 2630 0 1 {name=l207 lab=vss}
C {lab_pin.sym} 1940 2600 0 1 {name=l208 lab=vss}
T {1.8/3.6 inverter leg: with the gate leg it sets the dn/dnb skew (under 6 ps)} 1880 2650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2840 0 0 {name=TDN W=0.7 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2810 0 1 {name=l209 lab=n3d}
C {lab_pin.sym} -20 2840 0 0 {name=l210 lab=vdd}
C {lab_pin.sym} 20 2870 0 1 {name=l211 lab=n1d}
C {lab_pin.sym} 20 2840 0 1 {name=l212 lab=vss}
T {0.7/1.4 transmission gate, always on: delay equal to the inverter leg} -40 2890 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 2840 0 0 {name=TDP W=1.4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 2810 0 1 {name=l213 lab=n1d}
C {lab_pin.sym} 620 2840 0 0 {name=l214 lab=vss}
C {lab_pin.sym} 660 2870 0 1 {name=l215 lab=n3d}
C {lab_pin.sym} 660 2840 0 1 {name=l216 lab=vdd}
T {transmission gate leg} 600 2890 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 2840 0 0 {name=BD3P W=4.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 2810 0 1 {name=l217 lab=vdd}
C {lab_pin.sym} 1260 2840 0 0 {name=l218 lab=n2d}
C {lab_pin.sym} 1300 2870 0 1 {name=l219 lab=dn}
C {lab_pin.sym} 1300 2840 0 1 {name=l220 lab=vdd}
T {2.4/4.0: drives dn, the pump input (7 fF) plus 10 fF} 1240 2890 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1920 2840 0 0 {name=BD3N W=2.4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1940 2810 0 1 {name=l221 lab=dn}
C {lab_pin.sym} 1900 2840 0 0 {name=l222 lab=n2d}
C {lab_pin.sym} 1940 2870 0 1 {name=l223 lab=vss}
C {lab_pin.sym} 1940 2840 0 1 {name=l224 lab=vss}
T {2.4/4.0: drives dn, the pump input (7 fF) plus 10 fF} 1880 2890 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 3080 0 0 {name=BD4P W=2.4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 3050 0 1 {name=l225 lab=vdd}
C {lab_pin.sym} -20 3080 0 0 {name=l226 lab=n3d}
C {lab_pin.sym} 20 3110 0 1 {name=l227 lab=dnb}
C {lab_pin.sym} 20 3080 0 1 {name=l228 lab=vdd}
T {1.2/2.4: drives dnb, the pump input (7 fF)} -40 3130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 3080 0 0 {name=BD4N W=1.2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 3050 0 1 {name=l229 lab=dnb}
C {lab_pin.sym} 620 3080 0 0 {name=l230 lab=n3d}
C {lab_pin.sym} 660 3110 0 1 {name=l231 lab=vss}
C {lab_pin.sym} 660 3080 0 1 {name=l232 lab=vss}
T {1.2/2.4: drives dnb, the pump input (7 fF)} 600 3130 0 0 0.2 0.2 {}
T {reset: nand of n1u and n1d and one inverter. rst can end only after both z have risen, which needs both armed latches cleared: the reset is self-timed (150-250 ps pulses)} -400 3270 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3380 0 0 {name=RSN1 W=3.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 3350 0 1 {name=l233 lab=rstb}
C {lab_pin.sym} -20 3380 0 0 {name=l234 lab=n1u}
C {lab_pin.sym} 20 3410 0 1 {name=l235 lab=rsx}
C {lab_pin.sym} 20 3380 0 1 {name=l236 lab=vss}
T {3.0 um nand series pair: its width trims the reset pulse} -40 3430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 3380 0 0 {name=RSN2 W=3.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 3350 0 1 {name=l237 lab=rsx}
C {lab_pin.sym} 620 3380 0 0 {name=l238 lab=n1d}
C {lab_pin.sym} 660 3410 0 1 {name=l239 lab=vss}
C {lab_pin.sym} 660 3380 0 1 {name=l240 lab=vss}
T {nand series pair} 600 3430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 3380 0 0 {name=RSP1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 3350 0 1 {name=l241 lab=vdd}
C {lab_pin.sym} 1260 3380 0 0 {name=l242 lab=n1u}
C {lab_pin.sym} 1300 3410 0 1 {name=l243 lab=rstb}
C {lab_pin.sym} 1300 3380 0 1 {name=l244 lab=vdd}
T {minimum} 1240 3430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1920 3380 0 0 {name=RSP2 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1940 3350 0 1 {name=l245 lab=vdd}
C {lab_pin.sym} 1900 3380 0 0 {name=l246 lab=n1d}
C {lab_pin.sym} 1940 3410 0 1 {name=l247 lab=rstb}
C {lab_pin.sym} 1940 3380 0 1 {name=l248 lab=vdd}
T {minimum} 1880 3430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 3620 0 0 {name=RDP W=7.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 3590 0 1 {name=l249 lab=vdd}
C {lab_pin.sym} -20 3620 0 0 {name=l250 lab=rstb}
C {lab_pin.sym} 20 3650 0 1 {name=l251 lab=rst}
C {lab_pin.sym} 20 3620 0 1 {name=l252 lab=vdd}
T {3.5/7.0: drives rst into the eight reset gates} -40 3670 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 3620 0 0 {name=RDN W=3.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 3590 0 1 {name=l253 lab=rst}
C {lab_pin.sym} 620 3620 0 0 {name=l254 lab=rstb}
C {lab_pin.sym} 660 3650 0 1 {name=l255 lab=vss}
C {lab_pin.sym} 660 3620 0 1 {name=l256 lab=vss}
T {3.5/7.0: drives rst into the eight reset gates} 600 3670 0 0 0.2 0.2 {}
T {wire loads (2 fF a net, 5 fF for runs over 50 um)} -400 3810 0 0 0.4 0.4 {}
C {capa.sym} 0 3920 0 0 {name=Cw1 value=2f m=1}
C {lab_pin.sym} 0 3890 0 0 {name=l257 lab=abd}
C {lab_pin.sym} 0 3950 0 0 {name=l258 lab=vss}
C {capa.sym} 640 3920 0 0 {name=Cw2 value=2f m=1}
C {lab_pin.sym} 640 3890 0 0 {name=l259 lab=abu}
C {lab_pin.sym} 640 3950 0 0 {name=l260 lab=vss}
C {capa.sym} 1280 3920 0 0 {name=Cw3 value=2f m=1}
C {lab_pin.sym} 1280 3890 0 0 {name=l261 lab=ad}
C {lab_pin.sym} 1280 3950 0 0 {name=l262 lab=vss}
C {capa.sym} 1920 3920 0 0 {name=Cw4 value=2f m=1}
C {lab_pin.sym} 1920 3890 0 0 {name=l263 lab=adx}
C {lab_pin.sym} 1920 3950 0 0 {name=l264 lab=vss}
C {capa.sym} 0 4160 0 0 {name=Cw5 value=2f m=1}
C {lab_pin.sym} 0 4130 0 0 {name=l265 lab=ady}
C {lab_pin.sym} 0 4190 0 0 {name=l266 lab=vss}
C {capa.sym} 640 4160 0 0 {name=Cw6 value=2f m=1}
C {lab_pin.sym} 640 4130 0 0 {name=l267 lab=au}
C {lab_pin.sym} 640 4190 0 0 {name=l268 lab=vss}
C {capa.sym} 1280 4160 0 0 {name=Cw7 value=2f m=1}
C {lab_pin.sym} 1280 4130 0 0 {name=l269 lab=aux}
C {lab_pin.sym} 1280 4190 0 0 {name=l270 lab=vss}
C {capa.sym} 1920 4160 0 0 {name=Cw8 value=2f m=1}
C {lab_pin.sym} 1920 4130 0 0 {name=l271 lab=auy}
C {lab_pin.sym} 1920 4190 0 0 {name=l272 lab=vss}
C {capa.sym} 0 4400 0 0 {name=Cw9 value=2f m=1}
C {lab_pin.sym} 0 4370 0 0 {name=l273 lab=n1d}
C {lab_pin.sym} 0 4430 0 0 {name=l274 lab=vss}
C {capa.sym} 640 4400 0 0 {name=Cw10 value=2f m=1}
C {lab_pin.sym} 640 4370 0 0 {name=l275 lab=n1u}
C {lab_pin.sym} 640 4430 0 0 {name=l276 lab=vss}
C {capa.sym} 1280 4400 0 0 {name=Cw11 value=2f m=1}
C {lab_pin.sym} 1280 4370 0 0 {name=l277 lab=n2d}
C {lab_pin.sym} 1280 4430 0 0 {name=l278 lab=vss}
C {capa.sym} 1920 4400 0 0 {name=Cw12 value=2f m=1}
C {lab_pin.sym} 1920 4370 0 0 {name=l279 lab=n2u}
C {lab_pin.sym} 1920 4430 0 0 {name=l280 lab=vss}
C {capa.sym} 0 4640 0 0 {name=Cw13 value=2f m=1}
C {lab_pin.sym} 0 4610 0 0 {name=l281 lab=n3d}
C {lab_pin.sym} 0 4670 0 0 {name=l282 lab=vss}
C {capa.sym} 640 4640 0 0 {name=Cw14 value=2f m=1}
C {lab_pin.sym} 640 4610 0 0 {name=l283 lab=n3u}
C {lab_pin.sym} 640 4670 0 0 {name=l284 lab=vss}
C {capa.sym} 1280 4640 0 0 {name=Cw15 value=2f m=1}
C {lab_pin.sym} 1280 4610 0 0 {name=l285 lab=qd}
C {lab_pin.sym} 1280 4670 0 0 {name=l286 lab=vss}
C {capa.sym} 1920 4640 0 0 {name=Cw16 value=2f m=1}
C {lab_pin.sym} 1920 4610 0 0 {name=l287 lab=qdy}
C {lab_pin.sym} 1920 4670 0 0 {name=l288 lab=vss}
C {capa.sym} 0 4880 0 0 {name=Cw17 value=2f m=1}
C {lab_pin.sym} 0 4850 0 0 {name=l289 lab=qu}
C {lab_pin.sym} 0 4910 0 0 {name=l290 lab=vss}
C {capa.sym} 640 4880 0 0 {name=Cw18 value=2f m=1}
C {lab_pin.sym} 640 4850 0 0 {name=l291 lab=quy}
C {lab_pin.sym} 640 4910 0 0 {name=l292 lab=vss}
C {capa.sym} 1280 4880 0 0 {name=Cw19 value=2f m=1}
C {lab_pin.sym} 1280 4850 0 0 {name=l293 lab=rst}
C {lab_pin.sym} 1280 4910 0 0 {name=l294 lab=vss}
C {capa.sym} 1920 4880 0 0 {name=Cw20 value=2f m=1}
C {lab_pin.sym} 1920 4850 0 0 {name=l295 lab=rstb}
C {lab_pin.sym} 1920 4910 0 0 {name=l296 lab=vss}
C {capa.sym} 0 5120 0 0 {name=Cw21 value=2f m=1}
C {lab_pin.sym} 0 5090 0 0 {name=l297 lab=rsx}
C {lab_pin.sym} 0 5150 0 0 {name=l298 lab=vss}
C {capa.sym} 640 5120 0 0 {name=Cw22 value=2f m=1}
C {lab_pin.sym} 640 5090 0 0 {name=l299 lab=zd}
C {lab_pin.sym} 640 5150 0 0 {name=l300 lab=vss}
C {capa.sym} 1280 5120 0 0 {name=Cw23 value=2f m=1}
C {lab_pin.sym} 1280 5090 0 0 {name=l301 lab=zdx}
C {lab_pin.sym} 1280 5150 0 0 {name=l302 lab=vss}
C {capa.sym} 1920 5120 0 0 {name=Cw24 value=2f m=1}
C {lab_pin.sym} 1920 5090 0 0 {name=l303 lab=zdy}
C {lab_pin.sym} 1920 5150 0 0 {name=l304 lab=vss}
C {capa.sym} 0 5360 0 0 {name=Cw25 value=2f m=1}
C {lab_pin.sym} 0 5330 0 0 {name=l305 lab=zu}
C {lab_pin.sym} 0 5390 0 0 {name=l306 lab=vss}
C {capa.sym} 640 5360 0 0 {name=Cw26 value=2f m=1}
C {lab_pin.sym} 640 5330 0 0 {name=l307 lab=zux}
C {lab_pin.sym} 640 5390 0 0 {name=l308 lab=vss}
C {capa.sym} 1280 5360 0 0 {name=Cw27 value=2f m=1}
C {lab_pin.sym} 1280 5330 0 0 {name=l309 lab=zuy}
C {lab_pin.sym} 1280 5390 0 0 {name=l310 lab=vss}
