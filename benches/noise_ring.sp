MAPID noise: the oscillator as in the loop at its lock point, vctrl held by a source
* V-I, ring on the logic's band, output buffer into 100 fF, divider on ring2 (P and S of the N); vbp held at
* the bias block's operating point, which reaches the V-I only through its base filter (7.5 kHz)
.include @ROOT@/pll/divider.sp
vsup vdd 0 {vdd}
vvbp vbp 0 @VBP@
vvc vctrl 0 @VCTRL@
vb2 band2 0 @B2@
vb1 band1 0 @B1@
vb0 band0 0 @B0@
vp3 p3 0 @P3@
vp2 p2 0 @P2@
vp1 p1 0 @P1@
vp0 p0 0 @P0@
vs s 0 @S@
xvi vctrl ictl vbp vdd 0 vco_v2i
xring ictl band2 band1 band0 ring1 ring2 ring3 vdd 0 vco_ring
xout ring1 clkout vdd 0 outbuf
cout clkout 0 100f
xdiv ring2 p3 p2 p1 p0 s fbclk vdd 0 @DIVIDER@
* wire loads as in mapid_core
cw_fb fbclk 0 5f
cw_ring1 ring1 0 2f
cw_ring2 ring2 0 2f
cw_ictl ictl 0 2f
cw_vbp vbp 0 2f

* the divider's front without its counter, for the long run of kicks: mc low, as the counter holds it for
* S = 0; pclk carries about the counter's clock gates
.subckt divider_front in p3 p2 p1 p0 s fb vdd vss
xbuf in clk vdd vss divbuf
xpre clk mc pclk vdd vss prescaler23
vmc mc vss 0
cw_clk clk vss 2f
cw_mc mc vss 2f
cw_pclk pclk vss 2f
c_count pclk vss 20f
r_fb fb vss 1meg
.ends divider_front

* charge kicks: triangles of 10 ps into the node
@KICKS@
@IC@
@SAVE@
.option method=trap
.control
tran @TSTEP@ @TSTOP@ 0 @TMAX@
wrnodev state.ic
write run.raw
.endc
.end
