v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {prescaler23: TSPC divide by 2, or by 3 while mc is high (mc sampled at the rising edge of out)} -200 -540 0 0 0.5 0.5 {}
T {in: divbuf out. mc: from pcounter; out: rises once every 2 input cycles, or 3 when mc was high at the rising edge of in} -200 -480 0 0 0.3 0.3 {}
T {where out rises (that out cycle is the long one). out rises 213 ps after in (tt). 0.16 mW at 1.1 GHz (bench divider).} -200 -440 0 0 0.3 0.3 {}
T {Flop 1 holds a, flop 2 b (TSPC, both with their logic in the first stage): a <- nand(a,b), b <- nand(mc,not a).} -200 -400 0 0 0.3 0.3 {}
C {ipin.sym} -600 0 0 0 {name=p1 lab=in}
C {ipin.sym} -600 60 0 0 {name=p2 lab=mc}
C {opin.sym} -600 120 0 0 {name=p3 lab=out}
C {iopin.sym} -600 180 0 0 {name=p4 lab=vdd}
C {iopin.sym} -600 240 0 0 {name=p5 lab=vss}
T {wire loads: 2 fF on every net inside the leaf (before layout)} -200 2060 0 0 0.4 0.4 {}
C {capa.sym} 0 2200 0 0 {name=Cw1 value=2f m=1}
C {lab_pin.sym} 0 2170 0 1 {name=lw0a lab=a}
C {lab_pin.sym} 0 2230 0 1 {name=lw0b lab=vss}
C {capa.sym} 140 2200 0 0 {name=Cw2 value=2f m=1}
C {lab_pin.sym} 140 2170 0 1 {name=lw1a lab=ao}
C {lab_pin.sym} 140 2230 0 1 {name=lw1b lab=vss}
C {capa.sym} 280 2200 0 0 {name=Cw3 value=2f m=1}
C {lab_pin.sym} 280 2170 0 1 {name=lw2a lab=b}
C {lab_pin.sym} 280 2230 0 1 {name=lw2b lab=vss}
C {capa.sym} 420 2200 0 0 {name=Cw4 value=2f m=1}
C {lab_pin.sym} 420 2170 0 1 {name=lw3a lab=na}
C {lab_pin.sym} 420 2230 0 1 {name=lw3b lab=vss}
C {capa.sym} 560 2200 0 0 {name=Cw5 value=2f m=1}
C {lab_pin.sym} 560 2170 0 1 {name=lw4a lab=u1}
C {lab_pin.sym} 560 2230 0 1 {name=lw4b lab=vss}
C {capa.sym} 700 2200 0 0 {name=Cw6 value=2f m=1}
C {lab_pin.sym} 700 2170 0 1 {name=lw5a lab=u2}
C {lab_pin.sym} 700 2230 0 1 {name=lw5b lab=vss}
C {capa.sym} 840 2200 0 0 {name=Cw7 value=2f m=1}
C {lab_pin.sym} 840 2170 0 1 {name=lw6a lab=v1}
C {lab_pin.sym} 840 2230 0 1 {name=lw6b lab=vss}
C {capa.sym} 980 2200 0 0 {name=Cw8 value=2f m=1}
C {lab_pin.sym} 980 2170 0 1 {name=lw7a lab=v2}
C {lab_pin.sym} 980 2230 0 1 {name=lw7b lab=vss}
C {capa.sym} 1120 2200 0 0 {name=Cw9 value=2f m=1}
C {lab_pin.sym} 1120 2170 0 1 {name=lw8a lab=w1}
C {lab_pin.sym} 1120 2230 0 1 {name=lw8b lab=vss}
C {capa.sym} 1260 2200 0 0 {name=Cw10 value=2f m=1}
C {lab_pin.sym} 1260 2170 0 1 {name=lw9a lab=w2}
C {lab_pin.sym} 1260 2230 0 1 {name=lw9b lab=vss}
C {capa.sym} 1400 2200 0 0 {name=Cw11 value=2f m=1}
C {lab_pin.sym} 1400 2170 0 1 {name=lw10a lab=x1}
C {lab_pin.sym} 1400 2230 0 1 {name=lw10b lab=vss}
C {capa.sym} 1540 2200 0 0 {name=Cw12 value=2f m=1}
C {lab_pin.sym} 1540 2170 0 1 {name=lw11a lab=x2}
C {lab_pin.sym} 1540 2230 0 1 {name=lw11b lab=vss}
C {capa.sym} 1680 2200 0 0 {name=Cw13 value=2f m=1}
C {lab_pin.sym} 1680 2170 0 1 {name=lw12a lab=y1}
C {lab_pin.sym} 1680 2230 0 1 {name=lw12b lab=vss}
C {capa.sym} 1820 2200 0 0 {name=Cw14 value=2f m=1}
C {lab_pin.sym} 1820 2170 0 1 {name=lw13a lab=y2}
C {lab_pin.sym} 1820 2230 0 1 {name=lw13b lab=vss}
C {capa.sym} 1960 2200 0 0 {name=Cw15 value=2f m=1}
C {lab_pin.sym} 1960 2170 0 1 {name=lw14a lab=z1}
C {lab_pin.sym} 1960 2230 0 1 {name=lw14b lab=vss}
C {capa.sym} 2100 2200 0 0 {name=Cw16 value=2f m=1}
C {lab_pin.sym} 2100 2170 0 1 {name=lw15a lab=z2}
C {lab_pin.sym} 2100 2230 0 1 {name=lw15b lab=vss}
T {flop 1: TSPC; first stage is NAND(a,b) so a <- nand(a,b) at the rising edge of in} -200 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP11 W=2.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=a}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 30 0 1 {name=l4 lab=u1}
C {lab_pin.sym} 20 0 0 1 {name=l5 lab=vdd}
T {2.0 um: parallel pull-up of the NAND: with the clock pfet it charges x1 in half a 3 GHz period} -40 50 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=MP12 W=2.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 0 0 0 {name=l8 lab=b}
C {lab_pin.sym} 820 -30 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 820 30 0 1 {name=l10 lab=u1}
C {lab_pin.sym} 820 0 0 1 {name=l11 lab=vdd}
T {2.0 um: parallel pull-up} 760 50 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=MP13 W=2.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 0 0 0 {name=l14 lab=in}
C {lab_pin.sym} 1620 -30 0 1 {name=l15 lab=u1}
C {lab_pin.sym} 1620 30 0 1 {name=l16 lab=x1}
C {lab_pin.sym} 1620 0 0 1 {name=l17 lab=vdd}
T {2.0 um: clock switch in series, open while in is low} 1560 50 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 0 0 0 {name=MN11 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2380 0 0 0 {name=l20 lab=a}
C {lab_pin.sym} 2420 -30 0 1 {name=l21 lab=x1}
C {lab_pin.sym} 2420 30 0 1 {name=l22 lab=v1}
C {lab_pin.sym} 2420 0 0 1 {name=l23 lab=vss}
T {0.84 um: series pull-down of the NAND} 2360 50 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 0 0 0 {name=MN12 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3180 0 0 0 {name=l26 lab=b}
C {lab_pin.sym} 3220 -30 0 1 {name=l27 lab=v1}
C {lab_pin.sym} 3220 30 0 1 {name=l28 lab=vss}
C {lab_pin.sym} 3220 0 0 1 {name=l29 lab=vss}
T {0.84 um: series pull-down} 3160 50 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 4000 0 0 0 {name=MP14 W=1.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3980 0 0 0 {name=l32 lab=in}
C {lab_pin.sym} 4020 -30 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 4020 30 0 1 {name=l34 lab=y1}
C {lab_pin.sym} 4020 0 0 1 {name=l35 lab=vdd}
T {1.0 um: precharges y1 while in is low} 3960 50 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MN13 W=2.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 300 0 0 {name=l38 lab=x1}
C {lab_pin.sym} 20 270 0 1 {name=l39 lab=y1}
C {lab_pin.sym} 20 330 0 1 {name=l40 lab=w1}
C {lab_pin.sym} 20 300 0 1 {name=l41 lab=vss}
T {2.0 um: discharges y1 right after the rising edge, before the clocked output pull-down dents a (1 um let it dip to 0.7 V)} -40 350 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 300 0 0 {name=MN14 W=2.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 300 0 0 {name=l44 lab=in}
C {lab_pin.sym} 820 270 0 1 {name=l45 lab=w1}
C {lab_pin.sym} 820 330 0 1 {name=l46 lab=vss}
C {lab_pin.sym} 820 300 0 1 {name=l47 lab=vss}
T {2.0 um: clock foot, series with the one above} 760 350 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 300 0 0 {name=MP15 W=2.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 300 0 0 {name=l50 lab=y1}
C {lab_pin.sym} 1620 270 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 1620 330 0 1 {name=l52 lab=a}
C {lab_pin.sym} 1620 300 0 1 {name=l53 lab=vdd}
T {2.0 um: output pull-up; a's rising edge starts the divide-by-3 path} 1560 350 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 300 0 0 {name=MN15 W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2380 300 0 0 {name=l56 lab=in}
C {lab_pin.sym} 2420 270 0 1 {name=l57 lab=a}
C {lab_pin.sym} 2420 330 0 1 {name=l58 lab=z1}
C {lab_pin.sym} 2420 300 0 1 {name=l59 lab=vss}
T {1.0 um: output pull-down, clock on top} 2360 350 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 300 0 0 {name=MN16 W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3180 300 0 0 {name=l62 lab=y1}
C {lab_pin.sym} 3220 270 0 1 {name=l63 lab=z1}
C {lab_pin.sym} 3220 330 0 1 {name=l64 lab=vss}
C {lab_pin.sym} 3220 300 0 1 {name=l65 lab=vss}
T {1.0 um: series with the clock nfet} 3160 350 0 0 0.18 0.18 {}
T {flop 2: TSPC; first stage is NAND(mc,na) so b <- nand(mc,na) at the rising edge of in} -200 580 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 700 0 0 {name=MP21 W=2.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 700 0 0 {name=l69 lab=mc}
C {lab_pin.sym} 20 670 0 1 {name=l70 lab=vdd}
C {lab_pin.sym} 20 730 0 1 {name=l71 lab=u2}
C {lab_pin.sym} 20 700 0 1 {name=l72 lab=vdd}
T {2.0 um: parallel pull-up of the NAND: with the clock pfet it charges x2 in half a 3 GHz period} -40 750 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 700 0 0 {name=MP22 W=2.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 700 0 0 {name=l75 lab=na}
C {lab_pin.sym} 820 670 0 1 {name=l76 lab=vdd}
C {lab_pin.sym} 820 730 0 1 {name=l77 lab=u2}
C {lab_pin.sym} 820 700 0 1 {name=l78 lab=vdd}
T {2.0 um: parallel pull-up} 760 750 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 700 0 0 {name=MP23 W=2.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 700 0 0 {name=l81 lab=in}
C {lab_pin.sym} 1620 670 0 1 {name=l82 lab=u2}
C {lab_pin.sym} 1620 730 0 1 {name=l83 lab=x2}
C {lab_pin.sym} 1620 700 0 1 {name=l84 lab=vdd}
T {2.0 um: clock switch in series, open while in is low} 1560 750 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 700 0 0 {name=MN21 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2380 700 0 0 {name=l87 lab=mc}
C {lab_pin.sym} 2420 670 0 1 {name=l88 lab=x2}
C {lab_pin.sym} 2420 730 0 1 {name=l89 lab=v2}
C {lab_pin.sym} 2420 700 0 1 {name=l90 lab=vss}
T {0.84 um: series pull-down of the NAND} 2360 750 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 700 0 0 {name=MN22 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3180 700 0 0 {name=l93 lab=na}
C {lab_pin.sym} 3220 670 0 1 {name=l94 lab=v2}
C {lab_pin.sym} 3220 730 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 3220 700 0 1 {name=l96 lab=vss}
T {0.84 um: series pull-down} 3160 750 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 4000 700 0 0 {name=MP24 W=1.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3980 700 0 0 {name=l99 lab=in}
C {lab_pin.sym} 4020 670 0 1 {name=l100 lab=vdd}
C {lab_pin.sym} 4020 730 0 1 {name=l101 lab=y2}
C {lab_pin.sym} 4020 700 0 1 {name=l102 lab=vdd}
T {1.0 um: precharges y2 while in is low} 3960 750 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1000 0 0 {name=MN23 W=2.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 1000 0 0 {name=l105 lab=x2}
C {lab_pin.sym} 20 970 0 1 {name=l106 lab=y2}
C {lab_pin.sym} 20 1030 0 1 {name=l107 lab=w2}
C {lab_pin.sym} 20 1000 0 1 {name=l108 lab=vss}
T {2.0 um: discharges y2 right after the rising edge, before the clocked output pull-down dents b (1 um let it dip to 0.7 V)} -40 1050 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1000 0 0 {name=MN24 W=2.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 1000 0 0 {name=l111 lab=in}
C {lab_pin.sym} 820 970 0 1 {name=l112 lab=w2}
C {lab_pin.sym} 820 1030 0 1 {name=l113 lab=vss}
C {lab_pin.sym} 820 1000 0 1 {name=l114 lab=vss}
T {2.0 um: clock foot, series with the one above} 760 1050 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1000 0 0 {name=MP25 W=2.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 1000 0 0 {name=l117 lab=y2}
C {lab_pin.sym} 1620 970 0 1 {name=l118 lab=vdd}
C {lab_pin.sym} 1620 1030 0 1 {name=l119 lab=b}
C {lab_pin.sym} 1620 1000 0 1 {name=l120 lab=vdd}
T {2.0 um: output pull-up; b's rising edge starts the divide-by-3 path} 1560 1050 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1000 0 0 {name=MN25 W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2380 1000 0 0 {name=l123 lab=in}
C {lab_pin.sym} 2420 970 0 1 {name=l124 lab=b}
C {lab_pin.sym} 2420 1030 0 1 {name=l125 lab=z2}
C {lab_pin.sym} 2420 1000 0 1 {name=l126 lab=vss}
T {1.0 um: output pull-down, clock on top} 2360 1050 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 1000 0 0 {name=MN26 W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3180 1000 0 0 {name=l129 lab=y2}
C {lab_pin.sym} 3220 970 0 1 {name=l130 lab=z2}
C {lab_pin.sym} 3220 1030 0 1 {name=l131 lab=vss}
C {lab_pin.sym} 3220 1000 0 1 {name=l132 lab=vss}
T {1.0 um: series with the clock nfet} 3160 1050 0 0 0.18 0.18 {}
T {na = not a feeds flop 2; out = a through two inverters of its own (rises where mc is sampled)} -200 1280 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1400 0 0 {name=MNG1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 1400 0 0 {name=l136 lab=a}
C {lab_pin.sym} 20 1370 0 1 {name=l137 lab=na}
C {lab_pin.sym} 20 1430 0 1 {name=l138 lab=vss}
C {lab_pin.sym} 20 1400 0 1 {name=l139 lab=vss}
T {0.42 um: small load on the dynamic node a} -40 1450 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1400 0 0 {name=MPG2 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 1400 0 0 {name=l142 lab=a}
C {lab_pin.sym} 820 1370 0 1 {name=l143 lab=vdd}
C {lab_pin.sym} 820 1430 0 1 {name=l144 lab=na}
C {lab_pin.sym} 820 1400 0 1 {name=l145 lab=vdd}
T {0.84 um: twice the nfet} 760 1450 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1400 0 0 {name=MNG3 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 1400 0 0 {name=l148 lab=a}
C {lab_pin.sym} 1620 1370 0 1 {name=l149 lab=ao}
C {lab_pin.sym} 1620 1430 0 1 {name=l150 lab=vss}
C {lab_pin.sym} 1620 1400 0 1 {name=l151 lab=vss}
T {0.42 um: small load on the dynamic node a} 1560 1450 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 1400 0 0 {name=MPG4 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2380 1400 0 0 {name=l154 lab=a}
C {lab_pin.sym} 2420 1370 0 1 {name=l155 lab=vdd}
C {lab_pin.sym} 2420 1430 0 1 {name=l156 lab=ao}
C {lab_pin.sym} 2420 1400 0 1 {name=l157 lab=vdd}
T {0.84 um: twice the nfet} 2360 1450 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 1400 0 0 {name=MNG5 W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3180 1400 0 0 {name=l160 lab=ao}
C {lab_pin.sym} 3220 1370 0 1 {name=l161 lab=out}
C {lab_pin.sym} 3220 1430 0 1 {name=l162 lab=vss}
C {lab_pin.sym} 3220 1400 0 1 {name=l163 lab=vss}
T {1.0 um: drives the counter's clock inverter and wire (about 8 fF)} 3160 1450 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 4000 1400 0 0 {name=MPG6 W=2.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3980 1400 0 0 {name=l166 lab=ao}
C {lab_pin.sym} 4020 1370 0 1 {name=l167 lab=vdd}
C {lab_pin.sym} 4020 1430 0 1 {name=l168 lab=out}
C {lab_pin.sym} 4020 1400 0 1 {name=l169 lab=vdd}
T {2.0 um: twice the nfet} 3960 1450 0 0 0.18 0.18 {}
