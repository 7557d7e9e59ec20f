# flattened extraction: devices for netgen, or with PEX set devices and capacitance (no resistance)
drc off
crashbackups stop
gds read vco_ring.gds
load vco_ring
select top cell
expand
flatten vco_ring_flat
load vco_ring_flat
extract do local
extract no resistance
if {[info exists env(PEX)]} {
    set out vco_ring_pex.spice
} else {
    extract no capacitance
    extract no coupling
    set out vco_ring_lvs.spice
}
extract all
ext2spice lvs
ext2spice cthresh 0
ext2spice subcircuit top on
ext2spice -o $out
puts "EXTRACT DONE $out"
quit -noprompt
