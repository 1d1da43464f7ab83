snap internal
drc off
box 0 0 1um 1um
set scale [lindex [box values] 2]

# geometry helpers, in um

proc um {v} { return [format "%.3fum" [expr {round($v*200.0)/200.0}]] }

proc rect {layer x0 y0 x1 y1} {
    if {$x0 > $x1} { set t $x0; set x0 $x1; set x1 $t }
    if {$y0 > $y1} { set t $y0; set y0 $y1; set y1 $t }
    box [um $x0] [um $y0] [um $x1] [um $y1]
    paint $layer
}

proc pad {layer x y dx dy} {
    rect $layer [expr {$x-$dx/2.0}] [expr {$y-$dy/2.0}] [expr {$x+$dx/2.0}] [expr {$y+$dy/2.0}]
}

proc via1 {x y} { pad m1 $x $y 0.26 0.32; pad m2 $x $y 0.26 0.32; pad via1 $x $y 0.26 0.26 }
proc via2 {x y} { pad m2 $x $y 0.37 0.37; pad m3 $x $y 0.4 0.4; pad via2 $x $y 0.28 0.28 }
proc via3 {x y} { pad m3 $x $y 0.5 0.5; pad m4 $x $y 0.5 0.5; pad via3 $x $y 0.32 0.32 }
proc mcon {x y} { pad li $x $y 0.17 0.17; pad m1 $x $y 0.29 0.29; pad viali $x $y 0.17 0.17 }

proc vwire {layer x y0 y1 {w 0.14}} { rect $layer [expr {$x-$w/2.0}] $y0 [expr {$x+$w/2.0}] $y1 }
proc hwire {layer y x0 x1 {w 0.14}} { rect $layer $x0 [expr {$y-$w/2.0}] $x1 [expr {$y+$w/2.0}] }

# device placement: generate at the origin, then centre on (cx, cy)

proc gen {name dev args} {
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$dev $name {*}$args
    select cell $name
    set b [box values]
    select clear
    return [list [expr {([lindex $b 2]-[lindex $b 0])/double($::scale)}] [expr {([lindex $b 3]-[lindex $b 1])/double($::scale)}]]
}

proc put {name cx cy} {
    select cell $name
    set b [box values]
    set ox [expr {([lindex $b 0]+[lindex $b 2])/2.0/$::scale}]
    set oy [expr {([lindex $b 1]+[lindex $b 3])/2.0/$::scale}]
    set dx [expr {$cx-$ox}]
    set dy [expr {$cy-$oy}]
    if {$dx >= 0} { move e [um $dx] } else { move w [um [expr {-$dx}]] }
    if {$dy >= 0} { move n [um $dy] } else { move s [um [expr {-$dy}]] }
    select clear
}

# strips of these nets are taken away from the channel, to a track over the row
set upnets {}
set updrops {}

# channel tracks

proc tracks {sub y0 list} {
    set y $y0
    foreach {net w} $list {
        set c [expr {$y+$w/2.0}]
        lappend ::tracklist($sub) $net $w
        set ::track($sub,$net) $c
        set ::twidth($sub,$net) $w
        set y [expr {$y+$w+0.5}]
    }
    return $y
}

proc trackname {sub net} { return "$sub,$net" }

proc ty {sub net} { return $::track([trackname $sub $net]) }
proc tw {sub net} { return $::twidth([trackname $sub $net]) }

proc reach {sub net x} {
    set k [trackname $sub $net]
    if {![info exists ::extent($k)]} { set ::extent($k) [list $x $x] }
    lassign $::extent($k) a b
    set ::extent($k) [list [expr {min($a,$x)}] [expr {max($b,$x)}]]
}

# each track is drawn only as far as its connections
proc paint_tracks {sub} {
    foreach {net w} $::tracklist($sub) {
        set k [trackname $sub $net]
        if {![info exists ::extent($k)]} continue
        lassign $::extent($k) a b
        hwire m3 [ty $sub $net] [expr {$a-0.3}] [expr {$b+0.3}] $w
    }
}

proc land {x net sub} {
    via2 $x [ty $sub $net]
    reach $sub $net $x
}

# via1 at (x, y), metal2 to the net's track, via2 onto it
proc drop {x y net sub} {
    via1 $x $y
    vwire m2 $x $y [ty $sub $net]
    land $x $net $sub
}

# a band is a channel between a lower row, hung from rowtop, and an upper row standing on
# rowbottom. each row has its own tracks, since drops from both rows onto one track collide
proc band {name rowtop ltracks utracks} {
    set ::rowtop $rowtop
    set ::rowmin $rowtop
    set y [tracks ${name}L [expr {$rowtop + 1.0}] $ltracks]
    set y [tracks ${name}U $y $utracks]
    set ::rowbottom [expr {$y + 0.5}]
    set ::rowmax $::rowbottom
}

proc span {y0 y1} {
    set ::rowmin [expr {min($::rowmin, $y0)}]
    set ::rowmax [expr {max($::rowmax, $y1)}]
}

# transistor from the kit generator, every strip and the gate taken to the channel
# dir +1 has the channel above, -1 below; strips alternate between nets a and b
proc fet {name dev w l nf cx cy dir sub a b g body} {
    set pmos [string match pfet* $dev]
    set guard [expr {$body ne ""}]
    lassign [gen $name $dev w $w l $l nf $nf guard $guard] sx sy
    if {$cy eq "top"} { set cy [expr {$::rowtop - $sy/2.0}] }
    if {$cy eq "bottom"} { set cy [expr {$::rowbottom + $sy/2.0}] }
    if {$cx eq "left"} {
        set cx [expr {$::cursor - $sx/2.0}]
        set ::cursor [expr {$::cursor - $sx - $::gap}]
    } elseif {$cx eq "right"} {
        set cx [expr {$::cursor + $sx/2.0}]
        set ::cursor [expr {$::cursor + $sx + $::gap}]
    }
    span [expr {$cy - $sy/2.0}] [expr {$cy + $sy/2.0}]
    put $name $cx $cy
    set short [expr {$l + 0.29 < 0.48}]
    set pitch [expr {($nf > 1 && $short) ? 0.48 : $l + 0.29}]
    set dh [expr {$nf*$pitch/2.0 + 0.145}]
    set hw [expr {$w/2.0}]
    set yv [expr {$cy + $dir*($hw - 0.16)}]
    for {set i 0} {$i <= $nf} {incr i} {
        set xs [expr {$cx + ($i - $nf/2.0)*$pitch}]
        set net [expr {$i % 2 ? $b : $a}]
        if {$net in $::upnets} {
            lappend ::updrops $xs [expr {$cy - $dir*($hw - 0.16)}] $net
        } else {
            drop $xs $yv $net $sub
        }
    }
    # strips of one net land side by side, so their pads are merged
    if {$a eq $b} {
        hwire m2 [ty $sub $a] [expr {$cx - $nf*$pitch/2.0}] [expr {$cx + $nf*$pitch/2.0}] 0.37
    }
    set po [expr {$pmos ? 0.205 : 0.16}]
    set ph [expr {max(0.145, $l/2.0 - 0.02)}]
    set xg [expr {$cx - $dh - 0.29}]
    set xe [expr {$cx + ($nf - 1)/2.0*$pitch + $ph}]
    foreach s {1 -1} {
        rect m1 [expr {$xg-0.13}] [expr {$cy + $s*($hw+$po)}] $xe [expr {$cy + $s*($hw+$po+0.23)}]
    }
    vwire m1 $xg [expr {$cy-$hw-$po-0.23}] [expr {$cy+$hw+$po+0.23}] 0.26
    drop $xg [expr {$cy + $dir*($hw+$po+0.115)}] $g $sub
    if {$guard} {
        set rx [expr {$cx + $dh + 0.425}]
        set ry [expr {$cy + $dir*($hw + ($pmos ? 0.83 : 0.785))}]
        mcon $rx $ry
        drop $rx $ry $body $sub
    }
    return [list $cx $cy]
}

# poly resistor, centre and near-end via height returned
proc res {name dev l cx dir} {
    gen $name $dev l $l guard 0
    if {$dir > 0} {
        set cy [expr {$::rowtop - $l/2.0 - 2.3}]
    } else {
        set cy [expr {$::rowbottom + $l/2.0 + 2.3}]
    }
    span [expr {$cy - $l/2.0 - 2.3}] [expr {$cy + $l/2.0 + 2.3}]
    put $name $cx $cy
    return [list [expr {$cy + $dir*($l/2.0 + 1.0)}] [expr {$cy - $dir*($l/2.0 + 1.0)}]]
}

# poly resistor turned on its side, terminals at cx -/+ (l/2 + 1)
proc hres {name l cx cy} {
    gen $name res_high_po_0p35 l $l guard 0
    select cell $name
    rotate 90
    select clear
    put $name $cx $cy
}

# a resistor on its side at the cursor, ends taken to the channel
proc hline {name l cy dir sub left right} {
    set cx [expr {$::cursor - $l/2.0 - 2.4}]
    hres $name $l $cx $cy
    span [expr {$cy - 0.7}] [expr {$cy + 0.7}]
    drop [expr {$cx - $l/2.0 - 1.0}] $cy $left $sub
    drop [expr {$cx + $l/2.0 + 1.0}] $cy $right $sub
    set ::cursor [expr {$cx - $l/2.0 - 2.4 - $::gap}]
    return $cx
}

# series segments joined by metal1 at alternate ends, both chain ends at the near end
proc chain {prefix l n x0 step dir sub nets} {
    for {set k 0} {$k < $n} {incr k} {
        set x($k) [expr {$x0 + $k*$step}]
        set ends [res $prefix[expr {$k+1}] res_high_po_0p35 $l $x($k) $dir]
    }
    lassign $ends near far
    drop $x(0) $near [lindex $nets 0] $sub
    for {set k 0} {$k < $n-1} {incr k} {
        set y [expr {$k % 2 ? $near : $far}]
        hwire m1 $y [expr {min($x($k),$x([expr {$k+1}]))-0.13}] [expr {max($x($k),$x([expr {$k+1}]))+0.13}] 0.32
    }
    drop $x([expr {$n-1}]) $near [lindex $nets end] $sub
    return [list $near $far]
}

# dummy segment, both heads on metal1 to the net
proc dummyres {name l x dir sub net} {
    lassign [res $name res_high_po_0p35 $l $x $dir] near far
    vwire m1 $x $far $near 0.25
    drop $x $near $net $sub
}

# far end of a resistor taken sideways, then to the channel
proc fardrop {x y xside net sub} {
    hwire m1 $y $x $xside 0.32
    drop $xside $y $net $sub
}

# ntap ring, outer edge given
proc tapring {x0 y0 x1 y1} {
    rect nsubdiff $x0 $y0 $x1 [expr {$y0+0.41}]
    rect nsubdiff $x0 [expr {$y1-0.41}] $x1 $y1
    rect nsubdiff $x0 $y0 [expr {$x0+0.41}] $y1
    rect nsubdiff [expr {$x1-0.41}] $y0 $x1 $y1
    foreach {ax ay bx by} [list $x0 $y0 $x1 [expr {$y0+0.41}] $x0 [expr {$y1-0.41}] $x1 $y1] {
        set cy [expr {($ay+$by)/2.0}]
        hwire li $cy [expr {$ax+0.12}] [expr {$bx-0.12}] 0.17
        hwire nsc $cy [expr {$ax+0.5}] [expr {$bx-0.5}] 0.17
    }
    foreach {ax ay bx by} [list $x0 $y0 [expr {$x0+0.41}] $y1 [expr {$x1-0.41}] $y0 $x1 $y1] {
        set cx [expr {($ax+$bx)/2.0}]
        vwire li $cx [expr {$ay+0.12}] [expr {$by-0.12}] 0.17
        vwire nsc $cx [expr {$ay+0.5}] [expr {$by-0.5}] 0.17
    }
}

# ntap under a resistor bank, tied through the channel
proc ntap {x y net sub} {
    rect nsubdiff [expr {$x-0.3}] [expr {$y-0.3}] [expr {$x+0.3}] [expr {$y+0.3}]
    pad nsc $x $y 0.17 0.17
    pad li $x $y 0.17 0.45
    mcon $x $y
    drop $x $y $net $sub
}

# metal2 between the tracks of one net in one channel
proc link {x pairs} {
    set ys {}
    foreach p $pairs {
        lassign $p sub net
        land $x $net $sub
        lappend ys [ty $sub $net]
    }
    vwire m2 $x [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]
}

# metal4 between the tracks of one net in several channels
proc riser {x net subs {w 0.4}} {
    set ys {}
    foreach sub $subs {
        via3 $x [ty $sub $net]
        reach $sub $net $x
        lappend ys [ty $sub $net]
    }
    vwire m4 $x [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys] $w
}

# resistors on their sides, stacked at 1 um, all in parallel between a bar at each end
proc stack {prefix n l xc y0 left right sub} {
    for {set k 0} {$k < $n} {incr k} {
        hres $prefix[expr {$k+1}] $l $xc [expr {$y0 + $k}]
    }
    set xl [expr {$xc - $l/2.0 - 1.0}]
    set xr [expr {$xc + $l/2.0 + 1.0}]
    foreach x [list $xl $xr] {
        vwire m1 $x [expr {$y0 - 0.16}] [expr {$y0 + $n - 1 + 0.16}] 0.26
    }
    drop $xl $y0 $left $sub
    drop $xr $y0 $right $sub
}

# one side of the mirror, drawn with its inner edge at x = 0 and mirrored for nn.
# x from 0 to -3 holds the links between the halves of a channel, x from -4 to -20
# the risers between channels, and the rows start at x = -23. the cascode gate and the
# pin link their halves just inside the rows, so that no riser crosses them

load noise_mirror_side -force
set gap 2.0
set rowstart -23.0

# band 1: port switches, cascodes and mirror row below; pin, bypass, cascode gate and
# follower switches above

band 1 -1.0 {vss 0.6 out 0.4 vssb 0.6 own 0.4 vssc 0.6 drain 0.4 rdrain 0.4 gate 0.4 ib 0.4 cg 0.4 vf 0.6 rst 0.4 link 0.4 bin 0.4 bout 0.4} \
    {vf 0.6 rst 0.4 rstb 0.4 late 0.4 lateb 0.4 link 0.4 fin 0.4 vfb 0.6 cglink 0.4 ib 0.4 cg 0.4 hold 0.4 vss 0.6}

set cursor $rowstart
fet mboutsw nfet_01v8 4 0.15 1 left top 1 1L bout out rst vss
fet mjoin nfet_01v8 4 0.15 1 left top 1 1L out own link vss
fet mbinsw nfet_01v8 1 0.15 1 left top 1 1L own bin rst vss
fet mcas pfet_01v8 2 0.18 15 left top 1 1L drain own cg drain
fet mrefcas pfet_01v8 2 0.18 1 left top 1 1L rdrain gate cg rdrain

# mirror row: reference in the middle of the copies, two dummies at each end
set order {D D}
for {set k 0} {$k < 15} {incr k} { lappend order C }
lappend order R R
for {set k 0} {$k < 15} {incr k} { lappend order C }
lappend order D D
set nunits [llength $order]
set mcy [expr {$rowtop - 2.39}]
set xfirst [expr {$cursor - 1.78}]
set k 0
foreach role $order {
    set xu [expr {$xfirst - $k}]
    gen unit$k pfet_01v8 w 1 l 0.15 nf 1 guard 0
    put unit$k $xu $mcy
    set yv [expr {$mcy + 0.34}]
    drop [expr {$xu-0.22}] $yv vf 1L
    if {$role eq "D"} {
        rect m1 [expr {$xu-0.335}] [expr {$mcy+0.4}] [expr {$xu-0.105}] [expr {$mcy+0.935}]
        rect m1 [expr {$xu+0.105}] [expr {$mcy+0.4}] [expr {$xu+0.335}] [expr {$mcy+0.935}]
        rect m1 [expr {$xu-0.335}] [expr {$mcy+0.705}] [expr {$xu+0.335}] [expr {$mcy+0.935}]
        rect m1 [expr {$xu-0.185}] [expr {$mcy-0.935}] [expr {$xu+0.185}] [expr {$mcy-0.705}]
    } else {
        drop [expr {$xu+0.22}] $yv [dict get {R rdrain C drain} $role] 1L
        # the unused gate contact is widened to the metal1 minimum area
        rect m1 [expr {$xu-0.145}] [expr {$mcy+0.705}] [expr {$xu+0.145}] [expr {$mcy+1.1}]
        rect m1 [expr {$xu-0.185}] [expr {$mcy-0.935}] [expr {$xu+0.185}] [expr {$mcy-0.705}]
    }
    incr k
}
set xlast [expr {$xfirst - ($nunits-1)}]
hwire m1 [expr {$mcy+1.215}] [expr {$xlast + 1.8}] [expr {$xfirst+0.93}] 0.23
drop [expr {$xfirst+0.8}] [expr {$mcy+1.215}] gate 1L
tapring [expr {$xlast-1.6}] [expr {$mcy-2.21}] [expr {$xfirst+1.6}] [expr {$mcy+2.21}]
rect nwell [expr {$xlast-1.78}] [expr {$mcy-2.39}] [expr {$xfirst+1.78}] [expr {$mcy+2.39}]
mcon [expr {$xfirst+1.395}] [expr {$mcy+2.005}]
drop [expr {$xfirst+1.395}] [expr {$mcy+2.005}] vf 1L
span [expr {$mcy-2.39}] $rowtop

# shift resistor on its side under the lower row, in an n-well joined to the mirror row's.
# both ends rise beside the mirror row, the gate end first
set ys [expr {$rowmin - 2.5}]
set x [expr {$xfirst - 51.5}]
for {set k 0} {$k < 10} {incr k} {
    hres rshift[expr {$k+1}] 100 $x [expr {$ys - $k}]
    if {$k < 9} {
        set xe [expr {$k % 2 ? $x + 51.0 : $x - 51.0}]
        vwire m1 $xe [expr {$ys + 0.1 - $k}] [expr {$ys - 1.1 - $k}] 0.26
    }
}
hwire m1 $ys [expr {$x + 50.87}] [expr {$xfirst + 2.43}] 0.32
drop [expr {$xfirst + 2.3}] $ys gate 1L
hwire m1 [expr {$ys - 9}] [expr {$x + 50.87}] [expr {$xfirst + 3.03}] 0.32
drop [expr {$xfirst + 2.9}] [expr {$ys - 9}] ib 1L
rect nwell [expr {$x - 55.5}] [expr {$ys - 12.0}] [expr {$xfirst + 1.55}] [expr {$ys + 1.0}]
rect nwell [expr {$xlast - 1.78}] [expr {$ys + 0.5}] [expr {$xfirst + 1.55}] [expr {$mcy - 2.3}]

# taps along the well's bottom on a metal1 bus to the mirror row's ring, since Magic looks for
# a tap within its own check area
set yt [expr {$ys - 10.9}]
foreach xt [list [expr {$x - 54.0}] [expr {$x - 4.0}] [expr {$x + 46.0}]] {
    rect nsubdiff [expr {$xt-0.3}] [expr {$yt-0.3}] [expr {$xt+0.3}] [expr {$yt+0.3}]
    pad nsc $xt $yt 0.17 0.17
    pad li $xt $yt 0.17 0.45
    mcon $xt $yt
}
set xr [expr {$xfirst + 1.395}]
hwire m1 $yt [expr {$x - 54.2}] [expr {$xr + 0.13}] 0.26
via1 $xr $yt
vwire m2 $xr $yt [expr {$mcy - 2.005}]
via1 $xr [expr {$mcy - 2.005}]
mcon $xr [expr {$mcy - 2.005}]

# the shields run the full length of the port and own tracks
reach 1L out 0
reach 1L own 0
foreach net {vss vssb vssc} { foreach x [concat $extent(1L,out) $extent(1L,own)] { reach 1L $net $x } }

# upper row
set cursor $rowstart
set x0 [expr {$cursor - 1.5}]
chain rcg 10 10 $x0 -1.0 -1 1U {ib cglink}
ntap [expr {$x0 - 10.8}] [expr {$rowbottom + 0.6}] vf 1U
rect nwell [expr {$x0 + 1.2}] [expr {$rowbottom - 0.3}] [expr {$x0 - 11.4}] [expr {$rowbottom + 10 + 4.9}]
set cursor [expr {$x0 - 11.4 - $gap}]

fet mfinoff nfet_01v8 0.5 0.15 1 left bottom -1 1U vss fin lateb vss
fet mfolsensen nfet_01v8 0.5 0.15 1 left bottom -1 1U ib fin late vss
fet mfolsensep pfet_01v8 1 0.15 1 left bottom -1 1U ib fin lateb vf
fet mcglinkn nfet_01v8 1 0.15 1 left bottom -1 1U cglink cg rstb vss
# the follower output floats outside reset and follows the supply, so its strips are taken up
# to a track over the row rather than down across the cascode-gate, pin and hold tracks
set upnets {follow}
fet mcglinkp pfet_01v8 2 0.15 1 left bottom -1 1U cglink cg rst vf
fet mcgbypass pfet_01v8 10 12 2 left bottom -1 1U vf vf cg vf
fet mfolcgn nfet_01v8 2 0.15 1 left bottom -1 1U follow cg late vss
fet mfolcgp pfet_01v8 4 0.15 1 left bottom -1 1U follow cg lateb vf
fet mfolholdn nfet_01v8 2 0.15 1 left bottom -1 1U follow hold late vss
fet mfolholdp pfet_01v8 4 0.15 1 left bottom -1 1U follow hold lateb vf
set upnets {}
fet mholdn nfet_01v8 5 0.15 2 left bottom -1 1U ib hold rstb vss
fet mholdp pfet_01v8 5 0.15 4 left bottom -1 1U ib hold rst vf
fet mholdpd pfet_01v8 5 0.15 4 left bottom -1 1U hold hold lateb vf
fet mbypass pfet_01v8 12 12 4 left bottom -1 1U vf vf hold vf

# the pin, hold and cascode-gate tracks lie next to the upper row, so that their drops stay short
# beside the follower's output, and a shield separates them from the switch and follower tracks.
# the shield is vf, which the pin follows, so that the pin's wire load draws little current from
# the reference while vf settles in reset
link -21.0 {{1L cg} {1U cg}}
link -21.6 {{1L ib} {1U ib}}
foreach net {cglink ib cg hold} { foreach x $extent(1U,$net) { reach 1U vfb $x } }
link -0.5 {{1L vss} {1L vssb} {1L vssc} {1U vss}}
link -1.1 {{1L rst} {1U rst}}
link -1.7 {{1L vf} {1U vf} {1U vfb}}
link -2.3 {{1L link} {1U link}}
foreach net {vf rst rstb late lateb link vss} { reach 1U $net 0 }
tracks 1T [expr {$rowmax + 0.7}] {follow 0.4}
foreach {x y net} $updrops {
    via1 $x $y
    vwire m2 $x $y [ty 1T $net]
    land $x $net 1T
}
set top1 [expr {[ty 1T follow] + 0.5}]

# the top cell runs the join gate's resistor and its pull-down between bands 1 and 2
set stripy [expr {$top1 + 2.5}]

# band 2: precharge follower below, ladder load above

band 2 [expr {$stripy + 10.5 + 12.6}] {power 0.4 vdd 0.6 ftop 0.4 ftail 0.4 fd1 0.4 fd2 0.4 fp 0.4 fin 0.4 follow 0.4 vss 0.6} \
    {vss 0.6 vdd 0.6 bufpower 0.4 rst 0.4 lateb 0.4 supply 0.6 bin 0.4 ltop 0.4 ltail 0.4 ld1 0.4 ld2 0.4 lp 0.4 lgate 0.4 ldrain 0.4 level 0.4}

set cursor $rowstart
fet mfolsw pfet_01v8 4 0.15 1 left top 1 2L vdd ftop power vdd
hline rfoltail 13 [expr {$rowtop - 0.7}] 1 2L ftail ftop
fet mfolin pfet_01v8 10 0.2 16 left top 1 2L ftail fd1 fin ftail
fet mfolfb pfet_01v8 10 0.2 16 left top 1 2L ftail fd2 follow ftail
fet mfold1 nfet_01v8 4 4 4 left top 1 2L vss fd1 fd1 vss
fet mfold2 nfet_01v8 4 4 4 left top 1 2L vss fd2 fd2 vss
fet mfolsink nfet_01v8 4 4 4 left top 1 2L vss follow fd1 vss
fet mfolturn nfet_01v8 4 4 4 left top 1 2L vss fp fd2 vss
fet mfolpd pfet_01v8 5 2 16 left top 1 2L vdd fp fp vdd
fet mfolsrc pfet_01v8 5 2 16 left top 1 2L vdd follow fp vdd
if {$rowmin < $stripy + 9.7} { error "band 2 lower row too tall" }

# the r_n copies of the ladder load and its tail resistor stand in one stack at the inner end
set y0 [expr {$rowbottom + 0.7}]
set xc [expr {$rowstart - 83/2.0 - 1.5}]
stack rlevel 17 83 $xc $y0 vss level 2U
hres rldtail 70 $xc [expr {$y0 + 17}]
drop [expr {$xc - 36.0}] [expr {$y0 + 17}] ltail 2U
drop [expr {$xc + 36.0}] [expr {$y0 + 17}] ltop 2U
span $y0 [expr {$y0 + 17.7}]
set cursor [expr {$xc - 83/2.0 - 2.5 - $gap}]

fet mldpasssw nfet_01v8 5 0.5 2 left bottom -1 2U level ldrain rst vss
fet mldpass nfet_01v8 5 0.15 16 left bottom -1 2U supply ldrain lgate vss
fet mldoff nfet_01v8 0.5 0.15 1 left bottom -1 2U vss lgate lateb vss
fet mldcomp nfet_01v8 10 10 1 left bottom -1 2U vss vss lgate vss
fet mldsrc pfet_01v8 4 1 1 left bottom -1 2U vdd lgate lp vdd
fet mldpd pfet_01v8 4 1 1 left bottom -1 2U vdd lp lp vdd
fet mldturn nfet_01v8 2 2 1 left bottom -1 2U vss lp ld2 vss
fet mldsink nfet_01v8 2 2 1 left bottom -1 2U vss lgate ld1 vss
fet mldd2 nfet_01v8 2 2 1 left bottom -1 2U vss ld2 ld2 vss
fet mldd1 nfet_01v8 2 2 1 left bottom -1 2U vss ld1 ld1 vss
fet mldfb pfet_01v8 4 0.15 1 left bottom -1 2U ltail ld2 level ltail
fet mldin pfet_01v8 4 0.15 1 left bottom -1 2U ltail ld1 bin ltail
fet mldsw pfet_01v8 2 0.5 1 left bottom -1 2U vdd ltop bufpower vdd
set top2 $rowmax

# band 3: port buffer, its pmos mirror and tail below, its pair and nmos mirrors above

band 3 [expr {$top2 + 2.5 + 7.6}] {vdd 0.6 bufpower 0.4 btop 0.4 btail 0.4 bp 0.4 bout 0.4} \
    {bout 0.4 btail 0.4 bp 0.4 bd1 0.4 bd2 0.4 bin 0.4 lateb 0.4 vss 0.6}

set cursor $rowstart
fet mbufsw pfet_01v8 4 0.5 2 left top 1 3L vdd btop bufpower vdd
hline rbuftail 13 [expr {$rowtop - 0.7}] 1 3L btail btop
fet mbufpd pfet_01v8 5 4 8 left top 1 3L vdd bp bp vdd
fet mbufsrc pfet_01v8 5 4 32 left top 1 3L vdd bout bp vdd
if {$rowmin < $top2 + 2.0} { error "band 3 lower row too tall" }

set cursor $rowstart
fet mbinoff nfet_01v8 0.42 1 1 left bottom -1 3U vss bin lateb vss
fet mbufin pfet_01v8 10 0.2 64 left bottom -1 3U btail bd1 bin btail
fet mbuffb pfet_01v8 10 0.2 64 left bottom -1 3U btail bd2 bout btail
fet mbufd1 nfet_01v8 4 4 4 left bottom -1 3U vss bd1 bd1 vss
fet mbufd2 nfet_01v8 4 4 4 left bottom -1 3U vss bd2 bd2 vss
fet mbufsink nfet_01v8 4 4 16 left bottom -1 3U vss bout bd1 vss
fet mbufturn nfet_01v8 4 4 4 left bottom -1 3U vss bp bd2 vss
link -0.5 {{3L btail} {3U btail}}
link -1.1 {{3L bp} {3U bp}}
foreach t {{3L vdd} {3L bufpower} {3U lateb} {3U vss}} { reach {*}$t 0 }
reach 2L power -20.0
foreach t {{2L vdd} {2L vss} {2U vss} {2U vdd} {2U bufpower} {2U rst} {2U lateb} {2U supply}} { reach {*}$t 0 }
set sidetop $rowmax

# risers between the channels
riser -5.0 fin {1U 2L}
riser -6.0 follow {1T 2L}
riser -8.0 bin {1L 2U 3U}
riser -9.0 bout {1L 3L 3U}

foreach sub {1L 1U 1T 2L 2U 3L 3U} { paint_tracks $sub }

# top cell: two sides about x = 0, load resistors between them, gate resistor of the port
# joins, reset logic, ladder and supply filter above

load noise_mirror -force
set half 8.5

box 0 0 0 0
getcell noise_mirror_side child 0 0 parent [um -$half] 0
identify xa
box 0 0 0 0
getcell noise_mirror_side h child 0 0 parent [um $half] 0
identify xb
select clear

# tracks shared by the two sides
set shared {{1L vss} {1L vssb} {1L vssc} {1U vf} {1U rst} {1U rstb} {1U late} {1U lateb} {1U link} {1U vss}
    {2L vdd} {2L vss} {2U vss} {2U vdd} {2U bufpower} {2U rst} {2U lateb} {2U supply}
    {3L vdd} {3L bufpower} {3U lateb} {3U vss}}
foreach t $shared { hwire m3 [ty {*}$t] -$half $half [tw {*}$t] }
hwire m3 [ty 1L own] -$half -2.2 0.4
hwire m3 [ty 1L own] 2.2 $half 0.4
hwire m3 [ty 1L out] -$half -5.5 0.4
hwire m3 [ty 1L out] 5.5 $half 0.4

# load resistors of both sides in one row, common centroid, dummies at the ends
set rowtop -1.0
foreach {name x} {a1 -3.5 a2 -0.5 a3 0.5 a4 3.5 b1 2.5 b2 1.5 b3 -1.5 b4 -2.5 dl -4.5 dr 4.5} {
    lassign [res rload_$name res_high_po_0p35 20 $x 1] near far
}
drop -3.5 $near own 1L
drop 2.5 $near own 1L
foreach x {-2.5 3.5 -4.5 4.5} { drop $x $near vss 1L }
foreach x {-4.5 4.5} { vwire m1 $x $far $near 0.25 }

# crossing links on metal2, adjacent ones on metal1
foreach {x0 x1} {-3.5 -0.5 0.5 3.5} {
    via1 $x0 $far
    via1 $x1 $far
    hwire m2 $far $x0 $x1 0.32
}
hwire m1 $near -0.63 0.63 0.32
via1 -1.5 $near
via1 1.5 $near
hwire m2 $near -1.5 1.5 0.32
hwire m1 $far 1.37 2.63 0.32
hwire m1 $far -2.63 -1.37 0.32

# gate resistor of the port joins between bands 1 and 2, two l = 250 segments on their sides
# over each side, with the chain ends and the pull-down beside the middle, so that both sides
# see the same resistor and the link net reaches band 1 by short risers
set yl [expr {$stripy + 0.5}]
foreach {name cx y} [list rlink1 -131.0 [expr {$yl + 1}] rlink2 -131.0 $yl rlink3 131.0 $yl rlink4 131.0 [expr {$yl + 1}]] {
    hres $name 250 $cx $y
}
foreach x {-257.0 257.0} { vwire m1 $x [expr {$yl + 1.1}] [expr {$yl - 0.1}] 0.26 }
hwire m1 $yl -5.13 5.13 0.32
hwire m1 [expr {$yl + 1}] -6.13 -5.0 0.32
foreach via {via1 via2 via3} { $via -6.0 [expr {$yl + 1}] }
set rowbottom [tracks S [expr {$yl + 1.8}] {link 0.4 vss 0.6 rst 0.4}]
fet mlinkoff nfet_01v8 0.5 0.15 1 11.0 bottom -1 S vss link rst vss
hwire m1 [expr {$yl + 1}] 5.0 6.73 0.32
drop 6.6 [expr {$yl + 1}] link S
foreach x {-6.8 6.8} {
    via3 $x [ty S link]
    reach S link $x
    vwire m4 $x [ty 1U link] [ty S link] 0.4
    via3 $x [ty 1U link]
}
foreach x {-7.6 7.6} { via3 $x [ty S vss]; reach S vss $x }
via3 2.8 [ty S rst]
reach S rst 2.8
paint_tracks S
set linktop $sidetop

# reset logic, joins, ladder and filter resistors under the filter's channel; the middle
# is left to the risers
set rowtop [expr {$linktop + 2.5 + 14.0}]
set edge 249.6
set chantop [tracks T [expr {$rowtop + 1.0}] {vss 0.6 power 0.4 vmid 0.4 rst 0.4 rstb 0.4 late 0.4 lateb 0.4 bufpower 0.4 ladder 0.4 ladder1 0.4 supply 0.6 vf 0.6 vdd 0.6}]
foreach net {vss vmid vf} { reach T $net -$edge; reach T $net $edge }

set cursor 9.0
fet minvn nfet_01v8 0.5 0.15 1 right top 1 T vss rstb rst vss
fet minvp pfet_01v8 1 0.15 1 right top 1 T vf rstb rst vf
fet mpowern nfet_01v8 0.5 0.15 1 right top 1 T vss power rst vss
fet mpowerp pfet_01v8 0.42 4 1 right top 1 T vdd power rst vdd
fet mlaten nfet_01v8 0.5 0.15 1 right top 1 T vss late power vss
fet mlatep pfet_01v8 1 0.15 1 right top 1 T vf late power vf
fet mlatebn nfet_01v8 0.5 0.15 1 right top 1 T vss lateb late vss
fet mlatebp pfet_01v8 1 0.15 1 right top 1 T vf lateb late vf
fet mladdern nfet_01v8 1 0.15 2 right top 1 T vss ladder rst vss
fet mladderp pfet_01v8 2 0.15 2 right top 1 T vdd ladder rst vdd
fet mjoinvfn nfet_01v8 5 0.15 20 right top 1 T vf supply rst vss
fet mjoinvf pfet_01v8 5 0.15 20 right top 1 T vf supply ladder vdd

# ladder units in parallel, near ends on one bar and far ends on another
proc ladder {prefix n x0 step top bottom} {
    for {set k 0} {$k < $n} {incr k} {
        lassign [res $prefix[expr {$k+1}] res_high_po_0p35 9 [expr {$x0 + $k*$step}] 1] near far
    }
    set x1 [expr {$x0 + ($n-1)*$step}]
    hwire m1 $near [expr {min($x0,$x1)-0.13}] [expr {max($x0,$x1)+0.13}] 0.32
    drop $x0 $near $top T
    set xs [expr {$x1 + ($step > 0 ? 1.0 : -1.0)}]
    hwire m1 $far [expr {min($x0,$xs)-0.13}] [expr {max($x0,$xs)+0.13}] 0.32
    drop $xs $far $bottom T
    return [expr {$xs + ($step > 0 ? 1.0 : -1.0)}]
}
set cursor [expr {[ladder runitb 16 [expr {$cursor + 0.5}] 1.0 ladder1 supply] + $gap}]
set x0 [expr {$cursor + 0.5}]
lassign [res rfilter2 res_high_po_0p35 9 $x0 1] yn yf
drop $x0 $yn vf T
fardrop $x0 $yf [expr {$x0 + 1.0}] vmid T

set cursor -9.0
fet mjoinmidn nfet_01v8 5 0.15 20 left top 1 T vmid ladder1 rst vss
fet mjoinmid pfet_01v8 5 0.15 20 left top 1 T vmid ladder1 ladder vdd
fet mbufpowerp pfet_01v8 1 0.15 1 left top 1 T vdd bufpower late vdd
fet mbufpowern nfet_01v8 0.5 0.15 1 left top 1 T vss bufpower late vss
set cursor [expr {[ladder runita 16 [expr {$cursor - 0.5}] -1.0 vdd ladder1] - $gap}]
set x0 [expr {$cursor - 0.5}]
lassign [res rfilter1 res_high_po_0p35 9 $x0 1] yn yf
drop $x0 $yn vdd T
fardrop $x0 $yf [expr {$x0 - 1.0}] vmid T

# risers from the filter's channel to the sides' shared tracks, in mirrored pairs, since
# Magic finds coupling between risers several um apart. the supplies rise in the middle and vss
# next to the sides, and the join gate's short risers stand between vf and vss
foreach {x net subs} {
    0.4 vdd {T 3L 2U 2L}  1.2 supply {T 2U}  2.0 bufpower {T 3L 2U}  2.8 rst {T 2U 1U}
    3.6 late {T 1U}  4.4 rstb {T 1U}  5.2 lateb {T 3U 2U 1U}  6.0 vf {T 1U}
    7.6 vss {T 3U 2U 2L 1U}
} {
    riser -$x $net $subs
    riser $x $net $subs
}

# the power signal enters band 2 beside the rows, away from the shared risers. it rises through
# a weak pull-up that times the followers' release, so its risers are narrow and its track lies
# between quiet ones
foreach x [list [expr {-$half - 20.0}] [expr {$half + 20.0}]] { riser $x power {T 2L} 0.3 }
paint_tracks T
# filter capacitors in three columns, each with its gate bus (metal4) and vss bus (metal2) on the side it faces
set dh [expr {8*20.29/2.0 + 0.145}]
foreach {name cx s r} {
    mfilter11 -166 -1 0  mfilter12 -166 -1 1  mfilter13 -166 -1 2  mfilter14 -166 -1 3
    mfilter15 0 -1 0  mfilter16 0 -1 1  mfilter21 0 1 2  mfilter22 0 1 3
    mfilter23 166 1 0  mfilter24 166 1 1  mfilter25 166 1 2  mfilter26 166 1 3
} {
    set net [expr {[string index $name 7] == 1 ? "vmid" : "vf"}]
    set xj [expr {$cx + $s*($dh + 0.9)}]
    set xv [expr {$xj + $s*1.0}]
    set cy [expr {$chantop + 13.5 + $r*23.5}]
    gen $name nfet_01v8 w 20 l 20 nf 8 guard 1
    put $name $cx $cy
    for {set i 0} {$i <= 8} {incr i} { via1 [expr {$cx + ($i-4)*20.29}] $cy }
    hwire m2 $cy $xv [expr {$cx - $s*(4*20.29 + 0.13)}] 0.32
    mcon [expr {$cx + $s*($dh + 0.425)}] $cy
    via1 [expr {$cx + $s*($dh + 0.425)}] $cy
    foreach t {1 -1} {
        rect m1 [expr {$xj - $s*0.13}] [expr {$cy + $t*10.16}] [expr {$cx - $s*80.995}] [expr {$cy + $t*10.39}]
    }
    vwire m1 $xj [expr {$cy-10.39}] [expr {$cy+10.39}] 0.26
    via1 $xj [expr {$cy+3.0}]
    via2 $xj [expr {$cy+3.0}]
    via3 $xj [expr {$cy+3.0}]
    set bus($xj) [list m4 $net [expr {$cy+3.0}]]
    set bus($xv) [list m2 vss $cy]
}
foreach x [array names bus] {
    lassign $bus($x) layer net top
    if {$layer eq "m4"} {
        vwire m4 $x [ty T $net] $top 0.4
        via3 $x [ty T $net]
    } else {
        vwire m2 $x [ty T $net] $top 0.3
        via2 $x [ty T $net]
    }
}

# ports, each over metal of the top cell
proc port_label {name x y layer} {
    pad $layer $x $y 0.4 0.4
    box [um [expr {$x-0.1}]] [um [expr {$y-0.1}]] [um [expr {$x+0.1}]] [um [expr {$y+0.1}]]
    label $name c $layer
    port make
}
port_label vdd 0 [ty T vdd] metal3
port_label vss 0 [ty T vss] metal3
port_label rst 0 [ty T rst] metal3
port_label np -7.0 [ty 1L out] metal3
port_label nn 7.0 [ty 1L out] metal3
set x [expr {[lindex $extent(1U,ib) 0] - 0.1}]
port_label ib_a [expr {$x - $half}] [ty 1U ib] metal3
port_label ib_b [expr {$half - $x}] [ty 1U ib] metal3

gds write build/gds/noise_mirror.gds
quit -noprompt
