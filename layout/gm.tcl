# gm layout: the transconductor of xschem/gm.sch, drawn with the kit's device generators.
# Run by layout/layout.mk from build/layout/; writes gm.mag and gm.gds there (flat). Helpers from
# layout/draw.tcl (a net name on every wire, so that the script checks its own shorts).
#
# Floorplan (x right, y up; um; side p at x < 0, side n mirrored at x > 0). Bands, bottom to top:
#   A  tune NMOS, one row a pair in matched order:  tn_p | tn_n  under  fn_p | fn_n;  over it, at
#      the sides, C_C's two halves (MIMs, sp-inn left, sn-inp right)
#   B  tune PMOS tp/fp in one row, matched order  fp_p tp_p | tp_n fp_n  (n-well on vdd)
#   C  the cascodes MC7, MC7', the CM trim MTR/MTC (one row), and above it the mirror group:
#      M3, M7, M7' of both sides as twelve single fingers in six two-finger islands, two rows,
#      each device's two fingers point-symmetric about the array's centre (all six one centroid):
#        upper row  [M3n M7n] [M7'n M7'p] [M7p M3p]       dummy islands at both row ends
#        lower row  [M3p M7p] [M7'p M7'n] [M7n M3n]
#   D  the split tails (one ABBA device: tail_p tail_n tail_n tail_p) left; R_T p, R_S, R_T n
#      interleaved with two dummy bars in the centre, R_T's G end down, its D end up
#   E  the input pair, ABBA in three n-wells (each on its own source):  M1p/2 | M1n | M1p/2,
#      a dummy finger at each end of each well
#   F  PMOS output mirrors: per side MP2 | MP1 on one diffusion (shared source, a dummy finger at
#      each end), the cascodes MPC1, MPC2, the fixed CM source MCS and its cascode MCC (one n-well)
# Wiring: the generators' vertical Metal2 strips, horizontal Metal3 tracks, vertical Metal4 trunks;
# the nets D (dp dn), G (gp gn) and S (sp sn) on the shortest trunks, next to the array's centre;
# each output's devices on its own side. The MIMs are Metal5/TopMetal1; Metal5 is used nowhere else.
# Room for two more MIMs (C_X): band A's outer ends, 12 um wide over its full height (29 um).

# ---- device sizes, from xschem/gm.sch (both sides alike): W and L in um, ng as in the schematic;
# the last column is the layout's finger count where the layout splits a device (same W and L). ----
set sizes {
    MTAIL   {pmos   24    3     1   2}
    M1      {pmos   56    0.7   8   8}
    M3      {nmos   3     1.5   1   2}
    M7      {nmos   3     1.5   1   2}
    M7B     {nmos   3     1.5   1   2}
    MC7     {nmos   8     2     1   2}
    MC7B    {nmos   8     2     1   2}
    MP1     {pmos   3     1     1   1}
    MP2     {pmos   3     1     1   1}
    MPC1    {pmos   12    1     1   2}
    MPC2    {pmos   12    1     1   2}
    MTP     {pmos   12    12    1   2}
    MFP     {pmos   12    12    1   2}
    MTN     {nmos   32    24    1   2}
    MFN     {nmos   16    12    1   2}
    MCS     {pmos   8     6     1   2}
    MCC     {pmos   2     1     1   1}
    MTR     {nmos   2     2     1   1}
    MTC     {nmos   2     2     1   1}
    RT      {rhigh  2     22}
    RS      {rhigh  3     25}
    CC      {cmim   15.5  15.5}
}
# CC: each of the two cross-coupled halves, CCp (sp, top plate, to inn) and CCn (sn to inp).

source [file join [file dirname [info script]] draw.tcl]
proc sz {name field} {
    global sizes
    set v [dict get $sizes $name]
    return [lindex $v [lsearch {type w l ng nf} $field]]
}
# finger width of a device drawn with nf fingers
proc wf {name} { return [expr {[sz $name w] / double([sz $name nf])}] }
proc same {a b} {
    if {[sz $a w] != [sz $b w] || [sz $a l] != [sz $b l] || [sz $a nf] != [sz $b nf]} {
        error "$a and $b share one array: give them one size"
    }
}
same M3 M7; same M3 M7B; same MP1 MP2; same MTP MFP
if {[sz M1 ng] % 4} { error "M1: ng must be a multiple of 4 (two halves of even finger counts)" }
foreach m {M3 MTN MFN MTP MTAIL} {
    if {[sz $m nf] != 2} { error "$m: the matched rows are drawn with two fingers a device" }
}
if {[sz MP1 nf] != 1} { error "MP1, MP2: drawn as one finger each, side by side" }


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


# ---- cell ----
drc off
cellname rename (UNNAMED) gm_draw

# trunks of the D, G and S nets and of the mirror's inner nets (side p; side n mirrored)
set x_x7 15.9
set x_x8 16.7
set x_d  17.9
set x_g  18.7
set x_inn -12.0    ;# the inputs down to C_C's bottom plates (inp mirrored)
foreach {n x} [list dp -$x_d dn $x_d gp -$x_g gn $x_g] { set to0($n) $x }

# ======== band A: tune NMOS, one row a pair in matched order (p left, n right) ========
# Each row is one device of four fingers, two a device:  strips  vss  d_p  vss  d_n  vss
device TN nmos [wf MTN] [sz MTN l] 4 0 [halfy nmos [wf MTN]]
device FN nmos [wf MFN] [sz MFN l] 4 0 [expr {[top TN] + 1.5 + [halfy nmos [wf MFN]]}]
set wA [expr {max([right TN], [right FN])}]
set x_vtn [expr {$wA + 1.0}]
set x_vfn [expr {-$wA - 1.0}]
set x_vss [expr {$wA + 2.0}]   ;# the vss trunk on the right edge
set x_vdd [expr {-$wA - 2.0}]  ;# the vdd trunk on the left edge
foreach {m np nn g gx} [list TN dp dn vtn $x_vtn FN gp gn vfn $x_vfn] {
    set y [sy $m -0.5]
    sdtrack vss $m $y {0 2 4} [list [ringx $m -1] [ringx $m 1] $x_vss]
    ringtap vss [ringx $m 1] $y
    ringtap vss [ringx $m -1] $y
    via3 vss $x_vss $y
    set y [sy $m 0.5]
    sdtrack $np $m $y {1} $to0($np);  via3 $np $to0($np) $y
    sdtrack $nn $m $y {3} $to0($nn);  via3 $nn $to0($nn) $y
    set yA_$np $y; set yA_$nn $y
    set yA_$g [gtrack $g $m t {0 1 2 3} $gx]
}
set topA [top FN]

# ======== band B: tune PMOS, one row ========
set lp [sz MTP l]
set wp [wf MTP]
set yB [expr {$topA + 1.6 + [halfy pmos $wp]}]
device TP pmos $wp $lp 8 0 $yB         ;# drains: 1 fp_p (dp), 3 tp_p (gp), 5 tp_n (gn), 7 fp_n (dn)
set y [sy TP -0.5]
sdtrack vdd TP $y {0 2 4 6 8} [list [ringx TP -1] $x_vdd]
ringtap vdd [ringx TP -1] $y
ringtap vdd [ringx TP 1] $y
hwire m3 vdd $y [strip TP 8] [ringx TP 1]
via3 vdd $x_vdd $y
# tp (G) inside, fp (D) outside: the G nodes take the short tracks
set y [sy TP 0.6]
sdtrack dp TP $y {1} [expr {-$x_d}];  via3 dp [expr {-$x_d}] $y
sdtrack dn TP $y {7} $x_d;            via3 dn $x_d $y
set yB_d $y
set y [sy TP 0.1]
sdtrack gp TP $y {3} [expr {-$x_g}];  via3 gp [expr {-$x_g}] $y
sdtrack gn TP $y {5} $x_g;            via3 gn $x_g $y
set yB_g $y
set yB_vtp [gtrack vtp TP t {2 3 4 5}]
set yB_vfp [gtrack vfp TP b {0 1 6 7}]
set topB [top TP]


# ======== band C, lower row: cascodes MC7, MC7', trims MTC, MTR ========
# Side p at x < 0 and side n mirrored; mirrored devices take their strips and fingers from the far
# end (ms, mg), so each line below is written once for both sides.
proc ms {name k} { global side; return [expr {$side > 0 ? [dv $name nf] - $k : $k}] }
proc mg {name j} { global side; return [expr {$side > 0 ? [dv $name nf] - 1 - $j : $j}] }
# Each side's output is on its own side: at x < 0 sit MC7p (drain yp) and MC7'n, MTCp (drains
# outp); the cascode sources x8 cross to the other side instead (in the mirror group's lines).
# the vss line under the row
set yC_vss [expr {[padtop TP] + 0.6}]
set hC 0
foreach {m t} {MC7 nmos MC7B nmos MTC nmos MTR nmos} {
    set hC [expr {max($hC, [halfy $t [wf $m]])}]
}
set yC1 [expr {max($yC_vss + 0.5, $topB + 1.0) + $hC}]   ;# NW.f1: the rings 0.62 from the well
set xc(MC7)  10.0
set xc(MC7B) [expr {19.0 + [halfx nmos [sz MC7B l] [sz MC7B nf]]}]
set xc(MTC)  [expr {$xc(MC7B) + [halfx nmos [sz MC7B l] [sz MC7B nf]] + 0.6 + [halfx nmos [sz MTC l] [sz MTC nf]]}]
set xc(MTR)  [expr {$xc(MTC) + [halfx nmos [sz MTC l] [sz MTC nf]] + 0.6 + [halfx nmos [sz MTR l] [sz MTR nf]]}]
set x_y 20.8                       ;# y trunks (MC7 drain up to the PMOS mirror)
set L0 [expr {$yC1 - 0.6}]
set L1 $yC1
set L2 [expr {$yC1 + 0.6}]
set yC_vcn [expr {$yC1 + [sz MC7 w] / double([sz MC7 nf]) / 2.0 + 0.22}]   ;# MC7's top contacts
set yC_cmc [expr {$yC_vcn + 0.6}]
foreach s {-1 1} sd_ {p n} od {n p} {
    set side $s
    foreach m {MC7 MTC MTR} { device $m$sd_ nmos [wf $m] [sz $m l] [sz $m nf] [expr {$s * $xc($m)}] $yC1 }
    device MC7B$od nmos [wf MC7B] [sz MC7B l] [sz MC7B nf] [expr {$s * $xc(MC7B)}] $yC1
    set a MC7$sd_; set b MC7B$od; set c MTC$sd_; set r MTR$sd_
    # MC7: sources x7 (to its trunk), drain y (to the y trunk)
    set nf [dv $a nf]
    set src {}; for {set k 0} {$k <= $nf} {incr k 2} { lappend src [ms $a $k] }
    sdtrack x7$sd_ $a $L0 $src [expr {$s * $x_x7}]
    set drn {}; for {set k 1} {$k <= $nf} {incr k 2} { lappend drn [ms $a $k] }
    sdtrack y$sd_ $a $L1 $drn [expr {$s * $x_y}]
    via3 y$sd_ [expr {$s * $x_y}] $L1
    # MC7' of the other side: sources x8 of that side, drain out of this side (to MTC's drain)
    set src {}; for {set k 0} {$k <= $nf} {incr k 2} { lappend src [ms $b $k] }
    sdtrack x8$od $b $L2 $src [expr {$s * $x_x8}]
    via3 x8$od [expr {$s * $x_x8}] $L2
    # MTC: source tr (inner strip), drain out (outer strip, the out trunk); MTR: drain tr, source vss
    set x_out($sd_) [strip $c [ms $c 0]]
    set drn {}; for {set k 1} {$k <= $nf} {incr k 2} { lappend drn [ms $b $k] }
    sdtrack out$sd_ $b $L0 $drn $x_out($sd_)
    sd4 out$sd_ $c [ms $c 0] $L0
    sdtrack tr$sd_ $c $L1 [ms $c 1] [strip $r [ms $r 1]]
    sd tr$sd_ $r [ms $r 1] $L1
    sd4 vss $r [ms $r 0] $L0
    trunk vss [strip $r [ms $r 0]] $yC_vss $L0 [list $yC_vss]
    # gates: vcn on MC7, MC7' (one line through their top contacts), MTC by a jog; cmc on MTR
    foreach m [list $a $b] { for {set j 0} {$j < [dv $m nf]} {incr j} { gc vcn $m $j t } }
    gc vcn $c 0 t
    stack vcn [gate $c 0] [padtop $c]
    trunk vcn [gate $c 0] [padtop $c] $yC_vcn [list $yC_vcn]
    gc cmc $r 0 t
    stack cmc [gate $r 0] [padtop $r]
    trunk cmc [gate $r 0] [padtop $r] $yC_cmc [list $yC_cmc]
    ringtap vss [ringx $r $s] $L0
    hwire m3 vss $L0 [ringx $r $s] [strip $r [ms $r 0]]
}
set side 0
hwire m3 vcn $yC_vcn [gate MTCp 0] [gate MTCn 0]
hwire m3 cmc $yC_cmc [gate MTRp 0] [gate MTRn 0]
hwire m3 vss $yC_vss [strip MTRp 0] $x_vss
via3 vss $x_vss $yC_vss
set topC1 [expr {$yC1 + $hC}]

# ======== band C, upper rows: the mirror group ========
# Two rows of five islands (two fingers each, end islands dummies on vss). Unit u = 0..5 of a row
# is finger u%2 of island u/2+1; its drain is the island's outer strip on that side, its source
# the island's middle strip (vss).
set wm [wf M3]
set lm [sz M3 l]
set hxI [halfx nmos $lm 2]
set hyI [halfy nmos $wm]
set pitchI [expr {2 * $hxI + 0.4}]
set pl 1.0    ;# pitch of the lines under and over the rows
set cy0 [expr {$yC_cmc + 0.6 + 4 * $pl + $wm / 2.0 + 0.22}]
set cy1 [expr {$cy0 + 2 * $hyI + 0.4}]
# device of each unit (drain net, gate net) in the lower and upper row
set units(0) {M3p M7p M7Bp M7Bn M7n M3n}
set units(1) {M3n M7n M7Bn M7Bp M7p M3p}
set net_d(M3p) dp;   set net_g(M3p) dp
set net_d(M7p) x7p;  set net_g(M7p) gp
set net_d(M7Bp) x8p; set net_g(M7Bp) gp
set net_d(M3n) dn;   set net_g(M3n) dn
set net_d(M7n) x7n;  set net_g(M7n) gn
set net_d(M7Bn) x8n; set net_g(M7Bn) gn
foreach row {0 1} cy [list $cy0 $cy1] {
    for {set i 0} {$i < 5} {incr i} { device I$row$i nmos $wm $lm 2 [expr {($i - 2) * $pitchI}] $cy }
    # vss: the middle strips and the dummies, on a track at the row's inner side
    # vss in both rows 0.2 above the centre, the drain stacks 0.4 below it: each row's upper gate
    # track (gn in the lower row, gp in the upper) has the vss track as its neighbour, alike
    set yv [expr {$cy + 0.2}]
    set ys [expr {$cy - 0.4}]
    for {set i 1} {$i < 4} {incr i} { sd vss I$row$i 1 $yv }
    foreach i {0 4} {
        foreach k {0 1 2} { sd vss I$row$i $k $yv }
        gatetie vss I$row$i 0 0 [expr {$row == 0 ? "b" : "t"}]
        gatetie vss I$row$i 1 2 [expr {$row == 0 ? "b" : "t"}]
    }
    ringtap vss [ringx I${row}0 -1] $yv
    ringtap vss [ringx I${row}4 1] $yv
    hwire m3 vss $yv [ringx I${row}0 -1] $x_vss
    via3 vss $x_vss $yv
    # drains: via stacks at ys, Metal4 drops to the lines outside the row
    for {set u 0} {$u < 6} {incr u} {
        set m [lindex $units($row) $u]
        set isl I$row[expr {$u / 2 + 1}]
        set k [expr {$u % 2 == 0 ? 0 : 2}]
        set j [expr {$u % 2}]
        sd4 $net_d($m) $isl $k $ys
        set ux($row,$u) [strip $isl $k]
        set ug($row,$u) [gate $isl $j]
        # M3 diodes: the gate contact on the outer side tied to the drain on Metal2
        if {[string match M3* $m]} { gatetie $net_d($m) $isl $j $k [expr {$row == 0 ? "b" : "t"}] }
    }
}
# gates of M7, M7': lower row gp on the bottom contacts (to the G trunk at the left), gn on the top
# ones (to the right); upper row gn on the bottom contacts, gp on the top ones, each joined to the
# lower row's track by a Metal4 jog beside the S trunks (x = -+1.35), not by its own track
foreach {row side_ js net x_to} [list 0 b {1 2} gp [list -$x_g -1.35]  0 t {3 4} gn [list $x_g 1.35] \
                                      1 b {1 2} gn [list 1.35]         1 t {3 4} gp [list -1.35]] {
    set ids {}
    foreach u $js {
        set isl I$row[expr {$u / 2 + 1}]
        gc $net $isl [expr {$u % 2}] $side_
        lappend ids [gate $isl [expr {$u % 2}]]
    }
    set y [expr {$side_ eq "t" ? [padtop I${row}1] : [padbot I${row}1]}]
    hwire m3 $net $y [tcl::mathfunc::min {*}$ids {*}$x_to] [tcl::mathfunc::max {*}$ids {*}$x_to]
    foreach x $x_to { via3 $net $x $y }
    set gy($net,$row) $y
}
trunk gp -1.35 $gy(gp,0) $gy(gp,1)
trunk gn 1.35 $gy(gn,0) $gy(gn,1)
# Each drain net's lines run to its trunk: dp, x7p, x8n to the left, dn, x7n, x8p to the right.
foreach {n dir x_to} [list dp -1 $x_d x7p -1 $x_x7 x8n -1 $x_x8 dn 1 $x_d x7n 1 $x_x7 x8p 1 $x_x8] {
    set to($n) [expr {$dir * $x_to}]
}
# lines under the lower row: units 0/5 (D) nearest, 1/4 (x7), then 2 (x8p, to the right) and 3
# (x8n, to the left), which cross
set yb(0) [expr {$cy0 - $wm / 2.0 - 0.22 - $pl}]
for {set u 1} {$u < 6} {incr u} { set yb($u) [expr {$yb(0) - $pl * $u}] }
foreach u {0 5 1 4 2 3} lev {0 0 1 1 2 3} {
    set m [lindex $units(0) $u]
    set n $net_d($m)
    trunk $n $ux(0,$u) $yb($lev) [expr {$cy0 - 0.4}] [list $yb($lev)]
    hwire m3 $n $yb($lev) $ux(0,$u) $to($n)
    via3 $n $to($n) $yb($lev)
}
# lines over the upper row: x8 of both sides (they do not overlap) next to the row's gp track,
# then dn, x7p, x7n, dp: neither D line beside the other or beside a G track
set ya0 [expr {$cy1 + $wm / 2.0 + 0.22 + $pl}]
foreach u {2 3 0 4 1 5} lev {0 0 1 2 3 4} {
    set m [lindex $units(1) $u]
    set n $net_d($m)
    set y [expr {$ya0 + $pl * $lev}]
    trunk $n $ux(1,$u) [expr {$cy1 - 0.4}] $y [list $y]
    hwire m3 $n $y $ux(1,$u) $to($n)
    via3 $n $to($n) $y
    set ya($n) $y
}
set topC [expr {$ya0 + $pl * 4 + 0.5}]
# the x7 and x8 trunks join the lower row's lines, the upper row's and the cascodes' sources
foreach sd_ {p n} s {-1 1} od {n p} {
    trunk x7$sd_ [expr {$s * $x_x7}] $L0 $ya(x7$sd_) [list $L0]
    trunk x8$od [expr {$s * $x_x8}] [expr {min($L2, $yb(3))}] $ya(x8$od)
}

# ======== band D: split tails (ABBA), R_T p, R_S, R_T n with dummy bars ========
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
# tails: strips  sp vdd sn vdd sp  (one well on vdd, left of the bars)
set wt [wf MTAIL]
set hxT [halfx pmos [sz MTAIL l] 4]
device TAIL pmos $wt [sz MTAIL l] 4 [expr {[dv RDL cx] - [dv RDL hx] - 1.5 - $hxT}] $yR
set yR_sp [expr {$yR + 1.0}]
set yR_sn [expr {$yR - 1.0}]
set yR_vdd [expr {$yR + 3.0}]
sdtrack sp TAIL $yR_sp {0 4} $x_sp
via3 sp $x_sp $yR_sp
sdtrack sn TAIL $yR_sn {2} $x_sn
via3 sn $x_sn $yR_sn
sdtrack vdd TAIL $yR_vdd {1 3} [list [ringx TAIL -1] $x_vdd]
ringtap vdd [ringx TAIL -1] $yR_vdd
set x_vbp -31.0
set yR_vbp [gtrack vbp TAIL t {0 1 2 3} $x_vbp]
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
hwire m3 inp [padtop M1A] [gate M1A 1] [gate M1B $h]
for {set j 1} {$j <= 2 * $h} {incr j} { gc inn M1N $j b }
hwire m3 inn [padbot M1N] $x_inn [gate M1N [expr {2 * $h}]]
foreach m {M1A M1B} { gatetie sp $m 0 0 t; gatetie sp $m [expr {$h + 1}] [expr {$h + 2}] t }
gatetie sn M1N 0 0 b
gatetie sn M1N [expr {2 * $h + 1}] [expr {2 * $h + 2}] b
set topD [top M1N]

# ======== band F: PMOS output mirrors, cascodes, fixed CM sources (one n-well on vdd) ========
set hF 0
foreach m {MPC1 MP1 MPC2 MCC MCS} { set hF [expr {max($hF, [halfy pmos [wf $m]])}] }
set yF [expr {$topD + 2.0 + $hF}]
set F0 [expr {$yF - 0.6}]
set F1 $yF
set F2 [expr {$yF + 0.6}]
# x of each device on side n (MP: one finger of MP1, one of MP2 and a dummy finger at each end)
set fnf(MPC1) [sz MPC1 nf]; set fnf(MP) 4; set fnf(MPC2) [sz MPC2 nf]; set fnf(MCC) [sz MCC nf]; set fnf(MCS) [sz MCS nf]
set fw(MPC1) [wf MPC1]; set fw(MP) [wf MP1]; set fw(MPC2) [wf MPC2]; set fw(MCC) [wf MCC]; set fw(MCS) [wf MCS]
set fl(MPC1) [sz MPC1 l]; set fl(MP) [sz MP1 l]; set fl(MPC2) [sz MPC2 l]; set fl(MCC) [sz MCC l]; set fl(MCS) [sz MCS l]
set x 0.3
foreach m {MPC1 MP MPC2 MCC MCS} {
    set hx [halfx pmos $fl($m) $fnf($m)]
    set xf($m) [expr {$x + $hx}]
    set x [expr {$x + 2 * $hx}]
}
foreach s {-1 1} sd_ {p n} {
    set side $s
    foreach m {MPC1 MP MPC2 MCC MCS} { device $m$sd_ pmos $fw($m) $fl($m) $fnf($m) [expr {$s * $xf($m)}] $yF }
    set mp MP$sd_; set c1 MPC1$sd_; set c2 MPC2$sd_; set cc MCC$sd_; set cs MCS$sd_
    # MP: MP2 and MP1 side by side on one diffusion, sharing the source, a dummy finger at each end
    # (tied to the drain beside it); strips from the outer end  z2 z2(MP2) vdd z(MP1) z; fingers
    # 1 MP2, 2 MP1
    sdtrack z$sd_ $mp $F0 [list [ms $mp 3] [ms $mp 4]]
    foreach k {0 2} { sd z$sd_ $c1 [ms $c1 $k] $F0 }
    hwire m3 z$sd_ $F0 [strip $mp [ms $mp 3]] [strip $c1 [ms $c1 2]]
    sdtrack z2$sd_ $mp $F2 [list [ms $mp 0] [ms $mp 1]]
    foreach k {0 2} { sd z2$sd_ $c2 [ms $c2 $k] $F2 }
    hwire m3 z2$sd_ $F2 [strip $mp [ms $mp 1]] [strip $c2 [ms $c2 0]]
    gatetie z2$sd_ $mp [mg $mp 0] [ms $mp 0] t
    gatetie z$sd_ $mp [mg $mp 3] [ms $mp 4] t
    # y: the mirror's gates (bottom contacts), MPC1's drain and the y trunk
    foreach j {1 2} { gc y$sd_ $mp [mg $mp $j] b }
    sd y$sd_ $c1 [ms $c1 1] [padbot $mp]
    hwire m3 y$sd_ [padbot $mp] [strip $c1 [ms $c1 1]] [expr {$s * $x_y}]
    via3 y$sd_ [expr {$s * $x_y}] [padbot $mp]
    # out: MPC2's drain, MCC's drain (inner strip), the out trunk
    sd out$sd_ $c2 [ms $c2 1] $F0
    sd out$sd_ $cc [ms $cc 1] $F0
    set xs [list [strip $c2 [ms $c2 1]] [strip $cc [ms $cc 1]] $x_out($sd_)]
    hwire m3 out$sd_ $F0 [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
    via3 out$sd_ $x_out($sd_) $F0
    # cs: MCS's drain, MCC's source
    sd cs$sd_ $cc [ms $cc 0] $F2
    sdtrack cs$sd_ $cs $F2 [ms $cs 1] [strip $cc [ms $cc 0]]
    # vdd: sources of the mirror and of MCS, rings of both
    sd vdd $mp 2 $F1
    sdtrack vdd $cs $F1 [list [ms $cs 0] [ms $cs 2]] [list [ringx $cs $s] [strip $mp 2]]
    ringtap vdd [ringx $cs $s] $F1
    ringtap vdd [ringx $mp $s] $F1
    # gates: vcp on MPC1, MPC2 (one line), MCC by a jog; vbp on MCS
    foreach m [list $c1 $c2] { for {set j 0} {$j < [dv $m nf]} {incr j} { gc vcp $m $j t } }
    gc vcp $cc 0 t
    stack vcp [gate $cc 0] [padtop $cc]
    lappend jogs [gate $cc 0]
    for {set j 0} {$j < [dv $cs nf]} {incr j} { gc vbp $cs $j t }
}
set side 0
set yF_vcp [padtop MPC1n]
hwire m3 vcp $yF_vcp [gate MCCp 0] [gate MCCn 0]
foreach x $jogs { trunk vcp $x [padtop MCCn] $yF_vcp [list $yF_vcp] }
set yF_vbp [padtop MCSn]
hwire m3 vbp $yF_vbp [gate MCSp 0] [gate MCSn [expr {[dv MCSn nf] - 1}]]
hwire m3 vdd $F1 $x_vdd [ringx MCSn 1]
via3 vdd $x_vdd $F1
set topF [expr {$yF + $hF}]
# one n-well under the band
rect nwell [left MCSp] [expr {$yF - $hF}] [right MCSn] $topF

# ======== MIMs over band A: the two halves of C_C ========
# A MIM's bottom plate is its Metal5, its top plate TopMetal1; the top plate reaches Metal4 by a
# TopMetal1 tab, TopVia1 on a Metal5 island, and Metal4's via4.
proc via4 {net x y} {
    rect via4 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    rect m4 [expr {$x - 0.145}] [expr {$y - 0.1}] [expr {$x + 0.145}] [expr {$y + 0.1}] $net
    rect m5 [expr {$x - 0.1}] [expr {$y - 0.145}] [expr {$x + 0.1}] [expr {$y + 0.145}]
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
        rect m5 [tcl::mathfunc::min $e [expr {$x - 0.3}]] [expr {$y - 0.3}] [tcl::mathfunc::max $e [expr {$x + 0.3}]] [expr {$y + 0.3}]
    } else {
        set e [expr {$y > $cy ? $cy + $hy - 0.5 : $cy - $hy + 0.5}]
        rect m5 [expr {$x - 0.3}] [tcl::mathfunc::min $e [expr {$y - 0.3}]] [expr {$x + 0.3}] [tcl::mathfunc::max $e [expr {$y + 0.3}]]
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
    rect m5 [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]
    rect via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
    via4 $net $x $y
}
# C_C's halves at the sides of band A: top plates to the source nodes (Metal3 lines in the gap
# between the rows to the S trunks), bottom plates to the inputs (Metal3 lines through TN to the
# input trunks). Each plate reaches Metal3 through a via stack at x_isl beside the MIM.
set hxC [expr {[sz CC w] / 2.0 + 0.6}]
set x_isl [expr {$x_g + 1.1}]
set xC [expr {$x_isl + 1.1 + $hxC}]
set yMim [expr {([bottom TN] + [top FN]) / 2.0}]
set yGap [expr {[top TN] + 0.75}]
set yInC [dv TN cy]
foreach s {-1 1} sd_ {p n} in {inn inp} {
    mim CC$sd_ [sz CC w] [sz CC l] [expr {$s * $xC}] $yMim
    set x [expr {$s * $x_isl}]
    mimtop s$sd_ CC$sd_ $x $yGap
    m4pad s$sd_ $x $yGap
    stack s$sd_ $x $yGap
    hwire m3 s$sd_ $yGap $x [expr {$s * $x_sn}]
    via3 s$sd_ [expr {$s * $x_sn}] $yGap
    mimbottom $in CC$sd_ $x $yInC
    m4pad $in $x $yInC
    stack $in $x $yInC
    hwire m3 $in $yInC $x [expr {$s * -$x_inn}]
    via3 $in [expr {$s * -$x_inn}] $yInC
}
# the inputs down from the pair
trunk inn $x_inn $yInC [padbot M1N] [list [padbot M1N]]
trunk inp [expr {-$x_inn}] $yInC [padtop M1B] [list [padtop M1B]]

# ======== trunks ========
foreach s {-1 1} sd_ {p n} {
    set xd [expr {$s * $x_d}]; set xg [expr {$s * $x_g}]
    trunk d$sd_ $xd [set yA_d$sd_] [set yD_d$sd_]
    trunk g$sd_ $xg [set yA_g$sd_] [rend [expr {$s < 0 ? "RTP" : "RTN"}] -1]
    trunk y$sd_ [expr {$s * $x_y}] $L1 [padbot MP$sd_]
    trunk out$sd_ $x_out($sd_) $L0 $F0
}
trunk sp $x_sp $yGap $yD_sp [list $yD_sp]
trunk sn $x_sn $yGap $yD_sn [list $yD_sn]
trunk vbp $x_vbp $yR_vbp $yF_vbp [list $yF_vbp]
trunk vss $x_vss [sy TN -0.5] $cy1
trunk vdd $x_vdd [sy TP -0.5] $F1
via3 vdd $x_vdd $yR_vdd

# ======== the script's own check: no two nets touch on Metal3, Metal4 or Metal5 ========
if {[checkshorts {m3 m4 m5}]} { error "nets too close on the layers drawn by this script" }

# ======== ports, in the schematic's order ========
portlabel inp  m3 [gate M1A 1] [padtop M1A] 1
portlabel inn  m3 [gate M1N 1] [padbot M1N] 2
portlabel outp m4 $x_out(p) $yD 3
portlabel outn m4 $x_out(n) $yD 4
portlabel cmc  m3 0 $yC_cmc 5
portlabel vtp  m3 [gate TP 2] $yB_vtp 6
portlabel vtn  m3 $x_vtn $yA_vtn 7
portlabel vfp  m3 [gate TP 0] $yB_vfp 8
portlabel vfn  m3 $x_vfn $yA_vfn 9
portlabel vbp  m4 $x_vbp $yF_vbp 10
portlabel vcp  m3 0 $yF_vcp 11
portlabel vcn  m3 0 $yC_vcn 12
portlabel vdd  m4 $x_vdd $F1 13
portlabel vss  m4 $x_vss $yC_vss 14

# ---- flat cell gm, written as .mag and GDS ----
select top cell
flatten gm
load gm
select top cell
puts "gm bbox (um): [box values]"
save gm
gds write gm.gds
quit -noprompt
