drc off
load noise_amp_network -force
units microns

proc rect {layer x1 y1 x2 y2} {
    box [format %.3fum [expr {min($x1, $x2)}]] [format %.3fum [expr {min($y1, $y2)}]] \
        [format %.3fum [expr {max($x1, $x2)}]] [format %.3fum [expr {max($y1, $y2)}]]
    paint $layer
}

proc pad {layer x y w h} {
    rect $layer [expr {$x - $w / 2.0}] [expr {$y - $h / 2.0}] [expr {$x + $w / 2.0}] [expr {$y + $h / 2.0}]
}

proc v1 {x y {w 0.32} {h 0.32}} {
    pad metal1 $x $y $w $h
    pad metal2 $x $y $w $h
    pad via1 $x $y 0.26 0.26
}

proc v2 {x y} {
    pad metal2 $x $y 0.37 0.37
    pad metal3 $x $y 0.37 0.37
    pad via2 $x $y 0.28 0.28
}

proc v3 {x y} {
    pad metal3 $x $y 0.38 0.38
    pad metal4 $x $y 0.38 0.38
    pad via3 $x $y 0.32 0.32
}

# a via4 contact is drawn with its metal4 enclosure, and Magic writes the 0.8 um cut inside it
proc v4 {x y} {
    pad metal4 $x $y 1.2 1.2
    pad metal5 $x $y 1.6 1.6
    pad via4 $x $y 1.2 1.2
}

# metal1 to metal4, with the metal3 pad enlarged to its minimum area
proc stack {x y} {
    v1 $x $y
    v2 $x $y
    v3 $x $y
    pad metal3 $x $y 0.38 0.7
}

# metal2 to metal4
proc stack2 {x y} {
    v2 $x $y
    v3 $x $y
    pad metal3 $x $y 0.38 0.7
}

proc hwire {layer y x1 x2 {w 0.3}} {
    rect $layer $x1 [expr {$y - $w / 2.0}] $x2 [expr {$y + $w / 2.0}]
}

proc vwire {layer x y1 y2 {w 0.3}} {
    rect $layer [expr {$x - $w / 2.0}] $y1 [expr {$x + $w / 2.0}] $y2
}

proc pin {name layer x y} {
    box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    label $name c $layer
    port make
}

# the generators place a cell by its corner, so recentre it on its origin. each one starts away
# from the drawing, because with the box at the origin 8 of the 32 coupling units went missing
proc place {name device x y orient args} {
    select clear
    box -2000um -2000um -2000um -2000um
    magic::gencell sky130::$device $name {*}$args
    select cell $name
    switch $orient {
        flip {sideways}
        turn {clockwise 90}
    }
    lassign [box values] x1 y1 x2 y2
    set dx [expr {$x - ($x1 + $x2) / 2.0}]
    set dy [expr {$y - ($y1 + $y2) / 2.0}]
    if {$dx != 0} {move e [format %.3fum $dx]}
    if {$dy != 0} {move n [format %.3fum $dy]}
    select clear
}

# resistor banks, local coordinates turned with the bank. the head end, where the chains end,
# is at +ly, and an east bank has it on the right
proc bpoint {lx ly} {
    global bank
    switch $bank(orient) {
        up {return [list [expr {$bank(x) + $lx}] [expr {$bank(y) + $ly}]]}
        down {return [list [expr {$bank(x) + $lx}] [expr {$bank(y) - $ly}]]}
        east {return [list [expr {$bank(x) + $ly}] [expr {$bank(y) - $lx}]]}
    }
}
proc brect {layer lx1 ly1 lx2 ly2} {
    lassign [bpoint $lx1 $ly1] x1 y1
    lassign [bpoint $lx2 $ly2] x2 y2
    rect $layer $x1 $y1 $x2 $y2
}
proc bv1 {lx ly} {
    lassign [bpoint $lx $ly] x y
    v1 $x $y
}
proc bx {p} {
    global bank
    return [expr {($p - ($bank(nx) - 1) / 2.0) * $bank(pitch)}]
}

# dummies at both ends, tied to the guard ring. space is the gap between segments
proc bank {name length nx x y orient {space 0.48}} {
    global bank
    array set bank [list x $x y $y nx $nx l $length orient $orient pitch [expr {0.35 + $space}]]
    place $name sky130_fd_pr__res_high_po_0p35 $x $y [expr {$orient eq "east" ? "turn" : "none"}] \
        l $length nx $nx guard 1 viagl 100 viagr 100 res_spacing $space
    set half [expr {$length / 2.0}]
    set ring [expr {[bx [expr {$nx - 1}]] + 0.74}]
    foreach p [list 0 [expr {$nx - 1}]] side {-1 1} {
        foreach end {-1 1} {
            brect metal1 [expr {$side * $ring}] [expr {$end * ($half + 0.75)}] \
                [bx $p] [expr {$end * ($half + 1.25)}]
        }
    }
}

# segment p of a bank joined to segment q at one end, on the outer or inner track
proc strap {p q end track} {
    global bank
    set ly [expr {$end * ($bank(l) / 2.0 + ($track eq "outer" ? 1.6 : 0.4))}]
    bv1 [bx $p] $ly
    bv1 [bx $q] $ly
    brect metal2 [bx $p] [expr {$ly - 0.16}] [bx $q] [expr {$ly + 0.16}]
}

# two chains of ten interleaved segments, odd from 1 to 19 and even from 2 to 20, both ending
# at the head
proc chains {} {
    foreach {p q} {3 5 7 9 11 13 15 17} {strap $p $q 1 outer}
    foreach {p q} {1 3 5 7 9 11 13 15 17 19} {strap $p $q -1 outer}
    foreach {p q} {4 6 8 10 12 14 16 18} {strap $p $q 1 inner}
    foreach {p q} {2 4 6 8 10 12 14 16 18 20} {strap $p $q -1 inner}
}

# end of segment p, extended out of the bank by reach
proc lead {p end reach} {
    global bank
    set half [expr {$bank(l) / 2.0}]
    brect metal1 [expr {[bx $p] - 0.125}] [expr {$end * ($half + 1.5)}] \
        [expr {[bx $p] + 0.125}] [expr {$end * ($half + 2.05 + $reach)}]
    return [bpoint [bx $p] [expr {$end * ($half + 2.05 + $reach)}]]
}

# 1 um poly resistors, which no generator draws: a bank of bars at the generator's 0.48 um
# spacing inside a tap ring, with the body 0.16 um shorter than l as the kit extracts it
proc bars {x y length nets} {
    set n [llength $nets]
    set half [expr {$length / 2.0 - 0.08}]
    set side [expr {($n - 1) * 0.74 + 0.5 + 0.48}]
    set end [expr {$half + 2.16 + 0.48}]
    rect pwell [expr {$x - $side - 0.35}] [expr {$y - $end - 0.35}] [expr {$x + $side + 0.35}] [expr {$y + $end + 0.35}]
    for {set k 0} {$k < $n} {incr k} {
        set bx [expr {$x + ($k - ($n - 1) / 2.0) * 1.48}]
        rect xhrpoly [expr {$bx - 0.5}] [expr {$y - $half}] [expr {$bx + 0.5}] [expr {$y + $half}]
        foreach s {-1 1} {
            rect xpolycontact [expr {$bx - 0.5}] [expr {$y + $s * $half}] [expr {$bx + 0.5}] [expr {$y + $s * ($half + 2.16)}]
            rect viali [expr {$bx - 0.42}] [expr {$y + $s * ($half + 0.085)}] [expr {$bx + 0.42}] [expr {$y + $s * ($half + 2.07)}]
            rect metal1 [expr {$bx - 0.45}] [expr {$y + $s * ($half + 0.025)}] [expr {$bx + 0.45}] [expr {$y + $s * ($half + 2.13)}]
        }
        if {[lindex $nets $k] eq "dummy"} {
            foreach s {-1 1} {
                set ring [expr {$bx < $x ? -1 : 1}]
                rect metal1 $bx [expr {$y + $s * ($half + 0.6)}] [expr {$x + $ring * ($side + 0.1)}] [expr {$y + $s * ($half + 1.6)}]
            }
        }
    }
    foreach s {-1 1} {
        rect psubdiffcont [expr {$x + $s * $side}] [expr {$y - $end + 0.31}] [expr {$x + $s * ($side + 0.17)}] [expr {$y + $end - 0.31}]
        rect psubdiffcont [expr {$x - $side + 0.31}] [expr {$y + $s * $end}] [expr {$x + $side - 0.31}] [expr {$y + $s * ($end + 0.17)}]
        foreach t {-1 1} {
            rect psubdiff [expr {$x + $s * ($side - 0.31)}] [expr {$y + $t * $end}] [expr {$x + $s * ($side + 0.17)}] [expr {$y + $t * ($end + 0.17)}]
            rect psubdiff [expr {$x + $s * $side}] [expr {$y + $t * ($end - 0.31)}] [expr {$x + $s * ($side + 0.17)}] [expr {$y + $t * ($end + 0.17)}]
        }
        rect locali [expr {$x + $s * $side}] [expr {$y - $end - 0.17}] [expr {$x + $s * ($side + 0.17)}] [expr {$y + $end + 0.17}]
        rect locali [expr {$x - $side - 0.17}] [expr {$y + $s * $end}] [expr {$x + $side + 0.17}] [expr {$y + $s * ($end + 0.17)}]
        rect viali [expr {$x + $s * $side}] [expr {$y - $end + 0.5}] [expr {$x + $s * ($side + 0.17)}] [expr {$y + $end - 0.5}]
        rect metal1 [expr {$x + $s * ($side - 0.03)}] [expr {$y - $end + 0.44}] [expr {$x + $s * ($side + 0.2)}] [expr {$y + $end - 0.44}]
    }
}

# coupling array
# one array of 4 rows and 8 columns, split by a spine that holds the feedback bank and, beside
# its head, the mute shunts and lead capacitors. each column belongs to one side, in the order
# p n n p | n p p n, so the two sides share one centroid and the right half is the left half
# mirrored with the sides swapped. a checkerboard was tried first and needed routes over the
# other side's plates (doc/failures_layout.md)
set unit_w 29.26
set unit_h 27.8
set pitch_x 30.6
set pitch_y 29.4
set spine 31.0
set rows 4
set array_top [expr {($rows - 1) * $pitch_y + $unit_h}]
set columns {p n n p n p p n}

# units a half, j counted from the spine outwards
set units {}
set count(p) 0
set count(n) 0
for {set row 0} {$row < $rows} {incr row} {
    foreach half {-1 1} {
        for {set j 0} {$j < 4} {incr j} {
            set column [expr {$half < 0 ? 3 - $j : 4 + $j}]
            set side [lindex $columns $column]
            set name ccoup$side[incr count($side)]
            set x [expr {$half * ($spine + $j * $pitch_x + $unit_w / 2.0)}]
            set y [expr {$row * $pitch_y + $unit_h / 2.0}]
            lappend units [list $name $half $x $y]
        }
    }
}

foreach unit $units {
    lassign $unit name half x y
    place $name sky130_fd_pr__cap_mim_m3_1 $x $y [expr {$half < 0 ? "none" : "flip"}] w 27.4 l 27.4
}

# lanes under the array: top plates on metal5, bottom plates on metal2. the sides change tracks
# at a twist in the spine, so each side has short tabs and straps in one half and long ones in
# the other. with the lanes of one side nearer the array along its whole width, np and xp had
# 4.4 and 1.2 fF less to ground than nn and xn, which turned the common-mode ripple of the
# amplifier's inputs into a differential one
set twist 0.0
array set lane {-1,p -2.5 -1,n -6.5 1,p -6.5 1,n -2.5}

# each column: bottom plates joined across the row gaps into one sheet with a tab down to its
# lane, top plates joined by a metal4 strap clear of the bottom-plate strips
foreach half {-1 1} {
    for {set j 0} {$j < 4} {incr j} {
        set column [expr {$half < 0 ? 3 - $j : 4 + $j}]
        set side [lindex $columns $column]
        set x [expr {$half * ($spine + $j * $pitch_x + $unit_w / 2.0)}]
        set towards [expr {-$half}]
        for {set row 0} {$row < $rows - 1} {incr row} {
            rect metal3 [expr {$x - $unit_w / 2.0}] [expr {$row * $pitch_y + $unit_h}] \
                [expr {$x + $unit_w / 2.0}] [expr {($row + 1) * $pitch_y}]
        }
        set tab [expr {$x + $towards * 13.1}]
        set y $lane($half,$side)
        rect metal3 [expr {$tab - 1.5}] [expr {$y - 0.3}] [expr {$tab + 1.5}] 0.0
        foreach dx {-1.0 0.0 1.0} {v2 [expr {$tab + $dx}] $y}
        set strap [expr {$x - $towards * 0.73}]
        rect metal4 [expr {$strap - 2.0}] [expr {$y - 0.8}] [expr {$strap + 2.0}] [expr {$array_top - 0.5}]
        foreach dx {-1.2 1.2} {v4 [expr {$strap + $dx}] $y}
        lappend stops($side) $tab $strap
    }
}
foreach side {p n} {
    set xs [lsort -real $stops($side)]
    set x1($side) [expr {[lindex $xs 0] - 2.0}]
    set x2($side) [expr {[lindex $xs end] + 2.0}]
}

# p changes tracks on its own layers, n crosses under it on metal4 and metal3 along the lower
# track, away from the outputs above the lanes
hwire metal5 $lane(-1,p) $x1(p) [expr {$twist + 0.8}] 1.6
vwire metal5 $twist [expr {$lane(1,p) - 0.8}] [expr {$lane(-1,p) + 0.8}] 1.6
hwire metal5 $lane(1,p) [expr {$twist - 0.8}] $x2(p) 1.6
hwire metal2 $lane(-1,p) [expr {$x1(p) + 0.5}] [expr {$twist + 0.25}] 0.5
vwire metal2 $twist [expr {$lane(1,p) - 0.25}] [expr {$lane(-1,p) + 0.25}] 0.5
hwire metal2 $lane(1,p) [expr {$twist - 0.25}] [expr {$x2(p) - 0.5}] 0.5
hwire metal5 $lane(-1,n) $x1(n) [expr {$twist - 3.3}] 1.6
v4 [expr {$twist - 3.3}] $lane(-1,n)
hwire metal4 $lane(-1,n) [expr {$twist - 3.9}] [expr {$twist + 3.9}] 1.2
vwire metal4 [expr {$twist + 3.3}] $lane(-1,n) $lane(1,n) 1.2
v4 [expr {$twist + 3.3}] $lane(1,n)
hwire metal5 $lane(1,n) [expr {$twist + 3.3}] $x2(n) 1.6
hwire metal2 $lane(-1,n) [expr {$x1(n) + 0.5}] [expr {$twist - 2.0}] 0.5
v2 [expr {$twist - 2.0}] $lane(-1,n)
hwire metal3 $lane(-1,n) [expr {$twist - 2.185}] [expr {$twist + 2.185}] 0.37
vwire metal3 [expr {$twist + 2.0}] $lane(-1,n) $lane(1,n) 0.37
v2 [expr {$twist + 2.0}] $lane(1,n)
hwire metal2 $lane(1,n) [expr {$twist + 2.0}] [expr {$x2(n) - 0.5}] 0.5

# ground shield between the lanes and the outputs above them, which carry the common-mode
# ripple of the supply
set y -0.9
hwire metal4 $y [expr {$twist - 21.0}] [expr {$twist + 21.0}] 0.4
foreach x [list [expr {$twist - 21.0}] [expr {$twist + 21.0}]] side {-1 1} {
    v1 $x $y
    v2 $x $y
    v3 $x $y
    pad metal3 $x $y 0.7 0.38
    rect metal1 $x [expr {$y - 0.15}] [expr {$side * ($spine - 0.5)}] [expr {$y + 0.15}]
    vwire metal1 [expr {$side * ($spine - 0.5)}] [expr {$y - 0.15}] 0.0 0.23
}

# poly shield under each half, contacted along both edges, and a ring around the array on metal3
# and metal4
set outer [expr {$spine + 3 * $pitch_x + $unit_w}]
foreach half {-1 1} {
    rect poly [expr {$half * ($spine - 0.8)}] -0.5 [expr {$half * ($outer + 0.8)}] [expr {$array_top + 0.5}]
    foreach edge [list [expr {$spine - 0.5}] [expr {$outer + 0.5}]] {
        set x [expr {$half * $edge}]
        rect polycont [expr {$x - 0.085}] -0.2 [expr {$x + 0.085}] [expr {$array_top + 0.2}]
        rect viali [expr {$x - 0.085}] -0.2 [expr {$x + 0.085}] [expr {$array_top + 0.2}]
        rect metal1 [expr {$x - 0.115}] -0.25 [expr {$x + 0.115}] [expr {$array_top + 0.25}]
    }
}
set ring [expr {$outer + 1.5}]
rect metal3 [expr {-$ring - 1.0}] [expr {$array_top + 1.5}] [expr {$ring + 1.0}] [expr {$array_top + 2.5}]
rect metal4 [expr {-$ring - 1.0}] [expr {$array_top + 1.5}] [expr {$ring + 1.0}] [expr {$array_top + 2.5}]
foreach half {-1 1} {
    rect metal3 [expr {$half * $ring}] -1.0 [expr {$half * ($ring + 1.0)}] [expr {$array_top + 2.5}]
    rect metal4 [expr {$half * $ring}] -1.0 [expr {$half * ($ring + 1.0)}] [expr {$array_top + 2.5}]
    foreach y {10.0 40.0 70.0 100.0} {
        pad via3 [expr {$half * ($ring + 0.5)}] $y 0.32 0.32
    }
}

# feedback resistors in the spine, head down: odd segments outn to inp, even segments outp to inn.
# the segments are spaced 0.98 um apart: at the generator's 0.48 um the heads of the two chains
# put 1 fF between their nodes, and the differential margin at ff_hot fell by 7 degrees
bank rf 90 22 0 60.0 down 0.98
chains
foreach {p reach} {1 23.75 20 23.75 2 12.25 19 12.25} {lead $p 1 $reach}
set sum [bx 20]
set out [bx 19]
set rfring [expr {[bx 21] + 0.74}]

# feedback capacitors under the bank, the bottom plates lengthened to take the summing nodes
place cfbp sky130_fd_pr__cap_mim_m3_1 -3.5 4.6 none w 2.8 l 2.8
place cfbn sky130_fd_pr__cap_mim_m3_1 3.5 4.6 flip w 2.8 l 2.8
foreach s {-1 1} {
    v1 [expr {$s * $sum}] 4.6
    hwire metal2 4.6 [expr {$s * $sum}] [expr {$s * 6.7}] 0.32
    rect metal3 [expr {$s * 5.6}] 4.4 [expr {$s * 7.0}] 4.8
    v2 [expr {$s * 6.7}] 4.6
}

# outputs cross to the opposite capacitor and on to the opposite shunt on metal4, and go down
# on metal3 under the array lanes and then on metal4. the outn stub on the left matches the
# step of outp on the right
set shunt_out 26.5
stack -$out 0.7
hwire metal4 0.7 -$out 16.0 0.4
vwire metal4 4.23 0.5 3.7 0.4
vwire metal4 16.0 0.5 8.7 0.4
hwire metal4 8.5 16.0 $shunt_out 0.4
stack $out 8.5
hwire metal4 8.5 -$shunt_out $out 0.4
vwire metal4 -4.23 5.5 8.7 0.4
vwire metal4 -16.0 0.5 8.7 0.4
v1 $out 0.7
v2 $out 0.7
foreach s {-1 1} {
    hwire metal3 0.7 [expr {$s * $out}] [expr {$s * 9.35}] 0.3
    vwire metal3 [expr {$s * 9.5}] -11.5 0.7 0.3
    v3 [expr {$s * 9.5}] -11.5
}
vwire metal4 -9.5 -43.7 -11.5 0.4
vwire metal4 9.5 -42.5 -11.5 0.4

# input resistors, dummies at both ends
bank rin 10 4 0 -20.0 up
foreach s {-1 1} {
    v1 [expr {$s * $sum}] -10.8
    hwire metal2 -10.8 [expr {$s * $sum}] [expr {$s * 0.415}] 0.32
    v1 [expr {$s * 0.415}] -10.8
    vwire metal1 [expr {$s * 0.415}] -13.0 -10.8 0.25
    v1 [expr {$s * 0.415}] -26.0
    hwire metal2 -26.0 [expr {$s * 0.415}] [expr {$s * 13.0}] 0.32
    v2 [expr {$s * 13.0}] -26.0
}
pin inp metal2 -4.0 -10.8
pin inn metal2 4.0 -10.8

# coupling nodes down from their lanes on metal3. the mirror outputs are taken on the top-plate
# lanes themselves
foreach s {-1 1} side {p n} {
    v2 [expr {$s * 13.0}] $lane($s,$side)
    vwire metal3 [expr {$s * 13.0}] -26.0 $lane($s,$side) 0.32
    pin n$side metal5 [expr {$s * 14.5}] $lane($s,$side)
}

# tracks of the reset and mute lines and the filtered rail, drawn with the switches below
array set line {pre -28.0 pass -28.8 rstb -29.6 rst -30.4 quiet -31.4 vss -32.4}

# noise mute beside the head of the bank, the p side on the left. the tap of each chain, one
# segment from the input, is at the tail and comes down over the bank on metal4. the gate line
# rises at the outer edge, clear of the summing node
set tap(p) 106.6
set tap(n) 105.4
set gate_x 28.3
foreach s {-1 1} side {p n} {
    set orient [expr {$s < 0 ? "none" : "flip"}]

    # lead capacitor, bottom plate towards the bank
    set x [expr {$s * 20.8}]
    place clead$side sky130_fd_pr__cap_mim_m3_1 $x 17.0 $orient w 5.7 l 5.7
    v1 [expr {$s * $sum}] 11.0
    hwire metal2 11.0 [expr {$s * $sum}] [expr {$s * 16.3}] 0.32
    vwire metal2 [expr {$s * 16.3}] 11.0 17.0 0.32
    v2 [expr {$s * 16.3}] 17.0
    rect metal3 [expr {$s * 16.115}] 16.8 [expr {$s * 17.2}] 17.2

    # tap, the n side with a stub up to the outer track so both are alike
    v2 [expr {$s * $sum}] $tap($side)
    v3 [expr {$s * $sum}] $tap($side)
    pad metal3 [expr {$s * $sum}] $tap($side) 0.38 0.7
    vwire metal4 [expr {$s * $sum}] 31.8 $tap(p) 0.4
    hwire metal4 32.0 [expr {$s * ($sum - 0.2)}] [expr {$s * 23.7}] 0.4
    vwire metal4 [expr {$s * 23.5}] 19.0 32.2 0.4

    # shunt, the outer strips and the well on the output, the inner two on the tap. the gate
    # contacts of both ends are joined on the outer side
    set x [expr {$s * 21.0}]
    set y 27.0
    place mshunt$side sky130_fd_pr__pfet_01v8 $x $y $orient w 4 l 0.15 nf 4 guard 1 viagr 100
    foreach k {-0.96 0.0 0.96} {v1 [expr {$x - $s * $k}] [expr {$y - 1.4}] 0.26 0.32}
    v1 [expr {$x - $s * 1.53}] [expr {$y - 1.4}]
    hwire metal2 [expr {$y - 1.4}] [expr {$x - $s * 1.69}] [expr {$s * $shunt_out}] 0.32
    stack2 [expr {$s * $shunt_out}] [expr {$y - 1.4}]
    vwire metal4 [expr {$s * $shunt_out}] 8.3 [expr {$y - 1.4}] 0.4
    foreach k {-0.48 0.48} {v1 [expr {$x - $s * $k}] [expr {$y + 1.4}] 0.26 0.32}
    hwire metal2 [expr {$y + 1.4}] [expr {$x - $s * 0.61}] [expr {$s * 23.5}] 0.32
    stack2 [expr {$s * 23.5}] [expr {$y + 1.4}]
    set xg [expr {$x + $s * 1.37}]
    vwire metal1 $xg [expr {$y - 2.435}] [expr {$y + 2.435}] 0.24
    rect metal1 [expr {$xg + $s * 0.12}] [expr {$y + 2.205}] [expr {$x - $s * 0.865}] [expr {$y + 2.435}]
    rect metal1 [expr {$xg + $s * 0.12}] [expr {$y - 2.435}] [expr {$x - $s * 0.385}] [expr {$y - 2.205}]
    v1 $xg $y 0.26 0.32
    hwire metal2 $y $xg [expr {$s * $gate_x}] 0.32
    stack2 [expr {$s * $gate_x}] $y
    vwire metal4 [expr {$s * $gate_x}] $line(pass) $y 0.4
    v3 [expr {$s * $gate_x}] $line(pass)
}

# reset and mute lines, and the filtered rail, on metal3
hwire metal3 $line(pre) -48.0 48.0
hwire metal3 $line(pass) [expr {-$gate_x - 0.2}] [expr {$gate_x + 0.2}]
hwire metal3 $line(rstb) -54.5 54.5
hwire metal3 $line(rst) -37.0 37.0
hwire metal3 $line(quiet) -16.0 2.79
pin pre metal3 0.0 $line(pre)
pin rst metal3 -12.0 $line(rst)

proc riser {x y net} {
    global line
    vwire metal2 $x $line($net) $y 0.26
    v2 $x $line($net)
}

# precharge switches, the n side mirrored
foreach s {-1 1} side {p n} {
    set orient [expr {$s < 0 ? "none" : "flip"}]

    # nmos half of the precharge
    set x [expr {$s * 37.0}]
    place mpren$side sky130_fd_pr__nfet_01v8 $x -19.5 $orient w 2 l 0.15 nf 1 guard 1 viagl 100
    v1 [expr {$x - $s * 0.22}] -18.9 0.26 0.32
    vwire metal2 [expr {$x - $s * 0.22}] -18.9 -17.0 0.26
    v2 [expr {$x - $s * 0.22}] -17.0
    v1 [expr {$x + $s * 0.22}] -20.1 0.26 0.32
    hwire metal2 -20.1 [expr {$x + $s * 0.22}] [expr {$s * 39.2}] 0.32
    riser [expr {$s * 39.2}] -20.1 pre
    vwire metal1 $x -21.9 -20.7 0.29
    v1 $x -21.75
    riser $x -21.75 rst
    vwire metal1 $x -18.34 -18.0 0.29

    # pmos half, sixteen fingers in a well on the coupling node
    set x [expr {$s * 48.0}]
    place mprep$side sky130_fd_pr__pfet_01v8 $x -20.0 $orient w 8 l 0.15 nf 16 guard 1 viagr 100
    for {set k 0} {$k <= 16} {incr k} {
        set xs [expr {$x + ($k - 8) * 0.48}]
        if {$k % 2} {v1 $xs -23.0 0.26 0.32} else {v1 $xs -17.0 0.26 0.32}
    }
    hwire metal2 -23.0 [expr {$x - 3.36}] [expr {$x + 3.36}] 0.32
    riser $x -23.0 pre
    v1 [expr {$x - $s * 4.41}] -17.0
    hwire metal2 -17.0 [expr {$x + $s * 3.84}] [expr {$x - $s * 4.41}] 0.32
    v2 [expr {$x - $s * 4.41}] -17.0
    hwire metal3 -17.0 [expr {$x - $s * 4.41}] [expr {$s * 13.0}] 0.32
    set xg [expr {$x + $s * 4.275}]
    # gate contacts alternate between the two ends, odd fingers at the top
    foreach {y0 y1 reach} {-15.795 -15.565 3.745 -24.435 -24.205 3.265} {
        rect metal1 [expr {$xg + $s * 0.13}] $y0 [expr {$x - $s * $reach}] $y1
    }
    vwire metal1 $xg -24.435 -15.565 0.26
    v1 $xg -20.0
    hwire metal2 -20.0 $xg [expr {$s * 54.5}] 0.32
    riser [expr {$s * 54.5}] -20.0 rstb
}

# switch drivers, pmos above nmos in four columns: inverter, the nand's mute half, its rstb
# half and the pre clamp. the nand's nmos pair is in series through passlow
set prow -34.0
set nrow -39.5
place minvp sky130_fd_pr__pfet_01v8 -6.0 $prow none w 4 l 0.15 nf 1 guard 1 viagl 100
place minvn sky130_fd_pr__nfet_01v8 -6.0 $nrow none w 0.5 l 0.15 nf 1 guard 1 viagl 100
place mpassmp sky130_fd_pr__pfet_01v8 -2.0 $prow none w 1 l 0.15 nf 1 guard 1 viagl 100
place mpassmn sky130_fd_pr__nfet_01v8 -2.0 $nrow none w 1 l 0.15 nf 1 guard 1 viagl 100
place mpassrp sky130_fd_pr__pfet_01v8 2.0 $prow none w 1 l 0.15 nf 1 guard 1 viagr 100
place mpassrn sky130_fd_pr__nfet_01v8 2.0 $nrow none w 1 l 0.15 nf 1 guard 1 viagr 100
place mpreoff sky130_fd_pr__nfet_01v8 6.0 $nrow none w 1 l 0.15 nf 1 guard 1 viagl 100

# gates of each column joined between the rows
vwire metal1 -6.0 [expr {$prow - 2.435}] [expr {$nrow + 0.64}] 0.29
foreach x {-2.0 2.0} {
    vwire metal1 $x [expr {$prow - 0.935}] [expr {$nrow + 0.64}] 0.29
}
pin mute metal1 -2.0 [expr {$nrow + 2.25}]

# sources on the rail side bridged to the guard ring
foreach {x y} [list -6.0 $prow -2.0 $prow -6.0 $nrow] {
    rect metal1 [expr {$x - 0.79}] [expr {$y - 0.2}] [expr {$x - 0.22}] [expr {$y + 0.2}]
}
foreach {x y} [list 2.0 $prow 2.0 $nrow 6.0 $nrow] {
    set side [expr {$x > 4.0 ? -1 : 1}]
    rect metal1 [expr {$x + $side * 0.79}] [expr {$y - 0.2}] [expr {$x + $side * 0.22}] [expr {$y + 0.2}]
}

# filtered rail to the pmos rings
foreach x {-6.79 -2.79 2.79} {
    v1 $x [expr {$prow + 0.8}]
    riser $x [expr {$prow + 0.8}] quiet
}

# rstb from the inverter, to the nand and the clamp
v1 -5.78 $prow 0.26 0.32
v1 -5.78 $nrow 0.26 0.32
hwire metal2 $prow -5.78 -5.3 0.32
hwire metal2 $nrow -5.78 -5.3 0.32
vwire metal2 -5.3 $nrow $prow 0.26
riser -5.3 $prow rstb
set y [expr {$nrow + 2.25}]
v1 2.0 $y
hwire metal2 $y 2.0 3.4 0.32
riser 3.4 [expr {$nrow + 1.45}] rstb
vwire metal1 6.0 [expr {$nrow + 0.66}] [expr {$nrow + 1.6}] 0.29
v1 6.0 [expr {$nrow + 1.45}]
hwire metal2 [expr {$nrow + 1.45}] 3.4 6.0 0.32

# rst into the inverter
v1 -6.0 $y
hwire metal2 $y -8.0 -6.0 0.32
riser -8.0 $y rst

# pass from both nand halves
v1 -1.78 $prow 0.26 0.32
v1 1.78 $prow 0.26 0.32
v1 -2.22 $nrow 0.26 0.32
hwire metal2 $prow -2.22 1.78 0.32
vwire metal2 -2.22 $nrow $prow 0.26
riser -2.22 $prow pass

# passlow between the nmos pair
rect metal1 -1.78 [expr {$nrow - 0.2}] 1.78 [expr {$nrow + 0.2}]

# pre clamp
v1 6.22 $nrow 0.26 0.32
hwire metal2 $nrow 6.22 7.8 0.32
riser 7.8 $nrow pre

# unused gate contacts are under the metal1 minimum area, so they are lengthened
vwire metal1 -6.0 [expr {$prow + 2.2}] [expr {$prow + 2.55}] 0.29
foreach x {-2.0 2.0} {
    vwire metal1 $x [expr {$prow + 0.7}] [expr {$prow + 1.05}] 0.29
}
vwire metal1 -6.0 [expr {$nrow - 0.875}] [expr {$nrow - 0.525}] 0.29
foreach x {-2.0 2.0 6.0} {
    vwire metal1 $x [expr {$nrow - 1.125}] [expr {$nrow - 0.775}] 0.29
}

# ground rail under the drivers
set vssrow [expr {$nrow - 2.7}]
hwire metal2 $vssrow -21.1 9.5 0.4
foreach x {-20.79 -6.79 -2.79 2.79 5.21} {
    v1 $x [expr {$nrow - 0.8}]
    vwire metal2 $x $vssrow [expr {$nrow - 0.8}] 0.26
}
pin vss metal2 -7.5 $vssrow

# rail shorted to vdd in reset, and its own inverter on vdd, left of the drivers
place mquietfast sky130_fd_pr__pfet_01v8 -16.0 $prow none w 2 l 0.15 nf 1 guard 1 viagl 100
place mfastbp sky130_fd_pr__pfet_01v8 -20.0 $prow none w 1 l 0.15 nf 1 guard 1 viagl 100
place mfastbn sky130_fd_pr__nfet_01v8 -20.0 $nrow none w 0.5 l 0.15 nf 1 guard 1 viagl 100
foreach {x y} [list -16.0 $prow -20.0 $prow -20.0 $nrow] {
    rect metal1 [expr {$x - 0.79}] [expr {$y - 0.2}] [expr {$x - 0.22}] [expr {$y + 0.2}]
}
vwire metal1 -20.0 [expr {$prow - 0.935}] [expr {$nrow + 0.64}] 0.29
vwire metal1 -20.0 [expr {$prow + 0.7}] [expr {$prow + 1.05}] 0.29
vwire metal1 -20.0 [expr {$nrow - 0.875}] [expr {$nrow - 0.525}] 0.29
vwire metal1 -16.0 [expr {$prow + 1.2}] [expr {$prow + 1.55}] 0.29

# rst into the inverter
set y [expr {$nrow + 2.25}]
v1 -20.0 $y
hwire metal2 $y -22.0 -20.0 0.32
riser -22.0 $y rst

# fastb to the rail switch
foreach y [list $prow $nrow] {
    v1 -19.78 $y 0.26 0.32
    hwire metal2 $y -19.78 -19.3 0.32
}
vwire metal2 -19.3 $nrow $prow 0.26
set y [expr {$prow - 1.32}]
hwire metal2 $y -19.3 -16.0 0.32
v1 -16.0 $y

# rail switch drain
v1 -15.78 $prow 0.26 0.32
riser -15.78 $prow quiet

# vdd to both rings, on metal3 from the supply pin
set y [expr {$prow + 0.8}]
foreach x {-20.79 -16.79} {
    v1 $x $y
    v2 $x $y
}
hwire metal3 $y -20.79 -12.3 0.3

# outputs along the bottom of the switch row
set outp_y -43.5
set outn_y -42.5
hwire metal4 $outp_y -9.7 107.2 0.4
hwire metal4 $outn_y 9.3 108.7 0.4
pin outp metal4 20.0 $outp_y
pin outn metal4 20.0 $outn_y

# common-mode sense resistors, turned with the head on the right: odd segments cms to outp,
# even segments outn to cms
set ycm -56.0
bank rcm 200 22 0 $ycm east
chains
set cmring [expr {[bx 21] + 0.74}]
foreach {p reach} {1 2.95 20 2.95 19 4.95 2 6.45} {
    lassign [lead $p 1 $reach] x y
    v1 $x $y
}
vwire metal2 105.0 [expr {$ycm - 7.885}] [expr {$ycm + 7.885}] 0.32
stack 107.0 [expr {$ycm - 7.055}]
vwire metal4 107.0 [expr {$ycm - 7.055}] $outp_y 0.4
stack 108.5 [expr {$ycm + 7.055}]
vwire metal4 108.5 [expr {$ycm + 3.8}] $outn_y 0.4
pin cms metal2 105.0 $ycm

# sense capacitors, and the one from cms to ground
place ccmn sky130_fd_pr__cap_mim_m3_1 116.0 [expr {$ycm + 4.0}] none w 4 l 4
place ccmp sky130_fd_pr__cap_mim_m3_1 116.0 [expr {$ycm - 2.0}] none w 4 l 4
place ccmg sky130_fd_pr__cap_mim_m3_1 130.0 [expr {$ycm + 1.0}] none w 12 l 12
set y [expr {$ycm + 1.0}]
v2 105.0 $y
hwire metal3 $y 105.0 113.2 0.4
vwire metal3 113.2 [expr {$ycm - 3.8}] [expr {$ycm + 5.8}] 0.4
v3 110.0 $y
hwire metal4 $y 110.0 129.27 0.4
hwire metal4 [expr {$ycm - 2.0}] 107.0 115.27 0.4
hwire metal4 [expr {$ycm + 4.0}] 108.5 115.27 0.4

# series resistors to the summing network, with dummies
bars 80.0 -33.0 12 {dummy rsp rsn dummy}
stack 79.26 $outp_y
vwire metal1 79.26 $outp_y -40.0 0.3
stack 80.74 $outn_y
vwire metal1 80.74 $outn_y -40.0 0.3
foreach x {79.26 80.74} net {ap an} {
    v1 $x -26.0
    vwire metal2 $x -26.0 -23.5 0.32
    pin $net metal2 $x -24.0
}

# supply filter for the drivers: each resistor is two segments of 100 um in series, joined at
# the tail, and the two resistors meet at the head
set yq -76.0
bank rquiet 100 6 -66.0 $yq east
strap 1 2 -1 outer
strap 3 4 -1 outer
strap 2 3 1 outer
lassign [lead 1 1 1.5] x y
v1 $x $y
v2 $x $y
vwire metal3 $x $y [expr {$prow + 0.95}] 0.3
pin vdd metal2 $x $y
set gate [expr {$yq + 5.3}]
lassign [lead 3 1 2.95] x y
v1 $x $y
vwire metal2 $x $y [expr {$yq + 8.0}] 0.32
hwire metal2 [expr {$yq + 8.0}] $x 45.0 0.32
vwire metal2 45.0 $gate [expr {$yq + 8.0}] 0.32
v1 45.0 $gate
lassign [lead 4 1 4.95] x y
v1 $x $y
vwire metal2 $x $y $gate 0.32
hwire metal2 $gate $x -4.0 0.32
v1 -4.0 $gate

# mos capacitors of the filter, sources and drains on the guard ring
foreach name {mquietcap2 mquietcap1} x {16.0 62.0} {
    place $name sky130_fd_pr__nfet_01v8 $x $yq none w 10 l 10 nf 4 guard 1 viagl 100 viagr 100
    rect metal1 [expr {$x - 20.415}] [expr {$yq + 5.16}] [expr {$x + 20.415}] [expr {$yq + 5.46}]
    foreach k {-2 -1 0 1 2} {v1 [expr {$x + $k * 10.29}] $yq}
    foreach k {-1 1} {v1 [expr {$x + $k * 21.15}] $yq}
}
hwire metal2 $yq -5.15 83.15 0.32

# filtered rail up to the drivers
v1 0.0 $gate
v2 0.0 $gate
vwire metal3 0.0 $gate $line(quiet) 0.3
v2 0.0 $line(quiet)

# ground: guard rings, shields and the ground plate of ccmg tied by metal, not only through
# the substrate
foreach s {-1 1} {
    foreach y {50.0 90.0} {
        rect metal1 [expr {$s * ($rfring - 0.1)}] [expr {$y - 0.5}] [expr {$s * ($spine - 0.5)}] [expr {$y + 0.5}]
    }
    foreach y [list 1.0 [expr {$array_top - 1.0}]] {
        rect metal1 [expr {$s * ($outer + 0.5)}] [expr {$y - 0.5}] [expr {$s * ($ring + 0.5)}] [expr {$y + 0.5}]
        v1 [expr {$s * ($ring + 0.5)}] $y
        v2 [expr {$s * ($ring + 0.5)}] $y
    }
    vwire metal3 [expr {$s * ($ring + 0.5)}] $line(vss) -1.0 1.0
    v1 [expr {$s * 37.79}] -21.0
    riser [expr {$s * 37.79}] -21.0 vss
    vwire metal2 [expr {$s * 9.0}] [expr {$ycm + $cmring}] $vssrow 0.32
    riser [expr {$s * 9.0}] $vssrow vss
    v1 [expr {$s * 9.0}] [expr {$ycm + $cmring}]
}
v1 1.985 -27.4
riser 1.985 -27.4 vss
hwire metal3 $line(vss) [expr {-$ring - 1.0}] -1.0
hwire metal3 $line(vss) 1.0 [expr {$ring + 1.0}]
v1 76.885 $line(vss)
v2 76.885 $line(vss)
set y [expr {$ycm - $cmring}]
rect metal3 124.0 -67.3 126.0 -60.0
hwire metal3 -67.0 100.0 126.0 0.6
vwire metal3 100.0 -67.0 $y 0.4
v2 100.0 $y
v1 100.0 $y
v1 -2.0 $y
v2 -2.0 $y
vwire metal3 -2.0 $yq $y 0.32
v2 -2.0 $yq
set y [expr {$yq - 2.815}]
v1 -20.0 $y
hwire metal2 $y -20.0 -5.15 0.32
v1 -5.15 $y

gds write build/gds/noise_amp_network.gds
