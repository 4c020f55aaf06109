source [file join [file dirname [info script]] primitives.tcl]

# DEVICE SIZES
# Total width over all fingers, length and fingers, in um, as in the schematic
array set size {
    M1  {100 1.6 10}    M7  {32 2 4}    M12 {8 2 1}    M13 {50 1 5}
    M10 {14 20 1}       M3  {80 1 4}    M9  {32 2 8}
    M5  {24 8 1}        M8  {40 1 4}
}
# M1 stands for all eight pair instances, M10 for every sink unit and its lower half,
# M3 for M3 and M4, M5 for M5 and M6
set cc_side 26.67            ;# one Cc unit, nine in a 3 x 3 array

# TRIM DAC CELL
# draw_trimdac draws fantrace_trimdac with its lower-left corner at the origin and
# returns its pins, port -> {layer llx lly urx ury} in um.
namespace eval trimdac {
    # GRID (um)
    variable pitch_x 9.0
    variable pitch_y 6.9
    variable columns 18
    variable rows 10
    variable array_x 2.0                ;# left edge of column 0
    variable array_y 3.0                ;# device centre of row 0
    variable width 165.4
    variable height 80.0

    # TRACKS
    variable track_height 0.28          ;# row channel tracks, via2 fits
    variable track_pitch 0.48
    variable lane_height 0.4            ;# gate and drain lanes of the switch strip
    variable lane_pitch 0.8

    variable origin
    array set origin {}
}

proc trimdac::um {value} {
    return [format %.3fum $value]
}

proc trimdac::rect {layer x0 y0 x1 y1} {
    box [um $x0] [um $y0] [um $x1] [um $y1]
    paint $layer
}

# Via1 of 0.26 um and via2 of 0.28 um, centred
proc trimdac::via1 {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc trimdac::via2 {x y} {
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# Places a kit device with the origin of its generated cell at (x, y). The
# generator puts the bounding box at the cursor, so each new cell is probed
# once for the offset of its origin.
proc trimdac::device {name model x y args} {
    variable origin
    box 0um 0um 0um 0um
    magic::gencell sky130::$model $name {*}$args
    set cell [instance list celldef $name]
    if {![info exists origin($cell)]} {
        set probe [getcell $cell child 0 0 parent 0um 0um]
        select cell $probe
        set origin($cell) [lrange [box values] 0 1]
        delete
    }
    lassign $origin($cell) dx dy
    select cell $name
    move to [um [expr {$x + $dx}]] [um [expr {$y + $dy}]]
    select clear
}

proc trimdac::column_x {column} {
    variable array_x
    variable pitch_x
    return [expr {$array_x + $pitch_x * ($column + 0.5)}]
}

proc trimdac::row_y {row} {
    variable array_y
    variable pitch_y
    return [expr {$array_y + $pitch_y * $row}]
}

proc trimdac::track_y {row index} {
    variable track_pitch
    return [expr {[row_y $row] + 1.0 + $track_pitch * $index}]
}

# Row channel tracks: VSS lowest, then N0 to N6, then NF
proc trimdac::track_index {net} {
    if {$net eq "VSS"} {return 0}
    if {$net eq "NF"} {return 8}
    return [expr {[string index $net 1] + 1}]
}

# BIT ASSIGNMENT
# Active cell (i, j) of the 16 x 8 array, with s = i + j: even s is bit 6 (a
# checkerboard), s mod 4 = 1 bit 5, s mod 8 = 3 bit 4. The diagonals s = 7 and
# s = 15 pair off through the centre as (7 - k, k) and (8 + k, 7 - k), with
# k = 0, 2, 5, 7 bit 3, k = 1, 6 bit 2, k = 4 bit 1, and k = 3 bit 0 and the
# fixed unit. Every bit of two or more units is point-symmetric about the
# centre, so a linear gradient in x or y leaves its centroid in place.
proc trimdac::unit_net {i j} {
    set sum [expr {$i + $j}]
    if {$sum % 2 == 0} {return N6}
    if {$sum % 4 == 1} {return N5}
    if {$sum % 8 == 3} {return N4}
    set pair [expr {$sum == 7 ? $j : 7 - $j}]
    switch -- $pair {
        0 - 2 - 5 - 7 {return N3}
        1 - 6 {return N2}
        4 {return N1}
        default {return [expr {$sum == 7 ? "N0" : "NF"}]}
    }
}

# Bus of each steered net over the array, under its switch group
proc trimdac::bus_x {net} {
    set group [expr {$net eq "NF" ? 7 : [string index $net 1]}]
    return [column_x [expr {2 * $group + 1}]]
}

# UNIT ROW PIECES
proc trimdac::tap_row {row} {
    variable width
    set y [row_y $row]
    rect psd 0.8 [expr {$y - 1.56}] [expr {$width - 0.8}] [expr {$y - 1.15}]
    rect psc 1.0 [expr {$y - 1.44}] [expr {$width - 1.0}] [expr {$y - 1.27}]
    rect locali 0.92 [expr {$y - 1.44}] [expr {$width - 0.92}] [expr {$y - 1.27}]
    rect mcon 1.0 [expr {$y - 1.44}] [expr {$width - 1.0}] [expr {$y - 1.27}]
    rect metal1 0.6 [expr {$y - 1.505}] $width [expr {$y - 1.205}]
}

# Dummy: gate, source and drain joined in metal1 and dropped to the tap row
proc trimdac::tie_dummy {x y} {
    rect metal1 [expr {$x - 3.98}] [expr {$y - 0.795}] [expr {$x + 3.98}] [expr {$y - 0.505}]
    foreach side {-1 1} {
        set inner [expr {$x + $side * 3.6}]
        set outer [expr {$x + $side * 4.29}]
        set edge [expr {$x + $side * 4.03}]
        rect metal1 [expr {min($inner, $outer)}] [expr {$y - 0.795}] [expr {max($inner, $outer)}] [expr {$y - 0.345}]
        rect metal1 [expr {min($edge, $outer)}] [expr {$y - 0.345}] [expr {max($edge, $outer)}] [expr {$y + 0.655}]
    }
    rect metal1 [expr {$x - 0.5}] [expr {$y - 1.3}] [expr {$x + 0.5}] [expr {$y - 0.7}]
}

# Source or drain stub up to its channel track
proc trimdac::unit_stub {x row side net} {
    variable track_height
    set y [row_y $row]
    set top [track_y $row [track_index $net]]
    set inner [expr {$x + $side * 4.03}]
    set outer [expr {$x + $side * 4.29}]
    set x0 [expr {min($inner, $outer)}]
    set x1 [expr {max($inner, $outer)}]
    rect metal1 $x0 [expr {$y - 0.345}] $x1 [expr {$top + $track_height + 0.02}]
    via1 [expr {($x0 + $x1) / 2}] [expr {$top + $track_height / 2}]
    return [list $x0 $x1]
}

# SWITCH STRIP PIECES
proc trimdac::lane_y {band index} {
    variable lane_pitch
    variable rows
    set base [expr {[row_y [expr {$rows - 1}]] + ($band eq "gate" ? 1.5 : 9.8)}]
    return [expr {$base + $lane_pitch * $index}]
}

proc trimdac::lane {band index x0 x1} {
    variable lane_height
    set y [lane_y $band $index]
    rect metal2 $x0 $y $x1 [expr {$y + $lane_height}]
}

proc trimdac::lane_via {kind band index x} {
    variable lane_height
    $kind $x [expr {[lane_y $band $index] + $lane_height / 2}]
}

# Gate stub from a bottom gate contact down to a gate lane
proc trimdac::gate_stub {x y index} {
    set lane [lane_y gate $index]
    rect metal1 [expr {$x - 0.13}] [expr {$lane + 0.04}] [expr {$x + 0.13}] [expr {$y - 0.215}]
    lane_via via1 gate $index $x
}

# Source or drain stub up to a drain lane, or to the VDD rail
proc trimdac::drain_stub {x y offset index} {
    variable lane_height
    set centre [expr {$x + $offset}]
    if {$index eq "VDD"} {
        set via [expr {[lane_y drain 5] + 0.55}]
    } else {
        set via [expr {[lane_y drain $index] + $lane_height / 2}]
    }
    rect metal1 [expr {$centre - 0.13}] [expr {$y - 0.055}] [expr {$centre + 0.13}] [expr {$via + 0.16}]
    via1 $centre $via
}

proc trimdac::ntap {x y} {
    rect nsd [expr {$x - 0.25}] [expr {$y - 0.1}] [expr {$x + 0.25}] [expr {$y + 0.5}]
    rect nsc [expr {$x - 0.085}] [expr {$y + 0.115}] [expr {$x + 0.085}] [expr {$y + 0.285}]
    rect locali [expr {$x - 0.085}] $y [expr {$x + 0.085}] [expr {$y + 0.4}]
    rect mcon [expr {$x - 0.085}] [expr {$y + 0.115}] [expr {$x + 0.085}] [expr {$y + 0.285}]
}

proc draw_trimdac {} {
    namespace upvar trimdac columns columns rows rows width width height height \
        track_height track_height lane_height lane_height
    set previous [cellname list window]
    set saved_units [lindex [units] 0]
    set saved_drc [drc status]
    drc off
    units microns

    load fantrace_trimdac -silent
    box -1000um -1000um 1000um 1000um
    select area
    delete
    erase labels
    select clear

    set nfet sky130_fd_pr__nfet_01v8
    set pfet sky130_fd_pr__pfet_01v8
    set unit_options {w 1 l 8 nf 1 guard 0 topc 0 botc 1}
    set small_options {nf 1 guard 0 topc 0 botc 1}

    # UNIT ARRAY
    set index [dict create]
    set ends [dict create]
    for {set row 0} {$row < $rows} {incr row} {
        set y [trimdac::row_y $row]
        trimdac::tap_row $row
        for {set column 0} {$column < $columns} {incr column} {
            set x [trimdac::column_x $column]
            if {$row == 0 || $row == $rows - 1 || $column == 0 || $column == $columns - 1} {
                trimdac::device D${row}_$column $nfet $x $y {*}$unit_options
                trimdac::tie_dummy $x $y
                continue
            }
            set net [trimdac::unit_net [expr {$column - 1}] [expr {$row - 1}]]
            if {$net eq "NF"} {
                set name Ufixed
            } else {
                set bit [string index $net 1]
                dict incr index $bit
                set name U${bit}_[expr {[dict get $index $bit] - 1}]
            }
            trimdac::device $name $nfet $x $y {*}$unit_options
            trimdac::unit_stub $x $row -1 VSS
            set stub [trimdac::unit_stub $x $row 1 $net]
            dict lappend ends "$row $net" {*}$stub
        }
    }

    # ROW CHANNELS AND VBT
    set vbt_x [trimdac::column_x 8]
    set gate_left [expr {[trimdac::column_x 1] - 3.98}]
    set gate_right [expr {[trimdac::column_x [expr {$columns - 2}]] + 3.98}]
    set bus_bottom [dict create]
    for {set row 1} {$row < $rows - 1} {incr row} {
        set y [trimdac::row_y $row]
        trimdac::rect metal1 $gate_left [expr {$y - 0.795}] $gate_right [expr {$y - 0.505}]
        trimdac::via1 $vbt_x [expr {$y - 0.65}]
        trimdac::rect metal2 [expr {$vbt_x - 0.2}] [expr {$y - 0.79}] [expr {$vbt_x + 0.2}] [expr {$y - 0.51}]
        trimdac::via2 $vbt_x [expr {$y - 0.65}]

        set vss [trimdac::track_y $row 0]
        trimdac::rect metal2 0.6 $vss $width [expr {$vss + $track_height}]
        foreach strap_x [list 1.1 [expr {$width - 0.5}]] {
            trimdac::via1 $strap_x [expr {$vss + $track_height / 2}]
        }
        foreach net {N0 N1 N2 N3 N4 N5 N6 NF} {
            if {![dict exists $ends "$row $net"]} continue
            set bus [trimdac::bus_x $net]
            set xs [concat [dict get $ends "$row $net"] [expr {$bus - 0.2}] [expr {$bus + 0.2}]]
            set track [trimdac::track_y $row [trimdac::track_index $net]]
            trimdac::rect metal2 [expr {[tcl::mathfunc::min {*}$xs] - 0.1}] $track \
                [expr {[tcl::mathfunc::max {*}$xs] + 0.1}] [expr {$track + $track_height}]
            trimdac::via2 $bus [expr {$track + $track_height / 2}]
            if {![dict exists $bus_bottom $net]} {
                dict set bus_bottom $net [expr {$track - 0.03}]
            }
        }
    }
    set vbt_top [expr {[trimdac::row_y [expr {$rows - 2}]] - 0.48}]
    trimdac::rect metal3 [expr {$vbt_x - 0.2}] 1.55 [expr {$vbt_x + 0.2}] $vbt_top
    trimdac::rect metal2 0 1.6 [expr {$vbt_x + 0.2}] 2.0
    trimdac::via2 $vbt_x 1.8

    # VSS STRAPS AND RAIL
    set strap_top [expr {[trimdac::lane_y drain 2] + $lane_height}]
    trimdac::rect metal1 0.6 0.2 1.6 $strap_top
    trimdac::rect metal1 [expr {$width - 1.0}] 0.2 $width [expr {[trimdac::row_y [expr {$rows - 1}]] - 1.1}]
    trimdac::rect metal2 0 0 $width 1.2
    trimdac::rect via1 0.65 0.25 1.55 1.15
    trimdac::rect via1 [expr {$width - 0.95}] 0.25 [expr {$width - 0.05}] 1.15

    # SWITCH STRIP
    # Gate lanes 0 to 6 carry T0 to T6 from the left edge, lane 7 the local
    # TB. Drain lanes: 0 the bit net, 1 X1, 2 VSS, 3 X2, 4 the local TB. VSS
    # runs between X1 and X2 to shield them from each other.
    set y [expr {[trimdac::lane_y gate 7] + 1.8}]
    set x2_stub 149.0
    set x1_stub 151.0
    set first [expr {[trimdac::bus_x N0] - 4.5}]
    for {set bit 0} {$bit < 8} {incr bit} {
        set net [expr {$bit == 7 ? "NF" : "N$bit"}]
        set left [expr {[trimdac::bus_x $net] - 4.5}]
        set bus [expr {$left + 4.5}]
        set jumper [expr {$left + 8.3}]
        set low [expr {$left + 6.5}]

        if {$bit == 7} {
            trimdac::device Sfixed $nfet $low $y w 0.42 l 0.5 {*}$small_options
        } else {
            set high [expr {$left + 2.5}]
            set inverter [expr {$left + 10.0}]
            set pull_up [expr {$left + 13.5}]
            trimdac::device Shigh$bit $nfet $high $y w 0.42 l 0.5 {*}$small_options
            trimdac::device Slow$bit $nfet $low $y w 0.42 l 0.5 {*}$small_options
            trimdac::device Ninv$bit $nfet $inverter $y w 0.42 l 0.15 {*}$small_options
            trimdac::device Pinv$bit $pfet $pull_up $y w 0.42 l 0.15 {*}$small_options

            trimdac::lane gate $bit 0 [expr {$pull_up + 0.3}]
            foreach gate [list $high $inverter $pull_up] {
                trimdac::gate_stub $gate $y $bit
            }
            trimdac::drain_stub $high $y -0.395 3
            trimdac::drain_stub $high $y 0.395 0
            trimdac::drain_stub $inverter $y -0.22 4
            trimdac::drain_stub $inverter $y 0.22 2
            trimdac::drain_stub $pull_up $y -0.22 4
            trimdac::drain_stub $pull_up $y 0.22 VDD
            trimdac::lane drain 4 [expr {$jumper - 0.25}] [expr {$pull_up - 0.04}]

            # n-well island with its own tap
            set tap [expr {$left + 15.0}]
            trimdac::rect nwell [expr {$pull_up - 0.6}] [expr {$y - 0.6}] [expr {$tap + 0.45}] [expr {$y + 0.75}]
            trimdac::ntap $tap $y
            trimdac::rect metal1 [expr {$tap - 0.13}] [expr {$y + 0.055}] [expr {$tap + 0.13}] [expr {[trimdac::lane_y drain 5] + 0.71}]
            trimdac::via1 $tap [expr {[trimdac::lane_y drain 5] + 0.55}]
        }
        trimdac::drain_stub $low $y -0.395 0
        trimdac::drain_stub $low $y 0.395 1
        trimdac::gate_stub $low $y 7

        # bit net pad and its bus down the array
        trimdac::lane drain 0 [expr {$bus - 0.25}] [expr {$low - 0.215}]
        if {$bit < 7} {
            trimdac::lane drain 0 [expr {$left + 2.665}] [expr {$low - 0.215}]
        }
        trimdac::lane_via via2 drain 0 $bus
        trimdac::rect metal3 [expr {$bus - 0.2}] [dict get $bus_bottom $net] [expr {$bus + 0.2}] \
            [expr {[trimdac::lane_y drain 0] + $lane_height}]

        # TB, or VDD for the fixed switch, from the drain side to the gate lane
        trimdac::lane gate 7 [expr {$low - 0.2}] [expr {$jumper + 0.25}]
        trimdac::lane_via via2 gate 7 $jumper
        if {$bit == 7} {
            set top [expr {[trimdac::lane_y drain 5] + 0.55}]
            trimdac::rect metal3 [expr {$jumper - 0.2}] [trimdac::lane_y gate 7] [expr {$jumper + 0.2}] [expr {$top + 0.2}]
            trimdac::via2 $jumper $top
        } else {
            trimdac::rect metal3 [expr {$jumper - 0.2}] [trimdac::lane_y gate 7] [expr {$jumper + 0.2}] \
                [expr {[trimdac::lane_y drain 4] + $lane_height}]
            trimdac::lane_via via2 drain 4 $jumper
        }
    }

    # X1, X2, VSS AND VDD IN THE STRIP
    set x1_lane [trimdac::lane_y drain 1]
    set x2_lane [trimdac::lane_y drain 3]
    trimdac::lane drain 1 [expr {$first + 6.715}] [expr {$x1_stub + 0.6}]
    trimdac::lane drain 3 [expr {$first + 1.925}] [expr {$x2_stub + 0.6}]
    trimdac::rect metal2 $x1_stub $x1_lane [expr {$x1_stub + 0.6}] $height
    trimdac::rect metal2 $x2_stub $x2_lane [expr {$x2_stub + 0.6}] $height
    trimdac::lane drain 2 0.6 [expr {$x1_stub - 0.5}]
    trimdac::lane_via via1 drain 2 1.1
    set vdd_bottom [expr {[trimdac::lane_y drain 5] + 0.1}]
    trimdac::rect metal2 0 $vdd_bottom [expr {$x2_stub - 1.0}] $height

    # PORTS
    set pins [dict create]
    dict set pins VDD [list metal2 0 $vdd_bottom [expr {$x2_stub - 1.0}] $height]
    dict set pins VSS [list metal2 0 0 $width 1.2]
    dict set pins X1 [list metal2 $x1_stub $x1_lane [expr {$x1_stub + 0.6}] $height]
    dict set pins X2 [list metal2 $x2_stub $x2_lane [expr {$x2_stub + 0.6}] $height]
    dict set pins VBT [list metal2 0 1.6 2.0 2.0]
    for {set bit 6} {$bit >= 0} {incr bit -1} {
        set lane [trimdac::lane_y gate $bit]
        dict set pins T$bit [list metal2 0 $lane 2.0 [expr {$lane + $lane_height}]]
    }
    set order 1
    dict for {name shape} $pins {
        lassign $shape layer x0 y0 x1 y1
        trimdac::rect $layer $x0 $y0 $x1 $y1
        box [trimdac::um $x0] [trimdac::um $y0] [trimdac::um $x1] [trimdac::um $y1]
        label $name c $layer
        port make $order
        incr order
    }

    select clear
    box 0um 0um 0um 0um
    if {$previous ne "fantrace_trimdac"} {
        load $previous
    }
    units $saved_units
    if {$saved_drc} {drc on}
    set rounded [dict create]
    dict for {name shape} $pins {
        dict set rounded $name [list [lindex $shape 0] {*}[lmap value [lrange $shape 1 end] {format %.3f $value}]]
    }
    return $rounded
}

# DRAWING HELPERS OF THIS CELL
proc v3 {x y} {
    rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect m4 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# v1 on m1 at (x, y) and v2 above it, for a drop from m1 to m3
proc v12 {x y} {
    v1 $x $y
    rect m2 [expr {$x - 0.19}] $y [expr {$x + 0.19}] [expr {$y + 0.6}]
    v2 $x [expr {$y + 0.6}]
}

# via1 on the gate bar at each finger in the list
proc barvia {name side fingers} {
    set s [expr {$side eq "top" ? 1 : -1}]
    set yc [expr {[param $name y] + $s * ([param $name w] / 2.0 + 0.15 + ([param $name gate] + 0.01) / 2.0)}]
    foreach k $fingers {
        set x [finger $name $k]
        rect m2 [expr {$x - 0.19}] [expr {$yc - 0.19}] [expr {$x + 0.19}] [expr {$yc + 0.19}]
        rect via1 [expr {$x - 0.13}] [expr {$yc - 0.13}] [expr {$x + 0.13}] [expr {$yc + 0.13}]
    }
    return $yc
}

# m1 from the right end strip to the right side of the ring
proc sidetie {name} {
    set j [param $name nf]
    set y [param $name y]
    rect m1 [expr {[col $name $j] - 0.115}] [expr {$y - 0.4}] [expr {[param $name x] + [param $name rx] + 0.115}] [expr {$y + 0.4}]
}

proc unit {name} {
    global size
    lassign $size($name) total l nf
    list [expr {double($total) / $nf}] $l $nf
}

load fantrace_opamp -silent
box 0 0 0 0
set dac_pins [draw_trimdac]
load fantrace_opamp
box 0 0 0 0
set dac_width [lindex [dict get $dac_pins VSS] 3]      ;# reserved row 3, from the drawn DAC
set dac_height [lindex [dict get $dac_pins VDD] 4]

# FLOORPLAN
set rail 2.0
set gap 1.0                   ;# between device outlines of one well or substrate
set wellgap 1.5               ;# between wells on different nets
set bus 1.0                   ;# m2 bus pitch
set track 1.2                 ;# m3 track pitch
set x_vss 2.0                 ;# left tracks
set x_vdd 3.5
set x_inn 5.0
set x_inp 6.5
set edge_x 0.5                ;# port ends on the left edge

# ROW 1: FOLDING SINKS
# Columns: dummy, M10a M11a M10b M11b M10c M11c interdigitated, M14, dummy.
# Each column stacks the two L = 20 halves of one unit. The drain is on the upper left strip,
# the source on the lower left strip, and the series node joins the right strips.
lassign [unit M10] w_sink l_sink nf_sink
set ox_sink [halfw nfet_01v8 $w_sink $l_sink $nf_sink]
set oy_sink [halfh nfet_01v8 $w_sink]
set pitch_sink [expr {2 * $ox_sink + $gap}]
set x0 [expr {8.0 + $ox_sink}]
set xm [expr {$x0 + 4 * $pitch_sink}]
set ry_sink [expr {$w_sink / 2.0 + 0.275 + 0.51}]
set y_low [expr {$rail + $ry_sink - 0.115}]
set y_up [expr {$y_low + 2 * $oy_sink + $gap}]
set columns {D M10a M11a M10b M11b M10c M11c M14 D}

for {set c 0} {$c < 9} {incr c} {
    set x [expr {$x0 + $c * $pitch_sink}]
    set name [lindex $columns $c]
    if {$name eq "D"} {
        set upper DS${c}
        set lower DS${c}_low
        mos $upper nfet_01v8 $x $y_up $w_sink $l_sink $nf_sink viagt 100 viagb 100
        mos $lower nfet_01v8 $x $y_low $w_sink $l_sink $nf_sink viagt 100 viagb 100
        tie $upper
        tie $lower
    } else {
        set upper $name
        set lower ${name}_low
        mos $upper nfet_01v8 $x $y_up $w_sink $l_sink $nf_sink viagb 100
        mos $lower nfet_01v8 $x $y_low $w_sink $l_sink $nf_sink viagt 100 viagb 100
        lassign [strap $upper {1} bottom] xa ya
        lassign [strap $lower {1} top] xa2 ya2 xb2 yb2
        rect m2 $xa $yb2 [expr {$xa + 0.38}] $ya
        lassign [strap $lower {0} bottom] xa ya xb yb
        rect m2 $xa 0 $xb $yb
        if {$name eq "M14"} {diode $upper 0} else {set drain_riser($name) [riser $upper 0 top]}
    }
    # ring of the upper half to the ring of the lower half
    rect m1 [expr {$x - [param $lower rx] + 0.025}] [expr {[ringtop $lower] - 0.115}] \
        [expr {$x + [param $lower rx] - 0.025}] [expr {[ringbottom $upper] + 0.115}]
}

# GS gate bars, joined left of M10a, dropped to channel A right of M14
set x_join [expr {$x0 + $pitch_sink / 2.0}]
set x_gs [expr {$x0 + 7.5 * $pitch_sink}]
set y_gs_up [bar M10a top [expr {$x_join - 0.2}] [expr {$x_gs + 0.2}]]
set y_gs_low [bar M10a_low top [expr {$x_join - 0.2}] [expr {[param M14_low x] + [param M14_low hx] - 0.165}]]
rect m1 [expr {$x_join - 0.2}] [expr {$y_gs_low - 0.14}] [expr {$x_join + 0.2}] [expr {$y_gs_up + 0.14}]

# CHANNEL A: GS, X1, X2
set y_a [expr {[top M10a] + $gap + 0.25}]
set bus_a(GS) $y_a
set bus_a(X1) [expr {$y_a + $bus}]
set bus_a(X2) [expr {$y_a + 2 * $bus}]
v1 $x_gs $y_gs_up
rect m2 [expr {$x_gs - 0.19}] $y_gs_up [expr {$x_gs + 0.19}] $bus_a(GS)
foreach name {M10a M10b M10c} {
    climb $drain_riser($name) $bus_a(X1)
}
foreach name {M11a M11b M11c} {
    climb $drain_riser($name) $bus_a(X2)
}
set x_a_start(X1) [lindex $drain_riser(M10a) 0]
set x_a_start(X2) [lindex $drain_riser(M11a) 0]

# ROW 2: CASCODES AND OUTPUT SINK
# M4 is the mirror image of M3 about the centre line, so its drains and sources swap
# parity when the finger count is odd.
lassign [unit M3] w_cas l_cas nf_cas
lassign [unit M9] w_m9 l_m9 nf_m9
set y_ring2 [expr {$bus_a(X2) + 0.25 + $gap + 0.6}]
set ox_cas [halfw nfet_01v8 $w_cas $l_cas $nf_cas]
set ry_cas [expr {$w_cas / 2.0 + 0.275 + 0.51}]
set ry_m9 [expr {$w_m9 / 2.0 + 0.275 + 0.51}]
mos M3 nfet_01v8 [expr {$xm - $ox_cas - $gap / 2}] [expr {$y_ring2 + $ry_cas}] $w_cas $l_cas $nf_cas viagb 100
mos M4 nfet_01v8 [expr {$xm + $ox_cas + $gap / 2}] [expr {$y_ring2 + $ry_cas}] $w_cas $l_cas $nf_cas viagb 100
set x_m9 [expr {[right M4] + 8 * $gap + [halfw nfet_01v8 $w_m9 $l_m9 $nf_m9]}]
mos M9 nfet_01v8 $x_m9 [expr {$y_ring2 + $ry_m9}] $w_m9 $l_m9 $nf_m9 viagb 100

# VSS line over the ring bottoms, to the left track
rect m1 [expr {$x_vss - 0.25}] [expr {$y_ring2 - 0.5}] [right M9] [expr {$y_ring2 + 0.115}]
set y_vss2 [expr {$y_ring2 - 0.1925}]
v12 $x_vss $y_vss2

set y_vcn_bar [bar M3 top [expr {[col M3 0] + 0.165}] [expr {[col M4 [param M4 nf]] - 0.165}]]
set strips(M3,drain) [evens M3]
set strips(M3,source) [odds M3]
if {$nf_cas % 2} {
    set strips(M4,drain) [odds M4]
    set strips(M4,source) [evens M4]
} else {
    set strips(M4,drain) [evens M4]
    set strips(M4,source) [odds M4]
}
foreach name {M3 M4} drain {Y1 Y2} source {X1 X2} {
    foreach kind {drain source} netname [list $drain $source] side {top bottom} {
        if {$nf_cas == 1} {
            set cas_stub($netname) [riser $name $strips($name,$kind) $side]
        } else {
            lassign [strap $name $strips($name,$kind) $side] xa ya xb yb
            set x [expr {[col $name [lindex $strips($name,$kind) 0]] + [param $name pitch] / 2.0}]
            if {$name eq "M4"} {set x [expr {2 * $xm - [lindex $cas_stub([string map {2 1} $netname]) 0]}]}
            set cas_stub($netname) [list $x [expr {($ya + $yb) / 2.0}]]
            v2 {*}$cas_stub($netname)
        }
    }
}
foreach netname {X1 X2} {
    climb $cas_stub($netname) $bus_a($netname)
}

lassign [strap M9 [evens M9] top] xa ya xb yb
set m9_out [list [expr {[param M9 x] + [param M9 pitch] / 2.0}] [expr {($ya + $yb) / 2.0}]]
v2 {*}$m9_out
lassign [strap M9 [odds M9] bottom] xa ya xb yb
foreach j [list [lindex [odds M9] 0] [lindex [odds M9] end]] {
    set x [col M9 $j]
    rect m2 [expr {$x - 0.19}] $y_vss2 [expr {$x + 0.19}] $yb
    v1 $x $y_vss2
}
set y_vbn_bar [bar M9 top]
set x_vbn [finger M9 0]

# CHANNEL B: VCN, VBN, Y1, Y2, OUT
set y_b [expr {max([top M3], [top M9]) + $gap + 0.25}]
set bus_b(VCN) $y_b
set bus_b(VBN) [expr {$y_b + $bus}]
set bus_b(Y1) [expr {$y_b + 2 * $bus}]
set bus_b(Y2) [expr {$y_b + 3 * $bus}]
set bus_b(OUT) [expr {$y_b + 4 * $bus}]
v1 $xm $y_vcn_bar
rect m2 [expr {$xm - 0.19}] $y_vcn_bar [expr {$xm + 0.19}] $bus_b(VCN)
hline m2 $bus_b(VCN) $edge_x $xm
barvia M9 top {0}
rect m2 [expr {$x_vbn - 0.19}] $y_vbn_bar [expr {$x_vbn + 0.19}] $bus_b(VBN)
hline m2 $bus_b(VBN) $edge_x $x_vbn
foreach netname {Y1 Y2} {
    climb $cas_stub($netname) $bus_b($netname)
}
climb $m9_out $bus_b(OUT)
set x_b_start(Y1) [lindex $cas_stub(Y1) 0]
set x_b_start(Y2) [lindex $cas_stub(Y2) 0]
set x_b_start(OUT) [lindex $m9_out 0]

# ROW 3: TRIM DAC
set y_dac [expr {$bus_b(OUT) + 0.25 + $gap + 1.0}]
set x_dac [expr {$xm - $dac_width / 2.0}]

box 0 0 0 0
getcell fantrace_trimdac child 0 0 parent [ongrid $x_dac]um [ongrid $y_dac]um
identify Xdac
select clear

# CHANNEL C: X1, X2
set y_c [expr {$y_dac + $dac_height + $gap + 0.25}]
set bus_c(X1) $y_c
set bus_c(X2) [expr {$y_c + $bus}]
foreach netname {X1 X2} {
    lassign [dict get $dac_pins $netname] layer x1 y1 x2 y2
    set x [expr {$x_dac + ($x1 + $x2) / 2.0}]
    set y [expr {$y_dac + $y2 - 0.3}]
    v2 $x $y
    vline m3 $x $y $bus_c($netname)
    v2 $x $bus_c($netname)
    lappend x_pair_drains(a,$netname) $x
}

# ROW 4: INPUT PAIR, TAIL, REPLICA, FOLLOWER
# Two rows, ABBA over BAAB (A is M1 on X1 and INN, B is M2 on X2 and INP), with a dummy
# finger at each end.
# The pair is alone in its well on TAIL. M7 and M12 share a VDD well, M13 has its own on S12.
lassign [unit M1] w_pair l_pair nf_pair
lassign [unit M7] w_m7 l_m7 nf_m7
lassign [unit M12] w_m12 l_m12 nf_m12
lassign [unit M13] w_m13 l_m13 nf_m13
set ox_pair [halfw pfet_01v8_lvt $w_pair $l_pair $nf_pair]
set ox_dummy [halfw pfet_01v8_lvt $w_pair $l_pair 1]
set oy_low [tcl::mathfunc::max [halfh pfet_01v8_lvt $w_pair] [halfh pfet_01v8 $w_m7] \
    [halfh pfet_01v8 $w_m12] [halfh pfet_01v8_lvt $w_m13]]
set oy_pair [halfh pfet_01v8_lvt $w_pair]
set y_row4a [expr {$bus_c(X2) + 0.25 + $gap + $oy_low}]
set y_row4b [expr {$y_row4a + $oy_low + $gap + $oy_pair}]
set pair_width [expr {4 * 2 * $ox_pair + 2 * 2 * $ox_dummy + 5 * $gap}]
set x_pair [expr {$xm - $pair_width / 2.0}]

set order(a) {D A B B A D}
set order(b) {D B A A B D}
set names(A) {M1a M1b M1c M1d}
set names(B) {M2a M2b M2c M2d}
set count(A) 0
set count(B) 0
foreach row {a b} {
    set x $x_pair
    set y [set y_row4$row]
    set units($row) {}
    foreach kind $order($row) position {0 1 2 3 4 5} {
        if {$kind eq "D"} {
            set name DP$row$position
            set x [expr {$x + $ox_dummy}]
            mos $name pfet_01v8_lvt $x $y $w_pair $l_pair 1 viagt 100
            tie $name
            set x [expr {$x + $ox_dummy + $gap}]
        } else {
            set name [lindex $names($kind) $count($kind)]
            incr count($kind)
            set x [expr {$x + $ox_pair}]
            mos $name pfet_01v8_lvt $x $y $w_pair $l_pair $nf_pair
            set x [expr {$x + $ox_pair + $gap}]
        }
        lappend units($row) [list $kind $name]
    }
}
set x_pair_right [expr {$x - $gap}]

set x_m7 [expr {$x_pair_right + $wellgap + [halfw pfet_01v8 $w_m7 $l_m7 $nf_m7]}]
mos M7 pfet_01v8 $x_m7 $y_row4a $w_m7 $l_m7 $nf_m7 viagt 100
set x_m12 [expr {[right M7] + $gap + [halfw pfet_01v8 $w_m12 $l_m12 $nf_m12]}]
mos M12 pfet_01v8 $x_m12 $y_row4a $w_m12 $l_m12 $nf_m12
set x_m13 [expr {[right M12] + $wellgap + [halfw pfet_01v8_lvt $w_m13 $l_m13 $nf_m13]}]
mos M13 pfet_01v8_lvt $x_m13 $y_row4a $w_m13 $l_m13 $nf_m13 viagr 100
sidetie M13

# wells
rect nwell $x_pair [expr {$y_row4a - $oy_pair}] $x_pair_right [expr {$y_row4b + $oy_pair}]
rect nwell [left M7] [expr {min([bottom M7], [bottom M12])}] [right M12] [expr {max([top M7], [top M12])}]

# TAIL bars on the upper band of row a and the lower band of row b
set w_row4a [expr {min($w_pair, $w_m7, $w_m12, $w_m13)}]
set band_a [list [expr {$y_row4a + 0.1 * $w_row4a}] [expr {$y_row4a + 0.4 * $w_row4a}]]
set band_b [list [expr {$y_row4b - 0.4 * $w_pair}] [expr {$y_row4b - 0.1 * $w_pair}]]
proc bandvias {name columns band} {
    lassign $band y1 y2
    foreach j $columns {
        stripvia [col $name $j] $y1 $y2
    }
}
lassign $band_a y1 y2
rect m2 $x_pair [expr {$y1 - 0.06}] [expr {[col M7 [param M7 nf]] + 0.19}] [expr {$y2 + 0.06}]
set y_tail_a [expr {($y1 + $y2) / 2.0}]
lassign $band_b y1 y2
rect m2 $x_pair [expr {$y1 - 0.06}] $x_pair_right [expr {$y2 + 0.06}]
set y_tail_b [expr {($y1 + $y2) / 2.0}]
foreach row {a b} {
    foreach entry $units($row) {
        lassign $entry kind name
        if {$kind eq "D"} {
            bandvias $name {0 1} [set band_$row]
        } else {
            bandvias $name [odds $name] [set band_$row]
        }
    }
}
bandvias M7 [evens M7] $band_a

# drains of row a down to channel C, of row b up to channel D
set lower_a [list [expr {$y_row4a - 0.4 * $w_row4a}] [expr {$y_row4a - 0.1 * $w_row4a}]]
set upper_b [list [expr {$y_row4b + 0.1 * $w_pair}] [expr {$y_row4b + 0.4 * $w_pair}]]
set drain_net(A) X1
set drain_net(B) X2
foreach row {a b} drainband [list $lower_a $upper_b] {
    lassign $drainband y1 y2
    foreach entry $units($row) {
        lassign $entry kind name
        if {$kind eq "D"} continue
        rect m2 [expr {[col $name 0] - 0.19}] [expr {$y1 - 0.06}] [expr {[col $name [param $name nf]] + 0.19}] [expr {$y2 + 0.06}]
        bandvias $name [evens $name] $drainband
        lappend pair_drain($row,$drain_net($kind)) [list [param $name x] [expr {($y1 + $y2) / 2.0}]]
        # TAIL links between the two rows
        foreach offset {-2.5 2.5} {
            set x [expr {[param $name x] + $offset * [param $name pitch]}]
            if {$row eq "a"} {
                v2 $x $y_tail_a
                vline m3 $x $y_tail_a $y_tail_b
                v2 $x $y_tail_b
            }
        }
    }
}

# INN on the top contacts of A, INP on the bottom contacts of B and M13
foreach row {a b} {
    foreach entry $units($row) {
        lassign $entry kind name
        if {$kind eq "A"} {
            set y_gate($row,INN) [bar $name top]
            barvia $name top {1 4 8}
        } elseif {$kind eq "B"} {
            set y_gate($row,INP) [bar $name bottom]
            barvia $name bottom {1 4 8}
        }
    }
}
bar M13 bottom
barvia M13 bottom [list 0 [expr {[param M13 nf] - 1}]]
set gate_h 0.33
foreach row {a b} {
    set last_a [lindex [lsearch -all -inline -index 0 $units($row) A] end 1]
    set last_b [lindex [lsearch -all -inline -index 0 $units($row) B] end 1]
    set start [expr {$row eq "a" ? $edge_x : $x_inn}]
    rect m2 $start [expr {$y_gate($row,INN) - $gate_h / 2}] [expr {[param $last_a x] + [param $last_a hx]}] [expr {$y_gate($row,INN) + $gate_h / 2}]
    set start [expr {$row eq "a" ? $edge_x : $x_inp}]
    set stop [expr {$row eq "a" ? [param M13 x] + [param M13 hx] : [param $last_b x] + [param $last_b hx]}]
    rect m2 $start [expr {$y_gate($row,INP) - $gate_h / 2}] $stop [expr {$y_gate($row,INP) + $gate_h / 2}]
}
foreach pin {INN INP} x [list $x_inn $x_inp] {
    v2 $x $y_gate(a,$pin)
    vline m3 $x $y_gate(a,$pin) $y_gate(b,$pin)
    v2 $x $y_gate(b,$pin)
}

# M7 and M12 sources, M12 drain to the M13 sources (S12), M13 drain out to GS
lassign $lower_a y1 y2
rect m2 [expr {[col M7 1] - 0.19}] [expr {$y1 - 0.06}] [expr {[col M12 [lindex [odds M12] end]] + 0.19}] [expr {$y2 + 0.06}]
bandvias M7 [odds M7] $lower_a
bandvias M12 [odds M12] $lower_a
set y_vdd_a [expr {($y1 + $y2) / 2.0}]
lassign $band_a y1 y2
rect m2 [expr {[col M12 0] - 0.19}] [expr {$y1 - 0.06}] [expr {[col M13 [lindex [odds M13] end]] + 0.19}] [expr {$y2 + 0.06}]
bandvias M12 [evens M12] $band_a
bandvias M13 [odds M13] $band_a
set y_s12 [expr {($y1 + $y2) / 2.0}]
lassign $lower_a y1 y2
rect m2 [expr {[col M13 0] - 0.19}] [expr {$y1 - 0.06}] [expr {[right M13] + 3.0}] [expr {$y2 + 0.06}]
bandvias M13 [evens M13] $lower_a
set y_gs_a [expr {($y1 + $y2) / 2.0}]
set vbp_stubs {}
foreach name {M7 M12} {
    set y [bar $name top]
    barvia $name top {0}
    lappend vbp_stubs [list [finger $name 0] $y]
}
# VDD drops sit between the fingers of M7, so it needs two fingers or more
if {[param M7 nf] < 2} {error "M7 needs two fingers or more"}
set vdd_stubs {}
for {set k 1} {$k < [param M7 nf]} {incr k 2} {
    lappend vdd_stubs [finger M7 $k]
}

# CHANNEL D: VBP, X1, X2, Y1, Y2, OUT
set y_d [expr {[top DPb0] + $gap + 0.25}]
set bus_d(VBP) $y_d
set bus_d(X1) [expr {$y_d + $bus}]
set bus_d(X2) [expr {$y_d + 2 * $bus}]
set bus_d(Y1) [expr {$y_d + 3 * $bus}]
set bus_d(Y2) [expr {$y_d + 4 * $bus}]
set bus_d(OUT) [expr {$y_d + 5 * $bus}]
set x_vbp_end $edge_x
foreach stub $vbp_stubs {
    lassign $stub x y
    rect m2 [expr {$x - 0.19}] $y [expr {$x + 0.19}] $bus_d(VBP)
    set x_vbp_end [expr {max($x_vbp_end, $x)}]
}
hline m2 $bus_d(VBP) $edge_x $x_vbp_end
foreach netname {X1 X2} {
    foreach row {a b} {
        set bus [expr {$row eq "a" ? $bus_c($netname) : $bus_d($netname)}]
        foreach drain $pair_drain($row,$netname) {
            lassign $drain x y
            v2 $x $y
            vline m3 $x $y $bus
            v2 $x $bus
            lappend x_pair_drains($row,$netname) $x
        }
    }
}

# ROW 5: MIRROR AND DRIVER
# M5 and M6 are mirrored about the centre line with their sources inward. The ring tops
# sit under the VDD rail.
lassign [unit M5] w_m5 l_m5 nf_m5
lassign [unit M8] w_m8 l_m8 nf_m8
set ry_m5 [expr {$w_m5 / 2.0 + 0.32 + 0.51}]
set ry_m8 [expr {$w_m8 / 2.0 + 0.32 + 0.51}]
set y_ring5 [expr {$bus_d(OUT) + 0.25 + $gap + 2 * max($ry_m5, $ry_m8) + 0.265}]
set ox_m5 [halfw pfet_01v8_lvt $w_m5 $l_m5 $nf_m5]
mos M5 pfet_01v8_lvt [expr {$xm - $ox_m5 - $gap / 2}] [expr {$y_ring5 - $ry_m5}] $w_m5 $l_m5 $nf_m5 viagt 100
mos M6 pfet_01v8_lvt [expr {$xm + $ox_m5 + $gap / 2}] [expr {$y_ring5 - $ry_m5}] $w_m5 $l_m5 $nf_m5 viagt 100
set x_m8 [expr {[right M6] + $gap + [halfw pfet_01v8_lvt $w_m8 $l_m8 $nf_m8]}]
mos M8 pfet_01v8_lvt $x_m8 [expr {$y_ring5 - $ry_m8}] $w_m8 $l_m8 $nf_m8 viagt 100
rect nwell [left M5] [expr {min([bottom M5], [bottom M8])}] [right M8] [expr {$y_ring5 + 0.265}]
set y_rail_top [expr {$y_ring5 - 0.115 + $rail}]

bar M5 top [expr {[col M5 0] + 0.165}] [expr {[col M6 [param M6 nf]] - 0.165}]
diode M5 0
foreach name {M5 M6} j [list [param M5 nf] 0] {
    lassign [strap $name [list $j] top] xa ya xb yb
    rect m2 $xa $ya $xb $y_rail_top
}
set mirror_riser(Y1) [riser M5 0 bottom]
set mirror_riser(Y2) [riser M6 [param M6 nf] bottom]

# M6 drain to the M8 gate on the bottom contacts, straight across
set y_m8_gate [bar M8 bottom]
barvia M8 bottom [list 0 [expr {[param M8 nf] - 1}]]
set x [col M6 [param M6 nf]]
rect m2 [expr {$x - 0.19}] [expr {$y_m8_gate - $gate_h / 2}] [finger M8 [expr {[param M8 nf] - 1}]] [expr {$y_m8_gate + $gate_h / 2}]
stripvia $x [expr {$y_m8_gate - 0.13}] [expr {$y_m8_gate + 0.13}]

lassign [strap M8 [evens M8] bottom] xa ya xb yb
set m8_out [list [expr {[param M8 x] + [param M8 pitch] / 2.0}] [expr {($ya + $yb) / 2.0}]]
v2 {*}$m8_out
foreach j [odds M8] {
    lassign [strap M8 [list $j] top] xa ya xb yb
    rect m2 $xa $ya $xb $y_rail_top
}
foreach netname {Y1 Y2} {
    climb $mirror_riser($netname) $bus_d($netname)
}
climb $m8_out $bus_d(OUT)

# VDD from M7 and its ring to the rail
foreach x $vdd_stubs {
    v2 $x $y_vdd_a
    vline m3 $x $y_vdd_a [expr {$y_rail_top - 0.5}]
    v2 $x [expr {$y_rail_top - 0.5}]
    v1 $x [ringtop M7]
    rect m2 [expr {$x - 0.19}] [ringtop M7] [expr {$x + 0.19}] [expr {[ringtop M7] + 0.6}]
    v2 $x [expr {[ringtop M7] + 0.6}]
}

# RIGHT CHANNEL: GS X1 X2 Y1 Y2 OUT
set right_rows [tcl::mathfunc::max [right DS8] [right M9] [right M13] [right M8] [expr {$x_dac + $dac_width}]]
set x_rc [expr {$right_rows + 2.0}]
foreach netname {GS X1 X2 Y1 Y2 OUT} k {0 1 2 3 4 5} {
    set x_track($netname) [expr {$x_rc + 0.25 + $k * $track}]
}
rect m2 [expr {[right M13] + 3.0}] [expr {$y_gs_a - 1.25}] $x_track(GS) [expr {$y_gs_a + 1.25}]
hline m2 $bus_a(GS) $x_gs $x_track(GS)
v2 $x_track(GS) $bus_a(GS)
v2 $x_track(GS) $y_gs_a
vline m3 $x_track(GS) $bus_a(GS) $y_gs_a
foreach netname {X1 X2} {
    hline m2 $bus_a($netname) $x_a_start($netname) $x_track($netname)
    hline m2 $bus_c($netname) [tcl::mathfunc::min {*}$x_pair_drains(a,$netname)] $x_track($netname)
    hline m2 $bus_d($netname) [tcl::mathfunc::min {*}$x_pair_drains(b,$netname)] $x_track($netname)
    foreach y [list $bus_a($netname) $bus_c($netname) $bus_d($netname)] {v2 $x_track($netname) $y}
    vline m3 $x_track($netname) $bus_a($netname) $bus_d($netname)
}
foreach netname {Y1 Y2 OUT} {
    hline m2 $bus_b($netname) $x_b_start($netname) $x_track($netname)
    v2 $x_track($netname) $bus_b($netname)
}
hline m2 $bus_d(Y1) [lindex $mirror_riser(Y1) 0] $x_track(Y1)
hline m2 $bus_d(Y2) [lindex $mirror_riser(Y2) 0] $x_track(Y2)
hline m2 $bus_d(OUT) [lindex $m8_out 0] $x_track(OUT)
foreach netname {Y1 Y2 OUT} {
    v2 $x_track($netname) $bus_d($netname)
    vline m3 $x_track($netname) $bus_b($netname) $bus_d($netname)
}

# POWER-DOWN SWITCHES
# park_y2 stands right of M8 in the row's VDD well with its ring top under the rail, and
# park_gs right of the last sink dummy with its ring bottom on the VSS rail.
set w_park 0.42
set l_park 1
set x_park_y2 [expr {[right M8] + $gap + [halfw pfet_01v8 $w_park $l_park 1]}]
set y_park_y2 [expr {$y_ring5 - ($w_park / 2.0 + 0.32 + 0.51)}]
mos park_y2 pfet_01v8 $x_park_y2 $y_park_y2 $w_park $l_park 1 viagt 100
rect nwell [right M8] [bottom park_y2] [left park_y2] [top park_y2]
set x_park_gs [expr {[right DS8] + $gap + [halfw nfet_01v8 $w_park $l_park 1]}]
set y_park_gs [expr {$rail + $w_park / 2.0 + 0.275 + 0.51 - 0.115}]
mos park_gs nfet_01v8 $x_park_gs $y_park_gs $w_park $l_park 1 viagb 100

# park_y2 drain to the M8 gate line, source to the VDD rail
set x [col park_y2 0]
v1 $x $y_park_y2
rect m2 [expr {$x - 0.19}] [expr {$y_m8_gate - $gate_h / 2}] [expr {$x + 0.19}] $y_park_y2
rect m2 [finger M8 [expr {[param M8 nf] - 1}]] [expr {$y_m8_gate - $gate_h / 2}] [expr {$x + 0.19}] [expr {$y_m8_gate + $gate_h / 2}]
set x [col park_y2 1]
v1 $x $y_park_y2
rect m2 [expr {$x - 0.19}] $y_park_y2 [expr {$x + 0.19}] $y_rail_top

# park_gs source to the VSS rail, drain up to channel A
set x [col park_gs 0]
v1 $x $y_park_gs
rect m2 [expr {$x - 0.19}] 0 [expr {$x + 0.19}] $y_park_gs
set x [col park_gs 1]
v1 $x $y_park_gs
rect m2 [expr {$x - 0.19}] $y_park_gs [expr {$x + 0.19}] $bus_a(GS)
hline m2 $bus_a(GS) $x_track(GS) $x

# GATE VIAS
# They are drawn with v1 rather than barvia, whose via on an nfet of this width falls half
# a grid step off centre and is rounded too small to get a cut.
set y_gate_y2 [expr {$y_park_y2 - 0.525}]
set y_gate_gs [expr {$y_park_gs + 0.485}]
v1 $x_park_y2 $y_gate_y2
v1 $x_park_gs $y_gate_gs

# EN under row 5 from the left edge
set y_en [expr {[bottom M8] - $gap - 0.25}]
vline m2 $x_park_y2 $y_en $y_gate_y2
hline m2 $y_en $edge_x $x_park_y2

# ENB in m3 along the VSS rail, in m2 at the left edge
set y_enb [expr {$rail + 0.6}]
set x_enb [expr {$x_vss + 1.0}]
rect m2 [expr {$x_park_gs - 0.19}] $y_enb [expr {$x_park_gs + 0.19}] $y_gate_gs
v2 $x_park_gs $y_enb
hline m3 $y_enb $x_enb $x_park_gs
v2 $x_enb $y_enb
hline m2 $y_enb $edge_x $x_enb

# COMPENSATION
# One generator call draws the 3 x 3 array and joins the plates of each column. The columns
# are joined here in m4, the top plates (OUT) above the array and the bottom plates (X2) below.
set cc_pitch_x [expr {$cc_side + 3.06}]
set cc_half_y [expr {1.5 * ($cc_side + 1.6)}]
set x_cc [expr {$x_track(OUT) + 3.0 + 1.5 * $cc_pitch_x - 0.6}]
set y_cc [expr {$y_ring5 - 0.115 - 1.0 - $cc_half_y - 2.0}]
box 0 0 0 0
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 Cc w $cc_side l $cc_side nx 3 ny 3
set celldef [instance list celldef Cc]
select cell Cc
delete
getcell $celldef child 0 0 parent [ongrid $x_cc]um [ongrid $y_cc]um
identify Cc
select clear
set y_out_cc [expr {$y_cc + $cc_half_y + 1.5}]
set y_x2_cc [expr {$y_cc - $cc_half_y - 1.5}]
foreach k {-1 0 1} {
    set x [expr {$x_cc + $k * $cc_pitch_x}]
    rect m4 [expr {$x - 0.99}] [expr {$y_cc + $cc_half_y - 0.2}] [expr {$x - 0.47}] [expr {$y_out_cc + 0.5}]
    rect m4 [expr {$x + $cc_side / 2.0 + 0.41}] [expr {$y_x2_cc - 0.5}] [expr {$x + $cc_side / 2.0 + 0.93}] [expr {$y_cc - $cc_half_y + 0.2}]
}
rect m4 $x_track(OUT) [expr {$y_out_cc - 0.5}] [expr {$x_cc + $cc_pitch_x - 0.47}] [expr {$y_out_cc + 0.5}]
rect m4 $x_track(X2) [expr {$y_x2_cc - 0.5}] [expr {$x_cc + $cc_pitch_x + $cc_side / 2.0 + 0.93}] [expr {$y_x2_cc + 0.5}]
v3 $x_track(OUT) $y_out_cc
vline m3 $x_track(OUT) $bus_d(OUT) $y_out_cc
v3 $x_track(X2) $y_x2_cc
set right_edge [expr {$x_cc + 1.5 * $cc_pitch_x + 1.0}]

# RAILS
foreach y [list 0.0 [expr {$y_rail_top - $rail}]] {
    rect m1 0 $y $right_edge [expr {$y + $rail}]
    rect m2 0 $y $right_edge [expr {$y + $rail}]
    for {set x 1.0} {$x < $right_edge - 1.0} {set x [expr {$x + 5.0}]} {
        rect via1 $x [expr {$y + 0.3}] [expr {$x + 2.0}] [expr {$y + $rail - 0.3}]
    }
}
v2 $x_vss 1.0
v2 $x_vdd [expr {$y_rail_top - 1.0}]
vline m3 $x_vss 1.0 [expr {$y_dac + ([lindex [dict get $dac_pins VSS] 2] + [lindex [dict get $dac_pins VSS] 4]) / 2.0}]
vline m3 $x_vdd [expr {$y_rail_top - 1.0}] [expr {$y_dac + [lindex [dict get $dac_pins VDD] 4] - 0.5}]

# LABELS
pin VDD m2 [expr {$right_edge / 2.0}] [expr {$y_rail_top - 1.0}]
pin VSS m2 [expr {$right_edge / 2.0}] 1.0
pin INP m2 [expr {$edge_x + 0.2}] $y_gate(a,INP)
pin INN m2 [expr {$edge_x + 0.2}] $y_gate(a,INN)
pin VBP m2 [expr {$edge_x + 0.2}] $bus_d(VBP)
pin VCN m2 [expr {$edge_x + 0.2}] $bus_b(VCN)
pin VBN m2 [expr {$edge_x + 0.2}] $bus_b(VBN)
pin EN m2 [expr {$edge_x + 0.2}] $y_en
pin ENB m2 [expr {$edge_x + 0.2}] $y_enb
pin OUT m3 $x_track(OUT) [expr {($bus_b(OUT) + $bus_d(OUT)) / 2.0}]
foreach netname {GS X1 X2 Y1 Y2} {
    pin $netname m3 $x_track($netname) [expr {($bus_b(OUT) + $bus_c(X1)) / 2.0}]
}
pin TAIL m2 [expr {$x_pair + 1.0}] $y_tail_a
pin S12 m2 [expr {[param M13 x]}] $y_s12

# DAC PORTS AND SUPPLIES
foreach netname {VBT T6 T5 T4 T3 T2 T1 T0} {
    lassign [dict get $dac_pins $netname] layer x1 y1 x2 y2
    rect m2 $edge_x [expr {$y_dac + $y1}] [expr {$x_dac + ($x1 + $x2) / 2.0}] [expr {$y_dac + $y2}]
    pin $netname m2 [expr {$edge_x + 0.2}] [expr {$y_dac + ($y1 + $y2) / 2.0}]
}
lassign [dict get $dac_pins VSS] layer x1 y1 x2 y2
rect m2 [expr {$x_vss - 0.25}] [expr {$y_dac + $y1}] [expr {$x_dac + $x1 + 0.5}] [expr {$y_dac + $y2}]
v2 $x_vss [expr {$y_dac + ($y1 + $y2) / 2.0}]
lassign [dict get $dac_pins VDD] layer x1 y1 x2 y2
rect m2 [expr {$x_vdd - 0.25}] [expr {$y_dac + $y2 - 1.0}] [expr {$x_dac + $x1 + 0.5}] [expr {$y_dac + $y2}]
v2 $x_vdd [expr {$y_dac + $y2 - 0.5}]

# PORTS
# Numbered in the schematic's order, which a LEF written from this layout keeps
set number 1
foreach netname {VDD VSS INP INN OUT VBP VBN VCN VBT T6 T5 T4 T3 T2 T1 T0 EN ENB} {
    findlabel $netname
    port make $number
    incr number
}

# OUTPUT
select top cell
puts "fantrace_opamp bbox (internal units): [select bbox]"
file mkdir build
gds write build/fantrace_opamp.gds
quit -noprompt
