v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {divbuf: ring node out2 to a full-swing clock for prescaler23} -200 -580 0 0 0.5 0.5 {}
T {in: ring node (out2), any level from 0 to its supply node; it sees 4.1 fF (charge over a 0-1.3 V edge, bench divider, tt):} -200 -520 0 0 0.3 0.3 {}
T {C1 in series with node g (MN1/MP1 gates with their Miller share, R1 end, 2 fF wire). out: full swing, rises 227 ps after in falls} -200 -480 0 0 0.3 0.3 {}
T {through mid-swing (tt, 1.1 GHz), about 50 % duty; drives prescaler23 in. 0.14 mW at 1.1 GHz. Counted right from 0.43 GHz} -200 -440 0 0 0.3 0.3 {}
T {(1.0 V swing, 200 ps edges, also at ss_hot) to 2.5 GHz (1.3 V, 90 ps) in bench divider at tt.} -200 -400 0 0 0.3 0.3 {}
C {ipin.sym} -600 0 0 0 {name=p1 lab=in}
C {opin.sym} -600 60 0 0 {name=p2 lab=out}
C {iopin.sym} -600 120 0 0 {name=p3 lab=vdd}
C {iopin.sym} -600 180 0 0 {name=p4 lab=vss}
T {wire loads: 2 fF on every net inside the leaf (before layout)} -200 1060 0 0 0.4 0.4 {}
C {capa.sym} 0 1200 0 0 {name=Cw1 value=2f m=1}
C {lab_pin.sym} 0 1170 0 1 {name=lw0a lab=g}
C {lab_pin.sym} 0 1230 0 1 {name=lw0b lab=vss}
C {capa.sym} 140 1200 0 0 {name=Cw2 value=2f m=1}
C {lab_pin.sym} 140 1170 0 1 {name=lw1a lab=o1}
C {lab_pin.sym} 140 1230 0 1 {name=lw1b lab=vss}
C {capa.sym} 280 1200 0 0 {name=Cw3 value=2f m=1}
C {lab_pin.sym} 280 1170 0 1 {name=lw2a lab=o2}
C {lab_pin.sym} 280 1230 0 1 {name=lw2b lab=vss}
T {input: the ring node is ac-coupled by C1 into MN1/MP1, an inverter held at its own trip point by R1, so the ring's levels do not matter} -200 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C1 model=cap_mim_m3_1 W=2.0 L=2.0 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 1 {name=l2 lab=in}
C {lab_pin.sym} 0 30 0 1 {name=l3 lab=g}
T {2x2 um (8 fF): 0.67 of the ring swing reaches g; in series with g (~8 fF) the ring sees about 4 fF} -40 50 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po.sym} 800 0 0 0 {name=R1 W=0.35 L=150 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 -30 0 1 {name=l6 lab=g}
C {lab_pin.sym} 800 30 0 1 {name=l7 lab=o1}
C {lab_pin.sym} 780 0 0 0 {name=l8 lab=vss}
T {0.35x150 um high_po (150 kohm, 53 um2): longer adds poly cap at g (442k: 5.1 fF on the ring at tt); shorter droops at 0.43 GHz} 760 50 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=MN1 W=0.64 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 0 0 0 {name=l11 lab=g}
C {lab_pin.sym} 1620 -30 0 1 {name=l12 lab=o1}
C {lab_pin.sym} 1620 30 0 1 {name=l13 lab=vss}
C {lab_pin.sym} 1620 0 0 1 {name=l14 lab=vss}
T {0.64 um: gate small enough for a ~4 fF load on the ring, strong enough for 3 GHz} 1560 50 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 0 0 0 {name=MP1 W=1.28 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2380 0 0 0 {name=l17 lab=g}
C {lab_pin.sym} 2420 -30 0 1 {name=l18 lab=vdd}
C {lab_pin.sym} 2420 30 0 1 {name=l19 lab=o1}
C {lab_pin.sym} 2420 0 0 1 {name=l20 lab=vdd}
T {1.28 um: twice the nfet, trip point near mid-supply} 2360 50 0 0 0.18 0.18 {}
T {restoring chain: three inversions in all, so out rises on the falling (nfet-driven) edge of the ring node} -200 280 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MNG1 W=0.6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 400 0 0 {name=l24 lab=o1}
C {lab_pin.sym} 20 370 0 1 {name=l25 lab=o2}
C {lab_pin.sym} 20 430 0 1 {name=l26 lab=vss}
C {lab_pin.sym} 20 400 0 1 {name=l27 lab=vss}
T {0.6 um: squares the first stage's edges, fanout 3 into the last stage} -40 450 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 400 0 0 {name=MPG2 W=1.2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 400 0 0 {name=l30 lab=o1}
C {lab_pin.sym} 820 370 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 820 430 0 1 {name=l32 lab=o2}
C {lab_pin.sym} 820 400 0 1 {name=l33 lab=vdd}
T {1.2 um: twice the nfet} 760 450 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 400 0 0 {name=MNG3 W=1.8 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 400 0 0 {name=l36 lab=o2}
C {lab_pin.sym} 1620 370 0 1 {name=l37 lab=out}
C {lab_pin.sym} 1620 430 0 1 {name=l38 lab=vss}
C {lab_pin.sym} 1620 400 0 1 {name=l39 lab=vss}
T {1.8 um: drives the prescaler's clock gates (about 20 fF) with 40 ps edges} 1560 450 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 400 0 0 {name=MPG4 W=3.6 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2380 400 0 0 {name=l42 lab=o2}
C {lab_pin.sym} 2420 370 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 2420 430 0 1 {name=l44 lab=out}
C {lab_pin.sym} 2420 400 0 1 {name=l45 lab=vdd}
T {3.6 um: twice the nfet} 2360 450 0 0 0.18 0.18 {}
