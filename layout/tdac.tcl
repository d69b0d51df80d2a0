# tdac layout: the 6-bit tune DAC of xschem/tdac.sch, drawn with the kit's device generators.
# Run by layout/layout.mk from build/layout/; writes tdac.mag and tdac.gds there (flat). Helpers from
# layout/draw.tcl, with a channel router as in layout/bias.tcl.
#
# Floorplan (x right, y up; um), bottom up, a routing channel (K0..K8) under, between and over the
# bands; every PMOS of the unit array and the cascodes in one n-well:
#   rows 0..3   the unit array: MPR (10 units) and MP0..MP5 (1..32 units), w=2u l=8u fingers, as
#               four rows of ten pair slots (two fingers on one drain strip, the vdd strips shared),
#               point-symmetric about the array's centre (each device's slots in pairs that share
#               one centroid; MPR's fifth pair and MP1 on the two centre slots of one pair, MP2 on
#               the other), a dummy finger at each row end, three dummy slots, and MP0 at the end of
#               row 2 beside a dummy on x0 (a single finger has its drain strip to itself only there):
#                 row 3   5 5 4 5 5 5 5 4 5 D
#                 row 2   5 4 R 3 2 R 3 R 4 0
#                 row 1   D 4 R 3 1 2 3 R 4 5
#                 row 0   D 5 4 5 5 5 5 4 5 5        (k: MPk's pair, R: MPR's, D: dummy on vdd)
#   cascodes    MC0..MC5, MCR (w=2u l=1u fingers), each one diffusion
#   band N      the switches MS0..MS5, each over its cascode, drain on the cascode's drain line;
#               MCN2, MN3, MCN3 and the keep-alive NMOS MK2, MK3
#   band M      the vtn reference MN1 and its copy MN2 as one diffusion, dummy MN1 MN2 MN2 MN1 dummy
#               (strips vtn vtn vss z2 vss vtn vtn: one centroid, each end dummy shorted on vtn)
#   band P      (n-well) the vtp reference MP6 (dummy MP6 MP6 dummy) with its quarter copy MP7 beside
#               it, MPS, and the keep-alive PMOS MK1, MK4, MK5
#   right       R1 (rppd 0.5u x 194u) as four 48.5u bars in series, a dummy bar at each end
# Routing: every strip, gate contact and ring tap that a net needs gets a via stack to Metal4 and a
# vertical Metal4 stub to that net's Metal3 track in the channel next to its band; the tracks of one
# net in different channels meet on a Metal4 trunk between the bands and R1.

# ---- device sizes, from xschem/tdac.sch: type, W and L in um, ng ----
set sizes {
    MPR   {pmos 20   8   10}
    MP0   {pmos 2    8   1}
    MP1   {pmos 4    8   2}
    MP2   {pmos 8    8   4}
    MP3   {pmos 16   8   8}
    MP4   {pmos 32   8   16}
    MP5   {pmos 64   8   32}
    MCR   {pmos 20   1   10}
    MC0   {pmos 2    1   1}
    MC1   {pmos 4    1   2}
    MC2   {pmos 8    1   4}
    MC3   {pmos 16   1   8}
    MC4   {pmos 32   1   16}
    MC5   {pmos 64   1   32}
    MS0   {nmos 1    0.45 1}
    MN1   {nmos 32   24  2}
    MN2   {nmos 32   24  2}
    MCN2  {nmos 16   2   1}
    MP6   {pmos 12   12  2}
    MN3   {nmos 4    12  1}
    MCN3  {nmos 4    2   1}
    MP7   {pmos 3    12  1}
    MPS   {pmos 1    16  1}
    MK1   {pmos 0.5  20  1}
    MK2   {nmos 10   4   1}
    MK3   {nmos 1    10  1}
    MK4   {pmos 4    4   1}
    MK5   {pmos 0.5  6   1}
    R1    {rppd 0.5  194}
}
source [file join [file dirname [info script]] draw.tcl]
# the unit array: every branch and MPR in fingers of the unit; the cascodes alike
foreach k {R 0 1 2 3 4 5} {
    if {[wf MP$k] != [wf MP0] || [sz MP$k l] != [sz MP0 l]} { error "MP$k: fingers of the unit" }
    if {[wf MC$k] != [wf MC0] || [sz MC$k l] != [sz MC0 l] || [sz MC$k ng] != [sz MP$k ng]} { error "MC$k: as MP$k" }
}
foreach k {1 2 3 4 5} {
    if {[sz MP$k ng] != (1 << $k)} { error "MP$k: 2^$k units" }
}
if {[sz MPR ng] != 10 || [sz MP0 ng] != 1} { error "MPR is 10 units, MP0 one" }
foreach {a b} {MN1 MN2} {
    if {[sz $a w] != [sz $b w] || [sz $a l] != [sz $b l] || [sz $a ng] != [sz $b ng]} { error "$a and $b: one size" }
}
if {[sz MN1 ng] != 2 || [sz MP6 ng] != 2} { error "MN1, MP6: two fingers, as the gm's copies" }
set nbar 4
if {abs([sz R1 l] / double($nbar) - 48.5) > 0.001} { error "R1: bars of 48.5 um" }


set wires {}

# One generated device, its centre at (cx, cy), with its guard ring. Finger pitch l + 0.38; strips
# k = 0..nf, gates j = 0..nf-1, gate contacts (Metal2) at +-(w/2 + 0.22); ring outer edge at
# (nf*pitch/2 + 0.66, w/2 + 0.74); the cell (a PMOS's n-well) reaches (nf*pitch/2 + 0.97,
# w/2 + 1.05) for NMOS, (+1.28, +1.36) for PMOS.
set dev {}
set taken {}



# Metal2 gate contacts of short fingers are under the minimum Metal2 area (M2.d, 0.144 um2): each
# one grows away from the channel (from 0.29 um) to 0.16 um2, as in gm.tcl
proc padfix {name} {
    set len [expr {[dv $name l] - 0.22}]
    if {$len * 0.29 >= 0.15} return
    set ext [expr {ceil(0.16 / $len / 0.01) * 0.01 - 0.145}]
    for {set j 0} {$j < [dv $name nf]} {incr j} {
        set g [gate $name $j]
        rect m2 [expr {$g - $len / 2}] [expr {[padtop $name] - 0.145}] [expr {$g + $len / 2}] [expr {[padtop $name] + $ext}]
        rect m2 [expr {$g - $len / 2}] [expr {[padbot $name] - $ext}] [expr {$g + $len / 2}] [expr {[padbot $name] + 0.145}]
    }
}

# ---- the channel router ----
# pin: a point with Metal3 on it (a via2 on a strip or gate contact, a ring tap) that goes on Metal4
# to net's track in channel ch. chan(ch) is the channel's lowest track y, cap(ch) its number of
# tracks, 0.6 um apart. Bottom up: the nets whose pins are all under the channel, then those with
# pins on both sides (a stub from under and one from over at one x are then of one net: the short
# check below holds the script to that), then those with pins all over it. A net with a trunk x
# (trunk(net)) reaches it from every channel it is in.
set pins {}
# a ring tap on the ring's left (-1) or right (1) side, just under (dir -1) or over (dir 1) the
# diffusion, clear of the strips' via stacks
proc rpin {net name side dir ch} {
    set x [ringx $name $side]
    set y [expr {[dv $name cy] + $dir * max([dv $name w] / 2.0 + 0.35, 0.7)}]
    ringtap $net $x $y
    pin $net $x $y $ch
}
# The Metal2 strips of a narrow one-finger device are under the minimum Metal2 area (M2.d): each
# grows 0.2 um outward, away from its gate
proc stripfix {name} {
    set h [expr {[dv $name w] / 2.0 - 0.03}]
    if {0.2 * 2 * $h >= 0.15} return
    set cy [dv $name cy]
    set x0 [strip $name 0]
    set x1 [strip $name [dv $name nf]]
    rect m2 [expr {$x0 - 0.3}] [expr {$cy - $h}] [expr {$x0 + 0.1}] [expr {$cy + $h}]
    rect m2 [expr {$x1 - 0.1}] [expr {$cy - $h}] [expr {$x1 + 0.3}] [expr {$cy + $h}]
}
proc chanheight {ch} { global cap; return [expr {0.6 * $cap($ch) + 0.6}] }
proc chantop {ch} { global chan cap; return [expr {$chan($ch) + 0.6 * $cap($ch) + 0.6}] }
proc track {ch net} {
    global trk
    if {![info exists trk($ch,$net)]} { error "channel $ch has no track for $net" }
    return $trk($ch,$net)
}
proc route {} {
    global pins trunk chan cap trk ports
    # the side of each pin, the order of first appearance kept
    foreach p $pins {
        lassign $p net x y ch
        set s [expr {$y < $chan($ch) ? "u" : "o"}]
        if {![info exists side($ch,$net)]} { lappend nets($ch) $net; set side($ch,$net) $s } \
        elseif {$side($ch,$net) ne $s} { set side($ch,$net) b }
        lappend xs($ch,$net) $x
    }
    foreach ch [array names nets] {
        set i 0
        foreach s {u b o} {
            foreach net $nets($ch) {
                if {$side($ch,$net) eq $s} { set trk($ch,$net) [expr {$chan($ch) + 0.6 * $i}]; incr i }
            }
        }
        if {$i > $cap($ch)} { error "channel $ch needs $i tracks, has $cap($ch)" }
    }
    # stubs of one net closer than 0.5 um (from the two sides of a channel) share one via3 and a
    # Metal4 bridge on the track (M4.b, V3.b)
    foreach p [lsort -real -index 1 $pins] {
        lassign $p net x y ch
        set t [track $ch $net]
        vwire m4 $net $x $y $t
        if {[info exists lastx($ch,$net)] && $x - $lastx($ch,$net) > 0.001 && $x - $lastx($ch,$net) < 0.5} {
            rect m4 [expr {$lastx($ch,$net) - 0.1}] [expr {$t - 0.15}] [expr {$x + 0.1}] [expr {$t + 0.15}] $net
        } else {
            via3 $net $x $t
            set lastx($ch,$net) $x
        }
    }
    foreach ch [array names nets] {
        foreach net $nets($ch) {
            set all $xs($ch,$net)
            if {[info exists trunk($net)]} {
                lappend all $trunk($net)
                via3 $net $trunk($net) [track $ch $net]
                lappend ty($net) [track $ch $net]
            }
            set n [llength $all]
            set all [lsort -real -unique $all]
            # a port's track of one pin, or two stubs that meet at one x: 1 um long (M3.d, a label)
            if {[llength $all] == 1 && ($n > 1 || [lsearch $ports $net] >= 0)} { lappend all [expr {$all + 1.0}] }
            if {[llength $all] < 2} { error "track $net in channel $ch joins nothing" }
            hwire m3 $net [track $ch $net] [tcl::mathfunc::min {*}$all] [tcl::mathfunc::max {*}$all]
        }
    }
    foreach net [array names trunk] {
        if {![info exists ty($net)] || [llength $ty($net)] < 2} { error "trunk $net meets fewer than two channels" }
        vwire m4 $net $trunk($net) [tcl::mathfunc::min {*}$ty($net)] [tcl::mathfunc::max {*}$ty($net)]
    }
}
# a port label on the net's track in channel ch, at its trunk or else its first pin
proc tlabel {net ch idx} {
    global trunk pins
    set y [track $ch $net]
    if {[info exists trunk($net)]} { set x $trunk($net) } else {
        foreach p $pins { if {[lindex $p 0] eq $net && [lindex $p 3] == $ch} { set x [lindex $p 1]; break } }
    }
    portlabel $net m3 $x $y $idx
}


# ---- cell ----
drc off
cellname rename (UNNAMED) tdac_draw
set ports {d5 d4 d3 d2 d1 d0 iunit vtp vtn vdd vss}
# tracks a channel
array set cap {0 5 1 8 2 2 3 8 4 10 5 12 6 16 7 7 8 2}

# a row of devices left to right from x0 with gaps; each entry {name type w l nf}; bottoms at y
proc row {x0 gap y entries} {
    set x $x0
    foreach e $entries {
        lassign $e name type w l nf
        set hx [halfx $type $l $nf]
        device $name $type $w $l $nf [expr {$x + $hx}] [expr {$y + [halfy $type $w]}]
        set x [expr {$x + 2 * $hx + $gap}]
    }
    return $x
}

# ======== rows 0..3: the unit array ========
# slot s of a row: fingers 2s+1, 2s+2 on drain strip 2s+2, vdd strips 2s+1 and 2s+3; fingers 0 and
# 21 the row's end dummies
set map(0) {D 5 4 5 5 5 5 4 5 5}
set map(1) {D 4 R 3 1 2 3 R 4 5}
set map(2) {5 4 R 3 2 R 3 R 4 0}
set map(3) {5 5 4 5 5 5 5 4 5 D}
foreach k {R 0 1 2 3 4 5} { set units($k) 0 }
foreach r {0 1 2 3} {
    foreach s {0 1 2 3 4 5 6 7 8 9} {
        set t [lindex $map($r) $s]
        set rs [lindex $map([expr {3 - $r}]) [expr {9 - $s}]]
        if {$t ne $rs && !($t eq "0" && $rs eq "D") && !($t eq "D" && $rs eq "0") && !($t eq "1" && $rs eq "R") && !($t eq "R" && $rs eq "1")} {
            error "slot $r $s ($t) and its point-symmetric slot ($rs) differ"
        }
        if {$t ne "D"} { incr units($t) [expr {$t eq "0" ? 1 : 2}] }
    }
}
foreach k {R 0 1 2 3 4 5} {
    if {$units($k) != [sz MP$k ng]} { error "the map gives MP$k $units($k) units, the schematic [sz MP$k ng]" }
}
set wu [wf MP0]
set lu [sz MP0 l]
set nfr 22
set hyu [halfy pmos $wu]
array set drain {R x 0 x0 1 x1 2 x2 3 x3 4 x4 5 x5 D vdd}

set chan(0) 0.0
set y [chantop 0]
# each row's channel, the side of its pins (b down, t up), the channel of its gate track's pin
foreach r {0 1 2 3} ch {0 1 3 4} ps {b b t t} gch {1 2 2 3} nextch {1 2 3 4} {
    set cy [expr {$y + $hyu}]
    set R A$r   ;# (R1 is the resistor)
    device $R pmos $wu $lu $nfr 0.0 $cy
    set f [expr {$ps eq "b" ? -0.6 : 0.6}]
    set gs [expr {$ps eq "b" ? "t" : "b"}]
    # strips
    for {set k 0} {$k <= $nfr} {incr k} { set sn($k) vdd }
    for {set s 0} {$s < 10} {incr s} { set sn([expr {2 * $s + 2}]) $drain([lindex $map($r) $s]) }
    if {[lindex $map($r) 9] eq "0"} { set sn(21) x0; set sn(22) x0 }
    for {set k 0} {$k <= $nfr} {incr k} { spin $sn($k) $R $k $f $ch }
    # gates: a, or the dummies' on their strips' net (pins on the strips' side)
    set ga {}
    for {set j 0} {$j < $nfr} {incr j} {
        set s [expr {($j - 1) / 2}]
        if {$j == 0} { set net vdd } elseif {$j == $nfr - 1} { set net $sn($nfr) } else {
            set t [lindex $map($r) $s]
            set net a
            if {$t eq "D"} { set net vdd }
            if {$t eq "0" && $j == 2 * $s + 2} { set net x0 }
        }
        if {$net eq "a"} { lappend ga $j } else { gpin $net $R $j $ps $ch }
    }
    set yg [gtrack a $R $gs $ga]
    pin a [gate $R 11] $yg $gch
    rpin vdd $R -1 [expr {$ps eq "b" ? -1 : 1}] $ch
    rpin vdd $R 1 [expr {$ps eq "b" ? -1 : 1}] $ch
    set chan($nextch) [expr {$cy + $hyu + 0.6}]
    set y [chantop $nextch]
}
set xl [expr {-[dv A0 hx]}]
set xr [dv A0 hx]

# ======== cascodes MC0..MC5, MCR: sources down (K4), drains up (K5), gates iunit ========
set ents {}
foreach k {0 1 2 3 4 5 R} { lappend ents [list MC$k pmos [wf MC$k] [sz MC$k l] [sz MC$k ng]] }
set xc [row [expr {$xl + 0.6}] 0.0 $y $ents]   ;# 0.6: no stub over a row-3 stub of another net
foreach k {0 1 2 3 4 5 R} d {n0 n1 n2 n3 n4 n5 a} s {x0 x1 x2 x3 x4 x5 x} {
    set m MC$k
    set nf [dv $m nf]
    for {set i 0} {$i <= $nf} {incr i} {
        if {$i % 2} { spin $d $m $i 0.6 5 } else { spin $s $m $i -0.6 4 }
    }
    set js {}; for {set j 0} {$j < $nf} {incr j} { lappend js $j }
    gtrack iunit $m t $js
    pin iunit [gate $m [expr {$nf / 2}]] [padtop $m] 5
    rpin vdd $m -1 -1 4
}
set topC [top MC0]
# one n-well under the array and the cascodes
rect nwell $xl [bottom A0] $xr $topC

# ======== trunks, R1 ========
set i 0
foreach net {vdd x5 x4 x x3 x2 x1 x0 a vss vtp g2 k1 k4 vtn} {
    set trunk($net) [expr {$xr + 1.0 + 0.6 * $i}]
    set xt $trunk($net)
    incr i
}
set wr [sz R1 w]
set lr [expr {[sz R1 l] / double($nbar)}]
set nx [expr {$nbar + 2}]
set pr [expr {$wr + 0.48}]
set rcx [expr {$xt + 2.0 + ($nx - 1) / 2.0 * $pr + $wr / 2.0 + 0.71}]
set rcy [expr {[chantop 0] + 1.0 + $lr / 2.0 + 1.14}]
place rppd R1 [list w $wr l $lr nx $nx guard 1 bar 0 doports 0] $rcx $rcy
set yrb [expr {$rcy - $lr / 2.0 - 0.24}]
set yrt [expr {$rcy + $lr / 2.0 + 0.24}]
# each head's Metal2 (0.36 x 0.37 um at w = 0.5 um) grows 0.1 um outward to the minimum area (M2.d)
for {set i 0} {$i < $nx} {incr i} {
    set x [barx $i]
    rect m2 [expr {$x - 0.18}] [expr {$yrt - 0.185}] [expr {$x + 0.18}] [expr {$yrt + 0.285}]
    rect m2 [expr {$x - 0.18}] [expr {$yrb - 0.285}] [expr {$x + 0.18}] [expr {$yrb + 0.185}]
}
proc head {net i side} {
    global yrb yrt
    set y [expr {$side eq "b" ? $yrb : $yrt}]
    set ch [expr {$side eq "b" ? 0 : 5}]
    claim "bar $i $side" $net
    via2 $net [barx $i] $y
    pin $net [barx $i] $y $ch
}
# iunit 1 (t) b 2 t 3 b 4 (t) a
head iunit 1 t; head r12 1 b; head r12 2 b; head r23 2 t; head r23 3 t; head r34 3 b; head r34 4 b; head a 4 t
# dummy bars: both heads on Metal1 to the ring (the substrate)
foreach i [list 0 [expr {$nx - 1}]] {
    set x [barx $i]
    foreach side {-1 1} {
        set y1 [expr {$rcy + $side * ($lr / 2.0 + 0.99)}]
        set y2 [expr {$rcy + $side * ($lr / 2.0 + 0.24)}]
        rect m1 [expr {$x - 0.3}] [tcl::mathfunc::min $y1 $y2] [expr {$x + 0.3}] [tcl::mathfunc::max $y1 $y2]
    }
}
set chan(5) [expr {max($topC, $rcy + $lr / 2.0 + 1.14) + 0.6}]

# ======== band N: the switches over their cascodes; MCN2, MN3, MCN3, MK2, MK3 ========
set yN [chantop 5]
set hyS [halfy nmos [wf MS0]]
foreach k {0 1 2 3 4 5} {
    set m MS$k
    device $m nmos [wf MS0] [sz MS0 l] 1 [expr {[strip MC$k 1] - (0.38 + [sz MS0 l]) / 2.0}] [expr {$yN + $hyS}]
    padfix $m
    spin n$k $m 1 -0.6 5
    spin vtn $m 0 -0.6 6
    gpin d$k $m 0 t 6
    rpin vss $m -1 -1 5
}
set xN [expr {[dv MS5 cx] + [dv MS5 hx] + 0.6}]
row $xN 0.6 $yN [list \
    [list MCN2 nmos [sz MCN2 w] [sz MCN2 l] 1] [list MN3 nmos [sz MN3 w] [sz MN3 l] 1] \
    [list MCN3 nmos [sz MCN3 w] [sz MCN3 l] 1] [list MK2 nmos [sz MK2 w] [sz MK2 l] 1] \
    [list MK3 nmos [sz MK3 w] [sz MK3 l] 1]]
# MCN2: source z2, drain vtp, gate g2; MN3: the z3 diode; MCN3: the g2 diode on z3
spin z2 MCN2 0 0.6 6;  spin vtp MCN2 1 0.6 6;  gpin g2 MCN2 0 t 6
spin vss MN3 0 -0.6 5; spin z3 MN3 1 0.6 6;    gpin z3 MN3 0 t 6
spin z3 MCN3 0 0.6 6;  spin g2 MCN3 1 0.6 6;   gpin g2 MCN3 0 t 6
# keep-alive: MK2 the k1 diode, MK3 from k1 into k4
spin vss MK2 0 -0.6 5; spin k1 MK2 1 0.6 6;    gpin k1 MK2 0 t 6
spin vss MK3 0 -0.6 5; spin k4 MK3 1 0.6 6;    gpin k1 MK3 0 t 6
foreach m {MCN2 MN3 MCN3 MK2 MK3} { rpin vss $m -1 -1 5 }
set topN 0
foreach m {MS0 MCN2 MN3 MCN3 MK2 MK3} { set topN [expr {max($topN, [top $m])}] }
set chan(6) [expr {$topN + 0.6}]

# ======== band M: MN1 and MN2, dummy MN1 MN2 MN2 MN1 dummy, every gate on vtn ========
set yM [chantop 6]
device MN nmos [wf MN1] [sz MN1 l] 6 0.0 [expr {$yM + [halfy nmos [wf MN1]]}]
foreach k {0 1 2 3 4 5 6} net {vtn vtn vss z2 vss vtn vtn} { spin $net MN $k -0.6 6 }
set yg [gtrack vtn MN b {0 1 3 4 5}]
gpin vtn MN 2 b 6
hwire m3 vtn $yg [gate MN 1] [gate MN 3]
rpin vss MN -1 -1 6
set chan(7) [expr {[top MN] + 0.6}]

# ======== band P (n-well): MP6 (dummy MP6 MP6 dummy), MP7, MPS, MK1, MK4, MK5 ========
set yP [chantop 7]
set xP [row $xl 0.0 $yP [list \
    [list P6 pmos [wf MP6] [sz MP6 l] 4] [list MP7 pmos [sz MP7 w] [sz MP7 l] 1] \
    [list MPS pmos [sz MPS w] [sz MPS l] 1] [list MK1 pmos [sz MK1 w] [sz MK1 l] 1] \
    [list MK4 pmos [sz MK4 w] [sz MK4 l] 1] [list MK5 pmos [sz MK5 w] [sz MK5 l] 1]]]
# MP6: strips vdd vdd vtp vdd vdd, fingers 1 2 the diode, 0 3 dummies on vdd
foreach k {0 1 3 4} { spin vdd P6 $k 0.6 8 }
spin vtp P6 2 -0.6 7
gatetie vdd P6 0 0 t
gatetie vdd P6 3 4 t
gc vtp P6 1 b
gpin vtp P6 2 b 7
hwire m3 vtp [padbot P6] [gate P6 1] [gate P6 2]
foreach {m d g} {MP7 g2 vtp MPS g2 a MK1 k1 a MK4 k4 k4 MK5 vtn k4} {
    stripfix $m
    spin vdd $m 0 0.6 8
    spin $d $m 1 -0.6 7
    gpin $g $m 0 b 7
}
set topP 0
foreach m {P6 MP7 MPS MK1 MK4 MK5} { set topP [expr {max($topP, [top $m])}]; rpin vdd $m -1 1 8 }
rect nwell $xl $yP [expr {$xP}] $topP
set chan(8) [expr {$topP + 0.6}]

route
if {[checkshorts {m3 m4}]} { error "nets too close on the layers drawn by this script" }

# ======== ports, in the schematic's order ========
foreach net {d5 d4 d3 d2 d1 d0} idx {1 2 3 4 5 6} { tlabel $net 6 $idx }
tlabel iunit 5 7
tlabel vtp 6 8
tlabel vtn 6 9
tlabel vdd 8 10
tlabel vss 5 11

# ---- flat cell tdac, written as .mag and GDS ----
select top cell
flatten tdac
load tdac
select top cell
puts "tdac bbox (um): [box values]"
save tdac
gds write tdac.gds
quit -noprompt
