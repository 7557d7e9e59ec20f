# magic's full rules on the written gds
drc off
crashbackups stop
gds read vco_ring.gds
load vco_ring
select top cell
expand
drc euclidean on
drc style drc(full)
box grow c 10um
drc check
drc catchup
set total 0
foreach {why boxes} [drc listall why] {
    puts "RULE [llength $boxes] $why"
    foreach b $boxes { puts "  AT [lmap v $b {expr {$v * 0.005}}]" }
    incr total [llength $boxes]
}
puts "MAGIC DRC $total errors"
quit -noprompt
