source [file join [file dirname [info script]] primitives.tcl]

load fantrace_leadoff -silent
box 0 0 0 0

# FLOORPLAN
# x = 0 is the centre line, with INP's half on the left and INN's on the right. From the
# bottom: the divider, the VSS rail, the n-channel row, the bus channel, the p-channel row
# and the VDD rail.
set gap 0.5                   ;# device outline to the nearest bus
set ring_gap 0.3              ;# between the rings of the reference row
set via_gap 1.2               ;# between ring centres, room for a lift
set bus 0.8
set rail 1.0
set x_inp -3.0                ;# INP and INN cross the cell on m3, as in the macro's input channel
set x_vbp -8.5                ;# VBP and EN come down the channel from the bias lines
set x_en -13.5
set x_vdd_climb -19.3
set x_threshold_climb -18.1

# Channel tracks, bottom to top. Nets that never overlap share a track. INP and INN have
# the same neighbours on both sides (threshold and hold), so that they see the same coupling.
set tracks {
    {ngate}
    {lead_off_p active_b lead_off_n}
    {threshold}
    {INP INN}
    {hold}
    {LOEN}
    {flag_b_p flag_b_n}
    {LOFFP side_b_p pgate side_b_n}
    {side_a_p EN VBP side_a_n}
    {active}
    {LOFFN}
}

# LOCAL PIECES
proc ringx {l nf} {expr {$nf * ($l + 0.29) / 2.0 + 0.57}}
proc on_rail {model w y} {expr {$y + $w / 2.0 + ([string match pfet* $model] ? 0.32 : 0.275) + 0.51 - 0.115}}
proc under_rail {model w y} {expr {$y - $w / 2.0 - ([string match pfet* $model] ? 0.32 : 0.275) - 0.51 + 0.115}}

# ring centre of a device placed beside another, outward by side (-1 left, 1 right)
proc beside {previous side spacing l nf} {
    expr {[param $previous x] + $side * ([param $previous rx] + $spacing + [ringx $l $nf])}
}

# n-channel devices stand on the VSS rail, p-channel devices hang from the VDD rail
proc nmos {name x w l {nf 1} args} {
    global y_vss_top
    mos $name nfet_01v8 $x [on_rail nfet_01v8 $w $y_vss_top] $w $l $nf viagb 100 {*}$args
}
proc pmos {name x w l {nf 1} args} {
    global y_vdd
    mos $name pfet_01v8 $x [under_rail pfet_01v8 $w $y_vdd] $w $l $nf viagt 100 {*}$args
}

# end strip out to a lift half way to the next ring, toward the channel
proc strip_out {name j} {
    set side [expr {$j == 0 ? -1 : 1}]
    set x [expr {[param $name x] + $side * ([param $name rx] + 0.6)}]
    exit_strip $name $j $x
    lift $x [param $name y] [channel_side $name]
}

# the channel lies above an n-channel device and below a p-channel one
proc channel_side {name} {expr {[param $name edge] < 0.25 ? 1 : -1}}

# gate via and via2 beyond the bar on the channel side, at x (default the centre)
proc gate_out {name {x ""}} {
    if {$x eq ""} {set x [param $name x]}
    set s [channel_side $name]
    lassign [gatevia $name [expr {$s > 0 ? "top" : "bottom"}] $x] x y
    set y2 [expr {$y + $s * 0.6}]
    rect m2 [expr {$x - 0.19}] $y [expr {$x + 0.19}] $y2
    v2 $x $y2
    list $x $y2
}

proc source_to_rail {name j} {
    ring_drop $name $j [expr {[channel_side $name] > 0 ? "bottom" : "top"}]
}

# connection points, routed once the channel is placed
proc link {net point {mode climb}} {
    global links
    lappend links($net) [list {*}$point $mode]
}

# m3 verticals, kept apart by net
set verticals {}
proc vertical {net x y1 y2} {
    global verticals
    foreach other $verticals {
        lassign $other net_b x_b y1_b y2_b
        if {$net ne $net_b && abs($x - $x_b) < 0.8 && min($y1, $y2) < max($y1_b, $y2_b) + 0.3 \
                && max($y1, $y2) > min($y1_b, $y2_b) - 0.3} {
            error "m3 of $net at $x meets m3 of $net_b at $x_b"
        }
    }
    lappend verticals [list $net $x $y1 $y2]
    vline m3 $x $y1 $y2
}

# THRESHOLD DIVIDER
# Two rows of twelve units laid flat, one each side of the centre line, each with a dummy
# at both ends. The string enters the left row at its inner end (row 1), snakes up to
# row 12, crosses to the right row and snakes back down, so the supply, the tap (after
# unit 6) and the foot all sit at the inner ends, beside the switch.
set res_pitch 0.83
set res_rows 14
set res_half [expr {($res_rows - 1) * $res_pitch / 2.0 + 0.74}]    ;# to the ring's centre
set res_end 102.73                      ;# half length to the ring's outer edge
set head_in 99.945                      ;# head m1 from the unit's centre
set head_out 102.05
set x_div_inner 17.0
set x_div [expr {$x_div_inner + $res_end}]
set y_div [expr {$res_half + 0.115}]

proc row_y {i} {
    global y_div res_pitch res_rows
    expr {$y_div + ($i - ($res_rows - 1) / 2.0) * $res_pitch}
}
proc heads {s end} {
    global x_div head_in head_out
    if {$end eq "inner"} {
        lassign [list [expr {$x_div - $head_out}] [expr {$x_div - $head_in}]] a b
    } else {
        lassign [list [expr {$x_div + $head_in}] [expr {$x_div + $head_out}]] a b
    }
    list [expr {min($s * $a, $s * $b)}] [expr {max($s * $a, $s * $b)}]
}
proc join_heads {s end i k} {
    lassign [heads $s $end] x1 x2
    rect m1 $x1 [expr {[row_y $i] - 0.125}] $x2 [expr {[row_y $k] + 0.125}]
}

box 0 0 0 0
magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 divider_unit l 200 nx $res_rows viagl 100 viagr 100
set res_cell [instance list celldef divider_unit]
select cell divider_unit
delete
foreach s {-1 1} name {divider_left divider_right} {
    box 0 0 0 0
    getcell $res_cell 90 child 0 0 parent [ongrid [expr {$s * $x_div}]]um [ongrid $y_div]um
    identify $name
    select clear

    # dummies to the ring at both heads
    foreach end {inner outer} {
        lassign [heads $s $end] x1 x2
        rect m1 $x1 [expr {$y_div - $res_half - 0.115}] $x2 [expr {[row_y 0] + 0.125}]
        rect m1 $x1 [expr {[row_y [expr {$res_rows - 1}]] - 0.125}] $x2 [expr {$y_div + $res_half + 0.115}]
    }

    # straps
    for {set i 2} {$i < 12} {incr i 2} {join_heads $s inner $i [expr {$i + 1}]}
    for {set i 1} {$i < 12} {incr i 2} {join_heads $s outer $i [expr {$i + 1}]}
}
set y_cross [row_y 12]
rect m1 [lindex [heads -1 inner] 0] [expr {$y_cross - 0.125}] [lindex [heads 1 inner] 1] [expr {$y_cross + 0.125}]

# VSS RAIL
# on the divider's upper ring side
set y_vss [expr {$y_div + $res_half - 0.115}]
set y_vss_top [expr {$y_vss + $rail}]

# DIVIDER SWITCH
# In the gap between the rows, at the foot, with its ring on the divider's lower ring side
set y_ring_low [expr {$y_div - $res_half}]
mos divider_switch nfet_01v8 12.0 [expr {$y_ring_low + 0.5 + 0.275 + 0.51}] 1 0.5 1 viagb 100
ring_drop divider_switch 0 bottom
exit_strip divider_switch 1 [expr {[col divider_switch 1] + 0.5}]
set y_foot [row_y 1]
rect m1 [col divider_switch 1] [expr {$y_foot - 0.125}] [expr {[lindex [heads 1 inner] 0] + 0.3}] \
    [expr {min($y_foot + 0.125, [param divider_switch y] + 0.4)}]
rect m1 [expr {[right divider_switch] - 0.3}] [expr {$y_ring_low - 0.115}] [expr {$x_div_inner + 0.5}] [expr {$y_ring_low + 0.115}]
lassign [gatevia divider_switch top [param divider_switch x]] x y
rect m2 [expr {$x - 0.19}] $y [expr {$x + 0.19}] [expr {$y + 0.6}]
v2 $x [expr {$y + 0.6}]
link active [list $x [expr {$y + 0.6}]]

# supply and tap leave the left row's inner heads on m3
set vdd_lift [lift $x_vdd_climb [row_y 1] 1]
set threshold_lift [lift $x_threshold_climb [expr {([row_y 6] + [row_y 7]) / 2.0}] 1]
link threshold $threshold_lift

# N-CHANNEL ROW: REFERENCE
# Six diode units and the sink that feeds the p-channel diode, the sink in the middle so
# that the row shares one centroid, a dummy at both ends. Gates reach ngate by m2 stubs,
# since the centre is kept clear of m3 for the input channel.
set pitch_ref [expr {2 * [halfw nfet_01v8 1 8 1] + $ring_gap}]
set diodes 0
foreach kind {D N N N S N N N D} k {-4 -3 -2 -1 0 1 2 3 4} {
    set x [expr {$k * $pitch_ref}]
    set drain [expr {$k < 0 ? 1 : 0}]
    switch $kind {
        D {
            set name [expr {$k < 0 ? "ref_dummy_1" : "ref_dummy_2"}]
            nmos $name $x 1 8 1 viagt 100
            tie $name
            continue
        }
        N {
            set name ndiode_[incr diodes]
            nmos $name $x 1 8
            diode $name $drain
        }
        S {
            set name nsink
            set drain 1
            nmos $name $x 1 8
        }
    }
    source_to_rail $name [expr {1 - $drain}]
    link ngate [gatevia $name top $x] stub
}

# ENABLE, N-CHANNEL HALF
# The inverter and the NAND of EN and LOEN (series pair joined across their rings) on the
# left of the reference row, the ngate park on its right
set x [beside ref_dummy_1 -1 $via_gap 0.5 1]
nmos enable_invert_n $x 0.42 0.5
source_to_rail enable_invert_n 1
link active [strip_out enable_invert_n 0]
link active_b [gate_out enable_invert_n]
nmos enable_nand_d [beside enable_invert_n -1 $via_gap 0.5 1] 1 0.5
source_to_rail enable_nand_d 1
link LOEN [gate_out enable_nand_d]
nmos enable_nand_c [beside enable_nand_d -1 $via_gap 0.5 1] 1 0.5
exit_strip enable_nand_c 1 [col enable_nand_d 0]
link active_b [strip_out enable_nand_c 0]
link EN [gate_out enable_nand_c]

# bias-present hold: released by the reference mirror, set while the block is off
nmos hold_release [beside enable_nand_c -1 $via_gap 0.5 1] 0.42 0.5
source_to_rail hold_release 1
link hold [strip_out hold_release 0]
link ngate [gate_out hold_release]

nmos park_ngate [beside ref_dummy_2 1 $via_gap 0.5 1] 0.42 0.5
source_to_rail park_ngate 0
link ngate [strip_out park_ngate 1]
link active_b [gate_out park_ngate]

# P-CHANNEL ROW: SOURCES
# The two sources and the nine diode units in one well: a diode unit on the centre line,
# the sources either side of it, four diode units beyond each and a dummy at both ends.
# Every gate joins one m1 line along the bottom bars.
set pitch_source [expr {2 * [ringx 20 1] + 0.83}]
set order {D P P P P Sp P Sn P P P P D}

# the p-channel row is placed once the channel's height is known
set tracks_count [llength $tracks]
set n_top [expr {[on_rail nfet_01v8 2 $y_vss_top] + [halfh nfet_01v8 2]}]    ;# the comparators' pairs
set y_track0 [expr {$n_top + $gap + 0.25}]
set k 0
foreach group $tracks {
    foreach net $group {set y_track($net) [expr {$y_track0 + $k * $bus}]}
    incr k
}
set y_track_top [expr {$y_track0 + ($tracks_count - 1) * $bus}]
set y_vdd [ongrid [expr {$y_track_top + 0.25 + $gap + 2 * [halfh pfet_01v8 8]}]]    ;# the feed and the cross pairs

set pdiodes 0
foreach kind $order k {-6 -5 -4 -3 -2 -1 0 1 2 3 4 5 6} {
    set x [expr {$k * $pitch_source}]
    set drain [expr {$k < 0 ? 1 : 0}]
    switch $kind {
        D {
            set name [expr {$k < 0 ? "source_dummy_1" : "source_dummy_2"}]
            pmos $name $x 5 20
            tie $name
            continue
        }
        P {
            set name pdiode_[incr pdiodes]
            pmos $name $x 5 20
            diode $name $drain bottom
        }
        Sp {
            set name source_p
            set drain 0
            pmos $name $x 5 20
            link INP [riser $name 0 bottom]
        }
        Sn {
            set name source_n
            set drain 1
            pmos $name $x 5 20
            link INN [riser $name 1 bottom]
        }
    }
    source_to_rail $name [expr {1 - $drain}]
}
set y_gate_line [expr {[param pdiode_1 y] - 2.5 - 0.32}]
rect m1 [expr {-5 * $pitch_source - 9.98}] [expr {$y_gate_line - 0.115}] \
    [expr {5 * $pitch_source + 9.98}] [expr {$y_gate_line + 0.115}]
link pgate [gate_out pdiode_1]

# the sink's drain climbs to the gate line in m1, under the input channel's m3
set x_sink [expr {[col nsink 1] + 0.45}]
exit_strip nsink 1 [expr {$x_sink + 0.15}]
rect m1 [expr {$x_sink - 0.15}] [param nsink y] [expr {$x_sink + 0.15}] $y_gate_line

# REFERENCE FEED AND ENABLE, P-CHANNEL HALF
# The long feed on VBP and its switch right of the sources; the pgate park, the hold's
# set switch and the enable gate's p-channel half left of them, so that both
# comparators sit equally far out.
# The feed and the cross pairs keep their single finger of W = 8: two fingers of 4 fall in
# another bin of the kit's model, which gave 18% more source current.
pmos feed [beside source_dummy_2 1 $via_gap 16 1] 8 16
source_to_rail feed 0
link VBP [gate_out feed]
pmos feed_switch [beside feed 1 $via_gap 0.5 1] 1 0.5
link ngate [strip_out feed_switch 1]
link active_b [gate_out feed_switch]

# feed node: across both rings in m1, level with the switch's strip
set y [param feed_switch y]
rect m1 [expr {[col feed 1] - 0.115}] [expr {$y - 0.3}] [expr {[col feed_switch 0] + 0.115}] [expr {$y + 0.3}]

pmos park_pgate [beside source_dummy_1 -1 $via_gap 0.5 1] 0.42 0.5
source_to_rail park_pgate 1
link pgate [strip_out park_pgate 0]
link active [gate_out park_pgate]
pmos hold_set [beside park_pgate -1 $via_gap 0.5 1] 1 0.5
source_to_rail hold_set 1
link hold [strip_out hold_set 0]
link active [gate_out hold_set]
pmos enable_invert_p [beside hold_set -1 $via_gap 0.5 1] 1 0.5
source_to_rail enable_invert_p 1
link active [strip_out enable_invert_p 0]
link active_b [gate_out enable_invert_p]
pmos enable_nand_b [beside enable_invert_p -1 $via_gap 0.5 1] 1 0.5
source_to_rail enable_nand_b 1
link active_b [strip_out enable_nand_b 0]
link LOEN [gate_out enable_nand_b]
pmos enable_nand_a [beside enable_nand_b -1 $via_gap 0.5 1] 1 0.5
source_to_rail enable_nand_a 1
link active_b [strip_out enable_nand_a 0]
link EN [gate_out enable_nand_a]

# COMPARATORS
# The INN comparator is the INP one mirrored about the centre line, device for device,
# with the strips' roles swapped. Inner strips face the centre line.
set x_comparator [expr {max([right feed_switch], -[left enable_nand_a]) + 1.0}]

proc comparator {s tag input flag} {
    global x_comparator via_gap
    set inner [expr {$s < 0 ? 1 : 0}]
    set outer [expr {1 - $inner}]
    set x0 [expr {$s * $x_comparator}]

    # n-channel: tail, reference input, signal input, load, flag park, two inverters
    set name compare_${tag}_tail
    nmos $name [expr {$x0 + $s * [ringx 8 1]}] 1 8
    source_to_rail $name $inner
    link ngate [gatevia $name top [param $name x]] stub
    nmos compare_${tag}_ref [beside $name $s $via_gap 1 1] 2 1
    link threshold [gate_out compare_${tag}_ref]
    link side_b_$tag [strip_out compare_${tag}_ref $inner]
    nmos compare_${tag}_in [beside compare_${tag}_ref $s $via_gap 1 1] 2 1
    link $input [gate_out compare_${tag}_in]
    link side_a_$tag [strip_out compare_${tag}_in $outer]

    # tail node on m2 over the lower part of the strips
    set y [expr {[param compare_${tag}_ref y] - 0.56}]
    set xs [list [col compare_${tag}_in $inner] [col compare_${tag}_ref $outer] [col $name $outer]]
    foreach x $xs {stripvia $x [expr {$y - 0.13}] [expr {$y + 0.13}]}
    rect m2 [expr {[tcl::mathfunc::min {*}$xs] - 0.19}] [expr {$y - 0.19}] \
        [expr {[tcl::mathfunc::max {*}$xs] + 0.19}] [expr {$y + 0.19}]

    set name compare_${tag}_load
    nmos $name [beside compare_${tag}_in $s $via_gap 8 1] 1 8
    source_to_rail $name $inner
    link lead_off_$tag [strip_out $name $outer]
    link ngate [gatevia $name top [param $name x]] stub
    set previous $name
    foreach name [list park_flag_$tag buffer_${tag}_1n buffer_${tag}_2n] \
            drain [list lead_off_$tag flag_b_$tag $flag] gate [list hold lead_off_$tag flag_b_$tag] {
        nmos $name [beside $previous $s $via_gap 0.5 1] 0.42 0.5
        source_to_rail $name $inner
        link $drain [strip_out $name $outer]
        link $gate [gate_out $name]
        set previous $name
    }

    # p-channel: diode b, cross-coupled pair, diode a, gain stage, side park, two inverters
    set name compare_${tag}_diode_b
    pmos $name [expr {$x0 + $s * [ringx 2 1]}] 2 2
    diode $name $outer bottom
    source_to_rail $name $inner
    link side_b_$tag [gate_out $name]
    set previous $name
    foreach name [list compare_${tag}_cross_b compare_${tag}_cross_a] drain [list side_b_$tag side_a_$tag] \
            gate [list side_a_$tag side_b_$tag] {
        pmos $name [beside $previous $s $via_gap 2 1] 8 2
        source_to_rail $name $outer
        link $drain [riser $name $inner bottom]
        link $gate [gate_out $name]
        set previous $name
    }
    set name compare_${tag}_diode_a
    pmos $name [beside $previous $s $via_gap 2 1] 2 2
    diode $name $inner bottom
    source_to_rail $name $outer
    link side_a_$tag [gate_out $name]
    set name compare_${tag}_gain
    pmos $name [beside compare_${tag}_diode_a $s $via_gap 1 1] 4 1
    source_to_rail $name $inner
    link lead_off_$tag [strip_out $name $outer]
    link side_a_$tag [gate_out $name]
    set previous $name
    foreach name [list park_side_$tag buffer_${tag}_1p buffer_${tag}_2p] w {0.42 1 1} \
            drain [list side_a_$tag flag_b_$tag $flag] gate [list active lead_off_$tag flag_b_$tag] {
        pmos $name [beside $previous $s $via_gap 0.5 1] $w 0.5
        source_to_rail $name $inner
        link $drain [strip_out $name $outer]
        link $gate [gate_out $name]
        set previous $name
    }
}
comparator -1 p INP LOFFP
comparator 1 n INN LOFFN

# N-WELL
# one well under the whole p-channel row
set p_names [lsearch -all -inline -regexp [array names dev] {^(source|pdiode|feed|park_pgate|hold_set|enable_.*_[ab]$|enable_invert_p|compare_.*_(diode|cross|gain)|park_side|buffer_._.p)}]
set p_left [tcl::mathfunc::min {*}[lmap name $p_names {left $name}]]
set p_right [tcl::mathfunc::max {*}[lmap name $p_names {right $name}]]
set p_bottom [tcl::mathfunc::min {*}[lmap name $p_names {bottom $name}]]
rect nwell $p_left $p_bottom $p_right [expr {$y_vdd + 0.5}]

# EDGES
set x_left [expr {min($p_left, [left buffer_p_2n], -$x_div - $res_end) - 1.0}]
set x_right [expr {max($p_right, [right buffer_n_2n], $x_div + $res_end) + 1.0}]

# CHANNEL
# Stubs reach the lowest bus on m2, everything else climbs on m3.
foreach group $tracks {
    set spans {}
    foreach net $group {
        if {![info exists links($net)]} {error "no link to $net"}
        set xs {}
        foreach link $links($net) {
            lassign $link x y mode
            if {$mode eq "stub"} {
                rect m2 [expr {$x - 0.19}] $y [expr {$x + 0.19}] $y_track($net)
            } else {
                vertical $net $x $y $y_track($net)
                v2 $x $y_track($net)
            }
            lappend xs $x
        }
        set span($net) [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
    }
    foreach net $group {lappend spans [list $net {*}$span($net)]}
    set spans [lsort -real -index 1 $spans]
    for {set i 1} {$i < [llength $spans]} {incr i} {
        if {[lindex $spans $i 1] - [lindex $spans [expr {$i - 1}] 2] < 1.5} {
            error "[lindex $spans $i 0] and [lindex $spans [expr {$i - 1}] 0] share a track and meet"
        }
    }
}

# Through lines and ports on the channel. The flags and LOEN run out to the left edge.
set span(LOFFP) [list $x_left [lindex $span(LOFFP) 1]]
set span(LOFFN) [list $x_left [lindex $span(LOFFN) 1]]
set span(LOEN) [list $x_left [lindex $span(LOEN) 1]]
set y_top [expr {$y_vdd + $rail}]
foreach net {INP INN} x [list $x_inp [expr {-$x_inp}]] {
    vertical $net $x 0.25 [expr {$y_top - 0.25}]
    v2 $x $y_track($net)
    set span($net) [list [expr {min($x, [lindex $span($net) 0])}] [expr {max($x, [lindex $span($net) 1])}]]
}
foreach net {VBP EN} x [list $x_vbp $x_en] {
    vertical $net $x $y_track($net) [expr {$y_top - 0.25}]
    v2 $x $y_track($net)
    set span($net) [list [expr {min($x, [lindex $span($net) 0])}] [expr {max($x, [lindex $span($net) 1])}]]
}
foreach group $tracks {
    foreach net $group {hline m2 $y_track($net) {*}$span($net)}
}

# SUPPLY CLIMB
vertical VDD $x_vdd_climb [lindex $vdd_lift 1] [expr {$y_vdd + $rail / 2.0}]
v2 $x_vdd_climb [expr {$y_vdd + $rail / 2.0}]

# RAILS
# m1 and m2 joined by via1 blocks, kept clear of the supply climb's via2
foreach y [list $y_vss $y_vdd] {
    rect m1 $x_left $y $x_right [expr {$y + $rail}]
    rect m2 $x_left $y $x_right [expr {$y + $rail}]
    for {set x [expr {$x_left + 1.0}]} {$x < $x_right - 3.0} {set x [expr {$x + 5.0}]} {
        if {abs($x + 1.0 - $x_vdd_climb) < 2.0} continue
        rect via1 $x [expr {$y + 0.3}] [expr {$x + 2.0}] [expr {$y + $rail - 0.3}]
    }
}

# PORTS
# Supplies and flags at the left edge on m2, the inputs and the bias lines at the top
# edge on m3, in the schematic's order
port_pin VDD m2 [expr {$x_left + 0.2}] [expr {$y_vdd + $rail / 2.0}] 1
port_pin VSS m2 [expr {$x_left + 0.2}] [expr {$y_vss + $rail / 2.0}] 2
port_pin INP m3 $x_inp [expr {$y_top - 0.2}] 3
port_pin INN m3 [expr {-$x_inp}] [expr {$y_top - 0.2}] 4
port_pin LOFFP m2 [expr {$x_left + 0.2}] $y_track(LOFFP) 5
port_pin LOFFN m2 [expr {$x_left + 0.2}] $y_track(LOFFN) 6
port_pin VBP m3 $x_vbp [expr {$y_top - 0.2}] 7
port_pin EN m3 $x_en [expr {$y_top - 0.2}] 8
port_pin LOEN m2 [expr {$x_left + 0.2}] $y_track(LOEN) 9

# OUTPUT
select top cell
puts "fantrace_leadoff bbox (um): [lmap v [box values] {expr {$v * 0.005}}]"
puts "fantrace_leadoff tracks (um from the bottom): [lmap group $tracks {format %.3f $y_track([lindex $group 0])}]"
file mkdir build
gds write build/fantrace_leadoff.gds
quit -noprompt
