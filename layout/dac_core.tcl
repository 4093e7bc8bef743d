# dac_core: ladder, trim, feedback network and switches from the kit's generators
# Coordinates are in um; the helpers convert them to internal units (0.005 um).

file mkdir build/layout
cd build/layout
foreach old [glob -nocomplain sky130_fd_pr__*.mag dac_core.mag dac_core.gds] { file delete $old }

load dac_core -quiet
units internal
snap internal
drc off

# drawing helpers
proc i {x} { return [expr {int(round($x * 200.0))}] }

proc rect {layer x1 y1 x2 y2} {
    box values [i [expr {min($x1, $x2)}]] [i [expr {min($y1, $y2)}]] \
               [i [expr {max($x1, $x2)}]] [i [expr {max($y1, $y2)}]]
    paint $layer
}

proc hwire {layer y x1 x2 width} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $h}] [expr {$y - $h}] [expr {max($x1, $x2) + $h}] [expr {$y + $h}]
}

proc vwire {layer x y1 y2 width} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {$x - $h}] [expr {min($y1, $y2) - $h}] [expr {$x + $h}] [expr {max($y1, $y2) + $h}]
}

proc cbox {x y w h} {
    box values [i [expr {$x - $w / 2.0}]] [i [expr {$y - $h / 2.0}]] \
               [i [expr {$x + $w / 2.0}]] [i [expr {$y + $h / 2.0}]]
}

proc mcon {x y} { cbox $x $y 0.17 0.17; sky130::mcon_draw }
proc via1 {x y} { cbox $x $y 0.26 0.26; sky130::via1_draw }
proc via2 {x y} { cbox $x $y 0.28 0.28; sky130::via2_draw }
proc via3 {x y} { cbox $x $y 0.32 0.32; sky130::via3_draw }
proc stack3 {x y} {
    via1 $x $y
    via2 $x $y
    via3 $x $y
    rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
}

# contact array over a rectangle, with metal around it
proc varray {cut below above x1 y1 x2 y2} {
    rect $below [expr {$x1 - 0.06}] [expr {$y1 - 0.06}] [expr {$x2 + 0.06}] [expr {$y2 + 0.06}]
    rect $above [expr {$x1 - 0.06}] [expr {$y1 - 0.06}] [expr {$x2 + 0.06}] [expr {$y2 + 0.06}]
    rect $cut $x1 $y1 $x2 $y2
}

proc mark {name layer x y} {
    cbox $x $y 0.1 0.1
    label $name c $layer
}

proc pin {name layer x y} {
    mark $name $layer $x $y
    port make
}

# The FIXED_BBOX's lower-left corner lands on the box.
proc generate {name device x y args} {
    box values [i $x] [i $y] [i $x] [i $y]
    eval [list magic::gencell sky130::$device $name] $args
}

# kit sheet resistance in Ohm per square, from the Magic technology file
set techfile [open $env(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.tech]
set techtext [read $techfile]
close $techfile
proc sheet {layer} {
    global techtext
    if {![regexp "resist \\(allm$layer\\)/metal$layer\\s+(\\d+)" $techtext -> milliohm]} {
        puts stderr "no sheet resistance for metal$layer in the technology file"
        exit 1
    }
    return [expr {$milliohm / 1000.0}]
}
set rsheet3 [sheet 3]

# Design
set unit_l 172.5
set section_l 18.98
set trim_l {264.37 131.7 65.37 32.2}
set pitch 1.89
set track_pitch 0.8
set sum_width 18.0
set vret_width 10.0
set bar_width 3.0

# Array order: binary singles nearest the centre ({name top bottom} by position), then the
# pairs from the centre outwards, u1 left and u2 right, as {name, net at u1's top}. Every
# unit has the first net of its schematic line at its top pad.
set singles {
    0 {head b_top n6} 1 {rn6 n6 n5} -1 {rn5 n5 n4} 2 {rn4 n4 n3}
    -2 {rn3 n3 n2} 3 {rn2 n2 n1} -3 {rn1 n1 n0}
}
set pairs {
    b6 n6 b5 n5 b4 n4 b3 n3 b2 n2 b1 n1 b0 n0 term n0
    f1 f1_top t1 t1_top f2 f2_top t2 t2_top f3 f3_top t3 t3_top f4 f4_top
    t4 t4_top f5 f5_top t5 t5_top f6 f6_top t6 t6_top f7 f7_top t7 t7_top f8 f8_top
}
set half [expr {[llength $pairs] / 2 + 3 + 1}]

# switch rows, (name sum_gate ret_gate fingers mode)
set pair_switches {}
for {set k 1} {$k <= 7} {incr k} { lappend pair_switches [list t$k sum_t$k ret_t$k 16 parallel] }
foreach {bit fingers mode} {6 8 parallel 5 4 parallel 4 2 parallel 3 1 parallel 2 2 series 1 4 series 0 8 series} {
    lappend pair_switches [list b$bit sum_b$bit ret_b$bit $fingers $mode]
}

# Vertical plan. A resistor generator's box is l + 5.29 um high, with pad centres 1.0 um
# past the body's ends; an nfet's box is 2.12 um high.
set y_sum_row 25.0
set y_ret_row [expr {$y_sum_row + 3.2}]
set y_vret_bus [expr {$y_ret_row + 1.8}]
set y_foot0 [expr {$y_vret_bus + $vret_width + 1.6}]
set y_array [expr {$y_foot0 + 23 * $track_pitch + 1.0}]
set array_h [expr {$unit_l + 5.29}]
set y_top0 [expr {$y_array + $array_h + 2.0}]
set y_trim_bottom [expr {$y_top0 + 46 * $track_pitch + 1.0}]
set y_trim_pad [expr {$y_trim_bottom + [lindex $trim_l 0] + 4.645}]
set y_trim_switch [expr {$y_trim_pad + 3.7}]

# half width of an nfet generator's box, 0.79 um finger pitch
proc switch_hw {nf} { return [expr {0.67 + 0.395 * $nf}] }

# Draws one switch centred at (cx, cy). Sources face +dir, drains and the gate
# face -dir. Returns {gate_via_x source_bar_x1 source_bar_x2 drain_x1 drain_x2}.
proc draw_switch {name cx cy nf mode dir} {
    set hw [switch_hw $nf]
    if {$dir > 0} { set sides {topc 0 botc 1} } else { set sides {topc 1 botc 0} }
    eval [list generate $name sky130_fd_pr__nfet_g5v0d10v5 [expr {$cx - $hw}] [expr {$cy - 1.06}] \
        w 0.5 l 0.5 nf $nf viagate 100 viagl 100 viagr 100] $sides

    set x0 [expr {$cx - 0.395 * $nf}]
    set sources {}
    set drains {}
    for {set s 0} {$s <= $nf} {incr s} {
        set x [expr {$x0 + 0.79 * $s}]
        if {$mode eq "parallel"} {
            if {$s % 2 == 0} { lappend sources $x } else { lappend drains $x }
        } elseif {$s == 0} {
            lappend drains $x
        } elseif {$s == $nf} {
            lappend sources $x
        }
    }

    # sources to the bar
    set y_stripe [expr {$cy + $dir * 0.155}]
    set y_source [expr {$cy + $dir * 1.6}]
    foreach x $sources { vwire metal1 $x $y_stripe $y_source 0.23 }
    hwire metal1 $y_source [lindex $sources 0] [lindex $sources end] 0.3

    # drains to the bar
    set y_drain [expr {$cy - $dir * 2.05}]
    foreach x $drains {
        via1 $x $y_stripe
        vwire metal2 $x $y_stripe $y_drain 0.26
    }
    rect metal2 [expr {[lindex $drains 0] - 0.3}] [expr {$y_drain - 0.25}] \
                [expr {[lindex $drains end] + 0.3}] [expr {$y_drain + 0.25}]

    # gate bar, reaching over the outer source stripe for a via
    set y_gate [expr {$cy - $dir * 0.37}]
    if {$mode eq "parallel"} { set xg $x0 } else { set xg [expr {$x0 + 0.79 * $nf}] }
    set xa [expr {min($xg, $x0 + 0.165)}]
    set xb [expr {max($xg, $x0 + 0.79 * $nf - 0.165)}]
    rect metal1 $xa [expr {$y_gate - 0.115}] $xb [expr {$y_gate + 0.115}]

    return [list $xg [lindex $sources 0] [lindex $sources end] [lindex $drains 0] [lindex $drains end]]
}

# via array from a drain bar into the bus above or below it
proc drain_to_bus {cy dir x1 x2} {
    set y_drain [expr {$cy - $dir * 2.05}]
    rect via2 [expr {$x1 - 0.2}] [expr {$y_drain - 0.2}] [expr {$x2 + 0.2}] [expr {$y_drain + 0.2}]
}

# channel tracks: each net has one metal3 track; stubs come in on metal2 or metal4
array set track_y {}
array set track_lo {}
array set track_hi {}
proc track_use {net x} {
    global track_lo track_hi
    if {![info exists track_lo($net)]} { set track_lo($net) $x; set track_hi($net) $x }
    set track_lo($net) [expr {min($track_lo($net), $x)}]
    set track_hi($net) [expr {max($track_hi($net), $x)}]
}
proc stub2 {net x y} {
    global track_y
    set yt $track_y($net)
    via1 $x $y
    vwire metal2 $x $y $yt 0.3
    via2 $x $yt
    track_use $net $x
}
proc stub4 {net x y} {
    global track_y
    set yt $track_y($net)
    stack3 $x $y
    vwire metal4 $x $y $yt 0.4
    via3 $x $yt
    track_use $net $x
}

# track assignment
set foot_nets {}
set mid_nets {}
set top_nets {}
foreach {name first} $pairs {
    lappend foot_nets ${name}_foot
    lappend mid_nets ${name}_mid
}
foreach net {n0 n1 n2 n3 n4 n5 n6} { lappend mid_nets $net }
for {set j 1} {$j <= 8} {incr j} { lappend top_nets f${j}_top }
for {set k 1} {$k <= 7} {incr k} { lappend top_nets t${k}_top }
lappend top_nets b_top
set index 0
foreach net $foot_nets { set track_y($net) [expr {$y_foot0 + $track_pitch * $index}]; incr index }
set index 0
foreach net [concat $mid_nets $top_nets] { set track_y($net) [expr {$y_top0 + $track_pitch * $index}]; incr index }

# Trim block
# Columns run in the order of the legs' first units in the array, left to right, so each
# sits over its own leg; vref and out bars are stacked so that the two kinds can alternate.
set columns {}
set legs {}
foreach {name first} $pairs { lappend legs $name }
foreach name [lreverse $legs] {
    switch -glob -- $name {
        f[0-9] { lappend columns [list $name fixed {0 1 2}] }
        t[0-9] { lappend columns [list $name switched {0 1 2 3}] }
    }
}
lappend columns [list b held {0 1 2}]
set y_vref_bar [expr {$y_trim_switch + 1.8 + $bar_width / 2.0}]
set y_out_bar [expr {$y_vref_bar + $bar_width + 0.6}]

set x 10.0
set vref_x {}
set out_x {}
set rail_trim_x {}
foreach column $columns {
    lassign $column leg kind bits
    set top_net ${leg}_top
    if {$kind eq "fixed"} { set source out } else { set source vref }
    set y_source_bar [set y_${source}_bar]

    # section
    set cy [expr {$y_trim_pad - 1.0 - $section_l / 2.0}]
    generate x${leg}_sec sky130_fd_pr__res_high_po_1p41 $x [expr {$cy - $section_l / 2.0 - 2.645}] \
        w 1.41 l $section_l nx 1 viagl 100 viagr 100
    set xs [expr {$x + 1.27}]
    via1 $xs $y_trim_pad
    vwire metal2 $xs $y_trim_pad $y_source_bar 0.3
    via2 $xs $y_source_bar
    stub4 $top_net $xs [expr {$cy - $section_l / 2.0 - 1.0}]
    lappend ${source}_x $xs
    set x [expr {$x + 2.54 + 1.2}]

    foreach bit $bits {
        set l [lindex $trim_l $bit]
        set nf [expr {1 << $bit}]
        set cy [expr {$y_trim_pad - 1.0 - $l / 2.0}]
        if {$kind eq "fixed"} {
            set xr [expr {$x + 0.74}]
            set x [expr {$x + 1.48 + 1.2}]
        } else {
            set hw [switch_hw $nf]
            set xr [expr {$x + 0.67}]
            set cx [expr {$x + $hw}]
            set x [expr {$x + 2 * $hw + 1.2}]
        }
        generate x${leg}_trim$bit sky130_fd_pr__res_high_po_0p35 [expr {$xr - 0.74}] \
            [expr {$cy - $l / 2.0 - 2.645}] w 0.35 l $l nx 1 viagl 100 viagr 100
        stub4 $top_net $xr [expr {$cy - $l / 2.0 - 1.0}]
        if {$kind eq "fixed"} {
            via1 $xr $y_trim_pad
            vwire metal2 $xr $y_trim_pad $y_out_bar 0.3
            via2 $xr $y_out_bar
            lappend out_x $xr
            continue
        }

        # trim switch above its leg, source stripe 0 over the pad
        set geometry [draw_switch xm${leg}_trim$bit $cx $y_trim_switch $nf parallel -1]
        lassign $geometry xg sx1 sx2 dx1 dx2
        vwire metal1 $xr $y_trim_pad [expr {$y_trim_switch - 1.6}] 0.25
        drain_to_bus $y_trim_switch -1 $dx1 $dx2
        lappend vref_x $dx1 $dx2
        set node ${leg}_s$bit
        mark $node metal1 [expr {($sx1 + $sx2) / 2.0 + 0.1}] [expr {$y_trim_switch - 1.6}]
        if {$kind eq "held"} {
            via1 $xg [expr {$y_trim_switch + 0.37}]
            vwire metal2 $xg [expr {$y_trim_switch + 0.37}] [expr {$y_trim_switch + 1.2}] 0.26
            via2 $xg [expr {$y_trim_switch + 1.2}]
            lappend rail_trim_x $xg
        } else {
            set gate_name($leg,$bit) [list $xg [expr {$y_trim_switch + 0.37}]]
        }
    }
    set x [expr {$x + 1.0}]
}
set trim_right $x

# vref and out bars
set vref_lo [expr {[tcl::mathfunc::min {*}$vref_x] - 0.5}]
set vref_hi [expr {[tcl::mathfunc::max {*}$vref_x] + 0.5}]
rect metal3 $vref_lo [expr {$y_trim_switch + 1.8}] $vref_hi [expr {$y_trim_switch + 1.8 + $bar_width}]
set out_lo 3.0
set out_hi [expr {[tcl::mathfunc::max {*}$out_x] + 0.5}]
hwire metal3 $y_out_bar [expr {$out_lo + $bar_width / 2.0}] [expr {$out_hi - $bar_width / 2.0}] $bar_width
set y_trim_rail [expr {$y_trim_switch + 1.2}]

# Resistor array
set units [expr {2 * $half + 1}]
set array_hw [expr {($units - 1) / 2.0 * $pitch + 1.27}]
set x_centre [expr {round(($trim_right + 10.0) / 2.0 / 0.005) * 0.005}]
generate xunits sky130_fd_pr__res_high_po_1p41 [expr {$x_centre - $array_hw}] $y_array \
    w 1.41 l $unit_l nx $units viagl 100 viagr 100
set y_array_c [expr {$y_array + $array_h / 2.0}]
set y_pad_top [expr {$y_array_c + $unit_l / 2.0 + 1.0}]
set y_pad_bottom [expr {$y_array_c - $unit_l / 2.0 - 1.0}]
proc unit_x {p} { global x_centre pitch; return [expr {$x_centre + $p * $pitch}] }

# Units: top pad up to its track, bottom pad to a foot track or through on metal4 to its
# track. Units that need no metal4 get the same strip on their bottom net, so every unit
# sees the same metal over it.
proc cover {x} {
    global y_pad_top y_pad_bottom
    stack3 $x $y_pad_bottom
    vwire metal4 $x $y_pad_bottom $y_pad_top 0.4
}
proc unit {p top bottom} {
    global y_pad_top y_pad_bottom
    set x [unit_x $p]
    stub2 $top $x $y_pad_top
    if {[string match *_foot $bottom]} {
        stub2 $bottom $x $y_pad_bottom
        cover $x
    } else {
        stub4 $bottom $x $y_pad_bottom
    }
}

array set centroid {}
foreach {p single} $singles {
    lassign $single name top bottom
    unit $p $top $bottom
    set centroid($name) [list $p]
}
set d 4
foreach {name first} $pairs {
    unit [expr {-$d}] $first ${name}_mid
    unit $d ${name}_mid ${name}_foot
    set centroid($name) [list [expr {-$d}] $d]
    incr d
}

# dummies: both ends on the guard ring
foreach p [list [expr {-$half}] $half] {
    set x [unit_x $p]
    set ring [expr {$p < 0 ? $x - 1.27 : $x + 1.27}]
    foreach y [list $y_pad_top $y_pad_bottom] { hwire metal1 $y $x $ring 1.0 }
    cover $x
}

puts "array of $units units, [expr {$units - 2}] active, centre x = $x_centre um"
foreach name [lsort [array names centroid]] {
    set sum 0.0
    foreach p $centroid($name) { set sum [expr {$sum + $p * $pitch}] }
    puts [format "centroid %-5s %+8.3f um, 0.000 um" $name [expr {$sum / [llength $centroid($name)]}]]
}
set sum 0.0
for {set j 1} {$j <= 8} {incr j} { foreach p $centroid(f$j) { set sum [expr {$sum + $p * $pitch}] } }
puts [format "centroid Rf    %+8.3f um, 0.000 um" [expr {$sum / 16}]]

# Switch rows
# Neighbours keep 1 um apart for the HV n-implant spacing; their guard rings are bridged on metal1.
set switch_gap 1.0
set x_row 45.0
set x 45.0
set vret_drains {}
set sum_drains {}
set sum_gate_rail {}
set ret_gate_rail {}
foreach entry $pair_switches {
    lassign $entry leg sum_gate ret_gate nf mode
    set hw [switch_hw $nf]
    set cx [expr {$x + $hw}]
    lassign [draw_switch xm${leg}_sum $cx $y_sum_row $nf $mode 1] xg sx1 sx2 dx1 dx2
    drain_to_bus $y_sum_row 1 $dx1 $dx2
    lappend sum_drains $dx1 $dx2
    set gate_pin($sum_gate) [list $xg [expr {$y_sum_row - 0.37}]]
    lassign [draw_switch xm${leg}_ret $cx $y_ret_row $nf $mode -1] xg sx1 sx2 dx1 dx2
    drain_to_bus $y_ret_row -1 $dx1 $dx2
    lappend vret_drains $dx1 $dx2
    set gate_pin($ret_gate) [list $xg [expr {$y_ret_row + 0.37}]]
    lappend pair_x [list $leg $cx $hw $sx1]
    foreach y [list $y_sum_row $y_ret_row] { hwire metal1 $y [expr {$cx + $hw}] [expr {$cx + $hw + $switch_gap}] 0.23 }
    set x [expr {$x + 2 * $hw + $switch_gap}]
}
set x_pairs_end $x

# termination in the ret row after the pairs, with nothing below it
set hw [switch_hw 8]
set cx [expr {$x + $hw}]
lassign [draw_switch xmterm $cx $y_ret_row 8 series -1] xg sx1 sx2 dx1 dx2
drain_to_bus $y_ret_row -1 $dx1 $dx2
lappend vret_drains $dx1 $dx2
lappend ret_gate_rail $xg
lappend single_x [list term $cx $hw $sx1 $y_ret_row -1]
set x_ret_end [expr {$cx + $hw}]
via1 $x_ret_end [expr {$y_ret_row + 0.4}]
vwire metal2 $x_ret_end [expr {$y_ret_row + 0.4}] [expr {$y_vret_bus + 0.6}] 0.26
via2 $x_ret_end [expr {$y_vret_bus + 0.6}]

# feedback switches in the sum row, gates on vgate, ring bridged under the termination
hwire metal1 $y_sum_row $x_pairs_end [expr {$x_ret_end + 2 * $switch_gap}] 0.23
set x [expr {$x_ret_end + 2 * $switch_gap}]
for {set j 1} {$j <= 8} {incr j} {
    set hw [switch_hw 16]
    set cx [expr {$x + $hw}]
    lassign [draw_switch xmf$j $cx $y_sum_row 16 parallel 1] xg sx1 sx2 dx1 dx2
    drain_to_bus $y_sum_row 1 $dx1 $dx2
    lappend sum_drains $dx1 $dx2
    lappend sum_gate_rail $xg
    lappend single_x [list f$j $cx $hw $sx1 $y_sum_row 1]
    if {$j < 8} { hwire metal1 $y_sum_row [expr {$cx + $hw}] [expr {$cx + $hw + $switch_gap}] 0.23 }
    set x [expr {$x + 2 * $hw + $switch_gap}]
}
set x_sum_end [expr {$x - $switch_gap}]

# feet: pairs share one bar between the rows, then rise on metal4
foreach entry $pair_x {
    lassign $entry leg cx hw sx1
    stub4 ${leg}_foot $sx1 [expr {$y_sum_row + 1.6}]

    # ring sides of the pair joined past the foot bar, the ret ring tied to vret
    foreach side {-1 1} {
        vwire metal1 [expr {$cx + $side * $hw}] [expr {$y_sum_row + 0.9}] [expr {$y_ret_row - 0.9}] 0.23
    }
    via1 [expr {$cx - $hw}] [expr {$y_ret_row + 0.4}]
    vwire metal2 [expr {$cx - $hw}] [expr {$y_ret_row + 0.4}] [expr {$y_vret_bus + 0.6}] 0.26
    via2 [expr {$cx - $hw}] [expr {$y_vret_bus + 0.6}]
}
foreach entry $single_x {
    lassign $entry leg cx hw sx1 cy dir
    stub4 ${leg}_foot $sx1 [expr {$cy + $dir * 1.6}]
}

# gate rail to the feedback switches and the termination
# The feedback gates take their strap straight over the gate bar, which leaves the strip beside
# the sum bus to the shield.
set y_sum_rail [expr {$y_sum_row - 0.37}]
foreach xg $sum_gate_rail {
    via1 $xg $y_sum_rail
    via2 $xg $y_sum_rail
}
foreach xg $ret_gate_rail {
    via1 $xg [expr {$y_ret_row + 0.37}]
    vwire metal2 $xg [expr {$y_ret_row + 0.37}] [expr {$y_ret_row + 1.2}] 0.26
    via2 $xg [expr {$y_ret_row + 1.2}]
}
set x_rail [expr {max($trim_right, $x_sum_end) + 3.0}]
hwire metal3 $y_sum_rail [tcl::mathfunc::min {*}$sum_gate_rail] $x_rail 0.3
hwire metal3 [expr {$y_ret_row + 1.2}] [tcl::mathfunc::min {*}$ret_gate_rail] $x_rail 0.3
hwire metal3 $y_trim_rail [tcl::mathfunc::min {*}$rail_trim_x] $x_rail 0.3
vwire metal4 $x_rail $y_sum_rail $y_trim_rail 0.6
foreach y [list $y_sum_rail [expr {$y_ret_row + 1.2}] $y_trim_rail] {
    via3 $x_rail $y
}

# buses
set sum_lo 12.0
set sum_hi [expr {$x_sum_end + 0.5}]
rect metal3 $sum_lo [expr {$y_sum_row - 1.8 - $sum_width}] $sum_hi [expr {$y_sum_row - 1.8}]
set vret_lo [expr {$x_row - 0.5}]
set vret_hi [expr {$x_ret_end + 0.5}]
rect metal3 $vret_lo $y_vret_bus $vret_hi [expr {$y_vret_bus + $vret_width}]

# vret shield along the sum bus's edge toward the switch rows, tied to the vret bus on metal4
set y_shield [expr {$y_sum_row - 1.13}]
hwire metal3 $y_shield [expr {$sum_lo + 0.25}] [expr {$sum_hi - 0.25}] 0.5
set x_shield_tie [expr {$x_row - 0.4}]
vwire metal4 $x_shield_tie $y_shield [expr {$y_vret_bus + $vret_width / 2.0}] 0.6
via3 $x_shield_tie $y_shield
via3 $x_shield_tie [expr {$y_vret_bus + $vret_width / 2.0}]

# deep n-well round both rows, its n-tap ring under the vret bus
set dnw_x1 [expr {$x_row - 3.0}]
set dnw_x2 [expr {$x_sum_end + 3.0}]
set dnw_y1 [expr {$y_sum_row - 3.5}]
set dnw_y2 [expr {$y_ret_row + 3.0}]
box values [i $dnw_x1] [i $dnw_y1] [i $dnw_x2] [i $dnw_y2]
sky130::mvdeep_nwell_draw
set y_tap [expr {$dnw_y2 + 0.03}]
for {set xt [expr {$dnw_x1 + 4.0}]} {$xt < $vret_hi - 1.0} {set xt [expr {$xt + 10.0}]} {
    mcon $xt $y_tap
    via1 $xt $y_tap
    via2 $xt $y_tap
}

# feedback capacitor left of the array: top plate (metal4) to sum, bottom plate (metal3) to out
set cap_x 5.0
set cap_y [expr {$y_array + 40.0}]
generate xcf sky130_fd_pr__cap_mim_m3_1 $cap_x $cap_y w 30 l 30
set cap_cx [expr {$cap_x + 15.93}]
set cap_cy [expr {$cap_y + 15.2}]
set x_out 3.0
vwire metal4 $x_out $cap_cy $y_out_bar 0.6
via3 $x_out $y_out_bar
via3 $x_out $cap_cy
hwire metal3 $cap_cy $x_out [expr {$cap_x + 1.0}] 0.6
set x_cap_sum [expr {$cap_cx - 5.0}]
vwire metal4 $x_cap_sum [expr {$y_sum_row - 1.8 - $sum_width / 2.0}] [expr {$cap_cy - 14.0}] 2.0
varray via3 metal3 metal4 [expr {$x_cap_sum - 0.8}] [expr {$y_sum_row - 1.8 - $sum_width / 2.0 - 0.8}] \
    [expr {$x_cap_sum + 0.8}] [expr {$y_sum_row - 1.8 - $sum_width / 2.0 + 0.8}]

# tracks
foreach net [array names track_lo] {
    hwire metal3 $track_y($net) $track_lo($net) $track_hi($net) 0.4
    mark $net metal3 [expr {($track_lo($net) + $track_hi($net)) / 2.0}] $track_y($net)
}

# Ports, in the schematic's order
set x_sum_port [expr {($x_row + $x_sum_end) / 2.0}]
set x_vret_port [expr {($x_row + $x_ret_end) / 2.0}]
pin vgate metal3 [expr {$x_rail - 1.0}] $y_sum_rail
pin vss metal1 [expr {$x_centre - $array_hw}] $y_array_c
pin vref metal3 [expr {($vref_lo + $vref_hi) / 2.0}] $y_vref_bar
pin vret metal3 $x_vret_port [expr {$y_vret_bus + $vret_width / 2.0}]
pin sum metal3 $x_sum_port [expr {$y_sum_row - 1.8 - $sum_width / 2.0}]
pin out metal3 [expr {($out_lo + $out_hi) / 2.0}] $y_out_bar
foreach group {sum_t ret_t} { for {set k 1} {$k <= 7} {incr k} { pin $group$k metal1 {*}$gate_pin($group$k) } }
foreach group {sum_b ret_b} { for {set b 0} {$b <= 6} {incr b} { pin $group$b metal1 {*}$gate_pin($group$b) } }
for {set k 1} {$k <= 7} {incr k} {
    for {set b 0} {$b <= 3} {incr b} { pin trim${k}_$b metal1 {*}$gate_name(t$k,$b) }
}

# Bus resistance, from the farthest switch's drain bar to the port, metal3 only
proc bus_ohm {name drains port width} {
    global rsheet3
    set far 0.0
    foreach x $drains { set far [expr {max($far, abs($x - $port))}] }
    set ohm [expr {$rsheet3 * $far / $width}]
    puts [format "bus %-4s %.1f um of metal3 at %.1f um, %.3f Ohm" $name $far $width $ohm]
    return $ohm
}
set bus_fail 0
foreach {name drains port width} [list sum $sum_drains $x_sum_port $sum_width vret $vret_drains $x_vret_port $vret_width] {
    if {[bus_ohm $name $drains $port $width] > 0.5} {
        puts stderr "bus $name above 0.5 Ohm"
        set bus_fail 1
    }
}

# write
select top cell
set bbox [box values]
puts [format "size %.2f x %.2f um" [expr {([lindex $bbox 2] - [lindex $bbox 0]) / 200.0}] \
    [expr {([lindex $bbox 3] - [lindex $bbox 1]) / 200.0}]]
writeall force
gds write dac_core.gds
if {$bus_fail} { exit 1 }
quit -noprompt
