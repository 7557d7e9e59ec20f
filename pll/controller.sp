* gated PD acquisition controller (PID Approach to PLL Systems, Section 3.2)
.subckt controller up dn hold kp1 kp0 kd1 kd0 win1 win0 boost_en ref icopy vcm vctrl comp_hi vdd vss
xfilter up dn hold icopy vcm vf vfr vdd vss ctrl_filter
xpd vf vfr kp1 kp0 kd1 kd0 icopy vpd vdd vss ctrl_pd
xvi vpd vcm boost_en icopy vctrl vdd vss ctrl_vi
xwin vpd vcm win1 win0 ref comp_hi icopy vdd vss ctrl_wincomp
cw_vf vf vss 2f
cw_vfr vfr vss 2f
cw_vpd vpd vss 5f
.ends controller
