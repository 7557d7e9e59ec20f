* feedback divider: ring node to FBCLK, N = 2P + S
.subckt divider in p3 p2 p1 p0 s fb vdd vss
xbuf in clk vdd vss divbuf
xpre clk mc pclk vdd vss prescaler23
xcnt pclk p3 p2 p1 p0 s mc fb vdd vss pcounter
cw_clk clk vss 2f
cw_mc mc vss 2f
cw_pclk pclk vss 2f
.ends divider
