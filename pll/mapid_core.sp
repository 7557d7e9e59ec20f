* MAPID analog core: every analog block of the PLL; codes and controls come from the logic
.subckt mapid_core ref en band2 band1 band0 icp3 icp2 icp1 icp0 kp1 kp0 kd1 kd0 win1 win0
+ p3 p2 p1 p0 s vcsel2 vcsel1 vcsel0 cp_en hold boost_en
+ fbclk comp_hi vc_low vc_high clkout vctrl vdd vss

* references and presets
xbias en vbn vbp iref vc_lo vc_t1 vc_mid vc_t2 vc_hi vdd vss bias
xforce vcsel2 vcsel1 vcsel0 vc_lo vc_t1 vc_mid vc_t2 vc_hi vctrl vdd vss vcforce
xmon vctrl vc_lo vc_hi ref vc_low vc_high vdd vss vcmon

* phase detector, pump and filter
xpfd ref fbclk up upb dn dnb vdd vss pfd
xcp up upb dn dnb icp3 icp2 icp1 icp0 iref cp_en vctrl vdum icopy vdd vss cp
xlf vctrl boost_en vdd vss lf

* oscillator and its buffers
xv2i vctrl ictl vbp vdd vss vco_v2i
xring ictl band2 band1 band0 ring1 ring2 ring3 vdd vss vco_ring
xout ring1 clkout vdd vss outbuf
xdiv ring2 p3 p2 p1 p0 s fbclk vdd vss divider

* acquisition controller
xctrl up dn hold kp1 kp0 kd1 kd0 win1 win0 boost_en ref icopy vc_mid vctrl comp_hi vdd vss controller

* wire loads between blocks
cw_ref ref vss 5f
cw_fb fbclk vss 5f
cw_up up vss 5f
cw_upb upb vss 2f
cw_dn dn vss 5f
cw_dnb dnb vss 2f
cw_vctrl vctrl vss 5f
cw_vdum vdum vss 2f
cw_icopy icopy vss 5f
cw_iref iref vss 5f
cw_vbn vbn vss 2f
cw_vbp vbp vss 2f
cw_lo vc_lo vss 2f
cw_t1 vc_t1 vss 2f
cw_mid vc_mid vss 5f
cw_t2 vc_t2 vss 2f
cw_hi vc_hi vss 2f
cw_ictl ictl vss 2f
cw_ring1 ring1 vss 2f
cw_ring2 ring2 vss 2f
cw_comp comp_hi vss 2f
.ends mapid_core
