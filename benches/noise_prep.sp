MAPID noise: the bias block's operating point and the resistance of each res_xhigh_po on a noise path
* vbp for the oscillator runs; each res_xhigh_po's resistance at the corner, from 1 uA through a copy, sets the
* noisy twin that stands in for its body's thermal noise (ngspice's .noise leaves an expression resistor silent)
vsup vdd 0 {vdd}
ven en 0 {vdd}
xbias en vbn vbp iref vc_lo vc_t1 vc_mid vc_t2 vc_hi vdd 0 bias
xiref iref iref 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
@TESTS@
.control
op
let vb = v(vbp)
echo "vbp $&vb"
@READS@
.endc
.end
