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
    return [list [expr {([lindex $b 2]-[lindex $b 0])/$::scale}] [expr {([lindex $b 3]-[lindex $b 1])/$::scale}]]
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

# channel tracks

proc tracks {sub y0 list} {
    set y $y0
    foreach {net w} $list {
        set c [expr {$y+$w/2.0}]
        lappend ::tracklist($sub) $net $w
        set ::track($sub,$net) $c
        set y [expr {$y+$w+0.5}]
    }
    return $y
}

proc ty {sub net} { return $::track($sub,$net) }

# both halves of the vf band are one track
proc trackname {sub net} {
    if {$net eq "vf" && $sub ne "T"} { return "L,vf" }
    return "$sub,$net"
}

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
        set c [expr {$k eq "L,vf" ? $::track(L,vf) + 0.4 : [ty $sub $net]}]
        hwire m3 $c [expr {$a-0.3}] [expr {$b+0.3}] $w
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

# transistor from the kit generator, every strip and the gate taken to the channel
# dir +1 has the channel above, -1 below; strips alternate between nets a and b
proc fet {name dev w l nf cx cy dir sub a b g body} {
    set pmos [string match pfet* $dev]
    set guard [expr {$body ne ""}]
    set size [gen $name $dev w $w l $l nf $nf guard $guard]
    if {$cy eq "top"} { set cy [expr {$::rowtop - [lindex $size 1]/2.0}] }
    if {$cy eq "bottom"} { set cy [expr {$::rowbottom + [lindex $size 1]/2.0}] }
    if {$cx eq "left"} {
        set cx [expr {$::cursor - [lindex $size 0]/2.0}]
        set ::cursor [expr {$::cursor - [lindex $size 0] - $::gap}]
    }
    put $name $cx $cy
    set short [expr {$l + 0.29 < 0.48}]
    set pitch [expr {($nf > 1 && $short) ? 0.48 : $l + 0.29}]
    set dh [expr {$nf*$pitch/2.0 + 0.145}]
    set hw [expr {$w/2.0}]
    set yv [expr {$cy + $dir*($hw - 0.16)}]
    for {set i 0} {$i <= $nf} {incr i} {
        set xs [expr {$cx + ($i - $nf/2.0)*$pitch}]
        drop $xs $yv [expr {$i % 2 ? $b : $a}] $sub
    }
    set po [expr {$pmos ? 0.205 : 0.16}]
    set ph [expr {$short ? 0.145 : $l/2.0 - 0.02}]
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

# one side of the mirror, drawn with its inner edge at x = 0 and mirrored for nn

load noise_mirror_side -force

set y [tracks L 0 {vss 0.6 out 0.4 vss1 0.6 drain 0.4 rdrain 0.4 fdrain 0.4 fbottom 0.4 rst 0.4 rstb 0.4 gate 0.4 ib 0.4 cg 0.4 fgate 0.4 fcas 0.4}]
lappend tracklist(L) vf 1.6
set track(L,vf) [expr {$y+0.4}]
set track(U,vf) [expr {$y+1.2}]
set chantop [tracks U [expr {$y+2.1}] {cg 0.4 fgate 0.4 fcas 0.4 ib 0.4 rst 0.4 rstb 0.4 hold 0.4 cglink 0.4 ftop 0.4 ftail 0.4 fdiode 0.4 follow 0.4 vss 0.6}]
set chantop [expr {$chantop - 0.5}]

# lower and upper tracks of one net joined at the inner edge
set x -0.5
foreach net {cg fgate fcas rst rstb ib} {
    vwire m2 $x [ty L $net] [ty U $net]
    land $x $net L
    land $x $net U
    set x [expr {$x - 0.6}]
}
vwire m2 $x [ty L vss] [ty U vss]
foreach t {{L vss} {L vss1} {U vss}} { land $x [lindex $t 1] [lindex $t 0] }

# nets that continue into the top cell
foreach t {{L vss} {L vss1} {L out} {L vf} {U vss} {U rst} {U rstb}} { reach {*}$t 0 }

# lower row: fast load switch, cascodes, gate switches, reference cascode, mirror row

set rowtop -1.0
set gap 2.0

set cursor -10.5

fet mfastsw nfet_01v8 5 0.15 8 left top 1 L vss1 fbottom rst vss

fet mcas pfet_01v8 2 0.18 15 left top 1 L drain out cg drain
fet mfastcas pfet_01v8 2 0.18 60 left top 1 L fdrain out fcas fdrain
fet mgateswn nfet_01v8 0.5 0.15 1 left top 1 L gate fgate rst vss
fet mgatesw pfet_01v8 1 0.15 1 left top 1 L gate fgate rstb vf

fet mrefcas pfet_01v8 2 0.18 1 left top 1 L rdrain gate cg rdrain

# mirror row: fast copy and copy interleaved one to four, reference in the middle, two dummies at each end
set order {D D}
for {set k 0} {$k < 15} {incr k} { lappend order F F C F F }
lappend order R R
for {set k 0} {$k < 15} {incr k} { lappend order F F C F F }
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
    switch $role {
        D {
            drop [expr {$xu-0.22}] $yv vf L
            rect m1 [expr {$xu-0.335}] [expr {$mcy+0.4}] [expr {$xu-0.105}] [expr {$mcy+0.935}]
            rect m1 [expr {$xu+0.105}] [expr {$mcy+0.4}] [expr {$xu+0.335}] [expr {$mcy+0.935}]
            rect m1 [expr {$xu-0.335}] [expr {$mcy+0.705}] [expr {$xu+0.335}] [expr {$mcy+0.935}]
            rect m1 [expr {$xu-0.185}] [expr {$mcy-0.935}] [expr {$xu+0.185}] [expr {$mcy-0.705}]
        }
        default {
            drop [expr {$xu-0.22}] $yv vf L
            drop [expr {$xu+0.22}] $yv [dict get {R rdrain C drain F fdrain} $role] L
            # the unused gate contact is widened to the metal1 minimum area
            if {$role eq "F"} {
                rect m1 [expr {$xu-0.145}] [expr {$mcy-1.1}] [expr {$xu+0.145}] [expr {$mcy-0.705}]
                rect m1 [expr {$xu-0.185}] [expr {$mcy+0.705}] [expr {$xu+0.185}] [expr {$mcy+0.935}]
            } else {
                rect m1 [expr {$xu-0.145}] [expr {$mcy+0.705}] [expr {$xu+0.145}] [expr {$mcy+1.1}]
                rect m1 [expr {$xu-0.185}] [expr {$mcy-0.935}] [expr {$xu+0.185}] [expr {$mcy-0.705}]
            }
        }
    }
    incr k
}
set xlast [expr {$xfirst - ($nunits-1)}]
# gate bar above from the outermost copy unit, fast gate bar below
hwire m1 [expr {$mcy+1.215}] [expr {$xfirst - ($nunits-5) - 0.2}] [expr {$xfirst+0.93}] 0.23
drop [expr {$xfirst+0.8}] [expr {$mcy+1.215}] gate L
hwire m1 [expr {$mcy-1.215}] [expr {$xlast-0.93}] [expr {$xfirst-1.8}] 0.23
vwire m1 [expr {$xlast-0.8}] [expr {$mcy-1.33}] [expr {$mcy+1.76}] 0.26
drop [expr {$xlast-0.8}] [expr {$mcy+1.6}] fgate L
tapring [expr {$xlast-1.6}] [expr {$mcy-2.21}] [expr {$xfirst+1.6}] [expr {$mcy+2.21}]
rect nwell [expr {$xlast-1.78}] [expr {$mcy-2.39}] [expr {$xfirst+1.78}] [expr {$mcy+2.39}]
mcon [expr {$xfirst+1.395}] [expr {$mcy+2.005}]
drop [expr {$xfirst+1.395}] [expr {$mcy+2.005}] vf L

# long resistors lie on their side under the lower row

# fast load, four in parallel
set x [expr {-6.5 - 41.0}]
for {set k 0} {$k < 4} {incr k} { hres rfast[expr {$k+1}] 80 $x [expr {-10.5 - $k}] }
vwire m1 -6.5 -13.66 -10.34 0.26
drop -6.5 -10.5 out L
vwire m1 -88.5 -14.95 -10.34 0.26
hwire m1 -14.8 -88.63 -9.37 0.3
drop -9.5 -14.8 fbottom L

# shift resistor, in an n-well joined to the mirror row's; both ends rise beside the mirror row
set x [expr {$xfirst - 51.5}]
for {set k 0} {$k < 10} {incr k} {
    hres rshift[expr {$k+1}] 100 $x [expr {-16.5 - $k}]
    if {$k < 9} {
        set xe [expr {$k % 2 ? $x + 51.0 : $x - 51.0}]
        vwire m1 $xe [expr {-16.4 - $k}] [expr {-17.6 - $k}] 0.26
    }
}
hwire m1 -16.5 [expr {$x + 50.87}] [expr {$xfirst + 3.03}] 0.32
drop [expr {$xfirst + 2.9}] -16.5 gate L
hwire m1 -25.5 [expr {$x + 50.87}] [expr {$xfirst + 2.43}] 0.32
drop [expr {$xfirst + 2.3}] -25.5 ib L
rect nwell [expr {$x - 55.5}] -27.0 [expr {$xfirst + 1.55}] -15.5
rect nwell [expr {$x - 55.5}] -15.5 -95.0 [expr {$mcy - 2.3}]

# upper row: bias pin, cascode gate and follower

set rowbottom [expr {$chantop + 1.0}]
set cursor -4.5

# cascode-gate resistor over an n-well at vf
set x0 [expr {$cursor - 1.5}]
chain rcg 10 10 $x0 -1.0 -1 U {ib cglink}
ntap [expr {$x0 - 10.8}] [expr {$rowbottom + 0.6}] vf U
rect nwell [expr {$x0 + 1.2}] [expr {$rowbottom - 0.3}] [expr {$x0 - 11.4}] [expr {$rowbottom + 10 + 4.9}]
set cursor [expr {$x0 - 11.4 - $gap}]

fet mcglinkn nfet_01v8 1 0.15 1 left bottom -1 U cglink cg rstb vss
fet mcglinkp pfet_01v8 2 0.15 1 left bottom -1 U cglink cg rst vf
fet mcgbypass pfet_01v8 20 12 1 left bottom -1 U vf vf cg vf
fet mfolcgn nfet_01v8 2 0.15 1 left bottom -1 U follow cg rst vss
fet mfolcgp pfet_01v8 4 0.15 1 left bottom -1 U follow cg rstb vf
fet mfolholdn nfet_01v8 2 0.15 1 left bottom -1 U follow hold rst vss
fet mfolholdp pfet_01v8 4 0.15 1 left bottom -1 U follow hold rstb vf
fet mfolsw pfet_01v8 2 0.15 1 left bottom -1 U ftop vf rstb vf

set x0 [expr {$cursor - 0.7}]
lassign [res rfoltail res_high_po_0p35 15 $x0 -1] near far
drop $x0 $near ftop U
fardrop $x0 $far [expr {$x0 - 1.0}] ftail U
set cursor [expr {$x0 - 1.0 - 0.5 - $gap}]

fet mfolin pfet_01v8 5 0.5 8 left bottom -1 U ftail fdiode ib ftail
set xin $cursor
lassign [fet mfolfb pfet_01v8 5 0.5 8 left bottom -1 U ftail follow follow ftail] x y
# one well for the pair
rect nwell [expr {$xin - 1.5}] [expr {$y - 3.595}] [expr {$xin + $gap + 1.5}] [expr {$y + 3.595}]
fet mfoldiode nfet_01v8 2 2 2 left bottom -1 U vss fdiode fdiode vss
fet mfolload nfet_01v8 2 2 2 left bottom -1 U vss follow fdiode vss

fet mgateoff pfet_01v8 1 0.15 1 left bottom -1 U vf fgate rst vf
fet mcassw pfet_01v8 1 0.15 1 left bottom -1 U cg fcas rstb vf
fet mcasswn nfet_01v8 0.5 0.15 1 left bottom -1 U cg fcas rst vss
fet mcasoff pfet_01v8 1 0.15 1 left bottom -1 U vf fcas rst vf

fet mholdn nfet_01v8 5 0.15 2 left bottom -1 U ib hold rstb vss
fet mholdp pfet_01v8 5 0.15 4 left bottom -1 U ib hold rst vf
fet mbypass pfet_01v8 12 12 4 left bottom -1 U vf vf hold vf

# the shields run the full length of the output track
foreach net {vss vss1} { foreach x $extent(L,out) { reach L $net $x } }
paint_tracks L
paint_tracks U

select top cell
set sidebox [box values]
select clear
set sidetop [expr {[lindex $sidebox 3]/$scale}]

# top cell: two sides about x = 0, load resistors between them, supply filter above

load noise_mirror -force
set half 7.0

box 0 0 0 0
getcell noise_mirror_side child 0 0 parent [um -$half] 0
identify xa
box 0 0 0 0
getcell noise_mirror_side h child 0 0 parent [um $half] 0
identify xb
select clear

# tracks shared by the two sides
foreach t {{L vss} {L vss1} {U vss}} { hwire m3 [ty {*}$t] -$half $half 0.6 }
foreach net {rst rstb} { hwire m3 [ty U $net] -$half $half 0.4 }
hwire m3 [expr {[ty L vf]+0.4}] -$half $half 1.6
hwire m3 [ty L out] -$half -3.2 0.4
hwire m3 [ty L out] 2.2 $half 0.4

# load resistors of both sides in one row, common centroid, dummies at the ends
set rowtop -1.0
foreach {name x} {a1 -3.5 a2 -0.5 a3 0.5 a4 3.5 b1 2.5 b2 1.5 b3 -1.5 b4 -2.5 dl -4.5 dr 4.5} {
    lassign [res rload_$name res_high_po_0p35 20 $x 1] near far
}
drop -3.5 $near out L
drop 2.5 $near out L
foreach x {-2.5 3.5 -4.5 4.5} { drop $x $near vss L }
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

# filter row and its channel
set rowtop [expr {$sidetop + 20.0}]
set edge 249.6
set chantop [tracks T [expr {$rowtop + 1.0}] {vss 0.6 rst 0.4 rstb 0.4 ffilter 0.4 vdd 0.6 vmid 0.4 vf 0.6}]
foreach {net w} $tracklist(T) { reach T $net -$edge; reach T $net $edge }
paint_tracks T

# risers from the sides' channel
foreach {net x} {vf -3.0 vss -1.0 rst 1.0 rstb 3.0} {
    set y0 [ty U $net]
    via3 $x $y0
    via3 $x [ty T $net]
    vwire m4 $x $y0 [ty T $net] 0.4
}

set cursor 30.0
foreach {name dev l near far xs} {
    rfilter1 res_high_po_0p35 9 vdd vmid 1.0
    rfilter2 res_high_po_0p35 9 vf vmid 1.0
    rfilterfast res_high_po_1p41 12 vdd ffilter 1.5
} {
    set x0 [expr {$cursor - 1.0}]
    lassign [res $name $dev $l $x0 1] yn yf
    drop $x0 $yn $near T
    fardrop $x0 $yf [expr {$x0 - $xs}] $far T
    set cursor [expr {$x0 - $xs - 0.5 - $gap}]
}
fet mfiltersw pfet_01v8 5 0.15 8 left top 1 T ffilter vf rstb vdd
fet minvp pfet_01v8 1 0.15 1 left top 1 T vf rstb rst vf
fet minvn nfet_01v8 0.5 0.15 1 left top 1 T vss rstb rst vss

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

# ports
proc port_label {name x y layer} {
    box [um [expr {$x-0.1}]] [um [expr {$y-0.1}]] [um [expr {$x+0.1}]] [um [expr {$y+0.1}]]
    label $name c $layer
    port make
}
port_label vdd 0 [ty T vdd] metal3
port_label vss 0 [ty T vss] metal3
port_label rst 0 [ty T rst] metal3
port_label np -5.0 [ty L out] metal3
port_label nn 5.0 [ty L out] metal3
set x [expr {[lindex $extent(U,ib) 0] - 0.1}]
port_label ib_a [expr {$x - $half}] [ty U ib] metal3
port_label ib_b [expr {$half - $x}] [ty U ib] metal3

gds write build/gds/noise_mirror.gds
quit -noprompt
