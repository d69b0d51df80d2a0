# bias layout: the plain mirrors of xschem/bias.sch, drawn with the kit's device generators.
# Run by layout/layout.mk from build/layout/; writes bias.mag and bias.gds there (flat). Helpers from
# layout/draw.tcl (net-named wires, the script's own short check), plus a channel router.
#
# Floorplan (x right, y up; um). Three bands of devices, each device in its own guard ring, with a
# routing channel under, between and over them; the vcm divider at the right:
#   band 1 (substrate)  NMOS l=4u on iref, tops aligned:  dummy MCPS MU M0 MFPS MBPS MDBN dummy
#                       (M0's two fingers at the centre; MU, the iunit copy, and MFPS, the I_T0 copy,
#                       beside it)
#   band 2 (substrate)  cascodes MUC, MFPC; the vcn stack MDCN1, MDCN2; the vfn reference MDFN as one
#                       diffusion  dummy MDFN MDFN dummy
#   band 3 (one n-well) the vcp stack MDCP1, MDCP2; dummy MBNS MDBP MCNS dummy (vbp, bottoms
#                       aligned); the vfp reference MDFP with its copy MFNS as one diffusion,
#                       dummy MDFP MFNS MFNS MDFP dummy (strips vfp vfp vdd vfn vdd vfp vfp: one
#                       centroid, each end dummy shorted on vfp)
#   right               RV1 and RV2 (rppd 1u x 240u each) as four 60u bars each, one ring,
#                       dummy A B B A A B B A dummy (one centroid), bars in series on Metal3
# Routing: every strip, gate contact and ring tap that a net needs gets a via stack to Metal4 and a
# vertical Metal4 stub to that net's Metal3 track in the channel next to its band; the tracks of one
# net in different channels meet on a Metal4 trunk between the bands and the divider.

# ---- device sizes, from xschem/bias.sch: W and L in um, ng ----
set sizes {
    M0    {nmos 8    4  2}
    MU    {nmos 4    4  1}
    MBPS  {nmos 4    4  1}
    MCPS  {nmos 4    4  1}
    MDBN  {nmos 4    4  1}
    MFPS  {nmos 12.8 4  1}
    MUC   {nmos 4    1  1}
    MFPC  {nmos 12.8 1  1}
    MDCN1 {nmos 10   1  1}
    MDCN2 {nmos 2    2  1}
    MDFN  {nmos 16   12 2}
    MDCP1 {pmos 20   1  1}
    MDCP2 {pmos 4    1  1}
    MBNS  {pmos 8    3  1}
    MDBP  {pmos 8    3  1}
    MCNS  {pmos 8    3  1}
    MDFP  {pmos 12   12 2}
    MFNS  {pmos 12   12 2}
    RV    {rppd 1    240}
}
source [file join [file dirname [info script]] draw.tcl]
proc same {a b} {
    if {[sz $a w] != [sz $b w] || [sz $a l] != [sz $b l] || [sz $a ng] != [sz $b ng]} {
        error "$a and $b share one array: give them one size"
    }
}
same MU MBPS; same MU MCPS; same MU MDBN; same MDFP MFNS; same MBNS MDBP; same MBNS MCNS
if {[wf M0] != [wf MU] || [sz M0 l] != [sz MU l]} { error "M0's fingers are the unit of MU" }
if {[sz MDFP ng] != 2 || [sz MDFN ng] != 2} { error "the vfp and vfn references are two fingers" }
set nbar 4   ;# bars a divider resistor
if {[sz RV l] / double($nbar) != 60} { error "RV: bars of 60 um" }


set wires {}

# One generated device, its centre at (cx, cy), with its guard ring. Finger pitch l + 0.38; strips
# k = 0..nf, gates j = 0..nf-1, gate contacts (Metal2) at +-(w/2 + 0.22); ring outer edge at
# (nf*pitch/2 + 0.66, w/2 + 0.74); the cell (a PMOS's n-well) reaches (nf*pitch/2 + 0.97,
# w/2 + 1.05) for NMOS, (+1.28, +1.36) for PMOS.
set dev {}
set taken {}



# ---- the channel router ----
# pin: a point with Metal3 on it (a via2 on a strip or gate contact, a ring tap) that goes on Metal4
# to net's track in channel ch. Tracks: chan(ch) is the channel's lowest track y, order(ch) its nets
# bottom up, 0.6 um apart. A net with a trunk x (trunk(net)) reaches it from every channel it is in.
set pins {}
# a ring tap on the ring's left (-1) or right (1) side, just under (dir -1) or over (dir 1) the
# diffusion, clear of the strips' via stacks
proc rpin {net name side dir ch} {
    set x [ringx $name $side]
    set y [expr {[dv $name cy] + $dir * ([dv $name w] / 2.0 + 0.35)}]
    ringtap $net $x $y
    pin $net $x $y $ch
}
proc track {ch net} {
    global chan order
    set i [lsearch -exact $order($ch) $net]
    if {$i < 0} { error "channel $ch has no track for $net" }
    return [expr {$chan($ch) + 0.6 * $i}]
}
proc route {} {
    global pins trunk chan order
    foreach p $pins {
        lassign $p net x y ch
        set t [track $ch $net]
        vwire m4 $net $x $y $t
        via3 $net $x $t
        lappend xs($ch,$net) $x
    }
    foreach ch [array names order] {
        foreach net $order($ch) {
            set all {}
            if {[info exists xs($ch,$net)]} { set all $xs($ch,$net) }
            if {[info exists trunk($net)]} {
                lappend all $trunk($net)
                via3 $net $trunk($net) [track $ch $net]
                lappend ty($net) [track $ch $net]
            }
            # a port's track of one pin: 1 um long, for its label
            if {[llength $all] == 1 && [lsearch $::ports $net] >= 0} { lappend all [expr {$all + 1.0}] }
            if {[llength $all] < 2} { error "track $net in channel $ch joins nothing" }
            hwire m3 $net [track $ch $net] [tcl::mathfunc::min {*}$all] [tcl::mathfunc::max {*}$all]
        }
    }
    foreach net [array names trunk] {
        if {[llength $ty($net)] < 2} { error "trunk $net meets one channel" }
        vwire m4 $net $trunk($net) [tcl::mathfunc::min {*}$ty($net)] [tcl::mathfunc::max {*}$ty($net)]
    }
}
proc chanheight {ch} { global order; return [expr {0.6 * [llength $order($ch)] + 0.6}] }


# ---- cell ----
drc off
cellname rename (UNNAMED) bias_draw

set ports {iref iunit vfp vfn vbp vcp vcn vbn vcm vdd vss}

# channel nets, bottom up (the nets of the band under a channel nearest to it)
set order(0) {vss rb2 ra2 vcm vdd}
set order(1) {iref vcp vbp vbn dmu dfps vss}
set order(2) {iunit acn vfn vfp vcn vbp vbn vcp acp}
set order(3) {vdd ra1 rb1 ra3 rb3}

# a row of devices left to right from x0 with gaps; each entry {name type w l nf}; tops at ytop
# (align t), bottoms at ybot (align b) or centres at yc (align c)
proc row {x0 gap align y entries} {
    set x $x0
    foreach e $entries {
        lassign $e name type w l nf
        set hx [halfx $type $l $nf]
        set hy [halfy $type $w]
        switch $align {
            t { set cy [expr {$y - $hy}] }
            b { set cy [expr {$y + $hy}] }
            c { set cy $y }
        }
        device $name $type $w $l $nf [expr {$x + $hx}] $cy
        set x [expr {$x + 2 * $hx + $gap}]
    }
    return $x
}

# ======== band 1: NMOS l=4u on iref ========
set chan(0) 0.0
set u [sz MU w]; set lu [sz MU l]
# tallest device of the band: MFPS
set ytop1 [expr {$chan(0) + [chanheight 0] + 2 * [halfy nmos [sz MFPS w]]}]
set xend1 [row 0.0 0.6 t $ytop1 [list \
    [list D1A nmos $u $lu 1] [list MCPS nmos $u $lu 1] [list MU nmos $u $lu 1] \
    [list M0 nmos [wf M0] [sz M0 l] 2] [list MFPS nmos [sz MFPS w] [sz MFPS l] 1] \
    [list MBPS nmos $u $lu 1] [list MDBN nmos $u $lu 1] [list D1B nmos $u $lu 1]]]
# sources and rings down to channel 0
foreach m {D1A MCPS MU MFPS MBPS MDBN D1B} { spin vss $m 0 -0.6 0; rpin vss $m -1 -1 0 }
foreach k {0 2} { spin vss M0 $k -0.6 0 }
rpin vss M0 -1 -1 0
# the dummies: the second strip and the gate on vss
foreach m {D1A D1B} { spin vss $m 1 -0.6 0; gatetie vss $m 0 0 b }
# drains up to channel 1
foreach {m net} {MCPS vcp MU dmu M0 iref MFPS dfps MBPS vbp MDBN vbn} { spin $net $m 1 0.6 1 }
# iref on the top gate contacts of MCPS .. MBPS, up at M0
set y [padtop M0]
foreach m {MCPS MU MFPS MBPS} { gc iref $m 0 t }
gc iref M0 1 t
gpin iref M0 0 t 1
hwire m3 iref $y [gate MCPS 0] [gate MBPS 0]
gpin vbn MDBN 0 t 1
set top1 $ytop1

# ======== band 2: cascodes, vcn stack, vfn reference ========
set chan(1) [expr {$top1 + 0.6}]
set yc2 [expr {$chan(1) + [chanheight 1] + [halfy nmos [sz MFPC w]]}]   ;# MFPC the tallest
set xend2 [row 0.0 0.6 c $yc2 [list \
    [list MUC nmos [sz MUC w] [sz MUC l] 1] [list MFPC nmos [sz MFPC w] [sz MFPC l] 1] \
    [list MDCN1 nmos [sz MDCN1 w] [sz MDCN1 l] 1] [list MDCN2 nmos [sz MDCN2 w] [sz MDCN2 l] 1] \
    [list FN nmos [wf MDFN] [sz MDFN l] 4]]]
# MUC: source dmu, drain iunit, gate vcn; MFPC: source dfps, drain vfp, gate vcn
spin dmu MUC 0 -0.6 1;  spin iunit MUC 1 0.6 2;  gpin vcn MUC 0 t 2;  rpin vss MUC -1 -1 1
spin dfps MFPC 0 -0.6 1; spin vfp MFPC 1 0.6 2; gpin vcn MFPC 0 t 2; rpin vss MFPC -1 -1 1
# MDCN1: the lower diode (acn), source vss; MDCN2: the upper diode (vcn) on acn
spin vss MDCN1 0 -0.6 1; spin acn MDCN1 1 0.6 2; gpin acn MDCN1 0 t 2; rpin vss MDCN1 -1 -1 1
spin acn MDCN2 0 0.0 2;  spin vcn MDCN2 1 0.0 2; gpin vcn MDCN2 0 t 2; rpin vss MDCN2 -1 -1 1
# MDFN: fingers 1 and 2 (strips vss vss vfn vss vss), dummies 0 and 3 on vss
foreach k {0 1 3 4} { spin vss FN $k -0.6 1 }
spin vfn FN 2 0.6 2
gatetie vss FN 0 0 b
gatetie vss FN 3 4 b
gc vfn FN 1 t
gpin vfn FN 2 t 2
hwire m3 vfn [padtop FN] [gate FN 1] [gate FN 2]
rpin vss FN -1 -1 1
set top2 [expr {$yc2 + [halfy nmos [sz MFPC w]]}]
foreach m {MUC MFPC MDCN1 MDCN2} { set top2 [expr {max($top2, [top $m])}] }

# ======== band 3: PMOS, one n-well on vdd, bottoms aligned ========
set chan(2) [expr {$top2 + 0.6}]
set ybot3 [expr {$chan(2) + [chanheight 2] + 0.3}]
set lb [sz MBNS l]; set wb [sz MBNS w]
set xend3 [row 0.0 0.0 b $ybot3 [list \
    [list MDCP1 pmos [sz MDCP1 w] [sz MDCP1 l] 1] [list MDCP2 pmos [sz MDCP2 w] [sz MDCP2 l] 1] \
    [list D3A pmos $wb $lb 1] [list MBNS pmos $wb $lb 1] [list MDBP pmos $wb $lb 1] \
    [list MCNS pmos $wb $lb 1] [list D3B pmos $wb $lb 1] \
    [list PF pmos [wf MDFP] [sz MDFP l] 6]]]
# vcp stack: MDCP1 (acp diode, source vdd), MDCP2 (vcp diode, source acp)
spin vdd MDCP1 0 0.6 3; spin acp MDCP1 1 -0.6 2; gpin acp MDCP1 0 b 2
spin acp MDCP2 0 -0.6 2; spin vcp MDCP2 1 -0.6 2; gpin vcp MDCP2 0 b 2
# vbp group: MBNS (vbn), MDBP (vbp diode), MCNS (vcn), dummies on vdd
foreach m {D3A MBNS MDBP MCNS D3B} { spin vdd $m 0 0.6 3 }
foreach m {D3A D3B} { spin vdd $m 1 0.6 3; gatetie vdd $m 0 0 t }
foreach {m net} {MBNS vbn MDBP vbp MCNS vcn} { spin $net $m 1 -0.6 2 }
foreach m {MBNS MCNS} { gc vbp $m 0 b }
gpin vbp MDBP 0 b 2
hwire m3 vbp [padbot MDBP] [gate MBNS 0] [gate MCNS 0]
# MDFP/MFNS: fingers 1 4 MDFP, 2 3 MFNS, 0 5 dummies; every gate on vfp (bottom contacts)
foreach k {0 1 5 6} { spin vfp PF $k -0.6 2 }
foreach k {2 4} { spin vdd PF $k 0.6 3 }
spin vfn PF 3 -0.6 2
gtrack vfp PF b {0 1 2 3 4}
gpin vfp PF 5 b 2
hwire m3 vfp [padbot PF] [gate PF 4] [gate PF 5]
# rings (the well) on vdd, up
foreach m {MDCP1 MDCP2 D3A MBNS MDBP MCNS D3B PF} { rpin vdd $m -1 1 3 }
set top3 0
foreach m {MDCP1 MDCP2 D3A MBNS MDBP MCNS D3B PF} { set top3 [expr {max($top3, [top $m])}] }
# one n-well under the band
rect nwell [expr {[dv MDCP1 cx] - [dv MDCP1 hx]}] $ybot3 [expr {[dv PF cx] + [dv PF hx]}] $top3
set chan(3) [expr {$top3 + 0.6}]

# ======== trunks and the divider ========
set xdev [expr {max($xend1, $xend2, $xend3)}]
set i 0
foreach net {vss vdd vcp vbp vbn} {
    set trunk($net) [expr {$xdev + 0.5 + 0.6 * $i}]
    incr i
}
# RV1 (A: vdd to vcm) and RV2 (B: vcm to vss), bars 1..8 as A B B A A B B A, 0 and 9 dummies
set wr [sz RV w]
set lr [expr {[sz RV l] / double($nbar)}]
set nx [expr {2 * $nbar + 2}]
set pr [expr {$wr + 0.48}]
set rcx [expr {$trunk(vbn) + 2.0 + ($nx - 1) / 2.0 * $pr + $wr / 2.0 + 0.71}]
# bottom ring edge 1.5 over channel 0's top track, top ring edge 1.5 under channel 3
set rcy [expr {$chan(0) + [chanheight 0] + 1.5 + $lr / 2.0 + 1.14}]
if {$rcy + $lr / 2.0 + 1.14 + 1.0 > $chan(3)} {
    set chan(3) [expr {$rcy + $lr / 2.0 + 1.14 + 1.0}]
}
place rppd RV [list w $wr l $lr nx $nx guard 1 bar 0 doports 0] $rcx $rcy
set yrb [expr {$rcy - $lr / 2.0 - 0.24}]
set yrt [expr {$rcy + $lr / 2.0 + 0.24}]
proc head {net i side} {
    global yrb yrt
    set y [expr {$side eq "b" ? $yrb : $yrt}]
    set ch [expr {$side eq "b" ? 0 : 3}]
    claim "bar $i $side" $net
    via2 $net [barx $i] $y
    pin $net [barx $i] $y $ch
}
# chains: A 1(b vdd) t 4 b 5 t 8 (b vcm);  B 2 (b vcm) t 3 b 6 t 7 (b vss)
head vdd 1 b; head ra1 1 t; head ra1 4 t; head ra2 4 b; head ra2 5 b; head ra3 5 t; head ra3 8 t; head vcm 8 b
head vcm 2 b; head rb1 2 t; head rb1 3 t; head rb2 3 b; head rb2 6 b; head rb3 6 t; head rb3 7 t; head vss 7 b
# dummy bars: both heads on Metal1 to the ring (the substrate), the bottom one also to vss
foreach i {0 9} {
    set x [barx $i]
    foreach side {-1 1} {
        set y1 [expr {$rcy + $side * ($lr / 2.0 + 0.99)}]
        set y2 [expr {$rcy + $side * ($lr / 2.0 + 0.24)}]
        rect m1 [expr {$x - 0.3}] [tcl::mathfunc::min $y1 $y2] [expr {$x + 0.3}] [tcl::mathfunc::max $y1 $y2]
    }
    head vss $i b
}

route
if {[checkshorts {m3 m4}]} { error "nets too close on the layers drawn by this script" }

# ======== ports, in the schematic's order ========
proc tlabel {net ch idx {layer m3}} {
    global trunk
    set y [track $ch $net]
    if {[info exists trunk($net)]} { set x $trunk($net) } else {
        global pins
        foreach p $pins { if {[lindex $p 0] eq $net && [lindex $p 3] == $ch} { set x [lindex $p 1]; break } }
    }
    portlabel $net $layer $x $y $idx
}
tlabel iref  1 1
tlabel iunit 2 2
tlabel vfp   2 3
tlabel vfn   2 4
tlabel vbp   2 5
tlabel vcp   2 6
tlabel vcn   2 7
tlabel vbn   2 8
tlabel vcm   0 9
tlabel vdd   3 10
tlabel vss   0 11

# ---- flat cell bias, written as .mag and GDS ----
select top cell
flatten bias
load bias
select top cell
puts "bias bbox (um): [box values]"
save bias
gds write bias.gds
quit -noprompt
