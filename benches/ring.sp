MAPID ring bench: the drawn ring's highest band, driven by the V-I at the top of the control window
* DUT: vco_ring as drawn (its extraction), fed by the vco_v2i schematic, which is biased by the bias
* schematic's vbp (bias on its own supply, its iref into a 2/1 nfet diode as in the pump), as the vco bench
* does. out1 and out2 carry 5 fF each, the input load assumed for outbuf and divbuf; ictl and vctrl carry
* 5 fF of wire between the leaves.
* Run by benches/ring.py: the corner's header, the ring's netlist and the two schematics go before this text.
* vctrl comes from a source through 1 kohm at the bias block's vc_hi tap of this corner's supply, read from
* its operating point; band 7 (all bank switches off). The transient starts from that operating point with
* out1 kicked to 0 V, runs tstop at a step of at most 10 ps (>= 55 steps a cycle up to 1.8 GHz), and the
* script counts the rising mid-swing crossings of out2 after the first 8 cycles.

.param vcf=0.7222

vsup vdd 0 {vdd}
vbsup vddb 0 {vdd}
ven en 0 {vdd}
xbias en vbn vbp iref vc_lo vc_t1 vc_mid vc_t2 vc_hi vddb 0 bias
xiref iref iref 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1

vvc vcs 0 {vcf*vdd}
rvc vcs vctrl 1k
vband bands 0 {vdd}
rb2 bands band2 100
rb1 bands band1 100
rb0 bands band0 100

xvi vctrl ictl vbp vdd 0 vco_v2i
xring ictl band2 band1 band0 out1 out2 out3 vdd 0 vco_ring
cbuf1 out1 0 5f
cbuf2 out2 0 5f
cwi ictl 0 5f
cwv vctrl 0 5f

.ic v(out1)=0
.option method=trap

.control
set num_threads=1
let tstop = 30e-9
op
let tap_hi = v(vc_hi)/v(vddb)
echo "vc_hi tap: $&tap_hi of vdd"
alterparam vcf = $&tap_hi
reset
tran 10p $&tstop 0 10p
rusage all
write ring.raw v(out2) v(ictl) i(vsup)
.endc
.end
