# um; column k: ring stage k, its node's bank switches and keepers, the bank on top
drc off
crashbackups stop
load vco_ring
snap internal

proc um {v} { return "[expr {round($v * 200)}]i" }
proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}
# a contact w by h centred at (x, y) with both metals around it: each reaches past it along dir (x or y) where
# the rules ask for that, and all round where they ask for that
proc cut {type x y {w 0.26} {h 0.26} {dir y}} {
    lassign [dict get {via1 {m1 0.03 0 m2 0.03 0} via2 {m2 0.045 0 m3 0 0.025} via3 {m3 0.03 0 m4 0 0.005}} $type] \
        lo elo alo hi ehi ahi
    foreach metal [list $lo $hi] e [list $elo $ehi] a [list $alo $ahi] {
        set ex [expr {$a + ($dir eq "x" ? $e : 0)}]
        set ey [expr {$a + ($dir eq "y" ? $e : 0)}]
        rect $metal [expr {$x - $w/2 - $ex}] [expr {$y - $h/2 - $ey}] [expr {$x + $w/2 + $ex}] [expr {$y + $h/2 + $ey}]
    }
    rect $type [expr {$x - $w/2}] [expr {$y - $h/2}] [expr {$x + $w/2}] [expr {$y + $h/2}]
}
# a generated device centred at (x, y)
proc dev {name type x y args} {
    box 0 0 0 0
    magic::gencell sky130::$type $name {*}$args
    select cell $name
    set b [box values]
    move to [expr {round($x * 200) - ([lindex $b 2] - [lindex $b 0]) / 2}]i \
        [expr {round($y * 200) - ([lindex $b 3] - [lindex $b 1]) / 2}]i
    select clear
}
proc tag {name layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
}
proc pin {name layer x1 y1 x2 y2} {
    tag $name $layer $x1 $y1 $x2 $y2
    port make
}
# a MIM capacitor: capm of side w centred at (x, y); its top contact is a small strip inside the edge named by
# side (n, s, or c for the centre), so that little top metal lies over the plates; the bottom plate is apart
proc mim {x y w side} {
    set h [expr {$w / 2}]
    set cy [dict get [list n [expr {$y + $h - 0.55}] s [expr {$y - $h + 0.55}] c $y] $side]
    set c [expr {min(0.6, $h - 0.3)}]
    rect mimcap [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    rect mimcc [expr {$x - $c}] [expr {$cy - 0.25}] [expr {$x + $c}] [expr {$cy + 0.25}]
    rect m4 [expr {$x - $c - 0.05}] [expr {$cy - 0.3}] [expr {$x + $c + 0.05}] [expr {$cy + 0.3}]
}

set unit 5.35                       ;# bank unit capacitor side (60 fF)
set fixed 6.63                      ;# fixed capacitor side (92 fF)
set p [expr {$unit + 2.25}]         ;# slot pitch: a capacitor 1.34 from the next plate
set cp [expr {4 * $p + 1.6}]        ;# column pitch: four slots and the fixed plate's vss line beside them
set u [expr {$unit / 2 + 0.2}]      ;# half a unit plate
set f [expr {$fixed / 2 + 0.2}]     ;# half the fixed plate
set xl [expr {max($unit, $fixed) / 2 + 1.485}]  ;# from the last slot's centre to the vss line beside it
set ysw 9.7                         ;# switch row
set yk [expr {$ysw + 0.27}]         ;# keeper row: its drain on the switch's drain bar
set yb 15.0                         ;# bank base
set y0 [expr {$yb + $p / 2}]
set y1 [expr {$yb + 1.5 * $p}]
set bus [expr {($y0 + $u + $y1 - $f) / 2}]  ;# top-plate bus between the rows
set enY {12.8 13.6 14.4}
set outs {out1 out2 out3}
set x2 [expr {2 * $cp}]
set xcs [expr {$x2 + 3.5 * $p + $xl}]        ;# left edge of the supply capacitor's plate
set xend [expr {$x2 + 3.5 * $p + 1.6}]       ;# right end of the switch row

# supply rails: vss below the stages, vss and ictl under the switches, vdd over them
rect m1 -0.6 -5.2 [expr {$x2 + 13.5}] -4.6
rect m1 -17.5 7.0 [expr {$xcs + 1.2}] 7.6
rect m1 -0.6 -5.2 -0.2 7.6
rect m2 1.5 6.0 [expr {$xcs + 11.0}] 6.6
rect m1 -17.5 11.6 [expr {$xend + 1.3}] 12.2

for {set k 0} {$k < 3} {incr k} {
    set x0 [expr {$k * $cp}]
    set out [lindex $outs $k]
    set xp [expr {$x0 + 5.0}]
    set xn [expr {$x0 + 12.3}]
    set xg [expr {$x0 + 9.37}]
    set xi($k) [expr {$xp - 2.24}]
    set xo($k) $xg

    # ring stage: 48/0.35 lvt pfet (source and well on ictl), 24/0.3 lvt nfet; drains on the odd stripes, whose
    # metal covers only the half away from the sources' metal
    dev MP$k sky130_fd_pr__pfet_01v8_lvt $xp 0 w 6 l 0.35 nf 8 guard 1 viagl 100 viasrc +30 viadrn -30
    dev MN$k sky130_fd_pr__nfet_01v8_lvt $xn 0 w 6 l 0.3 nf 4 guard 1 viagr 100 viasrc -30 viadrn +30
    for {set i 0} {$i <= 8} {incr i} {
        cut via1 [expr {$xp - 2.56 + 0.64 * $i}] [expr {$i % 2 ? -1.975 : 1.975}] 0.26 1.0
    }
    cut via1 [expr {$xp - 3.13}] 1.975 0.26 1.0
    rect m2 [expr {$xp - 3.3}] 1.42 [expr {$xp + 2.76}] 2.53
    rect m2 [expr {$xp - 2.12}] -2.53 [expr {$xg + 0.2}] -1.42
    rect m2 [expr {$xp + 1.4}] 2.53 [expr {$xp + 1.8}] 6.0
    for {set i 0} {$i <= 4} {incr i} {
        cut via1 [expr {$xn - 1.18 + 0.59 * $i}] [expr {$i % 2 ? 1.975 : -1.975}] 0.26 1.0
    }
    cut via1 [expr {$xn + 1.75}] -1.975 0.26 1.0
    rect m2 [expr {$xn - 1.38}] -2.53 [expr {$xn + 1.92}] -1.42
    rect m2 [expr {$xg - 0.2}] 1.42 [expr {$xn + 0.79}] 2.53
    rect m2 [expr {$xn - 0.2}] -4.9 [expr {$xn + 0.2}] -2.53
    cut via1 $xn -4.9
    # gates joined over the facing guard sides; the output in the gap between the devices
    rect m1 [expr {$xp - 2.395}] 3.205 [expr {$xn + 1.03}] 3.39
    rect m1 [expr {$xp - 2.395}] -3.435 [expr {$xp + 2.395}] -3.205
    rect m1 [expr {$xn - 1.03}] -3.39 [expr {$xn + 1.03}] -3.16
    cut via2 $xg -1.975 0.28 0.28
    cut via2 $xg 1.975 0.28 0.28
    if {$k == 2} {
        rect m3 [expr {$xg - 0.25}] -6.2 [expr {$xg + 0.25}] 2.225
    } else {
        rect m3 [expr {$xg - 0.25}] -2.225 [expr {$xg + 0.25}] 4.9
    }
    cut via3 $xg 0 0.32 0.32
    # gate input from the previous stage's track: above the stage, or below it for the first
    set x $xi($k)
    if {$k == 0} {
        cut via1 $x -3.32 0.26 0.26 x
        rect m1 [expr {$x - 0.145}] -3.52 [expr {$x + 0.145}] -3.32
        rect m2 [expr {$x - 0.2}] -3.97 [expr {$x + 0.2}] -3.32
        cut via2 $x -3.77 0.28 0.28
        rect m3 [expr {$x - 0.25}] -6.2 [expr {$x + 0.25}] -3.52
    } else {
        cut via1 $x 3.2975 0.26 0.26 x
        rect m1 [expr {$x - 0.145}] 3.2975 [expr {$x + 0.145}] 3.5
        rect m2 [expr {$x - 0.2}] 3.2975 [expr {$x + 0.2}] 3.95
        cut via2 $x 3.75 0.28 0.28
        rect m3 [expr {$x - 0.25}] 3.5 [expr {$x + 0.25}] 4.9
    }

    # bank slots: 4C in the first two columns of both rows, 2C in the third, C and the fixed one in the fourth
    set xa [expr {$x0 + 0.5 * $p}]
    set xb [expr {$x0 + 1.5 * $p}]
    set xd [expr {$x0 + 2.5 * $p}]
    set xe [expr {$x0 + 3.5 * $p}]
    set x4 [expr {$x0 + $p}]

    # switches (nfet 1.1/0.15 fingers, 2, 4 and 8 of them) and plate keepers (pfet 0.42/0.15, well on vdd),
    # each pair under its plate: offsets from the plate's centre of the switch, keeper, plate tab and source riser
    foreach j {2 1 0} xc [list $x4 $xd $xe] offsets {{-3.6 0.9 -0.4 -6.6} {-1.7 1.8 0.4 -3.7} {-1.8 1.6 0 -3.4}} {
        lassign [lmap o $offsets {expr {$xc + $o}}] xs xkeep xbp xsrc
        set nf [expr {2 << $j}]
        set half [expr {$nf * 0.24}]
        set ye [lindex $enY $j]
        dev MS$k$j sky130_fd_pr__nfet_01v8 $xs $ysw w 1.1 l 0.15 nf $nf guard 1
        dev MK$k$j sky130_fd_pr__pfet_01v8 $xkeep $yk w 0.42 l 0.15 nf 1 guard 1 viagr 100
        for {set i 0} {$i <= $nf} {incr i} {
            cut via1 [expr {$xs - $half + 0.48 * $i}] [expr {$ysw + ($i % 2 ? 0.27 : -0.27)}]
        }
        # drain bar to the keeper's drain; source bar to the vss rail
        rect m2 [expr {$xs - $half + 0.28}] [expr {$ysw + 0.12}] [expr {$xkeep - 0.06}] [expr {$ysw + 0.42}]
        rect m2 [expr {$xsrc - 0.2}] [expr {$ysw - 0.42}] [expr {$xs + $half + 0.2}] [expr {$ysw - 0.12}]
        rect m2 [expr {$xsrc - 0.2}] 7.0 [expr {$xsrc + 0.2}] [expr {$ysw - 0.12}]
        cut via1 $xsrc 7.3
        # fingers joined in poly over the drain end; the gate from its enable track; bottom gate pads joined
        rect poly [expr {$xs - $half + 0.075}] [expr {$ysw + 0.63}] [expr {$xs + $half - 0.075}] [expr {$ysw + 0.99}]
        rect m1 [expr {$xs - $half + 0.575}] [expr {$ysw + 0.71}] [expr {$xs + $half - 0.095}] [expr {$ysw + 0.94}]
        rect m1 [expr {$xs - $half + 0.095}] [expr {$ysw - 1.05}] [expr {$xs + $half - 0.575}] [expr {$ysw - 0.71}]
        set x [expr {$xs - $half + 0.72}]
        cut via1 $x [expr {$ysw + 0.825}] 0.26 0.26 x
        rect m1 [expr {$x - 0.145}] [expr {$ysw + 0.825}] [expr {$x + 0.145}] [expr {$ysw + 1.0}]
        rect m2 [expr {$x - 0.15}] [expr {$ysw + 0.7}] [expr {$x + 0.15}] $ye
        cut via2 $x $ye 0.28 0.28
        # keeper: drain on the bar, source down to ictl, gate up to the enable track, well tie up to vdd
        cut via1 [expr {$xkeep - 0.22}] $yk
        cut via1 [expr {$xkeep + 0.22}] $yk
        rect m2 [expr {$xkeep + 0.09}] 6.3 [expr {$xkeep + 0.35}] [expr {$yk + 0.16}]
        cut via1 $xkeep [expr {$yk + 0.53}]
        rect m1 [expr {$xkeep - 0.145}] [expr {$yk + 0.53}] [expr {$xkeep + 0.145}] [expr {$yk + 0.72}]
        rect m1 [expr {$xkeep - 0.145}] [expr {$yk - 0.75}] [expr {$xkeep + 0.145}] [expr {$yk - 0.415}]
        rect m2 [expr {$xkeep - 0.15}] [expr {$yk + 0.4}] [expr {$xkeep + 0.15}] $ye
        cut via2 $xkeep $ye 0.28 0.28
        rect m1 [expr {$xkeep + 0.675}] [expr {$yk + 0.9}] [expr {$xkeep + 0.905}] 11.6
        # the plate's strap: a tab under the bank, down to the drain bar
        rect m3 [expr {$xbp - 0.3}] [expr {$yb + 0.2}] [expr {$xbp + 0.3}] [expr {$yb + 1.0}]
        cut via2 $xbp [expr {$yb + 0.5}] 0.28 0.28
        rect m2 [expr {$xbp - 0.2}] [expr {$ysw + 0.12}] [expr {$xbp + 0.2}] [expr {$yb + 0.5}]
        tag bp[expr {$k + 1}]$j m2 [expr {$xbp - 0.2}] 12.6 [expr {$xbp + 0.2}] 13.0
    }

    # bank: top plates on the ring node, bottom plates on the switches (the fixed one on vss)
    foreach x [list $xa $xb $xd] { mim $x $y0 $unit n; mim $x $y1 $unit s }
    mim $xe $y0 $unit n
    mim $xe $y1 $fixed s
    rect m3 [expr {$xa - $u}] [expr {$y0 - $u}] [expr {$xb + $u}] [expr {$y1 + $u}]
    rect m3 [expr {$xd - $u}] [expr {$y0 - $u}] [expr {$xd + $u}] [expr {$y1 + $u}]
    rect m3 [expr {$xe - $u}] [expr {$y0 - $u}] [expr {$xe + $u}] [expr {$y0 + $u}]
    rect m3 [expr {$xe - $f}] [expr {$y1 - $f}] [expr {$xe + $f}] [expr {$y1 + $f}]
    # the fixed plate to vss: out to a line beside the column and down to the vss rail, or in the last column
    # joined to the supply capacitor's plate
    if {$k < 2} {
        set xv [expr {$xe + $xl}]
        rect m3 [expr {$xe + $f - 0.1}] [expr {$y1 - 0.5}] [expr {$xv + 0.3}] [expr {$y1 + 0.5}]
        rect m3 $xv [expr {$yb + 0.25}] [expr {$xv + 0.3}] [expr {$y1 + 0.5}]
        rect m3 [expr {$xv - 0.1}] [expr {$yb + 0.25}] [expr {$xv + 0.4}] [expr {$yb + 0.85}]
        cut via2 [expr {$xv + 0.15}] [expr {$yb + 0.55}] 0.28 0.28
        rect m2 [expr {$xv - 0.05}] 7.0 [expr {$xv + 0.35}] [expr {$yb + 0.55}]
        cut via1 [expr {$xv + 0.15}] 7.3
    } else {
        rect m3 [expr {$xe + $f - 0.1}] [expr {$y1 - $f}] [expr {$xcs + 0.1}] [expr {$y1 + $f}]
    }
    # top metal: a bus between the rows, each contact on it, and the spine down to the stage
    rect m4 [expr {$xa - 0.65}] [expr {$bus - 0.25}] [expr {$xe + 0.65}] [expr {$bus + 0.25}]
    foreach x [list $xa $xb $xd $xe] {
        rect m4 [expr {$x - 0.5}] [expr {$y0 + $unit / 2 - 0.3}] [expr {$x + 0.5}] $bus
        rect m4 [expr {$x - 0.5}] $bus [expr {$x + 0.5}] [expr {$y1 - ($x == $xe ? $fixed : $unit) / 2 + 0.3}]
    }
    rect m4 [expr {$xg - 0.3}] -0.3 [expr {$xg + 0.3}] $bus
    pin $out m4 [expr {$xg - 0.3}] 8.0 [expr {$xg + 0.3}] 8.6
}

# ring tracks: out1 -> stage 2 and out2 -> stage 3 above the stages, out3 -> stage 1 below them
rect m3 [expr {$xo(0) - 0.25}] 4.5 [expr {$xi(1) + 0.25}] 4.9
rect m3 [expr {$xo(1) - 0.25}] 4.5 [expr {$xi(2) + 0.25}] 4.9
rect m3 [expr {$xi(0) - 0.25}] -6.2 [expr {$xo(2) + 0.25}] -5.8

# out3's 5 fF dummy above its fixed capacitor, on the same plate
set yd [expr {$y1 + $fixed / 2 + 0.9 + 0.715}]
mim $xe $yd 1.43 c
rect m3 [expr {$xe - $f}] $y1 [expr {$xe + $f}] [expr {$yd + 0.915}]
rect m4 [expr {$xe - 0.3}] [expr {$y1 - $fixed / 2 + 0.3}] [expr {$xe + 0.3}] $yd

# ring supply capacitor, 1 pF: plate on vss (joined to the last fixed plate and the vss rail), top on ictl
set xs [expr {$xcs + 0.2 + 11.105}]
mim $xs 19.105 22.21 s
rect m3 $xcs 7.8 [expr {$xcs + 22.61}] 30.41
rect m3 $xcs 7.2 [expr {$xcs + 0.6}] 7.8
cut via2 [expr {$xcs + 0.3}] 7.45 0.28 0.28
rect m2 [expr {$xcs + 0.1}] 7.1 [expr {$xcs + 1.1}] 7.6
cut via1 [expr {$xcs + 0.9}] 7.3
rect m4 [expr {$xs - 0.3}] 6.0 [expr {$xs + 0.3}] 8.6
cut via3 $xs 6.3 0.32 0.32
cut via2 [expr {$xs - 0.6}] 6.3 0.28 0.28
rect m3 [expr {$xs - 0.85}] 6.05 [expr {$xs + 0.25}] 6.55

# band inverters (pfet 1/0.15, nfet 0.5/0.15), band2 leftmost; their outputs up to the enable tracks
foreach j {2 1 0} xa {-16.0 -10.5 -5.0} {
    set ye [lindex $enY $j]
    dev MPI$j sky130_fd_pr__pfet_01v8 $xa $ysw w 1 l 0.15 nf 1 guard 1 viagl 100
    dev MNI$j sky130_fd_pr__nfet_01v8 [expr {$xa + 2.6}] $ysw w 0.5 l 0.15 nf 1 guard 1 viagr 100
    cut via1 [expr {$xa - 0.22}] $ysw
    rect m2 [expr {$xa - 0.37}] $ysw [expr {$xa - 0.07}] 11.9
    cut via1 [expr {$xa - 0.22}] 11.9
    cut via1 [expr {$xa + 0.22}] $ysw
    cut via1 [expr {$xa + 2.38}] $ysw
    rect m2 [expr {$xa + 0.09}] [expr {$ysw - 0.15}] [expr {$xa + 2.51}] [expr {$ysw + 0.15}]
    cut via2 [expr {$xa + 1.3}] $ysw 0.28 0.28
    rect m3 [expr {$xa + 1.05}] [expr {$ysw - 0.25}] [expr {$xa + 1.55}] [expr {$ye + 0.2}]
    rect m3 [expr {$xa + 1.05}] [expr {$ye - 0.2}] [expr {$xend + 0.6}] [expr {$ye + 0.2}]
    tag en$j m3 [expr {$xa + 1.05}] [expr {$ye - 0.2}] [expr {$xa + 1.55}] [expr {$ye + 0.2}]
    cut via1 [expr {$xa + 2.82}] $ysw
    rect m2 [expr {$xa + 2.67}] 7.0 [expr {$xa + 2.97}] $ysw
    cut via1 [expr {$xa + 2.82}] 7.3
    rect m1 [expr {$xa + 3.275}] 7.6 [expr {$xa + 3.505}] [expr {$ysw - 0.9}]
    rect m1 [expr {$xa - 0.905}] [expr {$ysw + 1.2}] [expr {$xa - 0.675}] 11.6
    rect m1 [expr {$xa - 0.145}] [expr {$ysw - 0.935}] [expr {$xa + 2.745}] [expr {$ysw - 0.705}]
    rect m1 [expr {$xa + 2.455}] [expr {$ysw - 0.935}] [expr {$xa + 2.745}] [expr {$ysw - 0.41}]
    rect m1 [expr {$xa - 0.145}] [expr {$ysw + 0.705}] [expr {$xa + 0.145}] [expr {$ysw + 1.05}]
    rect m1 [expr {$xa + 2.455}] [expr {$ysw + 0.41}] [expr {$xa + 2.745}] [expr {$ysw + 0.75}]
    pin band$j m1 [expr {$xa + 1.2}] [expr {$ysw - 0.935}] [expr {$xa + 1.4}] [expr {$ysw - 0.705}]
}

pin ictl m2 1.5 6.0 2.5 6.6
pin vdd m1 -17.5 11.6 -16.5 12.2
pin vss m1 -0.6 -5.2 0.4 -4.6

select top cell
expand
gds write vco_ring.gds
puts "LAYOUT DONE [box values]"
quit -noprompt
