# Drawing helpers shared by the layout scripts (layout/*.tcl source this file): Magic boxes in um,
# net-named wires (each script checks its own shorts from the list they fill), vias, device
# geometry from the kit generators' cells, pads and labels.

# a size from the script's table `sizes` {type w l ng} (a script with other columns has its own)
proc sz {name field} {
    global sizes
    return [lindex [dict get $sizes $name] [lsearch {type w l ng} $field]]
}
# finger width
proc wf {name} { return [expr {[sz $name w] / double([sz $name ng])}] }
# lengths in um for Magic, and rounded to its 5 nm grid
proc um {v} { return [format "%.3fum" $v] }
proc r3 {v} { return [expr {round($v * 200.0) / 200.0}] }
proc rect {layer x1 y1 x2 y2 {net ""}} {
    global wires
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
    if {$net ne ""} { lappend wires [list $layer $net $x1 $y1 $x2 $y2] }
}
# wires 0.2 um wide (the minimum), for the least capacitance
proc hwire {layer net y x1 x2} {
    if {$x1 > $x2} { set t $x1; set x1 $x2; set x2 $t }
    rect $layer [expr {$x1 - 0.15}] [expr {$y - 0.1}] [expr {$x2 + 0.15}] [expr {$y + 0.1}] $net
}
proc vwire {layer net x y1 y2} {
    if {$y1 > $y2} { set t $y1; set y1 $y2; set y2 $t }
    rect $layer [expr {$x - 0.1}] [expr {$y1 - 0.15}] [expr {$x + 0.1}] [expr {$y2 + 0.15}] $net
}
# a 0.2 um via square at (x, y); as the kit's via2_draw/via3_draw, the lower metal reaches
# 0.05 um past the cut north and south, the upper one east and west
proc via2 {net x y} {
    rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    rect m2 [expr {$x - 0.1}] [expr {$y - 0.145}] [expr {$x + 0.1}] [expr {$y + 0.145}]
    rect m3 [expr {$x - 0.145}] [expr {$y - 0.1}] [expr {$x + 0.145}] [expr {$y + 0.1}] $net
}
proc via3 {net x y} {
    rect via3 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    rect m4 [expr {$x - 0.1}] [expr {$y - 0.145}] [expr {$x + 0.1}] [expr {$y + 0.145}] $net
    rect m3 [expr {$x - 0.145}] [expr {$y - 0.1}] [expr {$x + 0.145}] [expr {$y + 0.1}] $net
}
# Metal1 of a guard ring up to Metal3 at (x, y) on one of its vertical sides
proc ringtap {net x y} {
    rect m1 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
    rect m2 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    via2 $net $x $y
}
# the kit's generator gen draws cell name with params, centred at (cx, cy)
proc place {gen name params cx cy} {
    box [um $cx] [um $cy] [um $cx] [um $cy]
    magic::gencell sg13g2::$gen $name {*}$params
    select cell $name
    lassign [box values] x1 y1 x2 y2
    set dx [expr {$cx - ($x1 + $x2) / 2.0}]
    set dy [expr {$cy - ($y1 + $y2) / 2.0}]
    if {abs($dx) > 0.001} { if {$dx >= 0} { move e [um $dx] } else { move w [um [expr {-$dx}]] } }
    if {abs($dy) > 0.001} { if {$dy >= 0} { move n [um $dy] } else { move s [um [expr {-$dy}]] } }
    select clear
}
proc device {name type w l nf cx cy} {
    global dev
    set w [r3 $w]
    place sg13_hv_$type $name [list w $w l $l nf $nf guard 1 doports 0] $cx $cy
    set p [expr {$l + 0.38}]
    set mx [expr {$type eq "nmos" ? 0.97 : 1.28}]
    set my [expr {$type eq "nmos" ? 1.05 : 1.36}]
    dict set dev $name [dict create cx $cx cy $cy p $p nf $nf w $w l $l \
        pad [expr {$w / 2.0 + 0.22}] rx [expr {$nf * $p / 2.0 + 0.66}] ry [expr {$w / 2.0 + 0.74}] \
        hx [expr {$nf * $p / 2.0 + $mx}] hy [expr {$w / 2.0 + $my}]]
}
proc dv {name key} { global dev; return [dict get [dict get $dev $name] $key] }
# half sizes of a device's cell, before it is drawn
proc halfx {type l nf} { return [expr {$nf * ($l + 0.38) / 2.0 + ($type eq "nmos" ? 0.97 : 1.28)}] }
proc halfy {type w} { return [expr {[r3 $w] / 2.0 + ($type eq "nmos" ? 1.05 : 1.36)}] }
proc strip {name k} { return [expr {[dv $name cx] + ($k - [dv $name nf] / 2.0) * [dv $name p]}] }
proc gate {name j} { return [expr {[dv $name cx] + ($j + 0.5 - [dv $name nf] / 2.0) * [dv $name p]}] }
proc padtop {name} { return [expr {[dv $name cy] + [dv $name pad]}] }
proc padbot {name} { return [expr {[dv $name cy] - [dv $name pad]}] }
# a height inside the strips: f from -1 (bottom) to 1 (top)
proc sy {name f} { return [expr {[dv $name cy] + $f * ([dv $name w] / 2.0 - 0.3)}] }
proc ringx {name side} { return [expr {[dv $name cx] + $side * ([dv $name rx] - 0.15)}] }
proc top {name} { return [expr {[dv $name cy] + [dv $name hy]}] }
proc bottom {name} { return [expr {[dv $name cy] - [dv $name hy]}] }
# Each strip and gate contact belongs to one net: a second net on it stops the script.
proc claim {what net} {
    global taken
    if {[dict exists $taken $what] && [dict get $taken $what] ne $net} {
        error "$what is [dict get $taken $what], and $net was put on it"
    }
    dict set taken $what $net
}
# via2 on strip k of a device at height y
proc sd {net name k y} { claim "$name strip $k" $net; via2 $net [strip $name $k] $y }
# via2 on the top (t) or bottom (b) gate contact of finger j
proc gc {net name j side} {
    claim "$name gate $j" $net
    via2 $net [gate $name $j] [expr {$side eq "t" ? [padtop $name] : [padbot $name]}]
}
# a Metal3 track on the top or bottom gate contacts of fingers js
proc gtrack {net name side js} {
    set y [expr {$side eq "t" ? [padtop $name] : [padbot $name]}]
    set xs {}
    foreach j $js { lappend xs [gate $name $j]; gc $net $name $j $side }
    hwire m3 $net $y [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
    return $y
}
# gate contact j tied on Metal2 to the neighbouring strip k (a diode, or a dummy's gate)
proc gatetie {net name j k side} {
    claim "$name gate $j" $net
    claim "$name strip $k" $net
    set s [strip $name $k]
    set g [gate $name $j]
    set hw [expr {[dv $name w] / 2.0 - 0.1}]
    if {$side eq "t"} {
        set y1 [expr {[dv $name cy] + $hw}]
        set y2 [expr {[padtop $name] + 0.145}]
    } else {
        set y1 [expr {[padbot $name] - 0.145}]
        set y2 [expr {[dv $name cy] - $hw}]
    }
    rect m2 [tcl::mathfunc::min [expr {$s - 0.1}] $g] $y1 [tcl::mathfunc::max [expr {$s + 0.1}] $g] $y2
}
# via2 and via3 stacked on strip k at y: a strip straight to a Metal4 trunk (Metal3 between them
# 0.4 um square, M3.d)
proc stack {net x y} {
    via3 $net $x $y
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}] $net
}
proc portlabel {text layer x y index} {
    box [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $text c $layer
    select area label
    port make $index
    select clear
}
proc m4pad {net x y} { rect m4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}] $net }
# nets closer than 0.21 um on the given layers of the wires list: prints each pair, returns the count
proc checkshorts {layers} {
    global wires
    set n 0
    foreach layer $layers {
        set list {}
        foreach w $wires { if {[lindex $w 0] eq $layer} { lappend list $w } }
        set len [llength $list]
        for {set i 0} {$i < $len} {incr i} {
            lassign [lindex $list $i] _ na ax1 ay1 ax2 ay2
            for {set j [expr {$i + 1}]} {$j < $len} {incr j} {
                lassign [lindex $list $j] _ nb bx1 by1 bx2 by2
                if {$na eq $nb} continue
                if {$ax1 < $bx2 + 0.21 && $bx1 < $ax2 + 0.21 && $ay1 < $by2 + 0.21 && $by1 < $ay2 + 0.21} {
                    puts "SHORT $layer $na ($ax1 $ay1 $ax2 $ay2) $nb ($bx1 $by1 $bx2 $by2)"
                    incr n
                }
            }
        }
    }
    return $n
}
proc pin {net x y ch} {
    global pins
    stack $net $x $y
    lappend pins [list $net $x $y $ch]
}
proc spin {net name k f ch} { set y [sy $name $f]; sd $net $name $k $y; pin $net [strip $name $k] $y $ch }
proc gpin {net name j side ch} {
    gc $net $name $j $side
    pin $net [gate $name $j] [expr {$side eq "t" ? [padtop $name] : [padbot $name]}] $ch
}
proc barx {i} { global rcx nx pr; return [expr {$rcx + ($i - ($nx - 1) / 2.0) * $pr}] }
