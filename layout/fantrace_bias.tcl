source [file join [file dirname [info script]] primitives.tcl]

load fantrace_bias -silent
box 0 0 0 0

# FLOORPLAN
set rail 2.0
set gap 1.0                   ;# between device outlines on different nets
set ring_gap 0.3              ;# between guard rings of one row
set bus 0.8                   ;# m2 bus pitch
set track 1.0                 ;# m3 track pitch
set via_gap 1.2               ;# between the rings of small devices, room for a via stack
set x_rows 1.0                ;# left edge of the device rows

# LOCAL PIECES
# The kit's ring vias clash at the corners where a side row meets a top or bottom row,
# so the rings here take vias on top and bottom only.

# strip to ring centre, half width
proc ringx {l nf} {expr {$nf * ($l + 0.29) / 2.0 + 0.57}}

# device centre for a ring on a rail top, or under a rail bottom
proc on_rail {model w y} {expr {$y + $w / 2.0 + ([string match pfet* $model] ? 0.32 : 0.275) + 0.51 - 0.115}}
proc under_rail {model w y} {expr {$y - $w / 2.0 - ([string match pfet* $model] ? 0.32 : 0.275) - 0.51 + 0.115}}

# end strip out to a lift half way to the next ring
proc strip_out {name j {direction 1}} {
    set side [expr {$j == 0 ? -1 : 1}]
    set x [expr {[param $name x] + $side * ([param $name rx] + 0.6)}]
    exit_strip $name $j $x
    lift $x [param $name y] $direction
}

# connection points, routed once the tracks are placed
proc connect {channel net point {mode climb}} {
    global links
    lappend links($channel) [list $net {*}$point $mode]
}

# gate via and via2 beyond the bar
proc gate_up {name side} {
    lassign [gatevia $name $side [param $name x]] x y
    set y2 [expr {$y + ($side eq "top" ? 0.6 : -0.6)}]
    rect m2 [expr {$x - 0.19}] $y [expr {$x + 0.19}] $y2
    v2 $x $y2
    list $x $y2
}

# m2 from a via pad to a bus
proc stub {point y_bus} {
    lassign $point x y
    rect m2 [expr {$x - 0.19}] $y [expr {$x + 0.19}] $y_bus
}

# RESISTOR STRING
# One generated row of side-by-side units. The end units are dummies on VSS at both
# heads. The string enters unit 1 on the given side, snakes through the straps and
# leaves to VSS through the far dummy's head.
array set resistor_pitch {1p41 {1.27 1.89 1.31} 0p35 {0.74 0.83 0.25}}
set resistor_height 46.29

proc resistor_string {name width x y_bottom units entry} {
    global resistor_pitch resistor_height
    lassign $resistor_pitch($width) offset pitch head
    set nx [expr {$units + 2}]
    set span [expr {($nx - 1) * $pitch + 2 * $offset}]
    set y_c [expr {$y_bottom + $resistor_height / 2.0}]
    kitcell $name res_high_po_$width [expr {$x + $span / 2.0}] $y_c l 41 nx $nx viagl 100 viagr 100
    set heads(bottom) [list [expr {$y_bottom + 0.595}] [expr {$y_bottom + 2.7}]]
    set heads(top) [list [expr {$y_bottom + $resistor_height - 2.7}] [expr {$y_bottom + $resistor_height - 0.595}]]
    set centres {}
    for {set k 0} {$k < $nx} {incr k} {lappend centres [expr {$x + $offset + $k * $pitch}]}
    set half [expr {$head / 2.0}]

    # dummies to the ring sides and the rail
    foreach side {top bottom} {
        lassign $heads($side) y1 y2
        rect m1 [expr {$x - 0.115}] $y1 [expr {[lindex $centres 0] + $half}] $y2
        rect m1 [expr {[lindex $centres end] - $half}] $y1 [expr {$x + $span + 0.115}] $y2
    }
    foreach k [list 0 [expr {$nx - 1}]] {
        set xc [lindex $centres $k]
        rect m1 [expr {$xc - $half}] $y_bottom [expr {$xc + $half}] [lindex $heads(bottom) 0]
    }

    # straps
    set other [dict create top bottom bottom top]
    for {set k 1} {$k < $units} {incr k} {
        set side [expr {$k % 2 ? [dict get $other $entry] : $entry}]
        lassign $heads($side) y1 y2
        rect m1 [expr {[lindex $centres $k] - $half}] $y1 [expr {[lindex $centres [expr {$k + 1}]] + $half}] $y2
    }
    set side [expr {$units % 2 ? [dict get $other $entry] : $entry}]
    lassign $heads($side) y1 y2
    rect m1 [expr {[lindex $centres $units] - $half}] $y1 [expr {[lindex $centres end] + $half}] $y2

    # entry
    lassign $heads($entry) y1 y2
    set point [lift [lindex $centres 1] [ongrid [expr {($y1 + $y2) / 2.0}]] [expr {$entry eq "top" ? 1 : -1}]]
    return [list $point [expr {$x + $span}]]
}

# ROW 1: CORE PAIR
# Eight wide units each side of the two diode units, so the pair shares one centroid,
# with a dummy at both ends. Ring bottoms sit on the VSS rail.
set pitch_core [expr {2 * [halfw nfet_01v8 8 2 1] + $ring_gap}]
set y_core [on_rail nfet_01v8 8 $rail]
set wide 0
set diodes 0
set dummies 0
set x [expr {$x_rows + [halfw nfet_01v8 8 2 1]}]
foreach kind {D W W W W W W W W C C W W W W W W W W D} {
    switch $kind {
        D {
            set name core_dummy_[incr dummies]
            mos $name nfet_01v8 $x $y_core 8 2 1 viagt 100 viagb 100
            tie $name
        }
        W {
            set name core_wide_[incr wide]
            mos $name nfet_01v8 $x $y_core 8 2 1 viagb 100
            connect 1 VBP [riser $name 0 top]
            connect 1 degen [riser $name 1 top]
            connect 1 ngate [gatevia $name top [finger $name 0]] stub
        }
        C {
            set name core_diode_[incr diodes]
            mos $name nfet_01v8 $x $y_core 8 2 1 viagb 100
            diode $name 0
            ring_drop $name 1 bottom
            connect 1 ngate [gatevia $name top [finger $name 0]] stub
        }
    }
    set x [expr {$x + $pitch_core}]
}

# CHANNEL 1 AND THE MIDDLE VSS RAIL
set channel(1) {ngate VBP degen}
set y_bus(1) [expr {[top core_dummy_1] + $gap + 0.25}]
set y_mid [expr {$y_bus(1) + 2 * $bus + 0.25 + $gap}]
set y_mid_top [expr {$y_mid + 1.0}]

# RESISTOR STRINGS
# Degeneration above the core's sources, then the cascode and CTAT strings, all on the
# middle rail
set y_res [expr {$y_mid_top - 0.115}]
lassign [resistor_string degen 1p41 [expr {$x_rows + 0.3}] $y_res 3 bottom] point x
connect 1 degen $point
lassign [resistor_string cascode 1p41 [expr {$x + 1.0}] $y_res 9 top] point x
connect 2 cascode $point
lassign [resistor_string ctat 0p35 [expr {$x + 1.0}] $y_res 11 top] point x
connect 2 ctat_gate $point
set band_top [expr {$y_res + $resistor_height + 0.265}]

# VCN BYPASS
# Stacked beside the strings, rings joined. The lower gate lead runs up past the upper
# capacitor in m2, offset from the upper lead.
set ox_cap [halfw nfet_01v8 20 15 1]
set x_cap [expr {$x + 0.265 + $gap + $ox_cap}]
set y_cap_low [on_rail nfet_01v8 20 $y_mid_top]
set y_cap_high [expr {$y_cap_low + 2 * [halfh nfet_01v8 20] + $ring_gap}]
mos vcn_bypass_1 nfet_01v8 $x_cap $y_cap_low 20 15 1 viagb 100 viagt 100
mos vcn_bypass_2 nfet_01v8 $x_cap $y_cap_high 20 15 1 viagb 100
foreach name {vcn_bypass_1 vcn_bypass_2} {
    ring_drop $name 0 bottom
    ring_drop $name 1 bottom
}
rect m1 [expr {$x_cap - [param vcn_bypass_1 rx] + 0.025}] [expr {[ringtop vcn_bypass_1] - 0.115}] \
    [expr {$x_cap + [param vcn_bypass_1 rx] - 0.025}] [expr {[ringbottom vcn_bypass_2] + 0.115}]
connect 2 VCN [gatevia vcn_bypass_1 top [expr {$x_cap - 3.0}]] stub
connect 2 VCN [gatevia vcn_bypass_2 top [expr {$x_cap + 3.0}]] stub
set band_top [expr {max($band_top, [top vcn_bypass_2])}]

# VCN REFERENCE
set x [expr {$x_cap + $ox_cap + $gap + [halfw nfet_01v8 16 1 4]}]
mos vcn_ref nfet_01v8 $x [on_rail nfet_01v8 16 $y_mid_top] 16 1 4 viagb 100
bar vcn_ref top
lassign [strap vcn_ref [odds vcn_ref] top] xa ya xb yb
set point [gatevia vcn_ref top [finger vcn_ref 1]]
rect m2 [expr {[finger vcn_ref 1] - 0.19}] $yb [expr {[finger vcn_ref 1] + 0.19}] [lindex $point 1]
connect 2 VCN $point stub
strap vcn_ref [evens vcn_ref] bottom
set point [list [finger vcn_ref 3] [expr {[param vcn_ref y] - 0.25 * [param vcn_ref w]}]]
v2 {*}$point
connect 2 cascode $point

# SMALL DEVICES
# Short rows right of the VCN reference, each on a VSS line under its channel: the
# VBN reference with the parks of VBN, VCN and VBT and the precharge, the CTAT sense
# and follower with their park and the EN inverter, then the start-up. A switch ties
# its source on the left and lifts its drain on the right.
proc switch_at {name previous w l y_rail} {
    global via_gap
    set x [expr {[param $previous x] + [param $previous rx] + $via_gap + [ringx $l 1]}]
    mos $name nfet_01v8 $x [on_rail nfet_01v8 $w $y_rail] $w $l 1 viagb 100
    ring_drop $name 0 bottom
}

set x_ctat_gate [expr {[param vcn_ref x] + [param vcn_ref rx] + 0.6}]
set x_small [expr {$x_ctat_gate + 0.6 + [ringx 2 1]}]
mos vbn_ref nfet_01v8 $x_small [on_rail nfet_01v8 4 $y_mid_top] 4 2 1 viagb 100
diode vbn_ref 0
ring_drop vbn_ref 1 bottom
connect a VBN [riser vbn_ref 0 top]
switch_at park_vbn vbn_ref 1 0.5 $y_mid_top
connect a VBN [strip_out park_vbn 1]
connect a ENB [gate_up park_vbn top]
switch_at park_vcn park_vbn 1 0.5 $y_mid_top
connect a VCN [strip_out park_vcn 1]
connect a ENB [gate_up park_vcn top]
switch_at park_vbt park_vcn 1 0.5 $y_mid_top
set vbt_point [strip_out park_vbt 1]
connect a VBT $vbt_point
connect a ENB [gate_up park_vbt top]

# precharge source on the VBT park's lift
set x [expr {[param park_vbt x] + [param park_vbt rx] + $via_gap + [ringx 1 1]}]
mos vbt_precharge nfet_01v8 $x [on_rail nfet_01v8 0.42 $y_mid_top] 0.42 1 1 viagb 100
exit_strip vbt_precharge 0 [lindex $vbt_point 0]
connect a VDD [strip_out vbt_precharge 1]
connect a kick [gate_up vbt_precharge top]

set channel(a) {VBN VCN ENB VBT kick VDD}
set y_bus(a) [expr {[top vbn_ref] + $gap + 0.25}]
set y_small [expr {$y_bus(a) + 5 * $bus + 0.25 + $gap}]
set y_small_top [expr {$y_small + 1.0}]

mos ctat_sense nfet_01v8 $x_small [on_rail nfet_01v8 4 $y_small_top] 4 2 1 viagb 100
ring_drop ctat_sense 1 bottom
connect b ctat_drain [riser ctat_sense 0 top]
connect b ctat_gate [gate_up ctat_sense top]

# follower gate out to the right, clear of the drain and source climbs
set x [expr {[param ctat_sense x] + [param ctat_sense rx] + $via_gap + [ringx 1 1]}]
mos ctat_follow nfet_01v8 $x [on_rail nfet_01v8 8 $y_small_top] 8 1 1 viagb 100
connect b ctat_mirror [riser ctat_follow 0 top]
connect b ctat_gate [riser ctat_follow 1 top]
set y [lindex [gatevia ctat_follow top [finger ctat_follow 0]] 1]
set x [expr {[param ctat_follow x] + [param ctat_follow rx] + 0.6}]
hline m2 $y [param ctat_follow x] $x 0.38
v2 $x $y
connect b ctat_drain [list $x $y]

switch_at park_ctat ctat_follow 0.42 0.5 $y_small_top
connect b ctat_drain [strip_out park_ctat 1]
connect b ENB [gate_up park_ctat top]
switch_at en_invert_n park_ctat 0.42 0.5 $y_small_top
connect b ENB [strip_out en_invert_n 1]
connect b EN [gate_up en_invert_n top]

set channel(b) {ctat_drain ctat_gate ctat_mirror ENB EN}
set y_bus(b) [expr {[top ctat_follow] + $gap + 0.25}]

# START-UP
# Under a channel of its own that carries VBP, which the start device pulls down
set y_startup [expr {$y_bus(b) + 4 * $bus + 0.25 + $gap}]
set y_startup_top [expr {$y_startup + 1.0}]
mos kick_sense nfet_01v8 $x_small [on_rail nfet_01v8 4 $y_startup_top] 4 1 1 viagb 100
ring_drop kick_sense 1 bottom
connect c kick [riser kick_sense 0 top]
connect c ngate [gatevia kick_sense top [finger kick_sense 0]] stub

set x [expr {[param kick_sense x] + [param kick_sense rx] + $via_gap + [ringx 2 1]}]
mos start nfet_01v8 $x [on_rail nfet_01v8 0.42 $y_startup_top] 0.42 2 1 viagb 100
ring_drop start 1 bottom
connect c VBP [strip_out start 0]
connect c kick [gate_up start top]

set x [expr {[param start x] + [param start rx] + $via_gap + [ringx 0.5 1]}]
mos kick_clamp nfet_01v8 $x [on_rail nfet_01v8 0.42 $y_startup_top] 0.42 0.5 1 viagb 100
ring_drop kick_clamp 1 bottom
connect c kick [strip_out kick_clamp 0]
connect c ENB [gate_up kick_clamp top]

set channel(c) {ngate VBP kick ENB}
set y_bus(c) [expr {[top kick_sense] + $gap + 0.25}]
set x_rows_right [expr {max([right vbt_precharge], [right en_invert_n], [right kick_clamp]) + 0.6}]

# CHANNEL 2: VCN, CASCODE, CTAT_GATE
set channel(2) {VCN cascode ctat_gate}
set y_bus(2) [expr {$band_top + $gap + 0.25}]

# VBT REFERENCE
# It sets the DAC's step, so its 48 units form an 8 x 6 array in a ring of dummies and
# every unit has the same neighbours. Sources drop to the tap row under each row, and
# each drain joins its gate and rises to the VBT line over the row.
set vbt_pitch_x 9.0
set vbt_pitch_y 3.2
set y_vbt0 [ongrid [expr {$y_bus(2) + 2 * $bus + 0.25 + $gap + 1.75}]]
set units 0
set dummies 0
for {set row 0} {$row < 8} {incr row} {
    set y [expr {$y_vbt0 + $row * $vbt_pitch_y}]
    lappend vbt_taps [expr {$y - 1.545}]
    for {set column 0} {$column < 10} {incr column} {
        set x [expr {$x_rows + 4.5 + $column * $vbt_pitch_x}]
        set active [expr {$row > 0 && $row < 7 && $column > 0 && $column < 9}]
        set name [expr {$active ? "vbt_ref_[incr units]" : "vbt_dummy_[incr dummies]"}]
        mos $name nfet_01v8 $x $y 1 8 1 guard 0
        rect m1 [expr {$x - 4.40}] [expr {$y - 1.45}] [expr {$x - 4.15}] [expr {$y - 0.2}]
        if {$active} {
            rect m1 [expr {$x + 3.90}] [expr {$y - 0.89}] [expr {$x + 4.26}] [expr {$y - 0.45}]
            stripvia [expr {$x + 4.145}] [expr {$y - 0.05}] [expr {$y + 0.21}]
            rect m2 [expr {$x + 3.955}] [expr {$y - 0.11}] [expr {$x + 4.335}] [expr {$y + 1.4}]
        } else {
            rect m1 [expr {$x + 4.15}] [expr {$y - 1.45}] [expr {$x + 4.40}] [expr {$y - 0.2}]
            rect m1 [expr {$x - 0.5}] [expr {$y - 1.45}] [expr {$x + 0.5}] [expr {$y - 0.66}]
        }
    }
    if {$row > 0 && $row < 7} {lappend vbt_lines [expr {$y + 1.25}]}

    # tap row
    set x0 [expr {$x_rows + 0.05}]
    set x1 [expr {$x_rows + 10 * $vbt_pitch_x - 0.05}]
    rect psd $x0 [expr {$y - 1.75}] $x1 [expr {$y - 1.34}]
    rect psc [expr {$x0 + 0.2}] [expr {$y - 1.63}] [expr {$x1 - 0.2}] [expr {$y - 1.46}]
    rect locali [expr {$x0 + 0.12}] [expr {$y - 1.63}] [expr {$x1 - 0.12}] [expr {$y - 1.46}]
    rect mcon [expr {$x0 + 0.2}] [expr {$y - 1.63}] [expr {$x1 - 0.2}] [expr {$y - 1.46}]
}
set vbt_x_first [expr {$x_rows + 4.5 + $vbt_pitch_x + 4.145 - 0.19}]
set vbt_top [expr {$y_vbt0 + 7 * $vbt_pitch_y + 0.94}]

# CTAT MIRROR
# One row in one well, units turned a quarter to keep the row short. The diodes sit in
# the middle about the VBT unit, three cascode feeds at each side, a dummy at each end.
# Sources are the upper strips on the VDD line, gates join on m2 over the row, and the
# feeds' drains drop to their lines below it.
set ctat_order {D S S S M M M M M M T M M M M M M S S S D}
set ctat_pitch 3.3
set y_ctat [ongrid [expr {$vbt_top + $gap + 4.5}]]
box 0 0 0 0
magic::gencell sky130::sky130_fd_pr__pfet_01v8_lvt ctat_unit w 2 l 4 nf 1 guard 0
set ctat_cell [instance list celldef ctat_unit]
select cell ctat_unit
delete
set line(cascode) [expr {$y_ctat - 3.0}]
set line(VBT) [expr {$y_ctat - 3.8}]
set counts [dict create S 0 M 0 D 0]
set names [dict create S ctat_cascode M ctat_diode D ctat_dummy]
foreach kind $ctat_order position [lsearch -all $ctat_order *] {
    set x [expr {$x_rows + 1.5 + $position * $ctat_pitch}]
    box 0 0 0 0
    getcell $ctat_cell 90 child 0 0 parent [ongrid $x]um [ongrid $y_ctat]um
    if {$kind eq "T"} {
        identify ctat_out
    } else {
        identify [dict get $names $kind]_[dict incr counts $kind]
    }
    select clear
    if {$kind in {M D}} {
        # drain to gate
        rect m1 [expr {$x - 1.435}] [expr {$y_ctat - 2.26}] [expr {$x - 0.9}] [expr {$y_ctat - 1.9}]
    }
    if {$kind eq "D"} {
        rect m1 [expr {$x - 1.435}] [expr {$y_ctat - 2.0}] [expr {$x - 1.205}] [expr {$y_ctat + 2.6}]
    } else {
        rect m1 [expr {$x - 1.51}] [expr {$y_ctat - 0.19}] [expr {$x - 1.13}] [expr {$y_ctat + 0.19}]
        rect via1 [expr {$x - 1.45}] [expr {$y_ctat - 0.13}] [expr {$x - 1.19}] [expr {$y_ctat + 0.13}]
    }
    if {$kind eq "S"} {
        stripvia [expr {$x + 0.3}] [expr {$y_ctat - 2.275}] [expr {$y_ctat - 2.015}]
        rect m2 [expr {$x + 0.11}] [expr {$line(cascode) - 0.2}] [expr {$x + 0.49}] [expr {$y_ctat - 1.955}]
    } elseif {$kind eq "T"} {
        # down in m3 across the cascode line
        climb [lift [expr {$x + 0.3}] [expr {$y_ctat - 2.145}] 1] $line(VBT)
    }
}
set ctat_left $x_rows
set ctat_right [expr {$x_rows + 1.5 + 20 * $ctat_pitch + 1.5}]
hline m1 [expr {$y_ctat + 2.375}] $ctat_left $ctat_right 0.45
hline m2 $y_ctat [expr {$x_rows + 1.5 + $ctat_pitch - 1.32}] $ctat_right 0.4
rect nwell [expr {$ctat_left - 0.2}] [expr {$y_ctat - 2.9}] [expr {$ctat_right + 0.2}] [expr {$y_ctat + 3.6}]

# well tap under the VDD line
set y_tap [expr {$y_ctat + 2.95}]
rect nsd [expr {$ctat_left + 0.2}] [expr {$y_tap - 0.2}] [expr {$ctat_right - 0.2}] [expr {$y_tap + 0.2}]
rect nsc [expr {$ctat_left + 0.4}] [expr {$y_tap - 0.085}] [expr {$ctat_right - 0.4}] [expr {$y_tap + 0.085}]
rect locali [expr {$ctat_left + 0.32}] [expr {$y_tap - 0.085}] [expr {$ctat_right - 0.32}] [expr {$y_tap + 0.085}]
rect mcon [expr {$ctat_left + 0.4}] [expr {$y_tap - 0.085}] [expr {$ctat_right - 0.4}] [expr {$y_tap + 0.085}]
rect m1 $ctat_left [expr {$y_ctat + 2.15}] $ctat_right [expr {$y_tap + 0.2}]
set ctat_top [expr {$y_ctat + 3.6}]

# P-CHANNEL ROW ON VBP
# One VDD well hung from the VDD rail: the mirror pair in the middle, the VBN and VCN
# feeds beside it, the CTAT and PTAT feeds outside them and a dummy at both ends. The
# VBP park, the EN inverter and the kick pull with its series switch follow in the
# same well.
set channel(4) {VBP ngate VBN VCN ctat_drain VBT EN ENB kick}
set y_bus(4) [expr {$ctat_top + $gap + 0.25 + 8 * $bus}]
set y_vdd [ongrid [expr {$y_bus(4) + 0.25 + $gap + 2 * [halfh pfet_01v8 8]}]]

proc prow {name previous spacing w l args} {
    global y_vdd
    if {$previous eq ""} {
        set x $spacing
    } else {
        set x [expr {[param $previous x] + [param $previous rx] + $spacing + [ringx $l 1]}]
    }
    mos $name pfet_01v8 $x [under_rail pfet_01v8 $w $y_vdd] $w $l 1 viagt 100 {*}$args
}
set pfet_ring_gap [expr {$ring_gap + 2 * 0.265}]      ;# between ring centres
prow vbp_dummy_1 "" [expr {$x_rows + [halfw pfet_01v8 8 2 1]}] 8 2
tie vbp_dummy_1
prow ctat_feed vbp_dummy_1 $via_gap 1 2
connect 4 ctat_drain [strip_out ctat_feed 0 -1]
prow vbn_source ctat_feed $pfet_ring_gap 8 2
connect 4 VBN [riser vbn_source 0 bottom]
prow mirror_diode vbn_source $pfet_ring_gap 8 2
diode mirror_diode 0
prow mirror_out mirror_diode $pfet_ring_gap 8 2
connect 4 ngate [riser mirror_out 0 bottom]
prow vcn_source mirror_out $pfet_ring_gap 8 2
connect 4 VCN [riser vcn_source 0 bottom]
prow ptat_out vcn_source $pfet_ring_gap 3.5 8
connect 4 VBT [riser ptat_out 0 bottom]
prow vbp_dummy_2 ptat_out $pfet_ring_gap 8 2
tie vbp_dummy_2
foreach name {ctat_feed vbn_source mirror_diode mirror_out vcn_source ptat_out} {
    ring_drop $name 1 top
    connect 4 VBP [gatevia $name bottom [finger $name 0]] stub
}

prow park_vbp vbp_dummy_2 $via_gap 1 0.5
ring_drop park_vbp 1 top
connect 4 VBP [strip_out park_vbp 0 -1]
connect 4 EN [gate_up park_vbp bottom]
prow en_invert_p park_vbp $via_gap 1 0.5
ring_drop en_invert_p 1 top
connect 4 ENB [strip_out en_invert_p 0 -1]
connect 4 EN [gate_up en_invert_p bottom]
prow kick_enable en_invert_p $via_gap 0.42 0.5
ring_drop kick_enable 0 top
connect 4 ENB [gate_up kick_enable bottom]
prow kick_pull kick_enable $via_gap 0.42 8
exit_strip kick_enable 1 [col kick_pull 0]
connect 4 kick [strip_out kick_pull 1 -1]
connect 4 VCN [gate_up kick_pull bottom]
rect nwell [left vbp_dummy_1] [expr {[bottom vbp_dummy_1] - 0.2}] [right kick_pull] [expr {$y_vdd + 0.5}]
set rows_right [tcl::mathfunc::max $x_rows_right [right kick_pull] [right core_dummy_2] $ctat_right \
    [expr {$x_rows + 10 * $vbt_pitch_x}]]

# TRACKS ON THE RIGHT
# Nets that join bands climb m3 tracks right of the rows. VSS and VDD come last, so
# that no signal bus crosses their vias.
set k 0
foreach net {kick ngate VBP ENB EN VBN VCN VBT ctat_drain cascode ctat_mirror VSS VDD} {
    set x_track($net) [expr {$rows_right + $gap + 0.25 + $k * $track}]
    incr k
}
set right_edge [expr {$x_track(VDD) + 0.25 + $gap}]

# BUSES
# Stubs reach the nearest bus on m2, climbs reach any bus on m3.
foreach id {1 a b c 2 4} {
    set direction [expr {$id eq "4" ? -1 : 1}]
    foreach net $channel($id) k [lsearch -all $channel($id) *] {
        set bus_y($id,$net) [expr {$y_bus($id) + $direction * $k * $bus}]
    }
    foreach link $links($id) {
        lassign $link net x y mode
        set yb $bus_y($id,$net)
        if {$mode eq "stub"} {stub [list $x $y] $yb} else {climb [list $x $y] $yb}
        lappend span($id,$net) $x
    }
    foreach net $channel($id) {
        if {![info exists span($id,$net)]} continue
        set xs $span($id,$net)
        if {[info exists x_track($net)]} {
            lappend xs $x_track($net)
            v2 $x_track($net) $bus_y($id,$net)
            lappend track_y($net) $bus_y($id,$net)
        }
        hline m2 $bus_y($id,$net) [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
    }
}

# CTAT_GATE down to the small devices
vline m3 $x_ctat_gate $bus_y(b,ctat_gate) $bus_y(2,ctat_gate)
v2 $x_ctat_gate $bus_y(b,ctat_gate)
v2 $x_ctat_gate $bus_y(2,ctat_gate)
hline m2 $bus_y(b,ctat_gate) $x_ctat_gate [tcl::mathfunc::min {*}$span(b,ctat_gate)]
hline m2 $bus_y(2,ctat_gate) $x_ctat_gate [tcl::mathfunc::max {*}$span(2,ctat_gate)]

# ARRAY AND MIRROR LINES TO THEIR TRACKS
foreach y $vbt_lines {
    hline m2 $y $vbt_x_first $x_track(VBT) 0.3
    v2 $x_track(VBT) $y
    lappend track_y(VBT) $y
}
foreach y $vbt_taps {
    rect m1 [expr {$x_rows + 0.05}] [expr {$y - 0.15}] $x_track(VSS) [expr {$y + 0.15}]
    lappend track_y(VSS) [lindex [lift $x_track(VSS) $y 1] 1]
}
foreach net {cascode VBT} {
    hline m2 $line($net) [expr {$x_rows + 1.5 + $ctat_pitch + 0.3}] $x_track($net) 0.4
    v2 $x_track($net) $line($net)
    lappend track_y($net) $line($net)
}
hline m2 $y_ctat $ctat_right $x_track(ctat_mirror) 0.4
v2 $x_track(ctat_mirror) $y_ctat
lappend track_y(ctat_mirror) $y_ctat
set y [expr {$y_ctat + 2.375}]
hline m1 $y $ctat_right $x_track(VDD) 0.45
lappend track_y(VDD) [lindex [lift $x_track(VDD) $y 1] 1]

# RAILS
foreach y [list 0.0 $y_vdd] {
    rect m1 0 $y $right_edge [expr {$y + $rail}]
    rect m2 0 $y $right_edge [expr {$y + $rail}]
    for {set x 1.0} {$x < $rows_right - 2.0} {set x [expr {$x + 5.0}]} {
        rect via1 $x [expr {$y + 0.3}] [expr {$x + 2.0}] [expr {$y + $rail - 0.3}]
    }
}
foreach y [list $y_mid $y_small $y_startup] x0 [list 0 [expr {$x_ctat_gate + 0.6}] [expr {$x_ctat_gate + 0.6}]] {
    rect m1 $x0 $y [expr {$x_track(VSS) + 0.25}] [expr {$y + 1.0}]
    rect m2 $x0 $y [expr {$x_track(VSS) + 0.25}] [expr {$y + 1.0}]
    for {set x [expr {$x0 + 1.0}]} {$x < $rows_right - 2.0} {set x [expr {$x + 5.0}]} {
        rect via1 $x [expr {$y + 0.3}] [expr {$x + 2.0}] [expr {$y + 0.7}]
    }
    v2 $x_track(VSS) [expr {$y + 0.5}]
    lappend track_y(VSS) [expr {$y + 0.5}]
}
foreach net {VSS VDD} y [list 1.0 [expr {$y_vdd + 1.0}]] {
    v2 $x_track($net) $y
    lappend track_y($net) $y
}

# TRACKS
foreach net [array names track_y] {
    vline m3 $x_track($net) [tcl::mathfunc::min {*}$track_y($net)] [tcl::mathfunc::max {*}$track_y($net)]
}

# PORTS
# On m2 at the right edge, in the schematic's order
foreach net {VBP VBN VCN VBT EN ENB} y [list $bus_y(1,VBP) $bus_y(a,VBN) $bus_y(2,VCN) \
        $bus_y(a,VBT) $bus_y(b,EN) $bus_y(c,ENB)] {
    set port_y($net) $y
    hline m2 $y $x_track($net) $right_edge 0.4
}
set port_y(VDD) [expr {$y_vdd + 1.0}]
set port_y(VSS) 1.0
foreach net {VDD VSS VBP VBN VCN VBT EN ENB} order {1 2 3 4 5 6 7 8} {
    port_pin $net m2 [expr {$right_edge - 0.2}] $port_y($net) $order
}

# OUTPUT
select top cell
puts "fantrace_bias bbox (internal units): [select bbox]"
file mkdir build
gds write build/fantrace_bias.gds
quit -noprompt
