MAPID noise: the switching nodes on the paths of the output and feedback edges, each held at mid-swing
* outbuf, divbuf, prescaler23 and pcounter connected as in the loop, with its loads, and every net held at its
* value at the instant that a path node crosses mid-swing in the oscillator run; the current into that node,
* its capacitance and its noise current are read
vsup vdd 0 {vdd}
@LEAVES@
vdum dum 0 dc 0 ac 1
rdum dum 0 1
.control
@POINTS@
.endc
.end
