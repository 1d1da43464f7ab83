load noise_amp_core -force

proc um {v} {return [format %.3fum $v]}

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# metal pads first, since a contact of minimum size needs 0.03 um more metal
proc via1 {x y} {
    square metal1 $x $y 0.16
    square metal2 $x $y 0.16
    square via1 $x $y 0.13
}

proc via2 {x y} {
    square metal2 $x $y 0.2
    square metal3 $x $y 0.2
    square via2 $x $y 0.14
}

proc clamp {v lo hi} {return [expr {$v < $lo ? $lo : ($v > $hi ? $hi : $v)}]}

# pad offsets from the diffusion edge, as the generator draws them
set edge 42.0
set padext(nfet) 0.39
set padext(pfet) 0.435
set padin(nfet) 0.16
set padin(pfet) 0.205

# devices
# X is the left edge of the diffusion, STRIPS the nets of the nf+1 contacts
# from the left and GATES the nets of the nf fingers. A finger named tie is a
# dummy whose gate is joined to the strip at its own end of the device.
set devices {}
proc dev {row name type w l x strips gates} {
    global devices
    if {[llength $strips] != [llength $gates] + 1} {error "$name: strips and gates disagree"}
    lappend devices [dict create row $row name $name type $type w $w l $l x $x strips $strips gates $gates]
}

proc width {l nf} {return [expr {$nf * ($l + 0.29) + 0.29}]}

# a mirror of two-finger drains between source strips, with a tied dummy finger at each end
proc mirror {drains gate src} {
    set strips [list $src $src]
    set gates [list tie]
    foreach d $drains {
        lappend strips $d $src
        lappend gates $gate $gate
    }
    lappend strips $src
    lappend gates tie
    return [list $strips $gates]
}

proc abba {a b n} {
    set out {}
    for {set i 0} {$i < $n} {incr i} {lappend out $a $b $b $a}
    return $out
}

# ib mirror: top sources and bias copies
set drains [concat {vref ncas} [abba foldn foldp 6] {ib nbias}]
lassign [mirror $drains ib vdd] strips gates
dev p1 mtop pfet 4 1 [expr {-[width 1 58] / 2}] $strips $gates

# mos capacitor, drawn as four fingers of w 5 so that it fits one row
dev p0 mbypass pfet 5 20 [expr {-[width 20 4] / 2}] {vdd vdd vdd vdd vdd} {ib ib ib ib}

# pmos cascodes, trims, cmfb loads, precharge buffer
set unit 3.45
set dummy 1.87
set gap 0.6
set x [expr {-(4 * $unit + 2 * $dummy + 5 * $gap) / 2}]
dev p2 mpcasdl pfet 6 0.5 $x {vdd vdd vdd} {tie tie}
set x [expr {$x + $dummy + $gap}]
foreach {name a d} {mpcasn1 foldn outn mpcasp1 foldp outp mpcasp2 foldp outp mpcasn2 foldn outn} {
    dev p2 $name pfet 6 0.5 $x [list $a $d $a $d $a] {pcas pcas pcas pcas}
    set x [expr {$x + $unit + $gap}]
}
dev p2 mpcasdr pfet 6 0.5 $x {vdd vdd vdd} {tie tie}
set cascright [expr {$x + $dummy}]
dev p2 mtrimn pfet 4 0.5 [expr {-$cascright - 1.0 - [width 0.5 6]}] \
    {vdd vdd cmd vdd foldn vdd vdd} {tie cmd cmd pcm pcm tie}
dev p2 mtrimp pfet 4 0.5 [expr {$cascright + 1.0}] \
    {vdd vdd foldp vdd pcm vdd vdd} {tie pcm pcm pcm pcm tie}
lassign [mirror {bufd pre pre bufd} bufd vdd] strips gates
dev p2 mbufp pfet 4 0.5 18.0 $strips $gates
dev p2 mpcdiode pfet 1 2 28.0 {vdd pcas} {pcas}
dev p2 mbufinvp pfet 1 0.15 31.5 {vdd rstb} {rst}
dev p2 mbufonp pfet 1 0.15 33.0 {nbias bufgate} {rstb}

# nmos cascodes, cmfb pair, buffer pair, reset logic
set x [expr {-(4 * $dummy + 2 * $dummy + 5 * $gap) / 2}]
dev n1 mncasdl nfet 6 0.5 $x {vss vss vss} {tie tie}
set x [expr {$x + $dummy + $gap}]
foreach {name a d} {mncasn1 sinkn outn mncasp1 sinkp outp mncasp2 sinkp outp mncasn2 sinkn outn} {
    dev n1 $name nfet 6 0.5 $x [list $a $d $a] {ncas ncas}
    set x [expr {$x + $dummy + $gap}]
}
dev n1 mncasdr nfet 6 0.5 $x {vss vss vss} {tie tie}
dev n1 mcmpair nfet 4 0.5 -17.0 {cmd cmd cmtail pcm pcm} {tie cms vref tie}
dev n1 mbufpair nfet 4 0.5 11.0 {bufd bufd buftail pre buftail bufd bufd} {tie vref pre pre vref tie}
dev n1 mncdiode nfet 0.6 2 -31.0 {vss ncas} {ncas}
dev n1 mbufinvn nfet 0.5 0.15 28.0 {vss rstb} {rst}
dev n1 mbufonn nfet 1 0.15 29.5 {nbias bufgate} {rst}
dev n1 mbufoff nfet 0.5 0.15 31.0 {vss bufgate} {rstb}

# input pair, common centroid, dummies on the tail
set strips {tail tail}
set gates {tie}
foreach d [abba foldn foldp 3] {
    set g [expr {$d eq "foldn" ? "inp" : "inn"}]
    lappend strips $d tail
    lappend gates $g $g
}
lappend strips tail
lappend gates tie
dev n2 min nfet 5 0.5 [expr {-[width 0.5 26] / 2}] $strips $gates

# nbias mirror: sinks and cascode bias
set drains [concat {nbias} [abba sinkn sinkp 3] {pcas}]
lassign [mirror $drains nbias vss] strips gates
dev n3 msink nfet 4 1 [expr {-[width 1 30] / 2}] $strips $gates

# tails: buffer, cmfb, input pair
set drains [concat {buftail buftail buftail buftail cmtail cmtail} \
    [lrepeat 16 tail] {cmtail cmtail buftail buftail buftail buftail}]
lassign [mirror $drains nbias vss] strips gates
for {set i 1} {$i <= 8} {incr i} {lset gates $i bufgate}
for {set i 49} {$i <= 56} {incr i} {lset gates $i bufgate}
dev n4 mtails nfet 4 1 [expr {-[width 1 58] / 2}] $strips $gates

# rows
# SIDE is where the gate contacts face, and the strips run the other way to
# the rail. The net lists give the track order from the device outwards.
proc row {name side rail strips gates} {
    global rowside rowrail rowstrips rowgates
    set rowside($name) $side
    set rowrail($name) $rail
    set rowstrips($name) $strips
    set rowgates($name) $gates
}
row p0 down vdd {} {ib}
row p1 up vdd {foldn foldp vref ib ncas nbias} {ib}
row p2 down vdd {foldn foldp outn outp cmd pcm bufd pre pcas rstb nbias bufgate} \
    {pcas pcm cmd bufd rst rstb}
row n1 up vss {outn outp sinkn sinkp cmd pcm cmtail bufd pre buftail ncas rstb nbias bufgate} \
    {ncas cms vref pre rst rstb}
row n2 down vss {tail foldn foldp} {inp inn}
row n3 up vss {sinkn sinkp pcas nbias} {nbias}
row n4 down vss {tail cmtail buftail} {nbias bufgate}

# net columns on metal3
array set column {
    foldn -10.9 foldp 10.9 outn -2.0 outp 2.0
    sinkn -13.2 sinkp 13.2 tail {-12.2 12.2}
    cmd -15.2 pcm -9.6 cmtail -14.6
    bufd 16.6 pre 17.8 buftail 19.0
    pcas 20.2 ncas -34.8 vref -39.4 ib 36.8 nbias 35.6
    rst 26.6 rstb 25.4 bufgate 27.8
}

# vss track levels around the input gate tracks
set shields(n2) {0 2 4}

# contacts of every device
proc stripx {d k} {
    return [expr {[dict get $d x] + 0.145 + $k * ([dict get $d l] + 0.29)}]
}

proc gatex {d k} {
    set l [expr {double([dict get $d l])}]
    return [expr {[dict get $d x] + 0.29 + $k * ($l + 0.29) + $l / 2}]
}

proc padhalf {d} {
    set l [expr {double([dict get $d l])}]
    return [expr {$l < 0.5 ? 0.145 : $l / 2 - 0.02}]
}

# gate segments: runs of fingers on one net, as {net first last}
proc segments {d} {
    set out {}
    set gates [dict get $d gates]
    set start 0
    for {set k 1} {$k <= [llength $gates]} {incr k} {
        if {$k == [llength $gates] || [lindex $gates $k] ne [lindex $gates $start]
                || [lindex $gates $k] eq "tie"} {
            lappend out [list [lindex $gates $start] $start [expr {$k - 1}]]
            set start $k
        }
    }
    return $out
}

proc columns {net} {
    global column
    if {[info exists column($net)]} {return $column($net)}
    return {}
}

# gate via: next to the net's column when the bar reaches it, else mid-bar
proc segvia {d seg} {
    lassign $seg net first last
    set x1 [expr {[gatex $d $first] - [padhalf $d] + 0.16}]
    set x2 [expr {[gatex $d $last] + [padhalf $d] - 0.16}]
    set x [expr {($x1 + $x2) / 2}]
    foreach c [columns $net] {
        if {$c > $x1 - 2.0 && $c < $x2 + 2.0} {
            foreach t [list [expr {$c - 0.6}] [expr {$c + 0.6}] $x1 $x2] {
                set t [clamp $t $x1 $x2]
                if {abs($t - $c) >= 0.5} {set x $t; break}
            }
        }
    }
    return $x
}

# vias to the tracks, as x lists under via(ROW,strip|gate,NET)
foreach d $devices {
    set r [dict get $d row]
    set k 0
    foreach net [dict get $d strips] {
        if {$net ne $rowrail($r)} {lappend via($r,strip,$net) [stripx $d $k]}
        incr k
    }
    foreach seg [segments $d] {
        set net [lindex $seg 0]
        if {$net ne "tie"} {lappend via($r,gate,$net) [segvia $d $seg]}
    }
}

# track levels, first free level in the row's order
foreach r [array names rowside] {
    foreach side {strip gate} nets [list $rowstrips($r) $rowgates($r)] {
        set taken {}
        set nlevels 0
        foreach net $nets {
            if {![info exists via($r,$side,$net)]} {error "$r $side: no contact on $net"}
            set xs [concat $via($r,$side,$net) [columns $net]]
            set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.5}]
            set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.5}]
            if {$x2 - $x1 < 2.0} {set x2 [expr {$x1 + 2.0}]}
            set span($r,$side,$net) [list $x1 $x2]
            if {[info exists shields($r)] && $side eq "gate"} {
                set n [expr {2 * [lsearch $nets $net] + 1}]
            } else {
                set n 0
                while {1} {
                    set free 1
                    foreach t $taken {
                        lassign $t l a b
                        if {$l == $n && $x1 < $b + 0.5 && $x2 > $a - 0.5} {set free 0}
                    }
                    if {$free} break
                    incr n
                }
            }
            lappend taken [list $n $x1 $x2]
            set level($r,$side,$net) $n
            set nlevels [expr {max($nlevels, $n + 1)}]
        }
        if {[info exists shields($r)] && $side eq "gate"} {set nlevels [expr {2 * [llength $nets] + 1}]}
        set levels($r,$side) $nlevels
    }
}

# a via2 on a via1 of other size breaks the enclosure rules, so columns keep clear of them
foreach net [array names column] {
    foreach c $column($net) {
        foreach key [array names via *,$net] {
            foreach x $via($key) {
                if {abs($x - $c) < 0.5} {error "column $net at $c meets a via at $x ($key)"}
            }
        }
    }
}

# row heights, from the bottom rail up
foreach d $devices {
    set r [dict get $d row]
    set rowtype($r) [dict get $d type]
    if {![info exists rowwidth($r)] || [dict get $d w] > $rowwidth($r)} {set rowwidth($r) [dict get $d w]}
}

proc railat {net bottom} {
    global rail
    set rail($net,[llength [array names rail $net,*]]) $bottom
    return [expr {$bottom + 1.6}]
}

# pads down, strips up to a rail above; returns the rail top
proc rowdown {r bottom} {
    global levels padext rowtype rowwidth diffedge rowrail railc
    set t $rowtype($r)
    set padlow [expr {$bottom + 0.13 + ($levels($r,gate) - 1) * 0.5 + 0.43}]
    set diffedge($r) [expr {$padlow + $padext($t) + $rowwidth($r)}]
    set top [expr {$diffedge($r) + 0.45 + ($levels($r,strip) - 1) * 0.5 + 0.43}]
    if {$levels($r,strip) == 0} {set top [expr {$diffedge($r) + 0.5}]}
    set railc($r) [expr {$top + 0.8}]
    return [railat $rowrail($r) $top]
}

# pads up, strips down to the rail below; returns the top of the gate tracks
proc rowup {r railtop} {
    global levels padext rowtype rowwidth diffedge railc
    set t $rowtype($r)
    set railc($r) [expr {$railtop - 0.8}]
    set diffedge($r) [expr {$railtop + 0.43 + ($levels($r,strip) - 1) * 0.5 + 0.45}]
    set padhigh [expr {$diffedge($r) + $rowwidth($r) + $padext($t)}]
    return [expr {$padhigh + 0.43 + ($levels($r,gate) - 1) * 0.5 + 0.13}]
}

proc tracky {r side net} {
    global rowside diffedge level padext rowtype rowwidth
    set n $level($r,$side,$net)
    set s [expr {$rowside($r) eq "up" ? 1 : -1}]
    if {$side eq "strip"} {
        return [expr {$diffedge($r) - $s * (0.45 + $n * 0.5)}]
    }
    set pad [expr {$diffedge($r) + $s * ($rowwidth($r) + $padext($rowtype($r)))}]
    return [expr {$pad + $s * (0.43 + $n * 0.5)}]
}

set y [railat vss 0.0]
set y [rowdown n4 [expr {$y + 0.5}]]
set raild [expr {$y - 0.8}]
set y [rowup n3 $y]
set n2bottom [expr {$y + 0.5}]
set y [rowdown n2 $n2bottom]
set y [rowup n1 $y]
set wellbottom [expr {$y + 0.3}]
set y [rowdown p2 [expr {$y + 0.6}]]
set y [rowup p1 $y]
set y [rowdown p0 [expr {$y + 0.5}]]
set top $y

# devices
foreach d $devices {
    set r [dict get $d row]
    set t [dict get $d type]
    set w [dict get $d w]
    set l [expr {double([dict get $d l])}]
    set nf [llength [dict get $d gates]]
    set x [dict get $d x]
    if {$rowside($r) eq "up"} {
        set y0 $diffedge($r)
        set stripedge $y0
        set pad [list [expr {$y0 + $w + $padin($t)}] [expr {$y0 + $w + $padext($t)}]]
        set padedge [expr {$y0 + $w}]
        set options {topc 1 botc 0}
        set dy [expr {$t eq "nfet" ? 0.13 : 0.31}]
    } else {
        set y0 [expr {$diffedge($r) - $w}]
        set stripedge $diffedge($r)
        set pad [list [expr {$y0 - $padext($t)}] [expr {$y0 - $padin($t)}]]
        set padedge $y0
        set options {topc 0 botc 1}
        set dy [expr {$t eq "nfet" ? 0.44 : 0.5}]
    }
    set dx [expr {$t eq "pfet" ? 0.18 : 0.0}]
    box [um [expr {$x - $dx}]] [um [expr {$y0 - $dy}]] [um [expr {$x - $dx}]] [um [expr {$y0 - $dy}]]
    magic::gencell sky130::sky130_fd_pr__${t}_01v8 [dict get $d name] \
        w $w l $l nf $nf guard 0 {*}$options

    set k 0
    foreach net [dict get $d strips] {
        set sx [stripx $d $k]
        if {$net eq $rowrail($r)} {
            set ty $railc($r)
            rect metal1 [expr {$sx - 0.115}] $stripedge [expr {$sx + 0.115}] $ty
        } else {
            set ty [tracky $r strip $net]
            rect metal1 [expr {$sx - 0.115}] $stripedge [expr {$sx + 0.115}] $ty
            via1 $sx $ty
        }
        incr k
    }

    set ph [padhalf $d]
    foreach seg [segments $d] {
        lassign $seg net first last
        if {$net eq "tie"} {
            set sx [stripx $d [expr {$first == 0 ? 0 : $nf}]]
            set gx [gatex $d $first]
            rect metal1 [expr {min($sx - 0.115, $gx - $ph)}] [lindex $pad 0] \
                [expr {max($sx + 0.115, $gx + $ph)}] [lindex $pad 1]
            rect metal1 [expr {$sx - 0.115}] $padedge [expr {$sx + 0.115}] [lindex $pad [expr {$rowside($r) eq "up" ? 1 : 0}]]
            continue
        }
        rect metal1 [expr {[gatex $d $first] - $ph}] [lindex $pad 0] [expr {[gatex $d $last] + $ph}] [lindex $pad 1]
        set vx [segvia $d $seg]
        set ty [tracky $r gate $net]
        rect metal1 [expr {$vx - 0.13}] [lindex $pad 0] [expr {$vx + 0.13}] $ty
        via1 $vx $ty
    }
}

# tracks on metal2
foreach key [array names span] {
    lassign [split $key ,] r side net
    lassign $span($key) x1 x2
    set ty [tracky $r $side $net]
    rect metal2 [expr {$x1 + 0.3}] [expr {$ty - 0.13}] [expr {$x2 - 0.3}] [expr {$ty + 0.13}]
    lappend trackys($net) $ty
}

# columns on metal3
foreach net [array names column] {
    set ys $trackys($net)
    set y1 [expr {[tcl::mathfunc::min {*}$ys] - 0.2}]
    set y2 [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
    foreach x $column($net) {
        rect metal3 [expr {$x - 0.2}] $y1 [expr {$x + 0.2}] $y2
        foreach ty $ys {via2 $x $ty}
    }
    set columnspan($net) [list $y1 $y2]
}

# rails with taps, straps at both ends
foreach key [array names rail] {
    lassign [split $key ,] net
    set rb $rail($key)
    set c [expr {$rb + 0.8}]
    set x1 [expr {-$edge + 0.5}]
    set x2 [expr {$edge - 0.5}]
    set diff [expr {$net eq "vdd" ? "nsd" : "psd"}]
    set cont [expr {$net eq "vdd" ? "nsc" : "psc"}]
    rect metal1 -$edge $rb $edge [expr {$rb + 1.6}]
    rect $diff $x1 [expr {$c - 0.3}] $x2 [expr {$c + 0.3}]
    rect locali $x1 [expr {$c - 0.25}] $x2 [expr {$c + 0.25}]
    rect $cont [expr {$x1 + 0.2}] [expr {$c - 0.085}] [expr {$x2 - 0.2}] [expr {$c + 0.085}]
    rect viali [expr {$x1 + 0.2}] [expr {$c - 0.085}] [expr {$x2 - 0.2}] [expr {$c + 0.085}]
    lappend railys($net) $rb
}
foreach net {vdd vss} {
    set y1 [tcl::mathfunc::min {*}$railys($net)]
    set y2 [expr {[tcl::mathfunc::max {*}$railys($net)] + 1.6}]
    rect metal1 -$edge $y1 [expr {-$edge + 1.0}] $y2
    rect metal1 [expr {$edge - 1.0}] $y1 $edge $y2
}
rect nwell [expr {-$edge - 0.5}] $wellbottom [expr {$edge + 0.5}] [expr {$top + 0.3}]

# shields: vss tracks beside the gate tracks and a metal4 plate over them
foreach r [array names shields] {
    set s [expr {$rowside($r) eq "up" ? 1 : -1}]
    set pad [expr {$diffedge($r) + $s * ($rowwidth($r) + $padext($rowtype($r)))}]
    set ys {}
    foreach n $shields($r) {
        set ty [expr {$pad + $s * (0.43 + $n * 0.5)}]
        lappend ys $ty
        rect metal2 [expr {-$edge + 0.3}] [expr {$ty - 0.13}] [expr {$edge - 0.3}] [expr {$ty + 0.13}]
        via1 [expr {-$edge + 0.5}] $ty
        via1 [expr {$edge - 0.5}] $ty
    }
    set y1 [tcl::mathfunc::min {*}$ys]
    set y2 [tcl::mathfunc::max {*}$ys]
    set half [expr {[lindex $column(tail) 1] - 0.8}]
    foreach x [list -$half $half] {
        rect metal3 [expr {$x - 0.22}] [expr {$y1 - 0.2}] [expr {$x + 0.22}] [expr {$y2 + 0.2}]
        via2 $x $y1
        via2 $x $y2
        square metal4 $x [expr {($y1 + $y2) / 2}] 0.22
        square via3 $x [expr {($y1 + $y2) / 2}] 0.16
    }
    rect metal4 [expr {-$half - 0.22}] [expr {$y1 - 0.2}] [expr {$half + 0.22}] [expr {$y2 + 0.2}]
}

# common-mode reference
# cref lies over the left of the nbias and tail rows, where no column runs,
# and rref in the free left end of the input pair row.
set capleft -38.0
set capbottom 2.0
box [um $capleft] [um $capbottom] [um $capleft] [um $capbottom]
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 cref w 20 l 20
set resleft -35.0
set resbottom [expr {$n2bottom + 0.5}]
box [um $resleft] [um $resbottom] [um $resleft] [um $resbottom]
# Magic extracts the snake shorter than the sum of its segments, so each
# segment is drawn longer to give the schematic's 180 um.
magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 rref l 7.55 nx 24 snake 1 guard 0
set resright [expr {$resleft + 24 * 0.83 - 0.48}]

# rref ends: vref on a track to its column, vss down to the lowest shield track
set shieldy [expr {$n2bottom + 0.13}]
set fromy [expr {$shieldy + 0.5}]
foreach x [list [expr {$resleft + 0.175}] [expr {$resright - 0.175}]] ty [list $fromy $shieldy] {
    rect metal1 [expr {$x - 0.175}] [expr {$resbottom + 0.2}] [expr {$x + 0.175}] [expr {$resbottom + 1.96}]
    rect viali [expr {$x - 0.085}] [expr {$resbottom + 0.3}] [expr {$x + 0.085}] [expr {$resbottom + 1.86}]
    rect metal1 [expr {$x - 0.13}] $ty [expr {$x + 0.13}] [expr {$resbottom + 0.3}]
    via1 $x $ty
}
set colx [lindex $column(vref) 0]
rect metal2 [expr {$colx - 0.2}] [expr {$fromy - 0.13}] [expr {$resleft + 0.375}] [expr {$fromy + 0.13}]
rect metal3 [expr {$colx - 0.2}] [expr {$capbottom + 10.0}] [expr {$colx + 0.2}] [lindex $columnspan(vref) 0]
via2 $colx $fromy

# cref top plate to the vref column on metal4
set ty [expr {$capbottom + 10.2}]
rect metal4 [expr {$colx - 0.3}] [expr {$ty - 0.5}] [expr {$capleft + 1.0}] [expr {$ty + 0.5}]
square metal3 $colx $ty 0.22
square via3 $colx $ty 0.16

# cref bottom plate to the vss rail under its contact strip
set x [expr {$capleft + 20.8}]
via1 $x [expr {$raild - 0.3}]
via2 $x [expr {$raild + 0.3}]
rect metal2 [expr {$x - 0.16}] [expr {$raild - 0.46}] [expr {$x + 0.16}] [expr {$raild + 0.5}]

# ports
proc pin {name layer x y} {
    box [um [expr {$x - 0.05}]] [um [expr {$y - 0.05}]] [um [expr {$x + 0.05}]] [um [expr {$y + 0.05}]]
    label $name c $layer
    port make
}
pin vdd metal1 0 [expr {$top - 0.8}]
pin vss metal1 0 0.8
foreach net {ib outp outn pre rst} {
    lassign $columnspan($net) y1 y2
    pin $net metal3 [lindex $column($net) 0] [expr {($y1 + $y2) / 2}]
}
foreach {net r} {cms n1 inp n2 inn n2} {
    lassign $span($r,gate,$net) x1 x2
    pin $net metal2 [expr {($x1 + $x2) / 2}] [tracky $r gate $net]
}

gds write build/gds/noise_amp_core.gds
