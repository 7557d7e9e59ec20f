v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 -800 0 0 {name=p1 lab=vctrl}
C {opin.sym} -200 -760 0 0 {name=p2 lab=ictl}
C {ipin.sym} -200 -720 0 0 {name=p3 lab=vbias}
C {iopin.sym} -200 -680 0 0 {name=p4 lab=vdd}
C {iopin.sym} -200 -640 0 0 {name=p5 lab=vss}
T {vco_v2i: ictl is the ring supply node; this cell sources I = I_base + 4 * I_in(vctrl) into it from vdd and the ring sets its level (1.05-1.3 V)} -200 -960 0 0 0.3 0.3 {}
T {I_in = (vctrl - Vgs(XM1)) / R1 until XM1 source reaches the XM2 drain (vdd - Vsg): that bounds the ring at vctrl = vdd (DR-7)} -200 -920 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -600 0 0 {name=M2
W=56
L=2
nf=7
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
C {lab_pin.sym} 20 -570 0 0 {name=l1 lab=x}
C {lab_pin.sym} -20 -600 0 0 {name=l2 lab=x}
C {lab_pin.sym} 20 -630 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 -600 0 0 {name=l4 lab=vdd}
T {56/2 lvt diode: low vsg leaves XM1 in saturation to vc_hi at ss_hot, so its slope holds there; the ceiling stays within 1.06 f(vc_hi); L=2 for flicker} 50 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -400 0 0 {name=M1
W=120
L=1
nf=12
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
C {lab_pin.sym} 20 -430 0 0 {name=l5 lab=x}
C {lab_pin.sym} -20 -400 0 0 {name=l6 lab=vctrl}
C {lab_pin.sym} 20 -370 0 0 {name=l7 lab=sdeg}
C {lab_pin.sym} 20 -400 0 0 {name=l8 lab=vss}
T {120/1 lvt input: on from 0.4 V, low vgs for headroom at ss_hot (DR-1); 120 um2 for flicker; vctrl sees 200-400 fF} 50 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 20 -280 0 0 {name=R1
W=5.73
L=9.6
model=res_xhigh_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 20 -310 0 0 {name=l9 lab=sdeg}
C {lab_pin.sym} 20 -250 0 0 {name=l10 lab=vss}
C {lab_pin.sym} 0 -280 0 0 {name=l11 lab=vss}
T {3.4 k xhigh_po degeneration: flat in temperature (high_po rises 9 % from cold to hot), so the slope keeps up with the base current at hot corners; 7.5 nV/rtHz} 60 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 0 -100 0 0 {name=R2
W=0.35
L=13.5
model=res_xhigh_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 -130 0 0 {name=l12 lab=x}
C {lab_pin.sym} 0 -70 0 0 {name=l13 lab=vss}
C {lab_pin.sym} -20 -100 0 0 {name=l14 lab=vss}
T {100 k bleed: 12 uA keeps the mirror pole above 17 MHz at vc_lo} 40 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -600 0 0 {name=M3
W=56
L=2
nf=7
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 920 -570 0 0 {name=l15 lab=ictl}
C {lab_pin.sym} 880 -600 0 0 {name=l16 lab=x}
C {lab_pin.sym} 920 -630 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 920 -600 0 0 {name=l18 lab=vdd}
T {x4 copy of XM2: the input branch carries a quarter of the tuning current} 950 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 1800 -400 0 0 {name=R3
W=0.35
L=271
model=res_xhigh_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1800 -430 0 0 {name=l19 lab=vbias}
C {lab_pin.sym} 1800 -370 0 0 {name=l20 lab=gf}
C {lab_pin.sym} 1780 -400 0 0 {name=l21 lab=vss}
T {2 M: with XC1, XC2 and XM4's gate a 7.5 kHz corner for the bias line's noise (DR-15); tau 21 us, so the ring is within 0.5 % 110-180 us after the bias enable (vco_settle)} 1840 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 -200 0 0 {name=C1 model=cap_mim_m3_1 W=44.6 L=44.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 1800 -230 0 0 {name=l22 lab=gf}
C {lab_pin.sym} 1800 -170 0 0 {name=l23 lab=vdd}
T {4 pF to vdd, so the gate follows vdd; under XC2 on one footprint} 1840 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_2.sym} 1800 0 0 0 {name=C2 model=cap_mim_m3_2 W=44.6 L=44.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 1800 -30 0 0 {name=l24 lab=gf}
C {lab_pin.sym} 1800 30 0 0 {name=l25 lab=vdd}
T {4 pF, stacked over XC1 on the same area} 1840 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -600 0 0 {name=M4
W=44
L=1
nf=11
mult=10
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1820 -570 0 0 {name=l26 lab=ictl}
C {lab_pin.sym} 1780 -600 0 0 {name=l27 lab=gf}
C {lab_pin.sym} 1820 -630 0 0 {name=l28 lab=vdd}
C {lab_pin.sym} 1820 -600 0 0 {name=l29 lab=vdd}
T {110 fingers of the vbp diode's 4/1: base 1.17 mA at tt, 60 % of the vc_hi current (>= 30 %: light starving); it follows vbp, 24 % higher at ff_hot} 1850 -620 0 0 0.2 0.2 {}
C {capa.sym} 900 -100 0 0 {name=Cw1 value=2f m=1}
C {lab_pin.sym} 900 -130 0 0 {name=l30 lab=x}
C {lab_pin.sym} 900 -70 0 0 {name=l31 lab=vss}
C {capa.sym} 1020 -100 0 0 {name=Cw2 value=2f m=1}
C {lab_pin.sym} 1020 -130 0 0 {name=l32 lab=sdeg}
C {lab_pin.sym} 1020 -70 0 0 {name=l33 lab=vss}
C {capa.sym} 1140 -100 0 0 {name=Cw3 value=2f m=1}
C {lab_pin.sym} 1140 -130 0 0 {name=l34 lab=gf}
C {lab_pin.sym} 1140 -70 0 0 {name=l35 lab=vss}
C {capa.sym} 1260 -100 0 0 {name=Cw4 value=2f m=1}
C {lab_pin.sym} 1260 -130 0 0 {name=l36 lab=vctrl}
C {lab_pin.sym} 1260 -70 0 0 {name=l37 lab=vss}
C {capa.sym} 1380 -100 0 0 {name=Cw5 value=2f m=1}
C {lab_pin.sym} 1380 -130 0 0 {name=l38 lab=vbias}
C {lab_pin.sym} 1380 -70 0 0 {name=l39 lab=vss}
C {capa.sym} 1500 -100 0 0 {name=Cw6 value=5f m=1}
C {lab_pin.sym} 1500 -130 0 0 {name=l40 lab=ictl}
C {lab_pin.sym} 1500 -70 0 0 {name=l41 lab=vss}
T {wire loads: 2 fF a net, 5 fF on ictl (runs to the ring)} 900 -180 0 0 0.2 0.2 {}
