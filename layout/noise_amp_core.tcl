drc off
load noise_amp_core -force
units microns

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

# narrow pad for strips 0.44 um apart
proc via1n {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    square via1 $x $y 0.13
}

proc via2 {x y} {
    square metal2 $x $y 0.2
    square metal3 $x $y 0.2
    square via2 $x $y 0.14
}

# the metal3 pad alone is under the minimum area, so it is drawn taller
proc via3 {x y} {
    rect metal3 [expr {$x - 0.22}] [expr {$y - 0.35}] [expr {$x + 0.22}] [expr {$y + 0.35}]
    square metal4 $x $y 0.22
    square via3 $x $y 0.16
}

proc stack {x y} {
    via1 $x $y
    via2 $x $y
    via3 $x $y
}

proc clamp {v lo hi} {return [expr {$v < $lo ? $lo : ($v > $hi ? $hi : $v)}]}

# the generators place a cell by its corner, so recentre it on (x, y)
proc place {name device x y args} {
    set flip [expr {[lindex $args 0] eq "flip"}]
    if {$flip} {set args [lrange $args 1 end]}
    box 0 0 0 0
    magic::gencell sky130::$device $name {*}$args
    select cell $name
    if {$flip} {sideways}
    lassign [box values] x1 y1 x2 y2
    set dx [expr {$x - ($x1 + $x2) / 2.0}]
    set dy [expr {$y - ($y1 + $y2) / 2.0}]
    if {$dx != 0} {move e [um $dx]}
    if {$dy != 0} {move n [um $dy]}
    select clear
}

# pad offsets from the diffusion edge, as the generator draws them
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
    global devices used
    if {[info exists used($name)]} {
        incr used($name)
        set name $name$used($name)
    } else {
        set used($name) 1
    }
    if {[llength $strips] != [llength $gates] + 1} {error "$name: strips and gates disagree"}
    lappend devices [dict create row $row name $name type $type w $w l $l x $x strips $strips gates $gates]
}

proc width {l nf} {return [expr {$nf * ($l + 0.29) + 0.29}]}

# two fingers on each drain between shared sources, ENTRIES as {drain gate},
# with a tied dummy finger at each end
proc pairs {entries src} {
    set strips [list $src $src]
    set gates [list tie]
    foreach {d g} $entries {
        lappend strips $d $src
        lappend gates $g $g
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

proc repeat {n args} {
    set out {}
    for {set i 0} {$i < $n} {incr i} {lappend out {*}$args}
    return $out
}

# devices of one type left to right from X, as {name w l strips gates}
proc lay {row type x items} {
    foreach item $items {
        lassign $item name w l strips gates
        dev $row $name $type $w $l $x $strips $gates
        set x [expr {$x + [width $l [llength $gates]] + 0.6}]
    }
    return [expr {$x - 0.6}]
}

proc span {items} {
    set total -0.6
    foreach item $items {
        lassign $item name w l strips gates
        set total [expr {$total + [width $l [llength $gates]] + 0.6}]
    }
    return $total
}

# na1: mos capacitors, precharge tail, reset switches
set items {
    {mnbypass 10 5 {vss vss vss vss vss} {nbf nbf nbf nbf}}
    {mncbypass 10 2 {vss vss vss} {ncas ncas}}
    {mibypass 10 2 {vss vss vss} {icas icas}}
    {mrefbypass 10 2 {vss vss vss} {vref vref}}
}
lassign [pairs [repeat 20 buftail bufgate] vss] strips gates
lappend items [list mbuftail 4 1 $strips $gates]
lappend items {mncdiode 0.5 2 {vss ncas} {ncas}}
lappend items {mnfast 1 0.15 {nbias nbf} {rst}}
lappend items {mpckick 1 0.15 {vss pcas} {kickon}}
lappend items {mbufonn 1 0.15 {nbf bufgate} {rst}}
lappend items {mbufoff 0.5 0.15 {vss bufgate} {rstb}}
lappend items {mbufinvn 0.5 0.15 {vss rstb} {rst}}
set x [lay na1 nfet [expr {-[span $items] / 2}] $items]

# kick inverter and compensation nand
lay na1 nfet [expr {$x + 0.6}] {
    {mkickinvn 0.5 0.15 {vss kickon} {kickgate}}
    {mkickdown 0.42 15 {vss kickgate} {rst}}
    {mcompgatern 1 0.15 {vss complow} {rstb}}
    {mcompgatemn 1 0.15 {complow compoff} {mute}}
}

# na2: sinks of the first stage, tail, output-stage and cascode bias sinks.
# The sinks sit at the centre of the row.
set entries [concat {nbias nbias} [repeat 2 pload nbf] [repeat 6 tail nbf] \
    {sinkn nbf sinkp nbf sinkp nbf sinkn nbf sinkn nbf sinkp nbf} \
    [repeat 6 tail nbf] [repeat 2 pload nbf] {nbias nbias pcas nbf}]
lassign [pairs $entries vss] strips gates
set x [expr {-(0.145 + 25 * 1.29)}]
set sinkend [lay na2 nfet $x [list [list msinks 4 1 $strips $gates]]]
lay na2 nfet [expr {$x - 0.6 - [width 1 10]}] [list [list mcmtail 4 1 \
    [concat vss vss [repeat 4 cmtail vss] cmtail] [concat tie [repeat 9 nbf]]]]

# start-up detector and kick
lay na2 nfet [expr {$sinkend + 0.6}] {
    {mstartdet 2 1 {vss starton} {nbias}}
    {mpcstart 1 0.15 {pcas vss} {starton}}
    {mnkick 2 1 {nbias vdd} {kickon}}
    {mkick 1 1 {vss ib} {kickon}}
}

# nb1: input pair in common centroid, common-mode pair, precharge buffer pair
set entries {}
foreach d [abba drainn drainp 3] {lappend entries $d [expr {$d eq "drainn" ? "inp" : "inn"}]}
lassign [pairs $entries tail] strips gates
set x [expr {-[width 0.5 26] / 2}]
lay nb1 nfet $x [list [list min 5 0.5 $strips $gates]]
lay nb1 nfet [expr {$x - 1.5 - [width 1 1] * 2 - 0.6}] {
    {mcmref 3 1 {cmd cmsrcr} {vref}}
    {mcmsense 3 1 {cmsrcs pcm} {cms}}
}
set entries {}
foreach d [abba bufd pre 2] {lappend entries $d [expr {$d eq "bufd" ? "cms" : "pre"}]}
lassign [pairs $entries buftail] strips gates
lay nb1 nfet [expr {-$x + 1.5}] [list [list mbufpair 2 0.5 $strips $gates]]

# nb2: input cascodes at the centre, sink cascodes left, output drivers right
set items {}
foreach s {n p p n} {
    lappend items [list mincas$s 4 0.5 [concat [repeat 3 drain$s fold$s] drain$s] [repeat 6 icas]]
}
set x [expr {-[span $items] / 2}]
set right [lay nb2 nfet $x $items]
set items [list {mncasdl 4 0.5 {vss vss vss} {tie tie}}]
foreach s {n p p n} {
    lappend items [list mncas$s 4 0.5 [list sink$s first$s sink$s] {ncas ncas}]
}
lay nb2 nfet [expr {$x - 0.6 - [span $items]}] $items
set items {}
foreach s {n p p n} o {p n n p} {
    lappend items [list mdrv$s 5 0.5 [list vss out$s vss] [list first$o first$o]]
}
lappend items {mdrvdr 5 0.5 {vss vss vss} {tie tie}}
lay nb2 nfet [expr {$right + 0.6}] $items

# pa1: pmos cascodes at the centre, trims on both sides, cmfb loads and
# copy cascodes left, precharge buffer loads and reset logic right
set items {}
foreach s {n p p n n p p n} {
    lappend items [list mpcas$s 4 0.5 [list fold$s first$s fold$s first$s fold$s] [repeat 4 pcas]]
}
set x [expr {-[span $items] / 2}]
set right [lay pa1 pfet $x $items]
set items {
    {mrefcas 4 0.5 {refcopyd icas refcopyd} {pcas pcas}}
    {mcopycas 4 0.5 {nccopyd ncas nccopyd} {pcas pcas}}
    {mncopycas 4 0.5 {ncopyd nbias ncopyd nbias ncopyd} {pcas pcas pcas pcas}}
    {mcmloads 4 0.5 {vdd vdd cmd vdd pcm vdd vdd} {tie cmd cmd pcm pcm tie}}
}
lappend items [list mtrimleft 4 0.5 {vdd vdd foldn vdd foldp vdd foldn vdd foldp vdd foldn} \
    [concat tie [repeat 9 pcm]]]
lay pa1 pfet [expr {$x - 0.6 - [span $items]}] $items
set items [list [list mtrimright 4 0.5 {foldp vdd foldn vdd foldp vdd foldn vdd foldp vdd vdd} \
    [concat [repeat 9 pcm] tie]]]
set entries {}
foreach d [abba bufd pre 3] {lappend entries $d bufd}
lassign [pairs $entries vdd] strips gates
lappend items [list mbufloads 4 0.5 $strips $gates]
lappend items {mpcdiode 2 2 {vdd pcas} {pcas}}
lappend items {mbufinvp 0.42 8 {vdd rstb} {rst}}
lappend items {mbufonp 1 0.15 {nbf bufgate} {rstb}}
lappend items {mkickinvp 1 0.15 {vdd kickon} {kickgate}}
lappend items {mcompgatem 1 0.15 {vdd compoff} {mute}}
lappend items {mcompgater 1 0.15 {compoff vdd} {rstb}}
lay pa1 pfet [expr {$right + 0.6}] $items

# pa2: pmos bias copies and output-stage loads, the loads interleaved at the centre
# the reference copies sit at the left end next to their column, since icas
# and nccopyd pick up the supply along a track over the n-well
set entries [concat [repeat 4 ib ib] [repeat 4 refcopyd pbias] [repeat 4 nccopyd pbias] \
    [repeat 2 pload pload]]
foreach d [abba outn outp 4] {lappend entries $d pload}
lappend entries {*}[concat [repeat 2 pload pload] [repeat 8 ncopyd pbias]]
lassign [pairs $entries vdd] strips gates
set x [lay pa2 pfet [expr {-[width 1 82] / 2}] [list [list mtop 4 1 $strips $gates]]]

# kick detector and start-up reference
lay pa2 pfet [expr {$x + 0.6}] [list \
    [list mkickdet 4 1 [concat vdd [repeat 8 kickgate vdd]] [repeat 16 ib]] \
    {mstartref 4 1 {vdd starton} {pbias}}]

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
row na1 down vss {buftail bufgate rstb nbf nbias pcas ncas kickon kickgate complow compoff} \
    {nbf ncas icas vref bufgate rstb rst kickon kickgate mute}
row na2 up vss {tail sinkn sinkp pload nbias pcas cmtail starton vdd ib} {nbf nbias starton kickon}
row nb1 down vss {tail drainn drainp buftail bufd pre cmd cmsrcr cmsrcs pcm} \
    {inp inn cms pre vref}
row nb2 up vss {drainn drainp foldn foldp sinkn sinkp firstn firstp outn outp} \
    {icas ncas firstn firstp}
row pa1 down vdd {foldn foldp firstn firstp pcm cmd ncopyd nbias nccopyd ncas bufd pre pcas \
    rstb bufgate nbf refcopyd icas kickon compoff} {pcas pcm cmd bufd rstb rst kickgate mute}
row pa2 up vdd {outn outp pload refcopyd nccopyd ncopyd ib kickgate starton} {pload pbias ib}
set roworder {na1 na2 nb1 nb2 pa1 pa2}

# the input gate tracks lie between vss shields
set shielded(nb1) {inp 1 inn 3}
set shieldlevels(nb1) {0 2 4}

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
proc findvias {} {
    global devices rowrail via
    array unset via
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
}
findvias

# column plan
# Every net on more than one track gets a metal3 column. Columns are kept
# apart by row span, since the track heights follow from the columns.
set edge 55.0
set rightedge 78.5
set shieldx 12.4
set index 0
foreach r $roworder {set rowindex($r) $index; incr index}
set rowindex(caps) $index
foreach key [array names via] {
    lassign [split $key ,] r side net
    lappend nettracks($net) $key
    lappend netrows($net) $rowindex($r)
    lappend netvias($net) {*}$via($key)
}

# links to the blocks beside and above the rows, by row
foreach {net r} {
    firstn pa1 firstp pa1 outn nb2 outp nb2
    ib caps pbias caps pcas caps rst caps rstb caps compoff pa2 vdd pa1
    nbias na1 nbf na1 icas na1 vref na1 cmsrcr nb1 cmsrcs nb1 cmtail nb1
} {
    lappend netrows($net) $rowindex($r)
    lappend nettracks($net) link
}

# preferred places, the differential ones as mirrored pairs
array set prefer {
    tail 0.8 drainn -4.0 foldn -6.0 firstn -8.0 sinkn -10.0 outn -2.5
    ib -50.0 pbias -45.0 pcas 5.0 nbias -38.0 nbf -42.0 icas -33.0 vref -30.0
    cmtail -47.0 cmsrcr -25.0 cmsrcs -23.0 pcm -20.0 cmd -22.0
}
set mirrored {drainn drainp foldn foldp firstn firstp sinkn sinkp outn outp}

proc rowspan {net} {
    global netrows
    return [list [tcl::mathfunc::min {*}$netrows($net)] [tcl::mathfunc::max {*}$netrows($net)]]
}

# reserved: the shield drops in na2 and nb1
set taken [list [list -$shieldx 1 2] [list $shieldx 1 2]]

# columns that cross the shielded input tracks pick up supply there, so
# only the tail and sink columns may run over them
proc crosses {net} {
    global netrows via
    lassign [rowspan $net] a b
    if {$a <= 1 && $b >= 2} {return 1}
    return [expr {[info exists via(nb1,gate,$net)] && ($b >= 3 || [info exists via(nb1,strip,$net)])}]
}

proc fits {net x} {
    global taken netvias edge rightedge shieldx
    if {$x < -$edge + 1.5 || $x > $rightedge - 1.5} {return 0}
    if {abs($x) < $shieldx + 0.9 && [lsearch {tail sinkn sinkp} $net] < 0 && [crosses $net]} {return 0}
    foreach v $netvias($net) {
        if {abs($x - $v) < 0.55} {return 0}
    }
    lassign [rowspan $net] a b
    foreach t $taken {
        lassign $t c ta tb
        if {$a <= $tb && $b >= $ta && abs($x - $c) < 1.0} {return 0}
    }
    return 1
}

proc search {net x0 {other ""}} {
    for {set k 0} {$k < 4000} {incr k} {
        set d [expr {($k % 2 ? -1 : 1) * (($k + 1) / 2) * 0.05}]
        set x [expr {$x0 + $d}]
        if {$other eq ""} {
            if {[fits $net $x]} {return $x}
        } elseif {$x < 0 && [fits $net $x] && [fits $other [expr {-$x}]]} {
            return $x
        }
    }
    error "no column for $net"
}

proc claim {net x} {
    global taken column
    lassign [rowspan $net] a b
    lappend taken [list $x $a $b]
    lappend column($net) $x
}

array unset column
foreach {n p} $mirrored {
    set x [search $n $prefer($n) $p]
    claim $n $x
    claim $p [expr {-$x}]
}
set others {}
foreach net [lsort [array names nettracks]] {
    if {[lsearch $mirrored $net] >= 0} continue
    if {[llength $nettracks($net)] < 2} continue
    lappend others $net
}
foreach net $others {
    if {[info exists prefer($net)]} {
        set x0 $prefer($net)
    } else {
        set xs $netvias($net)
        set x0 [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2}]
    }
    claim $net [search $net $x0]
}

# nbf also rises at the right end, so that its pmos switch keeps a short
# track over the n-well on vdd
claim nbf [search nbf 50.0]

# ib rises again at the right for the kick, and each ib track joins only the nearer column
claim ib [search ib 45.0]
set nearest {ib}

proc trackcolumns {net xs} {
    global nearest
    set cs [columns $net]
    if {[lsearch $nearest $net] < 0} {return $cs}
    set lo [expr {[tcl::mathfunc::min {*}$xs] - 12.0}]
    set hi [expr {[tcl::mathfunc::max {*}$xs] + 12.0}]
    set out {}
    foreach c $cs {if {$c > $lo && $c < $hi} {lappend out $c}}
    if {$out eq {}} {
        set mid [expr {($lo + $hi) / 2}]
        set best [lindex $cs 0]
        foreach c $cs {if {abs($c - $mid) < abs($best - $mid)} {set best $c}}
        set out [list $best]
    }
    return $out
}

# gate vias move next to the columns
findvias

# track levels, first free level in the row's order
foreach r [array names rowside] {
    foreach side {strip gate} nets [list $rowstrips($r) $rowgates($r)] {
        set taken {}
        set nlevels 0
        set start 0
        if {$side eq "gate" && [info exists shielded($r)]} {
            set start [expr {[lindex $shieldlevels($r) end] + 1}]
        }
        foreach net $nets {
            if {![info exists via($r,$side,$net)]} {error "$r $side: no contact on $net"}
            set xs [concat $via($r,$side,$net) [trackcolumns $net $via($r,$side,$net)]]
            set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.5}]
            set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.5}]
            if {$x2 - $x1 < 2.0} {set x2 [expr {$x1 + 2.0}]}
            set span($r,$side,$net) [list $x1 $x2]
            if {$side eq "gate" && [info exists shielded($r)] && [dict exists $shielded($r) $net]} {
                set n [dict get $shielded($r) $net]
            } else {
                set n $start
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
    global level
    return [levely $r $side $level($r,$side,$net)]
}

proc levely {r side n} {
    global rowside diffedge padext rowtype rowwidth
    set s [expr {$rowside($r) eq "up" ? 1 : -1}]
    if {$side eq "strip"} {
        return [expr {$diffedge($r) - $s * (0.45 + $n * 0.5)}]
    }
    set pad [expr {$diffedge($r) + $s * ($rowwidth($r) + $padext($rowtype($r)))}]
    return [expr {$pad + $s * (0.43 + $n * 0.5)}]
}

set y [railat vss 0.0]
set y [rowdown na1 [expr {$y + 0.5}]]
set y [rowup na2 $y]
set y [rowdown nb1 [expr {$y + 0.5}]]
set y [rowup nb2 $y]
set wellbottom [expr {$y + 0.3}]
set y [rowdown pa1 [expr {$y + 0.6}]]
set y [rowup pa2 $y]
set pa2top $y
set capbottom [expr {$y + 4.0}]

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
        w [expr {double($w)}] l $l nf $nf guard 0 {*}$options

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
    lappend trackys($net) [list $ty $x1 $x2]
}

# columns on metal3, each reaching the tracks that span it and the links of its net
proc drawcolumns {} {
    global column trackys linkys columnspan
    foreach net [array names column] {
        foreach x $column($net) {
            set ys {}
            set vias {}
            if {[info exists trackys($net)]} {
                foreach t $trackys($net) {
                    lassign $t ty x1 x2
                    if {$x > $x1 && $x < $x2} {lappend ys $ty; lappend vias $ty}
                }
            }
            if {[info exists linkys($net)]} {
                foreach t $linkys($net) {
                    lassign $t ly c
                    if {abs($c - $x) < 0.01} {lappend ys $ly}
                }
            }
            if {$ys eq {}} {error "column $net at $x reaches nothing"}
            set y1 [expr {[tcl::mathfunc::min {*}$ys] - 0.2}]
            set y2 [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
            rect metal3 [expr {$x - 0.2}] $y1 [expr {$x + 0.2}] $y2
            foreach ty $vias {via2 $x $ty}
            if {![info exists columnspan($net)]} {set columnspan($net) [list $y1 $y2]}
        }
    }
}

# rails with taps. vdd stops short of the right edge, where the vss strap rises to
# the filter switch's tap
proc drawrails {} {
    global rail edge rightedge railleft strapto
    foreach key [array names rail] {
        lassign [split $key ,] net
        set rb $rail($key)
        set c [expr {$rb + 0.8}]
        set x1 [expr {-$edge + 0.5}]
        set xr [expr {$net eq "vdd" ? $rightedge - 1.6 : $rightedge}]
        set x2 [expr {$xr - 0.5}]
        set diff [expr {$net eq "vdd" ? "nsd" : "psd"}]
        set cont [expr {$net eq "vdd" ? "nsc" : "psc"}]
        if {[info exists railleft($key)]} {set x1 [expr {$railleft($key) + 0.5}]}
        rect metal1 [expr {$x1 - 0.5}] $rb $xr [expr {$rb + 1.6}]
        rect $diff $x1 [expr {$c - 0.3}] $x2 [expr {$c + 0.3}]
        rect locali $x1 [expr {$c - 0.25}] $x2 [expr {$c + 0.25}]
        rect $cont [expr {$x1 + 0.2}] [expr {$c - 0.085}] [expr {$x2 - 0.2}] [expr {$c + 0.085}]
        rect viali [expr {$x1 + 0.2}] [expr {$c - 0.085}] [expr {$x2 - 0.2}] [expr {$c + 0.085}]
        lappend railys($net) $rb
    }
    foreach net {vdd vss} {
        set y1 [tcl::mathfunc::min {*}$railys($net)]
        set y2 [expr {[tcl::mathfunc::max {*}$railys($net)] + 1.6}]
        if {$net eq "vdd"} {set y2 $strapto(vdd)}
        rect metal1 -$edge $y1 [expr {-$edge + 1.0}] $y2
    }
    rect metal1 [expr {$rightedge - 1.0}] [tcl::mathfunc::min {*}$railys(vss)] $rightedge $strapto(vss)
}

# resistor banks
# Segments are spaced by the generator; a spot is the via place on a head.
proc bank {name w l nx x y} {
    global banks
    place $name sky130_fd_pr__res_high_po_0p35 $x $y w $w wmax $w l $l nx $nx guard 0
    set pitch [expr {$w + 0.48}]
    set h [expr {$l + 4.16}]
    set banks($name) [list [expr {$x - ($nx * $pitch - 0.48) / 2 + $w / 2}] $pitch \
        [expr {$y - $h / 2 + 1.0}] [expr {$y + $h / 2 - 1.0}] $w [expr {$y - $h / 2}] [expr {$y + $h / 2}]]
}

proc spot {name k end} {
    lassign $::banks($name) x0 pitch bottom top
    return [list [expr {$x0 + $k * $pitch}] [expr {$end eq "top" ? $top : $bottom}]]
}

# neighbours joined on metal1, others on metal2 over the heads between
proc link {name k1 k2 end} {
    lassign [spot $name $k1 $end] x1 y
    lassign [spot $name $k2 $end] x2 y
    if {abs($k1 - $k2) == 1} {
        rect metal1 $x1 [expr {$y - 0.16}] $x2 [expr {$y + 0.16}]
    } else {
        via1 $x1 $y
        via1 $x2 $y
        rect metal2 $x1 [expr {$y - 0.16}] $x2 [expr {$y + 0.16}]
    }
}

# series chain through SEGS, whose first head at END is a terminal
proc chain {name segs end} {
    set other [expr {$end eq "top" ? "bottom" : "top"}]
    for {set i 1} {$i < [llength $segs]} {incr i} {
        link $name [lindex $segs [expr {$i - 1}]] [lindex $segs $i] [expr {$i % 2 ? $other : $end}]
    }
}

# a dummy segment of a bank, both heads on metal1 down to RAILTOP
proc dummy {name k railtop} {
    lassign $::banks($name) x0 pitch bottom top w lo hi
    set x [expr {$x0 + $k * $pitch}]
    set half [expr {max($w / 2 - 0.05, 0.125)}]
    rect metal1 [expr {$x - $half}] $railtop [expr {$x + $half}] [expr {$hi - 0.03}]
}

# one resistor bent into NX segments, both terminals at the bottom. The
# generator leaves the heads on local interconnect, so metal1 is added.
proc snake {name w l nx x y {flip ""}} {
    global banks
    place $name sky130_fd_pr__res_high_po_0p35 $x $y {*}$flip w $w wmax $w l $l nx $nx snake 1 guard 0
    set pitch [expr {$w + 0.48}]
    set x0 [expr {$x - ($nx * $pitch - 0.48) / 2 + $w / 2}]
    set lo [expr {$y - $l / 2}]
    set banks($name) [list $x0 $pitch [expr {$lo + 1.08}] {} $w $lo [expr {$y + $l / 2}]]
    foreach k [list 0 [expr {$nx - 1}]] {
        set sx [expr {$x0 + $k * $pitch}]
        rect metal1 [expr {$sx - 0.175}] [expr {$lo + 0.2}] [expr {$sx + 0.175}] [expr {$lo + 1.96}]
        rect viali [expr {$sx - 0.085}] [expr {$lo + 0.3}] [expr {$sx + 0.085}] [expr {$lo + 1.86}]
    }
}

# metal4 lanes: from a terminal at (X, Y) to the lane height, then along it to
# the net's column, where a via3 lands
set metal4 {}
proc m4rect {net x1 y1 x2 y2} {
    global metal4
    rect metal4 $x1 $y1 $x2 $y2
    lappend metal4 [list $net [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]]
}

proc lane {net x y ly {c ""}} {
    global column linkys
    if {$c eq ""} {set c [lindex $column($net) 0]}
    m4rect $net [expr {$x - 0.2}] [expr {min($y, $ly) - 0.2}] [expr {$x + 0.2}] [expr {max($y, $ly) + 0.2}]
    m4rect $net [expr {min($x, $c) - 0.2}] [expr {$ly - 0.2}] [expr {max($x, $c) + 0.2}] [expr {$ly + 0.2}]
    lappend linkys($net) [list $ly $c]
    set ::lanevias($net,$ly,$c) $c
}

set axis -84.0
set left -112.0
set r0top 1.6
set r2bottom $rail(vss,2)
set r2top [expr {$rail(vss,2) + 1.6}]
set railleft(vss,0) $left
set railleft(vss,2) $left

# miller pairs: nulling resistors mirrored between dummies, capacitors on both sides
set lo [expr {$r2top + 1.5}]
set y [expr {$lo + 11.43 / 2}]
set bandbottom [expr {$lo + 14.2}]
snake rzeron 1.0 11.43 4 [expr {$axis - 3.02}] $y
snake rzerop 1.0 11.43 4 [expr {$axis + 3.02}] $y flip
foreach name {rzerol rzeror} s {-1 1} {
    set x [expr {$axis + $s * 7.24}]
    bank $name 1.0 7.27 1 $x $y
}
place ccompn sky130_fd_pr__cap_mim_m3_1 [expr {$axis - 14.1}] [expr {$lo + 4.2}] w 8 l 8
place ccompp sky130_fd_pr__cap_mim_m3_1 [expr {$axis + 14.1}] [expr {$lo + 4.2}] flip w 8 l 8

# outer heads to the capacitors, inner heads to the first-stage outputs
lassign [spot rzeron 0 bottom] x yb
foreach s {-1 1} {
    set xh [expr {$axis + $s * abs($x - $axis)}]
    via1 $xh $yb
    via2 $xh $yb
    rect metal3 $xh [expr {$yb - 0.2}] [expr {$axis + $s * 9.17}] [expr {$yb + 0.2}]
}
set ly [expr {$y + 11.43 / 2 + 0.6}]
foreach s {-1 1} net {firstp firstn} dy {0.8 0.0} {
    set x [expr {$axis + $s * 0.8}]
    stack $x $yb
    lane $net $x $yb [expr {$ly + $dy}]
    set firstlane($s) [expr {$ly + $dy}]
}
set capy [expr {$lo + 1.0}]
lane outn [expr {$axis - 14.1}] $capy [expr {$r2top + 0.2}]
lane outp [expr {$axis + 14.83}] $capy [expr {$r2top + 1.0}]

# mute compensation over the miller pairs, mirrored the same way. each switch sits
# outside its capacitor in a well of its own output
set y [expr {$bandbottom + 6.43 / 2}]
snake rnullcn 1.0 6.43 4 [expr {$axis - 3.02}] $y
snake rnullcp 1.0 6.43 4 [expr {$axis + 3.02}] $y flip
foreach name {rnulll rnullr} s {-1 1} {
    bank $name 1.0 2.27 1 [expr {$axis + $s * 7.24}] $y
}
set capc [expr {$bandbottom + 6.2}]
place ccompmuten sky130_fd_pr__cap_mim_m3_1 [expr {$axis - 15.2}] $capc w 12 l 12
place ccompmutep sky130_fd_pr__cap_mim_m3_1 [expr {$axis + 15.2}] $capc flip w 12 l 12
set switchy $capc
set keepy [expr {$bandbottom + 9.0}]
set mutey [expr {$bandbottom + 13.0}]
set compy [expr {$bandbottom + 13.8}]
foreach s {-1 1} side {n p} first {firstp firstn} out {outn outp} {
    set orient [expr {$s < 0 ? "" : "flip"}]

    # dummies and keeper ring on one vss bar
    set x [expr {$axis + $s * 7.24}]
    rect metal1 [expr {$x - 0.45}] $r2top [expr {$x + 0.45}] [expr {$keepy - 0.965}]

    # resistor heads
    set yh [expr {$bandbottom + 1.08}]
    set x [expr {$axis + $s * 0.8}]
    via1 $x $yh
    via2 $x $yh
    rect metal3 [expr {$x - 0.2}] $firstlane($s) [expr {$x + 0.2}] $yh
    via3 $x $firstlane($s)
    set xh [expr {$axis + $s * 5.24}]
    via1 $xh $yh
    via2 $xh $yh
    rect metal3 $xh [expr {$yh - 0.2}] [expr {$axis + $s * 8.27}] [expr {$yh + 0.2}]

    # keeper
    set xk [expr {$axis + $s * 6.0}]
    place mkeep$side sky130_fd_pr__nfet_01v8 $xk $keepy {*}$orient w 0.42 l 0.15 nf 1 guard 1 viagb 100
    rect metal1 $xk [expr {$keepy - 1.195}] [expr {$axis + $s * 7.24}] [expr {$keepy - 0.965}]
    set xi [expr {$xk - $s * 0.22}]
    set xo [expr {$xk + $s * 0.22}]
    via1n $xi $keepy
    rect metal2 [expr {$xi - 0.13}] $yh [expr {$xi + 0.13}] $keepy
    rect metal2 $xh [expr {$yh - 0.16}] $xi [expr {$yh + 0.16}]
    via1n $xo $keepy
    rect metal2 [expr {$xo - 0.13}] $keepy [expr {$xo + 0.13}] $mutey
    rect metal1 [expr {$xk - 0.145}] [expr {$keepy + 0.37}] [expr {$xk + 0.145}] $compy
    rect metal1 [expr {$xk - 0.145}] [expr {$keepy - 0.7}] [expr {$xk + 0.145}] [expr {$keepy - 0.37}]
    via1 $xk $compy

    # switch, outer strips and ring on the output
    set xs [expr {$axis + $s * 25.1}]
    place mcompsw$side sky130_fd_pr__pfet_01v8 $xs $switchy {*}$orient w 4 l 0.15 nf 4 guard 1 viagb 100
    foreach k {0 2 4} {via1 [expr {$xs + $s * ($k - 2) * 0.48}] [expr {$switchy - 1.2}]}
    foreach k {1 3} {via1 [expr {$xs + $s * ($k - 2) * 0.48}] [expr {$switchy + 1.2}]}
    set xw [expr {$xs + $s * 1.3}]
    rect metal2 [expr {$xs - $s * 0.96}] [expr {$switchy - 1.36}] $xw [expr {$switchy - 1.04}]
    rect metal2 [expr {$xs - $s * 0.64}] [expr {$switchy + 1.04}] [expr {$xs + $s * 0.64}] [expr {$switchy + 1.36}]
    via1 $xs [expr {$switchy - 2.83}]
    rect metal2 [expr {$xs - 0.13}] [expr {$switchy - 2.83}] [expr {$xs + 0.13}] [expr {$switchy - 1.2}]

    # switch gates
    set xg [expr {$xs - $s * 1.4}]
    rect metal1 [expr {$xs + $s * 0.385}] [expr {$switchy + 2.205}] [expr {$xg + $s * 0.13}] [expr {$switchy + 2.435}]
    rect metal1 [expr {$xs + $s * 0.865}] [expr {$switchy - 2.435}] [expr {$xg + $s * 0.13}] [expr {$switchy - 2.205}]
    rect metal1 [expr {$xg - 0.13}] [expr {$switchy - 2.435}] [expr {$xg + 0.13}] $compy
    via1 $xg $compy

    # output to the miller plate, on metal3 under the first-stage lanes
    via2 $xw [expr {$switchy - 1.2}]
    set ym [expr {$lo + 4.2}]
    rect metal3 [expr {$xw - 0.2}] $ym [expr {$xw + 0.2}] [expr {$switchy - 1.2}]
    via3 $xw $ym
    m4rect $out [expr {$axis + $s * 16.0}] [expr {$ym - 0.2}] $xw [expr {$ym + 0.2}]

    # plate side
    set xp [expr {$xs - $s * 0.48}]
    set xv [expr {$xs - $s * 0.9}]
    rect metal2 [expr {$xp + $s * 0.13}] [expr {$switchy + 1.0}] [expr {$xv - $s * 0.2}] [expr {$switchy + 1.4}]
    via2 $xv [expr {$switchy + 1.2}]
    via3 $xv [expr {$switchy + 1.2}]
    m4rect mutec$side $xv [expr {$switchy + 1.0}] [expr {$axis + $s * 21.0}] [expr {$switchy + 1.4}]
    rect metal2 [expr {$xp - 0.13}] [expr {$switchy + 1.2}] [expr {$xp + 0.13}] $mutey
    rect metal2 $xp [expr {$mutey - 0.16}] $xo [expr {$mutey + 0.16}]
}

# compoff line, fed at the centre
rect metal2 [expr {$axis - 23.86}] [expr {$compy - 0.16}] [expr {$axis + 23.86}] [expr {$compy + 0.16}]
via2 $axis $compy
via3 $axis $compy
set compoffy [expr {$pa2top - 0.2}]
lane compoff $axis $compy $compoffy

# the lane leaves to the right over the band, so a stub of the same length runs left
m4rect compoff [expr {$axis - 28.0}] [expr {$compoffy - 0.2}] $axis [expr {$compoffy + 0.2}]

# bias resistors beside the nmos rows, terminals on lanes below them
set bottom 7.2
snake rnfilter 0.35 25.41 8 -89.0 [expr {$bottom + 25.41 / 2}]
snake rref 0.35 30.585 6 -80.0 [expr {$bottom + 30.585 / 2}]
snake rcasshift 0.35 26.015 2 -74.5 [expr {$bottom + 26.015 / 2}]

# rref to vss, and to the vref end of rcasshift on metal2
lassign [spot rref 5 bottom] x yb
rect metal1 [expr {$x - 0.125}] $r0top [expr {$x + 0.125}] $yb
lassign [spot rref 0 bottom] x1 yb
lassign [spot rcasshift 1 bottom] x2 yb
set wy [expr {$yb - 1.6}]
foreach x [list $x1 $x2] {
    rect metal1 [expr {$x - 0.125}] $wy [expr {$x + 0.125}] $yb
    via1 $x $wy
}
rect metal2 $x1 [expr {$wy - 0.16}] $x2 [expr {$wy + 0.16}]

set ly 2.6
foreach {name k net} {rnfilter 0 nbias rnfilter 7 nbf rcasshift 0 icas rcasshift 1 vref} {
    lassign [spot $name $k bottom] x yb
    stack $x $yb
    lane $net $x $yb $ly
    set ly [expr {$ly + 0.8}]
}

# common-mode degeneration pair between dummies
bank rcmdeg 0.35 2 4 -65.0 33.0
link rcmdeg 1 2 bottom
dummy rcmdeg 0 [lindex $banks(rcmdeg) 5]
dummy rcmdeg 3 [lindex $banks(rcmdeg) 5]
foreach k {0 3} {
    lassign [spot rcmdeg $k top] x yt
    rect metal1 [expr {$x - 0.125}] $yt [expr {$x + 0.125}] $r2bottom
}
lassign [spot rcmdeg 1 bottom] x yb
stack $x $yb
lane cmtail $x $yb [expr {$yb - 2.4}]
foreach k {1 2} net {cmsrcr cmsrcs} ly {37.8 37.0} {
    lassign [spot rcmdeg $k top] x yt
    stack $x $yt
    lane $net $x $yt $ly
}

# supply bypass capacitors in one row over the rows, bottom plates on vdd
# and joined into one sheet, since the gaps between them left notches
set capy [expr {$capbottom + 14.7}]
set ly [expr {$pa2top + 0.6}]
foreach name {cbypass1 cbypass2 cpbypass1 cpbypass2 cpcbypass} k {0 1 2 3 4} {
    set cx [expr {$left + 14.43 + 30.0 * $k}]
    set capx($name) $cx
    place $name sky130_fd_pr__cap_mim_m3_1 $cx $capy w 27 l 27
}
set capright [expr {$left + 150.0}]
rect metal3 $left $capbottom $capright [expr {$capbottom + 28.4}]
set plate [expr {$capbottom + 2.0}]
lane ib [expr {$capx(cbypass1) + 10.0}] $plate $ly
lane ib [expr {$capx(cbypass2) + 10.0}] $plate $ly
lane pbias [expr {$capx(cpbypass1) + 5.0}] $plate [expr {$ly + 0.8}]
lane pbias [expr {$capx(cpbypass2) + 5.0}] $plate [expr {$ly + 0.8}]
lane pcas [expr {$capx(cpcbypass) + 5.0}] $plate [expr {$ly + 1.6}]
set strapto(vdd) [expr {$capbottom + 0.5}]
set x [expr {-$edge + 0.5}]
rect metal3 [expr {$x - 0.3}] [expr {$capbottom - 0.9}] [expr {$x + 0.3}] $capbottom
via1 $x [expr {$capbottom - 0.5}]
via2 $x [expr {$capbottom - 0.5}]

# bias filter of the pmos copies and its reset switches, over an n-well on vdd.
# pbias runs on the top line, away from rst, because every femtofarad from pbias to a
# quiet net costs supply rejection. the lane drops stand in the order that lets each
# lane pass only drops to higher lanes
set filterx [expr {$rightedge - 12.5}]
set linebase [expr {$capbottom + 0.6}]
foreach net {rst rstb ib pbias} k {0 1 2 3} {set line($net) [expr {$linebase + 0.6 * $k}]}
set filtery [expr {$line(pbias) + 1.2}]
snake rpfilter 0.35 21.56 14 $filterx [expr {$filtery + 21.56 / 2}]
foreach net {pbias ib rst rstb} k {0 1 2 3} lv {0.8 0.0 1.6 2.4} {
    set x [expr {$capright + 1.8 + 0.8 * $k}]
    set lineleft($net) $x
    via2 $x $line($net)
    via3 $x $line($net)
    lane $net $x $line($net) [expr {$ly + $lv}] [lindex $column($net) end]
}
set fastx [expr {$rightedge - 4.0}]
foreach net {pbias ib rst rstb} end [list [expr {$fastx - 1.0}] [expr {$fastx + 1.4}] [expr {$fastx + 2.2}] [expr {$capright + 6.2}]] {
    rect metal2 [expr {$lineleft($net) - 0.2}] [expr {$line($net) - 0.15}] $end [expr {$line($net) + 0.15}]
}
foreach k {0 13} net {pbias ib} {
    lassign [spot rpfilter $k bottom] x yb
    rect metal1 [expr {$x - 0.175}] $line($net) [expr {$x + 0.175}] $yb
    via1 $x $line($net)
}

# pmos half in the filter's well, nmos half outside it next to a substrate tap.
# the strips leave sideways on metal2, since the unused gate pad sits under them
proc fastswitch {name type x y w netl netr gate gx} {
    global line
    place $name sky130_fd_pr__${type}_01v8 $x $y w $w l 0.15 nf 1 guard 0
    set pad [expr {$w / 2.0 + ($type eq "pfet" ? 0.32 : 0.275)}]
    foreach dx {-0.22 0.22} net [list $netl $netr] {
        set xd [expr {$x + ($dx < 0 ? -1.2 : 1.2)}]
        via1n [expr {$x + $dx}] $y
        rect metal2 [expr {$x + $dx}] [expr {$y - 0.16}] $xd [expr {$y + 0.16}]
        via1 $xd $y
        rect metal1 [expr {$xd - 0.13}] $line($net) [expr {$xd + 0.13}] $y
        via1 $xd $line($net)
    }
    rect metal1 [expr {$x - 0.145}] [expr {$y + $pad - 0.115}] $gx [expr {$y + $pad + 0.115}]
    rect metal1 [expr {$gx - 0.13}] $line($gate) [expr {$gx + 0.13}] [expr {$y + $pad + 0.115}]
    via1 $gx $line($gate)
    rect metal1 [expr {$x - 0.145}] [expr {$y - $pad - 0.215}] [expr {$x + 0.145}] [expr {$y - $pad + 0.115}]
}
fastswitch mpfastp pfet [expr {$capright + 8.0}] [expr {$filtery + 2.5}] 4 ib pbias rstb [expr {$capright + 6.0}]
set wellright [expr {$fastx - 0.75}]

# well tap on the bottom-plate sheet
set tx [expr {$capright + 3.4}]
set ty [expr {$filtery + 4.0}]
square nsd $tx $ty 0.3
square locali $tx $ty 0.25
square nsc $tx $ty 0.085
square viali $tx $ty 0.085
via1 $tx $ty
via2 $tx $ty
rect metal3 [expr {$capright - 0.5}] [expr {$ty - 0.2}] $tx [expr {$ty + 0.2}]
set x $fastx
set y [expr {$filtery + 1.5}]
fastswitch mpfast nfet $x $y 2 pbias ib rst [expr {$x + 2.0}]
set tx [expr {$rightedge - 1.8}]
set ty [expr {$y + 2.2}]
square psd $tx $ty 0.3
square locali $tx $ty 0.25
square psc $tx $ty 0.085
square viali $tx $ty 0.085
rect metal1 [expr {$tx - 0.2}] [expr {$ty - 0.2}] $rightedge [expr {$ty + 0.2}]
set strapto(vss) [expr {$ty + 0.2}]

# shields: vss tracks around the input gate tracks, tied down to the rail
# below by metal3 drops, and a metal4 plate over them
set ys {}
foreach n $shieldlevels(nb1) {
    set ty [levely nb1 gate $n]
    lappend ys $ty
    rect metal2 [expr {-$shieldx - 0.2}] [expr {$ty - 0.13}] [expr {$shieldx + 0.2}] [expr {$ty + 0.13}]
}
set y1 [tcl::mathfunc::min {*}$ys]
set y2 [tcl::mathfunc::max {*}$ys]
set r1c [expr {$rail(vss,1) + 0.8}]
foreach x [list -$shieldx $shieldx] {
    rect metal3 [expr {$x - 0.2}] [expr {$r1c - 0.2}] [expr {$x + 0.2}] [expr {$y2 + 0.2}]
    foreach ty $ys {via2 $x $ty}
    via1 $x $r1c
    via2 $x $r1c
    via3 $x [expr {($y1 + $y2) / 2}]
}
m4rect vss [expr {-$shieldx - 0.22}] [expr {$y1 - 0.2}] [expr {$shieldx + 0.22}] [expr {$y2 + 0.2}]

# vdd column of mnkick
set vddy [expr {$rail(vdd,0) + 0.8}]
lappend linkys(vdd) [list $vddy [lindex $column(vdd) 0]]
via1 [lindex $column(vdd) 0] $vddy
via2 [lindex $column(vdd) 0] $vddy

drawcolumns
foreach key [array names lanevias] {
    lassign [split $key ,] net ly
    via3 $lanevias($key) $ly
}
drawrails
rect nwell [expr {-$edge - 0.5}] $wellbottom [expr {$rightedge + 0.5}] [expr {$capbottom + 0.5}]
rect nwell [expr {$capright + 2.6}] $capbottom $wellright [expr {$filtery + 22.1}]
rect nwell [expr {$left - 0.5}] $capbottom [expr {$capright + 2.6}] [expr {$capbottom + 28.9}]

# metal4 of different nets must not meet
foreach a $metal4 {
    foreach b $metal4 {
        lassign $a na ax1 ay1 ax2 ay2
        lassign $b nb bx1 by1 bx2 by2
        if {$na ne $nb && $ax1 < $bx2 + 0.3 && $bx1 < $ax2 + 0.3 && $ay1 < $by2 + 0.3 && $by1 < $ay2 + 0.3} {
            error "metal4 of $na meets $nb"
        }
    }
}

# ports
proc pin {name layer x y} {
    box [um [expr {$x - 0.05}]] [um [expr {$y - 0.05}]] [um [expr {$x + 0.05}]] [um [expr {$y + 0.05}]]
    label $name c $layer
    port make
}
pin vdd metal1 0 [expr {$rail(vdd,0) + 0.8}]
pin vss metal1 0 0.8
foreach net {ib outp outn pre rst mute} {
    lassign $columnspan($net) y1 y2
    pin $net metal3 [lindex $column($net) 0] [expr {($y1 + $y2) / 2}]
}
foreach {net r} {cms nb1 inp nb1 inn nb1} {
    lassign $span($r,gate,$net) x1 x2
    pin $net metal2 [expr {($x1 + $x2) / 2}] [tracky $r gate $net]
}

gds write build/gds/noise_amp_core.gds
