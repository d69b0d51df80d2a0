# bq_hq layout: the high-Q biquad of spice/bq_hq.spice from the drawn cells gm (four) and cmfb (two),
# with C1 and C2 as one array of unit MIMs. Run by layout/layout.mk from build/layout/ after gm.tcl
# and cmfb.tcl (it reads their gm.mag and cmfb.mag there); writes bq_hq.mag and bq_hq.gds.
# Helpers from layout/draw.tcl, with wires of their own width here (a net name on every top-level
# wire, so the script checks its own shorts).
#
# Floorplan (x right, y up; um):
#   gm cells in two rows, all in one orientation:   g1 g2  over  g4 g3;  the two cmfb right of g3
#   (cm1 on n1 over cm2 on n2); a vertical channel of Metal4 trunks left of, between and right of
#   the gm columns and right of the cmfb pair; under them a band of horizontal Metal5 buses, one a
#   net, each port of bq_hq labelled on its bus; under the band the capacitor array.
# Wiring: from each port of a cell a via stack up to Metal5 and a straight Metal5 stub to its net's
# trunk in the nearest channel (Metal5 over the cells is free: gm uses it only for C_C's MIMs in
# its top band, which no stub crosses); trunks down to the buses. The array's street lines (Metal4)
# rise to the same buses.
#
# Capacitor array: 17 x 10 units of one cap_cmim (the kit's generator), the outer ring dummies (both
# plates on vss), inside 15 x 8 units:  A = C1a (top plate n1p, bottom n1n), B = C1b (n1n, n1p),
# P = C2a (outp, outn), Q = C2b (outn, outp): 50 A, 50 B, 10 P, 10 Q. The pattern is point-symmetric
# about the array's centre with A<->B and P<->Q, and mirror-symmetric left to right, so C1 and C2
# each have their centroid at the centre (the script checks it), and so do A, B, P and Q (each
# half has an even count on each side of the centre line). The halves stay anti-parallel:
# each node carries half of each bottom plate.
# Each unit reaches the lines of the street on its left: its bottom plate by a Metal5 tab, its top
# plate by a TopMetal1 tab to a TopVia1 on a Metal5 island; each street holds five lines, n1p n1n
# vss outp outn (vss a shield between n1 and n2), each pair's order swapped in every other street.

# ---- sizes ----
# C1 = 100 units and C2 = 20, unit 11.94u, set on the extracted section (bq_hq_ac, tt): at the
# schematic's 94 and 26 of 11.86u (spice/bq_hq.spice's first fit) Q read 1.480 at tt, since the
# drawn gm's larger C_C loads the nodes and leads; 98 and 22 read 1.546, 100 and 20 1.589 at tt,
# 1.595 at ss_cold, 1.614 at ff_hot; the unit from 11.86u to 11.94u moves f0 at tt's best code from
# 2.019 to about 2.0 MHz.
set unit 11.94
set pattern {
    DDDDDDDDDDDDDDDDD
    DBABABABABABABABD
    DABABABPQPBABABAD
    DABQAABABABAAQBAD
    DPABBQABPBAQBBAPD
    DQBAAPBAQABPAABQD
    DBAPBBABABABBPABD
    DBABABAQPQABABABD
    DABABABABABABABAD
    DDDDDDDDDDDDDDDDD
}
# the nets of each kind of unit: top plate, bottom plate
array set plates {A {n1p n1n} B {n1n n1p} P {outp outn} Q {outn outp} D {vss vss}}
set count(C1) 100; set count(C2) 20

source [file join [file dirname [info script]] draw.tcl]
set wires {}
# wires of width w (default 0.3 um)
proc hwire {layer net y x1 x2 {w 0.3}} {
    if {$x1 > $x2} { set t $x1; set x1 $x2; set x2 $t }
    rect $layer [expr {$x1 - $w / 2}] [expr {$y - $w / 2}] [expr {$x2 + $w / 2}] [expr {$y + $w / 2}] $net
}
proc vwire {layer net x y1 y2 {w 0.3}} {
    if {$y1 > $y2} { set t $y1; set y1 $y2; set y2 $t }
    rect $layer [expr {$x - $w / 2}] [expr {$y1 - $w / 2}] [expr {$x + $w / 2}] [expr {$y2 + $w / 2}] $net
}
proc via3 {net x y} {
    rect via3 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    rect m3 [expr {$x - 0.145}] [expr {$y - 0.1}] [expr {$x + 0.145}] [expr {$y + 0.1}]
}
proc via4 {net x y} {
    rect via4 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    rect m4 [expr {$x - 0.145}] [expr {$y - 0.1}] [expr {$x + 0.145}] [expr {$y + 0.1}] $net
    rect m5 [expr {$x - 0.1}] [expr {$y - 0.145}] [expr {$x + 0.1}] [expr {$y + 0.145}] $net
}
# a cell's port to Metal5: from its Metal3 track (via3, a Metal4 pad, via4) or its Metal4 trunk
proc portstack {net layer x y} {
    if {$layer eq "m3"} { via3 $net $x $y }
    m4pad $net $x $y
    via4 $net $x $y
}
# a drawn cell with its origin at (x, y)
proc place {cell name x y} {
    box [um $x] [um $y] [um $x] [um $y]
    getcell $cell child 0 0
    identify $name
    select clear
}

# ---- the pattern's own check: counts and centroids ----
set rows [llength $pattern]
set cols [string length [lindex $pattern 0]]
foreach k {A B P Q D} { set n($k) 0; set sx($k) 0.0; set sy($k) 0.0 }
for {set j 0} {$j < $rows} {incr j} {
    set line [lindex $pattern [expr {$rows - 1 - $j}]]   ;# row j counts from the bottom
    if {[string length $line] != $cols} { error "pattern row $j: [string length $line] units, not $cols" }
    for {set i 0} {$i < $cols} {incr i} {
        set k [string index $line $i]
        set edge [expr {$i == 0 || $j == 0 || $i == $cols - 1 || $j == $rows - 1}]
        if {$edge != ($k eq "D")} { error "pattern ($i, $j): the ring is all dummies and only the ring" }
        set kind($i,$j) $k
        incr n($k)
        set sx($k) [expr {$sx($k) + $i - ($cols - 1) / 2.0}]
        set sy($k) [expr {$sy($k) + $j - ($rows - 1) / 2.0}]
    }
}
if {$n(A) + $n(B) != $count(C1) || $n(P) + $n(Q) != $count(C2) || $n(A) != $n(B) || $n(P) != $n(Q)} {
    error "pattern: C1 $n(A)+$n(B), C2 $n(P)+$n(Q) units"
}
foreach {g ks} {C1 {A B} C2 {P Q}} {
    set gx 0.0; set gy 0.0
    foreach k $ks { set gx [expr {$gx + $sx($k)}]; set gy [expr {$gy + $sy($k)}] }
    if {abs($gx) > 1e-9 || abs($gy) > 1e-9} { error "pattern: $g is off the centre ($gx, $gy)" }
}
foreach k {A B P Q} {
    puts [format "pattern: %s %d units, centroid (%.3f, %.3f) pitches" $k $n($k) [expr {$sx($k) / $n($k)}] [expr {$sy($k) / $n($k)}]]
}

# ---- cell ----
drc off
cellname rename (UNNAMED) bq_hq_draw
set gmw 155.12      ;# gm: x -77.56..77.56, y 0..200.39 about its origin
set gmh 200.39
set cmx0 -19.49     ;# cmfb: x -19.49..17.38, y -3.05..20.16
set cmx1 17.38

# Port spots of the cells (cell coordinates), printed by layout/gm.tcl ("gm port:" lines of
# build/layout/gm.log) and read from build/layout/cmfb.gds: each on its port's own Metal3 track or
# Metal4 trunk, with no other Metal4 within 0.25 um of the stack and, for gm, clear of its
# MIMs (Metal5 is free elsewhere in gm); side L or R: the channel that its stub runs to.
set gmports {
    inp  m3 -23.46 147.63 L
    inn  m3  -8.10 140.19 L
    outp m4 -44.00 144.31 L
    outn m4  44.00 143.51 R
    cmc  m3  75.11 188.49 R
    vtp  m3 -43.33  67.20 L
    vtn  m3  75.11  17.27 R
    vfp  m3 -43.33  58.48 L
    vfn  m4 -75.11 119.60 L
    vbp  m4 -77.11 132.60 L
    vcp  m3 -46.00 158.35 L
    vcn  m4  77.11 114.60 R
    vdd  m4 -76.11 116.60 L
    vss  m4  76.11 130.60 R
}
set cmports {
    vp   m3 -13.70  10.32
    vn   m3  13.70  10.32
    vcm  m3  10.90   4.88
    ctl  m3  10.20   7.10
    vbn  m3 -13.00   2.22
    vdd  m3  14.50  17.70
    vss  m3  12.50  -0.45
}
# the instances: name, column, row, ports -> nets (spice/bq_hq.spice; the others as bias)
set gms {
    xg1 0 1 {inp inn  inn inp   outp n1p  outn n1n  cmc cmi1}
    xg2 1 1 {inp n1p  inn n1n   outp n1p  outn n1n  cmc cmi1}
    xg4 0 0 {inp outp inn outn  outp n1p  outn n1n  cmc cmi1}
    xg3 1 0 {inp n1n  inn n1p   outp outp outn outn cmc cmi2}
}
# name, place (1 upper, 0 lower), ports -> nets
set cms {
    xcm1 1 {vp n1p  vn n1n  ctl cmo1}
    xcm2 0 {vp outp vn outn ctl cmo2}
}
set bias {vtp vtp vtn vtn vfp vfp vfn vfn vbp vbp vcp vcp vcn vcn vdd vdd vss vss vcm vcm vbn vbn}

# bus order, top to bottom: the nets that only the cells above use, then those that the array
# below uses too; supplies 2 um wide. cmi1, cmi2, cmo1 and cmo2 each between bias lines; each node
# of n1 and n2 has a supply or its pair beside it (vss2: a second vss bus under outn).
set buses {vtp vtn vfp cmi1 vfn vbp cmo1 vcp vcn cmi2 vbn vcm cmo2 inp inn vdd n1p n1n vss outp outn vss2}
proc bw {net} { return [expr {$net in {vdd vss vss2} ? 2.0 : 0.38}] }
# trunk width and order within a channel
proc tw {net} { return [expr {$net in {vdd vss} ? 1.0 : 0.3}] }
set torder {vdd vtp vtn vfp vfn vbp vcp vcn vbn vcm inp inn cmi1 cmi2 cmo1 cmo2 n1p n1n vss outp outn}

# ---- what lands in each channel: stubs {instance port net layer x y} ----
# channels 0 (left of the gm columns), 1 (between), 2 (right of them), 3 (right of the cmfb pair)
foreach c {0 1 2 3} { set stubs($c) {} }
foreach {name col row map} $gms {
    foreach {p layer x y side} $gmports {
        set net [expr {[dict exists $map $p] ? [dict get $map $p] : [dict get $bias $p]}]
        set c [expr {$col + ($side eq "R")}]
        lappend stubs($c) [list $name $p $net $layer $x $y]
    }
}
foreach {name k map} $cms {
    foreach {p layer x y} $cmports {
        set net [expr {[dict exists $map $p] ? [dict get $map $p] : [dict get $bias $p]}]
        lappend stubs(3) [list $name $p $net $layer $x $y]
    }
}
proc chnets {c} {
    global stubs torder
    set s {}
    foreach st $stubs($c) { dict set s [lindex $st 2] 1 }
    set r {}
    foreach net $torder { if {[dict exists $s $net]} { lappend r $net } }
    return $r
}
# width of a channel: 1.5 um to each cell side, 0.5 um between trunks
proc chwidth {c} {
    set w 3.0
    foreach net [chnets $c] { set w [expr {$w + [tw $net] + 0.5}] }
    return [expr {$w - 0.5}]
}

# ---- x of the columns and channels ----
set xch(0) 0.0
set xg(0) [expr {[chwidth 0] + $gmw / 2}]
set xch(1) [expr {$xg(0) + $gmw / 2}]
set xg(1) [expr {$xch(1) + [chwidth 1] + $gmw / 2}]
set xch(2) [expr {$xg(1) + $gmw / 2}]
set xcm [expr {$xch(2) + [chwidth 2] - $cmx0}]
set xch(3) [expr {$xcm + $cmx1}]
set xend [expr {$xch(3) + [chwidth 3]}]
# trunk x in each channel
foreach c {0 1 2 3} {
    set x [expr {$xch($c) + 1.5}]
    foreach net [chnets $c] {
        set tx($c,$net) [expr {$x + [tw $net] / 2}]
        set x [expr {$x + [tw $net] + 0.5}]
    }
}

# ---- y: the capacitor array at the bottom, the bus band, the gm rows ----
set pitchx [expr {$unit + 1.2 + 7.0}]   ;# plate 1.2 um wider than the MIM, a 7 um street
set pitchy [expr {$unit + 1.2 + 1.0}]
set yarr 0.0
set ytoparr [expr {$yarr + $rows * $pitchy - 1.0}]
set y [expr {$ytoparr + 3.0}]
foreach net [lreverse $buses] {
    set y [expr {$y + [bw $net] / 2}]
    set yb($net) $y
    set y [expr {$y + [bw $net] / 2 + ([bw $net] > 1 ? 1.0 : 0.52)}]
}
set ygm(0) [expr {$y + 2.5}]
set ygm(1) [expr {$ygm(0) + $gmh + 2.0}]
set ycm(1) [expr {$ygm(0) + 3.05 + 40.0}]
set ycm(0) [expr {$ygm(0) + 3.05 + 5.0}]

# ---- the cells ----
foreach {name col row map} $gms {
    place gm $name $xg($col) $ygm($row)
    set org($name) [list $xg($col) $ygm($row)]
}
foreach {name k map} $cms {
    place cmfb $name $xcm $ycm($k)
    set org($name) [list $xcm $ycm($k)]
}

# ---- stubs and trunks ----
# each stub: the port's stack and a Metal5 wire to the trunk; cmfb's vp shares vn's height, so it
# first rises 2.2 um on Metal5
foreach c {0 1 2 3} {
    foreach st $stubs($c) {
        lassign $st name p net layer x y
        lassign $org($name) x0 y0
        set X [expr {$x0 + $x}]
        set Y [expr {$y0 + $y}]
        portstack $net $layer $X $Y
        if {$c == 3 && $p eq "vp"} {
            vwire m5 $net $X $Y [expr {$Y + 2.2}]
            set Y [expr {$Y + 2.2}]
        }
        hwire m5 $net $Y $X $tx($c,$net)
        via4 $net $tx($c,$net) $Y
        lappend ty($c,$net) $Y
    }
    foreach net [chnets $c] {
        set top [tcl::mathfunc::max {*}$ty($c,$net)]
        vwire m4 $net $tx($c,$net) $yb($net) $top [tw $net]
        via4 $net $tx($c,$net) $yb($net)
    }
}

# ---- the capacitor array ----
# street k lies left of column k; line x offsets in the street, each pair's order swapped in every
# other street so that n1p and n1n (outp and outn) have the same neighbours over the array
set loffs [list {n1p 2.0 n1n 2.8 vss 3.6 outp 4.4 outn 5.2} {n1n 2.0 n1p 2.8 vss 3.6 outn 4.4 outp 5.2}]
set loff [lindex $loffs 0]
# The lines and the trunks of the same five nets both reach the lowest buses: the array sits where
# every line keeps 0.5 um from each such trunk (edge to edge), the most room first, left of the
# cmfb channel.
set trunkx {}
foreach c {0 1 2 3} {
    foreach net [chnets $c] { if {[dict exists $loff $net]} { lappend trunkx [list $tx($c,$net) [tw $net]] } }
}
set best -1
for {set x0 0.0} {$x0 + $cols * $pitchx <= $xch(3)} {set x0 [expr {$x0 + 0.05}]} {
    set room 1e9
    for {set i 0} {$i < $cols} {incr i} {
        foreach {net off} $loff {
            foreach t $trunkx {
                lassign $t x w
                set room [expr {min($room, abs($x0 + $i * $pitchx + $off - $x) - $w / 2 - 0.15)}]
            }
        }
    }
    if {$room > $best} { set best $room; set xarr $x0 }
}
if {$best < 0.5} { error "the array's lines come within [format %.2f $best] um of a trunk" }
proc plate_x {i} { global xarr pitchx; return [expr {$xarr + $i * $pitchx + 7.0}] }
proc plate_y {j} { global yarr pitchy; return [expr {$yarr + $j * $pitchy}] }
proc linex {i net} {
    global xarr pitchx loffs
    return [expr {$xarr + $i * $pitchx + [dict get [lindex $loffs [expr {$i % 2}]] $net]}]
}
# one unit's cell, from the kit's generator, then copies of it
box 0 0 0 0
magic::gencell sg13g2::cap_cmim unit0 w $unit l $unit doports 0
set ucell [lsearch -inline -glob [cellname list children bq_hq_draw] cap_cmim*]
select cell unit0
delete
select clear
set half [expr {($unit + 1.2) / 2.0}]
for {set j 0} {$j < $rows} {incr j} {
    for {set i 0} {$i < $cols} {incr i} {
        set cx [expr {[plate_x $i] + $half}]
        set cy [expr {[plate_y $j] + $half}]
        box [um $cx] [um $cy] [um $cx] [um $cy]
        getcell $ucell child 0 0
        identify c${i}_$j
        select clear
        lassign $plates($kind($i,$j)) ntop nbot
        # bottom plate: a Metal5 tab 0.6 um wide from the plate's left edge to its line
        set xl [linex $i $nbot]
        set yt [expr {$cy - 3.5}]
        rect m5 [expr {$xl - 0.3}] [expr {$yt - 0.3}] [expr {[plate_x $i] + 0.5}] [expr {$yt + 0.3}] $nbot
        via4 $nbot $xl $yt
        lappend ly($i,$nbot) $yt
        # top plate: a TopMetal1 tab 2 um wide from the plate to a Metal5 island on its line
        set xl [linex $i $ntop]
        set yt [expr {$cy + 3.0}]
        rect m6 [expr {$xl - 1.0}] [expr {$yt - 1.0}] [expr {[plate_x $i] + 2.0}] [expr {$yt + 1.0}]
        rect m5 [expr {$xl - 0.5}] [expr {$yt - 0.5}] [expr {$xl + 0.5}] [expr {$yt + 0.5}] $ntop
        rect via5 [expr {$xl - 0.31}] [expr {$yt - 0.31}] [expr {$xl + 0.31}] [expr {$yt + 0.31}]
        via4 $ntop $xl $yt
        lappend ly($i,$ntop) $yt
    }
}
# the street lines, up to their buses; the vss lines also join vss2 on their way
for {set i 0} {$i < $cols} {incr i} {
    foreach {net off} $loff {
        if {![info exists ly($i,$net)]} continue
        set x [linex $i $net]
        vwire m4 $net $x [tcl::mathfunc::min {*}$ly($i,$net)] $yb($net)
        via4 $net $x $yb($net)
        lappend bx($net) $x
        if {$net eq "vss"} { via4 vss $x $yb(vss2); lappend bx(vss2) $x }
    }
}

# ---- buses: from the band's left edge to the last trunk or line of the net ----
foreach c {0 1 2 3} { foreach net [chnets $c] { lappend bx($net) $tx($c,$net) } }
set xlab 1.0
foreach net $buses {
    hwire m5 [expr {$net eq "vss2" ? "vss" : $net}] $yb($net) $xlab [tcl::mathfunc::max {*}$bx($net)] [bw $net]
}

# ======== the script's own check: no two nets touch on Metal4 or Metal5 ========
if {[checkshorts {m4 m5}]} { error "nets too close on the layers drawn by this script" }

# ======== ports, in the schematic's order, on their buses ========
set i 0
foreach net {inp inn outp outn cmo1 cmi1 cmo2 cmi2 vtp vtn vfp vfn vbp vcp vcn vbn vcm vdd vss} {
    portlabel $net m5 $xlab $yb($net) [incr i]
}

# ---- cell bq_hq (gm, cmfb and the unit MIM as subcells), written as .mag and GDS ----
cellname rename bq_hq_draw bq_hq
select top cell
puts "bq_hq bbox (um): [box values]"
save bq_hq
gds write bq_hq.gds
quit -noprompt
