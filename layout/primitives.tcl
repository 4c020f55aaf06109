# DRAWING HELPERS
proc ongrid {v} {format %.3f [expr {round($v / 0.005) * 0.005}]}

proc rect {layer x1 y1 x2 y2} {
    box [ongrid [expr {min($x1, $x2)}]]um [ongrid [expr {min($y1, $y2)}]]um \
        [ongrid [expr {max($x1, $x2)}]]um [ongrid [expr {max($y1, $y2)}]]um
    paint $layer
}

proc hline {layer y x1 x2 {width 0.5}} {
    rect $layer [expr {min($x1, $x2) - $width / 2}] [expr {$y - $width / 2}] \
        [expr {max($x1, $x2) + $width / 2}] [expr {$y + $width / 2}]
}

proc vline {layer x y1 y2 {width 0.5}} {
    rect $layer [expr {$x - $width / 2}] [expr {min($y1, $y2) - $width / 2}] \
        [expr {$x + $width / 2}] [expr {max($y1, $y2) + $width / 2}]
}

proc v1 {x y} {
    rect m1 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    rect m2 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc v2 {x y} {
    rect m2 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect via2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# m3 from a point up or down to a bus, with its via2 there
proc climb {point y_bus} {
    lassign $point x y
    vline m3 $x $y $y_bus
    v2 $x $y_bus
}

proc pin {name layer x y} {
    box [ongrid [expr {$x - 0.1}]]um [ongrid [expr {$y - 0.1}]]um [ongrid [expr {$x + 0.1}]]um [ongrid [expr {$y + 0.1}]]um
    label $name center $layer
}

# DEVICES
# Every device comes from the kit's generator and is placed with its centre at (x, y).
# The geometry below follows the generator's rules: finger pitch l + 0.29, ring centre
# 0.57 beyond the outer strips and 0.51 beyond the gate contacts.
proc mos {name model x y w l nf args} {
    global dev
    kitcell $name $model $x $y w [ongrid $w] l $l nf $nf {*}$args
    set pmos [string match pfet* $model]
    set gate [expr {$pmos ? 0.32 : 0.275}]
    set pitch [expr {$l + 0.29}]
    set hx [expr {$nf * $pitch / 2.0}]
    set dev($name) [dict create x $x y $y w $w l $l nf $nf pitch $pitch hx $hx gate $gate \
        rx [expr {$hx + 0.57}] ry [expr {$w / 2.0 + $gate + 0.51}] edge [expr {$pmos ? 0.265 : 0.21}]]
}

proc param {name key} {global dev; dict get $dev($name) $key}

# outer half width and half height (well or implant edge)
proc halfw {model w l nf} {
    expr {$nf * ($l + 0.29) / 2.0 + 0.57 + ([string match pfet* $model] ? 0.265 : 0.21)}
}
proc halfh {model w} {
    expr {$w / 2.0 + ([string match pfet* $model] ? 0.32 + 0.51 + 0.265 : 0.275 + 0.51 + 0.21)}
}

proc col {name j} {expr {[param $name x] - [param $name hx] + $j * [param $name pitch]}}
proc finger {name k} {expr {[col $name $k] + [param $name pitch] / 2.0}}
proc band {name side} {
    set w [param $name w]
    set y [param $name y]
    if {$side eq "top"} {list [expr {$y + 0.1 * $w}] [expr {$y + 0.4 * $w}]} \
    else {list [expr {$y - 0.4 * $w}] [expr {$y - 0.1 * $w}]}
}

# m1 over the gate contacts of one side, returning its centre line
proc bar {name side {xa ""} {xb ""}} {
    set s [expr {$side eq "top" ? 1 : -1}]
    set y [param $name y]
    set w [param $name w]
    if {$xa eq ""} {set xa [expr {[param $name x] - [param $name hx] + 0.165}]}
    if {$xb eq ""} {set xb [expr {[param $name x] + [param $name hx] - 0.165}]}
    set y1 [expr {$y + $s * ($w / 2.0 + 0.15)}]
    set y2 [expr {$y + $s * ($w / 2.0 + [param $name gate] + 0.16)}]
    rect m1 $xa $y1 $xb $y2
    expr {($y1 + $y2) / 2.0}
}

# via1 on a strip, with m1 grown around it
proc stripvia {x y1 y2} {
    rect m1 [expr {$x - 0.19}] [expr {$y1 - 0.06}] [expr {$x + 0.19}] [expr {$y2 + 0.06}]
    rect via1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
}

# via1 on the listed strips over a band, m2 across them
proc strap {name columns side} {
    lassign [band $name $side] y1 y2
    set xs {}
    foreach j $columns {lappend xs [col $name $j]}
    set xa [expr {[tcl::mathfunc::min {*}$xs] - 0.19}]
    set xb [expr {[tcl::mathfunc::max {*}$xs] + 0.19}]
    rect m2 $xa [expr {$y1 - 0.06}] $xb [expr {$y2 + 0.06}]
    foreach x $xs {stripvia $x $y1 $y2}
    list $xa [expr {$y1 - 0.06}] $xb [expr {$y2 + 0.06}]
}

proc evens {name} {set r {}; for {set j 0} {$j <= [param $name nf]} {incr j 2} {lappend r $j}; return $r}
proc odds {name} {set r {}; for {set j 1} {$j <= [param $name nf]} {incr j 2} {lappend r $j}; return $r}

# via1 then via2 on one strip over a band, returning the via2 centre
proc riser {name j side} {
    lassign [band $name $side] y1 y2
    set x [col $name $j]
    set ym [expr {($y1 + $y2) / 2.0}]
    rect m2 [expr {$x - 0.25}] [expr {$y1 - 0.06}] [expr {$x + 0.25}] [expr {$y2 + 0.06}]
    stripvia $x $y1 [expr {$ym - 0.1}]
    rect m3 [expr {$x - 0.25}] [expr {$ym + 0.04}] [expr {$x + 0.25}] [expr {$y2 + 0.06}]
    rect via2 [expr {$x - 0.16}] [expr {$ym + 0.1}] [expr {$x + 0.16}] $y2
    list $x [expr {($ym + 0.1 + $y2) / 2.0}]
}

# m1 from an end strip to the top or bottom gate bar (diode)
proc diode {name j {side top}} {
    set x [col $name $j]
    set y [param $name y]
    set w [param $name w]
    set s [expr {$side eq "top" ? 1 : -1}]
    set inward [expr {$j == 0 ? 0.3 : -0.3}]
    rect m1 [expr {$x - 0.115 * ($inward > 0 ? 1 : -1)}] [expr {$y + $s * ($w / 2.0 - 0.3)}] \
        [expr {$x + $inward}] [expr {$y + $s * ($w / 2.0 + [param $name gate] + 0.16)}]
}

# dummy tied to its own ring over strips, gate and ring top
proc tie {name} {
    set x [param $name x]
    set y [param $name y]
    set rx [param $name rx]
    rect m1 [expr {$x - $rx + 0.025}] [expr {$y + [param $name w] / 2.0 - 0.3}] \
        [expr {$x + $rx - 0.025}] [expr {$y + [param $name ry] + 0.115}]
}

proc ringtop {name} {expr {[param $name y] + [param $name ry]}}
proc ringbottom {name} {expr {[param $name y] - [param $name ry]}}
proc left {name} {expr {[param $name x] - [param $name rx] - [param $name edge]}}
proc right {name} {expr {[param $name x] + [param $name rx] + [param $name edge]}}
proc top {name} {expr {[param $name y] + [param $name ry] + [param $name edge]}}
proc bottom {name} {expr {[param $name y] - [param $name ry] - [param $name edge]}}

# TERMINALS
# m1 from strip j out over its ring to x, kept within the strip's height so that it
# clears the gate bars of a narrow device
proc exit_strip {name j x} {
    set h [expr {min(0.4, [param $name w] / 2.0 - 0.06)}]
    set xs [col $name $j]
    set y [param $name y]
    rect m1 [expr {min($xs - 0.115, $x)}] [expr {$y - $h}] [expr {max($xs + 0.115, $x)}] [expr {$y + $h}]
}

# m1 from an end strip to the ring's bottom or top, beside the strip to clear the gate
# bar's end
proc ring_drop {name j side} {
    set xs [col $name $j]
    if {$j == 0} {
        set x0 [expr {$xs - 0.3}]
        set x1 [expr {$xs + 0.02}]
    } else {
        set x0 [expr {$xs - 0.02}]
        set x1 [expr {$xs + 0.3}]
    }
    set y [param $name y]
    set s [expr {$side eq "top" ? 1 : -1}]
    rect m1 $x0 $y $x1 [expr {$y + $s * ([param $name ry] + 0.115)}]
}

# m1 to m3. Via2 painted on via1 erases it, so via2 sits 0.6 um away.
proc lift {x y direction} {
    set y2 [expr {$y + $direction * 0.6}]
    v1 $x $y
    rect m2 [expr {$x - 0.19}] $y [expr {$x + 0.19}] $y2
    v2 $x $y2
    list $x $y2
}

# Gate via on a bar. The centre goes on the grid first, or an edge can round to an odd
# via size that Magic writes without a cut.
proc gatevia {name side x} {
    set s [expr {$side eq "top" ? 1 : -1}]
    set x [ongrid $x]
    set yc [ongrid [expr {[param $name y] + $s * ([param $name w] / 2.0 + 0.15 + ([param $name gate] + 0.01) / 2.0)}]]
    rect m1 [expr {$x - 0.19}] [expr {$yc - 0.16}] [expr {$x + 0.19}] [expr {$yc + 0.16}]
    rect m2 [expr {$x - 0.19}] [expr {$yc - 0.19}] [expr {$x + 0.19}] [expr {$yc + 0.19}]
    rect via1 [expr {$x - 0.13}] [expr {$yc - 0.13}] [expr {$x + 0.13}] [expr {$yc + 0.13}]
    list $x $yc
}

# OTHER KIT DEVICES
# Resistors and the like, with the origin of the generated cell at (x, y)
proc kitcell {name device x y args} {
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$device $name {*}$args
    set celldef [instance list celldef $name]
    select cell $name
    delete
    getcell $celldef child 0 0 parent [ongrid $x]um [ongrid $y]um
    identify $name
    select clear
}

# PORTS
# a label made a port, numbered in the schematic's order
proc port_pin {name layer x y order} {
    pin $name $layer $x $y
    port make $order
}
