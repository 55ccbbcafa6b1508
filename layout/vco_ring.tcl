# Cells and GDS go to build/layout, under the folder Magic starts in.
file mkdir build/layout
cd build/layout

units microns
drc off
cellname create vco_ring
load vco_ring

# The generators draw wrongly in any units but their own.
proc generate {cell args} {
    units default
    set name [magic::gencell_makecell sky130::$cell {*}$args]
    units microns
    return $name
}

# PAINT
proc rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Metals are painted before the cut, so the cut keeps its contact type.
proc via {level x y} {
    switch $level {
        1 { square metal1 $x $y 0.16; square metal2 $x $y 0.16; square via1 $x $y 0.13 }
        2 { square metal2 $x $y 0.185; square metal3 $x $y 0.25; square via2 $x $y 0.14 }
        3 { square metal3 $x $y 0.25; square metal4 $x $y 0.25; square via3 $x $y 0.16 }
        4 { square metal4 $x $y 0.59; square metal5 $x $y 0.8; square via4 $x $y 0.59 }
    }
}

proc stack {x y from to} {
    for {set level $from} {$level < $to} {incr level} { via $level $x $y }
}

# An array of via1 or via2 cuts over the whole rectangle, with both metals painted on it. Magic fills the
# cut region with as many cuts as fit.
proc cuts {level x1 y1 x2 y2} {
    switch $level {
        1 { set lower metal1; set upper metal2; set inset 0.03 }
        2 { set lower metal2; set upper metal3; set inset 0.11 }
    }
    rect $lower $x1 $y1 $x2 $y2
    rect $upper $x1 $y1 $x2 $y2
    rect via$level [expr {min($x1, $x2) + $inset}] [expr {min($y1, $y2) + $inset}] [expr {max($x1, $x2) - $inset}] [expr {max($y1, $y2) - $inset}]
}

# DEVICES
# The generator centres a device on its origin. Fingers of a gate shorter than 0.26 um sit on a
# wider pitch with their poly contacts taken alternately top and bottom, so such a gate needs a
# bar on each side. Its geometry below follows the generator's rules for these sizes.
proc mos {type w l nf x y {guard_metal bottom} {bottom_contacts 1}} {
    set params [list w $w l $l nf $nf guard 1 topc 1 botc $bottom_contacts full_metal 1 \
        viagb [expr {$guard_metal eq "bottom" ? 100 : 0}] viagt [expr {$guard_metal eq "top" ? 100 : 0}]]
    set cell [generate sky130_fd_pr__${type}_01v8 {*}$params]
    box values $x $y $x $y
    getcell $cell child 0 0
    set alternate [expr {$l < 0.26 && $nf > 1}]
    set pitch [expr {$alternate ? 0.48 : $l + 0.29}]
    set stripes {}
    for {set i 0} {$i <= $nf} {incr i} { lappend stripes [expr {$x + ($i - $nf / 2.0) * $pitch}] }
    set gates {}
    for {set i 0} {$i < $nf} {incr i} { lappend gates [expr {$x + ($i - ($nf - 1) / 2.0) * $pitch}] }
    set pad [expr {$type eq "nfet" ? 0.275 : 0.32}]
    set ring [expr {$type eq "nfet" ? 0.785 : 0.83}]
    if {$bottom_contacts} {
        set centre $y
        set half_y [expr {$w / 2.0 + $ring}]
    } else {
        # one-sided contacts on a narrow device shift the diffusion down, as measured on w = 0.42
        set centre [expr {$y - 0.18}]
        set half_y 0.865
    }
    return [dict create x $x y $y centre $centre w $w nf $nf stripes $stripes gates $gates both $bottom_contacts \
        half_x [expr {$nf * $pitch / 2.0 + 0.57}] half_y $half_y \
        gate_top [expr {$centre + $w / 2.0 + $pad}] gate_bottom [expr {$centre - $w / 2.0 - $pad}]]
}

proc stripe {device index} { lindex [dict get $device stripes] $index }
proc left {device} { expr {[dict get $device x] - [dict get $device half_x]} }
proc right {device} { expr {[dict get $device x] + [dict get $device half_x]} }
proc guard_top {device} { expr {[dict get $device y] + [dict get $device half_y]} }
proc guard_bottom {device} { expr {[dict get $device y] - [dict get $device half_y]} }

# A met2 bar at height y through via1 on every second stripe from first.
proc bar {device first y {from ""} {to ""}} {
    set stripes [dict get $device stripes]
    set xs {}
    for {set i $first} {$i < [llength $stripes]} {incr i 2} { lappend xs [lindex $stripes $i] }
    set x1 [expr {$from eq "" ? [lindex $xs 0] : min($from, [lindex $xs 0])}]
    set x2 [expr {$to eq "" ? [lindex $xs end] : max($to, [lindex $xs end])}]
    rect metal2 [expr {$x1 - 0.16}] [expr {$y - 0.16}] [expr {$x2 + 0.16}] [expr {$y + 0.16}]
    foreach x $xs { via 1 $x $y }
    return $xs
}

# Met2 from a bar down or up to the guard's metal, one for each x.
proc ties {device xs y guard_y} {
    foreach x $xs {
        rect metal2 [expr {$x - 0.16}] $y [expr {$x + 0.16}] $guard_y
        via 1 $x $guard_y
    }
}

# Gate bars over the poly contacts, out to a strap at x beyond the guard ring; returns the top bar's height.
# The bottom contacts get their own bar too, since a lone contact's metal is under the minimum area.
proc gate {device x} {
    set gates [dict get $device gates]
    set x1 [expr {min([lindex $gates 0] - 0.145, $x)}]
    set x2 [expr {max([lindex $gates end] + 0.145, $x)}]
    set top [dict get $device gate_top]
    rect metal1 $x1 [expr {$top - 0.115}] $x2 [expr {$top + 0.115}]
    if {[dict get $device both]} {
        set bottom [dict get $device gate_bottom]
        rect metal1 $x1 [expr {$bottom - 0.115}] $x2 [expr {$bottom + 0.115}]
        rect metal1 [expr {$x - 0.115}] [expr {$bottom - 0.115}] [expr {$x + 0.115}] [expr {$top + 0.115}]
    }
    return $top
}

# PLAN
# Heights of rails, rows, buses and tracks. The three stages are tiles of width TILE in a row.
set TILE 47.5
set Y_SOURCE 5.0
set VDD_RAIL {-1.5 -0.3}
set VSS_RAIL {11.0 12.5}
set ROW_N 13.3          ;# guard bottoms of the nfet row
set VBN_BUS 25.15
set BAND_BUS {25.9 26.8 27.7 28.6 29.5}   ;# lower edge of band0 ... band4
set VR_RAIL {33.6 34.4}
set VR_PAD {31.8 34.6}      ;# met2 landing of each stage's vr riser, on the rail
set ROW_P 35.1          ;# guard bottoms of the pfet row
set VDD_LOCAL {37.3 38.1}
set TRACKS {47.6 50.6 53.6}   ;# centres of ph1, osc, ph2, apart to keep the stages' coupling low
set TRACK_HALF 0.25
set ARRAY_Y 56.0
set PITCH_X 5.2
# The last two columns move right, to keep the larger units 1.34 um from the next bit's plate.
set COLUMN_X {0 5.2 10.4 15.6 20.8 26.0 31.2 36.65 42.15}
set PITCH_Y 4.3
set ROW_SPAN {-2.0 147.0}
set DRAIN_BAR {5.7 8.91}    ;# met2 over the source's drains
set RISER {1.0 4.0}         ;# vr riser's edges in a tile, under the stage's pfet

# RAILS AND BUSES
rect metal1 [lindex $ROW_SPAN 0] [lindex $VDD_RAIL 0] [lindex $ROW_SPAN 1] [lindex $VDD_RAIL 1]
rect metal1 [lindex $ROW_SPAN 0] [lindex $VSS_RAIL 0] [lindex $ROW_SPAN 1] [lindex $VSS_RAIL 1]
rect metal1 [lindex $ROW_SPAN 0] [lindex $VR_RAIL 0] [lindex $ROW_SPAN 1] [lindex $VR_RAIL 1]
rect metal2 [lindex $ROW_SPAN 0] [expr {$VBN_BUS - 0.15}] [lindex $ROW_SPAN 1] [expr {$VBN_BUS + 0.15}]
foreach low $BAND_BUS {
    rect metal2 [lindex $ROW_SPAN 0] $low [lindex $ROW_SPAN 1] [expr {$low + 0.3}]
}
foreach centre $TRACKS {
    rect metal4 [lindex $ROW_SPAN 0] [expr {$centre - $TRACK_HALF}] [lindex $ROW_SPAN 1] [expr {$centre + $TRACK_HALF}]
}

# SUPPLY SOURCE
# 19 units of the V-to-I's diode as one row of 76 fingers under the three stages.
set source [mos pfet 8 1 76 [expr {1.5 * $TILE}] $Y_SOURCE bottom]
set source_drains [bar $source 1 [expr {$Y_SOURCE + 3.75}]]
rect metal2 [expr {[lindex $source_drains 0] - 0.16}] [lindex $DRAIN_BAR 0] [expr {[lindex $source_drains end] + 0.16}] [lindex $DRAIN_BAR 1]
foreach x $source_drains {
    cuts 1 [expr {$x - 0.16}] [expr {[lindex $DRAIN_BAR 0] + 0.2}] [expr {$x + 0.16}] [lindex $DRAIN_BAR 1]
}
set source_sources [bar $source 0 [expr {$Y_SOURCE - 3.75}]]
ties $source $source_sources [expr {$Y_SOURCE - 3.75}] [guard_bottom $source]
rect metal1 [left $source] [lindex $VDD_RAIL 1] [right $source] [expr {[guard_bottom $source] + 0.1}]
set vbp_x [expr {[left $source] - 0.6}]
gate $source $vbp_x
set vbp_y [dict get $source gate_top]

# STAGES
# Stage k takes its input from track IN and drives track OUT. Each tile is drawn by the same code.
set stage_nets {{1 0} {0 2} {2 1}}   ;# {in out} as indices into TRACKS
# The lower bits' units are larger, because the wiring and switch on a bottom plate take a larger
# share of a small bit when it is off.
set unit_side {4 2.05 3 2.07 2 2.14 1 2.30 0 2.55}
set unit_cells {}
foreach {bit side} $unit_side { dict set unit_cells $bit [generate sky130_fd_pr__cap_mim_m3_1 w $side l $side] }
set groups {4 {0 1 2 3} 3 {4 5} 2 {6} 1 {7} 0 {8}}   ;# bit, columns
set group_rows {4 4 3 4 2 4 1 2 0 1}                 ;# bit, rows used from the bottom

for {set stage 0} {$stage < 3} {incr stage} {
    set x0 [expr {$stage * $TILE}]
    lassign [lindex $stage_nets $stage] in_track out_track
    set in_y [lindex $TRACKS $in_track]
    set out_y [lindex $TRACKS $out_track]
    set track_high [expr {[lindex $TRACKS end] + $TRACK_HALF - 0.25}]

    # inverter: xns (starve), xn, xp
    set starve [mos nfet 8 0.3 6 [expr {$x0 + 2.9}] [expr {$ROW_N + 4.785}] bottom]
    set lower [mos nfet 9 0.15 2 [expr {$x0 + 9.35}] [expr {$ROW_N + 5.285}] bottom]
    set upper [mos pfet 9 0.15 4 [expr {$x0 + 3.5}] [expr {$ROW_P + 5.33}] bottom]
    if {$stage == 0} { set first_upper $upper }

    set riser_vbn [expr {$x0 + 5.8}]
    set riser_in [expr {$x0 + 6.6}]
    set riser_out [expr {$x0 + 11.7}]
    set low_bar [expr {$ROW_N + 1.035}]
    set node_bar [expr {$ROW_N + 8.535}]

    # starve: sources to vss, drains to sn, gate to vbn
    foreach device [list $starve $lower] {
        rect metal1 [expr {[left $device] + 0.03}] [lindex $VSS_RAIL 1] [expr {[right $device] - 0.03}] [expr {[guard_bottom $device] + 0.1}]
    }
    ties $starve [bar $starve 0 $low_bar] $low_bar [guard_bottom $starve]
    bar $starve 1 $node_bar
    set y [gate $starve $riser_vbn]
    stack $riser_vbn $y 1 3
    rect metal3 [expr {$riser_vbn - 0.15}] $y [expr {$riser_vbn + 0.15}] $VBN_BUS
    via 2 $riser_vbn $VBN_BUS

    # lower nfet: sources on sn, drains to the output riser, gate to the input riser
    bar $lower 0 $node_bar [stripe $starve 1]
    bar $lower 1 $low_bar "" $riser_out
    via 2 $riser_out $low_bar
    set y [gate $lower $riser_in]
    stack $riser_in $y 1 3
    set lower_gate_y $y

    # upper pfet: sources and body on vr, drains to the output riser, gate to the input riser
    set p_low [expr {$ROW_P + 1.08}]
    set p_high [expr {$ROW_P + 9.58}]
    set upper_sources [bar $upper 0 $p_low]
    ties $upper $upper_sources $p_low [guard_bottom $upper]
    rect metal1 [expr {[left $upper] + 0.03}] [lindex $VR_RAIL 1] [expr {[right $upper] - 0.03}] [expr {[guard_bottom $upper] + 0.1}]

    # vr riser from the source's drain bar to a met2 plate over the pfet's lower end
    # The plate, not a met2 strip on each source, carries the current up to the cuts, since a strip as
    # narrow as the stripe would take a whole stripe's current at 0.8 mA/um.
    set riser_left [expr {$x0 + [lindex $RISER 0]}]
    set riser_right [expr {$x0 + [lindex $RISER 1]}]
    set plate_left [expr {[lindex $upper_sources 0] - 0.16}]
    set plate_right [expr {[lindex $upper_sources end] + 0.16}]
    set plate_top [expr {$p_low + 3.22}]
    if {$stage > 0} { cuts 1 $riser_left [lindex $VR_PAD 0] $plate_right [lindex $VR_RAIL 1] }
    rect metal2 $plate_left [lindex $VR_RAIL 1] $plate_right $plate_top
    foreach x $upper_sources {
        cuts 1 [expr {$x - 0.16}] [expr {$p_low - 0.16}] [expr {$x + 0.16}] $plate_top
    }
    rect metal3 $riser_left [lindex $DRAIN_BAR 0] $riser_right [lindex $VR_PAD 1]
    cuts 2 $riser_left [lindex $VR_PAD 0] $riser_right [lindex $VR_PAD 1]
    if {$stage > 0} { cuts 2 $riser_left [lindex $DRAIN_BAR 0] $riser_right [lindex $DRAIN_BAR 1] }
    bar $upper 1 $p_high "" $riser_out
    via 2 $riser_out $p_high
    set strap [expr {[right $upper] + 0.45}]
    set y [gate $upper $strap]
    rect metal1 $strap [expr {$y - 0.115}] $riser_in [expr {$y + 0.115}]
    stack $riser_in $y 1 3

    # output and input risers run over all three tracks and take a via at their own
    rect metal3 [expr {$riser_out - 0.15}] $low_bar [expr {$riser_out + 0.15}] $track_high
    via 3 $riser_out $out_y
    rect metal3 [expr {$riser_in - 0.15}] $lower_gate_y [expr {$riser_in + 0.15}] $track_high
    via 3 $riser_in $in_y

    # band switches and holds: bit, switch centre, fingers of 1.5 um, riser x of the bottom plate
    set bits {4 17.5 16 18.5  3 25.4 8 25.4  2 31.5 4 31.5  1 37.6 2 37.6  0 43.7 1 43.7}
    foreach {bit centre fingers bank} $bits {
        set bank [expr {$x0 + $bank}]
        set switch [mos nfet 1.5 0.15 $fingers [expr {$x0 + $centre}] [expr {$ROW_N + 1.535}] bottom]
        set hold [mos pfet 0.42 4 1 [expr {$bank - 2.145}] [expr {$ROW_P + 0.865}] top 0]
        set band_y [expr {[lindex $BAND_BUS $bit] + 0.15}]

        # switch: sources to vss, drains to the bank riser, gate up to its band bus
        set sw_low [expr {[dict get $switch y] - 0.5}]
        set sw_high [expr {[dict get $switch y] + 0.5}]
        if {$fingers == 1} {
            via 1 [stripe $switch 0] $sw_low
            ties $switch [list [stripe $switch 0]] $sw_low [guard_bottom $switch]
            via 1 [stripe $switch 1] $sw_high
            rect metal2 [expr {[stripe $switch 1] - 0.16}] [expr {$sw_high - 0.16}] [expr {$bank + 0.16}] [expr {$sw_high + 0.16}]
        } else {
            ties $switch [bar $switch 0 $sw_low] $sw_low [guard_bottom $switch]
            bar $switch 1 $sw_high $bank $bank
        }
        rect metal1 [expr {[left $switch] + 0.03}] [lindex $VSS_RAIL 1] [expr {[right $switch] - 0.03}] [expr {[guard_bottom $switch] + 0.1}]
        via 2 $bank $sw_high
        set strap [expr {[right $switch] + 0.45}]
        set y [gate $switch $strap]
        stack $strap $y 1 3
        rect metal3 [expr {$strap - 0.15}] $y [expr {$strap + 0.15}] $band_y
        via 2 $strap $band_y

        # hold: one stripe on the bank riser, the other down to vr, gate down to its band bus
        set hold_y [dict get $hold centre]
        stack [stripe $hold 1] $hold_y 1 3
        rect metal1 [expr {[stripe $hold 0] - 0.115}] [lindex $VR_RAIL 1] [expr {[stripe $hold 0] + 0.115}] $hold_y
        set gate_x [dict get $hold x]
        set gate_y [dict get $hold gate_top]
        stack $gate_x $gate_y 1 3
        rect metal3 [expr {$gate_x - 0.15}] $band_y [expr {$gate_x + 0.15}] $gate_y
        via 2 $gate_x $band_y
        rect metal1 [expr {[left $hold] + 0.03}] [expr {[guard_top $hold] - 0.1}] [expr {[right $hold] - 0.03}] [lindex $VDD_LOCAL 0]

        # bank riser from the switch through the hold to the bottom plates
        rect metal3 [expr {$bank - 0.15}] $sw_high [expr {$bank + 0.15}] [expr {$ARRAY_Y + 0.5}]
    }

    # holds share one nwell on vdd, and a local vdd rail joins their guard rings
    rect nwell [expr {$x0 + 18.5 - 4.86 - 0.3}] [expr {$ROW_P + 0.865 - 1.13}] [expr {$x0 + 43.7 + 0.6}] [expr {$ROW_P + 0.865 + 1.13}]
    rect metal1 [expr {$x0 + 13.4}] [lindex $VDD_LOCAL 0] [expr {$x0 + 47.3}] [lindex $VDD_LOCAL 1]

    # BANK
    # Units sit on a 5.2 x 4.3 um grid (COLUMN_X), each bit's on its own side length. A bit's bottom plates are
    # joined in metal3 and its riser lands on the lowest row. Every top plate goes up through via4,
    # just above the cap, to a metal5 column strip.
    foreach {bit columns} $groups {
        set rows [dict get $group_rows $bit]
        set side [dict get $unit_side $bit]
        set cell [dict get $unit_cells $bit]
        set plate [expr {$side / 2.0 + 0.2}]        ;# half height of the bottom plate
        foreach column $columns {
            set sx [expr {$x0 + [lindex $COLUMN_X $column]}]
            set ox [expr {$sx + 1.955}]
            for {set row 0} {$row < $rows} {incr row} {
                set sy [expr {$ARRAY_Y + $row * $PITCH_Y}]
                set oy [expr {$sy + $plate}]
                box values $ox $oy $ox $oy
                getcell $cell child 0 0
                set via_y [expr {$oy + $side / 2.0 + 0.835}]
                rect metal4 [expr {$ox - 1.56}] $oy [expr {$ox + 0.1}] [expr {$via_y + 0.64}]
                via 4 [expr {$ox - 0.73}] $via_y
                if {$row > 0} {
                    rect metal3 [expr {$sx + 0.3}] [expr {$sy - $PITCH_Y + 2 * $plate - 0.05}] [expr {$sx + 3.6}] [expr {$sy + 0.1}]
                }
                if {$column != [lindex $columns end]} {
                    rect metal3 [expr {$ox + $plate + 0.63}] $sy [expr {$ox + $PITCH_X - $plate - 0.63}] [expr {$sy + 2 * $plate}]
                }
            }
        }
    }
    set array_top [expr {$ARRAY_Y + 3 * $PITCH_Y + 4.0}]
    for {set column 0} {$column < 9} {incr column} {
        set strip [expr {$x0 + [lindex $COLUMN_X $column] + 1.955 - 0.73}]
        set bottom [expr {$column == 0 ? [lindex $TRACKS 0] - $TRACK_HALF : $ARRAY_Y + 0.5}]
        rect metal5 [expr {$strip - 0.8}] $bottom [expr {$strip + 0.8}] [expr {$array_top + 1.6}]
    }
    rect metal5 [expr {$x0 + 0.425}] $array_top [expr {$x0 + [lindex $COLUMN_X end] + 2.025}] [expr {$array_top + 1.6}]
    via 4 [expr {$x0 + 1.225}] $out_y

    # vdd riser in the tile's right margin, from the source's sources to the local rail
    set vdd_x [expr {$x0 + 47.0}]
    if {$stage < 2} {
        via 2 $vdd_x [expr {$Y_SOURCE - 3.75}]
        set vdd_from [expr {$Y_SOURCE - 3.75}]
    } else {
        stack $vdd_x -0.9 1 3
        set vdd_from -0.9
    }
    rect metal3 [expr {$vdd_x - 0.15}] $vdd_from [expr {$vdd_x + 0.15}] [expr {[lindex $VDD_LOCAL 0] + 0.4}]
    stack $vdd_x [expr {[lindex $VDD_LOCAL 0] + 0.4}] 1 3
}

# BUFFER LOAD COPIES
# ph1 and ph2 end in a copy of the buffer's input load, as osc ends in the buffer. The copies sit
# past the last stage, below and above the tracks, and share one vss riser.
set dummy_cell [generate sky130_fd_pr__cap_mim_m3_1 w 1.4 l 1.4]
set dummy_x 145.0
set dummy_vss [expr {$dummy_x + 1.3}]
foreach {track oy} [list 0 [expr {[lindex $TRACKS 0] - $TRACK_HALF - 2.4}] 2 [expr {[lindex $TRACKS 2] + $TRACK_HALF + 2.4}]] {
    box values $dummy_x $oy $dummy_x $oy
    getcell $dummy_cell child 0 0
    set pad_x [expr {$dummy_x - 0.73}]
    rect metal4 [expr {$pad_x - 0.5}] $oy [expr {$pad_x + 0.5}] [lindex $TRACKS $track]
}
set dummy_top [expr {[lindex $TRACKS 2] + $TRACK_HALF + 2.4}]
rect metal3 [expr {$dummy_vss - 0.15}] [expr {[lindex $VSS_RAIL 0] + 0.75}] [expr {$dummy_vss + 0.15}] $dummy_top
stack $dummy_vss [expr {[lindex $VSS_RAIL 0] + 0.75}] 1 3

# VR STRAP AND SOURCE PATH
# The ring draws about 1.7 mA through vr at the top of band 31 at ff (1.9 mA for the whole core), and
# the V-to-I's tuning current (up to about 0.5 mA) will enter at this strap. The strap, the drain bar,
# the risers and every cut array up to the pfets' sources carry at most half of our density estimate
# at 1.9 mA: 0.65 mA/um on met1 and met2, 1.5 mA/um on met3, 0.07 mA a via1 cut and 0.11 mA a via2
# cut. The estimate is about a quarter of the Tj = 90 C averages in the kit's technology LEF (2.8 and
# 6.8 mA/um, 0.29 and 0.48 mA a cut), to allow for 105 C. Each stage takes its share up its own 3 um
# met3 riser, so the 0.8 um met1 rail carries only the difference between stages. Stage 0's riser
# reaches the drain bar through a met3 extension.
rect metal3 [lindex $RISER 0] [lindex $DRAIN_BAR 0] 30.0 [lindex $DRAIN_BAR 1]
cuts 2 [expr {[lindex $source_drains 0] + 0.2}] [lindex $DRAIN_BAR 0] 30.0 [lindex $DRAIN_BAR 1]
cuts 1 [lindex $ROW_SPAN 0] [lindex $VR_PAD 0] [expr {[lindex [dict get $first_upper stripes] end] + 0.16}] [lindex $VR_RAIL 1]
rect metal2 [lindex $ROW_SPAN 0] [lindex $VR_RAIL 1] [lindex $RISER 1] [lindex $VR_PAD 1]

# PORTS
proc pin {name layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}
set x_port [expr {[lindex $ROW_SPAN 0] + 0.2}]
pin vdd metal1 $x_port [lindex $VDD_RAIL 0] [expr {$x_port + 1}] [lindex $VDD_RAIL 1]
pin vss metal1 $x_port [lindex $VSS_RAIL 0] [expr {$x_port + 1}] [lindex $VSS_RAIL 1]
pin vbn metal2 $x_port [expr {$VBN_BUS - 0.15}] [expr {$x_port + 1}] [expr {$VBN_BUS + 0.15}]
pin vbp metal1 [expr {$vbp_x - 0.1}] [expr {$vbp_y - 0.115}] [expr {$vbp_x + 0.1}] [expr {$vbp_y + 0.115}]
pin vr metal2 $x_port [lindex $VR_PAD 0] [expr {$x_port + 1}] [lindex $VR_PAD 1]
foreach bit {4 3 2 1 0} {
    set low [lindex $BAND_BUS $bit]
    pin band$bit metal2 $x_port $low [expr {$x_port + 1}] [expr {$low + 0.3}]
}
pin osc metal4 $x_port [expr {[lindex $TRACKS 1] - $TRACK_HALF}] [expr {$x_port + 1}] [expr {[lindex $TRACKS 1] + $TRACK_HALF}]

# WRITE
select top cell
writeall force
gds write vco_ring.gds
quit -noprompt
