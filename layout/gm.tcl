# gm layout: the transconductor of xschem/gm.sch, drawn with the kit's device generators.
# Run by layout/layout.mk from build/layout/; writes gm.mag and gm.gds there (flat). Helpers from
# layout/draw.tcl (a net name on every wire, so that the script checks its own shorts).
#
# Floorplan (x right, y up; um; side p at x < 0, side n mirrored at x > 0). Bands, bottom to top:
#   A  tune NMOS: tn in two rows, each device's fingers in pairs, the pairs crossed between the
#      rows (tn_p tn_p tn_n tn_n over tn_n tn_n tn_p tn_p: one centroid), under fn in one row
#      fn_p fn_p fn_n fn_n fn_n fn_n fn_p fn_p; a dummy finger at both ends of every row
#   B  tune PMOS, one n-well on vdd: fp under tp, each row as fn's, dummies at the row ends
#   C  the cascodes MC7, MC7' (one row), and above it the mirror group in three rows about one
#      centre: M7 and M7' of both sides as eight fingers in four two-finger islands, two rows,
#      each device's two fingers point-symmetric about the centre,
#        upper row  [M7n M7'n] [M7'p M7p]        dummy islands at both row ends
#        lower row  [M7p M7'p] [M7'n M7n]
#      and between them M3 (its own L) as  [M3p M3n] [M3n M3p],  dummy islands at the row ends
#   D  the split tails (one device, tail_p tail_n tail_n tail_p twice) left; R_T p, R_S, R_T n
#      interleaved with two dummy bars in the centre, R_T's G end down, its D end up
#   E  the input pair, ABBA in three n-wells (each on its own source):  M1p/2 | M1n | M1p/2,
#      a dummy finger at each end of each well
#   F  PMOS output mirrors: per side MP2 and MP1 interleaved on one diffusion (MP2 MP1 MP1 MP2
#      twice, shared sources, a dummy finger at each end), the cascodes MPC1, MPC2 (one n-well)
#   M  C_C's four capacitors in a row, CCp CTp | CTn CCn, each two MIMs one over the other (plates
#      joined), over the outputs' fixed CM paths: under each CC its side's CM source MCS and
#      cascode MCC (one n-well), under each CT its side's trim MTR,
#      cascode MTC and fixed sink MFS; the bias lines of the band on Metal3 buses under the MIMs'
#      top edge. Bottom plates on the inputs (the two of a side joined on Metal5, reached from the
#      input pair by a Metal4 trunk), top plates on cs and tr straight above their devices.
# Wiring: the generators' vertical Metal2 strips, horizontal Metal3 tracks, vertical Metal4 trunks;
# the nets D (dp dn), G (gp gn) and S (sp sn) on the shortest trunks, next to the arrays' centre;
# each output's devices on its own side; D, G and y nowhere near the MIMs (band M lies above band F,
# and only the inputs, cs, tr, out and bias lines reach it). The MIMs are Metal5/TopMetal1;
# Metal5 is used nowhere else, so the level above may cross the cell on Metal5 below band M.

# ---- device sizes, from xschem/gm.sch (both sides alike): W and L in um, ng as in the schematic
# (the layout draws ng fingers of W/ng each) ----
set sizes {
    MTAIL   {pmos   48    3     4}
    M1      {pmos   112   0.7   16}
    M3      {nmos   17    4.24  2}
    M7      {nmos   12    3     2}
    M7B     {nmos   12    3     2}
    MC7     {nmos   16    2     4}
    MC7B    {nmos   16    2     4}
    MP1     {pmos   12    2     4}
    MP2     {pmos   12    2     4}
    MPC1    {pmos   24    1     4}
    MPC2    {pmos   24    1     4}
    MTP     {pmos   24    12    4}
    MFP     {pmos   24    12    4}
    MTN     {nmos   64    24    4}
    MFN     {nmos   32    12    4}
    MCS     {pmos   32    6     4}
    MCC     {pmos   40    1     8}
    MTR     {nmos   4     2     2}
    MTC     {nmos   40    1     8}
    MFS     {nmos   4.2   12    1}
    RT      {rhigh  4     22}
    RS      {rhigh  6     25}
    CC      {cmim   30    17.15 2}
}
# CC: each of the four capacitors, CCp (csp, top plate, to inn), CTp (trp to inn), CCn (csn to inp),
# CTn (trn to inp), as ng MIMs of W x L in parallel (the kit's generator draws a cap_cmim 30 um a
# side at most)

source [file join [file dirname [info script]] draw.tcl]
proc same {a b} {
    if {[sz $a w] != [sz $b w] || [sz $a l] != [sz $b l] || [sz $a ng] != [sz $b ng]} {
        error "$a and $b share one array: give them one size"
    }
}
same M7 M7B; same MC7 MC7B; same MP1 MP2; same MPC1 MPC2; same MTP MFP
if {[sz M1 ng] % 4} { error "M1: ng must be a multiple of 4 (two halves of even finger counts)" }
foreach m {M3 M7} { if {[sz $m ng] != 2} { error "$m: the mirror group is drawn as two fingers a device" } }
foreach m {MTN MFN MTP MTAIL MP1} {
    if {[sz $m ng] != 4} { error "$m: its rows are drawn with four fingers a device" }
}

# Every wire is painted with its net; the script stops on a short between two nets (same layer,
# overlapping or closer than the layer's spacing).
set wires {}

# Each device (device in layout/draw.tcl): one generated cell centred at (cx, cy), with its guard ring.
# Finger pitch l + 0.38; strips (source/drain) k = 0..nf, gates j = 0..nf-1, gate contacts
# (Metal2 pads) at +-(w/2 + 0.22); ring outer edge at (nf*pitch/2 + 0.66, w/2 + 0.74); the cell
# (the PMOS's n-well) reaches (nf*pitch/2 + 0.97, w/2 + 1.05) for NMOS, (+1.28, +1.36) for PMOS.
set dev {}
set taken {}
# a height inside the strips: f from -1 (bottom) to 1 (top)
proc sy {name f} { return [expr {[dv $name cy] + $f * ([dv $name w] / 2.0 - 0.2)}] }
proc left {name} { return [expr {[dv $name cx] - [dv $name hx]}] }
proc right {name} { return [expr {[dv $name cx] + [dv $name hx]}] }

# a Metal3 track at y through strips ks of a device (via2 on each), reaching the x values in extra
proc sdtrack {net name y ks {extra {}}} {
    set xs {}
    foreach k $ks { lappend xs [strip $name $k]; sd $net $name $k $y }
    set all [concat $xs $extra]
    hwire m3 $net $y [tcl::mathfunc::min {*}$all] [tcl::mathfunc::max {*}$all]
}
# a Metal3 track on the top or bottom gate contacts of fingers js, reaching extra
proc gtrack {net name side js {extra {}}} {
    set y [expr {$side eq "t" ? [padtop $name] : [padbot $name]}]
    set xs {}
    foreach j $js { lappend xs [gate $name $j]; gc $net $name $j $side }
    set all [concat $xs $extra]
    hwire m3 $net $y [tcl::mathfunc::min {*}$all] [tcl::mathfunc::max {*}$all]
    return $y
}
# a Metal4 trunk at x from y1 to y2 with via3 at each y of ys
proc trunk {net x y1 y2 {ys {}}} {
    vwire m4 $net $x $y1 $y2
    foreach y $ys { via3 $net $x $y }
}
proc sd4 {net name k y} { sd $net $name $k $y; stack $net [strip $name $k] $y }
# Metal2 gate contacts of short fingers are under the minimum Metal2 area (M2.d, 0.144 um2): each
# one grows away from the channel to 0.52 um (from 0.29)
proc padfix {name} {
    set len [expr {[dv $name l] - 0.22}]
    if {$len * 0.29 >= 0.15} return
    for {set j 0} {$j < [dv $name nf]} {incr j} {
        set g [gate $name $j]
        rect m2 [expr {$g - $len / 2}] [expr {[padtop $name] - 0.145}] [expr {$g + $len / 2}] [expr {[padtop $name] + 0.375}]
        rect m2 [expr {$g - $len / 2}] [expr {[padbot $name] - 0.375}] [expr {$g + $len / 2}] [expr {[padbot $name] + 0.145}]
    }
}
# Mirrored devices (side n, x > 0) take their strips and fingers from the far end, so each line
# below is written once for both sides: k counts from the device's outer end.
set side -1
proc ms {name k} { global side; return [expr {$side > 0 ? [dv $name nf] - $k : $k}] }
proc mg {name j} { global side; return [expr {$side > 0 ? [dv $name nf] - 1 - $j : $j}] }

# ---- the tune rows: one diffusion, fingers in a pattern of A (side p's device), B (side n's) and
# D (dummy). A strip between two fingers of one device is that device's drain, every other strip
# the supply; a dummy's gate is tied to its outer strip (the supply). ----
proc tunerow {name type w l pat cx cy} {
    global tpat
    set tpat($name) $pat
    set nf [llength $pat]
    if {[lindex $pat 0] ne "D" || [lindex $pat end] ne "D"} { error "$name: a dummy at both row ends" }
    device $name $type $w $l $nf $cx $cy
}
proc tkind {name k} {
    global tpat
    set pat $tpat($name)
    set nf [llength $pat]
    if {$k == 0 || $k == $nf} { return S }
    set a [lindex $pat [expr {$k - 1}]]
    set b [lindex $pat $k]
    if {$a ne $b || $a eq "D"} { return S }
    # inside a run of one device's fingers, drains and supplies alternate from the run's start
    set st [expr {$k - 1}]
    while {$st > 0 && [lindex $pat [expr {$st - 1}]] eq $a} { incr st -1 }
    return [expr {($k - $st) % 2 ? $a : "S"}]
}
proc tstrips {name kind} {
    set r {}
    for {set k 0} {$k <= [dv $name nf]} {incr k} { if {[tkind $name $k] eq $kind} { lappend r $k } }
    return $r
}
proc tfingers {name kind} {
    global tpat
    set r {}
    set j 0
    foreach f $tpat($name) { if {$f eq $kind} { lappend r $j }; incr j }
    return $r
}
# the centroid check of a row set: each device's fingers centred on x = 0 over the rows given
proc tcentroid {names} {
    foreach kind {A B} {
        set s 0.0; set n 0
        foreach m $names { foreach j [tfingers $m $kind] { set s [expr {$s + [gate $m $j]}]; incr n } }
        if {abs($s / $n) > 1e-6} { error "$names: device $kind off the centre ([expr {$s / $n}])" }
    }
}
# a tune row's wiring: the supply strips on a track to both ring sides and xsup; the drains of A
# and B on their own tracks to their trunks; the real gates on the top contacts (returns that
# track's y); the dummies' gates tied to the outer strips on the bottom contacts
proc tunewire {name sup xsup fS netA xA fA netB xB fB gnet {gextra {}}} {
    set y [sy $name $fS]
    sdtrack $sup $name $y [tstrips $name S] [list [ringx $name -1] [ringx $name 1] $xsup]
    ringtap $sup [ringx $name -1] $y
    ringtap $sup [ringx $name 1] $y
    via3 $sup $xsup $y
    set y [sy $name $fA]
    sdtrack $netA $name $y [tstrips $name A] $xA
    via3 $netA $xA $y
    set y [sy $name $fB]
    sdtrack $netB $name $y [tstrips $name B] $xB
    via3 $netB $xB $y
    set yg [gtrack $gnet $name t [lsort -integer [concat [tfingers $name A] [tfingers $name B]]] $gextra]
    foreach j [tfingers $name D] { gatetie $sup $name $j [expr {$j == 0 ? 0 : [dv $name nf]}] b }
    return $yg
}


# ---- cell ----
drc off
cellname rename (UNNAMED) gm_draw

# trunks of the mirror's inner nets, D, G and y (side p; side n mirrored)
set x_x7 23.6
set x_x8 24.4
set x_d  25.6
set x_g  26.4
set x_y  27.6
set x_inn -10.0    ;# the inputs up to C_C's bottom plates (inp mirrored)
set x_outn 44.0    ;# the output trunks (outp mirrored)
foreach {n x} [list dp -$x_d dn $x_d gp -$x_g gn $x_g] { set to0($n) $x }

# ======== band A: tune NMOS ========
set wTN [wf MTN]
tunerow TN0 nmos $wTN [sz MTN l] {D A A B B D} 0 [halfy nmos $wTN]
tunerow TN1 nmos $wTN [sz MTN l] {D B B A A D} 0 [expr {[top TN0] + 1.5 + [halfy nmos $wTN]}]
set wFN [wf MFN]
tunerow FN nmos $wFN [sz MFN l] {D A A B B B B A A D} 0 [expr {[top TN1] + 1.5 + [halfy nmos $wFN]}]
tcentroid {TN0 TN1}
tcentroid {FN}
set wA [right TN0]
set x_vtn [expr {$wA + 1.0}]   ;# right edge: vtn (between the tn rows), vss, vcn
set x_vss [expr {$wA + 2.0}]
set x_vcn [expr {$wA + 3.0}]
set x_vfn [expr {-$wA - 1.0}]  ;# left edge: vfn, vdd, vbp
set x_vdd [expr {-$wA - 2.0}]
set x_vbp [expr {-$wA - 3.0}]
set yA_vtn0 [tunewire TN0 vss $x_vss -0.6 dp -$x_d 0.1 dn $x_d 0.6 vtn $x_vtn]
set yA_vtn1 [tunewire TN1 vss $x_vss -0.6 dp -$x_d 0.1 dn $x_d 0.6 vtn $x_vtn]
via3 vtn $x_vtn $yA_vtn0
via3 vtn $x_vtn $yA_vtn1
trunk vtn $x_vtn $yA_vtn0 $yA_vtn1
set yA_vfn [tunewire FN vss $x_vss -0.6 gp -$x_g 0.1 gn $x_g 0.6 vfn $x_vfn]
via3 vfn $x_vfn $yA_vfn
set yA_bot [sy TN0 -0.6]   ;# lowest vss
set yA_dp [sy TN0 0.1]; set yA_dn [sy TN0 0.6]   ;# lowest D and G of each side
set yA_gp [sy FN 0.1];  set yA_gn [sy FN 0.6]
set topA [top FN]

# ======== band B: tune PMOS, fp under tp, one n-well ========
set wP [wf MTP]
set lP [sz MTP l]
tunerow FP pmos $wP $lP {D A A B B B B A A D} 0 [expr {$topA + 1.6 + [halfy pmos $wP]}]
tunerow TP pmos $wP $lP {D A A B B B B A A D} 0 [expr {[top FP] + [halfy pmos $wP]}]
tcentroid {FP}
tcentroid {TP}
rect nwell [left FP] [bottom FP] [right TP] [top TP]
set yB_vfp [tunewire FP vdd $x_vdd -0.6 dp -$x_d 0.1 dn $x_d 0.6 vfp]
set yB_vtp [tunewire TP vdd $x_vdd -0.6 gp -$x_g 0.1 gn $x_g 0.6 vtp]
set yB_vdd [sy FP -0.6]
set topB [top TP]

# ======== band C, lower row: cascodes MC7, MC7' ========
# Each side's output is on its own side: at x < 0 sit MC7p (drain yp) and MC7'n (drain outp); the
# cascode sources x8 cross to the other side instead (in the mirror group's lines).
set hC [halfy nmos [wf MC7]]
set yC1 [expr {$topB + 1.0 + $hC}]   ;# NW.f1: the rings 0.62 from the well
set xc(MC7)  10.0
set xc(MC7B) [expr {$x_y + 0.6 + [halfx nmos [sz MC7B l] [sz MC7B ng]]}]
set L0 [expr {$yC1 - 0.6}]
set L1 $yC1
set L2 [expr {$yC1 + 0.6}]
set yC_vcn [expr {$yC1 + [wf MC7] / 2.0 + 0.22}]   ;# MC7's top contacts
foreach s {-1 1} sd_ {p n} od {n p} {
    set side $s
    device MC7$sd_ nmos [wf MC7] [sz MC7 l] [sz MC7 ng] [expr {$s * $xc(MC7)}] $yC1
    device MC7B$od nmos [wf MC7B] [sz MC7B l] [sz MC7B ng] [expr {$s * $xc(MC7B)}] $yC1
    set a MC7$sd_; set b MC7B$od
    set nf [dv $a nf]
    set src {}; for {set k 0} {$k <= $nf} {incr k 2} { lappend src [ms $a $k] }
    set drn {}; for {set k 1} {$k <= $nf} {incr k 2} { lappend drn [ms $a $k] }
    # MC7: sources x7 (to its trunk), drains y (to the y trunk)
    sdtrack x7$sd_ $a $L0 $src [expr {$s * $x_x7}]
    sdtrack y$sd_ $a $L1 $drn [expr {$s * $x_y}]
    via3 y$sd_ [expr {$s * $x_y}] $L1
    # MC7' of the other side: sources x8 of that side, drains out of this side
    sdtrack x8$od $b $L2 $src [expr {$s * $x_x8}]
    via3 x8$od [expr {$s * $x_x8}] $L2
    set x_out($sd_) [expr {$s * $x_outn}]
    sdtrack out$sd_ $b $L0 $drn $x_out($sd_)
    via3 out$sd_ $x_out($sd_) $L0
    # gates: vcn on MC7, MC7' (one line through their top contacts)
    foreach m [list $a $b] { for {set j 0} {$j < [dv $m nf]} {incr j} { gc vcn $m $j t } }
}
set side 0
hwire m3 vcn $yC_vcn [gate MC7Bn 0] $x_vcn
via3 vcn $x_vcn $yC_vcn
set topC1 [expr {$yC1 + $hC}]

# ======== band C, upper rows: the mirror group ========
# Two rows of four islands of M7 and M7' (two fingers each, end islands dummies on vss) with a row
# of four islands of M3 between them. Unit u = 0..3 of an M7 row is finger u%2 of island u/2+1;
# its drain is the island's outer strip on that side, its source the island's middle strip (vss).
set w7 [wf M7]
set l7 [sz M7 l]
set hy7 [halfy nmos $w7]
set pitch7 [expr {2 * [halfx nmos $l7 2] + 0.4}]
set w3 [wf M3]
set l3 [sz M3 l]
set hy3 [halfy nmos $w3]
set pitch3 [expr {2 * [halfx nmos $l3 2] + 0.4}]
set pl 1.0    ;# pitch of the lines under and over the M7 rows
set cy0 [expr {$yC_vcn + 0.6 + 3 * $pl + $w7 / 2.0 + 0.22}]
set cy3 [expr {$cy0 + $hy7 + 0.4 + $hy3}]
set cy1 [expr {$cy3 + $hy3 + 0.4 + $hy7}]
# device of each unit (drain net) in the lower and upper row, and the gate net of each island
set units(0) {M7p M7Bp M7Bn M7n}
set units(1) {M7n M7Bn M7Bp M7p}
set net_d(M7p) x7p;  set net_d(M7Bp) x8p
set net_d(M7n) x7n;  set net_d(M7Bn) x8n
foreach row {0 1} cy [list $cy0 $cy1] {
    for {set i 0} {$i < 4} {incr i} { device I$row$i nmos $w7 $l7 2 [expr {($i - 1.5) * $pitch7}] $cy }
    # vss: the middle strips and the dummies, on a track 0.2 above the centre; drain stacks 0.4 below
    set yv [expr {$cy + 0.2}]
    set ys [expr {$cy - 0.4}]
    for {set i 1} {$i < 3} {incr i} { sd vss I$row$i 1 $yv }
    foreach i {0 3} {
        foreach k {0 1 2} { sd vss I$row$i $k $yv }
        gatetie vss I$row$i 0 0 [expr {$row == 0 ? "t" : "b"}]
        gatetie vss I$row$i 1 2 [expr {$row == 0 ? "t" : "b"}]
    }
    ringtap vss [ringx I${row}0 -1] $yv
    ringtap vss [ringx I${row}3 1] $yv
    hwire m3 vss $yv [ringx I${row}0 -1] $x_vss
    via3 vss $x_vss $yv
    for {set u 0} {$u < 4} {incr u} {
        set m [lindex $units($row) $u]
        set isl I$row[expr {$u / 2 + 1}]
        set k [expr {$u % 2 == 0 ? 0 : 2}]
        sd4 $net_d($m) $isl $k $ys
        set ux($row,$u) [strip $isl $k]
    }
}
# gates of M7, M7': lower row gp (island 1) and gn (island 2) on their bottom contacts; upper row
# gn (island 1) on its bottom contacts, gp (island 2) on its top ones; each track to its G trunk
set gy(gp,0) [gtrack gp I01 b {0 1} [list -$x_g]]
set gy(gn,0) [gtrack gn I02 b {0 1} [list $x_g]]
set gy(gn,1) [gtrack gn I11 b {0 1} [list $x_g]]
set gy(gp,1) [gtrack gp I12 t {0 1} [list -$x_g]]
foreach {n x} [list gp -$x_g gn $x_g] { foreach r {0 1} { via3 $n $x $gy($n,$r) } }
# M3: islands J0..J3, J0 and J3 dummies; J1 = [M3p M3n], J2 = [M3n M3p] (drains on the outer
# strips, sources in the middle); each diode's gate tied to its drain on Metal2 (top contacts)
for {set i 0} {$i < 4} {incr i} { device J$i nmos $w3 $l3 2 [expr {($i - 1.5) * $pitch3}] $cy3 }
foreach i {0 3} {
    foreach k {0 1 2} { sd vss J$i $k $cy3 }
    gatetie vss J$i 0 0 t
    gatetie vss J$i 1 2 t
}
sd vss J1 1 $cy3
sd vss J2 1 $cy3
ringtap vss [ringx J0 -1] $cy3
ringtap vss [ringx J3 1] $cy3
hwire m3 vss $cy3 [ringx J0 -1] $x_vss
via3 vss $x_vss $cy3
gatetie dp J1 0 0 t
gatetie dn J1 1 2 t
gatetie dn J2 0 0 t
gatetie dp J2 1 2 t
set yM3_dp [expr {$cy3 - 2.0}]
set yM3_dn [expr {$cy3 + 2.0}]
sd dp J1 0 $yM3_dp
sd dp J2 2 $yM3_dp
hwire m3 dp $yM3_dp -$x_d [strip J2 2]
via3 dp -$x_d $yM3_dp
sd dn J1 2 $yM3_dn
sd dn J2 0 $yM3_dn
hwire m3 dn $yM3_dn [strip J1 2] $x_d
via3 dn $x_d $yM3_dn
# the M3 centroids
foreach {a b} [list [gate J1 0] [gate J2 1] [gate J1 1] [gate J2 0]] {
    if {abs($a + $b) > 1e-6} { error "M3: its fingers are off the centre" }
}
# Each drain net's lines run to its trunk: x7p, x8n to the left, x7n, x8p to the right.
foreach {n x_to} [list x7p -$x_x7 x8n -$x_x8 x7n $x_x7 x8p $x_x8] { set to($n) $x_to }
# lines under the lower row: units 0/3 (x7) nearest, then 1 (x8p, to the right) and 2 (x8n, to the
# left), which cross
set yb(0) [expr {$cy0 - $w7 / 2.0 - 0.22 - $pl}]
for {set u 1} {$u < 3} {incr u} { set yb($u) [expr {$yb(0) - $pl * $u}] }
foreach u {0 3 1 2} lev {0 0 1 2} {
    set n $net_d([lindex $units(0) $u])
    trunk $n $ux(0,$u) $yb($lev) [expr {$cy0 - 0.4}] [list $yb($lev)]
    hwire m3 $n $yb($lev) $ux(0,$u) $to($n)
    via3 $n $to($n) $yb($lev)
    set yl($n) $yb($lev)
}
# lines over the upper row: x8 of both sides (they do not overlap) nearest, then x7n, x7p
set ya0 [expr {$cy1 + $w7 / 2.0 + 0.22 + $pl}]
foreach u {1 2 0 3} lev {0 0 1 2} {
    set n $net_d([lindex $units(1) $u])
    set y [expr {$ya0 + $pl * $lev}]
    trunk $n $ux(1,$u) [expr {$cy1 - 0.4}] $y [list $y]
    hwire m3 $n $y $ux(1,$u) $to($n)
    via3 $n $to($n) $y
    set ya($n) $y
}
set topC [expr {$ya0 + $pl * 2 + 0.5}]
# the x7 and x8 trunks join the cascodes' sources, the lower row's lines and the upper row's
foreach sd_ {p n} s {-1 1} od {n p} {
    trunk x7$sd_ [expr {$s * $x_x7}] $L0 $ya(x7$sd_) [list $L0]
    trunk x8$od [expr {$s * $x_x8}] $L2 $ya(x8$od)
}

# ======== band D: split tails, R_T p, R_S, R_T n with dummy bars ========
proc rbar {name w l cx cy} {
    global dev
    place rhigh $name [list w $w l $l guard 1 bar 0 doports 0] $cx $cy
    # ends (Metal2 of the head contacts) at cy -+ (l/2 + 0.24); ring lines at w/2 + 0.56, l/2 + 0.99
    dict set dev $name [dict create cx $cx cy $cy w $w l $l \
        hx [expr {$w / 2.0 + 1.02}] hy [expr {$l / 2.0 + 1.45}] end [expr {$l / 2.0 + 0.24}]]
}
proc rend {name side} { return [expr {[dv $name cy] + $side * [dv $name end]}] }
# a dummy bar: each end tied on Metal1 to its guard ring (the substrate)
proc rdummy {name} {
    set cx [dv $name cx]
    foreach side {-1 1} {
        set y1 [expr {[dv $name cy] + $side * ([dv $name l] / 2.0 + 0.99)}]
        set y2 [expr {[rend $name $side]}]
        rect m1 [expr {$cx - 0.3}] [tcl::mathfunc::min $y1 $y2] [expr {$cx + 0.3}] [tcl::mathfunc::max $y1 $y2]
    }
}
set hRS [expr {[sz RS l] / 2.0 + 1.45}]
set yR [expr {$topC + 2.0 + $hRS}]
rbar RS  [sz RS w] [sz RS l] 0 $yR
set xrt [expr {[dv RS hx] + 0.4 + [sz RT w] / 2.0 + 1.02}]
set xrd [expr {$xrt + [sz RT w] + 2.04 + 0.4}]
rbar RTP [sz RT w] [sz RT l] [expr {-$xrt}] $yR
rbar RTN [sz RT w] [sz RT l] $xrt $yR
rbar RDL [sz RT w] [sz RT l] [expr {-$xrd}] $yR
rbar RDR [sz RT w] [sz RT l] $xrd $yR
rdummy RDL; rdummy RDR
set x_sp -0.8
set x_sn 0.8
# R_T: the end at G faces the mirror group below, the end at D the input pair above
foreach {r net_lo x_lo net_hi x_hi} [list RTP gp -$x_g dp -$x_d RTN gn $x_g dn $x_d] {
    via2 $net_lo [dv $r cx] [rend $r -1]
    hwire m3 $net_lo [rend $r -1] [dv $r cx] $x_lo
    via3 $net_lo $x_lo [rend $r -1]
    via2 $net_hi [dv $r cx] [rend $r 1]
    hwire m3 $net_hi [rend $r 1] [dv $r cx] $x_hi
    via3 $net_hi $x_hi [rend $r 1]
}
via2 sp 0 [rend RS -1]
hwire m3 sp [rend RS -1] 0 $x_sp
via3 sp $x_sp [rend RS -1]
via2 sn 0 [rend RS 1]
hwire m3 sn [rend RS 1] 0 $x_sn
via3 sn $x_sn [rend RS 1]
# tails: eight fingers tail_p tail_n tail_n tail_p twice, strips  sp vdd sn vdd sp vdd sn vdd sp
# (one well on vdd, left of the bars)
set wt [wf MTAIL]
set hxT [halfx pmos [sz MTAIL l] 8]
device TAIL pmos $wt [sz MTAIL l] 8 [expr {[dv RDL cx] - [dv RDL hx] - 1.5 - $hxT}] $yR
set yR_sp [expr {$yR + 1.0}]
set yR_sn [expr {$yR - 1.0}]
set yR_vdd [expr {$yR + 3.0}]
sdtrack sp TAIL $yR_sp {0 4 8} $x_sp
via3 sp $x_sp $yR_sp
sdtrack sn TAIL $yR_sn {2 6} $x_sn
via3 sn $x_sn $yR_sn
sdtrack vdd TAIL $yR_vdd {1 3 5 7} [list [ringx TAIL -1] $x_vdd]
ringtap vdd [ringx TAIL -1] $yR_vdd
via3 vdd $x_vdd $yR_vdd
set yR_vbp [gtrack vbp TAIL t {0 1 2 3 4 5 6 7} $x_vbp]
via3 vbp $x_vbp $yR_vbp
set topR [expr {$yR + $hRS}]

# ======== band E: the input pair, ABBA in three n-wells ========
set h  [expr {[sz M1 ng] / 2}]       ;# fingers of each M1p half
set wi [wf M1]
set li [sz M1 l]
set hxN [halfx pmos $li [expr {2 * $h + 2}]]
set hxA [halfx pmos $li [expr {$h + 2}]]
set yD [expr {$topR + 1.5 + [halfy pmos $wi]}]
device M1N pmos $wi $li [expr {2 * $h + 2}] 0 $yD
device M1A pmos $wi $li [expr {$h + 2}] [expr {-($hxN + 2.0 + $hxA)}] $yD
device M1B pmos $wi $li [expr {$h + 2}] [expr {$hxN + 2.0 + $hxA}] $yD
foreach m {M1N M1A M1B} { padfix $m }
# strips: 0, nf and the odd ones are sources, the even ones between drains; fingers 0 and nf-1 dummies
proc m1strips {name which} {
    set nf [dv $name nf]
    set r {}
    for {set k 0} {$k <= $nf} {incr k} {
        set src [expr {$k == 0 || $k == $nf || $k % 2}]
        if {($which eq "s") == $src} { lappend r $k }
    }
    return $r
}
set yD_sp [expr {$yD + 2.2}]
set yD_sn [expr {$yD + 1.2}]
set yD_dp [expr {$yD - 1.2}]
set yD_dn [expr {$yD - 2.2}]
foreach m {M1A M1B} { foreach k [m1strips $m s] { sd sp $m $k $yD_sp } ; foreach k [m1strips $m d] { sd dp $m $k $yD_dp } }
foreach k [m1strips M1N s] { sd sn M1N $k $yD_sn }
foreach k [m1strips M1N d] { sd dn M1N $k $yD_dn }
hwire m3 sp $yD_sp [ringx M1A -1] [ringx M1B 1]
ringtap sp [ringx M1A -1] $yD_sp
ringtap sp [ringx M1B 1] $yD_sp
hwire m3 sn $yD_sn [ringx M1N -1] [ringx M1N 1]
ringtap sn [ringx M1N -1] $yD_sn
ringtap sn [ringx M1N 1] $yD_sn
hwire m3 dp $yD_dp [expr {min([strip M1A 1], -$x_d)}] [strip M1B [expr {$h + 1}]]
via3 dp [expr {-$x_d}] $yD_dp
hwire m3 dn $yD_dn [strip M1N 1] $x_d
via3 dn $x_d $yD_dn
# gates: inp on the halves' top contacts, inn on M1N's bottom ones; dummies tied to the source
for {set j 1} {$j <= $h} {incr j} { gc inp M1A $j t; gc inp M1B $j t }
set yE_inp [padtop M1A]
hwire m3 inp $yE_inp [gate M1A 1] [gate M1B $h]
for {set j 1} {$j <= 2 * $h} {incr j} { gc inn M1N $j b }
set yE_inn [padbot M1N]
hwire m3 inn $yE_inn $x_inn [gate M1N [expr {2 * $h}]]
foreach m {M1A M1B} { gatetie sp $m 0 0 t; gatetie sp $m [expr {$h + 1}] [expr {$h + 2}] t }
gatetie sn M1N 0 0 b
gatetie sn M1N [expr {2 * $h + 1}] [expr {2 * $h + 2}] b
set topD [top M1N]

# ======== band F: PMOS output mirrors and their cascodes (one n-well on vdd) ========
set hF 0
foreach m {MPC1 MP1 MPC2} { set hF [expr {max($hF, [halfy pmos [wf $m]])}] }
set yF [expr {$topD + 2.0 + $hF}]
set F0 [expr {$yF - 0.6}]
set F1 $yF
set F2 [expr {$yF + 0.6}]
# MP: MP2 (A) and MP1 (B) on one diffusion, from the outer end  D A B B A A B B A D:  strips
# z2 z2 vdd z vdd z2 vdd z vdd z2 z2 (each dummy between two z2 strips, its gate on z2)
set mpnet {z2 z2 vdd z vdd z2 vdd z vdd z2 z2}
set fnf(MPC1) [sz MPC1 ng]; set fnf(MP) 10; set fnf(MPC2) [sz MPC2 ng]
set fw(MPC1) [wf MPC1]; set fw(MP) [wf MP1]; set fw(MPC2) [wf MPC2]
set fl(MPC1) [sz MPC1 l]; set fl(MP) [sz MP1 l]; set fl(MPC2) [sz MPC2 l]
set x 0.3
foreach m {MPC1 MP MPC2} {
    set hx [halfx pmos $fl($m) $fnf($m)]
    set xf($m) [expr {$x + $hx}]
    set x [expr {$x + 2 * $hx}]
}
set x_vcpj -46.0     ;# vcp's jog up to band M
foreach s {-1 1} sd_ {p n} {
    set side $s
    foreach m {MPC1 MP MPC2} { device $m$sd_ pmos $fw($m) $fl($m) $fnf($m) [expr {$s * $xf($m)}] $yF }
    set mp MP$sd_; set c1 MPC1$sd_; set c2 MPC2$sd_
    set zs {}; set z2s {}; set vs {}
    set k 0
    foreach n $mpnet {
        switch $n { z { lappend zs [ms $mp $k] } z2 { lappend z2s [ms $mp $k] } vdd { lappend vs [ms $mp $k] } }
        incr k
    }
    # z: MP1's drains and MPC1's sources (outer to inner: z y z y z); z2: MP2's drains, MPC2's sources
    sdtrack z$sd_ $mp $F0 $zs
    foreach k {0 2 4} { sd z$sd_ $c1 [ms $c1 $k] $F0 }
    hwire m3 z$sd_ $F0 [strip $mp [ms $mp 3]] [strip $c1 [ms $c1 4]]
    sdtrack z2$sd_ $mp $F2 $z2s
    foreach k {0 2 4} { sd z2$sd_ $c2 [ms $c2 $k] $F2 }
    hwire m3 z2$sd_ $F2 [strip $mp [ms $mp 10]] [strip $c2 [ms $c2 0]]
    gatetie z2$sd_ $mp [mg $mp 0] [ms $mp 0] t
    gatetie z2$sd_ $mp [mg $mp 9] [ms $mp 10] t
    # y: the mirror's gates (bottom contacts), MPC1's drains and the y trunk
    set xs [list [expr {$s * $x_y}]]
    for {set j 1} {$j <= 8} {incr j} { gc y$sd_ $mp [mg $mp $j] b; lappend xs [gate $mp [mg $mp $j]] }
    foreach k {1 3} { sd y$sd_ $c1 [ms $c1 $k] [padbot $mp]; lappend xs [strip $c1 [ms $c1 $k]] }
    hwire m3 y$sd_ [padbot $mp] [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
    via3 y$sd_ [expr {$s * $x_y}] [padbot $mp]
    # out: MPC2's drains, the out trunk
    foreach k {1 3} { sd out$sd_ $c2 [ms $c2 $k] $F0 }
    hwire m3 out$sd_ $F0 [strip $c2 [ms $c2 3]] $x_out($sd_)
    via3 out$sd_ $x_out($sd_) $F0
    # vdd: the mirror's sources, its ring (one track over both sides, below)
    foreach k $vs { sd vdd $mp $k $F1 }
    ringtap vdd [ringx $mp $s] $F1
    # gates: vcp on MPC1, MPC2 (one line over both sides, below)
    foreach m [list $c1 $c2] { for {set j 0} {$j < [dv $m nf]} {incr j} { gc vcp $m $j t } }
}
set side 0
hwire m3 vdd $F1 $x_vdd [ringx MPn 1]
via3 vdd $x_vdd $F1
set yF_vcp [padtop MPC1n]
hwire m3 vcp $yF_vcp $x_vcpj [gate MPC2n [expr {[dv MPC2n nf] - 1}]]
via3 vcp $x_vcpj $yF_vcp
set topF [expr {$yF + $hF}]
rect nwell [left MPC2p] [expr {$yF - $hF}] [right MPC2n] $topF

# ======== band M: C_C's four MIMs over the fixed CM paths ========
# A MIM's bottom plate is its Metal5, its top plate TopMetal1; the top plate reaches Metal4 by a
# TopMetal1 tab, TopVia1 on a Metal5 island, and Metal4's via4.
proc via4 {net x y} {
    rect via4 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    rect m4 [expr {$x - 0.145}] [expr {$y - 0.1}] [expr {$x + 0.145}] [expr {$y + 0.1}] $net
    rect m5 [expr {$x - 0.1}] [expr {$y - 0.145}] [expr {$x + 0.1}] [expr {$y + 0.145}] $net
}
proc mim {name w l cx cy} {
    global dev
    place cap_cmim $name [list w $w l $l doports 0] $cx $cy
    dict set dev $name [dict create cx $cx cy $cy hx [expr {$w / 2.0 + 0.6}] hy [expr {$l / 2.0 + 0.6}]]
}
# the bottom plate (Metal5) to a Metal4 trunk at (x, y) outside the plate: a Metal5 tab
proc mimbottom {net name x y} {
    set cx [dv $name cx]; set cy [dv $name cy]
    set hx [dv $name hx]; set hy [dv $name hy]
    if {abs($x - $cx) > $hx} {
        set e [expr {$x > $cx ? $cx + $hx - 0.5 : $cx - $hx + 0.5}]
        rect m5 [tcl::mathfunc::min $e [expr {$x - 0.3}]] [expr {$y - 0.3}] [tcl::mathfunc::max $e [expr {$x + 0.3}]] [expr {$y + 0.3}] $net
    } else {
        set e [expr {$y > $cy ? $cy + $hy - 0.5 : $cy - $hy + 0.5}]
        rect m5 [expr {$x - 0.3}] [tcl::mathfunc::min $e [expr {$y - 0.3}]] [expr {$x + 0.3}] [tcl::mathfunc::max $e [expr {$y + 0.3}]] $net
    }
    via4 $net $x $y
}
# the top plate (TopMetal1, 0.8 inside the Metal5) to a Metal4 trunk at (x, y): a TopMetal1 tab
# 2 um wide to a Metal5 island there (1 um square), TopVia1 (Magic: 0.62 um, TV1.a + 2 TV1.c) and via4 on it
proc mimtop {net name x y} {
    set cx [dv $name cx]; set cy [dv $name cy]
    set hx [expr {[dv $name hx] - 1.0}]; set hy [expr {[dv $name hy] - 1.0}]
    if {abs($x - $cx) > $hx + 1.0} {
        set e [expr {$x > $cx ? $cx + $hx : $cx - $hx}]
        rect m6 [tcl::mathfunc::min $e [expr {$x - 1.0}]] [expr {$y - 1.0}] [tcl::mathfunc::max $e [expr {$x + 1.0}]] [expr {$y + 1.0}]
    } else {
        set e [expr {$y > $cy ? $cy + $hy : $cy - $hy}]
        rect m6 [expr {$x - 1.0}] [tcl::mathfunc::min $e [expr {$y - 1.0}]] [expr {$x + 1.0}] [tcl::mathfunc::max $e [expr {$y + 1.0}]]
    }
    rect m5 [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}] $net
    rect via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
    via4 $net $x $y
}
set hxC [expr {[sz CC w] / 2.0 + 0.6}]
set hyC [expr {[sz CC l] / 2.0 + 0.6}]
if {[sz CC ng] != 2} { error "CC: each capacitor is drawn as two MIMs, one over the other" }
set gM0 4.0                  ;# between CTp and CTn
set gM1 3.0                  ;# between a side's CT and CC (its bottom plates joined there)
set gMv 1.2                  ;# between the two MIMs of a capacitor (their plates joined there)
set xCT [expr {$gM0 / 2 + $hxC}]
set xCC [expr {$xCT + 2 * $hxC + $gM1}]
set yM0 [expr {$topF + 3.0}]          ;# the MIMs' lower edge (Metal5)
set yMc [expr {$yM0 + $hyC}]          ;# the lower MIMs' centre
set yMc1 [expr {$yMc + 2 * $hyC + $gMv}]   ;# the upper ones'
set yIsl [expr {$yM0 - 1.1}]          ;# the plates' islands and vias under the MIMs
# the devices under the MIMs (side n; side p mirrored): under CT the trim MTR (inner) and its
# cascode MTC in one row, the fixed sink MFS over them; under CC the CM source MCS, its cascode
# MCC over it
set yT1 [expr {$yM0 + 4.0}]
set yT2 [expr {$yM0 + 12.0}]
set yS1 [expr {$yM0 + 6.0}]
set yS2 [expr {$yM0 + 16.5}]
set hxm(MTR) [halfx nmos [sz MTR l] [sz MTR ng]]
set hxm(MTC) [halfx nmos [sz MTC l] [sz MTC ng]]
set hxm(MFS) [halfx nmos [sz MFS l] [sz MFS ng]]
set hxm(MCS) [halfx pmos [sz MCS l] [sz MCS ng]]
set hxm(MCC) [halfx pmos [sz MCC l] [sz MCC ng]]
set xm(MTR) [expr {$gM0 / 2 + 0.5 + $hxm(MTR)}]
set xm(MTC) [expr {$xm(MTR) + $hxm(MTR) + 0.6 + $hxm(MTC)}]
set xm(MFS) [expr {$gM0 / 2 + 0.5 + $hxm(MFS)}]
set xm(MCS) [expr {$xCC - $hxC + 0.5 + $hxm(MCS)}]
set xm(MCC) $x_outn
# buses under the MIMs' top edge, one a net, over the whole cell
set yBus [expr {$yM0 + 23.0}]
foreach net {vdd vbp vcp vcn vfn cmc vss} { set yb_($net) $yBus; set yBus [expr {$yBus + 0.6}] }
# jogs (Metal4) from the devices' lines up to the buses
set xj(vss) -0.8; set xj(vcn) 0.0; set xj(cmc) 0.8; set xj(vfn) 1.6
set xjs(vbp) 60.0; set xjs(vdd) 62.5; set xjs(vcp) 38.5
foreach s {-1 1} sd_ {p n} in {inn inp} {
    set side $s
    foreach c {CC CT} x [list $xCC $xCT] {
        mim $c$sd_ [sz CC w] [sz CC l] [expr {$s * $x}] $yMc
        mim ${c}u$sd_ [sz CC w] [sz CC l] [expr {$s * $x}] $yMc1
        # the upper MIM's plates joined to the lower one's: TopMetal1 over the gap at the centre,
        # Metal5 (bottom plates, the input) 8 um beside it
        rect m6 [expr {$s * $x - 1.0}] [expr {$yMc + $hyC - 1.0}] [expr {$s * $x + 1.0}] [expr {$yMc1 - $hyC + 1.0}]
        rect m5 [expr {$s * $x - 9.0}] [expr {$yMc + $hyC - 0.5}] [expr {$s * $x - 7.0}] [expr {$yMc1 - $hyC + 0.5}] $in
    }
    foreach m {MTR MTC} { device $m$sd_ nmos [wf $m] [sz $m l] [sz $m ng] [expr {$s * $xm($m)}] $yT1 }
    device MFS$sd_ nmos [wf MFS] [sz MFS l] [sz MFS ng] [expr {$s * $xm(MFS)}] $yT2
    device MCS$sd_ pmos [wf MCS] [sz MCS l] [sz MCS ng] [expr {$s * $xm(MCS)}] $yS1
    device MCC$sd_ pmos [wf MCC] [sz MCC l] [sz MCC ng] [expr {$s * $xm(MCC)}] $yS2
    rect nwell [expr {$s > 0 ? [left MCCn] : [left MCSp]}] [bottom MCS$sd_] \
        [expr {$s > 0 ? [right MCSn] : [right MCCp]}] [top MCC$sd_]
    set r MTR$sd_; set c MTC$sd_; set f MFS$sd_; set cs MCS$sd_; set cc MCC$sd_
    # MTR: drain tr (middle), sources vss; MTC: sources tr (even strips), drains out (odd)
    set trx {}
    for {set k 0} {$k <= [dv $c nf]} {incr k 2} { lappend trx [ms $c $k] }
    set outx {}
    for {set k 1} {$k <= [dv $c nf]} {incr k 2} { lappend outx [ms $c $k] }
    sd tr$sd_ $r 1 [expr {$yT1 - 0.6}]
    sdtrack tr$sd_ $c [expr {$yT1 - 0.6}] $trx [strip $r 1]
    sdtrack out$sd_ $c [expr {$yT1 + 0.6}] $outx $x_out($sd_)
    via3 out$sd_ $x_out($sd_) [expr {$yT1 + 0.6}]
    foreach k {0 2} { sd vss $r $k $yT1 }
    # MFS: source vss (inner strip), drain tr (outer strip) down to MTC's tr line, and on to the
    # top plate of CT below the MIM
    sd vss $f [ms $f 1] [expr {$yT2 - 0.6}]
    set x_tr [strip $f [ms $f 0]]
    sd4 tr$sd_ $f [ms $f 0] [expr {$yT2 + 0.6}]
    trunk tr$sd_ $x_tr $yIsl [expr {$yT2 + 0.6}] [list [expr {$yT1 - 0.6}]]
    mimtop tr$sd_ CT$sd_ $x_tr $yIsl
    # MCS: drains cs (odd strips), sources vdd (even); MCC: sources cs (even), drains out (odd)
    set ev {}; set od {}
    for {set k 0} {$k <= [dv $cs nf]} {incr k} { if {$k % 2} { lappend od [ms $cs $k] } else { lappend ev [ms $cs $k] } }
    sdtrack vdd $cs [expr {$yS1 - 0.6}] $ev [list [ringx $cs $s] [expr {$s * $xjs(vdd)}]]
    ringtap vdd [ringx $cs $s] [expr {$yS1 - 0.6}]
    sdtrack cs$sd_ $cs [expr {$yS1 + 0.6}] $od [expr {$s * ($x_outn + 1.0)}]
    set ev {}; set od {}
    for {set k 0} {$k <= [dv $cc nf]} {incr k} { if {$k % 2} { lappend od [ms $cc $k] } else { lappend ev [ms $cc $k] } }
    sdtrack cs$sd_ $cc [expr {$yS2 - 0.6}] $ev
    sdtrack out$sd_ $cc [expr {$yS2 + 0.6}] $od $x_out($sd_)
    via3 out$sd_ $x_out($sd_) [expr {$yS2 + 0.6}]
    # cs: MCC's sources down to MCS's drains and on to the top plate of CC below the MIM
    set x_cs [expr {$s * ($x_outn + 1.0)}]
    trunk cs$sd_ $x_cs $yIsl [expr {$yS2 - 0.6}] [list [expr {$yS1 + 0.6}] [expr {$yS2 - 0.6}]]
    mimtop cs$sd_ CC$sd_ $x_cs $yIsl
    # the gates: MCS vbp, MCC vcp, each by a jog to its bus
    gtrack vbp $cs t [list 0 1 2 3] [expr {$s * $xjs(vbp)}]
    trunk vbp [expr {$s * $xjs(vbp)}] [padtop $cs] $yb_(vbp) [list [padtop $cs] $yb_(vbp)]
    trunk vdd [expr {$s * $xjs(vdd)}] [expr {$yS1 - 0.6}] $yb_(vdd) [list [expr {$yS1 - 0.6}] $yb_(vdd)]
    set js {}; for {set j 0} {$j < [dv $cc nf]} {incr j} { lappend js $j }
    gtrack vcp $cc t $js [expr {$s * $xjs(vcp)}]
    trunk vcp [expr {$s * $xjs(vcp)}] [padtop $cc] $yb_(vcp) [list [padtop $cc] $yb_(vcp)]
    # the bottom plates: the two of a side joined on Metal5, CT's reached from the input trunk
    rect m5 [expr {$s > 0 ? $xCT + $hxC - 0.5 : -$xCC + $hxC - 0.5}] [expr {$yMc - 2.0}] \
        [expr {$s > 0 ? $xCC - $hxC + 0.5 : -$xCT - $hxC + 0.5}] [expr {$yMc + 2.0}] $in
    mimbottom $in CT$sd_ [expr {$s * -$x_inn}] [expr {$yM0 - 1.0}]
}
set side 0
# the lines over both sides: MTR's gates (cmc), MTC's (vcn), MFS's (vfn); the sources of MTR and
# MFS (vss); each by a jog near the centre to its bus
set yT_cmc [gtrack cmc MTRp t {0 1} [list [gate MTRn 1] $xj(cmc)]]
foreach j {0 1} { gc cmc MTRn $j t }
set js {}; for {set j 0} {$j < [dv MTCp nf]} {incr j} { lappend js $j }
set yT_vcn [gtrack vcn MTCp t $js [list [gate MTCn [expr {[dv MTCn nf] - 1}]]]]
foreach j $js { gc vcn MTCn $j t }
set yT_vfn [gtrack vfn MFSp t {0} [list [gate MFSn 0]]]
gc vfn MFSn 0 t
hwire m3 vss $yT1 [strip MTRp 0] [strip MTRn 2]
hwire m3 vss [expr {$yT2 - 0.6}] [strip MFSp [dv MFSp nf]] [strip MFSn 0]
foreach {net ys} [list cmc $yT_cmc vcn $yT_vcn vfn $yT_vfn vss [list $yT1 [expr {$yT2 - 0.6}]]] {
    trunk $net $xj($net) [lindex $ys 0] $yb_($net) [concat $ys [list $yb_($net)]]
}
# buses: from the left edge to the right edge
set xbl [expr {$x_vbp - 0.3}]
set xbr [expr {$x_vcn + 0.3}]
foreach net {vdd vbp vcp vcn vfn cmc vss} { hwire m3 $net $yb_($net) $xbl $xbr }
set topM [expr {$yMc1 + $hyC}]

# ======== trunks ========
foreach s {-1 1} sd_ {p n} {
    set xd [expr {$s * $x_d}]; set xg [expr {$s * $x_g}]
    trunk d$sd_ $xd [set yA_d$sd_] [set yD_d$sd_]
    trunk g$sd_ $xg [set yA_g$sd_] [rend [expr {$s < 0 ? "RTP" : "RTN"}] -1]
    trunk y$sd_ [expr {$s * $x_y}] $L1 [padbot MP$sd_]
    trunk out$sd_ $x_out($sd_) $L0 [expr {$yS2 + 0.6}]
}
trunk sp $x_sp [rend RS -1] $yD_sp [list $yD_sp]
trunk sn $x_sn $yR_sn $yD_sn [list $yD_sn]
trunk inn $x_inn $yE_inn [expr {$yM0 - 1.0}] [list $yE_inn]
trunk inp [expr {-$x_inn}] $yE_inp [expr {$yM0 - 1.0}] [list $yE_inp]
trunk vcp $x_vcpj $yF_vcp $yb_(vcp) [list $yb_(vcp)]
trunk vbp $x_vbp $yR_vbp $yb_(vbp) [list $yb_(vbp)]
trunk vfn $x_vfn $yA_vfn $yb_(vfn) [list $yb_(vfn)]
trunk vdd $x_vdd $yB_vdd $yb_(vdd) [list $yb_(vdd)]
trunk vss $x_vss $yA_bot $yb_(vss) [list $yb_(vss)]
trunk vcn $x_vcn $yC_vcn $yb_(vcn) [list $yb_(vcn)]

# ======== the script's own check: no two nets touch on Metal3, Metal4 or Metal5 ========
if {[checkshorts {m3 m4 m5}]} { error "nets too close on the layers drawn by this script" }

# ======== ports, in the schematic's order ========
# each at a spot that the level above stacks up to Metal5 and takes sideways (L: to the left, R:
# to the right) at its own height, below band M
set yP_out  [expr {$yD + 0.4}]
set yP_vfn  [expr {$yR - 4.0}]
set yP_vbp  [expr {$yR + 9.0}]
set yP_vdd  [expr {$yR - 7.0}]
set yP_vss  [expr {$yR + 7.0}]
set yP_vcn  [expr {$yR - 9.0}]
set yP_outn [expr {$yD - 0.4}]
set ports [list \
    inp  m3 [gate M1A 1] $yE_inp L \
    inn  m3 [gate M1N 1] $yE_inn L \
    outp m4 $x_out(p) $yP_out L \
    outn m4 $x_out(n) $yP_outn R \
    cmc  m3 $x_vtn $yb_(cmc) R \
    vtp  m3 [gate TP 1] $yB_vtp L \
    vtn  m3 $x_vtn $yA_vtn0 R \
    vfp  m3 [gate FP 1] $yB_vfp L \
    vfn  m4 $x_vfn $yP_vfn L \
    vbp  m4 $x_vbp $yP_vbp L \
    vcp  m3 $x_vcpj $yF_vcp L \
    vcn  m4 $x_vcn $yP_vcn R \
    vdd  m4 $x_vdd $yP_vdd L \
    vss  m4 $x_vss $yP_vss R]
set i 0
foreach {net layer x y ch} $ports { portlabel $net $layer $x $y [incr i] }

# ---- flat cell gm, written as .mag and GDS ----
select top cell
flatten gm
load gm
select top cell
lassign [box values] bx1 by1 bx2 by2
puts "gm bbox (um): [box values]"
# the port spots about the cell's centre in x and its lower edge in y, for layout/bq_hq.tcl
set s 1.0   ;# box values are in um here
set xo [expr {($bx1 + $bx2) / 2.0 * $s}]
set yo [expr {$by1 * $s}]
puts [format "gm size (um): %.2f x %.2f" [expr {($bx2 - $bx1) * $s}] [expr {($by2 - $by1) * $s}]]
foreach {net layer x y ch} $ports { puts [format "gm port: %-5s %s %8.2f %8.2f %s" $net $layer [expr {$x - $xo}] [expr {$y - $yo}] $ch] }
save gm
gds write gm.gds
quit -noprompt
