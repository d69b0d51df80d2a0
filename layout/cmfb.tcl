# cmfb layout: the CM feedback amplifier of xschem/cmfb.sch, drawn with the kit's device generators.
# Run by layout/layout.mk from build/layout/; writes cmfb.mag and cmfb.gds there (flat).
#
# Floorplan (x right, y up; um). Three rows, one well each:
#   top    (y 16.8, n-well on vdd):  MB2 | MTA | MX | MTB    PMOS w=4u l=2u fingers, gates on pb
#   middle (y 7.6, one n-well a pair, on its source):  pair A (M1 M2) | pair B (M3 M4)
#   bottom (y 0, substrate):         MB1 | MDX | MD         NMOS
# Each pair is one ten-finger device (w=5u l=1u fingers) on one diffusion, source strips at its ends:
#   dummy, M1 M1, M2 M2 M2 M2, M1 M1, dummy   (strips ta ta x ta ctl ta ctl ta x ta ta),
# so M1 and M2 share one centroid; each end has a dummy finger whose gate, drain and source are all
# on ta, the pair's source and well (it draws no current and loads no node of the loop).
# Wiring: the generators' vertical Metal2 strips, horizontal Metal3 tracks across each row, vertical
# Metal4 trunks between rows; every device has its own guard ring (the well or substrate tie).

source [file join [file dirname [info script]] draw.tcl]

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# horizontal wire on a layer, 0.3 um wide, from x1 to x2 at y (ends 0.15 um past the centres given)
proc hwire {layer y x1 x2} {
    if {$x1 > $x2} { set t $x1; set x1 $x2; set x2 $t }
    rect $layer [expr {$x1 - 0.15}] [expr {$y - 0.15}] [expr {$x2 + 0.15}] [expr {$y + 0.15}]
}

proc vwire {layer x y1 y2} {
    if {$y1 > $y2} { set t $y1; set y1 $y2; set y2 $t }
    rect $layer [expr {$x - 0.15}] [expr {$y1 - 0.15}] [expr {$x + 0.15}] [expr {$y2 + 0.15}]
}

# a 0.2 um via square at (x, y); as the kit's via2_draw/via3_draw, the lower metal reaches
# 0.05 um past the cut north and south, the upper one east and west
proc via2 {x y} {
    rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    rect m2 [expr {$x - 0.1}] [expr {$y - 0.145}] [expr {$x + 0.1}] [expr {$y + 0.145}]
    rect m3 [expr {$x - 0.145}] [expr {$y - 0.1}] [expr {$x + 0.145}] [expr {$y + 0.1}]
}
proc via3 {x y} {
    rect via3 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    rect m4 [expr {$x - 0.1}] [expr {$y - 0.145}] [expr {$x + 0.1}] [expr {$y + 0.145}]
    rect m3 [expr {$x - 0.145}] [expr {$y - 0.1}] [expr {$x + 0.145}] [expr {$y + 0.1}]
}

# Metal1 of a guard ring up to Metal3 at (x, y) on one of its vertical sides
proc ringtap {x y} {
    rect m1 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
    rect m2 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    via2 $x $y
}

# One generated device, its centre moved to (cx, cy). Remembers its geometry for the wiring:
# finger pitch l + 0.38, strips (source/drain) k = 0..nf, gates j = 0..nf-1, gate contacts at
# +-(w/2 + 0.22), guard ring half sizes (nf*pitch/2 + 0.66, w/2 + 0.74).
proc device {name type w l nf cx cy} {
    global dev
    box 0 0 0 0
    magic::gencell sg13g2::$type $name w $w l $l nf $nf guard 1 doports 0
    select cell $name
    lassign [box values] x1 y1 x2 y2
    set dx [expr {$cx - ($x1 + $x2) / 2.0}]
    set dy [expr {$cy - ($y1 + $y2) / 2.0}]
    if {$dx >= 0} { move e [um $dx] } else { move w [um [expr {-$dx}]] }
    if {$dy >= 0} { move n [um $dy] } else { move s [um [expr {-$dy}]] }
    select clear
    set p [expr {$l + 0.38}]
    dict set dev $name [dict create cx $cx cy $cy p $p nf $nf w $w \
        pad [expr {$w / 2.0 + 0.22}] rx [expr {$nf * $p / 2.0 + 0.66}]]
}
proc strip {name k} {
    global dev
    set d [dict get $dev $name]
    return [expr {[dict get $d cx] + ($k - [dict get $d nf] / 2.0) * [dict get $d p]}]
}
proc gate {name j} {
    global dev
    set d [dict get $dev $name]
    return [expr {[dict get $d cx] + ($j + 0.5 - [dict get $d nf] / 2.0) * [dict get $d p]}]
}
proc padtop {name} { global dev; set d [dict get $dev $name]; return [expr {[dict get $d cy] + [dict get $d pad]}] }
proc padbot {name} { global dev; set d [dict get $dev $name]; return [expr {[dict get $d cy] - [dict get $d pad]}] }
# centre line of the guard ring's Metal1 on its left (-1) or right (+1) side
proc ringx {name side} {
    global dev
    set d [dict get $dev $name]
    return [expr {[dict get $d cx] + $side * ([dict get $d rx] - 0.15)}]
}

# a Metal3 track at y through the given strips of a device, via2 on each
proc sdtrack {name y strips {extra {}}} {
    set xs {}
    foreach k $strips { lappend xs [strip $name $k] }
    set all [concat $xs $extra]
    hwire m3 $y [tcl::mathfunc::min {*}$all] [tcl::mathfunc::max {*}$all]
    foreach x $xs { via2 $x $y }
}
# via2 on the gate contacts (Metal2 pads) of the given fingers, at y
proc gatevias {name y gates} {
    foreach j $gates { via2 [gate $name $j] $y }
}


# ---- cell ----
drc off
cellname rename (UNNAMED) cmfb_draw

set yn 0.0
set yp 7.6
set yt 16.8

# top row: PMOS on vdd, w=4u l=2u fingers (MB2 2, tails 3 each), rings 1 um apart
device MB2 sg13_hv_pmos 4 2 2 -15.83 $yt   ;# w=8u ng=2: pb diode
device MTA sg13_hv_pmos 4 2 3 -7.56 $yt    ;# w=12u ng=3: tail A
device MX  sg13_hv_pmos 4 2 3 1.90 $yt     ;# w=12u ng=3: fixed 7.5 uA into ctl
device MTB sg13_hv_pmos 4 2 3 11.36 $yt    ;# w=12u ng=3: tail B
# one n-well under the whole row (all on vdd)
# (the generator draws each device's well 0.62 um beyond its ring: w/2 + 0.74 + 0.62 = 3.36 um)
rect nwell [expr {[ringx MB2 -1] - 0.77}] [expr {$yt - 3.36}] [expr {[ringx MTB 1] + 0.77}] [expr {$yt + 3.36}]

# middle row: the two input pairs, each in its own n-well on its source (NW.b1: 1.8 um apart);
# w=20u of each device as 4 fingers of 5u (the schematic's ng=2 of 10u, same W and L)
device PA sg13_hv_pmos 5 1 10 -9.2 $yp     ;# M1 (vp) + M2 (vcm) + 2 dummies
device PB sg13_hv_pmos 5 1 10 9.2 $yp      ;# M3 (vn) + M4 (vcm) + 2 dummies

# bottom row: NMOS on vss
device MB1 sg13_hv_nmos 4 4 1 -13.0 $yn    ;# w=4u l=4u: vbn copy, 5 uA into MB2
device MDX sg13_hv_nmos 2 2 3 -4.93 $yn    ;# w=6u ng=3: x dump diode
device MD  sg13_hv_nmos 2 2 6 8.1 $yn      ;# w=12u ng=6: ctl diode

# ---- trunks (Metal4) x positions ----
set x_pb  -14.6
set x_ta  -9.0
set x_x   -6.0
set x_ctl  0.0
set x_tb  10.0

# ---- top row wiring ----
set y_g   [padtop MTA]               ;# gate contacts, pb
set y_vdd [expr {$yt + 0.9}]
set y_d   [expr {$yt - 0.9}]
# pb: every gate of the row on one track
hwire m3 $y_g [gate MB2 0] [gate MTB 2]
gatevias MB2 $y_g {0 1}
foreach m {MTA MX MTB} { gatevias $m $y_g {0 1 2} }
# vdd: sources and the four rings
hwire m3 $y_vdd [ringx MB2 -1] [strip MTB 3]
foreach {m ks} {MB2 {1} MTA {1 3} MX {1 3} MTB {1 3}} {
    foreach k $ks { via2 [strip $m $k] $y_vdd }
    ringtap [ringx $m -1] $y_vdd
}
# drains: pb (MB2), ta, ctl, tb, each to its trunk
sdtrack MB2 $y_d {0 2} $x_pb
sdtrack MTA $y_d {0 2} $x_ta
sdtrack MX  $y_d {0 2} $x_ctl
sdtrack MTB $y_d {0 2} $x_tb

# ---- middle row wiring ----
# fingers: 0 and 9 dummies, 1 2 7 8 the vp (vn) device, 3 4 5 6 the vcm device
# strips:  0 1 3 5 7 9 10 source (ta, tb), 2 8 drains on x, 4 6 drains on ctl
set y_in  [padtop PA]                ;# vp / vn gate contacts
set y_cm  [padbot PA]                ;# vcm gate contacts
set y_t   [expr {$yp + 1.5}]         ;# ta / tb
set y_x   [expr {$yp + 0.5}]         ;# x
set y_c   [expr {$yp - 0.5}]         ;# ctl
# vp on M1's fingers, vn on M3's
hwire m3 $y_in [gate PA 1] [gate PA 8]
gatevias PA $y_in {1 2 7 8}
hwire m3 $y_in [gate PB 1] [gate PB 8]
gatevias PB $y_in {1 2 7 8}
# vcm on M2's and M4's fingers, one track under both pairs
hwire m3 $y_cm [gate PA 3] [gate PB 6]
gatevias PA $y_cm {3 4 5 6}
gatevias PB $y_cm {3 4 5 6}
# tails and the wells: ta to pair A's left ring, tb to pair B's right ring
sdtrack PA $y_t {0 1 3 5 7 9 10} [list [ringx PA -1] $x_ta]
ringtap [ringx PA -1] $y_t
sdtrack PB $y_t {0 1 3 5 7 9 10} [list [ringx PB 1] $x_tb]
ringtap [ringx PB 1] $y_t
# x: the vp/vn-side drains of both pairs
hwire m3 $y_x [strip PA 2] [strip PB 8]
foreach m {PA PB} { foreach k {2 8} { via2 [strip $m $k] $y_x } }
# ctl: the vcm-side drains
hwire m3 $y_c [strip PA 4] [strip PB 6]
foreach m {PA PB} { foreach k {4 6} { via2 [strip $m $k] $y_c } }
# dummy fingers 0 and 9: gate contact to the outer strip on Metal2 (gate = drain = source = ta)
foreach m {PA PB} {
    set top [padtop $m]
    set stop [expr {[dict get [dict get $dev $m] cy] + [dict get [dict get $dev $m] w] / 2.0 - 0.1}]
    set s0 [strip $m 0]
    rect m2 [expr {$s0 - 0.1}] $stop [gate $m 0] [expr {$top + 0.145}]
    set s10 [strip $m 10]
    rect m2 [gate $m 9] $stop [expr {$s10 + 0.1}] [expr {$top + 0.145}]
}

# ---- bottom row wiring ----
set y_nd  [expr {$yn + 0.45}]        ;# drains
set y_ns  [expr {$yn - 0.45}]        ;# sources, vss
set y_ng  [padtop MD]                ;# MD / MDX gate contacts
# vss: sources and the three rings
hwire m3 $y_ns [ringx MB1 -1] [strip MD 5]
via2 [strip MB1 1] $y_ns
foreach k {1 3} { via2 [strip MDX $k] $y_ns }
foreach k {1 3 5} { via2 [strip MD $k] $y_ns }
foreach m {MB1 MDX MD} { ringtap [ringx $m -1] $y_ns }
# MB1: drain pb to its trunk, gate vbn
sdtrack MB1 $y_nd {0} $x_pb
set y_vbn [padtop MB1]
hwire m3 $y_vbn [expr {[gate MB1 0] - 0.6}] [expr {[gate MB1 0] + 0.6}]
gatevias MB1 $y_vbn {0}
# MDX: drains and gates on x
sdtrack MDX $y_nd {0 2} $x_x
hwire m3 $y_ng [gate MDX 0] [gate MDX 2]
gatevias MDX $y_ng {0 1 2}
# MD: drains and gates on ctl
sdtrack MD $y_nd {0 2 4 6} $x_ctl
hwire m3 $y_ng $x_ctl [gate MD 5]
gatevias MD $y_ng {0 1 2 3 4 5}

# ---- trunks ----
vwire m4 $x_pb $y_g $y_nd
foreach y [list $y_g $y_d $y_nd] { via3 $x_pb $y }
vwire m4 $x_ta $y_d $y_t
foreach y [list $y_d $y_t] { via3 $x_ta $y }
vwire m4 $x_tb $y_d $y_t
foreach y [list $y_d $y_t] { via3 $x_tb $y }
vwire m4 $x_ctl $y_d $y_nd
foreach y [list $y_d $y_c $y_ng $y_nd] { via3 $x_ctl $y }
vwire m4 $x_x $y_x $y_nd
foreach y [list $y_x $y_ng $y_nd] { via3 $x_x $y }

# ---- ports, in the schematic's order ----
portlabel vp  m3 [gate PA 1] $y_in 1
portlabel vn  m3 [gate PB 8] $y_in 2
portlabel vcm m3 0.0 $y_cm 3
portlabel ctl m3 [expr {$x_ctl + 1.0}] $y_c 4
portlabel vbn m3 [gate MB1 0] $y_vbn 5
portlabel vdd m3 [ringx MB2 -1] $y_vdd 6
portlabel vss m3 [ringx MB1 -1] $y_ns 7

# ---- flat cell cmfb, written as .mag and GDS ----
select top cell
flatten cmfb
load cmfb
select top cell
puts "cmfb bbox (um): [box values]"
save cmfb
gds write cmfb.gds
quit -noprompt
