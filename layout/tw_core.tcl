# sizes in um as in spice/tw_core.spice: type w l
array set dev {
    mn1 {n 2 0.15}     mn2 {n 1 8}       mn3 {n 1 8}       mn4 {n 2 0.6}
    mp1 {p 18 2}       mp2 {p 9 0.2}     mp3 {p 9 16}      mp4 {p 18 0.2}
    un1 {n 0.42 0.15}  un4 {n 0.42 1}    up1 {p 0.42 0.22} up4 {p 0.42 0.2}
    invn {n 0.42 0.15} invp {p 0.84 0.15}
}
# leg switches: type l, then w of legs 0 to 3
array set sw {
    sn1 {n 0.5 0.42 0.84 1.68 3.36}
    sn4 {n 0.5 0.42 0.84 1.68 3.36}
    sp1 {p 0.5 0.84 1.68 3.36 6.72}
    sp4 {n 0.5 0.42 0.84 1.68 3.36}
}
# Wider devices are drawn as fingers of at most wmax. The kit's models are binned by
# finger width: 3 um fingers of the 12 um p devices leaked enough more at ff, 125 C
# to trip the extracted core at code 0.
set wmax 9.0

# drain gate source
array set term {
    mn1 {VDD D B}  mn2 {B A VSS}  mn3 {VDD C A}  mn4 {A B VSS}
    mp1 {D C VDD}  mp2 {VSS B D}  mp3 {C D VDD}  mp4 {VSS A C}
    un1 {VDD D N1_@} un4 {A B N4_@} up1 {D C P1_@} up4 {P4_@ A C}
    sn1 {N1_@ T@ B} sn4 {N4_@ T@ VSS} sp1 {P1_@ T@B VDD} sp4 {P4_@ T@ VSS}
    invn {T@B T@ VSS} invp {T@B T@ VDD}
}
set ports {VDD VSS A B C D T0 T1 T2 T3}

# rules in 5 nm units
set gap 60      ;# diffusion to diffusion
set tp 92       ;# m2 track pitch
set tw 28       ;# m2 track width
set cp 280      ;# m3 column pitch
set cw 68       ;# m3 column width

snap internal
proc rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}
proc sel {layer} {
    select clear
    box values -100000 -100000 100000 100000
    select area $layer
    set b [select bbox]
    select clear
    return $b
}

# one cell for each device size, drawn by the kit's generator
proc devcell {t w l {contact 1}} {
    global geo
    set name tw_core_${t}_[string map {. p} [format %g $w]]_[string map {. p} [format %g $l]]
    if {!$contact} { append name _nc }
    if {[info exists geo($name)]} { return $name }
    load $name
    box values 0 0 0 0
    set p [dict create w $w l $l nf 1 m 1 guard 0 topc $contact botc 0]
    if {$t eq "n"} {
        sky130::sky130_fd_pr__nfet_01v8_draw [dict merge [sky130::sky130_fd_pr__nfet_01v8_defaults] $p]
        set d [sel ndiff]; set c [sel ndc]
    } else {
        sky130::sky130_fd_pr__pfet_01v8_draw [dict merge [sky130::sky130_fd_pr__pfet_01v8_defaults] $p]
        set d [sel pdiff]; set c [sel pdc]
    }
    set g [expr {$contact ? [sel pc] : [sel poly]}]
    set po [sel poly]
    lassign $d dx1 dy1 dx2 dy2
    # stripe centres, pad centre and top, the gate poly's left and right
    set geo($name) [list $dx1 $dx2 $dy1 $dy2 [expr {[lindex $c 0] + 17}] [expr {[lindex $c 2] - 17}] \
        [expr {([lindex $g 1] + [lindex $g 3]) / 2}] [expr {[lindex $g 3] + 15}] [lindex $po 0] [lindex $po 2]]
    load tw_core
    return $name
}

# a slot is: cell, left net, gate net, right net; devices wider than wmax
# become fingers side by side
proc slot {key k w l {flip 0}} {
    global dev sw term wmax
    if {[info exists dev($key)]} { set t [lindex $dev($key) 0] } else { set t [lindex $sw($key) 0] }
    lassign [string map [list @ $k] $term($key)] d g s
    set nf [expr {int(ceil($w / $wmax - 1e-9))}]
    set c [devcell $t [expr {round($w / $nf * 200.0) / 200.0}] $l]
    set out {}
    for {set f 0} {$f < $nf} {incr f} {
        if {($flip + $f) % 2} { lappend out [list $c $s $g $d] } else { lappend out [list $c $d $g $s] }
    }
    return $out
}
proc dummy {key rail} {
    global dev
    lassign $dev($key) t w l
    return [list [devcell $t $w $l] $rail $rail $rail]
}

# one side's leg units as a run on one diffusion: units of legs 3, 3, 3, 3, 2, 2, 1 side by
# side, each sharing a stripe with the next (alternately its node side and its leg side), so a
# side of seven separate units becomes one short run with half the node stripes. A poly bar
# just above the diffusion joins the run's gates; only the unit nearest the row's centre has a
# gate contact, so the run has one gate pin and no pads side by side.
# Each slot carries: cell, left net, gate net, right net, joined to the slot before, gate pin.
proc run {key side} {
    global dev term
    lassign $dev($key) t w l
    set out {}
    set i 0
    foreach k {3 3 3 3 2 2 1} {
        set c [devcell $t $w $l [expr {$i == 0}]]
        lassign [string map [list @ $k] $term($key)] d g s
        # x is the unit's terminal on a node or rail, n its leg's own net
        if {[string match *_$k $d]} { set n $d; set x $s } else { set n $s; set x $d }
        if {$i % 2} { set lr [list $n $x] } else { set lr [list $x $n] }
        lappend out [list $c {*}[linsert $lr 1 $g] [expr {$i > 0}] [expr {$i == 0}]]
        incr i
    }
    if {$side > 0} { return $out }
    # the left side mirrored: reversed, each unit's stripes swapped, joined to the one before
    set left {}
    set i 0
    foreach s [lreverse $out] {
        lassign $s c ln gn rn j pin
        lappend left [list $c $rn $gn $ln [expr {$i > 0}] $pin]
        incr i
    }
    return $left
}

# matched rows: outer device in halves, inner device and leg units mirrored about
# the centre; tokens o outer half, h inner half, i inner whole, d dummy, 0-3 a leg unit,
# r a run of leg units (one side)
proc mrow {o i un rail centre half} {
    global dev
    lassign $dev($o) t wo lo
    lassign $dev($i) t wi li
    lassign $dev($un) t wu lu
    set row {}
    foreach {side toks} [list -1 [lreverse $half] 0 $centre 1 $half] {
        foreach s $toks {
            set f [expr {$side < 0}]
            switch $s {
                o { lappend row {*}[slot $o 0 [expr {$wo / 2.0}] $lo $f] }
                h { lappend row {*}[slot $i 0 [expr {$wi / 2.0}] $li $f] }
                i { lappend row {*}[slot $i 0 $wi $li] }
                d { lappend row [dummy $un $rail] }
                r { lappend row {*}[run $un [expr {$side < 0 ? -1 : 1}]] }
                default { lappend row {*}[slot $un $s $wu $lu $f] }
            }
        }
    }
    return [list $rail $row]
}
# one row: an inner device too narrow to halve sits whole in the centre, opposite a dummy unit
# (rows are no longer folded in two: with the leg units in runs they are narrow enough, and a
# second row lengthened the cell nodes' columns)
proc matched {o i un rail} {
    global dev
    if {[lindex $dev($o) 1] / 2.0 < 0.42} { error "$o too narrow to halve" }
    set halves [expr {[lindex $dev($i) 1] / 2.0 >= 0.42}]
    if {$halves} { set c {0}; set h {h o r d} } else { set c {0 i d}; set h {o r d} }
    return [list [mrow $o $i $un $rail $c $h]]
}

# switch row: for each leg its inverter, then its switches in fingers
proc switches {inv sws} {
    global dev sw
    set row {}
    for {set k 0} {$k < 4} {incr k} {
        lassign $dev($inv) t w l
        lappend row {*}[slot $inv $k $w $l]
        foreach s $sws { lappend row {*}[slot $s $k [lindex $sw($s) [expr {$k + 2}]] [lindex $sw($s) 1]] }
    }
    return $row
}

load tw_core
# switch rows outside, so the cell's nodes span only the core rows
set rows [concat [list [list VSS [switches invn {sn1 sn4 sp4}]]] \
    [matched mn4 mn3 un4 VSS] [matched mn1 mn2 un1 VSS]]
set prow [llength $rows]
set rows [concat $rows [matched mp1 mp2 up1 VDD] [matched mp4 mp3 up4 VDD] \
    [list [list VDD [switches invp sp1]]]]

# x placement, rows centred on one axis, diffusion tops in line; pins are
# net x (height, or pad above the top)
set nr [llength $rows]
for {set r 0} {$r < $nr} {incr r} {
    lassign [lindex $rows $r] rail slots
    set width [expr {-$gap}]
    foreach s $slots {
        lassign $geo([lindex $s 0]) dx1 dx2 dy1 dy2 sl sr
        if {[lindex $s 4] eq "1"} {
            incr width [expr {$sr - $sl}]
        } else {
            incr width [expr {$dx2 - $dx1 + $gap}]
        }
    }
    set x [expr {-($width / 2)}]
    set place($r) {}
    set sd($r) {}
    set gt($r) {}
    set tie($r) {}
    set hmax($r) 0
    set pmax($r) 0
    set bars($r) {}
    foreach s $slots {
        lassign $s c ln gn rn joined pin
        lassign $geo($c) dx1 dx2 dy1 dy2 sl sr gy gtop gx1 gx2
        if {$joined eq "1"} {
            # abut the slot before on the shared stripe; extend its run's poly bar
            set x [expr {$x - $gap - ($dx2 - $dx1) + ($sr - $sl)}]
            set xo [expr {$x - $dx1}]
            lset bars($r) end 1 [expr {$xo + $gx2}]
        } else {
            set xo [expr {$x - $dx1}]
            if {$joined eq "0"} { lappend bars($r) [list [expr {$xo + $gx1}] [expr {$xo + $gx2}]] }
        }
        lappend place($r) [list $c $xo]
        set h [expr {$dy2 - $dy1}]
        lappend sd($r) [list $ln [expr {$xo + $sl}] $h] [list $rn [expr {$xo + $sr}] $h]
        # a dummy's gate is tied to its own stripes, not to a track
        if {$gn eq $rail} {
            lappend tie($r) [list [expr {$xo + $sl}] [expr {$xo + $sr}] [expr {$gy - $dy2}]]
        } elseif {$pin ne "0"} {
            lappend gt($r) [list $gn $xo [expr {$gy - $dy2}]]
        }
        if {$h > $hmax($r)} { set hmax($r) $h }
        if {$gtop - $dy2 > $pmax($r)} { set pmax($r) [expr {$gtop - $dy2}] }
        set x [expr {$x + $dx2 - $dx1 + $gap}]
    }
    set xmin($r) [expr {-($width / 2)}]
    set xmax($r) [expr {$xmin($r) + $width}]
}

# m3 columns: each net near the middle of what it reaches in every row
set nets {}
for {set r 0} {$r < $nr} {incr r} {
    foreach p [concat $sd($r) $gt($r)] {
        set n [lindex $p 0]
        set x [lindex $p 1]
        if {![info exists lo($r,$n)]} {
            set lo($r,$n) $x; set hi($r,$n) $x
            lappend inrow($n) $r
        }
        if {$x < $lo($r,$n)} { set lo($r,$n) $x }
        if {$x > $hi($r,$n)} { set hi($r,$n) $x }
        if {[lsearch $nets $n] < 0} { lappend nets $n }
    }
}
set want {}
foreach n $nets {
    set a -1000000; set b 1000000; set m 0
    foreach r $inrow($n) {
        if {$lo($r,$n) > $a} { set a $lo($r,$n) }
        if {$hi($r,$n) < $b} { set b $hi($r,$n) }
        incr m [expr {($lo($r,$n) + $hi($r,$n)) / 2}]
    }
    if {$a <= $b} { set m [expr {($a + $b) / 2}] } else { set m [expr {$m / [llength $inrow($n)]}] }
    lappend want [list $n $m]
}
set want [lsort -integer -index 1 $want]
set last -1000000
set shift 0
foreach w $want {
    lassign $w n m
    set x [expr {max($m, $last + $cp)}]
    set col($n) $x
    incr shift [expr {$m - $x}]
    set last $x
}
set shift [expr {$shift / [llength $want]}]
foreach n $nets { set col($n) [expr {(($col($n) + $shift) / 2) * 2}] }

# tracks: the cell's nodes nearest the devices, then nets by pin count,
# each on the first level where it fits
proc tracks {pins} {
    global col
    foreach p $pins {
        lassign $p n x
        if {![info exists a($n)]} { set a($n) $col($n); set b($n) $col($n); set cnt($n) 0 }
        if {$x < $a($n)} { set a($n) $x }
        if {$x > $b($n)} { set b($n) $x }
        incr cnt($n)
    }
    set items {}
    foreach n [array names a] {
        set pri [expr {[lsearch {A B C D} $n] < 0}]
        lappend items [list $n [expr {$a($n) - 60}] [expr {$b($n) + 60}] [expr {$pri * 1000 - $cnt($n)}]]
    }
    set out {}
    foreach i [lsort -integer -index 3 [lsort -integer -index 1 $items]] {
        lassign $i n x1 x2
        for {set k 0} {1} {incr k} {
            if {![info exists occ($k)]} { set occ($k) {} }
            set ok 1
            foreach o $occ($k) {
                if {$x1 <= [lindex $o 1] + 60 && $x2 >= [lindex $o 0] - 60} { set ok 0; break }
            }
            if {$ok} { break }
        }
        lappend occ($k) [list $x1 $x2]
        lappend out [list $n $k $x1 $x2]
    }
    return $out
}

# vertical stacking: rail and tap, source/drain tracks, devices, gate tracks
set y 0
for {set r 0} {$r < $nr} {incr r} {
    set rail [lindex $rows $r 0]
    set pins {}
    foreach p $sd($r) { if {[lindex $p 0] ne $rail} { lappend pins $p } }
    set st($r) [tracks $pins]
    set gtk($r) [tracks $gt($r)]
    set ns 0
    foreach i $st($r) { set ns [expr {max($ns, [lindex $i 1] + 1)}] }
    set ng 0
    foreach i $gtk($r) { set ng [expr {max($ng, [lindex $i 1] + 1)}] }
    set rc($r) [expr {$y + 48}]
    set ytop($r) [expr {$rc($r) + max(141 + $hmax($r), 148 + ($ns - 1) * $tp)}]
    set ys0($r) [expr {$ytop($r) - 40}]
    set yg0($r) [expr {$ytop($r) + $pmax($r) + 70}]
    set y [expr {$yg0($r) + ($ng - 1) * $tp + 32 + 60}]
}
set ylast $y

# draw
proc via1 {x y} {
    rect m1 [expr {$x - 26}] [expr {$y - 32}] [expr {$x + 26}] [expr {$y + 32}]
    rect via1 [expr {$x - 26}] [expr {$y - 26}] [expr {$x + 26}] [expr {$y + 26}]
}
# pads on a track, merged where they would leave a notch
proc pad {x h y} {
    global pads
    lappend pads($y) [list [expr {$x - $h}] [expr {$x + $h}]]
}
proc drawpads {} {
    global pads
    foreach y [array names pads] {
        set cur {}
        foreach i [lsort -integer -index 0 $pads($y)] {
            lassign $i a b
            if {[llength $cur] && $a <= [lindex $cur 1] + 30} {
                lset cur 1 [expr {max([lindex $cur 1], $b)}]
            } else {
                if {[llength $cur]} { rect m2 [lindex $cur 0] [expr {$y - 28}] [lindex $cur 1] [expr {$y + 28}] }
                set cur [list $a $b]
            }
        }
        rect m2 [lindex $cur 0] [expr {$y - 28}] [lindex $cur 1] [expr {$y + 28}]
    }
    array unset pads
}
# minimum-width track, widened only at its vias
proc track {n x1 x2 y} {
    global tw col vias
    rect m2 $x1 [expr {$y - $tw / 2}] $x2 [expr {$y + $tw / 2}]
    pad $col($n) 40 $y
    rect via2 [expr {$col($n) - 28}] [expr {$y - 28}] [expr {$col($n) + 28}] [expr {$y + 28}]
    lappend vias($n) $y
}

for {set r 0} {$r < $nr} {incr r} {
    set rail [lindex $rows $r 0]
    foreach pl $place($r) s [lindex $rows $r 1] {
        lassign $pl c xo
        lassign $geo($c) dx1 dx2 dy1 dy2
        box values 0 0 0 0
        getcell $c child 0 0 parent $xo [expr {$ytop($r) - $dy2}]
    }
    # poly bars joining the gates of each run of joined units, 0.075 um above the diffusion
    # (poly to diffusion spacing) and 0.15 um wide, inside the gates' end caps
    foreach b $bars($r) {
        lassign $b x1 x2
        if {$x2 > $x1} { rect poly $x1 [expr {$ytop($r) + 15}] $x2 [expr {$ytop($r) + 45}] }
    }
    # tap and rail
    set x1 [expr {min($xmin($r), $col($rail)) - 80}]
    set x2 [expr {max($xmax($r), $col($rail)) + 80}]
    set c $rc($r)
    if {$r < $prow} { set td psd; set tc psc } else { set td nsd; set tc nsc }
    rect $td $x1 [expr {$c - 41}] $x2 [expr {$c + 41}]
    rect $tc [expr {$x1 + 24}] [expr {$c - 17}] [expr {$x2 - 24}] [expr {$c + 17}]
    rect li [expr {$x1 + 8}] [expr {$c - 17}] [expr {$x2 - 8}] [expr {$c + 17}]
    rect m1 $x1 [expr {$c - 48}] $x2 [expr {$c + 48}]
    rect mcon [expr {$x1 + 24}] [expr {$c - 17}] [expr {$x2 - 24}] [expr {$c + 17}]
    via1 $col($rail) $c
    rect m2 [expr {$col($rail) - 37}] [expr {$c - 32}] [expr {$col($rail) + 37}] [expr {$c + 32}]
    rect via2 [expr {$col($rail) - 28}] [expr {$c - 28}] [expr {$col($rail) + 28}] [expr {$c + 28}]
    lappend vias($rail) $c
    # source and drain
    foreach i $st($r) {
        lassign $i n k x1 x2
        set yt($n) [expr {$ys0($r) - $k * $tp}]
        track $n $x1 $x2 $yt($n)
    }
    foreach p $sd($r) {
        lassign $p n x h
        set yb [expr {$ytop($r) - $h}]
        if {$n eq $rail} {
            rect m1 [expr {$x - 23}] [expr {$c + 40}] [expr {$x + 23}] [expr {$yb + 10}]
        } else {
            set y $yt($n)
            if {$y - 32 < $yb} { rect m1 [expr {$x - 23}] [expr {$y - 32}] [expr {$x + 23}] [expr {$yb + 10}] }
            via1 $x $y
            pad $x 32 $y
        }
    }
    array unset yt
    # gates
    foreach i $gtk($r) {
        lassign $i n k x1 x2
        set yt($n) [expr {$yg0($r) + $k * $tp}]
        track $n $x1 $x2 $yt($n)
    }
    foreach p $gt($r) {
        lassign $p n x gy
        rect m1 [expr {$x - 26}] [expr {$ytop($r) + $gy}] [expr {$x + 26}] $yt($n)
        via1 $x $yt($n)
        pad $x 32 $yt($n)
    }
    array unset yt
    drawpads
    foreach t $tie($r) {
        lassign $t xl xr gy
        rect m1 [expr {$xl - 23}] [expr {$ytop($r) - 20}] [expr {$xr + 23}] [expr {$ytop($r) + $gy + 26}]
    }
}

# well over the p rows
set x1 1000000; set x2 -1000000
for {set r 0} {$r < $nr} {incr r} {
    set x1 [expr {min($x1, $xmin($r), $col([lindex $rows $r 0]))}]
    set x2 [expr {max($x2, $xmax($r), $col([lindex $rows $r 0]))}]
}
rect nwell [expr {$x1 - 160}] [expr {$rc($prow) - 90}] [expr {$x2 + 160}] $ylast

# columns and port labels
foreach n $nets {
    set ys [lsort -integer $vias($n)]
    set y1 [expr {[lindex $ys 0] - 40}]
    set y2 [expr {max([lindex $ys end] + 40, $y1 + 200)}]
    rect m3 [expr {$col($n) - $cw / 2}] $y1 [expr {$col($n) + $cw / 2}] $y2
}
foreach n $ports {
    set y [lindex [lsort -integer $vias($n)] 0]
    box values [expr {$col($n) - 10}] [expr {$y - 10}] [expr {$col($n) + 10}] [expr {$y + 10}]
    label $n c m3
    port make
}

select top cell
lassign [box values] x1 y1 x2 y2
puts [format "tw_core: %.2f x %.2f um" [expr {($x2 - $x1) / 200.0}] [expr {($y2 - $y1) / 200.0}]]
file mkdir build/layout
gds write build/layout/tw_core.gds
quit -noprompt
