source [file join [file dirname [info script]] primitives.tcl]

load fantrace_gain -silent
box 0 0 0 0

# FLOORPLAN
set rail 2.0
set edge 0.5                  ;# outline to the bridge rows
set row_gap 3.0               ;# bridge rows to the first-stage row
set track 1.0                 ;# m2 track pitch
set y_first_track 3.0
set y_rows 13.0               ;# bottom of every row

# Generator geometry with viagl and viagr 100: length, unit pitch, ring edge to the
# outer unit centre, head half width, head span from the cell centre, half height.
array set unit {
    5p73 {220 6.21 3.695 2.845 109.975 112.02 112.91}
    1p41 {53 1.89 1.535 0.655 26.445 28.55 29.41}
}

proc row_width {kind count} {
    global unit
    lassign $unit($kind) length pitch ring
    expr {($count - 1) * $pitch + 2 * $ring}
}

set bridge_units 50
set first_units 12
set bridge_width [row_width 5p73 $bridge_units]
set first_width [row_width 1p41 $first_units]
set width [ongrid [expr {2 * $edge + 2 * $bridge_width + 2 * $row_gap + $first_width}]]
set xc [ongrid [expr {$width / 2.0}]]

set bottom_buses {REF OUT1 PA NA OUT2 OUT}   ;# mirror order, so each leg sees the same neighbours
set strings {R4a R4b R3a R3b}
foreach net $bottom_buses k [lsearch -all $bottom_buses *] {
    set y_bus($net) [expr {$y_first_track + $k * $track}]
}
foreach name $strings k [lsearch -all $strings *] {
    set y_track(bottom,$name) [expr {$y_first_track + ([llength $bottom_buses] + $k) * $track}]
}
set y_jog $y_track(bottom,R3b)

set y_row_top [expr {$y_rows + 2 * [lindex $unit(5p73) 6]}]
foreach name $strings k [lsearch -all $strings *] {
    set y_track(top,$name) [ongrid [expr {$y_row_top + 0.93 + ([llength $strings] - 1 - $k) * $track}]]
}
set y_top_rail [expr {$y_track(top,R4a) + 0.75}]
set height [expr {$y_top_rail + $rail}]

# RESISTOR ROW
# One generated row of side-by-side units on the row line, its left edge at x.
# The end units are dummies, both heads strapped to the ring, and the ring sides run in
# m1 to the bottom rail (and to the top rail where asked). Returns the unit centres.
proc resistor_row {name kind x count {to_top 1}} {
    global unit y_rows rail height head
    lassign $unit($kind) length pitch ring half y_in y_out half_height
    set span [row_width $kind $count]
    set y_centre [expr {$y_rows + $half_height}]
    kitcell $name res_high_po_$kind [expr {$x + $span / 2.0}] $y_centre l $length nx $count viagl 100 viagr 100

    set centres {}
    for {set k 0} {$k < $count} {incr k} {lappend centres [expr {$x + $ring + $k * $pitch}]}
    set head($kind,bottom) [list [expr {$y_centre - $y_out}] [expr {$y_centre - $y_in}]]
    set head($kind,top) [list [expr {$y_centre + $y_in}] [expr {$y_centre + $y_out}]]

    # ring sides to the rails
    set y_end [expr {$to_top ? $height : $y_rows + 1.0}]
    foreach ring_x [list [expr {$x + 0.15}] [expr {$x + $span - 0.38}]] {
        rect m1 $ring_x 0 [expr {$ring_x + 0.23}] $y_end
    }

    # dummies
    foreach side {bottom top} {
        lassign $head($kind,$side) y1 y2
        rect m1 [expr {$x + 0.15}] $y1 [lindex $centres 0] $y2
        rect m1 [lindex $centres end] $y1 [expr {$x + $span - 0.15}] $y2
    }
    return $centres
}

# m1 head to m3 through via1 and via2, then m3 to a track
proc riser {kind x side y_target} {
    global head
    lassign $head($kind,$side) y1 y2
    set s [expr {$side eq "top" ? 1 : -1}]
    set y_mid [expr {($y1 + $y2) / 2.0}]
    set y_via1 [ongrid [expr {$y_mid - $s * 0.3}]]
    set y_via2 [ongrid [expr {$y_mid + $s * 0.3}]]
    v1 $x $y_via1
    rect m2 [expr {$x - 0.19}] $y_via1 [expr {$x + 0.19}] $y_via2
    v2 $x $y_via2
    vline m3 $x $y_via2 $y_target
    v2 $x $y_target
}

# BRIDGE PATTERN
# Twelve groups of four units a row, with R3 groups among R4 groups at 1 to 2 and each
# group a b b a. The right row is the left one with a and b exchanged, so every leg has
# its centroid on xc and both legs have the same number of units beside a dummy.
set pattern(P) {}
foreach resistor {4 3 4 4 3 4 4 3 4 4 3 4} {
    foreach leg {a b b a} {lappend pattern(P) R$resistor$leg}
}
set pattern(Q) [string map {a b b a} $pattern(P)]

# string ends, first unit then last unit, all on bottom heads
array set ends {R3b {OUT1 PA} R4b {PA REF} R3a {OUT2 NA} R4a {NA OUT}}

# BRIDGE ROWS
set centres(P) [resistor_row bridge_p 5p73 $edge $bridge_units]
set centres(Q) [resistor_row bridge_q 5p73 [expr {$width - $edge - $bridge_width}] $bridge_units]

# SERIES HOPS
# Units of a string join in order across the row. Unit 1 enters at its bottom head and
# every hop takes the head at which the previous unit leaves, so both string ends are
# bottom heads. Every hop, adjacent or not, runs through its string's own track, so that
# every leg has the same straps and contacts.
foreach row {P Q} {
    foreach name $strings {
        set xs {}
        foreach member $pattern($row) position [lsearch -all $pattern($row) *] {
            if {$member eq $name} {lappend xs [lindex $centres($row) [expr {$position + 1}]]}
        }
        set unit_x($row,$name) $xs
        for {set k 1} {$k < [llength $xs]} {incr k} {
            set side [expr {$k % 2 ? "top" : "bottom"}]
            set x1 [lindex $xs [expr {$k - 1}]]
            set x2 [lindex $xs $k]
            riser 5p73 $x1 $side $y_track($side,$name)
            riser 5p73 $x2 $side $y_track($side,$name)
            hline m2 $y_track($side,$name) $x1 $x2
        }
        lassign $ends($name) first last
        riser 5p73 [lindex $xs 0] bottom $y_bus($first)
        riser 5p73 [lindex $xs end] bottom $y_bus($last)
        lappend bus_x($first) [lindex $xs 0]
        lappend bus_x($last) [lindex $xs end]
    }
}

# FIRST-STAGE ROW
# R1a, Rg and R1b as one string, mirrored about Rg, snaking through m1 straps between
# neighbouring heads. FB1 and FB2 are the bottom straps on either side of Rg.
set first [resistor_row first_stage 1p41 [expr {$xc - $first_width / 2.0}] $first_units 0]
set half [lindex $unit(1p41) 3]
for {set k 1} {$k < 10} {incr k} {
    set side [expr {$k % 2 ? "top" : "bottom"}]
    lassign $head(1p41,$side) y1 y2
    rect m1 [expr {[lindex $first $k] - $half}] $y1 [expr {[lindex $first [expr {$k + 1}]] + $half}] $y2
}
riser 1p41 [lindex $first 1] bottom $y_bus(OUT1)
riser 1p41 [lindex $first 10] bottom $y_bus(OUT2)
lappend bus_x(OUT1) [lindex $first 1]
lappend bus_x(OUT2) [lindex $first 10]

# FB1 and FB2 down to a jog above the buses, then out to their ports
set port_x(FB1) [expr {$xc - 7}]
set port_x(FB2) [expr {$xc + 7}]
foreach net {FB1 FB2} k {4 6} {
    set x [expr {([lindex $first $k] + [lindex $first [expr {$k + 1}]]) / 2.0}]
    riser 1p41 $x bottom $y_jog
    hline m3 $y_jog $x $port_x($net)
    rect m3 [expr {$port_x($net) - 0.25}] 0 [expr {$port_x($net) + 0.25}] [expr {$y_jog + 0.25}]
}

# BUSES AND PORT STUBS
set port_x(OUT1) [expr {$xc - 18}]
set port_x(OUT2) [expr {$xc + 18}]
set port_x(PA) [expr {$xc - 1}]
set port_x(NA) [expr {$xc + 1}]
set port_x(REF) [expr {$width - 24}]
set port_x(OUT) [expr {$width - 12}]
foreach net $bottom_buses {
    set x $port_x($net)
    lappend bus_x($net) $x
    hline m2 $y_bus($net) [tcl::mathfunc::min {*}$bus_x($net)] [tcl::mathfunc::max {*}$bus_x($net)]
    v2 $x $y_bus($net)
}
foreach net {OUT1 OUT2 PA NA} {
    rect m3 [expr {$port_x($net) - 0.25}] 0 [expr {$port_x($net) + 0.25}] [expr {$y_bus($net) + 0.25}]
}

# REF climbs to the top edge. OUT runs the full height, since A3's output lands on it
# from below and the macro's OUT port is at the top.
rect m3 [expr {$port_x(REF) - 0.25}] [expr {$y_bus(REF) - 0.25}] [expr {$port_x(REF) + 0.25}] $height
rect m3 [expr {$port_x(OUT) - 0.25}] 0 [expr {$port_x(OUT) + 0.25}] $height

# RAILS
foreach y [list 0.0 $y_top_rail] {
    rect m1 0 $y $width [expr {$y + $rail}]
    rect m2 0 $y $width [expr {$y + $rail}]
    for {set x 1.0} {$x < $width - 3.0} {set x [expr {$x + 5.0}]} {
        rect via1 $x [expr {$y + 0.3}] [expr {$x + 2.0}] [expr {$y + $rail - 0.3}]
    }
}

# PORTS
foreach net {OUT1 OUT2 FB1 FB2 PA NA} order {1 2 3 4 5 6} {
    port_pin $net m3 $port_x($net) 0.5 $order
}
port_pin REF m3 $port_x(REF) [expr {$height - 0.5}] 7
port_pin OUT m3 $port_x(OUT) [expr {$height - 0.5}] 8
port_pin VSS m2 1.0 1.0 9

# OUTPUT
select top cell
puts "fantrace_gain outline: width $width um, height $height um, xc $xc um"
puts "fantrace_gain bbox (internal units): [select bbox]"
file mkdir build
gds write build/fantrace_gain.gds
quit -noprompt
