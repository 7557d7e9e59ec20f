v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -1200 0 0 {name=p1 lab=ictl}
C {ipin.sym} -300 -1160 0 0 {name=p2 lab=band2}
C {ipin.sym} -300 -1120 0 0 {name=p3 lab=band1}
C {ipin.sym} -300 -1080 0 0 {name=p4 lab=band0}
C {opin.sym} -300 -1040 0 0 {name=p5 lab=out1}
C {opin.sym} -300 -1000 0 0 {name=p6 lab=out2}
C {opin.sym} -300 -960 0 0 {name=p7 lab=out3}
C {iopin.sym} -300 -920 0 0 {name=p8 lab=vdd}
C {iopin.sym} -300 -880 0 0 {name=p9 lab=vss}
T {vco_ring: three inverters whose pfet sources are ictl, the ring supply node fed by vco_v2i; f rises with that current} -300 -1380 0 0 0.3 0.3 {}
T {bank C/2C/4C on every node behind nfet switches; a band bit high turns its switches off (band 0 lowest, 7 highest)} -300 -1340 0 0 0.3 0.3 {}
T {mim caps: linear over the 0-1.3 V swing where a mos cap is not; top plate on the node, bottom plate on the switch} -300 -1300 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -1000 0 0 {name=MP1
W=48
L=0.35
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 20 -970 0 0 {name=l1 lab=out1}
C {lab_pin.sym} -20 -1000 0 0 {name=l2 lab=out3}
C {lab_pin.sym} 20 -1030 0 0 {name=l3 lab=ictl}
C {lab_pin.sym} 20 -1000 0 0 {name=l4 lab=ictl}
T {48/0.35 lvt at its least L: ring supply <= 1.25 V at vc_hi leaves the v2i 0.5 V; 2x the nfet's W} 50 -1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -800 0 0 {name=MN1
W=24
L=0.3
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 20 -830 0 0 {name=l5 lab=out1}
C {lab_pin.sym} -20 -800 0 0 {name=l6 lab=out3}
C {lab_pin.sym} 20 -770 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 20 -800 0 0 {name=l8 lab=vss}
T {24/0.3 lvt at 2x min L for flicker; lvt keeps the ring supply low} 50 -820 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -600 0 0 {name=CF1 model=cap_mim_m3_1 W=6.63 L=6.63 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -630 0 0 {name=l9 lab=out1}
C {lab_pin.sym} 0 -570 0 0 {name=l10 lab=vss}
T {92 fF fixed: band 7 at vc_hi 1.49 GHz (>= 1.4)} 40 -620 0 0 0.2 0.2 {}
C {capa.sym} 900 -600 0 0 {name=CL1 value=20f m=1}
C {lab_pin.sym} 900 -630 0 0 {name=l11 lab=out1}
C {lab_pin.sym} 900 -570 0 0 {name=l12 lab=vss}
T {20 fF expected drawn load: bank straps, stage routing, MIM top-plate vias} 930 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -350 0 0 {name=CB10 model=cap_mim_m3_1 W=5.35 L=5.35 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -380 0 0 {name=l13 lab=out1}
C {lab_pin.sym} 0 -320 0 0 {name=l14 lab=bp10}
T {1 x 60 fF: top step 16 % (<= 25 %); band 0 at vc_lo 670 MHz at ff_hot, under 700 with the 20 fF node load} 40 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -150 0 0 {name=MS10
W=2.2
L=0.15
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -180 0 0 {name=l15 lab=bp10}
C {lab_pin.sym} -20 -150 0 0 {name=l16 lab=en0}
C {lab_pin.sym} 20 -120 0 0 {name=l17 lab=vss}
C {lab_pin.sym} 20 -150 0 0 {name=l18 lab=vss}
T {1 x 2.2/0.15: R_on*C of a unit 10 ps; 2 fingers about one drain halve the plate's junction (off C)} 50 -170 0 0 0.2 0.2 {}
C {capa.sym} 150 -150 0 0 {name=CW10 value=2f m=1}
C {lab_pin.sym} 150 -180 0 0 {name=l19 lab=bp10}
C {lab_pin.sym} 150 -120 0 0 {name=l20 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 -350 0 0 {name=CB11 model=cap_mim_m3_1 W=5.35 L=5.35 MF=2 spiceprefix=X}
C {lab_pin.sym} 700 -380 0 0 {name=l21 lab=out1}
C {lab_pin.sym} 700 -320 0 0 {name=l22 lab=bp11}
T {2 x 60 fF: top step 16 % (<= 25 %); band 0 at vc_lo 670 MHz at ff_hot, under 700 with the 20 fF node load} 740 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -150 0 0 {name=MS11
W=2.2
L=0.15
nf=2
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 720 -180 0 0 {name=l23 lab=bp11}
C {lab_pin.sym} 680 -150 0 0 {name=l24 lab=en1}
C {lab_pin.sym} 720 -120 0 0 {name=l25 lab=vss}
C {lab_pin.sym} 720 -150 0 0 {name=l26 lab=vss}
T {2 x 2.2/0.15: R_on*C of a unit 10 ps; 2 fingers about one drain halve the plate's junction (off C)} 750 -170 0 0 0.2 0.2 {}
C {capa.sym} 850 -150 0 0 {name=CW11 value=2f m=1}
C {lab_pin.sym} 850 -180 0 0 {name=l27 lab=bp11}
C {lab_pin.sym} 850 -120 0 0 {name=l28 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 -350 0 0 {name=CB12 model=cap_mim_m3_1 W=5.35 L=5.35 MF=4 spiceprefix=X}
C {lab_pin.sym} 1400 -380 0 0 {name=l29 lab=out1}
C {lab_pin.sym} 1400 -320 0 0 {name=l30 lab=bp12}
T {4 x 60 fF: top step 16 % (<= 25 %); band 0 at vc_lo 670 MHz at ff_hot, under 700 with the 20 fF node load} 1440 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -150 0 0 {name=MS12
W=2.2
L=0.15
nf=2
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1420 -180 0 0 {name=l31 lab=bp12}
C {lab_pin.sym} 1380 -150 0 0 {name=l32 lab=en2}
C {lab_pin.sym} 1420 -120 0 0 {name=l33 lab=vss}
C {lab_pin.sym} 1420 -150 0 0 {name=l34 lab=vss}
T {4 x 2.2/0.15: R_on*C of a unit 10 ps; 2 fingers about one drain halve the plate's junction (off C)} 1450 -170 0 0 0.2 0.2 {}
C {capa.sym} 1550 -150 0 0 {name=CW12 value=2f m=1}
C {lab_pin.sym} 1550 -180 0 0 {name=l35 lab=bp12}
C {lab_pin.sym} 1550 -120 0 0 {name=l36 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 -1000 0 0 {name=MP2
W=48
L=0.35
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 2420 -970 0 0 {name=l37 lab=out2}
C {lab_pin.sym} 2380 -1000 0 0 {name=l38 lab=out1}
C {lab_pin.sym} 2420 -1030 0 0 {name=l39 lab=ictl}
C {lab_pin.sym} 2420 -1000 0 0 {name=l40 lab=ictl}
T {48/0.35 lvt at its least L: ring supply <= 1.25 V at vc_hi leaves the v2i 0.5 V; 2x the nfet's W} 2450 -1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 -800 0 0 {name=MN2
W=24
L=0.3
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 2420 -830 0 0 {name=l41 lab=out2}
C {lab_pin.sym} 2380 -800 0 0 {name=l42 lab=out1}
C {lab_pin.sym} 2420 -770 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 2420 -800 0 0 {name=l44 lab=vss}
T {24/0.3 lvt at 2x min L for flicker; lvt keeps the ring supply low} 2450 -820 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 -600 0 0 {name=CF2 model=cap_mim_m3_1 W=6.63 L=6.63 MF=1 spiceprefix=X}
C {lab_pin.sym} 2400 -630 0 0 {name=l45 lab=out2}
C {lab_pin.sym} 2400 -570 0 0 {name=l46 lab=vss}
T {92 fF fixed: band 7 at vc_hi 1.49 GHz (>= 1.4)} 2440 -620 0 0 0.2 0.2 {}
C {capa.sym} 3300 -600 0 0 {name=CL2 value=20f m=1}
C {lab_pin.sym} 3300 -630 0 0 {name=l47 lab=out2}
C {lab_pin.sym} 3300 -570 0 0 {name=l48 lab=vss}
T {20 fF expected drawn load: bank straps, stage routing, MIM top-plate vias} 3330 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 -350 0 0 {name=CB20 model=cap_mim_m3_1 W=5.35 L=5.35 MF=1 spiceprefix=X}
C {lab_pin.sym} 2400 -380 0 0 {name=l49 lab=out2}
C {lab_pin.sym} 2400 -320 0 0 {name=l50 lab=bp20}
T {1 x 60 fF: top step 16 % (<= 25 %); band 0 at vc_lo 670 MHz at ff_hot, under 700 with the 20 fF node load} 2440 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -150 0 0 {name=MS20
W=2.2
L=0.15
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2420 -180 0 0 {name=l51 lab=bp20}
C {lab_pin.sym} 2380 -150 0 0 {name=l52 lab=en0}
C {lab_pin.sym} 2420 -120 0 0 {name=l53 lab=vss}
C {lab_pin.sym} 2420 -150 0 0 {name=l54 lab=vss}
T {1 x 2.2/0.15: R_on*C of a unit 10 ps; 2 fingers about one drain halve the plate's junction (off C)} 2450 -170 0 0 0.2 0.2 {}
C {capa.sym} 2550 -150 0 0 {name=CW20 value=2f m=1}
C {lab_pin.sym} 2550 -180 0 0 {name=l55 lab=bp20}
C {lab_pin.sym} 2550 -120 0 0 {name=l56 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3100 -350 0 0 {name=CB21 model=cap_mim_m3_1 W=5.35 L=5.35 MF=2 spiceprefix=X}
C {lab_pin.sym} 3100 -380 0 0 {name=l57 lab=out2}
C {lab_pin.sym} 3100 -320 0 0 {name=l58 lab=bp21}
T {2 x 60 fF: top step 16 % (<= 25 %); band 0 at vc_lo 670 MHz at ff_hot, under 700 with the 20 fF node load} 3140 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3100 -150 0 0 {name=MS21
W=2.2
L=0.15
nf=2
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 3120 -180 0 0 {name=l59 lab=bp21}
C {lab_pin.sym} 3080 -150 0 0 {name=l60 lab=en1}
C {lab_pin.sym} 3120 -120 0 0 {name=l61 lab=vss}
C {lab_pin.sym} 3120 -150 0 0 {name=l62 lab=vss}
T {2 x 2.2/0.15: R_on*C of a unit 10 ps; 2 fingers about one drain halve the plate's junction (off C)} 3150 -170 0 0 0.2 0.2 {}
C {capa.sym} 3250 -150 0 0 {name=CW21 value=2f m=1}
C {lab_pin.sym} 3250 -180 0 0 {name=l63 lab=bp21}
C {lab_pin.sym} 3250 -120 0 0 {name=l64 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3800 -350 0 0 {name=CB22 model=cap_mim_m3_1 W=5.35 L=5.35 MF=4 spiceprefix=X}
C {lab_pin.sym} 3800 -380 0 0 {name=l65 lab=out2}
C {lab_pin.sym} 3800 -320 0 0 {name=l66 lab=bp22}
T {4 x 60 fF: top step 16 % (<= 25 %); band 0 at vc_lo 670 MHz at ff_hot, under 700 with the 20 fF node load} 3840 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3800 -150 0 0 {name=MS22
W=2.2
L=0.15
nf=2
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 3820 -180 0 0 {name=l67 lab=bp22}
C {lab_pin.sym} 3780 -150 0 0 {name=l68 lab=en2}
C {lab_pin.sym} 3820 -120 0 0 {name=l69 lab=vss}
C {lab_pin.sym} 3820 -150 0 0 {name=l70 lab=vss}
T {4 x 2.2/0.15: R_on*C of a unit 10 ps; 2 fingers about one drain halve the plate's junction (off C)} 3850 -170 0 0 0.2 0.2 {}
C {capa.sym} 3950 -150 0 0 {name=CW22 value=2f m=1}
C {lab_pin.sym} 3950 -180 0 0 {name=l71 lab=bp22}
C {lab_pin.sym} 3950 -120 0 0 {name=l72 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4800 -1000 0 0 {name=MP3
W=48
L=0.35
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 4820 -970 0 0 {name=l73 lab=out3}
C {lab_pin.sym} 4780 -1000 0 0 {name=l74 lab=out2}
C {lab_pin.sym} 4820 -1030 0 0 {name=l75 lab=ictl}
C {lab_pin.sym} 4820 -1000 0 0 {name=l76 lab=ictl}
T {48/0.35 lvt at its least L: ring supply <= 1.25 V at vc_hi leaves the v2i 0.5 V; 2x the nfet's W} 4850 -1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4800 -800 0 0 {name=MN3
W=24
L=0.3
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 4820 -830 0 0 {name=l77 lab=out3}
C {lab_pin.sym} 4780 -800 0 0 {name=l78 lab=out2}
C {lab_pin.sym} 4820 -770 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 4820 -800 0 0 {name=l80 lab=vss}
T {24/0.3 lvt at 2x min L for flicker; lvt keeps the ring supply low} 4850 -820 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4800 -600 0 0 {name=CF3 model=cap_mim_m3_1 W=6.63 L=6.63 MF=1 spiceprefix=X}
C {lab_pin.sym} 4800 -630 0 0 {name=l81 lab=out3}
C {lab_pin.sym} 4800 -570 0 0 {name=l82 lab=vss}
T {92 fF fixed: band 7 at vc_hi 1.49 GHz (>= 1.4)} 4840 -620 0 0 0.2 0.2 {}
C {capa.sym} 5700 -600 0 0 {name=CL3 value=20f m=1}
C {lab_pin.sym} 5700 -630 0 0 {name=l83 lab=out3}
C {lab_pin.sym} 5700 -570 0 0 {name=l84 lab=vss}
T {20 fF expected drawn load: bank straps, stage routing, MIM top-plate vias} 5730 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4800 -350 0 0 {name=CB30 model=cap_mim_m3_1 W=5.35 L=5.35 MF=1 spiceprefix=X}
C {lab_pin.sym} 4800 -380 0 0 {name=l85 lab=out3}
C {lab_pin.sym} 4800 -320 0 0 {name=l86 lab=bp30}
T {1 x 60 fF: top step 16 % (<= 25 %); band 0 at vc_lo 670 MHz at ff_hot, under 700 with the 20 fF node load} 4840 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4800 -150 0 0 {name=MS30
W=2.2
L=0.15
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 4820 -180 0 0 {name=l87 lab=bp30}
C {lab_pin.sym} 4780 -150 0 0 {name=l88 lab=en0}
C {lab_pin.sym} 4820 -120 0 0 {name=l89 lab=vss}
C {lab_pin.sym} 4820 -150 0 0 {name=l90 lab=vss}
T {1 x 2.2/0.15: R_on*C of a unit 10 ps; 2 fingers about one drain halve the plate's junction (off C)} 4850 -170 0 0 0.2 0.2 {}
C {capa.sym} 4950 -150 0 0 {name=CW30 value=2f m=1}
C {lab_pin.sym} 4950 -180 0 0 {name=l91 lab=bp30}
C {lab_pin.sym} 4950 -120 0 0 {name=l92 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5500 -350 0 0 {name=CB31 model=cap_mim_m3_1 W=5.35 L=5.35 MF=2 spiceprefix=X}
C {lab_pin.sym} 5500 -380 0 0 {name=l93 lab=out3}
C {lab_pin.sym} 5500 -320 0 0 {name=l94 lab=bp31}
T {2 x 60 fF: top step 16 % (<= 25 %); band 0 at vc_lo 670 MHz at ff_hot, under 700 with the 20 fF node load} 5540 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5500 -150 0 0 {name=MS31
W=2.2
L=0.15
nf=2
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 5520 -180 0 0 {name=l95 lab=bp31}
C {lab_pin.sym} 5480 -150 0 0 {name=l96 lab=en1}
C {lab_pin.sym} 5520 -120 0 0 {name=l97 lab=vss}
C {lab_pin.sym} 5520 -150 0 0 {name=l98 lab=vss}
T {2 x 2.2/0.15: R_on*C of a unit 10 ps; 2 fingers about one drain halve the plate's junction (off C)} 5550 -170 0 0 0.2 0.2 {}
C {capa.sym} 5650 -150 0 0 {name=CW31 value=2f m=1}
C {lab_pin.sym} 5650 -180 0 0 {name=l99 lab=bp31}
C {lab_pin.sym} 5650 -120 0 0 {name=l100 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 6200 -350 0 0 {name=CB32 model=cap_mim_m3_1 W=5.35 L=5.35 MF=4 spiceprefix=X}
C {lab_pin.sym} 6200 -380 0 0 {name=l101 lab=out3}
C {lab_pin.sym} 6200 -320 0 0 {name=l102 lab=bp32}
T {4 x 60 fF: top step 16 % (<= 25 %); band 0 at vc_lo 670 MHz at ff_hot, under 700 with the 20 fF node load} 6240 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 6200 -150 0 0 {name=MS32
W=2.2
L=0.15
nf=2
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 6220 -180 0 0 {name=l103 lab=bp32}
C {lab_pin.sym} 6180 -150 0 0 {name=l104 lab=en2}
C {lab_pin.sym} 6220 -120 0 0 {name=l105 lab=vss}
C {lab_pin.sym} 6220 -150 0 0 {name=l106 lab=vss}
T {4 x 2.2/0.15: R_on*C of a unit 10 ps; 2 fingers about one drain halve the plate's junction (off C)} 6250 -170 0 0 0.2 0.2 {}
C {capa.sym} 6350 -150 0 0 {name=CW32 value=2f m=1}
C {lab_pin.sym} 6350 -180 0 0 {name=l107 lab=bp32}
C {lab_pin.sym} 6350 -120 0 0 {name=l108 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 7300 -600 0 0 {name=CD model=cap_mim_m3_1 W=1.43 L=1.43 MF=1 spiceprefix=X}
C {lab_pin.sym} 7300 -630 0 0 {name=l109 lab=out3}
C {lab_pin.sym} 7300 -570 0 0 {name=l110 lab=vss}
T {5 fF dummy: out3 carries the buffer input that out1 and out2 drive} 7340 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 7300 -1000 0 0 {name=CS model=cap_mim_m3_1 W=22.21 L=22.21 MF=1 spiceprefix=X}
C {lab_pin.sym} 7300 -1030 0 0 {name=l111 lab=ictl}
C {lab_pin.sym} 7300 -970 0 0 {name=l112 lab=vss}
T {1 pF on the ring supply: holds it over a cycle; pole with the ring's 225 ohm at 700 MHz} 7340 -1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=MPI0
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 230 0 0 {name=l113 lab=en0}
C {lab_pin.sym} -20 200 0 0 {name=l114 lab=band0}
C {lab_pin.sym} 20 170 0 0 {name=l115 lab=vdd}
C {lab_pin.sym} 20 200 0 0 {name=l116 lab=vdd}
T {small inverter: band high turns its switches off} 50 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MNI0
W=0.5
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 370 0 0 {name=l117 lab=en0}
C {lab_pin.sym} -20 400 0 0 {name=l118 lab=band0}
C {lab_pin.sym} 20 430 0 0 {name=l119 lab=vss}
C {lab_pin.sym} 20 400 0 0 {name=l120 lab=vss}
T {static line: least size} 50 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 200 0 0 {name=MPI1
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 820 230 0 0 {name=l121 lab=en1}
C {lab_pin.sym} 780 200 0 0 {name=l122 lab=band1}
C {lab_pin.sym} 820 170 0 0 {name=l123 lab=vdd}
C {lab_pin.sym} 820 200 0 0 {name=l124 lab=vdd}
T {small inverter: band high turns its switches off} 850 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 400 0 0 {name=MNI1
W=0.5
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 820 370 0 0 {name=l125 lab=en1}
C {lab_pin.sym} 780 400 0 0 {name=l126 lab=band1}
C {lab_pin.sym} 820 430 0 0 {name=l127 lab=vss}
C {lab_pin.sym} 820 400 0 0 {name=l128 lab=vss}
T {static line: least size} 850 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 200 0 0 {name=MPI2
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1620 230 0 0 {name=l129 lab=en2}
C {lab_pin.sym} 1580 200 0 0 {name=l130 lab=band2}
C {lab_pin.sym} 1620 170 0 0 {name=l131 lab=vdd}
C {lab_pin.sym} 1620 200 0 0 {name=l132 lab=vdd}
T {small inverter: band high turns its switches off} 1650 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 400 0 0 {name=MNI2
W=0.5
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1620 370 0 0 {name=l133 lab=en2}
C {lab_pin.sym} 1580 400 0 0 {name=l134 lab=band2}
C {lab_pin.sym} 1620 430 0 0 {name=l135 lab=vss}
C {lab_pin.sym} 1620 400 0 0 {name=l136 lab=vss}
T {static line: least size} 1650 380 0 0 0.2 0.2 {}
C {capa.sym} 2600 300 0 0 {name=CX1 value=5f m=1}
C {lab_pin.sym} 2600 270 0 0 {name=l137 lab=ictl}
C {lab_pin.sym} 2600 330 0 0 {name=l138 lab=vss}
C {capa.sym} 2720 300 0 0 {name=CX2 value=2f m=1}
C {lab_pin.sym} 2720 270 0 0 {name=l139 lab=band0}
C {lab_pin.sym} 2720 330 0 0 {name=l140 lab=vss}
C {capa.sym} 2840 300 0 0 {name=CX3 value=2f m=1}
C {lab_pin.sym} 2840 270 0 0 {name=l141 lab=band1}
C {lab_pin.sym} 2840 330 0 0 {name=l142 lab=vss}
C {capa.sym} 2960 300 0 0 {name=CX4 value=2f m=1}
C {lab_pin.sym} 2960 270 0 0 {name=l143 lab=band2}
C {lab_pin.sym} 2960 330 0 0 {name=l144 lab=vss}
C {capa.sym} 3080 300 0 0 {name=CX5 value=5f m=1}
C {lab_pin.sym} 3080 270 0 0 {name=l145 lab=en0}
C {lab_pin.sym} 3080 330 0 0 {name=l146 lab=vss}
C {capa.sym} 3200 300 0 0 {name=CX6 value=5f m=1}
C {lab_pin.sym} 3200 270 0 0 {name=l147 lab=en1}
C {lab_pin.sym} 3200 330 0 0 {name=l148 lab=vss}
C {capa.sym} 3320 300 0 0 {name=CX7 value=5f m=1}
C {lab_pin.sym} 3320 270 0 0 {name=l149 lab=en2}
C {lab_pin.sym} 3320 330 0 0 {name=l150 lab=vss}
T {wire loads: ictl and the enable lines run to three stages (5 fF); band lines 2 fF} 2600 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -150 0 0 {name=MK10
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 320 -120 0 0 {name=l200 lab=bp10}
C {lab_pin.sym} 280 -150 0 0 {name=l201 lab=en0}
C {lab_pin.sym} 320 -180 0 0 {name=l202 lab=ictl}
C {lab_pin.sym} 320 -150 0 0 {name=l203 lab=vdd}
T {plate keeper 0.42/0.15, least size: on only while the switch is off; holds the plate near ictl (10-27 kohm over the corners: tau 0.6-1.8 ns on C, 2.5-7 ns on 4C) so the drain junction stays reversed and no longer pumps the plate; well at vdd} 350 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -150 0 0 {name=MK11
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1020 -120 0 0 {name=l204 lab=bp11}
C {lab_pin.sym} 980 -150 0 0 {name=l205 lab=en1}
C {lab_pin.sym} 1020 -180 0 0 {name=l206 lab=ictl}
C {lab_pin.sym} 1020 -150 0 0 {name=l207 lab=vdd}
T {plate keeper 0.42/0.15, least size: on only while the switch is off; holds the plate near ictl (10-27 kohm over the corners: tau 0.6-1.8 ns on C, 2.5-7 ns on 4C) so the drain junction stays reversed and no longer pumps the plate; well at vdd} 1050 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -150 0 0 {name=MK12
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1720 -120 0 0 {name=l208 lab=bp12}
C {lab_pin.sym} 1680 -150 0 0 {name=l209 lab=en2}
C {lab_pin.sym} 1720 -180 0 0 {name=l210 lab=ictl}
C {lab_pin.sym} 1720 -150 0 0 {name=l211 lab=vdd}
T {plate keeper 0.42/0.15, least size: on only while the switch is off; holds the plate near ictl (10-27 kohm over the corners: tau 0.6-1.8 ns on C, 2.5-7 ns on 4C) so the drain junction stays reversed and no longer pumps the plate; well at vdd} 1750 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 -150 0 0 {name=MK20
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2720 -120 0 0 {name=l212 lab=bp20}
C {lab_pin.sym} 2680 -150 0 0 {name=l213 lab=en0}
C {lab_pin.sym} 2720 -180 0 0 {name=l214 lab=ictl}
C {lab_pin.sym} 2720 -150 0 0 {name=l215 lab=vdd}
T {plate keeper 0.42/0.15, least size: on only while the switch is off; holds the plate near ictl (10-27 kohm over the corners: tau 0.6-1.8 ns on C, 2.5-7 ns on 4C) so the drain junction stays reversed and no longer pumps the plate; well at vdd} 2750 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3400 -150 0 0 {name=MK21
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 3420 -120 0 0 {name=l216 lab=bp21}
C {lab_pin.sym} 3380 -150 0 0 {name=l217 lab=en1}
C {lab_pin.sym} 3420 -180 0 0 {name=l218 lab=ictl}
C {lab_pin.sym} 3420 -150 0 0 {name=l219 lab=vdd}
T {plate keeper 0.42/0.15, least size: on only while the switch is off; holds the plate near ictl (10-27 kohm over the corners: tau 0.6-1.8 ns on C, 2.5-7 ns on 4C) so the drain junction stays reversed and no longer pumps the plate; well at vdd} 3450 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4100 -150 0 0 {name=MK22
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 4120 -120 0 0 {name=l220 lab=bp22}
C {lab_pin.sym} 4080 -150 0 0 {name=l221 lab=en2}
C {lab_pin.sym} 4120 -180 0 0 {name=l222 lab=ictl}
C {lab_pin.sym} 4120 -150 0 0 {name=l223 lab=vdd}
T {plate keeper 0.42/0.15, least size: on only while the switch is off; holds the plate near ictl (10-27 kohm over the corners: tau 0.6-1.8 ns on C, 2.5-7 ns on 4C) so the drain junction stays reversed and no longer pumps the plate; well at vdd} 4150 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5100 -150 0 0 {name=MK30
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 5120 -120 0 0 {name=l224 lab=bp30}
C {lab_pin.sym} 5080 -150 0 0 {name=l225 lab=en0}
C {lab_pin.sym} 5120 -180 0 0 {name=l226 lab=ictl}
C {lab_pin.sym} 5120 -150 0 0 {name=l227 lab=vdd}
T {plate keeper 0.42/0.15, least size: on only while the switch is off; holds the plate near ictl (10-27 kohm over the corners: tau 0.6-1.8 ns on C, 2.5-7 ns on 4C) so the drain junction stays reversed and no longer pumps the plate; well at vdd} 5150 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5800 -150 0 0 {name=MK31
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 5820 -120 0 0 {name=l228 lab=bp31}
C {lab_pin.sym} 5780 -150 0 0 {name=l229 lab=en1}
C {lab_pin.sym} 5820 -180 0 0 {name=l230 lab=ictl}
C {lab_pin.sym} 5820 -150 0 0 {name=l231 lab=vdd}
T {plate keeper 0.42/0.15, least size: on only while the switch is off; holds the plate near ictl (10-27 kohm over the corners: tau 0.6-1.8 ns on C, 2.5-7 ns on 4C) so the drain junction stays reversed and no longer pumps the plate; well at vdd} 5850 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 6500 -150 0 0 {name=MK32
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 6520 -120 0 0 {name=l232 lab=bp32}
C {lab_pin.sym} 6480 -150 0 0 {name=l233 lab=en2}
C {lab_pin.sym} 6520 -180 0 0 {name=l234 lab=ictl}
C {lab_pin.sym} 6520 -150 0 0 {name=l235 lab=vdd}
T {plate keeper 0.42/0.15, least size: on only while the switch is off; holds the plate near ictl (10-27 kohm over the corners: tau 0.6-1.8 ns on C, 2.5-7 ns on 4C) so the drain junction stays reversed and no longer pumps the plate; well at vdd} 6550 -130 0 0 0.2 0.2 {}
