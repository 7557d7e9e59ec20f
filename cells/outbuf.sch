v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -300 0 0 {name=p1 lab=in}
C {opin.sym} -600 -260 0 0 {name=p2 lab=out}
C {iopin.sym} -600 -220 0 0 {name=p3 lab=vdd}
C {iopin.sym} -600 -180 0 0 {name=p4 lab=vss}
T {outbuf: ring node out1 to clkout (100 fF). in is ac-coupled by c1 into m1, an inverter held at its own trip point by r1:} -600 -485 0 0 0.2 0.2 {}
T {the ring's level does not matter, m1's own offset is largely fed back out, and m2, m3 and m4 taper} -600 -460 0 0 0.2 0.2 {}
T {to the load. input load 3.8-4.5 fF, 5.1 fF at ss_hot (charge over the 10-90 % edges of the ring): c1 in series with node a.} -600 -435 0 0 0.2 0.2 {}
T {four stages, so each clkout edge passes two nfet and two pfet edges and the chain's skew does not move with temperature.} -600 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -400 0 0 0 {name=C1 model=cap_mim_m3_1 W=1.75 L=1.75 MF=1 spiceprefix=X}
C {lab_pin.sym} -400 -30 0 0 {name=l1 sig_type=std_logic lab=in}
C {lab_pin.sym} -400 30 0 0 {name=l2 sig_type=std_logic lab=a}
T {1.75x1.75 um (7.2 fF): 0.48 V of the ring's 1.2 V reach a;} -360 -30 0 0 0.2 0.2 {}
T {larger raises the input load towards that of node a (~12 fF)} -360 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} -150 0 0 0 {name=R1 L=17.5 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} -150 -30 0 0 {name=l3 sig_type=std_logic lab=m}
C {lab_pin.sym} -150 30 0 0 {name=l4 sig_type=std_logic lab=a}
C {lab_pin.sym} -170 0 0 0 {name=l5 sig_type=std_logic lab=vss}
T {17.5 um (129 kohm), half of the feedback: settles in < 15 cycles; xhigh_po:} -110 40 0 0 0.2 0.2 {}
T {droop at a < 0.1 V at 630 MHz; longer adds poly cap at a; as high_po the duty sigma under mismatch rose from 0.28 to 0.38-0.40 % (100 seeds, tt)} -110 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -100 0 0 {name=M1P W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -130 0 0 {name=l6 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 -100 0 0 {name=l7 sig_type=std_logic lab=a}
C {lab_pin.sym} 220 -70 0 0 {name=l8 sig_type=std_logic lab=x1}
C {lab_pin.sym} 220 -100 0 0 {name=l9 sig_type=std_logic lab=vdd}
T {4 um: 2x m1n, rise = fall into m2} 260 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=M1N W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 70 0 0 {name=l10 sig_type=std_logic lab=x1}
C {lab_pin.sym} 180 100 0 0 {name=l11 sig_type=std_logic lab=a}
C {lab_pin.sym} 220 130 0 0 {name=l12 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 100 0 0 {name=l13 sig_type=std_logic lab=vss}
T {2 um: mismatch 11 mV (46 mV at 0.5 um); gate bounded by the 5 fF input load} 260 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -100 0 0 {name=M2P W=6 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -130 0 0 {name=l14 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 -100 0 0 {name=l15 sig_type=std_logic lab=x1}
C {lab_pin.sym} 820 -70 0 0 {name=l16 sig_type=std_logic lab=x2}
C {lab_pin.sym} 820 -100 0 0 {name=l17 sig_type=std_logic lab=vdd}
T {6 um (2 fingers): 2x m2n} 860 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 100 0 0 {name=M2N W=3 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 70 0 0 {name=l18 sig_type=std_logic lab=x2}
C {lab_pin.sym} 780 100 0 0 {name=l19 sig_type=std_logic lab=x1}
C {lab_pin.sym} 820 130 0 0 {name=l20 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 100 0 0 {name=l21 sig_type=std_logic lab=vss}
T {3 um (2 fingers): fanout ~1.5 from m1 keeps x1's edges fast} 860 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -100 0 0 {name=M3P W=8 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -130 0 0 {name=l22 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1380 -100 0 0 {name=l23 sig_type=std_logic lab=x2}
C {lab_pin.sym} 1420 -70 0 0 {name=l24 sig_type=std_logic lab=x3}
C {lab_pin.sym} 1420 -100 0 0 {name=l25 sig_type=std_logic lab=vdd}
T {8 um (2 fingers): 2x m3n} 1460 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 100 0 0 {name=M3N W=4 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 70 0 0 {name=l26 sig_type=std_logic lab=x3}
C {lab_pin.sym} 1380 100 0 0 {name=l27 sig_type=std_logic lab=x2}
C {lab_pin.sym} 1420 130 0 0 {name=l28 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 100 0 0 {name=l29 sig_type=std_logic lab=vss}
T {4 um (2 fingers): fanout ~3 from m2} 1460 90 0 0 0.2 0.2 {}
C {capa.sym} -300 250 0 0 {name=Cw1 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -300 220 0 0 {name=l30 sig_type=std_logic lab=a}
C {lab_pin.sym} -300 280 0 0 {name=l31 sig_type=std_logic lab=vss}
C {capa.sym} 0 250 0 0 {name=Cw2 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 220 0 0 {name=l32 sig_type=std_logic lab=x1}
C {lab_pin.sym} 0 280 0 0 {name=l33 sig_type=std_logic lab=vss}
C {capa.sym} 300 250 0 0 {name=Cw3 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 300 220 0 0 {name=l34 sig_type=std_logic lab=x2}
C {lab_pin.sym} 300 280 0 0 {name=l35 sig_type=std_logic lab=vss}
T {wire loads before layout} -300 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -100 0 0 {name=M4P W=24 L=0.15 nf=6 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -130 0 0 {name=l40 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1980 -100 0 0 {name=l41 sig_type=std_logic lab=x3}
C {lab_pin.sym} 2020 -70 0 0 {name=l42 sig_type=std_logic lab=out}
C {lab_pin.sym} 2020 -100 0 0 {name=l43 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2000 100 0 0 {name=M4N W=8 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 70 0 0 {name=l44 sig_type=std_logic lab=out}
C {lab_pin.sym} 1980 100 0 0 {name=l45 sig_type=std_logic lab=x3}
C {lab_pin.sym} 2020 130 0 0 {name=l46 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 100 0 0 {name=l47 sig_type=std_logic lab=vss}
C {capa.sym} 600 250 0 0 {name=Cw4 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 600 220 0 0 {name=l48 sig_type=std_logic lab=x3}
C {lab_pin.sym} 600 280 0 0 {name=l49 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} -150 -300 0 0 {name=R3 L=59 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} -150 -330 0 0 {name=l53 sig_type=std_logic lab=x1}
C {lab_pin.sym} -150 -270 0 0 {name=l54 sig_type=std_logic lab=m}
C {lab_pin.sym} -170 -300 0 0 {name=l55 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} -150 300 0 0 {name=R2 L=1055 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} -150 270 0 0 {name=l50 sig_type=std_logic lab=m}
C {lab_pin.sym} -150 330 0 0 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} -170 300 0 0 {name=l52 sig_type=std_logic lab=vss}
C {capa.sym} 900 250 0 0 {name=Cw5 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 900 220 0 0 {name=l56 sig_type=std_logic lab=m}
C {lab_pin.sym} 900 280 0 0 {name=l57 sig_type=std_logic lab=vss}
T {duty 49.3-50.5 % over bands 0/4/7 at the four corners; mismatch (m1n) is what sizes m1 against the input load.} -600 -385 0 0 0.2 0.2 {}
T {r3, high_po 59 um (60 kohm, 21 um2), the other part of the feedback: m sits at the far end from a, so r2's poly cap does not load a} -110 -240 0 0 0.2 0.2 {}
T {r2, high_po 1055 um (1.05 M, 369 um2; r3/r2 set by the duty at four corners), from the feedback's midpoint pulls a some tens of mV below m1's trip, which moves the crossing by the} -110 360 0 0 0.2 0.2 {}
T {2 % that the ring's own waveform (slow rise, fast fall) puts above its mean; the shift scales with the waveform, so it holds from 480 to 1480 MHz} -110 380 0 0 0.2 0.2 {}
T {24 um (6 fingers): 3x m4n, rise = fall at clkout} 2060 -110 0 0 0.2 0.2 {}
T {8 um (2 fingers): fanout ~4 into 100 fF + own drain} 2060 90 0 0 0.2 0.2 {}
