# =============================================================================
# vco_core.tcl : oscillator core drawn from kit device generators
# =============================================================================
#
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/vco_core.tcl

set out build/layout/vco_core.gds

# =============================================================================
# Drawing helpers
# =============================================================================

proc snap5 {value} { return [expr {round($value * 200.0) / 200.0}] }

proc rect {layer x1 y1 x2 y2} {
    set left   [snap5 [expr {min($x1, $x2)}]]
    set right  [snap5 [expr {max($x1, $x2)}]]
    set bottom [snap5 [expr {min($y1, $y2)}]]
    set top    [snap5 [expr {max($y1, $y2)}]]
    box values ${left}um ${bottom}um ${right}um ${top}um
    paint $layer
}

# One cut each, metal grown for the one-direction enclosure rules
proc via1 {x y} {
    rect m1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect m2 [expr {$x - 0.185}] [expr {$y - 0.185}] [expr {$x + 0.185}] [expr {$y + 0.185}]
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3 {x y} {
    rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect m4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# m2 up to a tank trunk
proc trunk_drop {x y} {
    via2 $x $y
    via3 $x $y
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# =============================================================================
# Device generators
# =============================================================================

# Place a kit generator cell with its centre at (x, y); flip mirrors it in x.
# The returned dict holds the finger geometry that the wiring below uses.
proc device {kind w l nf m x y {flip 0} {options {}}} {
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__$kind \
                  w $w l $l nf $nf m $m guard 1 {*}$options]
    box values 0 0 0 0
    set orient [expr {$flip ? "h" : "0"}]
    getcell $cell $orient child 0 0 parent [snap5 $x]um [snap5 $y]um

    set pmos [string match pfet* $kind]
    set interleaved [expr {$nf > 1 && $l < 0.26}]
    if {$nf > 1 && $l < 0.185} {
        set pitch 0.48
    } else {
        set pitch [expr {$l + 0.29}]
    }
    if {$pmos} {
        set dy [expr {$w + 1.18}]
        set gate [expr {$w / 2.0 + 0.32}]
        set ring [expr {($m - 1) * $dy / 2.0 + $w / 2.0 + 0.83}]
    } elseif {[string match *nvt $kind]} {
        # wider diffusion to tap space of the 3.3 V device
        set dy [expr {$w + 1.09}]
        set gate [expr {$w / 2.0 + 0.275}]
        set ring [expr {($m - 1) * $dy / 2.0 + $w / 2.0 + 0.965}]
    } else {
        set dy [expr {$w + 1.09}]
        set gate [expr {$w / 2.0 + 0.275}]
        set ring [expr {($m - 1) * $dy / 2.0 + $w / 2.0 + 0.785}]
    }
    return [dict create x $x y $y w $w l $l nf $nf m $m sign [expr {$flip ? -1 : 1}] \
                pitch $pitch dy $dy gate $gate ring $ring interleaved $interleaved \
                pad [expr {max($l / 2.0 - 0.02, 0.145)}] \
                ringx [expr {$nf * $pitch / 2.0 + 0.57}]]
}

proc strip_x {dev k} {
    dict with dev {}
    return [expr {$x + $sign * ($k - $nf / 2.0) * $pitch}]
}

proc row_y {dev j} {
    dict with dev {}
    return [expr {$y + ($j - ($m - 1) / 2.0) * $dy}]
}

# Bottom gate pad row of row j, or j = m for the top row's upper pads
proc gate_y {dev j} {
    dict with dev {}
    if {$j < $m} {
        return [expr {[row_y $dev $j] - $gate}]
    }
    return [expr {[row_y $dev [expr {$m - 1}]] + $gate}]
}

# Strip k of row j, via at offset from the row centre
proc strip_via {dev k j offset} {
    via1 [strip_x $dev $k] [expr {[row_y $dev $j] + $offset}]
}

# m2 bar over every other strip of every row, from strip k0, out to target
proc sd_bar {dev k0 offset height target} {
    dict with dev {}
    set xa [expr {min([strip_x $dev 0], [strip_x $dev $nf], $target)}]
    set xb [expr {max([strip_x $dev 0], [strip_x $dev $nf], $target)}]
    for {set j 0} {$j < $m} {incr j} {
        set yc [expr {[row_y $dev $j] + $offset}]
        for {set k $k0} {$k <= $nf} {incr k 2} {
            strip_via $dev $k $j $offset
        }
        rect m2 $xa [expr {$yc - $height / 2.0}] $xb [expr {$yc + $height / 2.0}]
    }
}

# m1 over every gate pad row; fingers with one contact also get an outer tie
proc gate_bars {dev {side 1}} {
    dict with dev {}
    set first [expr {$x - ($nf / 2.0 - 0.5) * $pitch - $pad}]
    set last  [expr {$x + ($nf / 2.0 - 0.5) * $pitch + $pad}]
    set tie   [expr {$x + $side * ($nf / 2.0 * $pitch + 0.3)}]
    if {$interleaved} {
        set first [expr {min($first, $tie - 0.23)}]
        set last  [expr {max($last, $tie + 0.23)}]
    }
    for {set j 0} {$j <= $m} {incr j} {
        set yc [gate_y $dev $j]
        if {$j > 0 && $j < $m} {
            # pads of two rows meet
            rect m1 $first [expr {$yc - $dy + 2 * $gate - 0.115}] $last [expr {$yc + 0.115}]
        } else {
            rect m1 $first [expr {$yc - 0.115}] $last [expr {$yc + 0.115}]
        }
    }
    if {$interleaved} {
        rect m1 $tie [expr {[gate_y $dev 0] - 0.115}] [expr {$tie + $side * 0.23}] \
            [expr {[gate_y $dev $m] + 0.115}]
    }
}

# Via on a gate pad row, pushed away from the diffusion
proc gate_via {dev j xv} {
    dict with dev {}
    set yc [gate_y $dev $j]
    set out [expr {$j == 0 ? -1 : 1}]
    set yv [expr {$yc + $out * 0.045}]
    via1 $xv $yv
    return $yv
}

proc ring_y {dev side} {
    dict with dev {}
    return [expr {$y + $side * $ring}]
}

# =============================================================================
# Floorplan
# =============================================================================

# The tank axis is x = 0, with tp on the left and tn on the right
cellname create vco_core
load vco_core
tech unlock *

set column 7.5
set trunk  3.0
set tpx    [expr {-$column - $trunk / 2.0}]
set tnx    [expr {$column + $trunk / 2.0}]
set inner  11.0

# Centre lanes (m3)
set lane(band3)  -2.7
set lane(band2)  -1.8
set lane(vss)    -0.9
set lane(vctrl)   0.0
set lane(bandb)   0.0
set lane(ib)      0.9
set lane(vdd)     0.9
set lane(band1)   1.8
set lane(band0)   2.7
set lane(tail_gate) -3.6
set lane(vtrack)     3.6
set collector     6.2

set rail_bottom 0.3
set rail_top    2.03

# =============================================================================
# Tail
# =============================================================================

# three rows of 28 a side, no wider than the pair and varactor columns
set tail_fingers 28
set tail_rows    3
set tail_half    [expr {$tail_fingers * 0.79 / 2.0 + 0.78}]
set tail_y [expr {4.655 + ($tail_rows - 1) * 5.09 / 2.0}]
set tail_x [expr {3.0 + $tail_half}]
foreach side {-1 1} {
    set tail($side) [device nfet_01v8 4 0.5 $tail_fingers $tail_rows [expr {$side * $tail_x}] $tail_y 0 {viagb 100 viagt 100}]
}

foreach side {-1 1} {
    set dev $tail($side)
    gate_bars $dev

    # drains out to the tail collector
    set xc [expr {$side * ($tail_x + $tail_half + 0.6)}]
    sd_bar $dev 0 1.0 0.4 $xc
    for {set j 0} {$j < $tail_rows} {incr j} {
        via2 $xc [expr {[row_y $dev $j] + 1.0}]
    }
    set collector_x($side) $xc

    # sources in, then down to the rail
    set xs [expr {$side * 2.5}]
    sd_bar $dev 1 -1.0 0.4 $xs
    rect m2 [expr {$xs - 0.2}] $rail_bottom [expr {$xs + 0.2}] [expr {[row_y $dev [expr {$tail_rows - 1}]] - 0.8}]

    # ring to the rail
    for {set k 1} {$k < $tail_fingers} {incr k 6} {
        via1 [strip_x $dev $k] [ring_y $dev -1]
    }
}

# Gate line joining the tail halves
set gate_line [expr {[gate_y $tail(1) $tail_rows] + 0.045}]
set gate_end  [expr {$tail_x - $tail_half + 1.42}]
foreach side {-1 1} {
    gate_via $tail($side) $tail_rows [expr {$side * $gate_end}]
}
rect m2 [expr {-$gate_end}] [expr {$gate_line - 0.16}] $gate_end [expr {$gate_line + 0.16}]

# Ground rail
# wide enough for the filter capacitor's drop at x = -30
set half_width [expr {max($tail_x + $tail_half + 1.2, 31.04)}]
rect m2 -$half_width $rail_bottom $half_width $rail_top

# =============================================================================
# Cross-coupled nfet pair
# =============================================================================

# Rings of stacked devices stand 0.6 um apart, their m1 sides bridged
set ring_gap 0.6
set pair_y [expr {[ring_y $tail(1) 1] + $ring_gap + 1.785}]
set pair_x [expr {$inner + 4.62}]
foreach side {-1 1} {
    set pair($side) [device nfet_01v8_lvt 2 0.15 16 1 [expr {$side * $pair_x}] $pair_y 0 {viagb 100 viagt 100}]
    set dev $pair($side)
    set trunk_x [expr {$side < 0 ? $tpx : $tnx}]
    set cross_x [expr {$side < 0 ? $tnx : $tpx}]
    gate_bars $dev $side

    # drains to the own trunk
    sd_bar $dev 0 0.5 0.4 $trunk_x
    trunk_drop $trunk_x [expr {$pair_y + 0.5}]

    # sources out to the tail collector
    sd_bar $dev 1 -0.5 0.4 $collector_x($side)
    via2 $collector_x($side) [expr {$pair_y - 0.5}]
    rect m3 [expr {$collector_x($side) - 0.3}] [expr {[row_y $tail($side) 0] + 1.0}] \
        [expr {$collector_x($side) + 0.3}] [expr {$pair_y - 0.5}]

    # gate to the far trunk, left pair over the top, right pair under the bottom
    set row [expr {$side < 0 ? 1 : 0}]
    set gy [gate_via $dev $row [strip_x $dev 8]]
    rect m2 [strip_x $dev 8] [expr {$gy - 0.16}] $cross_x [expr {$gy + 0.16}]
    trunk_drop $cross_x $gy
}
set trunk_bottom [expr {$pair_y - 2.0}]

# Tail halves joined over the top in m4, below the trunks
set tail_join [expr {[row_y $tail(1) [expr {$tail_rows - 1}]] + 1.0}]
foreach side {-1 1} {
    via3 $collector_x($side) $tail_join
}
rect m4 $collector_x(-1) [expr {$tail_join - 0.3}] $collector_x(1) [expr {$tail_join + 0.3}]

# =============================================================================
# Varactors
# =============================================================================

set var_y [expr {$pair_y + 1.785 + $ring_gap + 3.33}]
set var_x [expr {$inner + 10.655}]
foreach side {-1 1} {
    set var($side) [device nfet_01v8_lvt 2 0.5 25 2 [expr {$side * $var_x}] $var_y 0 {viagb 100}]
    set dev $var($side)
    set trunk_x [expr {$side < 0 ? $tpx : $tnx}]
    gate_bars $dev

    # every strip on vctrl, joined across the axis
    for {set j 0} {$j < 2} {incr j} {
        for {set k 0} {$k <= 25} {incr k} {
            strip_via $dev $k $j 0
        }
        set yc [row_y $dev $j]
        rect m2 [strip_x $dev [expr {$side < 0 ? 0 : 25}]] [expr {$yc - 0.3}] 0 [expr {$yc + 0.3}]
    }

    # gate to the own trunk from between the rows
    set gx [strip_x $dev [expr {$side < 0 ? 24 : 1}]]
    via1 $gx $var_y
    rect m2 $gx [expr {$var_y - 0.16}] $trunk_x [expr {$var_y + 0.16}]
    trunk_drop $trunk_x $var_y
}
foreach j {0 1} {
    via2 $lane(vctrl) [row_y $var(1) $j]
}

# =============================================================================
# Tracking varactors
# =============================================================================

set trk_y [expr {$var_y + 3.33 + $ring_gap + 3.33}]
foreach side {-1 1} {
    set trk($side) [device nfet_01v8_lvt 2 0.5 25 2 [expr {$side * $var_x}] $trk_y 0 {viagb 100}]
    set dev $trk($side)
    set trunk_x [expr {$side < 0 ? $tpx : $tnx}]
    gate_bars $dev

    # every strip on vtrack, joined across the axis
    for {set j 0} {$j < 2} {incr j} {
        for {set k 0} {$k <= 25} {incr k} {
            strip_via $dev $k $j 0
        }
        set yc [row_y $dev $j]
        rect m2 [strip_x $dev [expr {$side < 0 ? 0 : 25}]] [expr {$yc - 0.3}] 0 [expr {$yc + 0.3}]
    }

    # gate to the own trunk from each pad row between the rows
    set gx [strip_x $dev [expr {$side < 0 ? 24 : 1}]]
    for {set j 1} {$j < 2} {incr j} {
        set gy [expr {([row_y $dev [expr {$j - 1}]] + [row_y $dev $j]) / 2.0}]
        via1 $gx $gy
        rect m2 $gx [expr {$gy - 0.16}] $trunk_x [expr {$gy + 0.16}]
        trunk_drop $trunk_x $gy
    }
}
foreach j {0 1} {
    via2 $lane(vtrack) [row_y $trk(1) $j]
}

# =============================================================================
# Native tracking varactors
# =============================================================================

# The 3.3 V device brings its own thick oxide and native marks, so its ring
# stands 1.5 um clear of the lvt ring to keep the LV taps out of them.
set nat_w    6.0
set nat_rows 5
set nat_gap  1.5
set nat_x    [expr {$inner + 12.5}]
set nat_ring [expr {($nat_rows - 1) * ($nat_w + 1.09) / 2.0 + $nat_w / 2.0 + 0.965}]
set nat_y    [expr {[ring_y $trk(1) 1] + $nat_gap + $nat_ring}]
foreach side {-1 1} {
    set nat($side) [device nfet_03v3_nvt $nat_w 0.6 25 $nat_rows [expr {$side * $nat_x}] $nat_y 0 {viagb 100}]
    set dev $nat($side)
    set trunk_x [expr {$side < 0 ? $tpx : $tnx}]
    gate_bars $dev

    # every strip on vtrack, joined across the axis
    for {set j 0} {$j < $nat_rows} {incr j} {
        for {set k 0} {$k <= 25} {incr k} {
            strip_via $dev $k $j 0
        }
        set yc [row_y $dev $j]
        rect m2 [strip_x $dev [expr {$side < 0 ? 0 : 25}]] [expr {$yc - 0.3}] 0 [expr {$yc + 0.3}]
    }

    # gate to the own trunk from each pad row between the rows
    set gx [strip_x $dev [expr {$side < 0 ? 24 : 1}]]
    for {set j 1} {$j < $nat_rows} {incr j} {
        set gy [expr {([row_y $dev [expr {$j - 1}]] + [row_y $dev $j]) / 2.0}]
        via1 $gx $gy
        rect m2 $gx [expr {$gy - 0.16}] $trunk_x [expr {$gy + 0.16}]
        trunk_drop $trunk_x $gy
    }
}
for {set j 0} {$j < $nat_rows} {incr j} {
    via2 $lane(vtrack) [row_y $nat(1) $j]
}

# =============================================================================
# Switched bank
# =============================================================================

foreach side {-1 1} {
    set x0 [expr {$side * ($inner + 0.3)}]
    set x1 [expr {$side * ($inner + 2 * 4.62 - 0.3)}]
    rect m1 $x0 [expr {[ring_y $tail($side) 1] - 0.115}] $x1 [expr {[ring_y $pair($side) -1] + 0.115}]
    rect m1 $x0 [expr {[ring_y $pair($side) 1] - 0.115}] $x1 [expr {[ring_y $var($side) -1] + 0.115}]
    rect m1 $x0 [expr {[ring_y $var($side) 1] - 0.115}] $x1 [expr {[ring_y $trk($side) -1] + 0.115}]
    rect m1 $x0 [expr {[ring_y $trk($side) 1] - 0.115}] $x1 [expr {[ring_y $nat($side) -1] + 0.115}]
}

set bank_bottom [expr {[ring_y $nat(1) 1] + 0.21 + 1.2}]
set block_y $bank_bottom
set switch_fingers {0 10 1 20 2 20 3 20}
set switch_rows    {0 1 1 1 2 2 3 4}

proc bank_cap {name w l side cx cy} {
    # left caps are mirrored so the bottom plate contact faces outwards
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $w l $l]
    box values 0 0 0 0
    getcell $cell [expr {$side < 0 ? "h" : "0"}] child 0 0 parent [snap5 $cx]um [snap5 $cy]um
}

foreach bit {0 1 2 3} {
    set nf [dict get $switch_fingers $bit]
    set m  [dict get $switch_rows $bit]
    set yb $block_y

    # Hold and inverter rows
    set track_c [expr {$yb + 0.2}]
    set yn [expr {$yb + 0.4 + 0.3 + 1.415}]
    set track_b [expr {$yn + 1.75}]
    set jog_y [expr {$yn + 2.35}]
    set yp [expr {$yn + 4.535}]
    set track_a [expr {$yp + 2.2}]

    set invn [device nfet_01v8 0.84 0.15 1 1 0 $yn 0 {viagb 100}]
    set invp [device pfet_01v8 1.68 0.15 1 1 0 $yp 0 {viagt 100}]
    foreach side {-1 1} {
        set flip [expr {$side > 0}]
        set down($side) [device nfet_01v8 0.42 1 1 1 [expr {$side * 3.3}] $yn $flip {viagb 100}]
        set up($side)   [device pfet_01v8 0.42 1 1 1 [expr {$side * 3.3}] $yp $flip {viagt 100}]
    }
    rect nwell -4.78 [expr {$yp - 1.935}] 4.78 [expr {$yp + 1.935}]

    # supply tracks
    rect m2 -3.0 [expr {$track_c - 0.2}] 3.0 [expr {$track_c + 0.2}]
    rect m2 -3.0 [expr {$track_a - 0.2}] 3.0 [expr {$track_a + 0.2}]
    rect m2 -3.46 [expr {$track_b - 0.15}] 3.46 [expr {$track_b + 0.15}]
    via2 $lane(vss) $track_c
    via2 $lane(vdd) $track_a
    via2 $lane(bandb) $track_b

    # inverter
    foreach {dev supply_y} [list $invn $track_c $invp $track_a] {
        set xs [strip_x $dev 1]
        set xd [strip_x $dev 0]
        set row [row_y $dev 0]
        set half [expr {[dict get $dev w] / 2.0}]
        set below [expr {$supply_y < $row ? -1 : 1}]
        via1 $xs [expr {$row + $below * ($half - 0.16)}]
        via1 $xd [expr {$row - $below * ($half - 0.16)}]
        via1 $xs [ring_y $dev $below]
        rect m2 [expr {$xs - 0.16}] [expr {$row + $below * ($half - 0.16)}] [expr {$xs + 0.16}] $supply_y
        rect m2 [expr {$xd - 0.16}] [expr {$row - $below * ($half - 0.16)}] [expr {$xd + 0.16}] $track_b
    }
    set in_pad [expr {$yn + [dict get $invn gate]}]
    set ip_pad [expr {$yp - [dict get $invp gate]}]

    # unused pads grown to the minimum m1 area
    rect m1 -0.145 [expr {$yn - [dict get $invn gate] + 0.115}] 0.145 [expr {$yn - [dict get $invn gate] - 0.205}]
    rect m1 -0.145 [expr {$yp + [dict get $invp gate] - 0.115}] 0.145 [expr {$yp + [dict get $invp gate] + 0.205}]
    rect m1 -0.115 [expr {$in_pad - 0.115}] 0.115 [expr {$ip_pad + 0.115}]
    set band_x $lane(band$bit)
    rect m1 [expr {min(0, $band_x)}] [expr {$jog_y - 0.115}] [expr {max(0, $band_x)}] [expr {$jog_y + 0.115}]
    via1 $band_x $jog_y
    via2 $band_x $jog_y

    # holds
    foreach side {-1 1} {
        foreach {dev supply_y pad_side} [list $down($side) $track_c 1 $up($side) $track_a -1] {
            set xs [strip_x $dev 1]
            set xd [strip_x $dev 0]
            set row [row_y $dev 0]
            via1 $xs $row
            via1 $xs [ring_y $dev [expr {-$pad_side}]]
            rect m2 [expr {$xs - 0.16}] $row [expr {$xs + 0.16}] $supply_y
            via1 $xd $row
            rect m2 [expr {$side * $collector}] [expr {$row - 0.16}] $xd [expr {$row + 0.16}]
            via2 [expr {$side * $collector}] $row
            set gx [dict get $dev x]
            set gy [expr {$row + $pad_side * ([dict get $dev gate] + 0.045)}]
            via1 $gx $gy
            rect m2 [expr {$gx - 0.16}] $gy [expr {$gx + 0.16}] $track_b
        }
    }

    # Switch
    set ys [expr {$track_a + 0.2 + 0.3 + ($m - 1) * 3.09 / 2.0 + 1.995}]
    set sw [device nfet_01v8 2 0.15 $nf $m 0 $ys 0 {viagb 100}]
    gate_bars $sw
    sd_bar $sw 0 0.5 0.4 [expr {-$collector}]
    sd_bar $sw 1 -0.5 0.4 $collector
    for {set j 0} {$j < $m} {incr j} {
        via2 [expr {-$collector}] [expr {[row_y $sw $j] + 0.5}]
        via2 $collector [expr {[row_y $sw $j] - 0.5}]
    }
    set gy [gate_via $sw 0 $lane(bandb)]
    via2 $lane(bandb) $gy
    rect m3 [expr {$lane(bandb) - 0.2}] $track_b [expr {$lane(bandb) + 0.2}] $gy
    via1 $lane(vss) [ring_y $sw -1]
    via2 $lane(vss) [ring_y $sw -1]
    set switch_ring($bit) [ring_y $sw -1]

    set block_top [expr {$ys + ($m - 1) * 3.09 / 2.0 + 1.995}]
    set top_row [expr {[row_y $sw [expr {$m - 1}]] + 0.5}]
    foreach side {-1 1} {
        rect m3 [expr {$side * $collector - 0.2}] [expr {$yn - 0.2}] \
            [expr {$side * $collector + 0.2}] [expr {$top_row + 0.2}]
    }
    set net_spot(bandb$bit) [list $lane(bandb) $track_b]
    set net_spot(bank${bit}p) [list [expr {-$collector}] $yn]
    set net_spot(bank${bit}n) [list $collector $yn]
    set jog($bit) $jog_y
    set track_a_y($bit) $track_a
    set block($bit) [list $yb $block_top]
    set block_y [expr {$block_top + 0.4}]
}

# Bank capacitors, lying along the rows: one per side for bits 0 to 2,
# two for bit 3 because the generator stops at 30 um
set cap_list {
    0 0 5.5    5.5
    1 0 11.15  5.5
    2 0 22.45  5.5
    3 0 22.45 5.5
    3 1 22.45 5.5
}
foreach {bit unit w l} $cap_list {
    lassign $block($bit) yb yt
    if {$bit < 3} {
        set cy [expr {($yb + $yt) / 2.0}]
    } else {
        set cy [expr {$yb + 3.5 + $unit * 7.4}]
    }
    foreach side {-1 1} {
        set cx [expr {$side * ($inner + $w / 2.0 + 0.93)}]
        bank_cap bank$bit $w $l $side $cx $cy
        set plate_edge [expr {$side * ($inner + 0.395)}]
        set trunk_edge [expr {$side * ($column + $trunk)}]
        set half [expr {$l / 2.0 - 0.195}]
        rect m4 $plate_edge [expr {$cy - $half}] $trunk_edge [expr {$cy + $half}]
        rect m3 [expr {$side * $inner}] [expr {$cy - 0.5}] [expr {$side * $collector}] [expr {$cy + 0.5}]
    }
}

# =============================================================================
# Fixed capacitor
# =============================================================================

# Two halves in opposite sense keep each bottom plate on a different side
set cfix_w 2.0
set cfix_l 3.8
set cfix_y [expr {[lindex $block(3) 1] + 1.6 + $cfix_l / 2.0 + 0.2}]
foreach side {-1 1} {
    set cx [expr {$side * ($inner + $cfix_w / 2.0 + 0.93)}]
    bank_cap cfix $cfix_w $cfix_l $side $cx $cfix_y
    set half [expr {$cfix_l / 2.0 - 0.195}]
    rect m4 [expr {$side * ($inner + 0.395)}] [expr {$cfix_y - $half}] \
        [expr {$side * ($column + $trunk)}] [expr {$cfix_y + $half}]

    # bottom plate across the axis to the far trunk
    set yc [expr {$cfix_y - $side * 0.6}]
    set far_x [expr {$side < 0 ? $tnx : $tpx}]
    set turn_x [expr {$side * 6.2}]
    rect m3 [expr {$side * $inner}] [expr {$yc - 0.5}] $turn_x [expr {$yc + 0.5}]
    via2 $turn_x $yc
    rect m2 $turn_x [expr {$yc - 0.2}] $far_x [expr {$yc + 0.2}]
    trunk_drop $far_x $yc
}
set cfix_top [expr {$cfix_y + $cfix_l / 2.0 + 0.2}]

# =============================================================================
# Cross-coupled pfet pair
# =============================================================================

set pmos_x [expr {$inner + 8.515}]
set pmos_y [expr {$cfix_top + 1.0 + 6.865}]
foreach side {-1 1} {
    set pmos($side) [device pfet_01v8 2 0.15 32 4 [expr {$side * $pmos_x}] $pmos_y 0 {viagt 100}]
    set dev $pmos($side)
    set trunk_x [expr {$side < 0 ? $tpx : $tnx}]
    set cross_x [expr {$side < 0 ? $tnx : $tpx}]
    gate_bars $dev $side

    # drains to the own trunk
    sd_bar $dev 0 0.5 0.4 $trunk_x
    for {set j 0} {$j < 4} {incr j} {
        trunk_drop $trunk_x [expr {[row_y $dev $j] + 0.5}]
    }

    # sources out and up to the supply rail
    set xs [expr {$side * ($pmos_x + 8.515 + 0.5)}]
    sd_bar $dev 1 -0.5 0.4 $xs
    rect m2 [expr {$xs - 0.25}] [expr {[row_y $dev 0] - 0.7}] [expr {$xs + 0.25}] [expr {[ring_y $dev 1] + 0.2}]

    # n-well ring to the rail
    for {set k 1} {$k < 32} {incr k 6} {
        via1 [strip_x $dev $k] [ring_y $dev 1]
    }

    # gate to the far trunk, left pair over the top, right pair under the bottom
    set row [expr {$side < 0 ? 4 : 0}]
    set gx [strip_x $dev 16]
    set gy [gate_via $dev $row $gx]
    rect m2 $gx [expr {$gy - 0.16}] $cross_x [expr {$gy + 0.16}]
    trunk_drop $cross_x $gy
}
set vdd_low  [expr {[ring_y $pmos(1) 1] + 0.1}]
set vdd_high [expr {$vdd_low + 1.4}]
set pmos_half [expr {$pmos_x + 8.515 + 0.75}]
rect m2 -$pmos_half $vdd_low $pmos_half $vdd_high
set top_edge [expr {$vdd_high + 0.3}]

# =============================================================================
# Bias feed and tail gate filter
# =============================================================================

# Rows below the ground rail: feed resistor, filter resistor, then the filter
# capacitor and the diode. Each resistor lies along x, its ends l/2 + 1 from
# its centre. The generator's rings carry m1 only at their contacts, so the
# capacitor and diode reach the rail through m2.
set feed_y -1.8
set filt_y -4.4
set cap_y  -10.79
set ib_x   12.0
set base   [expr {$cap_y - 4.785 - 0.6}]

proc resistor {kind l cx cy} {
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__res_$kind \
                  w 0.35 l $l nx 1 snake 0 guard 1]
    box values 0 0 0 0
    getcell $cell 90 child 0 0 parent [snap5 $cx]um [snap5 $cy]um
    return [expr {$l / 2.0 + 1.0}]
}

# Feed: vdd at the left end, ib at the right
set end [resistor high_po_0p35 46 [expr {$ib_x - 24.0}] $feed_y]
set vdd_x [expr {$ib_x - 2 * $end}]
via1 $vdd_x $feed_y
via1 $ib_x $feed_y
via2 $lane(ib) $feed_y
rect m2 $lane(ib) [expr {$feed_y - 0.16}] $ib_x [expr {$feed_y + 0.16}]

# Filter: tail gate at the left end on its lane, ib at the right
set end [resistor xhigh_po_0p35 8.75 [expr {$lane(tail_gate) + 5.375}] $filt_y]
set filt_x [expr {$lane(tail_gate) + 2 * $end}]
via1 $lane(tail_gate) $filt_y
via2 $lane(tail_gate) $filt_y
via1 $filt_x $filt_y
rect m2 $filt_x [expr {$filt_y - 0.16}] $ib_x [expr {$filt_y + 0.16}]

# Filter capacitor: every strip on vss, gate to the tail gate lane
set vss_x -30.0
set cap [device nfet_01v8 8 4 4 1 -20.0 $cap_y 0 {viagb 100 viagt 100}]
gate_bars $cap
sd_bar $cap 0 0 0.4 $vss_x
sd_bar $cap 1 0 0.4 $vss_x
rect m2 [expr {$vss_x - 0.2}] [expr {$cap_y - 0.2}] [expr {$vss_x + 0.2}] $rail_top

# Diode: gate and middle strip on ib, outer strips to the capacitor's last strip
set diode [device nfet_01v8 4 0.5 2 1 $ib_x $cap_y 0 {viagt 100}]
gate_bars $diode
set diode_gate [gate_via $diode 1 $ib_x]
via1 $ib_x $cap_y
rect m2 [expr {$ib_x - 0.16}] $cap_y [expr {$ib_x + 0.16}] $feed_y
set source_y [expr {$cap_y - 1.0}]
foreach k {0 2} {
    via1 [strip_x $diode $k] $source_y
}
via1 [strip_x $cap 4] $source_y
rect m2 [strip_x $cap 4] [expr {$source_y - 0.16}] [strip_x $diode 2] [expr {$source_y + 0.16}]
set cap_gate [gate_via $cap 1 [expr {-20.0 + 1.5 * 4.29}]]
rect m2 [expr {-20.0 + 1.5 * 4.29}] [expr {$cap_gate - 0.16}] $lane(tail_gate) [expr {$cap_gate + 0.16}]
via2 $lane(tail_gate) $cap_gate

# =============================================================================
# Trunks and lanes
# =============================================================================

foreach x [list $tpx $tnx] {
    rect m4 [expr {$x - $trunk / 2.0}] $trunk_bottom [expr {$x + $trunk / 2.0}] $top_edge
}

# vdd from the top rail down to the lowest bank bit
via2 $lane(vdd) [expr {($vdd_low + $vdd_high) / 2.0}]
rect m3 [expr {$lane(vdd) - 0.2}] $track_a_y(0) [expr {$lane(vdd) + 0.2}] [expr {($vdd_low + $vdd_high) / 2.0}]

# vss from the bottom rail up to the highest bank bit
via2 $lane(vss) [expr {($rail_bottom + $rail_top) / 2.0}]
rect m3 [expr {$lane(vss) - 0.2}] 0 [expr {$lane(vss) + 0.2}] $switch_ring(3)

# vdd down the left edge to the feed resistor
rect m2 [expr {$vdd_x - 0.25}] $vdd_low [expr {-$pmos_half}] $vdd_high
rect m2 [expr {$vdd_x - 0.25}] $feed_y [expr {$vdd_x + 0.25}] $vdd_high

# controls from the bottom edge
foreach bit {0 1 2 3} {
    rect m3 [expr {$lane(band$bit) - 0.2}] $base [expr {$lane(band$bit) + 0.2}] $jog($bit)
}
rect m3 [expr {$lane(vctrl) - 0.2}] $base [expr {$lane(vctrl) + 0.2}] [row_y $var(1) 1]
rect m3 [expr {$lane(vtrack) - 0.2}] $base [expr {$lane(vtrack) + 0.2}] [row_y $nat(1) [expr {$nat_rows - 1}]]
rect m3 [expr {$lane(ib) - 0.2}] $base [expr {$lane(ib) + 0.2}] $feed_y

# tail gate from the filter up to the gate line
via2 $lane(tail_gate) $gate_line
rect m3 [expr {$lane(tail_gate) - 0.2}] $cap_gate [expr {$lane(tail_gate) + 0.2}] $gate_line

# =============================================================================
# Ports
# =============================================================================

foreach name {band3 band2 vctrl ib band1 band0 vtrack} {
    pin $name m3 [expr {$lane($name) - 0.2}] $base [expr {$lane($name) + 0.2}] [expr {$base + 0.3}]
}
pin vss m2 [expr {-$half_width}] $rail_bottom [expr {-$half_width + 2.0}] $rail_top
pin vdd m2 [expr {-$pmos_half}] $vdd_low [expr {-$pmos_half + 2.0}] $vdd_high
pin tp m4 [expr {$tpx - $trunk / 2.0}] [expr {$top_edge - 1.0}] [expr {$tpx + $trunk / 2.0}] $top_edge
pin tn m4 [expr {$tnx - $trunk / 2.0}] [expr {$top_edge - 1.0}] [expr {$tnx + $trunk / 2.0}] $top_edge

# Inner nets keep the schematic's names in the extraction
set net_spot(tail) [list $collector_x(-1) $tail_join]
set net_spot(tail_gate) [list $lane(tail_gate) [expr {$gate_line - 1.0}]]
foreach net [array names net_spot] {
    lassign $net_spot($net) x y
    box values [snap5 $x]um [snap5 $y]um [snap5 $x]um [snap5 $y]um
    label $net c m3
}

# =============================================================================
# Output
# =============================================================================

file mkdir [file dirname $out]
select top cell
gds write $out

# Flat capacitance extraction for the benches, one transistor a finger
set folder [file dirname $out]
flatten vco_core_flat
load vco_core_flat
select top cell
extract path $folder
extract no resistance
extract do aliases
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
extract all
ext2spice -p $folder -o [file rootname $out]_fingers.spice
quit -noprompt
