source [file join [file dirname [info script]] primitives.tcl]

gds read build/fantrace_opamp.gds
gds read build/fantrace_bias.gds
gds read build/fantrace_gain.gds
gds read build/fantrace_leadoff.gds
load fantrace -silent
box 0 0 0 0

# CHILD OUTLINES
proc bounds {cell} {
    getcell $cell child 0 0 parent 0 0
    identify probe
    select cell probe
    set size [lmap v [box values] {expr {$v * 0.005}}]
    delete
    select clear
    return $size
}
proc outline {cell} {
    lassign [bounds $cell] x1 y1 x2 y2
    list [expr {$x2 - $x1}] [expr {$y2 - $y1}]
}
lassign [outline fantrace_opamp] w_opamp h_opamp
lassign [outline fantrace_bias] w_bias h_bias
lassign [outline fantrace_gain] w_gain h_gain
lassign [bounds fantrace_leadoff] leadoff_left leadoff_bottom leadoff_right leadoff_top    ;# origin on its centre line

# FLOORPLAN
set edge 1.0                  ;# macro edge to the VSS ring
set ring 8.0                  ;# VSS outside, VDD inside, both in m4
set ring_gap 2.0
set guard 1.4                 ;# p-tap ring round A1 and A2
set guard_gap 1.5
set half_channel 22.0         ;# axis to the pin edges of A1, A2 and A3
set row_gap 4.0

set vss_in [expr {$edge + $ring}]
set vdd_out [expr {$vss_in + $ring_gap}]
set vdd_in [expr {$vdd_out + $ring}]
set guard_out [expr {$vdd_in + 1.0}]
set guard_in [expr {$guard_out + $guard}]
set x_a1 [ongrid [expr {$guard_in + $guard_gap}]]
set axis [ongrid [expr {$x_a1 + $w_opamp + $half_channel}]]
set width [expr {2 * $axis}]

# The lead-off cell spans the bottom under A1 and A2, its divider rows partly under the
# VDD ring's bottom side, where the ring's metal4 is the only layer. The guard ring
# closes above it.
set y_leadoff [ongrid [expr {$vdd_in - 3.0 - $leadoff_bottom}]]
set guard_low [expr {$y_leadoff + $leadoff_top + 0.5}]
set guard_low_in [expr {$guard_low + $guard}]
set y_a [ongrid [expr {$guard_low_in + $guard_gap}]]
set y_guard_top [expr {$y_a + $h_opamp + $guard_gap}]
set y_gap [expr {$y_guard_top + $guard}]      ;# trims, EN and the first-stage outputs cross here
set y_b [ongrid [expr {$y_gap + 11.0}]]
set y_g [ongrid [expr {$y_b + $h_opamp + $row_gap}]]
set x_g [ongrid [expr {$axis - $w_gain / 2.0}]]
set y_top [expr {$y_g + $h_gain}]
set height [expr {$y_top + 1.0 + 2 * $ring + $ring_gap + $edge}]

# CELLS
# A1 is A2 mirrored about the axis between INP and INN, so every pin of both faces the channel.
proc place {name cell x y {flip ""}} {
    box 0 0 0 0
    if {$flip eq ""} {
        getcell $cell child 0 0 parent [ongrid $x]um [ongrid $y]um
    } else {
        getcell $cell $flip child 0 0 parent [ongrid $x]um [ongrid $y]um
    }
    identify $name
    select clear
}
place A1 fantrace_opamp [expr {$axis - $half_channel}] $y_a h
place A2 fantrace_opamp [expr {$axis + $half_channel}] $y_a
place A3 fantrace_opamp [expr {$axis + $half_channel}] $y_b
place BIAS fantrace_bias [expr {$axis - $half_channel - $w_bias}] $y_b
place GAIN fantrace_gain $x_g $y_g
place LEADOFF fantrace_leadoff $axis $y_leadoff

# PIN OFFSETS IN THE OP AMP, THE BIAS AND THE LEAD-OFF CELL
array set opamp_pin {ENB 2.6 VCN 62.785 VBN 63.785 VBT 70.835 T0 135.835 T1 136.635 T2 137.435
    T3 138.235 T4 139.035 T5 139.835 T6 140.635 INP 153.315 INN 163.945 VBP 179.165 EN 198.165}
array set bias_pin {VBP 13.715 VBN 23.68 VBT 26.08 EN 44.045 ENB 55.61 VCN 64.455}
array set leadoff_pin {VSS 12.77 VDD 37.125 LOEN 21.685 LOFFP 23.285 LOFFN 25.685}    ;# rail centres, tracks
set rail_vss {0 2.0}
set rail_vdd [list [expr {$h_opamp - 2.0}] $h_opamp]
set out_bus 209.725           ;# OUT's m4 bus over Cc, in the op amp's own frame
set out_exit 221.5            ;# clear of Cc's other m4 above the bus

# RINGS
proc ring_at {inner outer} {
    global width height
    set far_x [expr {$width - $outer}]
    set far_y [expr {$height - $outer}]
    rect m4 $outer $outer $far_x $inner
    rect m4 $outer [expr {$height - $inner}] $far_x $far_y
    rect m4 $outer $outer $inner $far_y
    rect m4 [expr {$width - $inner}] $outer $far_x $far_y
}
ring_at $vss_in $edge
ring_at $vdd_in $vdd_out

# m2 rail out to a ring side, then via2 and via3 side by side within the ring
proc drop {y1 y2 x_from side net} {
    global width edge vss_in vdd_out vdd_in
    if {$net eq "VSS"} {set r1 $edge; set r2 $vss_in} else {set r1 $vdd_out; set r2 $vdd_in}
    if {$side eq "right"} {
        set r1 [expr {$width - $r1}]
        set r2 [expr {$width - $r2}]
    }
    set lo [expr {min($r1, $r2)}]
    set hi [expr {max($r1, $r2)}]
    rect m2 [expr {min($x_from, $lo)}] $y1 [expr {max($x_from, $hi)}] $y2
    rect m3 [expr {$lo + 0.3}] [expr {$y1 + 0.1}] [expr {$hi - 0.3}] [expr {$y2 - 0.1}]
    set via2_lo [expr {$side eq "right" ? $hi - 3.5 : $lo + 0.5}]
    set via3_lo [expr {$side eq "right" ? $lo + 0.5 : $lo + 4.5}]
    rect via2 $via2_lo [expr {$y1 + 0.3}] [expr {$via2_lo + 3.0}] [expr {$y2 - 0.3}]
    rect via3 $via3_lo [expr {$y1 + 0.3}] [expr {$via3_lo + 3.0}] [expr {$y2 - 0.3}]
}

# SUPPLY DROPS
set x_a2_outer [expr {$width - $x_a1}]
foreach side {left right} x [list $x_a1 $x_a2_outer] {
    drop [expr {$y_a + [lindex $rail_vss 0]}] [expr {$y_a + [lindex $rail_vss 1]}] $x $side VSS
    drop [expr {$y_a + [lindex $rail_vdd 0]}] [expr {$y_a + [lindex $rail_vdd 1]}] $x $side VDD
}
set x_bias [expr {$axis - $half_channel - $w_bias}]
drop $y_b [expr {$y_b + 2.0}] $x_bias left VSS
drop [expr {$y_b + $h_bias - 2.0}] [expr {$y_b + $h_bias}] $x_bias left VDD
drop $y_b [expr {$y_b + 2.0}] $x_a2_outer right VSS
drop [expr {$y_b + [lindex $rail_vdd 0]}] [expr {$y_b + [lindex $rail_vdd 1]}] $x_a2_outer right VDD
foreach side {left right} x [list $x_g [expr {$x_g + $w_gain}]] {
    drop $y_g [expr {$y_g + 2.0}] $x $side VSS
    drop [expr {$y_top - 2.0}] $y_top $x $side VSS
}

foreach side {left right} x [list [expr {$axis + $leadoff_left}] [expr {$axis + $leadoff_right}]] {
    foreach net {VSS VDD} {
        set y [expr {$y_leadoff + $leadoff_pin($net)}]
        drop [expr {$y - 0.5}] [expr {$y + 0.5}] $x $side $net
    }
}

# GUARD RING
# p-tap under licon and mcon, which run as separate strips
proc guard_side {x1 y1 x2 y2} {
    rect psd $x1 $y1 $x2 $y2
    rect li $x1 $y1 $x2 $y2
    if {$x2 - $x1 > $y2 - $y1} {
        rect psc [expr {$x1 + 0.3}] [expr {$y1 + 0.3}] [expr {$x2 - 0.3}] [expr {$y1 + 0.7}]
        rect mcon [expr {$x1 + 0.3}] [expr {$y2 - 0.6}] [expr {$x2 - 0.3}] [expr {$y2 - 0.3}]
        rect m1 $x1 [expr {$y1 + 0.5}] $x2 $y2
    } else {
        set inset [expr {$x2 - $x1 + 0.3}]
        rect psc [expr {$x1 + 0.3}] [expr {$y1 + $inset}] [expr {$x1 + 0.7}] [expr {$y2 - $inset}]
        rect mcon [expr {$x2 - 0.6}] [expr {$y1 + $inset}] [expr {$x2 - 0.3}] [expr {$y2 - $inset}]
        rect m1 [expr {$x1 + 0.5}] $y1 $x2 $y2
    }
}
set guard_far [expr {$width - $guard_out}]
guard_side $guard_out $guard_low $guard_far $guard_low_in
guard_side $guard_out $y_guard_top $guard_far $y_gap
guard_side $guard_out $guard_low $guard_in $y_gap
guard_side [expr {$width - $guard_in}] $guard_low $guard_far $y_gap

# guard to the VSS rails of A1 and A2
foreach x [list 40 120 200 280] {
    foreach xx [list $x [expr {$width - $x}]] {
        rect m1 [expr {$xx - 1.0}] [expr {$guard_low_in - 0.5}] [expr {$xx + 1.0}] [expr {$y_a + 1.0}]
    }
}

# CHANNEL TRACKS
# m3 runs vertically, m2 horizontally. Offsets are from the axis; A2's side mirrors A1's.
set track 1.0
array set offset {T6 -20.5 T5 -19.5 T4 -18.5 T3 -17.5 T2 -16.5 T1 -15.5 T0 -14.5
    EN -13.5 ENB -12.5 VBT -11.5 VCN -10.5 VBN -9.5 VBP -8.5 FB -7.0 SHIELD -6.0 IN -3.0}
set tie_vss 15.0
set tie_vdd 16.5
set pa_offset -1.0
set na_offset 1.0
set out_offset 18.0

# pin stub from a cell edge to a track, with its via2 there
proc stub {y x_edge x_track {inside 0.6}} {
    set s [expr {$x_track > $x_edge ? -1 : 1}]
    hline m2 $y [expr {$x_edge + $s * $inside}] $x_track 0.3
    v2 $x_track $y
}

# INPUT PINS AND SHIELDS
set x_inp [expr {$axis + $offset(IN)}]
set x_inn [expr {$axis - $offset(IN)}]
set y_shield_top [expr {$y_a + $opamp_pin(INN) + 4.0}]
rect m3 [expr {$x_inp - 0.5}] 0 [expr {$x_inp + 0.5}] 2.0
rect m3 [expr {$x_inn - 0.5}] 0 [expr {$x_inn + 0.5}] 2.0
vline m3 $x_inp 1.0 [expr {$y_a + $opamp_pin(INP)}]
vline m3 $x_inn 1.0 [expr {$y_a + $opamp_pin(INP)}]
stub [expr {$y_a + $opamp_pin(INP)}] [expr {$axis - $half_channel}] $x_inp
stub [expr {$y_a + $opamp_pin(INP)}] [expr {$axis + $half_channel}] $x_inn
foreach x [list [expr {$axis + $offset(SHIELD)}] $axis [expr {$axis - $offset(SHIELD)}]] {
    vline m3 $x [expr {$edge + 1.5}] $y_shield_top
    rect m3 [expr {$x - 0.5}] [expr {$edge + 0.5}] [expr {$x + 0.5}] [expr {$vss_in - 0.5}]
    rect via3 [expr {$x - 0.3}] [expr {$edge + 1.0}] [expr {$x + 0.3}] [expr {$vss_in - 1.0}]
}

# FEEDBACK NODES
foreach s {-1 1} port {FB1 FB2} {
    set x [expr {$axis + $s * -$offset(FB)}]
    vline m3 $x [expr {$y_a + $opamp_pin(INN)}] [expr {$y_g + 0.5}]
    stub [expr {$y_a + $opamp_pin(INN)}] [expr {$axis + $s * $half_channel}] $x
}

# A3 INPUTS FROM THE BRIDGE
foreach pin {INP INN} dx [list $pa_offset $na_offset] {
    set x [expr {$axis + $dx}]
    vline m3 $x [expr {$y_b + $opamp_pin($pin)}] [expr {$y_g + 0.5}]
    stub [expr {$y_b + $opamp_pin($pin)}] [expr {$axis + $half_channel}] $x
}

# BIAS LINES
# One track set on each side. The bias's own stubs cross the channel and join both sets.
foreach net {VBP VBN VCN VBT EN ENB} {
    set y_join [expr {$y_b + $bias_pin($net)}]
    set x_left [expr {$axis + $offset($net)}]
    set x_right [expr {$axis - $offset($net)}]
    hline m2 $y_join [expr {$axis - $half_channel - 0.6}] $x_right 0.3
    v2 $x_left $y_join
    v2 $x_right $y_join
    set y_a_pin [expr {$y_a + $opamp_pin($net)}]
    set y_b_pin [expr {$y_b + $opamp_pin($net)}]
    vline m3 $x_left $y_a_pin $y_join
    vline m3 $x_right $y_a_pin [expr {max($y_join, $y_b_pin)}]
    stub $y_a_pin [expr {$axis - $half_channel}] $x_left
    stub $y_a_pin [expr {$axis + $half_channel}] $x_right
    stub $y_b_pin [expr {$axis + $half_channel}] $x_right
}

# VBP AND EN TO THE LEAD-OFF CELL
# down the left track set, from A1's pins to the cell's top edge
foreach net {VBP EN} {
    vline m3 [expr {$axis + $offset($net)}] [expr {$y_leadoff + $leadoff_top}] [expr {$y_a + $opamp_pin($net)}]
}

# TRIM AND EN PINS
# On m2 at the left edge, across the gap to A1's trim tracks and to the EN track of the
# bias lines, which already runs past the gap
set k 0
foreach net {T6 T5 T4 T3 T2 T1 T0 EN} {
    set y [expr {$y_gap + 1.5 + $k * $track}]
    set x [expr {$axis + $offset($net)}]
    hline m2 $y 0.2 $x 0.4
    v2 $x $y
    if {$net ne "EN"} {
        vline m3 $x [expr {$y_a + $opamp_pin($net)}] $y
        stub [expr {$y_a + $opamp_pin($net)}] [expr {$axis - $half_channel}] $x
    }
    set pin_y($net) $y
    incr k
}

# LOEN AND THE FLAGS
# Out of the lead-off cell's left end on m2, up in m3 between the two rings' left sides,
# clear of the input channel, and to the left edge under TRIM6, on the trim pins' pitch
set k 0
foreach net {LOEN LOFFP LOFFN} lane {9.3 10.0 10.7} {
    set y_cell [expr {$y_leadoff + $leadoff_pin($net)}]
    set y [expr {$y_gap + 0.5 - $k * $track}]
    hline m2 $y_cell $lane [expr {$axis + $leadoff_left + 0.6}] 0.3
    v2 $lane $y_cell
    vline m3 $lane $y_cell $y 0.3
    v2 $lane $y
    hline m2 $y 0.2 $lane 0.4
    set pin_y($net) $y
    incr k
}

# MID-CODE TIES OF A2 AND A3
foreach y_cell [list $y_a $y_b] {
    set x_vss [expr {$axis + $tie_vss}]
    set x_vdd [expr {$axis + $tie_vdd}]
    set x_edge [expr {$axis + $half_channel}]
    rect m2 [expr {$x_vss - 0.5}] [expr {$y_cell + [lindex $rail_vss 0]}] [expr {$x_edge + 0.6}] \
        [expr {$y_cell + [lindex $rail_vss 1]}]
    rect m2 [expr {$x_vdd - 0.5}] [expr {$y_cell + [lindex $rail_vdd 0]}] [expr {$x_edge + 0.6}] \
        [expr {$y_cell + [lindex $rail_vdd 1]}]
    v2 $x_vss [expr {$y_cell + 1.0}]
    v2 $x_vdd [expr {$y_cell + $h_opamp - 1.0}]
    vline m3 $x_vss [expr {$y_cell + 1.0}] [expr {$y_cell + $opamp_pin(T5)}]
    vline m3 $x_vdd [expr {$y_cell + $opamp_pin(T6)}] [expr {$y_cell + $h_opamp - 1.0}]
    foreach net {T5 T4 T3 T2 T1 T0} {stub [expr {$y_cell + $opamp_pin($net)}] $x_edge $x_vss}
    stub [expr {$y_cell + $opamp_pin(T6)}] $x_edge $x_vdd
}

# FIRST-STAGE OUTPUTS
# m4 from the Cc bus of A1 and A2 up into the gap, along it to the channel and up to the
# bridge, a matched pair about the axis
set y_out_run [expr {$y_gap + 5.0}]
set y_land [expr {$y_g - 2.0}]
proc land {x y_land y_port} {
    rect m3 [expr {$x - 0.4}] [expr {$y_land - 0.6}] [expr {$x + 0.4}] [expr {$y_port + 0.5}]
    rect via3 [expr {$x - 0.2}] [expr {$y_land - 0.4}] [expr {$x + 0.2}] [expr {$y_land + 0.4}]
}
foreach s {-1 1} {
    set x_exit [expr {$axis + $s * ($half_channel + $out_exit)}]
    set x_run [expr {$axis + $s * $out_offset}]
    vline m4 $x_exit [expr {$y_a + $out_bus}] $y_out_run 1.0
    hline m4 $y_out_run $x_exit $x_run 1.0
    vline m4 $x_run $y_out_run $y_land 1.0
    land $x_run $y_land $y_g
}

# A3 OUTPUT TO THE BRIDGE
set x_out [expr {$x_g + $w_gain - 12.0}]
set bus_x [list [expr {$axis + $half_channel + 221.2}] [expr {$axis + $half_channel + 309.5}]]
if {$x_out < [lindex $bus_x 0] || $x_out > [lindex $bus_x 1]} {
    error "the bridge's OUT at $x_out misses A3's OUT bus $bus_x"
}
vline m4 $x_out [expr {$y_b + $out_bus}] $y_land 1.0
land $x_out $y_land $y_g

# REF AND OUT PINS
foreach net {REF OUT} dx {24.0 12.0} {
    set x [expr {$x_g + $w_gain - $dx}]
    rect m3 [expr {$x - 0.5}] [expr {$y_top - 0.5}] [expr {$x + 0.5}] $height
    set pin_x($net) $x
}

# PORTS
# Labelled on metal at the edge, in the schematic's order
# A ring takes a label on every side. Magic's LEF keeps only the shape under a label as the
# pin, and the chip's grid may land on any side.
foreach net {VDD VSS} order {1 2} middle [list [expr {$vdd_out + $ring / 2.0}] [expr {$edge + $ring / 2.0}]] {
    port_pin $net m4 [expr {$axis - 150.0}] $middle $order
    port_pin $net m4 [expr {$axis - 150.0}] [expr {$height - $middle}] $order
    port_pin $net m4 $middle [expr {$height / 2.0}] $order
    port_pin $net m4 [expr {$width - $middle}] [expr {$height / 2.0}] $order
}
port_pin INP m3 $x_inp 0.5 3
port_pin INN m3 $x_inn 0.5 4
port_pin REF m3 $pin_x(REF) [expr {$height - 0.5}] 5
port_pin OUT m3 $pin_x(OUT) [expr {$height - 0.5}] 6
set order 7
foreach net {T6 T5 T4 T3 T2 T1 T0} {
    port_pin TRIM[string index $net 1] m2 0.5 $pin_y($net) $order
    incr order
}
port_pin EN m2 0.5 $pin_y(EN) 14
port_pin LOEN m2 0.5 $pin_y(LOEN) 15
port_pin LOFFP m2 0.5 $pin_y(LOFFP) 16
port_pin LOFFN m2 0.5 $pin_y(LOFFN) 17

# OUTPUT
select top cell
puts "fantrace bbox (um): [lmap v [box values] {expr {$v * 0.005}}]"
puts "fantrace area (um2): [expr {$width * $height}]"
file mkdir build
gds write build/fantrace.gds
lef write build/fantrace.lef -hide
quit -noprompt
