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

proc pin {name layer x y} {
    box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    label $name c $layer
    port make
}

# the generators place a cell by its corner, so recentre it on its origin
proc place {name device x y orient args} {
    box 0 0 0 0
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

# resistor banks, local coordinates turned with the bank
set pitch 0.83
proc bpoint {lx ly} {
    global bank
    if {$bank(turn)} {
        return [list [expr {$bank(x) + $ly}] [expr {$bank(y) - $lx}]]
    }
    return [list [expr {$bank(x) + $lx}] [expr {$bank(y) + $ly}]]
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
    global bank pitch
    return [expr {($p - ($bank(nx) - 1) / 2.0) * $pitch}]
}

proc bank {name length nx x y turn} {
    global bank
    array set bank [list x $x y $y nx $nx l $length turn $turn]
    place $name sky130_fd_pr__res_high_po_0p35 $x $y [expr {$turn ? "turn" : "none"}] \
        l $length nx $nx guard 1 viagl 100 viagr 100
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

# two chains of ten interleaved segments, odd from 19 down to 1, even from 2 up to 20
proc chains {} {
    foreach {p q} {3 5 7 9 11 13 15 17} {strap $p $q 1 outer}
    foreach {p q} {1 3 5 7 9 11 13 15 17 19} {strap $p $q -1 outer}
    foreach {p q} {4 6 8 10 12 14 16 18} {strap $p $q 1 inner}
    foreach {p q} {2 4 6 8 10 12 14 16 18 20} {strap $p $q -1 inner}
}

# head end of segment p, extended out of the bank by reach
proc lead {p reach} {
    global bank
    set half [expr {$bank(l) / 2.0}]
    brect metal1 [expr {[bx $p] - 0.125}] [expr {$half + 1.5}] [expr {[bx $p] + 0.125}] [expr {$half + 2.05 + $reach}]
    return [bpoint [bx $p] [expr {$half + 2.05 + $reach}]]
}

# coupling capacitors, sixteen units a side
set unit_x 30.26
set unit_y 28.8
set array_y 40.0
set array_top [expr {$array_y + 4 * $unit_y - 1.0}]
proc unit_center {n} {
    global unit_x unit_y array_y
    return [list [expr {29.63 + ($n / 4) * $unit_x}] [expr {$array_y + 13.9 + ($n % 4) * $unit_y}]]
}
for {set n 0} {$n < 16} {incr n} {
    lassign [unit_center $n] x y
    place ccoupp[expr {$n + 1}] sky130_fd_pr__cap_mim_m3_1 -$x $y none w 27.4 l 27.4
}
for {set n 0} {$n < 16} {incr n} {
    lassign [unit_center $n] x y
    place ccoupn[expr {$n + 1}] sky130_fd_pr__cap_mim_m3_1 $x $y flip w 27.4 l 27.4
}

# bottom plates as one sheet a side, top plates by column to a bus
set outer [expr {29.63 + 3 * $unit_x + 14.63}]
foreach s {-1 1} {
    rect metal3 [expr {$s * 14.4}] 38.9 [expr {$s * $outer}] $array_top
    for {set k 0} {$k < 4} {incr k} {
        set x [expr {$s * (29.63 + $k * $unit_x)}]
        rect metal4 [expr {$x + $s * 14.235}] [expr {$array_y + 0.395}] [expr {$x - $s * 12.775}] 158.5
    }
    rect metal4 [expr {$s * 16.855}] 155.5 [expr {$s * (29.63 + 3 * $unit_x + 14.235)}] 158.5
}
pin np metal4 -70.0 157.0
pin nn metal4 70.0 157.0

# shields around the arrays
set edge [expr {$outer + 1.0}]
rect metal4 [expr {-$edge - 1.5}] 160.0 [expr {$edge + 1.5}] 161.5
foreach s {-1 1} {
    rect metal4 [expr {$s * $edge}] 37.0 [expr {$s * ($edge + 1.5)}] 161.5
    rect metal4 [expr {$s * 12.3}] 37.0 [expr {$s * 14.6}] 161.5
    rect metal4 [expr {$s * 12.3}] 37.0 [expr {$s * $edge}] 38.5
    rect metal3 [expr {$s * 12.0}] 21.3 [expr {$s * 13.0}] 161.2
    rect metal3 [expr {$s * 12.0}] 37.2 [expr {$s * ($edge + 1.26)}] 38.2
    rect metal3 [expr {$s * 12.0}] 160.2 [expr {$s * ($edge + 1.26)}] 161.2
    rect metal3 [expr {$s * ($edge + 0.26)}] 37.2 [expr {$s * ($edge + 1.26)}] 161.2
    foreach y {40.0 80.0 120.0 150.0} {
        pad via3 [expr {$s * 12.65}] $y 0.32 0.32
        pad via3 [expr {$s * ($edge + 0.76)}] $y 0.32 0.32
    }
    foreach x {30.0 60.0 90.0 120.0} {
        pad via3 [expr {$s * $x}] 37.7 0.32 0.32
        pad via3 [expr {$s * $x}] 160.7 0.32 0.32
    }
    v2 [expr {$s * 12.5}] 21.455
    v1 [expr {$s * 12.5}] 21.455
}

# input resistors, dummies at both ends
bank rin 10 4 0 146.0 0
foreach s {-1 1} {
    v1 [expr {$s * 0.415}] 152.4
    rect metal1 [expr {$s * 0.54}] 138.95 [expr {$s * 0.29}] 135.66
    v1 [expr {$s * 0.415}] 135.5
}
foreach s {-1 1} {
    v1 [expr {$s * 1.985}] 146.0
    rect metal2 [expr {$s * 1.985}] 145.84 [expr {$s * 12.5}] 146.16
    v2 [expr {$s * 12.5}] 146.0
}

# feedback resistors, odd segments an to inp, even segments ap to inn
bank rf 90 22 0 85.2 0
chains
foreach s {-1 1} {
    v1 [expr {$s * 9.455}] 85.2
    rect metal2 [expr {$s * 9.455}] 85.04 [expr {$s * 12.5}] 85.36
    v2 [expr {$s * 12.5}] 85.2
}

# summing nodes
foreach p {1 20} s {-1 1} {
    set x [bx $p]
    rect metal1 [expr {$x - 0.125}] 132.0 [expr {$x + 0.125}] 135.66
    v1 $x 135.5
    rect metal2 $x 135.34 [expr {$s * 0.415}] 135.66
    rect metal2 [expr {$s * 4.44}] 135.34 [expr {$s * 4.76}] 143.0
    v2 [expr {$s * 4.6}] 143.0
    rect metal2 [expr {$s * 3.85}] 135.85 [expr {$s * 4.15}] 146.0
    rect metal2 [expr {$s * 5.05}] 135.85 [expr {$s * 5.35}] 146.0
}
rect metal2 -12.5 134.7 12.5 135.0
v2 -12.5 134.85
v2 12.5 134.85
pin inp metal2 -3.0 135.5
pin inn metal2 3.0 135.5

# coupling nodes to the input resistors, between vss tracks
foreach s {-1 1} {
    rect metal2 [expr {$s * 15.0}] 152.24 [expr {$s * 0.415}] 152.56
    v2 [expr {$s * 15.0}] 152.4
    foreach y {151.75 153.05} {
        rect metal2 [expr {$s * 2.3}] [expr {$y - 0.15}] [expr {$s * 12.5}] [expr {$y + 0.15}]
        v2 [expr {$s * 12.5}] $y
    }
}

# feedback capacitors
place cfbp sky130_fd_pr__cap_mim_m3_1 -6.0 143.0 none w 3.0 l 3.0
place cfbn sky130_fd_pr__cap_mim_m3_1 6.0 143.0 flip w 3.0 l 3.0

# outputs, an crosses on metal4 and ap on metal3
set x [bx 19]
rect metal1 [expr {$x - 0.125}] 132.0 [expr {$x + 0.125}] 136.99
v1 $x 136.8
v2 $x 136.8
v3 $x 136.8
rect metal4 [expr {$x + 0.19}] 136.6 -7.0 137.0
rect metal4 -7.0 136.6 -6.6 142.5
rect metal3 $x 136.6 10.8 137.0
set x [bx 2]
rect metal1 [expr {$x - 0.125}] 132.0 [expr {$x + 0.125}] 137.79
v1 $x 137.6
v2 $x 137.6
rect metal3 -10.8 137.41 6.99 137.79
v3 6.8 137.6
rect metal4 6.6 137.41 7.0 142.5

# output lanes down to the bottom tracks
rect metal3 -10.8 23.2 -10.4 137.79
v2 -10.6 23.4
rect metal3 10.4 22.4 10.8 137.0
v2 10.6 22.6

# common-mode sense resistors, odd segments ap to cms, even segments an to cms
bank rcm 200 22 0 12.0 1
chains
lassign [lead 1 2.41] x y
v1 104.3 $y
lassign [lead 20 2.41] x y
v1 104.3 $y
rect metal2 104.14 4.115 104.46 19.885
lassign [lead 2 3.61] x y
v1 105.5 $y
rect metal2 105.34 $y 105.66 22.75
lassign [lead 19 5.075] x y
rect metal1 106.875 $y 107.125 23.56
v1 107.0 23.4
# a label needs paint of the top cell, so the ring's metal1 is repeated under it
rect metal1 -5.0 21.34 5.0 21.57
pin vss metal1 0.0 21.455
pin cms metal2 104.3 12.0

# common-mode sense capacitors
place ccmp sky130_fd_pr__cap_mim_m3_1 114.0 7.0 none w 4 l 4
place ccmn sky130_fd_pr__cap_mim_m3_1 114.0 17.0 none w 4 l 4
v2 104.3 12.0
rect metal3 104.3 11.8 112.0 12.2
rect metal3 111.07 9.0 112.0 15.0
v1 107.0 7.0
v2 107.0 7.0
v3 107.0 7.0
# the stacked vias alone are under the metal3 minimum area
pad metal3 107.0 7.0 0.38 0.7
rect metal4 107.0 6.8 112.0 7.2
v2 105.5 21.0
v3 105.5 21.0
pad metal3 105.5 21.0 0.38 0.7
rect metal4 105.5 20.8 113.0 21.2
rect metal4 112.6 18.0 113.0 21.2

# bottom tracks
rect metal2 10.6 22.45 105.66 22.75
rect metal2 -10.6 23.25 107.16 23.55
rect metal2 -124.35 24.05 36.4 24.35
rect metal2 -124.16 24.85 44.16 25.15
rect metal2 -44.35 25.65 44.35 25.95
pin an metal2 50.0 22.6
pin ap metal2 50.0 23.4
pin rst metal2 -80.0 25.0
pin pre metal2 0.0 25.8

# precharge switches, mirrored on the n side
foreach m {1 -1} side {p n} {
    set orient [expr {$m > 0 ? "none" : "flip"}]
    set x [expr {-44.0 * $m}]
    place mpren$side sky130_fd_pr__nfet_01v8 $x 30.0 $orient w 2 l 0.15 nf 1 guard 1 viagl 100
    v1 [expr {$x - $m * 0.22}] 30.5 0.26 0.32
    rect metal2 [expr {$x - $m * 0.35}] 25.65 [expr {$x - $m * 0.09}] 30.5
    v1 [expr {$x + $m * 0.22}] 29.5 0.26 0.32
    rect metal2 [expr {$x + $m * 0.09}] 29.5 [expr {$x + $m * 0.35}] 39.14
    v2 [expr {$x + $m * 0.22}] 39.14
    rect metal1 [expr {$x - 0.145}] 24.84 [expr {$x + 0.145}] 28.84
    v1 $x 25.0
    rect metal1 [expr {$x - $m * 0.905}] 21.4 [expr {$x - $m * 0.675}] 28.3
    # the unused gate contact is under the metal1 minimum area, so it is lengthened
    rect metal1 [expr {$x - 0.145}] 31.16 [expr {$x + 0.145}] 31.5

    set x [expr {-36.0 * $m}]
    place mprep$side sky130_fd_pr__pfet_01v8 $x 30.0 $orient w 4 l 0.15 nf 2 guard 1 viagl 100
    v1 [expr {$x - $m * 0.48}] 31.0 0.26 0.32
    rect metal2 [expr {$x - $m * 0.61}] 25.65 [expr {$x - $m * 0.35}] 31.0
    v1 [expr {$x + $m * 0.48}] 29.0 0.26 0.32
    rect metal2 [expr {$x + $m * 0.35}] 25.65 [expr {$x + $m * 0.61}] 29.0
    v1 $x 30.0 0.26 0.32
    rect metal2 [expr {$x - 0.13}] 30.0 [expr {$x + 0.13}] 39.14
    v2 $x 39.14
    rect metal1 [expr {$x - $m * 0.385}] 24.04 [expr {$x - $m * 0.095}] 27.8
    v1 [expr {$x - $m * 0.24}] 24.2
    # the two fingers have their gate contacts at opposite ends
    rect metal1 [expr {$x + $m * 0.095}] 32.2 [expr {$x + $m * 0.385}] 33.8
    rect metal1 [expr {$x + $m * 0.095}] 33.5 [expr {$x + $m * 2.0}] 33.8
    rect metal1 [expr {$x + $m * 1.7}] 26.4 [expr {$x + $m * 2.0}] 33.8
    rect metal1 [expr {$x - $m * 0.385}] 26.4 [expr {$x + $m * 2.0}] 26.7
    rect metal1 [expr {$x - $m * 1.165}] 25.64 [expr {$x - $m * 0.935}] 28.0
    v1 [expr {$x - $m * 1.05}] 25.8
}

# reset inverter, kept in the corner away from the signal nets
set x -118.0
place minvn sky130_fd_pr__nfet_01v8 $x 12.0 none w 0.5 l 0.15 nf 1 guard 1 viagr 100
v1 [expr {$x + 0.22}] 12.0 0.26 0.32
v1 [expr {$x + 0.79}] 12.0
rect metal2 [expr {$x + 0.22}] 11.84 [expr {$x + 0.79}] 12.16
v1 [expr {$x - 0.22}] 12.0 0.26 0.32
rect metal2 [expr {$x - 0.35}] 12.0 [expr {$x - 0.09}] 24.35
rect metal1 [expr {$x - 0.145}] 12.5 [expr {$x + 0.145}] 25.16
v1 $x 25.0
rect metal1 [expr {$x - 0.145}] 11.25 [expr {$x + 0.145}] 11.59
rect metal1 [expr {$x + 0.675}] 12.0 [expr {$x + 0.905}] 21.57
rect metal1 [expr {$x + 0.675}] 21.34 -102.5 21.57
set x -124.0
place minvp sky130_fd_pr__pfet_01v8 $x 12.0 none w 1 l 0.15 nf 1 guard 1 viagl 100
v1 [expr {$x - 0.22}] 12.0 0.26 0.32
v1 [expr {$x - 0.79}] 12.0
rect metal2 [expr {$x - 0.79}] 11.84 [expr {$x - 0.22}] 12.16
v1 [expr {$x + 0.22}] 12.0 0.26 0.32
rect metal2 [expr {$x + 0.09}] 12.0 [expr {$x + 0.35}] 24.35
rect metal1 [expr {$x - 0.145}] 12.8 [expr {$x + 0.145}] 25.16
rect metal1 [expr {$x - 0.145}] 10.955 [expr {$x + 0.145}] 11.295
v1 $x 25.0
rect metal1 [expr {$x - 0.905}] 11.0 [expr {$x - 0.675}] 13.0
pin vdd metal1 [expr {$x - 0.79}] 12.5

gds write build/gds/noise_amp_network.gds
